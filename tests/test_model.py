"""The model's fits and measurements against data with known parameters, and the compiled model itself."""

import math
import os
import subprocess

import numpy as np
import pytest

from meas import model, signals
from meas.signals import MeasureError

F = model.CARRIER_HZ


def pole(frequency, pole_hz):
    return 1 / (1 + 1j * frequency / pole_hz)


# decks and logs

def test_fill_replaces_every_token():
    assert model.fill("a @ONE@ b @TWO@ @ONE@", {"ONE": 1, "TWO": "x"}) == "a 1 b x 1"


def test_fill_refuses_a_token_left_over_or_a_value_unused():
    with pytest.raises(MeasureError, match="@TWO@"):
        model.fill("a @ONE@ @TWO@", {"ONE": 1})
    with pytest.raises(MeasureError, match="@THREE@"):
        model.fill("a @ONE@", {"ONE": 1, "THREE": 3})


@pytest.mark.parametrize("line", ["Error on line 12 or its substitute:", "Transient op finished successfully",
                                  " meas tran fc when gain_db=-3 failed!", "doAnalyses: TRAN:  Timestep too small",
                                  "warning, can't find model 'agc_vga' from line"])
def test_a_failed_run_is_found_in_its_log(line):
    text = "Circuit: * deck\nWarning: Pdibl2 = -5.9e-05 is negative.\n" + line + "\nNo. of Data Rows : 10\n"
    assert model.log_failure(text) == line.strip()


def test_a_clean_log_passes():
    text = ("Circuit: * deck\nWarning: Pdibl2 = -5.9e-05 is negative.\nNote: Starting dynamic gmin stepping\n"
            "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 24001\n")
    assert model.log_failure(text) is None


DECK_ERROR = "* broken\nR1 a 0 1k\nV1 a 0 1\n.control\nset num_threads=1\nop\nlet x = v(nonesuch)\n.endc\n.end\n"
DECK_OK = "* fine\nR1 a 0 1k\nV1 a 0 @VOLTS@\n.control\nset num_threads=1\nop\necho \"$&v(a)\" > out.txt\n.endc\n.end\n"


def test_run_deck_runs_and_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    templates = tmp_path / "templates"
    templates.mkdir()
    (templates / "fine.sp").write_text(DECK_OK)
    (templates / "broken.sp").write_text(DECK_ERROR)
    monkeypatch.setattr(model, "TEMPLATES", str(templates))
    run = tmp_path / "run"
    run.mkdir()
    model.run_deck(str(run), "fine", {"VOLTS": 1.5})
    assert signals.read_means(str(run / "out.txt"), 1)[0] == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="broken.sp"):
        model.run_deck(str(run), "broken", {})


def test_missing_environment_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "nonesuch.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nonesuch.spice"))
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        model.main()


def test_a_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        signals.read_table(str(tmp_path / "vga_ac.txt"), ["ac_vc", "out_re"])
    garbled = tmp_path / "vga_zout.txt"
    garbled.write_text("1.9e4 -nan\n")
    with pytest.raises(MeasureError):
        signals.read_means(str(garbled), 2)


# measurements

def test_phasors_give_each_harmonic_with_its_phase():
    time = np.arange(0, 30 / F, 1 / (F * 200))
    wave = 0.2 * np.cos(2 * math.pi * F * time - 0.5) + 0.01 * np.cos(6 * math.pi * F * time + 1.0)
    found = signals.phasors(time, wave, F, 2 / F)
    assert found[1] == pytest.approx(0.2 * np.exp(-0.5j), abs=1e-4)
    assert found[3] == pytest.approx(0.01 * np.exp(1.0j), abs=1e-4)


def test_corner_of_a_first_order_response():
    frequency = np.logspace(3, 8, 201)
    gain = 2.0 / np.abs(1 + 1j * frequency / 192e3)
    assert signals.corner_hz(frequency, gain) == pytest.approx(192e3, rel=0.01)
    with pytest.raises(MeasureError, match="never falls"):
        signals.corner_hz(frequency[:40], gain[:40])


