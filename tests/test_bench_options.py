"""The chain benches' options and levelled state.

ngspice's reset keeps an option set in a control section, so a deck that loosens reltol for a
coarse run states the sign-off's reltol again before its measured run. That value is written in
the deck; these tests hold it to [spice] options of signoff/agc.toml. The chain benches start each
measured run from the levelled state of every node listed in benches/levelled.inc; these tests hold
that list to the leaf netlists and to its .ic cards.
"""

import os
import re
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
COARSE_RELTOL = 1e-3
OPTION = re.compile(r"^\s*option\s+reltol\s*=\s*(\S+)\s*$", re.MULTILINE)


def signoff_reltol():
    with open(os.path.join(ROOT, "signoff", "agc.toml"), "rb") as handle:
        options = tomllib.load(handle)["spice"]["options"]
    found = re.search(r"\breltol=(\S+)", options)
    assert found, f"no reltol in [spice] options {options!r}"
    return float(found[1])


def option_problems(text, reltol):
    """What is wrong with a deck's reltol options: an unknown value, or a loosened run never restored."""
    values = [float(value) for value in OPTION.findall(text)]
    problems = [f"reltol {value:g} is neither the coarse {COARSE_RELTOL:g} nor the sign-off's {reltol:g}"
                for value in values if value not in (COARSE_RELTOL, reltol)]
    if COARSE_RELTOL in values and (reltol not in values or values[-1] != reltol):
        problems.append(f"reltol is loosened to {COARSE_RELTOL:g} and not set back to {reltol:g} last")
    return problems


def decks():
    return sorted(name for name in os.listdir(BENCHES) if name.endswith(".sp"))


@pytest.mark.parametrize("deck", decks())
def test_deck_sets_the_signoff_reltol_back(deck):
    with open(os.path.join(BENCHES, deck)) as handle:
        assert option_problems(handle.read(), signoff_reltol()) == []


def test_some_deck_loosens_reltol():
    texts = [open(os.path.join(BENCHES, deck)).read() for deck in decks()]
    assert sum(COARSE_RELTOL in [float(v) for v in OPTION.findall(text)] for text in texts) >= 3


@pytest.mark.parametrize("text, count", [
    ("option reltol=1e-3\ntran 1n 7u\noption reltol=1e-4\ntran 50p 1u\n", 0),
    ("option reltol=1e-3\ntran 1n 7u\ntran 50p 1u\n", 1),
    ("option reltol=1e-3\ntran 1n 7u\noption reltol=1e-5\ntran 50p 1u\n", 2),
    ("option reltol=1e-4\noption reltol=1e-3\ntran 1n 7u\n", 1),
    ("tran 50p 1u\n", 0),
])
def test_option_problems_on_known_decks(text, count):
    assert len(option_problems(text, 1e-4)) == count


# The chain benches hold every node of levelled.inc in a fine run's operating point: the deck sets
# parameter lvN from the Nth node of the list $levelled, so the .ic cards must name the same nodes
# in the same order, each with its own parameter.

LEVELLED = os.path.join(BENCHES, "levelled.inc")
SET = re.compile(r"^\s*set\s+levelled\s*=\s*\((.*)\)\s*$", re.MULTILINE)
IC = re.compile(r"v\(([^)\s]+)\)\s*=\s*\{(\w+)\}")


def levelled_problems(text):
    """What is wrong with a levelled list: .ic nodes or parameters out of step with $levelled."""
    listed = []
    for words in SET.findall(text):
        words = words.split()
        if listed and words[:1] != ["$levelled"]:
            return ["a later 'set levelled' does not extend the list"]
        listed += [word for word in words if word != "$levelled"]
    held = IC.findall("\n".join(line for line in text.splitlines() if line.lstrip().lower().startswith(".ic")))
    params = set(re.findall(r"\b(lv\d+)=", "\n".join(line for line in text.splitlines() if line.startswith(".param"))))
    problems = []
    if not listed:
        problems.append("no nodes in $levelled")
    if [node for node, _ in held] != listed:
        problems.append("the .ic nodes are not those of $levelled in its order")
    if [param for _, param in held] != [f"lv{index}" for index in range(1, len(held) + 1)]:
        problems.append("the .ic parameters are not lv1, lv2, ... in order")
    if params != {param for _, param in held}:
        problems.append("the .param cards do not define exactly the .ic parameters")
    return problems


def test_levelled_list_and_ic_cards_agree():
    with open(LEVELLED) as handle:
        assert levelled_problems(handle.read()) == []


