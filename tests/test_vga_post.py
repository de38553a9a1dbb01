"""VGA and common-mode loop figures from synthetic run folders whose answers are known."""

import math
import os
import re

import numpy as np
import pytest

from tables import write
from meas import post
from meas.signals import MeasureError

F = post.CARRIER_HZ
T = 1 / F
TOP = post.VGA_TOP_V


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def ac_sweep(folder, alpha=30.0, expansion=0.0):
    """Gain = alpha Vc (1 + expansion Vc / Vc_top)."""
    vcs = np.array([0.02, TOP / 10, 0.06, TOP / math.sqrt(10), 0.2, 0.28, TOP, 0.42])
    gains = alpha * vcs * (1 + expansion * vcs / TOP)
    write(folder / "vga_ac.txt", {"ac_vc": vcs, "ac_gain": gains, "ac_phase": np.full_like(vcs, -23.0)})


def tran(folder, name, size=0.2, hd3=0.0, lag_deg=20.0, margins=(0.3, 0.2), ramp=0.0, cycles=40, points=200):
    time = np.arange(cycles * points + 1) * (T / points)
    angle = 2 * math.pi * F * time - math.radians(lag_deg)
    envelope = size * (1 + ramp * time / time[-1])
    columns = {"time": time, "emf": 0.025 * np.sin(2 * math.pi * F * time),
               "vout": envelope * (np.sin(angle) + hd3 * np.sin(3 * angle)),
               "vds_mq1": np.full_like(time, 0.7), "vdsat_mq1": np.full_like(time, 0.7 - margins[0]),
               "vds_ma1": np.full_like(time, 0.6), "vdsat_ma1": np.full_like(time, 0.6 - margins[1])}
    write(folder / name, columns)


def vga_folder(folder, hd3=(0.004, 0.002, 0.006), margins25=(0.3, 0.2), margins250=(0.25, 0.15), lags=(20.0, 20.4),
               **sweep):
    ac_sweep(folder, **sweep)
    for level, h in zip(post.VGA_HD3_MV, hd3):
        tran(folder, f"vga_hd3_{level}.txt", hd3=h, margins=margins25 if level == 25 else margins250)
    tran(folder, "vga_ampm_25.txt", lag_deg=lags[0])
    tran(folder, "vga_ampm_250.txt", lag_deg=lags[1])


def run_vga(folder, capsys):
    post.vga(str(folder))
    return figures(capsys.readouterr().out)


def test_gain_figures_of_a_linear_law(tmp_path, capsys):
    vga_folder(tmp_path)
    found = run_vga(tmp_path, capsys)
    assert found["gain_max"] == pytest.approx(30 * TOP, rel=1e-6)
    assert found["gain_bottom"] == pytest.approx(3 * TOP, rel=1e-6)
    assert found["gain_mid"] == pytest.approx(30 * TOP / math.sqrt(10), rel=1e-6)
    assert found["alpha_per_v"] == pytest.approx(30, rel=1e-6)
    assert found["gain_law_db"] == pytest.approx(0, abs=1e-6)


def test_gain_law_sign_follows_expansion(tmp_path, capsys):
    # gain 20 % high at the top: the law reads 20 log(1.01 / 1.2), negative
    vga_folder(tmp_path, expansion=0.2)
    found = run_vga(tmp_path, capsys)
    assert found["gain_law_db"] == pytest.approx(20 * math.log10(1.02 / 1.2), abs=1e-3)


def test_hd3_per_level_and_worst_in_both_orders(tmp_path, capsys):
    vga_folder(tmp_path, hd3=(0.004, 0.002, 0.009))
    found = run_vga(tmp_path, capsys)
    assert found["hd3_25mv_pct"] == pytest.approx(0.4, rel=0.02)
    assert found["hd3_79mv_pct"] == pytest.approx(0.2, rel=0.02)
    assert found["hd3_250mv_pct"] == pytest.approx(0.9, rel=0.02)
    assert found["hd3_pct"] == pytest.approx(0.9, rel=0.02)
    vga_folder(tmp_path, hd3=(0.009, 0.002, 0.004))
    assert run_vga(tmp_path, capsys)["hd3_pct"] == pytest.approx(0.9, rel=0.02)