def test_ampm_error_takes_each_curve_about_its_own_mean():
    transistor = [36.1, 36.2, 36.3, 36.4, 36.5]
    assert model.ampm_error_deg([10.1, 10.2, 10.3, 10.4, 10.5], transistor) == pytest.approx(0.0, abs=1e-12)
    # largest difference at the first level, then at the last
    assert model.ampm_error_deg([0.4, 0.0, 0.0, 0.0, 0.0], [0.0] * 5) == pytest.approx(0.32)
    assert model.ampm_error_deg([0.0, 0.0, 0.0, 0.0, 0.4], [0.0] * 5) == pytest.approx(0.32)


def test_ampm_error_is_the_same_in_both_orders_and_sees_the_sign():
    first, second = [0.0, 0.1, 0.5], [0.0, -0.1, -0.5]
    assert model.ampm_error_deg(first, second) == pytest.approx(model.ampm_error_deg(second, first))
    assert model.ampm_error_deg(first, second) == pytest.approx(2 * (0.5 - 0.2))


def test_ampm_error_refuses_curves_of_unequal_length():
    with pytest.raises(MeasureError):
        model.ampm_error_deg([1.0, 2.0], [1.0, 2.0, 3.0])


def am_carrier(depth, modulation_hz, cycles, start, points=16):
    time = np.arange(0, start + cycles / modulation_hz + 2 / F, 1 / (F * points))
    envelope = 0.2 * (1 + depth * np.sin(2 * math.pi * modulation_hz * np.maximum(time - start, 0)))
    return time, envelope * np.sin(2 * math.pi * F * time)


@pytest.mark.parametrize("depth", [0.03, 0.015])
def test_am_depth_of_a_known_carrier(depth):
    # a 100 kHz modulation keeps the carrier short; the fit does not care which frequency
    time, wave = am_carrier(depth, 100e3, 2, 1e-6)
    ends, sizes = signals.cycle_amplitudes(time, wave)
    level, found = model.am_depth(ends, sizes, 1e-6, 100e3, 2)
    assert level == pytest.approx(0.2, rel=0.01)
    assert found == pytest.approx(depth, rel=0.03)


def test_am_depth_refuses_a_run_shorter_than_its_cycles():
    time, wave = am_carrier(0.3, 100e3, 1, 1e-6)
    ends, sizes = signals.cycle_amplitudes(time, wave)
    with pytest.raises(MeasureError, match="ends before"):
        model.am_depth(ends, sizes, 1e-6, 100e3, 2)


def test_suppression_in_db():
    assert model.suppression_db(0.3, 0.03) == pytest.approx(20.0)
    assert model.suppression_db(0.3, 0.015) == pytest.approx(26.02, abs=0.01)
    with pytest.raises(MeasureError):
        model.suppression_db(0.3, 0.0)


def test_wander_of_a_settling_vc():
    time = np.linspace(0, 8e-6, 8001)
    still = 0.1 + 0 * time
    moving = 0.1 * (1 + 0.01 * time / 8e-6)
    assert model.wander_pct(time, still, 7.5e-6) == pytest.approx(0.0, abs=1e-9)
    assert model.wander_pct(time, moving, 7.5e-6) == pytest.approx(0.0625, rel=0.05)


# fits

def test_squarer_fit_recovers_beta_and_compression():
    amplitudes = np.array([25, 44, 79, 141, 250]) * 1e-3
    beta, k4 = 7.0e-4, 1.2
    squared = beta / 4 * (amplitudes ** 2 / 2 - k4 * 3 * amplitudes ** 4 / 8)
    assert model.fit_squarer(amplitudes, squared) == pytest.approx((beta, k4), rel=1e-6)


