"""Hard-limiter comparison: its figures from known waveforms, its table, and its circuit rules."""

import math
import os
import re
import sys

import numpy as np
import pytest

from tables import figures, write
from meas import post
from meas.signals import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sweeps"))

import limiter_table  # noqa: E402

F = post.CARRIER_HZ
STEP = 25e-12


def ac_file(folder, gain=20.0, corner_hz=1e9, start=1e6, stop=1e11):
    frequency = np.logspace(math.log10(start), math.log10(stop), 201)
    response = gain / (1 + 1j * frequency / corner_hz)
    write(folder / "limiter_ac.txt", {"frequency": frequency, "gain": np.abs(response),
                                      "gain_deg": np.degrees(np.angle(response))})


def limiter_folder(folder, lags, sizes, currents_ma, offset=0.0, emf_scale=1.0, step=STEP, skip=None):
    """A limited output: a clipped sine of the given half peak-to-peak, lagging the EMF."""
    ac_file(folder)
    time = np.arange(int(round(0.6e-6 / step)) + 1) * step
    for level, lag, size, current in zip(post.RANGE_MV, lags, sizes, currents_ma):
        if level == skip:
            continue
        angle = 2 * math.pi * F * time - math.radians(lag)
        columns = {"time": time, "emf": emf_scale * 1e-3 * level * np.sin(2 * math.pi * F * time),
                   "vout": size * np.clip(3 * np.sin(angle), -1, 1) + offset,
                   "idd": np.full_like(time, -1e-3 * current)}
        write(folder / f"limiter_{level}.txt", columns)


LAGS = [2.0, 2.1, 2.3, 2.2, 2.5]
SIZES = [0.18, 0.2, 0.2, 0.2, 0.2]
CURRENTS = [1.80, 1.82, 1.84, 1.86, 1.90]


# figures

