"""Control-loop phase margins from synthetic loop gains whose answers are known."""

import math

import numpy as np
import pytest

from tables import figures, write
from meas import loops
from meas.signals import MeasureError

# the deck's sweep: 1 Hz to 1 GHz, 40 points a decade
SWEEP = np.logspace(0, 9, 361)
LOOP = "hold"
LOW, HIGH = loops.CTL_LOOPS[LOOP]


def two_pole(dc_gain, pole_hz, second_hz, frequency=SWEEP):
    """Magnitude and continuous phase (degrees) of dc_gain / ((1 + jf/p1)(1 + jf/p2))."""
    response = dc_gain / ((1 + 1j * frequency / pole_hz) * (1 + 1j * frequency / second_hz))
    return np.abs(response), np.degrees(np.unwrap(np.angle(response)))


def exact_margin(dc_gain, pole_hz, second_hz):
    """(unity frequency, margin) of the two-pole loop from |T| = 1 solved as a quadratic in f squared."""
    a, b = 1 / pole_hz ** 2, 1 / second_hz ** 2
    square = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - dc_gain ** 2))) / (2 * a * b)
    unity = math.sqrt(square)
    return unity, 180 - math.degrees(math.atan(unity / pole_hz) + math.atan(unity / second_hz))


def write_loop(folder, current, magnitude, phase, frequency=SWEEP, loop=LOOP):
    write(folder / f"ctl_loop_{loop}_{current}.txt", {"frequency": frequency, "loop_mag": magnitude, "loop_deg": phase})


def write_wide_diode_loop(folder):
    """The replica diode loop with a second pole far out, so that the hold loop sets the figure."""
    for current in loops.CTL_LOOPS["diode"]:
        write_loop(folder, current, *two_pole(1000, 1e4, 1e9), loop="diode")


def test_two_pole_loop_known_answer(tmp_path, capsys):
    # gain 1000, poles at 10 kHz and 10 MHz: unity at 7.86 MHz, margin 180 - atan(786) - atan(0.786) = 51.9 deg
    unity, margin = exact_margin(1000, 1e4, 1e7)
    assert (unity, margin) == (pytest.approx(7.86e6, rel=1e-3), pytest.approx(51.9, abs=0.05))
    for current in (LOW, HIGH):
        write_loop(tmp_path, current, *two_pole(1000, 1e4, 1e7))
    write_wide_diode_loop(tmp_path)
    assert loops.ctl_loop(str(tmp_path)) == pytest.approx(margin, abs=0.3)
    found = figures(capsys.readouterr().out)
    assert found[f"dc_gain_{LOOP}_{LOW}_db"] == [pytest.approx(60.0, abs=0.01)]
    assert found[f"ugf_{LOOP}_{LOW}_mhz"] == [pytest.approx(unity / 1e6, rel=0.01)]
    assert found[f"phase_margin_{LOOP}_{HIGH}_deg"] == [pytest.approx(margin, abs=0.3)]
    assert found["phase_margin_deg"] == [pytest.approx(margin, abs=0.3)]


def test_half_the_second_pole_is_told_apart():
    # a factor of 2 in the second pole moves the margin by 13 deg, far outside the tests' 0.3 deg
    assert exact_margin(1000, 1e4, 5e6)[1] < exact_margin(1000, 1e4, 1e7)[1] - 10


def test_worst_of_both_currents_in_both_orders(tmp_path, capsys):
    wide, narrow = exact_margin(1000, 1e4, 3e7)[1], exact_margin(1000, 1e4, 1e7)[1]
    for low_pole, high_pole in ((1e7, 3e7), (3e7, 1e7)):
        write_loop(tmp_path, LOW, *two_pole(1000, 1e4, low_pole))
        write_loop(tmp_path, HIGH, *two_pole(1000, 1e4, high_pole))
        write_wide_diode_loop(tmp_path)
        loops.ctl_loop(str(tmp_path))
        found = figures(capsys.readouterr().out)
        assert found["phase_margin_deg"] == [pytest.approx(narrow, abs=0.3)]
        margins = [found[f"phase_margin_{LOOP}_{current}_deg"][0] for current in (LOW, HIGH)]
        expected = [narrow, wide] if low_pole < high_pole else [wide, narrow]
        assert margins == [pytest.approx(value, abs=0.3) for value in expected]


