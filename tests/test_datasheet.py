"""Datasheet generator on typed-in run folders: values at their corners, worst picks, markers, plots, refusals."""

import os
import shutil
import struct
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
sys.path.insert(0, os.path.join(ROOT, "doc"))

import datasheet  # noqa: E402

PNG = b"\x89PNG\r\n\x1a\n"
MAX_ROW = {"name": "ampm", "max": 1.0}
MIN_ROW = {"name": "headroom", "min": 100.0}
BAND_ROW = {"name": "duty", "min": 45.0, "max": 55.0}


@pytest.fixture
def case(tmp_path):
    """A copy of the typed-in runs, free to change."""
    folder = tmp_path / "case"
    shutil.copytree(CASES, folder)
    return folder


def run(case, *extra, schematic=None, not_run=("schematic", "schematic_vga")):
    args = ["--agc", str(case / "agc"), "--vga", str(case / "vga"), "--temperature", str(case / "temperature"),
            "--signoff", str(case / "signoff"), "--doc", str(case / "doc.md"),
            "--label", "agc=test run A", "--label", "vga=test run B", "--label", "temperature=test run T",
            "--crossings", str(case / "crossings" / "table.md"), "--crossings-label", "test run X"]
    if schematic:
        args += ["--schematic", str(schematic), "--label", "schematic=test run S"]
    args += [f"--not-run={name}" for name in not_run if not (schematic and name == "schematic")]
    return datasheet.main(args + list(extra))


def table_line(case, row):
    text = (case / "doc.md").read_text()
    lines = [line for line in text.splitlines() if line.startswith(f"| `{row}` |") and "extracted" not in line]
    results = [line for line in lines if line.count("|") > 10]
    assert len(results) == 1, f"no single results line of {row}"
    return [cell.strip() for cell in results[0].strip("|").split("|")]


def garble(path, old, new):
    """Replace the first 'old' in a typed-in file, which must hold it."""
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def entries(*values):
    return [{"value": value, "where": f"tt sample {index + 1}"} for index, value in enumerate(values)]


# worst of several figures

@pytest.mark.parametrize("row, values, expected", [
    (MAX_ROW, (0.3, 3.6), 3.6),
    (MIN_ROW, (146.2, 209.1), 146.2),
    (BAND_ROW, (52.0, 46.0), 46.0),
    (BAND_ROW, (47.0, 54.5), 54.5),
    (BAND_ROW, (44.0, 56.5), 56.5),
])
def test_worst_in_both_orders(row, values, expected):
    assert datasheet.worst(row, entries(*values))["value"] == expected
    assert datasheet.worst(row, entries(*reversed(values)))["value"] == expected


def test_margin_sign():
    assert datasheet.margin(MAX_ROW, 0.8) == pytest.approx(0.2)
    assert datasheet.margin(MAX_ROW, 1.25) == pytest.approx(-0.25)
    assert datasheet.margin(MIN_ROW, 90.0) == pytest.approx(-10.0)
    assert datasheet.margin(BAND_ROW, 46.0) == pytest.approx(1.0)


# the table

def test_table_holds_each_value_at_its_corner(case):
    assert run(case) == 0
    ampm = table_line(case, "ampm")
    # columns: tt, ss_cold, ss_hot, ff_hot, samples, status; the typed-in runs hold no ss_hot
    assert ampm[3:9] == ["0.4000", "0.7800", "no value", "**1.250**", "n/a", "missed"]
    assert ampm[9:] == ["not run"] * 6
    assert table_line(case, "level")[3:9] == ["197.0", "169.6", "no value", "214.8", "n/a", "met"]
    assert table_line(case, "headroom")[3:7] == ["211.6", "230.2", "no value", "180.5"]
    assert table_line(case, "idd")[3:9] == ["1.900", "n/a", "n/a", "n/a", "n/a", "met"]
    assert table_line(case, "law")[3:9] == ["0.8500", "no value", "no value", "no value", "n/a", "met"]
    # the VGA configuration adds its own crossing ss_hot_lowrc as a fifth column
    assert table_line(case, "vga_ampm")[3:10] == ["0.2300", "0.5100", "no value", "0.5300", "**1.760**", "n/a",
                                                  "missed"]


