"""The chain benches run their coarse runs at a looser reltol and must set the sign-off's back.

ngspice's reset keeps an option set in a control section, so a deck that loosens reltol for a
coarse run states the sign-off's reltol again before its measured run. That value is written in
the deck; this test holds it to [spice] options of signoff/agc.toml.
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
