"""Measurement functions against signals with known answers."""

import math
import os

import numpy as np
import pytest

from meas import signals
from meas.signals import MeasureError

F = 40e6
T = 1 / F
CASES = os.path.join(os.path.dirname(__file__), "cases")


def sine(phase_deg=0.0, amplitude=0.1, offset=0.0, periods=12, points=200, hd2=0.0, hd3=0.0):
    time = np.arange(periods * points + 1) * (T / points)
    angle = 2 * math.pi * F * time - math.radians(phase_deg)
    wave = amplitude * (np.sin(angle) + hd2 * np.cos(2 * angle) + hd3 * np.sin(3 * angle)) + offset
    return time, wave


def reference():
    return sine(0.0, amplitude=0.05)


# crossings

def test_crossings_of_a_sine_fall_on_the_half_periods():
    time, wave = sine()
    rising, falling = signals.crossings(time, wave)
    assert rising[0] == pytest.approx(T, abs=1e-13)
    assert falling[0] == pytest.approx(T / 2, abs=1e-13)
    assert len(rising) == 11 and len(falling) == 12


def test_crossings_keep_rising_and_falling_apart():
    time, wave = sine(phase_deg=45.0)
    rising, falling = signals.crossings(time, wave)
    inverted_rising, inverted_falling = signals.crossings(time, -wave)
    assert rising[0] == pytest.approx(T / 8, abs=1e-13)
    assert falling[0] == pytest.approx(5 * T / 8, abs=1e-13)
    assert np.allclose(inverted_rising, falling) and np.allclose(inverted_falling, rising)


# phase

@pytest.mark.parametrize("lag", [30.0, -30.0, 1.5, 170.0])
def test_phase_is_the_lag_in_degrees(lag):
    time, ref = reference()
    _, wave = sine(lag)
    assert signals.phase_deg(time, wave, ref, F) == pytest.approx(lag, abs=0.01)


def test_phase_ignores_offset_that_moves_each_edge():
    time, ref = reference()
    _, wave = sine(10.0, offset=0.03)
    rising, _ = signals.crossings(time, wave)
    # one edge alone reads the offset as phase; the mean of both does not
    rising_only = ((rising[2] - 2 * T) / T * 360.0) % 360.0
    assert abs(rising_only - 10.0) > 5
    assert signals.phase_deg(time, wave, ref, F) == pytest.approx(10.0, abs=0.01)


def test_phase_ignores_even_harmonic():
    time, ref = reference()
    _, wave = sine(5.0, hd2=0.05)
    assert signals.phase_deg(time, wave, ref, F) == pytest.approx(5.0, abs=0.05)


def test_phase_of_an_inverted_signal_is_half_a_turn():
    time, ref = reference()
    _, wave = sine(0.0)
    assert abs(signals.phase_deg(time, -wave, ref, F)) == pytest.approx(180.0, abs=0.01)


def test_phase_needs_enough_cycles():
    time, ref = reference()
    _, wave = sine(0.0)
    with pytest.raises(MeasureError, match="cycles"):
        signals.phase_deg(time, wave, ref, F, start=time[-1] - 3 * T)


def test_phase_refuses_a_signal_that_is_no_steady_sine():
    time, ref = reference()
    noise = np.random.default_rng(1).normal(0, 1, len(time))
    with pytest.raises(MeasureError):
        signals.phase_deg(time, noise, ref, F)


def test_cycle_phases_follow_a_phase_step():
    time, ref = reference()
    _, early = sine(0.0)
    _, late = sine(20.0)
    wave = np.where(time < 6 * T, early, late)
    _, lags = signals.cycle_phases_deg(time, wave, ref, F)
    assert lags[0] == pytest.approx(0.0, abs=0.01)
    assert lags[-1] == pytest.approx(20.0, abs=0.01)


# amplitude

def test_amplitude_is_half_the_peak_to_peak():
    time, wave = sine(amplitude=0.2, offset=0.5)
    assert signals.amplitude(time, wave) == pytest.approx(0.2, rel=1e-3)