def test_law_fit_recovers_its_parameters_under_the_ceiling():
    currents = np.array([55, 170, 548, 1706, 5305]) * 1e-9
    centre = math.exp(np.mean(np.log(currents)))
    truth = (0.1, centre, 0.484, 0.007)
    vcs = np.array([model.law_vc(current, *truth, vc_max=0.33) for current in currents])
    assert model.fit_law(currents, vcs, 0.33) == pytest.approx(truth, rel=1e-6)


def test_law_of_eq_17_doubles_vc_as_if_falls_by_four():
    assert model.law_vc(1e-7, 0.1, 1e-7, 0.5, 0, 10.0) == pytest.approx(2 * model.law_vc(4e-7, 0.1, 1e-7, 0.5, 0, 10.0))
    # the ceiling holds Vc with no signal
    assert model.law_vc(0.0, 0.1, 1e-7, 0.5, 0, 0.33) == pytest.approx(0.33)


def test_law_fit_refuses_a_vc_at_the_ceiling():
    with pytest.raises(MeasureError, match="ceiling"):
        model.fit_law([1e-8, 1e-7, 1e-6], [0.35, 0.2, 0.06], 0.33)


def test_output_and_input_fits():
    ro, cout = 19.7e3, 145.5e-15
    impedance = ro / (1 + 1j * model.OMEGA * ro * cout)
    assert model.fit_output(impedance) == pytest.approx((ro, cout), rel=1e-9)
    assert model.output_pole(ro, cout) == pytest.approx(55.5e6, rel=0.01)
    rin, cin = 30e3, 0.4e-12
    zin = rin / (1 + 1j * model.OMEGA * rin * cin)
    pins = np.full(3, zin / (zin + model.SOURCE_OHM))
    assert model.fit_input(pins) == pytest.approx((rin, cin), rel=1e-9)
    with pytest.raises(MeasureError):
        model.fit_output(-ro)


def test_output_pole_is_checked_over_the_sweep():
    ro, cout = 19.7e3, 145.5e-15
    frequencies = np.array([20e6, 40e6, 60e6, 80e6])
    one_pole = ro / (1 + 2j * math.pi * frequencies * ro * cout)
    assert model.single_pole(frequencies, one_pole) == pytest.approx((ro, cout), rel=1e-9)
    # a second pole at 200 MHz, as a series resistor to part of the load would give
    two_poles = one_pole / (1 + 1j * frequencies / 200e6)
    with pytest.raises(MeasureError, match="not one pole"):
        model.single_pole(frequencies, two_poles)
    with pytest.raises(MeasureError, match="no point at the carrier"):
        model.single_pole(frequencies[[0, 2, 3]], one_pole[[0, 2, 3]])


def test_gain_fit_recovers_the_law():
    vcs = np.geomspace(0.025, 0.34, 16)
    truth = (31.1, 1.4, -9.4)
    assert model.fit_gain(vcs, model.gain_law(vcs, *truth)) == pytest.approx(truth, rel=1e-6)


@pytest.mark.parametrize("dc0", [0.5e-15, -0.5e-15])
def test_zero_fit_recovers_dcgd_with_its_sign(dc0):
    vcs = np.geomspace(0.025, 0.34, 16)
    gains = model.gain_law(vcs, 31.1, 1.4, -9.4)
    ro, dc2, dc4 = 19.7e3, -300e-15, 2400e-15
    dcgd = dc0 + dc2 * vcs ** 2 + dc4 * vcs ** 4
    # the exact phase of the zero, on a constant phase
    phases = math.radians(-34.0) - np.arctan(model.OMEGA * ro * dcgd / gains)
    phi0, *found = model.fit_zero(vcs, phases, gains, ro)
    assert found[0] == pytest.approx(dc0, abs=0.01e-15)
    assert found[1] == pytest.approx(dc2, rel=0.01) and found[2] == pytest.approx(dc4, rel=0.01)