def test_crossing_of_one_configuration_is_its_own_column(case):
    assert run(case) == 0
    text = (case / "doc.md").read_text()
    chain_head, vga_head = [line for line in text.splitlines() if line.startswith("| Row | Limit | Unit | extracted")]
    assert "ss_hot_lowrc" not in chain_head
    assert "| ff_hot | ss_hot_lowrc | samples | status | schematic: tt |" in vga_head
    # a row held at the crossing alone: n/a at the four sign-off corners
    assert table_line(case, "ampm_ss_hot_lowrc")[3:10] == ["n/a", "n/a", "n/a", "n/a", "0.3700", "n/a", "met"]


def test_value_at_a_corner_of_the_other_configuration_is_refused(case, capsys):
    with open(case / "agc" / "spec" / "values.csv", "a") as handle:
        handle.write("ampm,ss_hot_lowrc,0.5,deg,layout\n")
    assert run(case) == 1
    assert "'ss_hot_lowrc' is not a corner" in capsys.readouterr().err


def test_corner_defined_twice_is_refused(case, capsys):
    with open(case / "signoff" / "vga.toml", "a") as handle:
        handle.write('\n[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.62\ntemp = 70\n')
    assert run(case) == 1
    assert "corner ss_hot is defined twice" in capsys.readouterr().err


def test_table_picks_worst_sample(case):
    assert run(case) == 0
    assert table_line(case, "duty_mismatch")[3:9] == ["n/a", "n/a", "n/a", "n/a", "46.00 (sample 2)", "met"]
    assert table_line(case, "spread_mismatch")[7:9] == ["**11.10** (sample 2)", "missed (stretch)"]


def test_table_picks_worst_sample_in_the_other_order(case):
    path = case / "agc" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    duty = [line for line in lines if line.startswith("duty_mismatch")]
    rest = [line for line in lines if not line.startswith("duty_mismatch")]
    path.write_text("\n".join(rest[:1] + duty[::-1] + rest[1:]) + "\n")
    assert run(case) == 0
    assert table_line(case, "duty_mismatch")[7] == "46.00 (sample 2)"


def test_schematic_run_side_by_side(case):
    assert run(case, schematic=case / "agc") == 0
    ampm = table_line(case, "ampm")
    assert ampm[9:15] == ["0.4000", "0.7800", "no value", "**1.250**", "n/a", "missed"]
    text = (case / "doc.md").read_text()
    assert "test run S (all schematic)" in text
    assert "test run A (VGA core extracted, other leaves schematic)" in text


def test_row_missing_from_a_run_reads_no_value(case):
    path = case / "agc" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("level,")))
    assert run(case) == 0
    assert table_line(case, "level")[3:9] == ["no value"] * 4 + ["n/a", "no value"]


def test_lpf_rows_named_all_schematic(case):
    assert run(case) == 0
    assert "rows `law` hold no VGA core" in (case / "doc.md").read_text()


def test_model_rows_named_and_unbuilt_row_reads_no_value(case):
    assert run(case) == 0
    assert "Rows `am1k_suppression` are figures of the model bench" in (case / "doc.md").read_text()
    assert table_line(case, "am1k_suppression")[3:9] == ["no value"] * 4 + ["n/a", "no value (stretch)"]


def test_pending_floor_and_temperature(case):
    assert run(case) == 0
    text = (case / "doc.md").read_text()
    assert "| `agc:spec:law` | not yet met: 1.46 dB at ff_hot |" in text
    assert "| `model` | not built yet |" in text
    assert "between 150.0 mV (sample 1) and 400.0 mV (sample 2)" in text
    assert "From 0 to 70 C the mean level moves +1.08 dB (+0.83 to +2.00 dB over the five inputs)" in text
    assert "Vc at 79 mV moves +0.83 dB" in text
    assert "| 27 C |" + " no figure |" * 7 in text
    assert "At 27 C the post refused the run: 25 mV: Vc wanders by 1.32 % over" in text
    assert "The drift leaves out 27 C, which gave no figure." in text
    assert "Output level against temperature at tt (chain_range), without 27 C (no figure)." in text