def test_amplitude_refuses_too_coarse_a_step():
    time, wave = sine(points=3)
    with pytest.raises(MeasureError, match="coarse"):
        signals.amplitude(time, wave)


# duty

def square(duty, periods=12, points=400, high=1.8):
    time = np.arange(periods * points + 1) * (T / points)
    wave = np.where((time % T) < duty * T, high, 0.0)
    return time, wave


@pytest.mark.parametrize("duty", [0.3, 0.5, 0.62])
def test_duty_of_a_square_wave(duty):
    time, wave = square(duty)
    assert signals.duty_pct(time, wave, 0.9) == pytest.approx(100 * duty, abs=0.3)


def test_duty_of_the_inverted_wave_is_the_rest():
    time, wave = square(0.3)
    assert signals.duty_pct(time, 1.8 - wave, 0.9) == pytest.approx(70.0, abs=0.3)


def test_duty_refuses_a_wave_that_never_switches():
    time = np.linspace(0, 12 * T, 1000)
    with pytest.raises(MeasureError):
        signals.duty_pct(time, np.full_like(time, 1.8), 0.9)


def test_duty_refuses_a_chattering_output():
    time, wave = square(0.5)
    wave[(time % T > 0.2 * T) & (time % T < 0.21 * T)] = 0.0
    with pytest.raises(MeasureError, match="clean square wave"):
        signals.duty_pct(time, wave, 0.9)


# harmonics

def test_hd3_reads_the_third_harmonic():
    time, wave = sine(hd3=0.01)
    assert signals.harmonic_pct(time, wave, F, 3) == pytest.approx(1.0, rel=1e-3)


def test_hd3_is_blind_to_the_second_harmonic():
    time, wave = sine(hd2=0.02)
    assert signals.harmonic_pct(time, wave, F, 3) < 1e-3
    assert signals.harmonic_pct(time, wave, F, 2) == pytest.approx(2.0, rel=1e-3)


def test_hd3_on_an_uneven_time_grid():
    time, wave = sine(hd3=0.005, points=100)
    jitter = np.random.default_rng(2).uniform(-0.3, 0.3, len(time)) * (T / 100)
    jitter[[0, -1]] = 0
    uneven = time + jitter
    _, wave = np.array(uneven), 0.1 * (np.sin(2 * math.pi * F * uneven) + 0.005 * np.sin(6 * math.pi * F * uneven))
    assert signals.harmonic_pct(uneven, wave, F, 3) == pytest.approx(0.5, rel=0.02)


def test_hd3_needs_whole_periods():
    time, wave = sine(periods=1)
    with pytest.raises(MeasureError, match="periods"):
        signals.harmonic_pct(time, wave, F, 3)


# settling

def envelope(tau, start, stop, final, step_time=1e-6, periods=400):
    ends = step_time + np.arange(1, periods + 1) * T
    amplitudes = final + (start - final) * np.exp(-(ends - step_time) / tau)
    return ends, amplitudes


@pytest.mark.parametrize("start,final", [(0.316, 0.2), (0.063, 0.2)])
def test_settling_of_an_exponential(start, final):
    tau = 1e-6
    ends, amplitudes = envelope(tau, start, None, final, periods=800)
    # within 1 dB once |start - final| exp(-t/tau) < final (10^(1/20) - 1) or (1 - 10^(-1/20))
    band = (10 ** (1 / 20) - 1) if start > final else (1 - 10 ** (-1 / 20))
    expected = tau * math.log(abs(start - final) / (final * band)) * 1e6
    assert signals.settle_us(ends, amplitudes, 1e-6) == pytest.approx(expected, abs=T * 1e6 * 1.01)


def test_settling_refuses_a_run_that_has_not_settled():
    ends, amplitudes = envelope(10e-6, 0.5, None, 0.2, periods=100)
    with pytest.raises(MeasureError, match="not settled"):
        signals.settle_us(ends, amplitudes, 1e-6)