@pytest.mark.parametrize("k3", [0.38, -0.38])
def test_k3_fit_recovers_the_third_order_term_with_its_sign(k3):
    pole_hz, gain = 55.5e6, 3.0
    pin = 0.248 * np.exp(0.3j)
    out1 = gain * pin * (1 + 0.75 * k3 * abs(pin) ** 2) * pole(F, pole_hz)
    out3 = gain * k3 * pin ** 3 / 4 * pole(3 * F, pole_hz)
    # as time signals, through the phasors that the bench takes
    time = np.arange(0, 20 / F, 1 / (F * 400))
    vpin = np.real(pin * np.exp(2j * math.pi * F * time))
    vout = np.real(out1 * np.exp(2j * math.pi * F * time) + out3 * np.exp(6j * math.pi * F * time))
    found = model.fit_k3(signals.phasors(time, vpin, F, 4 / F), signals.phasors(time, vout, F, 4 / F), pole_hz)
    assert found == pytest.approx(k3, rel=0.01)


@pytest.mark.parametrize("gain", [800.0, -800.0])
def test_slicer_fit_recovers_a_tanh(gain):
    vin = np.linspace(-10e-3, 10e-3, 1001)
    vout = 0.9 + 0.88 * np.tanh(gain * (vin - 0.4e-3) / 0.88)
    found = model.fit_slicer(vin, vout)
    assert found[0] == pytest.approx(gain, rel=0.03)
    assert found[1:] == pytest.approx((0.9, 0.88, 0.4e-3), rel=1e-3, abs=2e-5)


@pytest.mark.parametrize("gain", [2e5, -2e5])
def test_slicer_fit_of_a_step_takes_the_crossing_segment(gain):
    # so steep that one sample lies near the middle: the gain is the segment across the crossing
    vin = np.linspace(-10e-3, 10e-3, 101)
    vout = 0.9 + 0.88 * np.tanh(gain * (vin - 0.1e-3) / 0.88)
    found = model.fit_slicer(vin, vout)
    step = vin[1] - vin[0]
    crossing = np.searchsorted(vin, found[3]) - 1
    assert found[0] == pytest.approx((vout[crossing + 1] - vout[crossing]) / step)
    assert abs(found[0]) > 1.5 * 0.88 / step and np.sign(found[0]) == np.sign(gain)
    assert found[3] == pytest.approx(0.1e-3, abs=step)


def test_slicer_fit_refuses_two_crossings():
    vin = np.linspace(-10e-3, 10e-3, 101)
    with pytest.raises(MeasureError, match="2 times"):
        model.fit_slicer(vin, np.cos(300 * vin))


# the compiled model

VGA_DECK = """* agc_vga gain against Vc
.control
pre_osdi {osdi}
.endc
.model vga agc_vga alpha_m=30 ro=20k cout=1f rin=1meg
Vin inp 0 dc 0 ac 0.5
Vinn inn 0 dc 0 ac -0.5
Vc vcp 0 {{vc}}
Vcn vcn 0 0
Nvga inp inn vcp vcn outp outn vga
.param vc=0.1
.control
set num_threads=1
ac lin 1 1e3 1e3
let first = mag(v(outp) - v(outn))
alterparam vc=0.2
reset
ac lin 1 1e3 1e3
let second = mag(v(outp) - v(outn))
echo "$&ac1.first $&second" > gains.txt
.endc
.end
"""


def test_compiled_vga_gain_doubles_with_vc(tmp_path):
    osdi = model.compile_model(str(tmp_path))
    deck = tmp_path / "vga.sp"
    deck.write_text(VGA_DECK.format(osdi=osdi))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert model.log_failure(result.stdout + result.stderr) is None, result.stdout
    first, second = signals.read_means(str(tmp_path / "gains.txt"), 2)
    assert first == pytest.approx(30 * 0.1, rel=1e-3)
    assert second / first == pytest.approx(2.0, rel=1e-4)
