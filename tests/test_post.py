"""Bench figures from synthetic run folders whose answers are known."""

import math

import numpy as np
import pytest

from tables import figures, write
from meas import post, signals

F = post.CARRIER_HZ
T = 1 / F
VDD = 1.8


def carrier(time, amplitude, lag_deg, duty=0.5):
    """Output and slicer output; amplitude and lag may be arrays over time."""
    angle = 2 * math.pi * F * time - np.radians(lag_deg)
    vout = amplitude * np.sin(angle)
    # a steep-edged square wave, high while sin > cos(pi duty), centred on the sine's peak
    car = VDD * (0.5 + 0.5 * np.tanh(8 * (np.sin(angle) - math.cos(math.pi * duty))))
    return vout, car


def fine_time(cycles=24, points=200):
    """A fine run as the chain benches write it: 0.1 us lead-in and 0.5 us measured."""
    return np.arange(cycles * points + 1) * (T / points)


@pytest.fixture
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def range_folder(folder, lags, sizes, duty=0.5, margin=0.2, vc_means=(0.30, 0.30, 0.30, 0.30), offsets=None,
                 ramps=None, turns=None):
    """Five levels; ramps (share of the size) and turns (deg) move each level linearly over its run."""
    time = fine_time()
    share = time / time[-1]
    for index, (level, lag, size) in enumerate(zip(post.RANGE_MV, lags, sizes)):
        (folder / f"wander_{level}.txt").write_text(" ".join(f"{value:g}" for value in vc_means) + "\n")
        vout, car = carrier(time, size * (1 + (ramps[index] if ramps else 0.0) * share),
                            lag + (turns[index] if turns else 0.0) * share, duty)
        vout = vout + (offsets[index] if offsets else 0.0)
        columns = {"time": time, "emf": 1e-3 * level * np.sin(2 * math.pi * F * time), "vout": vout, "car": car,
                   "idd": np.full_like(time, -2.0e-3)}
        if level in post.MARGIN_MV:
            columns |= {"vds_xm1": np.full_like(time, 0.5), "vdsat_xm1": np.full_like(time, 0.5 - margin),
                        "vds_xm2": np.full_like(time, 0.6), "vdsat_xm2": np.full_like(time, 0.2)}
        write(folder / f"range_{level}.txt", columns)


