"""Control-law figures of the lpf bench from synthetic run folders whose answers are known."""

import math

import numpy as np
import pytest

from tables import write
from meas import law, post
from meas.signals import MeasureError

F = 40e6
PEDESTAL = 6.66e-6
SQUARED_25 = 0.008 * PEDESTAL


def run_folder(folder, vc_of, emf_scale=1.0, excess=0.0, idd=60e-6, skip=None):
    """One law_LEVEL.txt a level: a carrier of the level's EMF, a steady Vc with a 1 % ripple at 80 MHz."""
    time = 7e-6 + np.arange(0, 20 / F, 1 / (F * 100))
    for level in law.LEVELS_MV:
        if level == skip:
            continue
        squared = SQUARED_25 * (level / 25) ** 2
        ripple = 1 + 0.01 * np.sin(4 * math.pi * F * time)
        write(folder / f"law_{level}.txt", {
            "time": time,
            "emf": emf_scale * 1e-3 * level * np.sin(2 * math.pi * F * time),
            "vc": vc_of(level) * ripple,
            "isq": (PEDESTAL + squared) * ripple,
            "iref": np.full_like(time, PEDESTAL),
            "iif": squared * ripple + excess,
            "idd": np.full_like(time, -idd),
        })


def figures(folder):
    found = {}
    law.lpf(str(folder), lambda name, value: found.__setitem__(name, value))
    return found


def test_law_db_of_an_exact_inverse_law_is_zero():
    assert law.law_db([25, 250], [0.4, 0.04]) == pytest.approx(0.0, abs=1e-9)


def test_law_db_takes_the_spread_in_either_order():
    # Vc A of 10 and 12 mV V: 1.584 dB whichever level holds the larger
    assert law.law_db([25, 250], [0.4, 0.048]) == pytest.approx(20 * math.log10(1.2), abs=1e-9)
    assert law.law_db([25, 250], [0.48, 0.04]) == pytest.approx(20 * math.log10(1.2), abs=1e-9)


def test_law_db_refuses_a_vc_that_is_not_positive():
    with pytest.raises(MeasureError):
        law.law_db([25, 250], [0.4, -0.04])
    with pytest.raises(MeasureError):
        law.law_db([25], [0.4])


def test_folder_gives_vc_law_gain_and_current(tmp_path):
    run_folder(tmp_path, lambda level: 0.01 / (1e-3 * level) * (1.1 if level == 79 else 1.0),
               excess=0.0002 * PEDESTAL, idd=58e-6)
    found = figures(tmp_path)
    assert found["vc_25_mv"] == pytest.approx(400, rel=1e-3)
    assert found["vc_250_mv"] == pytest.approx(40, rel=1e-3)
    assert found["vc_79_mv"] == pytest.approx(1.1 * 10 / 0.079, rel=1e-3)
    assert found["law_db"] == pytest.approx(20 * math.log10(1.1), abs=0.01)
    assert found["if_gain_25"] == pytest.approx((SQUARED_25 + 0.0002 * PEDESTAL) / SQUARED_25, rel=1e-3)
    assert found["idd_ctl_ma"] == pytest.approx(0.058, rel=1e-3)


def test_a_path_that_loses_current_reads_under_one(tmp_path):
    run_folder(tmp_path, lambda level: 0.01 / (1e-3 * level), excess=-0.4 * SQUARED_25)
    assert figures(tmp_path)["if_gain_25"] == pytest.approx(0.6, rel=1e-3)


def test_no_squared_current_at_25_mv_fails(tmp_path):
    time = 7e-6 + np.arange(0, 20 / F, 1 / (F * 100))
    run_folder(tmp_path, lambda level: 0.01 / (1e-3 * level))
    write(tmp_path / "law_25.txt", {
        "time": time, "emf": 25e-3 * np.sin(2 * math.pi * F * time), "vc": np.full_like(time, 0.4),
        "isq": np.full_like(time, PEDESTAL), "iref": np.full_like(time, PEDESTAL),
        "iif": np.zeros_like(time), "idd": np.full_like(time, -60e-6)})
    with pytest.raises(MeasureError, match="no squared current"):
        figures(tmp_path)


def test_an_emf_off_its_level_fails(tmp_path):
    run_folder(tmp_path, lambda level: 0.01 / (1e-3 * level), emf_scale=0.5)
    with pytest.raises(MeasureError, match="not the 25 mV"):
        figures(tmp_path)


def test_a_missing_level_fails(tmp_path):
    run_folder(tmp_path, lambda level: 0.01 / (1e-3 * level), skip=141)
    with pytest.raises(MeasureError, match="law_141"):
        figures(tmp_path)


def test_a_garbled_table_fails(tmp_path):
    run_folder(tmp_path, lambda level: 0.01 / (1e-3 * level))
    (tmp_path / "law_44.txt").write_text(" time emf vc isq iref iif idd\n 1 2 x 4 5 6 7\n")
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_post_runs_the_lpf_figures(tmp_path, capsys):
    run_folder(tmp_path, lambda level: 0.01 / (1e-3 * level))
    assert post.main(["post", "lpf", str(tmp_path)]) == 0
    assert "law_db = " in capsys.readouterr().out