def test_margin_is_the_smallest_over_both_levels_in_both_orders(tmp_path, capsys):
    vga_folder(tmp_path, margins25=(0.3, 0.12), margins250=(0.25, 0.15))
    assert run_vga(tmp_path, capsys)["margin_mv"] == pytest.approx(120, rel=1e-6)
    vga_folder(tmp_path, margins25=(0.3, 0.15), margins250=(0.25, 0.12))
    assert run_vga(tmp_path, capsys)["margin_mv"] == pytest.approx(120, rel=1e-6)


def test_ampm_is_the_phase_change_between_the_range_ends(tmp_path, capsys):
    vga_folder(tmp_path, lags=(20.0, 20.5))
    found = run_vga(tmp_path, capsys)
    assert found["phase_25mv_deg"] == pytest.approx(20.0, abs=0.02)
    assert found["phase_250mv_deg"] == pytest.approx(20.5, abs=0.02)
    assert found["ampm_deg"] == pytest.approx(0.5, abs=0.02)


def test_a_level_off_200_mv_fails(tmp_path, capsys):
    vga_folder(tmp_path)
    tran(tmp_path, "vga_hd3_79.txt", size=0.1)
    with pytest.raises(MeasureError, match="off its"):
        post.vga(str(tmp_path))


def test_a_growing_envelope_fails(tmp_path, capsys):
    vga_folder(tmp_path)
    tran(tmp_path, "vga_hd3_250.txt", ramp=0.06)
    with pytest.raises(MeasureError, match="steady"):
        post.vga(str(tmp_path))


def test_a_sweep_without_the_top_point_fails(tmp_path):
    vga_folder(tmp_path)
    table = np.loadtxt(tmp_path / "vga_ac.txt", skiprows=1)
    keep = ~np.isclose(table[:, 0], TOP)
    write(tmp_path / "vga_ac.txt", {"ac_vc": table[keep, 0], "ac_gain": table[keep, 1], "ac_phase": table[keep, 2]})
    with pytest.raises(MeasureError, match="no single point"):
        post.vga(str(tmp_path))


def test_a_missing_run_fails(tmp_path):
    vga_folder(tmp_path)
    (tmp_path / "vga_ampm_250.txt").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        post.vga(str(tmp_path))


def test_the_command_exits_1_on_a_missing_run(tmp_path, capsys):
    vga_folder(tmp_path)
    (tmp_path / "vga_hd3_79.txt").unlink()
    assert post.main(["post", "vga", str(tmp_path)]) == 1
    assert "vga_hd3_79.txt" in capsys.readouterr().err


def test_a_garbled_sweep_fails(tmp_path):
    vga_folder(tmp_path)
    (tmp_path / "vga_ac.txt").write_text(" ac_vc ac_gain ac_phase\n 0.1 nan 3\n")
    with pytest.raises(MeasureError):
        post.vga(str(tmp_path))


def one_pole_loop(dc_gain, pole_hz, second_hz, frequency=None):
    """A two-pole loop gain: magnitude and continuous phase in degrees."""
    frequency = np.logspace(3, 10, 281) if frequency is None else frequency
    response = dc_gain / ((1 + 1j * frequency / pole_hz) * (1 + 1j * frequency / second_hz))
    return frequency, np.abs(response), np.degrees(np.unwrap(np.angle(response)))


def test_phase_margin_of_a_two_pole_loop():
    # gain 1000, poles at 10 kHz and 10 MHz: unity near 7.86 MHz, margin 90 - atan(0.786) = 51.8 deg
    frequency, magnitude, phase = one_pole_loop(1000, 1e4, 1e7)
    ugf, _ = post.unity_crossing(frequency, magnitude, phase)
    assert ugf == pytest.approx(7.86e6, rel=0.01)
    assert post.phase_margin_deg(frequency, magnitude, phase) == pytest.approx(51.8, abs=0.3)