def test_settling_starts_at_the_step():
    ends, amplitudes = envelope(0.5e-6, 0.5, None, 0.2, step_time=2e-6, periods=400)
    early = np.concatenate([np.arange(1, 41) * T + 1e-6, ends])
    amplitudes = np.concatenate([np.full(40, 0.5), amplitudes])
    one = signals.settle_us(early, amplitudes, 2e-6)
    two = signals.settle_us(ends, amplitudes[40:], 2e-6)
    assert one == pytest.approx(two)


# thresholds and hysteresis

def latch(up_at, down_at, points=401, span=0.02):
    rise = np.linspace(-span, span, points)
    sweep = np.concatenate([rise, rise[::-1][1:]])
    state, output = False, []
    for index, value in enumerate(sweep):
        going_up = index < points
        if going_up and value >= up_at:
            state = True
        if not going_up and value <= down_at:
            state = False
        output.append(1.8 if state else 0.0)
    return sweep, np.array(output)


def test_hysteresis_of_a_latch():
    sweep, output = latch(0.007, -0.007)
    assert signals.hysteresis(sweep, output, 0.9) == pytest.approx(0.014, abs=2e-4)


def test_hysteresis_of_a_comparator_without_memory_is_zero():
    sweep = np.concatenate([np.linspace(-0.02, 0.02, 401), np.linspace(0.02, -0.02, 401)[1:]])
    output = 0.9 + 0.9 * np.tanh(sweep / 0.001)
    assert signals.hysteresis(sweep, output, 0.9) == pytest.approx(0.0, abs=1e-6)


def test_hysteresis_sign_follows_the_direction():
    sweep, output = latch(-0.003, 0.003)
    assert signals.hysteresis(sweep, output, 0.9) == pytest.approx(-0.006, abs=2e-4)


def test_hysteresis_refuses_a_one_way_sweep():
    sweep = np.linspace(-0.02, 0.02, 401)
    with pytest.raises(MeasureError, match="peak"):
        signals.hysteresis(sweep, 0.9 + 0.9 * np.tanh(sweep / 0.001), 0.9)


# drift over a measured window

def moving(ramp=0.0, turn_deg=0.0, periods=20, points=200, offset=0.0, lag_deg=10.0):
    """A carrier whose amplitude grows by the share ramp and whose lag grows by turn_deg over the run."""
    time = np.arange(periods * points + 1) * (T / points)
    share = time / time[-1]
    angle = 2 * math.pi * F * time - np.radians(lag_deg + turn_deg * share)
    return time, 0.1 * (1 + ramp * share) * np.sin(angle) + offset


def test_a_steady_carrier_does_not_drift():
    time, wave = moving()
    _, ref = moving(lag_deg=0.0)
    amp, phase = signals.drift(time, wave, ref, F)
    assert amp < 1e-4 and phase < 1e-4


@pytest.mark.parametrize("ramp", [0.01, -0.01])
def test_an_amplitude_ramp_reads_half_its_size_between_halves(ramp):
    time, wave = moving(ramp=ramp)
    _, ref = moving(lag_deg=0.0)
    amp, phase = signals.drift(time, wave, ref, F)
    assert amp == pytest.approx(0.5, abs=0.02)
    assert phase < 1e-3


@pytest.mark.parametrize("turn", [0.1, -0.1])
def test_a_phase_drift_reads_half_its_size_between_halves(turn):
    time, wave = moving(turn_deg=turn)
    _, ref = moving(lag_deg=0.0)
    amp, phase = signals.drift(time, wave, ref, F)
    assert phase == pytest.approx(0.05, abs=0.003)
    assert amp < 5e-3


def test_drift_over_three_parts_reads_two_thirds_of_a_ramp():
    time, wave = moving(ramp=0.03, periods=30)
    _, ref = moving(lag_deg=0.0, periods=30)
    assert signals.drift(time, wave, ref, F, parts=3)[0] == pytest.approx(2.0, abs=0.05)