def test_limiter_figures(tmp_path, capsys):
    limiter_folder(tmp_path, LAGS, SIZES, CURRENTS)
    assert post.main(["post", "limiter", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["phase_25mv_deg"][0] == pytest.approx(2.0, abs=0.01)
    assert found["phase_250mv_deg"][0] == pytest.approx(2.5, abs=0.01)
    assert found["ampm_deg"][0] == pytest.approx(0.5, abs=0.01)
    assert found["amp_25mv_mv"][0] == pytest.approx(180.0, rel=1e-3)
    assert found["amp_141mv_mv"][0] == pytest.approx(200.0, rel=1e-3)
    assert found["spread_db"][0] == pytest.approx(20 * math.log10(0.2 / 0.18), abs=0.01)
    assert found["idd_ma"] == pytest.approx([1.90])
    assert found["gain_db"][0] == pytest.approx(20 * math.log10(20 / math.hypot(1, F / 1e9)), abs=0.01)
    assert found["bw_mhz"][0] == pytest.approx(1000.0, rel=0.01)


def test_limiter_picks_the_largest_current_in_both_orders(tmp_path, capsys):
    limiter_folder(tmp_path, LAGS, SIZES, CURRENTS[::-1])
    assert post.main(["post", "limiter", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["idd_ma"] == pytest.approx([1.90])


def test_limiter_phase_is_a_lag_and_ignores_an_offset(tmp_path, capsys):
    limiter_folder(tmp_path, [-3.0, -3.0, -3.0, -3.0, -4.0], SIZES, CURRENTS, offset=0.05)
    assert post.main(["post", "limiter", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["phase_25mv_deg"][0] == pytest.approx(-3.0, abs=0.01)
    assert found["ampm_deg"][0] == pytest.approx(1.0, abs=0.01)
    assert found["amp_250mv_mv"][0] == pytest.approx(200.0, rel=1e-3)


def test_limiter_fails_on_a_missed_level(tmp_path, capsys):
    limiter_folder(tmp_path, LAGS, SIZES, CURRENTS, emf_scale=1.2)
    assert post.main(["post", "limiter", str(tmp_path)]) == 1
    assert "misses the level" in capsys.readouterr().err


def test_limiter_fails_on_a_coarse_time_step(tmp_path, capsys):
    limiter_folder(tmp_path, LAGS, SIZES, CURRENTS, step=50e-12)
    assert post.main(["post", "limiter", str(tmp_path)]) == 1
    assert "time step" in capsys.readouterr().err


def test_limiter_fails_on_a_missing_run(tmp_path, capsys):
    limiter_folder(tmp_path, LAGS, SIZES, CURRENTS, skip=141)
    assert post.main(["post", "limiter", str(tmp_path)]) == 1
    assert "limiter_141.txt" in capsys.readouterr().err


def test_limiter_fails_on_a_garbled_or_short_file(tmp_path, capsys):
    limiter_folder(tmp_path, LAGS, SIZES, CURRENTS)
    (tmp_path / "limiter_79.txt").write_text(" time emf vout idd\n 0 0 nan 0\n")
    assert post.main(["post", "limiter", str(tmp_path)]) == 1
    (tmp_path / "limiter_79.txt").write_text(" time emf vout\n 0 0 0\n 1e-9 0 0\n")
    assert post.main(["post", "limiter", str(tmp_path)]) == 1
    (tmp_path / "limiter_ac.txt").write_text("")
    assert post.main(["post", "limiter", str(tmp_path)]) == 1


# small-signal gain and bandwidth

def test_small_signal_reads_gain_and_corner():
    frequency = np.logspace(6, 11, 201)
    for corner in (5e8, 2e9):
        gain, found = post.small_signal(frequency, 10 / np.abs(1 + 1j * frequency / corner))
        assert gain == pytest.approx(10 / math.hypot(1, F / corner), rel=1e-3)
        assert found == pytest.approx(corner, rel=0.01)


def test_small_signal_refuses_a_sweep_without_the_carrier_or_the_corner():
    above = np.logspace(8, 11, 101)
    with pytest.raises(MeasureError, match="does not span"):
        post.small_signal(above, np.full_like(above, 10.0))
    flat = np.logspace(6, 9, 101)
    with pytest.raises(MeasureError, match="never falls"):
        post.small_signal(flat, np.full_like(flat, 10.0))


# table

def post_log(folder, corner, ampm, phase_25=2.9, skip=None):
    lines = [f"meas.post: limiter figures from {folder}/{corner}"]
    for name in limiter_table.needed():
        if name == skip:
            continue
        value = ampm if name == "ampm_deg" else phase_25 if name == "phase_25mv_deg" else 1.5
        lines.append(f"{name} = {value:g}")
    path = folder / corner / "post.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def test_table_lists_each_corner(tmp_path):
    post_log(tmp_path, "tt", 0.109, phase_25=2.886)
    post_log(tmp_path, "ss_cold", 0.263)
    text, problems = limiter_table.table(str(tmp_path), ["tt", "ss_cold"])
    assert problems == []
    assert "| 25 | 2.886 | 1.5 | 2.900 | 1.5 |" in text
    assert "| AM-PM (deg) | 0.109 | 0.263 |" in text
    assert limiter_table.main([str(tmp_path), "--corners", "ss_cold", "tt"]) == 0


@pytest.mark.parametrize("damage", ["missing", "figure", "garbled", "infinite"])
def test_table_fails_on_a_broken_corner(tmp_path, damage, capsys):
    post_log(tmp_path, "tt", 0.1)
    if damage == "figure":
        post_log(tmp_path, "ff_hot", 0.1, skip="phase_79mv_deg")
    elif damage == "garbled":
        post_log(tmp_path, "ff_hot", 0.1)
        with open(tmp_path / "ff_hot" / "post.log", "a") as handle:
            handle.write("ampm_deg = 0.1.2\n")
    elif damage == "infinite":
        post_log(tmp_path, "ff_hot", 0.1)
        with open(tmp_path / "ff_hot" / "post.log", "a") as handle:
            handle.write("ampm_deg = inf\n")
    text, problems = limiter_table.table(str(tmp_path), ["tt", "ff_hot"])
    assert len(problems) == 1 and problems[0].startswith("ff_hot")
    assert "| AM-PM (deg) | 0.100 | FAILED |" in text
    assert limiter_table.main([str(tmp_path), "--corners", "tt", "ff_hot"]) == 1


# circuit rules of the comparison limiter

KIT = re.compile(r"sky130_fd_pr__(nfet_01v8|nfet_01v8_lvt|pfet_01v8|pfet_01v8_lvt|pfet_01v8_hvt|res_high_po|cap_mim_m3_1)\b")
PORTS = "VDD VSS INP INN IB OUTP OUTN"


def cards():
    text = open(os.path.join(ROOT, "benches", "limiter.spice")).read().replace("\n+", " ")
    return [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def test_limiter_ports_and_instance():
    head = [line for line in cards() if line.lower().startswith(".subckt")]
    assert len(head) == 1 and head[0].split()[1:] == ["limiter"] + PORTS.split()
    deck = open(os.path.join(ROOT, "benches", "limiter.sp")).read()
    instance = [line.split() for line in deck.splitlines() if line.lower().startswith("xlim ")]
    assert len(instance) == 1 and len(instance[0]) == len(PORTS.split()) + 2 and instance[0][-1] == "limiter"


def test_limiter_kit_devices_areas_and_no_copies():
    devices = 0
    for line in cards():
        if line.startswith("."):
            continue
        if line[0].upper() == "C":
            assert re.fullmatch(r"C\w+ \S+ \S+ [\d.]+f", line), f"not a small wire-load estimate: {line}"
            continue
        assert line[0].upper() == "X" and KIT.search(line), f"not a kit device: {line}"
        devices += 1
        assert not re.search(r"\b(m|mult)=(?!1\b)\S+", line), f"copies share one mismatch draw: {line}"
        if re.search(r"sky130_fd_pr__[np]fet", line):
            for name in ("ad", "as", "pd", "ps"):
                match = re.search(rf"\b{name}=(\S+)", line)
                assert match and float(match[1]) > 0, f"no {name} on {line.split()[0]}"
    assert devices > 10
    assert any(line[0].upper() == "C" for line in cards()), "no estimated wire load"