def test_empty_pending_list_says_none(case):
    (case / "signoff" / "pending").write_text("")
    assert run(case) == 0
    text = (case / "doc.md").read_text()
    assert "None: the pending list (`signoff/pending`) is empty." in text
    assert "| Item | Reason |" not in text


def test_one_temperature_with_figures_gives_no_drift(case):
    shutil.rmtree(case / "temperature" / "spec" / "chain_range" / "tt_temp_70.0")
    assert run(case) == 0
    assert "No drift: fewer than two temperatures gave figures." in (case / "doc.md").read_text()


# the document outside the markers

def test_markers_respected(case):
    before = (case / "doc.md").read_text()
    assert run(case) == 0
    after = (case / "doc.md").read_text()
    head, tail = before.split(datasheet.BEGIN)[0], before.split(datasheet.END)[1]
    assert after.startswith(head + datasheet.BEGIN + "\n")
    assert after.endswith(datasheet.END + tail)
    assert "old generated text" not in after
    assert run(case) == 0
    assert (case / "doc.md").read_text() == after


@pytest.mark.parametrize("text", ["# no markers\n", f"{datasheet.END}\n{datasheet.BEGIN}\n",
                                  f"{datasheet.BEGIN}\n{datasheet.BEGIN}\n{datasheet.END}\n"])
def test_bad_markers_fail(case, text, capsys):
    (case / "doc.md").write_text(text)
    assert run(case) == 1
    assert "doc.md" in capsys.readouterr().err
    assert (case / "doc.md").read_text() == text


# plots

def test_plots_written(case):
    assert run(case) == 0
    for name in ("level_vs_input.png", "phase_vs_input.png", "gain_vs_vc.png", "level_vs_temperature.png"):
        data = (case / name).read_bytes()
        assert data[:8] == PNG, name
        assert struct.unpack(">II", data[16:24]) == (600, 400), name
        assert f"]({name})" in (case / "doc.md").read_text()


def test_plot_of_a_run_not_made_is_not_drawn(case):
    assert run(case, not_run=("schematic", "schematic_vga", "temperature")) == 0
    assert not (case / "level_vs_temperature.png").exists()
    text = (case / "doc.md").read_text()
    assert "Output level against temperature at tt (chain_range): not run." in text
    assert "The temperature runs: not run." in text


# refusals

@pytest.mark.parametrize("part", [
    "agc/spec/values.csv",
    "agc/spec/chain_range/ss_cold/post.log",
    "agc/spec/chain_range/tt_sample_2/post.log",
    "agc/spec/lpf/tt/cells.spice",
    "vga/spec/vga/ff_hot/vga_ac.txt",
    "temperature/spec/chain_range/tt_temp_70.0/post.log",
    "signoff/pending",
    "signoff/agc.limits.toml",
    "doc.md",
])
def test_missing_file_fails_naming_it(case, part, capsys):
    (case / part).unlink()
    assert run(case) == 1
    assert part.split("/")[-1] in capsys.readouterr().err


def test_missing_run_folder_fails(case, capsys):
    shutil.rmtree(case / "vga")
    assert run(case) == 1
    assert "vga" in capsys.readouterr().err


@pytest.mark.parametrize("part, old, new", [
    ("agc/spec/values.csv", "ampm,tt,0.4,", "ampm,tt,0.4x,"),
    ("agc/spec/values.csv", "ampm,tt,0.4,deg,schematic", "ampm,tt,0.4,deg"),
    ("agc/spec/values.csv", "ampm,tt,", "ampm,typical,"),
    ("agc/spec/values.csv", "row,where", "name,where"),
    ("agc/spec/values.csv", "idd,tt,1.8,mA", "idd,tt,1.8,uA"),
    ("agc/spec/chain_range/tt/post.log", "vout_79mv_mv = 197", "vout_79mv_mv = nan"),
    ("agc/spec/chain_range/tt/post.log", "phase_44mv_deg = 35.00", "phase_44mv_deg = 35..0"),
    ("agc/spec/chain_range/tt/post.log", "vc_141mv_v = 0.055\n", ""),
    ("temperature/spec/chain_range/tt_temp_0.0/post.log", "vout_250mv_mv = 200\n", ""),
    ("vga/spec/vga/tt/vga_ac.txt", "0.12 3.09", "0.12 3.x9"),
    ("signoff/pending", "model               not built yet", "model"),
    ("signoff/agc.limits.toml", "max = 2.5\n", ""),
])
def test_garbled_input_fails(case, part, old, new, capsys):
    garble(case / part, old, new)
    assert run(case) == 1
    assert capsys.readouterr().err.startswith("datasheet: ")


