"""The drawn VGA core: its script's sizes, its planted fault and its picture script."""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "vga.tcl")
NETLIST = os.path.join(ROOT, "build", "netlist", "vga.spice")


def tcl_sizes(text):
    return {name: float(value) for name, value in re.findall(r"\bset (\w+) ([\d.]+)\b", text)}


def schematic():
    if not os.path.exists(NETLIST):
        pytest.fail(f"{NETLIST} is missing: run 'make netlist' first")
    text = open(NETLIST).read().replace("\n+", " ")
    devices = {}
    for line in text.splitlines():
        if line.startswith("X"):
            devices[line.split()[0][1:]] = {k: float(v) for k, v in re.findall(r"\b(W|L|nf)=([\d.]+)\b", line)}
    return devices


def drawn(sizes):
    """W, L, nf of each device as the script draws it: two equal halves, one whole device, or segments in series."""
    s = sizes
    quad = {"W": 2 * s["qnf"] * s["qw"], "L": s["ql"], "nf": 2 * s["qnf"]}
    out = {f"MQ{k}": quad for k in (1, 2, 3, 4)}
    out.update({f"MA{k}": {"W": 2 * s["anf"] * s["aw"], "L": s["al"], "nf": 2 * s["anf"]} for k in (1, 2)})
    out.update({f"MB{k}": {"W": 2 * s["bnf"] * s["bw"], "L": s["bl"], "nf": 2 * s["bnf"]} for k in (1, 2)})
    out.update({f"MN{k}": {"W": s["nnf"] * s["nw"], "L": s["nl"], "nf": s["nnf"]} for k in (1, 2, 3, 4)})
    out.update({name: {"W": s["rw"], "L": s["rtot"]} for name in ("RLP", "RLN")})
    return out


def test_script_draws_the_schematic_sizes():
    sizes = tcl_sizes(open(SCRIPT).read())
    sch = schematic()
    for name, want in drawn(sizes).items():
        assert name in sch, f"{name} is drawn but not in the schematic"
        for key, value in want.items():
            assert sch[name][key] == pytest.approx(value), f"{name} {key}: drawn {value}, schematic {sch[name][key]}"


def test_size_check_catches_a_halved_device():
    sizes = tcl_sizes(open(SCRIPT).read())
    sizes["qw"] /= 2
    assert drawn(sizes)["MQ1"]["W"] != pytest.approx(schematic()["MQ1"]["W"])


def test_drain_strap_fault_applies_to_the_script(tmp_path):
    shutil.copytree(os.path.join(ROOT, "layout"), tmp_path / "layout")
    patch = os.path.join(ROOT, "tests", "faults", "drain_strap.patch")
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", patch], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert open(patch).readline().lower().startswith("deliberate test bug")


def test_plot_refuses_a_missing_layout(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE (the Python with the klayout module) is not set"
    run = subprocess.run([python, os.path.join(ROOT, "layout", "plot.py"), str(tmp_path / "none.gds"), str(tmp_path / "x.png")],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "missing" in run.stderr
    assert not (tmp_path / "x.png").exists()