def cm_sweep(folder, seconds, controls=None):
    """cm_loop's files: a two-pole loop at each current into ISQ, with its second pole and its Vc."""
    controls = np.linspace(0.35, 0.035, len(post.CM_LOOP_ISQ_UA)) if controls is None else controls
    for current, second, control in zip(post.CM_LOOP_ISQ_UA, seconds, controls):
        frequency, magnitude, phase = one_pole_loop(1000, 1e4, second)
        write(folder / f"cm_loop_isq_{current}ua.txt", {"frequency": frequency, "loop_mag": magnitude,
                                                         "loop_deg": phase, "vc": np.full_like(frequency, control)})


def test_phase_margin_is_the_worst_over_the_control_range_in_both_orders(tmp_path, capsys):
    # one point's second pole at 10 MHz (51.8 deg), the others at 30 MHz (about 67 deg); first and last
    count = len(post.CM_LOOP_ISQ_UA)
    for worst in (0, count - 1, 3):
        seconds = [3e7] * count
        seconds[worst] = 1e7
        cm_sweep(tmp_path, seconds)
        post.cm_loop(str(tmp_path))
        found = figures(capsys.readouterr().out)
        assert found["phase_margin_deg"] == pytest.approx(51.8, abs=0.3)
        assert found["vc_worst_mv"] == pytest.approx(1e3 * np.linspace(0.35, 0.035, count)[worst], abs=0.01)
        assert found[f"phase_margin_{post.CM_LOOP_ISQ_UA[worst]}ua_deg"] == pytest.approx(51.8, abs=0.3)


def test_a_sweep_whose_vc_does_not_fall_fails(tmp_path):
    controls = np.linspace(0.35, 0.035, len(post.CM_LOOP_ISQ_UA))
    controls[[2, 3]] = controls[[3, 2]]
    cm_sweep(tmp_path, [3e7] * len(controls), controls)
    with pytest.raises(MeasureError, match="does not fall"):
        post.cm_loop(str(tmp_path))


@pytest.mark.parametrize("top, bottom", [(0.2, 0.035), (0.35, 0.08)])
def test_a_sweep_short_of_the_control_range_fails(tmp_path, top, bottom):
    cm_sweep(tmp_path, [3e7] * len(post.CM_LOOP_ISQ_UA), np.linspace(top, bottom, len(post.CM_LOOP_ISQ_UA)))
    with pytest.raises(MeasureError, match="does not span"):
        post.cm_loop(str(tmp_path))


def test_the_deck_sweeps_the_currents_that_the_post_reads():
    with open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "cm_loop.sp")) as handle:
        found = re.search(r"(?m)^foreach i ((?:\S+ ?)+)$", handle.read())
    assert found, "cm_loop.sp has no 'foreach i' sweep"
    assert tuple(found[1].split()) == post.CM_LOOP_ISQ_UA


def test_a_loop_file_without_its_vc_fails(tmp_path):
    cm_sweep(tmp_path, [3e7] * len(post.CM_LOOP_ISQ_UA))
    frequency, magnitude, phase = one_pole_loop(1000, 1e4, 3e7)
    write(tmp_path / f"cm_loop_isq_{post.CM_LOOP_ISQ_UA[4]}ua.txt",
          {"frequency": frequency, "loop_mag": magnitude, "loop_deg": phase})
    with pytest.raises(MeasureError):
        post.cm_loop(str(tmp_path))


def test_positive_feedback_is_refused():
    frequency, magnitude, phase = one_pole_loop(1000, 1e4, 1e7)
    with pytest.raises(MeasureError, match="negative-feedback"):
        post.phase_margin_deg(frequency, magnitude, phase + 180)


def test_a_loop_that_never_reaches_unity_fails():
    frequency, magnitude, phase = one_pole_loop(1000, 1e4, 1e7, np.logspace(3, 6, 61))
    with pytest.raises(MeasureError, match="never falls"):
        post.phase_margin_deg(frequency, magnitude, phase)


def test_a_loop_below_unity_fails():
    frequency, magnitude, phase = one_pole_loop(0.5, 1e4, 1e7)
    with pytest.raises(MeasureError, match="no loop"):
        post.phase_margin_deg(frequency, magnitude, phase)


def test_a_missing_loop_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        post.cm_loop(str(tmp_path))