def test_chain_range_figures(tmp_path, supply, capsys):
    lags = [10.0, 10.3, 10.1, 10.5, 9.9]
    sizes = [0.19, 0.2, 0.21, 0.2, 0.22]
    range_folder(tmp_path, lags, sizes, duty=0.47, margin=0.15)
    assert post.main(["post", "chain_range", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["ampm_deg"][0] == pytest.approx(0.6, abs=0.01)
    assert found["spread_db"][0] == pytest.approx(20 * math.log10(0.22 / 0.19), abs=0.01)
    assert found["vout_mv"][0] == pytest.approx(210.0, rel=1e-3)
    assert found["duty_pct"] == pytest.approx([47.0] * 5, abs=0.2)
    assert found["idd_ma"] == pytest.approx([2.0] * 5)
    assert found["hd3_pct"][0] < 0.01
    assert found["margin_mv"][0] == pytest.approx(150.0)
    assert found["vc_wander_pct"][0] == pytest.approx(0.0)
    assert found["vc_25mv_v"][0] == pytest.approx(0.30)


def test_chain_range_phase_ignores_an_offset_over_the_carrier(tmp_path, supply, capsys):
    lags = [10.0, 10.2, 10.4, 10.1, 10.6]
    range_folder(tmp_path, lags, [0.05, 0.1, 0.2, 0.2, 0.2], offsets=[0.08, -0.15, 0.0, 0.01, 0.0])
    assert post.main(["post", "chain_range", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["phase_25mv_deg"][0] == pytest.approx(10.0, abs=0.05)
    assert found["phase_44mv_deg"][0] == pytest.approx(10.2, abs=0.05)
    assert found["ampm_deg"][0] == pytest.approx(0.6, abs=0.02)
    assert found["offset_25mv_mv"][0] == pytest.approx(80.0, abs=3.0)
    assert found["offset_44mv_mv"][0] == pytest.approx(-150.0, abs=3.0)
    assert found["vout_25mv_mv"][0] == pytest.approx(50.0, rel=1e-2)


def test_chain_range_vc_wander_is_measured(tmp_path, supply, capsys):
    range_folder(tmp_path, [10.0] * 5, [0.2] * 5, vc_means=(0.300, 0.302, 0.301, 0.299))
    assert post.main(["post", "chain_range", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["vc_wander_pct"][0] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("means", [(0.29, 0.31, 0.30, 0.30), (0.30, 0.30, 0.31, 0.29)])
def test_chain_range_fails_on_a_wandering_vc(tmp_path, supply, capsys, means):
    range_folder(tmp_path, [10.0] * 5, [0.2] * 5, vc_means=means)
    assert post.main(["post", "chain_range", str(tmp_path)]) == 1
    assert "not levelled" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "0.3 0.3 0.3\n", "0.3 0.3 x 0.3\n", "0.3 0.3 0.3 0.3\n0.3 0.3 0.3 0.3\n"])
def test_chain_range_fails_on_a_garbled_wander_file(tmp_path, supply, capsys, text):
    range_folder(tmp_path, [10.0] * 5, [0.2] * 5)
    (tmp_path / "wander_79.txt").write_text(text)
    assert post.main(["post", "chain_range", str(tmp_path)]) == 1
    assert "wander_79.txt" in capsys.readouterr().err


def test_chain_range_fails_without_a_wander_file(tmp_path, supply, capsys):
    range_folder(tmp_path, [10.0] * 5, [0.2] * 5)
    (tmp_path / "wander_250.txt").unlink()
    assert post.main(["post", "chain_range", str(tmp_path)]) == 1
    assert "wander_250.txt" in capsys.readouterr().err


def test_chain_range_prints_no_drift_of_a_steady_output(tmp_path, supply, capsys):
    range_folder(tmp_path, [10.0] * 5, [0.2] * 5)
    assert post.main(["post", "chain_range", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["drift_amp_pct"][0] < 0.005 and found["drift_phase_deg"][0] < 0.001


@pytest.mark.parametrize("ramps, turns, level", [
    ([0, 0, 0.01, 0, 0], None, 79),
    ([0, 0, 0, 0, -0.01], None, 250),
    (None, [0, 0.1, 0, 0, 0], 44),
    (None, [-0.1, 0, 0, 0, 0], 25),
])
def test_chain_range_refuses_an_output_that_still_moves(tmp_path, supply, capsys, ramps, turns, level):
    # a 1 % ramp over the run moves the halves of the window by about 0.4 %, a 0.1 deg turn by 0.04 deg
    range_folder(tmp_path, [10.0] * 5, [0.2] * 5, ramps=ramps, turns=turns)
    assert post.main(["post", "chain_range", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert f"{level} mV" in error and "not levelled" in error


@pytest.mark.parametrize("ramps, turns", [
    ([0.0016, 0, 0, 0, 0.0008], [0.008, 0, 0, 0, 0.004]),
    ([0.0008, 0, 0, 0, 0.0016], [0.004, 0, 0, 0, 0.008]),
])
def test_chain_range_drift_is_the_worst_level_in_either_order(tmp_path, supply, capsys, ramps, turns):
    # the window is 20 of the run's 24 cycles: between its halves a ramp r moves 10/24 r
    range_folder(tmp_path, [10.0] * 5, [0.2] * 5, ramps=ramps, turns=turns)
    assert post.main(["post", "chain_range", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["drift_amp_pct"][0] == pytest.approx(100 * 0.0016 * 10 / 24, rel=0.1)
    assert found["drift_phase_deg"][0] == pytest.approx(0.008 * 10 / 24, rel=0.1)


def test_chain_range_measures_after_the_lead_in(tmp_path, supply, capsys):
    range_folder(tmp_path, [10.0] * 5, [0.2] * 5)
    table = signals.read_table(str(tmp_path / "range_79.txt"))
    early = table["time"] < post.LEVELLED_FROM_US * 1e-6 - T
    table["vout"] = np.where(early, 1.05 * table["vout"], table["vout"])
    write(tmp_path / "range_79.txt", table)
    assert post.main(["post", "chain_range", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["vout_79mv_mv"][0] == pytest.approx(200.0, rel=1e-3)


def test_chain_range_refuses_a_fine_run_too_short_to_split(tmp_path, supply, capsys):
    range_folder(tmp_path, [10.0] * 5, [0.2] * 5)
    table = signals.read_table(str(tmp_path / "range_141.txt"))
    write(tmp_path / "range_141.txt", {name: column[: 14 * 200] for name, column in table.items()})
    assert post.main(["post", "chain_range", str(tmp_path)]) == 1
    assert "too short" in capsys.readouterr().err


def test_chain_range_worst_phase_in_either_order(tmp_path, supply, capsys):
    range_folder(tmp_path, [10.8, 10.0, 10.0, 10.0, 10.0], [0.2] * 5)
    post.main(["post", "chain_range", str(tmp_path)])
    one = figures(capsys.readouterr().out)["ampm_deg"][0]
    range_folder(tmp_path, [10.0, 10.0, 10.0, 10.0, 10.8], [0.2] * 5)
    post.main(["post", "chain_range", str(tmp_path)])
    two = figures(capsys.readouterr().out)["ampm_deg"][0]
    assert one == pytest.approx(0.8, abs=0.01) and two == pytest.approx(0.8, abs=0.01)


def test_chain_range_fails_on_a_missing_level(tmp_path, supply, capsys):
    range_folder(tmp_path, [10.0] * 5, [0.2] * 5)
    (tmp_path / "range_141.txt").unlink()
    assert post.main(["post", "chain_range", str(tmp_path)]) == 1
    assert "range_141.txt" in capsys.readouterr().err


def test_chain_range_fails_without_margin_vectors(tmp_path, supply, capsys):
    range_folder(tmp_path, [10.0] * 5, [0.2] * 5)
    time = fine_time()
    vout, car = carrier(time, 0.2, 10.0)
    write(tmp_path / "range_25.txt", {"time": time, "emf": np.sin(2 * math.pi * F * time), "vout": vout, "car": car,
                                      "idd": np.full_like(time, -2e-3)})
    assert post.main(["post", "chain_range", str(tmp_path)]) == 1
    assert "vds_" in capsys.readouterr().err


def am_folder(folder, tracks=(0.6, 0.6), means=(10.0, 10.0), levels=(0.2, 0.2), periods=4.15):
    """am.txt as chain_am writes it: lead-in, two AM periods, two carrier cycles. Each AM period has
    its own phase track (peak to peak), mean lag and mean output level."""
    time = np.arange(int(round(periods * 1e-6 * F * 200)) + 1) * (T / 200)
    second = time >= post.AM_LEAD_US * 1e-6 + 1e-6
    am = np.sin(2 * math.pi * 1e6 * time)
    lag = np.where(second, means[1] + tracks[1] / 2 * am, means[0] + tracks[0] / 2 * am)
    size = np.where(second, levels[1], levels[0]) * (1 + 0.03 * am)
    vout, car = carrier(time, size, lag)
    write(folder / "am.txt", {"time": time, "emf": 0.08 * (1 + 0.3 * am) * np.sin(2 * math.pi * F * time),
                              "vout": vout, "car": car})


def test_chain_am_figures(tmp_path, supply, capsys):
    am_folder(tmp_path)
    assert post.main(["post", "chain_am", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["phase_pp_deg"][0] == pytest.approx(0.6, abs=0.02)
    assert found["vout_am_pct"][0] == pytest.approx(3.0, abs=0.1)
    assert found["drift_pp_deg"][0] < 0.003 and found["drift_phase_deg"][0] < 0.002
    assert found["drift_amp_pct"][0] < 0.02


@pytest.mark.parametrize("change", [{"tracks": (0.6, 0.66)}, {"tracks": (0.66, 0.6)}, {"means": (10.0, 10.02)},
                                    {"levels": (0.2, 0.201)}, {"levels": (0.201, 0.2)}])
def test_chain_am_refuses_periods_that_differ(tmp_path, supply, capsys, change):
    am_folder(tmp_path, **change)
    assert post.main(["post", "chain_am", str(tmp_path)]) == 1
    assert "not levelled" in capsys.readouterr().err


def test_chain_am_refuses_a_period_that_misses_a_cycle(tmp_path, supply, capsys):
    am_folder(tmp_path)
    table = signals.read_table(str(tmp_path / "am.txt"))
    gap = (table["time"] > 2.5e-6) & (table["time"] < 2.5e-6 + 1.5 * T)
    table["car"] = np.where(gap, VDD, table["car"])
    write(tmp_path / "am.txt", table)
    assert post.main(["post", "chain_am", str(tmp_path)]) == 1
    assert "AM period 1 holds 39 phases" in capsys.readouterr().err


def test_chain_am_refuses_fewer_than_two_periods(tmp_path, supply, capsys):
    am_folder(tmp_path, periods=4.05)
    assert post.main(["post", "chain_am", str(tmp_path)]) == 1
    assert "two 1 MHz AM periods" in capsys.readouterr().err


def test_chain_am_refuses_a_missing_or_garbled_file(tmp_path, supply, capsys):
    assert post.main(["post", "chain_am", str(tmp_path)]) == 1
    assert "am.txt" in capsys.readouterr().err
    (tmp_path / "am.txt").write_text(" time emf vout car\n 0 0 x 0\n")
    assert post.main(["post", "chain_am", str(tmp_path)]) == 1
    assert "am.txt" in capsys.readouterr().err


def test_supply_must_be_known(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    range_folder(tmp_path, [10.0] * 5, [0.2] * 5)
    assert post.main(["post", "chain_range", str(tmp_path)]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_unknown_bench_and_missing_folder(tmp_path, capsys):
    assert post.main(["post", "nonesuch", str(tmp_path)]) == 2
    assert post.main(["post", "slicer", str(tmp_path / "absent")]) == 2


def test_slicer_figures(tmp_path, supply, capsys):
    time = fine_time()
    for level, lag_car, lag_vga in ((100, 40.0, 5.0), (200, 41.2, 5.3)):
        vout, _ = carrier(time, 1e-3 * level, lag_vga)
        _, car = carrier(time, 1.0, lag_car)
        write(tmp_path / f"slicer_{level}.txt", {"time": time, "emf": np.sin(2 * math.pi * F * time), "vout": vout, "car": car})
    sweep = np.concatenate([np.linspace(-0.01, 0.01, 201), np.linspace(0.01, -0.01, 201)[1:]])
    out = 0.9 + 0.9 * np.tanh((sweep - np.where(np.arange(len(sweep)) < 201, 0.0002, -0.0002)) / 1e-4)
    write(tmp_path / "hysteresis.txt", {"time": np.arange(len(sweep)) * 1e-8, "vin": sweep, "out": out})
    assert post.main(["post", "slicer", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["ampm_deg"][0] == pytest.approx(1.2, abs=0.01)
    assert found["vga_ampm_deg"][0] == pytest.approx(0.3, abs=0.01)
    assert found["hyst_mv"][0] == pytest.approx(0.4, abs=0.01)


def step_run(folder, run, taus, levels, step1=2e-6, step2=13e-6, stop=24e-6):
    time = np.arange(int(stop / (T / 40)) + 1) * (T / 40)
    first, high, last = levels
    amp = np.interp(time, [0, step1, step1 + 20e-9, step2, step2 + 20e-9, stop], [first, first, high, high, last, last])
    # output envelope: levelled at 0.2, overshooting after each step and recovering
    size = np.where(time < step1, 0.2, np.where(time < step2,
                    0.2 + (0.2 * high / first - 0.2) * np.exp(-(time - step1) / taus[0]),
                    0.2 + (0.2 * last / high - 0.2) * np.exp(-(time - step2) / taus[1])))
    write(folder / f"{run}.txt", {"time": time, "vout": size * np.sin(2 * math.pi * F * time), "amp": amp})


def test_chain_step_takes_the_worst_of_four(tmp_path, capsys):
    step_run(tmp_path, "step_high", (0.3e-6, 0.9e-6), (0.079, 0.25, 0.079))
    step_run(tmp_path, "step_low", (0.5e-6, 0.2e-6), (0.025, 0.079, 0.025))
    assert post.main(["post", "chain_step", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    # the slowest: 250 -> 79 mV drops the output to 0.2 / 3.16, back within 1 dB once
    # 0.2 (1 - 1/3.16) exp(-t / 0.9 us) < 0.2 (1 - 10^(-1/20))
    expected = 0.9 * math.log((1 - 0.079 / 0.25) / (1 - 10 ** (-1 / 20)))
    assert found["settle_us"][0] == pytest.approx(expected, abs=0.03)
    every = [value for name, values in found.items() if name.startswith("settle_step") for value in values]
    assert len(every) == 4 and found["settle_us"][0] == max(every)


def test_chain_step_refuses_a_source_with_one_step(tmp_path, capsys):
    step_run(tmp_path, "step_high", (0.3e-6, 0.9e-6), (0.079, 0.25, 0.25))
    step_run(tmp_path, "step_low", (0.5e-6, 0.2e-6), (0.025, 0.079, 0.025))
    assert post.main(["post", "chain_step", str(tmp_path)]) == 1
    assert "steps, not 2" in capsys.readouterr().err
