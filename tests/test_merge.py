"""Finger merging of the extracted core: sums kept, nets kept, bad input refused."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "merge_fingers.py")
CASE = os.path.join(ROOT, "tests", "cases", "extracted_fingers.spice")


def run(source, target):
    return subprocess.run([sys.executable, SCRIPT, str(source), str(target)], capture_output=True, text=True)


def devices(path):
    found = {}
    for line in open(path):
        words = line.split()
        if words and words[0][0] in "Xx" and "fet" in line:
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_fingers_in_both_orientations_become_one_device(tmp_path):
    out = tmp_path / "merged.spice"
    result = run(CASE, out)
    assert result.returncode == 0, result.stderr
    print(result.stderr)
    merged = devices(out)
    assert set(merged) == {"X0", "X5"}
    nets, values = merged["X0"]
    assert nets == ["OUT", "G", "S", "S", "sky130_fd_pr__nfet_01v8_lvt"]
    assert float(values["w"]) == pytest.approx(25.0)
    assert int(values["nf"]) == 4
    assert float(values["ad"]) == pytest.approx(4 * 1.8125)
    assert float(values["as"]) == pytest.approx(4 * 0.90625)
    assert float(values["pd"]) == pytest.approx(4 * 13.08)
    assert float(values["ps"]) == pytest.approx(4 * 6.54)


def test_a_mos_capacitor_keeps_its_own_diffusion(tmp_path):
    """Drain and source on one net: Magic gives the source the whole net's diffusion, which is
    counted once on the net's other devices; the device's own diffusion is split as the kit cell's
    columns and the schematic's expressions: two drain columns and three source columns for nf 4."""
    source = tmp_path / "moscap.spice"
    source.write_text(".subckt core OUT G VSS\n"
                      "X0 OUT G OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=24.65 ps=178.12 w=6 l=0.5\n"
                      "X1 OUT G OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0 ps=0 w=6 l=0.5\n"
                      "X2 OUT G OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0 ps=0 w=6 l=0.5\n"
                      "X3 OUT G OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0 ps=0 w=6 l=0.5\n"
                      ".ends\n")
    out = tmp_path / "merged.spice"
    assert run(source, out).returncode == 0
    nets, values = devices(out)["X0"]
    assert nets == ["OUT", "G", "OUT", "VSS", "sky130_fd_pr__nfet_01v8_lvt"]
    assert int(values["nf"]) == 4 and float(values["w"]) == pytest.approx(24.0)
    # the schematic's int((nf+1)/2) * W/nf * 0.29 and int((nf+2)/2) * W/nf * 0.29, and their perimeters
    assert float(values["ad"]) == pytest.approx(2 * 6 * 0.29) and float(values["as"]) == pytest.approx(3 * 6 * 0.29)
    assert float(values["pd"]) == pytest.approx(2 * 2 * 6.29) and float(values["ps"]) == pytest.approx(2 * 3 * 6.29)


def test_other_lines_are_kept(tmp_path):
    out = tmp_path / "merged.spice"
    assert run(CASE, out).returncode == 0
    text = out.read_text()
    assert "Cw0 G OUT 1.5e-15" in text
    assert "X6 OUT G VSS sky130_fd_pr__res_high_po_0p35 l=25" in text
    assert text.count(".subckt core") == 1 and text.count(".ends") == 1


def test_a_finger_without_junction_areas_is_refused(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text(open(CASE).read().replace(" ad=0.90625 pd=6.54 as=1.8125", " pd=6.54 as=1.8125", 1))
    result = run(source, tmp_path / "out.spice")
    assert result.returncode == 1 and "no ad" in result.stderr


def test_a_missing_or_empty_input_fails(tmp_path):
    assert run(tmp_path / "none.spice", tmp_path / "out.spice").returncode == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = run(empty, tmp_path / "out.spice")
    assert result.returncode == 1 and ".subckt" in result.stderr