def test_run_without_label_fails(case, capsys):
    args = ["--agc", str(case / "agc"), "--vga", str(case / "vga"), "--temperature", str(case / "temperature"),
            "--signoff", str(case / "signoff"), "--doc", str(case / "doc.md"), "--label", "agc=A",
            "--label", "vga=B", "--not-run", "schematic", "--not-run", "schematic_vga"]
    assert datasheet.main(args) == 1
    assert "run temperature has no label" in capsys.readouterr().err


def test_unknown_run_name_fails(case, capsys):
    assert run(case, "--not-run", "chain") == 1
    assert "--not-run 'chain'" in capsys.readouterr().err


def test_statistic_over_samples_reads_in_the_samples_column(case):
    path = case / "agc" / "spec" / "values.csv"
    path.write_text(path.read_text() + 'law,"tt, sigma of 50 samples",1.5,dB,schematic\n')
    assert run(case) == 0
    law = table_line(case, "law")
    assert law[3] == "0.8500"
    assert law[7:9] == ["**1.500** (sigma of 50 samples)", "missed"]


def test_garbled_statistic_is_refused(case):
    path = case / "agc" / "spec" / "values.csv"
    path.write_text(path.read_text() + 'law,"tt, sigma of samples",0.5,dB,schematic\n')
    assert run(case) == 1


# the crossing run's table

def test_crossing_misses_listed_with_the_filter_cause(case):
    assert run(case) == 0
    text = (case / "doc.md").read_text()
    assert "Crossing run (test run X): the benches cm_loop, lpf, vga at ss_hot_lowrc, tt_lowrc; 2 of 5 row figures missed." in text
    assert "| `lpf_corner` | ss_hot_lowrc | - | **256.2** | at least 150, at most 250 kHz |" in text
    assert "| `lpf_corner_crossing` | ss_hot_lowrc | temp=0 | **265.3** | at least 150, at most 250 kHz |" in text
    assert "| `vga_ampm` | ss_hot_lowrc" not in text
    assert "res_high_po and cap_mim_m3_1 cannot hold it there" in text


def test_crossings_all_met_give_no_table(case):
    path = case / "crossings" / "table.md"
    path.write_text(path.read_text().replace("MISSED", "met").replace("2 row figures missed.", "Every row figure met."))
    assert run(case) == 0
    text = (case / "doc.md").read_text()
    assert "0 of 5 row figures missed." in text
    assert "cannot hold it there" not in text


def test_crossings_not_run_say_so(case):
    assert run(case, "--crossings-not-run") == 0
    assert "(`make crossings`): not run." in (case / "doc.md").read_text()


def test_crossings_without_label_fail(case, capsys):
    assert run(case, "--crossings-label", " ") == 1
    assert "the crossing table has no label" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, says", [
    ("| Bench | Corner |", "| Bench | Place |", "header is not"),
    ("| 256.2 |", "| 256.2 kHz |", "is not a number"),
    ("| MISSED |\n| lpf | ss_hot_lowrc | temp=0", "| missed? |\n| lpf | ss_hot_lowrc | temp=0", "verdict 'missed?'"),
    ("| 0.9083 | at most 1 dB | met |", "| 0.9083 | at most 1 dB |", "7 cells, not 8"),
    ("2 row figures missed.", "", "no closing count"),
    ("2 row figures missed.", "2 row figures missed.\n- FAILED RUN: lpf at tt_lowrc: no exit status", "FAILED RUN"),
])
def test_garbled_crossing_table_fails(case, old, new, says, capsys):
    garble(case / "crossings" / "table.md", old, new)
    assert run(case) == 1
    assert says in capsys.readouterr().err


def test_missing_crossing_table_fails(case, capsys):
    os.remove(case / "crossings" / "table.md")
    assert run(case) == 1
    assert "table.md: cannot read" in capsys.readouterr().err
