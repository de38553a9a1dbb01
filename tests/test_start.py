"""Start-up time and the slicer bench's drive levels, from synthetic run folders whose answers are known."""

import math

import numpy as np
import pytest

from tables import figures, write
from meas import post
from meas.signals import MeasureError

F = post.CARRIER_HZ
T = 1 / F
VDD = 1.8
EDGE = 20e-9
BAND = 10 ** (-1 / 20)


@pytest.fixture
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


# ---- chain_start ----

def enable(time, rising=True):
    ramp = np.clip((time - EDGE) / 1e-9, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def start_run(folder, level, envelope, stop=14e-6, rising=True):
    """EN rises at 20 ns; the output is zero before it and follows envelope(t - edge) after it."""
    time = np.arange(int(stop / 1e-9) + 1) * 1e-9
    after = np.clip(time - EDGE, 0, None)
    size = np.where(time > EDGE, envelope(after), 0.0)
    vout = size * np.sin(2 * math.pi * F * time + 0.3)
    write(folder / f"start_{level}.txt", {"time": time, "enable": enable(time, rising), "vout": vout})


def rising_from_zero(final, tau):
    return lambda t: final * (1 - np.exp(-t / tau))


def overshoot(final, peak, tau):
    return lambda t: np.minimum(final + (peak - final) * np.exp(-t / tau), peak * t / 50e-9)


def rise_time(tau):
    """Time for final (1 - exp(-t / tau)) to come within 1 dB of final."""
    return tau * math.log(1 / (1 - BAND))


def fall_time(final, peak, tau):
    """Time for final + (peak - final) exp(-t / tau) to come within 1 dB of final."""
    return tau * math.log((peak - final) / (final / BAND - final))


def test_start_known_answer_and_worst_of_two(tmp_path, supply, capsys):
    start_run(tmp_path, 25, rising_from_zero(0.2, 1.0e-6))
    start_run(tmp_path, 250, overshoot(0.2, 0.8, 0.5e-6))
    assert post.main(["post", "chain_start", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["start_25mv_us"][0] == pytest.approx(1e6 * rise_time(1.0e-6), abs=0.03)
    assert found["start_250mv_us"][0] == pytest.approx(1e6 * fall_time(0.2, 0.8, 0.5e-6), abs=0.03)
    assert found["final_25mv_mv"][0] == pytest.approx(200, rel=0.01)
    assert found["start_us"][0] == max(found["start_25mv_us"][0], found["start_250mv_us"][0])
    assert found["start_us"][0] == found["start_25mv_us"][0]


def test_start_takes_the_worst_in_the_other_order(tmp_path, supply, capsys):
    start_run(tmp_path, 25, rising_from_zero(0.2, 0.3e-6))
    start_run(tmp_path, 250, overshoot(0.2, 0.8, 1.5e-6))
    assert post.main(["post", "chain_start", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["start_us"][0] == pytest.approx(1e6 * fall_time(0.2, 0.8, 1.5e-6), abs=0.03)
    assert found["start_us"][0] == found["start_250mv_us"][0] > found["start_25mv_us"][0]


def test_start_doubles_with_the_time_constant(tmp_path, supply, capsys):
    start_run(tmp_path, 25, rising_from_zero(0.2, 1.6e-6))
    start_run(tmp_path, 250, rising_from_zero(0.2, 0.1e-6))
    assert post.main(["post", "chain_start", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["start_us"][0] == pytest.approx(1e6 * rise_time(1.6e-6), abs=0.03)
    assert found["start_us"][0] == pytest.approx(2 * 1e6 * rise_time(0.8e-6), abs=0.05)


def test_start_refuses_a_falling_enable(tmp_path, supply, capsys):
    start_run(tmp_path, 25, rising_from_zero(0.2, 1.0e-6), rising=False)
    start_run(tmp_path, 250, rising_from_zero(0.2, 1.0e-6))
    assert post.main(["post", "chain_start", str(tmp_path)]) == 1
    assert "one rising edge expected" in capsys.readouterr().err


def test_start_refuses_an_output_still_rising(tmp_path, supply, capsys):
    start_run(tmp_path, 25, rising_from_zero(0.2, 1.0e-6))
    start_run(tmp_path, 250, rising_from_zero(0.2, 8e-6))
    assert post.main(["post", "chain_start", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "250 mV" in error and "not settled" in error


def test_start_refuses_an_envelope_that_never_steadies(tmp_path, supply, capsys):
    start_run(tmp_path, 25, lambda t: 0.2 * (1 + 0.3 * np.sin(2 * math.pi * 1e6 * t)))
    start_run(tmp_path, 250, rising_from_zero(0.2, 1.0e-6))
    assert post.main(["post", "chain_start", str(tmp_path)]) == 1
    assert "not settled" in capsys.readouterr().err


def test_start_refuses_a_dead_output(tmp_path, supply, capsys):
    start_run(tmp_path, 25, lambda t: np.zeros_like(t))
    start_run(tmp_path, 250, rising_from_zero(0.2, 1.0e-6))
    assert post.main(["post", "chain_start", str(tmp_path)]) == 1
    assert "never started" in capsys.readouterr().err
    start_run(tmp_path, 25, rising_from_zero(0.015, 0.1e-6))
    assert post.main(["post", "chain_start", str(tmp_path)]) == 1
    assert "never started" in capsys.readouterr().err


def test_start_refuses_a_missing_or_garbled_file(tmp_path, supply, capsys):
    start_run(tmp_path, 25, rising_from_zero(0.2, 1.0e-6))
    assert post.main(["post", "chain_start", str(tmp_path)]) == 1
    assert "start_250.txt" in capsys.readouterr().err
    (tmp_path / "start_250.txt").write_text(" time enable vout\n 0 0 x\n 1e-9 0 0\n")
    assert post.main(["post", "chain_start", str(tmp_path)]) == 1
    assert "not all numbers" in capsys.readouterr().err


def test_start_refuses_an_unknown_supply(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    start_run(tmp_path, 25, rising_from_zero(0.2, 1.0e-6))
    start_run(tmp_path, 250, rising_from_zero(0.2, 1.0e-6))
    assert post.main(["post", "chain_start", str(tmp_path)]) == 1


def test_period_amplitudes_reads_a_sine_of_any_phase_and_offset():
    time = np.arange(0, 40 * T, T / 37)
    signal = 0.15 + 0.25 * np.sin(2 * math.pi * F * time + 1.1)
    ends, sizes = post.period_amplitudes(time, signal, 3.3 * T)
    assert len(ends) == 36 and ends[0] == pytest.approx(4.3 * T)
    assert np.all(np.abs(sizes - 0.25) < 0.25 * 0.005)


def test_period_amplitudes_refuses_a_coarse_step_and_a_short_run():
    time = np.arange(0, 10 * T, T / 3)
    with pytest.raises(MeasureError, match="too coarse"):
        post.period_amplitudes(time, np.sin(2 * math.pi * F * time), 0.0)
    time = np.arange(0, 0.9 * T, T / 50)
    with pytest.raises(MeasureError, match="no whole carrier period"):
        post.period_amplitudes(time, np.sin(2 * math.pi * F * time), 0.0)


def test_enable_edge_finds_the_edge_and_refuses_two():
    time = np.arange(0, 100e-9, 0.1e-9)
    assert post.enable_edge(time, enable(time), VDD) == pytest.approx(EDGE + 0.5e-9, abs=0.05e-9)
    pulse = np.where(time < 60e-9, enable(time), 0.0)
    with pytest.raises(MeasureError, match="one rising edge"):
        post.enable_edge(time, pulse, VDD)


# ---- slicer drive levels ----

def slicer_folder(folder, sizes_mv, grow=0.0, stop=0.6e-6, tau=0.0):
    """Drive levels with an envelope that grows linearly, or starts 30 % high and decays with tau."""
    time = np.arange(int(stop / (T / 200)) + 1) * (T / 200)
    angle = 2 * math.pi * F * time
    for level, size in zip(post.SLICER_MV, sizes_mv):
        decay = 0.3 * np.exp(-time / tau) if tau else 0.0
        vout = 1e-3 * size * (1 + grow * time / time[-1] + decay) * np.sin(angle - 0.1)
        car = VDD * (0.5 + 0.5 * np.tanh(8 * np.sin(angle - 0.7)))
        write(folder / f"slicer_{level}.txt", {"time": time, "emf": np.sin(angle), "vout": vout, "car": car})
    sweep = np.concatenate([np.linspace(0, -0.01, 101), np.linspace(-0.01, 0.01, 201)[1:],
                            np.linspace(0.01, -0.01, 201)[1:]])
    out = 0.9 + 0.9 * np.tanh(sweep / 1e-4)
    write(folder / "hysteresis.txt", {"time": np.arange(len(sweep)) * 1e-8, "vin": sweep, "out": out})


@pytest.mark.parametrize("sizes", [(104.0, 196.0), (96.0, 209.0)])
def test_slicer_levels_within_five_percent_pass(tmp_path, supply, capsys, sizes):
    slicer_folder(tmp_path, sizes)
    assert post.main(["post", "slicer", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["vout_100_mv"][0] == pytest.approx(sizes[0], rel=0.002)
    assert found["vout_200_mv"][0] == pytest.approx(sizes[1], rel=0.002)
    assert found["ampm_deg"][0] == pytest.approx(0.0, abs=0.01)
    assert found["hyst_mv"][0] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("sizes, name", [((106.0, 200.0), "vout_100_mv"), ((100.0, 189.0), "vout_200_mv"),
                                         ((50.0, 100.0), "vout_100_mv"), ((100.0, 400.0), "vout_200_mv")])
def test_slicer_levels_off_by_more_than_five_percent_fail(tmp_path, supply, capsys, sizes, name):
    slicer_folder(tmp_path, sizes)
    assert post.main(["post", "slicer", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert f"{name} is" in captured.err and "misses the level" in captured.err
    assert "ampm_deg" not in captured.out


def test_slicer_refuses_a_growing_envelope(tmp_path, supply, capsys):
    # 100 mV on average, but growing by 4 % over the window
    slicer_folder(tmp_path, (98.5, 200.0), grow=0.06)
    assert post.main(["post", "slicer", str(tmp_path)]) == 1
    assert "not a steady level" in capsys.readouterr().err


def test_slicer_measures_the_last_part_of_a_long_run(tmp_path, supply, capsys):
    # 30 % high at the start, 0.15 us decay: 4 % left at 0.3 us (not steady), 0.55 % at 0.6 us
    slicer_folder(tmp_path, (100.0, 200.0), stop=0.9e-6, tau=0.15e-6)
    assert post.main(["post", "slicer", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["vout_100_mv"][0] == pytest.approx(100.0, rel=0.004)
    assert found["vout_200_mv"][0] == pytest.approx(200.0, rel=0.004)
    slicer_folder(tmp_path, (100.0, 200.0), stop=0.6e-6, tau=0.15e-6)
    assert post.main(["post", "slicer", str(tmp_path)]) == 1
    assert "not a steady level" in capsys.readouterr().err


def test_slicer_refuses_a_run_too_short_to_settle(tmp_path, supply, capsys):
    slicer_folder(tmp_path, (100.0, 200.0), stop=0.4e-6)
    assert post.main(["post", "slicer", str(tmp_path)]) == 1
    assert "shorter than 0.3 us" in capsys.readouterr().err


def test_on_level_is_symmetric_and_tight():
    steady = np.full(10, 0.1)
    assert post.on_level("x", 1.049 * steady, 0.1) == pytest.approx(0.1049)
    assert post.on_level("x", 0.951 * steady, 0.1) == pytest.approx(0.0951)
    for factor in (1.051, 0.949, 2.0, 0.5):
        with pytest.raises(MeasureError, match="misses the level"):
            post.on_level("x", factor * steady, 0.1)
    with pytest.raises(MeasureError, match="misses the level"):
        post.on_level("x", np.full(10, np.nan), 0.1)