def test_worst_of_two_loops_in_both_orders(tmp_path, capsys):
    narrow = exact_margin(1000, 1e4, 1e7)[1]
    both = {"hold": (LOW, HIGH), "mirror": ("12ua",)}
    for hold_pole, mirror_pole in ((1e7, 3e7), (3e7, 1e7)):
        for current in (LOW, HIGH):
            write_loop(tmp_path, current, *two_pole(1000, 1e4, hold_pole), loop="hold")
        write_loop(tmp_path, "12ua", *two_pole(1000, 1e4, mirror_pole), loop="mirror")
        assert loops.ctl_loop(str(tmp_path), both) == pytest.approx(narrow, abs=0.3)
        capsys.readouterr()


def test_positive_feedback_is_refused(tmp_path):
    magnitude, phase = two_pole(1000, 1e4, 1e7)
    write_loop(tmp_path, LOW, magnitude, phase + 180)
    write_loop(tmp_path, HIGH, magnitude, phase)
    with pytest.raises(MeasureError, match="negative-feedback"):
        loops.ctl_loop(str(tmp_path))


def test_a_loop_with_no_unity_crossing_fails(tmp_path):
    write_loop(tmp_path, LOW, *two_pole(1000, 1e4, 1e7))
    write_loop(tmp_path, HIGH, *two_pole(1e9, 1e4, 1e7))
    with pytest.raises(MeasureError, match="never falls"):
        loops.ctl_loop(str(tmp_path))


def test_a_loop_below_unity_fails(tmp_path):
    write_loop(tmp_path, LOW, *two_pole(0.5, 1e4, 1e7))
    write_loop(tmp_path, HIGH, *two_pole(1000, 1e4, 1e7))
    with pytest.raises(MeasureError, match="no loop"):
        loops.ctl_loop(str(tmp_path))


def test_a_second_crossing_fails(tmp_path):
    magnitude, phase = two_pole(1000, 1e4, 1e7)
    magnitude = magnitude + 2.0 * (SWEEP > 5e8)
    write_loop(tmp_path, LOW, magnitude, phase)
    write_loop(tmp_path, HIGH, *two_pole(1000, 1e4, 1e7))
    with pytest.raises(MeasureError, match="rises back"):
        loops.ctl_loop(str(tmp_path))


def test_a_missing_file_fails(tmp_path):
    write_loop(tmp_path, LOW, *two_pole(1000, 1e4, 1e7))
    with pytest.raises(MeasureError, match="cannot read"):
        loops.ctl_loop(str(tmp_path))


def test_a_garbled_file_fails(tmp_path):
    write_loop(tmp_path, LOW, *two_pole(1000, 1e4, 1e7))
    (tmp_path / f"ctl_loop_{LOOP}_{HIGH}.txt").write_text(" frequency loop_mag loop_deg\n 1 1000 -0.1\n 10 ab -0.2\n")
    with pytest.raises(MeasureError, match="not all numbers"):
        loops.ctl_loop(str(tmp_path))


def test_a_file_without_the_phase_fails(tmp_path):
    write_loop(tmp_path, LOW, *two_pole(1000, 1e4, 1e7))
    magnitude, _ = two_pole(1000, 1e4, 1e7)
    write(tmp_path / f"ctl_loop_{LOOP}_{HIGH}.txt", {"frequency": SWEEP, "loop_mag": magnitude})
    with pytest.raises(MeasureError, match="no vector loop_deg"):
        loops.ctl_loop(str(tmp_path))


def test_the_command_fails_on_a_missing_file_and_on_no_folder(tmp_path, capsys):
    assert loops.main(["loops", "ctl_loop", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert loops.main(["loops", "ctl_loop", str(tmp_path / "absent")]) == 2
    assert loops.main(["loops", "other", str(tmp_path)]) == 2


def test_the_command_prints_the_figure(tmp_path, capsys):
    for current in (LOW, HIGH):
        write_loop(tmp_path, current, *two_pole(1000, 1e4, 1e7))
    write_wide_diode_loop(tmp_path)
    assert loops.main(["loops", "ctl_loop", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["phase_margin_deg"] == [pytest.approx(51.9, abs=0.3)]