def test_drift_takes_the_crossings_at_the_given_level():
    time, wave = moving(turn_deg=0.1, offset=0.15)
    _, ref = moving(lag_deg=0.0)
    assert signals.drift(time, wave, ref, F, level=0.15)[1] == pytest.approx(0.05, abs=0.003)
    with pytest.raises(MeasureError):
        signals.drift(time, wave, ref, F)


def test_drift_measures_after_start_only():
    time, early = moving(ramp=0.5)
    _, late = moving()
    _, ref = moving(lag_deg=0.0)
    wave = np.where(time < 5 * T, early, late)
    assert signals.drift(time, wave, ref, F)[0] > 1.0
    assert signals.drift(time, wave, ref, F, start=5 * T)[0] < 1e-3


@pytest.mark.parametrize("start, parts", [(12 * T, 2), (0.0, 5), (-T, 2), (0.0, 1)])
def test_drift_refuses_a_window_it_cannot_split(start, parts):
    time, wave = moving()
    _, ref = moving(lag_deg=0.0)
    with pytest.raises(MeasureError):
        signals.drift(time, wave, ref, F, start=start, parts=parts)


def test_drift_refuses_a_flat_or_mismatched_signal():
    time, wave = moving()
    _, ref = moving(lag_deg=0.0)
    with pytest.raises(MeasureError):
        signals.drift(time, np.full_like(time, 0.1), ref, F)
    with pytest.raises(MeasureError):
        signals.drift(time, wave[:-1], ref, F)


# worst-of figures, in both orders

def test_spread_in_both_orders():
    assert signals.spread_db([0.1, 0.2]) == pytest.approx(6.0206, abs=1e-4)
    assert signals.spread_db([0.2, 0.1]) == pytest.approx(6.0206, abs=1e-4)
    assert signals.spread_db([0.2, 0.1, 0.15]) == pytest.approx(signals.spread_db([0.15, 0.2, 0.1]))


def test_spread_refuses_a_zero():
    with pytest.raises(MeasureError):
        signals.spread_db([0.2, 0.0])


def test_phase_range_in_both_orders_and_across_the_wrap():
    assert signals.phase_range_deg([10.0, 10.6, 10.2]) == pytest.approx(0.6)
    assert signals.phase_range_deg([10.6, 10.0]) == pytest.approx(0.6)
    assert signals.phase_range_deg([179.8, -179.9]) == pytest.approx(0.3)
    assert signals.phase_range_deg([-179.9, 179.8]) == pytest.approx(0.3)


# files

def test_read_table_reads_names_and_columns():
    table = signals.read_table(os.path.join(CASES, "table_ok.txt"), ["time", "v(a)"])
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"][1] == pytest.approx(-2.5e-3)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        signals.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("case,message", [
    ("table_garbled.txt", "not all numbers"),
    ("table_short_row.txt", "another length"),
    ("table_empty.txt", "empty"),
    ("table_header_only.txt", "no data"),
])
def test_read_table_refuses_a_garbled_file(case, message):
    with pytest.raises(MeasureError, match=message):
        signals.read_table(os.path.join(CASES, case))


def test_read_table_refuses_a_missing_vector():
    with pytest.raises(MeasureError, match="no vector"):
        signals.read_table(os.path.join(CASES, "table_ok.txt"), ["time", "v(c)"])


def test_wander_of_steady_and_moving_means():
    assert signals.wander_pct([0.2, 0.2, 0.2]) == pytest.approx(0.0)
    assert signals.wander_pct([0.19, 0.2, 0.21]) == pytest.approx(10.0)
    assert signals.wander_pct([0.21, 0.2, 0.19]) == pytest.approx(10.0)


@pytest.mark.parametrize("means", [[0.2], [0.0, 0.0], [-0.2, -0.1], [0.2, float("nan")]])
def test_wander_refuses_what_is_no_control_voltage(means):
    with pytest.raises(MeasureError):
        signals.wander_pct(means)