@pytest.mark.parametrize("deck", ["chain_range.sp", "chain_am.sp", "chain_step.sp"])
def test_chain_deck_holds_the_levelled_state(deck):
    with open(os.path.join(BENCHES, deck)) as handle:
        text = handle.read()
    assert re.search(r"(?m)^\.include levelled\.inc$", text)
    # the list is read at the coarse run's last point and set into the lv parameters in its order
    assert "foreach node $levelled" in text and "alterparam lv$&k = $&x" in text
    assert "v($node)[length(v($node)) - 1]" in text


@pytest.mark.parametrize("text, count", [
    (".control\nset levelled = ( a b )\n.endc\n.param lv1=0 lv2=0\n.ic v(a)={lv1} v(b)={lv2}\n", 0),
    (".control\nset levelled = ( a )\nset levelled = ( $levelled b )\n.endc\n.param lv1=0 lv2=0\n"
     ".ic v(a)={lv1}\n.ic v(b)={lv2}\n", 0),
    (".control\nset levelled = ( a b )\n.endc\n.param lv1=0 lv2=0\n.ic v(b)={lv1} v(a)={lv2}\n", 1),
    (".control\nset levelled = ( a b )\n.endc\n.param lv1=0 lv2=0\n.ic v(a)={lv2} v(b)={lv1}\n", 1),
    (".control\nset levelled = ( a b )\n.endc\n.param lv1=0\n.ic v(a)={lv1} v(b)={lv2}\n", 1),
    (".control\nset levelled = ( a b )\nset levelled = ( c )\n.endc\n", 1),
    ("", 1),
])
def test_levelled_problems_on_known_lists(text, count):
    assert len(levelled_problems(text)) == count


# Every node of the chain is held, but for those that a voltage source sets (supplies, EN, the
# source EMF and the amplitude control) and the drawn core's own wiring, whose names follow its
# extraction. The list is checked against the leaf netlists, so that a new node is not left out.

NETLIST = os.path.join(ROOT, "build", "netlist")
# the fixture's own nodes (source.inc): pins, bias current input, slicer output and its load
BENCH_NODES = {"inp", "inn", "ibias", "car", "lout"}
# the drawn core, whose inner nodes are not held, and the route estimates, which add no node
SKIPPED = {"vga", "vga_routes"}


def subckt(text, name):
    """(ports, device cards) of one .subckt in a netlist text."""
    text = text.replace("\n+", " ")
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    assert found, f"no .subckt {name}"
    cards = [line.split() for line in found[2].splitlines() if line.strip() and line.strip()[0] not in "*."]
    return found[1].split(), cards


def nets(cards):
    """The nets of device cards: an instance's words before its cell or model, or a C or R card's two."""
    found = set()
    for words in cards:
        if words[0][0].lower() in "cr":
            found.update(words[1:3])
        else:
            end = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
            found.update(words[1:end])
    return {net.lower() for net in found}


def test_nets_of_known_cards():
    cards = [w.split() for w in ("XM1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=2", "XR1 p m VSS sky130_fd_pr__res_high_po W=1",
                                 "C1 a VSS 2f", "xsq VDD IN OUT squarer")]
    assert nets(cards) == {"d", "g", "s", "b", "p", "m", "vss", "a", "vdd", "in", "out"}


def chain_nodes():
    with open(os.path.join(ROOT, "spice", "agc.spice")) as handle:
        ports, cards = subckt(handle.read(), "agc")
    expected = set(BENCH_NODES)
    expected |= {f"xdut.{net}" for net in nets(cards) - {port.lower() for port in ports}}
    for words in cards:
        instance, cell = words[0].lower(), words[-1]
        path = os.path.join(NETLIST, f"{cell}.spice")
        if cell in SKIPPED:
            continue
        if not os.path.exists(path):
            pytest.fail(f"{path} is missing: run 'make netlist' first")
        with open(path) as handle:
            inner_ports, inner = subckt(handle.read(), cell)
        expected |= {f"xdut.{instance}.{net}" for net in nets(inner) - {port.lower() for port in inner_ports}}
    return expected


def test_levelled_list_holds_every_node_of_the_chain():
    with open(LEVELLED) as handle:
        listed = [word for words in SET.findall(handle.read()) for word in words.split() if word != "$levelled"]
    expected = chain_nodes()
    assert {"xdut.xlpf.f", "xdut.xsq.gp", "xdut.if", "inp"} <= expected
    assert not any(node.startswith("xdut.xvga.") or node in ("vdd", "en", "xdut.vdd") for node in expected)
    assert len(listed) == len(set(listed)), "a node listed twice"
    assert set(listed) == expected
