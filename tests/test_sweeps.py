"""Crossing table and mismatch summary: known answers, worst picked in both orders, broken input fails."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "sweeps"))

import mismatch  # noqa: E402
import table  # noqa: E402

ROWS = [
    {"name": "corner", "figure": "lpf.fc_khz", "min": 150.0, "max": 250.0, "unit": "kHz"},
    {"name": "crossing", "figure": "lpf.fc_khz", "min": 150.0, "max": 250.0, "unit": "kHz", "at": {"temp": [0, 70]}},
    {"name": "law", "figure": "lpf.law_db", "max": 1.0, "unit": "dB"},
    {"name": "pm", "figure": "cm_loop.phase_margin_deg", "min": 60.0, "unit": "deg"},
]
LPF = ("lpf tt_lowrc: isq_mean=6.7e-06..1.2e-05, fc_khz=191.69..252.5, law_db=0.86\n"
       "lpf tt_lowrc temp=70: fc_khz=187.08..187.88, law_db=1.2\n"
       "row lpf_corner, met on the schematic: 191.7 kHz\nexit status 1\n")


def write(folder, name, text):
    path = os.path.join(folder, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# crossing table

def test_parse_reads_ranges_and_at():
    runs = table.parse(LPF, "lpf", "tt_lowrc")
    assert runs[0][0] == "" and runs[0][1]["fc_khz"] == (191.69, 252.5)
    assert runs[1][0] == "temp=70" and runs[1][1]["law_db"] == (1.2, 1.2)


def test_parse_orders_a_reversed_range():
    assert table.parse("lpf tt: fc_khz=200..150", "lpf", "tt")[0][1]["fc_khz"] == (150.0, 200.0)


@pytest.mark.parametrize("text", [
    "lpf tt_lowrc: fc_khz=abc",
    "lpf tt_lowrc: fc_khz=1.2.3.4..5",
    "lpf tt_lowrc: fc_khz",
    "row lpf_corner, met",
    "",
    "lpf ss_cold: fc_khz=190",
    "lpf tt_lowrc: fc_khz=none",
    "lpf tt_lowrc: ngspice failed; see run.log",
])
def test_parse_refuses_garbled_or_missing_lines(text):
    with pytest.raises(table.Garbled):
        table.parse(text, "lpf", "tt_lowrc")


def test_judge_worst_side_in_both_orders():
    row = ROWS[0]
    assert table.judge(row, 152.0, 240.0) == (152.0, True)
    assert table.judge(row, 160.0, 248.0) == (248.0, True)
    assert table.judge(row, 140.0, 200.0) == (140.0, False)
    assert table.judge(row, 200.0, 260.0) == (260.0, False)
    assert table.judge(ROWS[2], 0.5, 1.1) == (1.1, False)
    assert table.judge(ROWS[3], 59.0, 70.0) == (59.0, False)


def test_table_known_answer(tmp_path):
    write(tmp_path, "lpf.tt_lowrc.txt", LPF)
    write(tmp_path, "cm_loop.tt_lowrc.txt", "cm_loop tt_lowrc: phase_margin_deg=61.5\nexit status 0\n")
    text, problems = table.table(str(tmp_path), ["lpf", "cm_loop"], ["tt_lowrc"], ROWS)
    assert problems == []
    assert "| lpf | tt_lowrc | - | corner | lpf.fc_khz | 252.5 | at least 150, at most 250 kHz | MISSED |" in text
    assert "| lpf | tt_lowrc | - | law | lpf.law_db | 0.86 | at most 1 dB | met |" in text
    assert "| lpf | tt_lowrc | temp=70 | crossing | lpf.fc_khz | 187.1 | at least 150, at most 250 kHz | met |" in text
    assert "| cm_loop | tt_lowrc | - | pm | cm_loop.phase_margin_deg | 61.5 | at least 60 deg | met |" in text
    assert "temp=70 | law" not in text and "temp=70 | corner " not in text
    assert "1 row figures missed." in text


def test_table_row_without_its_run_line_fails(tmp_path):
    write(tmp_path, "lpf.tt_lowrc.txt", "lpf tt_lowrc: fc_khz=200, law_db=0.5\nexit status 0\n")
    text, problems = table.table(str(tmp_path), ["lpf"], ["tt_lowrc"], ROWS)
    assert problems == ["lpf at tt_lowrc: no run line with fc_khz for row crossing"]
    assert "FAILED RUN" in text


def test_table_missing_and_garbled_runs_fail(tmp_path, capsys):
    write(tmp_path, "lpf.tt_lowrc.txt", "lpf tt_lowrc: fc_khz=nan-ish\nexit status 1\n")
    write(tmp_path, "lpf.tt_highrc.txt", "lpf tt_highrc: fc_khz=190\n")
    config = write(tmp_path, "c.toml", '[[spec]]\nname = "corner"\nfigure = "lpf.fc_khz"\nmin = 150.0\n')
    code = table.main([str(tmp_path), "--benches", "lpf", "cm_loop", "--corners", "tt_lowrc", "tt_highrc",
                       "--config", config, "--root", "/"])
    out = capsys.readouterr().out
    assert code == 1
    assert "FAILED RUN: lpf at tt_lowrc: garbled figure" in out
    assert "FAILED RUN: cm_loop at tt_lowrc: no run output" in out
    assert "FAILED RUN: lpf at tt_highrc: no exit status" in out


def test_rows_follow_includes(tmp_path):
    write(tmp_path, "limits.toml", '[[spec]]\nname = "a"\nfigure = "x.y"\nmax = 1.0\n')
    write(tmp_path, "sub/top.toml", 'include = "limits.toml"\n[[spec]]\nname = "b"\nfigure = "x.z"\nmin = 2.0\n')
    names = [row["name"] for row in table.rows(["sub/top.toml"], str(tmp_path))]
    assert sorted(names) == ["a", "b"]


# mismatch summary

def post(ampm, spread, vout, duties):
    lines = ["meas.post: chain_range figures from x"]
    for duty in duties:
        lines += [f"duty_pct = {duty}", "idd_ma = 1.8"]
    lines += [f"vout_mv = {vout}", f"ampm_deg = {ampm}", f"spread_db = {spread}", "note: smallest Vds is mc1's"]
    return "\n".join(lines) + "\n"


def folder_of(tmp_path, samples):
    for number, text in samples.items():
        write(tmp_path, f"tt_sample_{number}/post.log", text)
    write(tmp_path, "tt/post.log", post(9.0, 9.0, 50.0, [10.0]))
    return str(tmp_path)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_mismatch_worst_and_mean_both_orders(tmp_path, order):
    big, small = order
    folder = folder_of(tmp_path, {
        big: post(1.8, 3.0, 100.0, [50.5, 56.0]),
        small: post(0.2, 1.0, 190.0, [47.0, 50.0]),
    })
    found = mismatch.samples(folder)
    assert found[big] == {"ampm_deg": 1.8, "spread_db": 3.0, "vout_mv": 100.0, "duty_min": 50.5, "duty_max": 56.0}
    text = mismatch.summary(found)
    assert f"| ampm_deg | 1.800 (sample {big}) | 1.000 |" in text
    assert f"| spread_db | 3.000 (sample {big}) | 2.000 |" in text
    assert f"| vout_mv (furthest from 200 mV) | 100.000 (sample {big}) | 145.0 |" in text
    assert f"| duty_pct (furthest from 50 %) | 56.000 (sample {big}) | 50.88 |" in text


def test_mismatch_level_worst_is_in_db_both_sides(tmp_path):
    folder = folder_of(tmp_path, {1: post(0.1, 1.0, 260.0, [50.0]), 2: post(0.1, 1.0, 150.0, [50.0])})
    assert "| vout_mv (furthest from 200 mV) | 150.000 (sample 2) |" in mismatch.summary(mismatch.samples(folder))


@pytest.mark.parametrize("text", [
    post("abc", 1.0, 200.0, [50.0]),
    post(float("nan"), 1.0, 200.0, [50.0]),
    post(0.1, 1.0, 200.0, []),
    "\n".join(line for line in post(0.1, 1.0, 200.0, [50.0]).splitlines() if "spread" not in line),
])
def test_mismatch_garbled_sample_fails(tmp_path, text):
    folder = folder_of(tmp_path, {1: post(0.1, 1.0, 200.0, [50.0]), 2: text})
    with pytest.raises(mismatch.Garbled):
        mismatch.samples(folder)
    assert mismatch.main([folder]) == 1


def test_mismatch_missing_post_log_fails(tmp_path):
    folder = folder_of(tmp_path, {1: post(0.1, 1.0, 200.0, [50.0])})
    os.makedirs(os.path.join(folder, "tt_sample_2"))
    assert mismatch.main([folder]) == 1


def test_mismatch_missing_samples_fail(tmp_path, capsys):
    folder = folder_of(tmp_path, {1: post(0.1, 1.0, 200.0, [50.0]), 3: post(0.1, 1.0, 200.0, [50.0])})
    assert mismatch.main([folder, "--expect", "3"]) == 1
    assert mismatch.main([str(tmp_path / "nowhere")]) == 1
    empty = tmp_path / "empty"
    empty.mkdir()
    assert mismatch.main([str(empty)]) == 1
    assert "no tt_sample_N" in capsys.readouterr().err
