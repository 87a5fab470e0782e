"""Datasheet tests"""

import math
import re
import shutil
from dataclasses import replace

import pytest

from ansatz_sizer import ROOT, datasheet
from ansatz_sizer.datasheet import DatasheetError, Row, Value

FIXTURE = ROOT / "tests" / "fixtures" / "signoff_datasheet"


@pytest.fixture(scope="module")
def rows():
    return datasheet.read_rows()


@pytest.fixture(scope="module")
def corners():
    return datasheet.read_corners()


@pytest.fixture
def run_folder(tmp_path):
    """The fixture's sign-off files in the folder layout that sign-off writes."""
    (tmp_path / "spec").mkdir()
    shutil.copy(FIXTURE / "report.json", tmp_path / "report.json")
    for name in ("values.csv", "table.md"):
        shutil.copy(FIXTURE / name, tmp_path / "spec" / name)
    return tmp_path


def edited(run_folder, name, old, new, count=1):
    path = run_folder / "spec" / name
    text = path.read_text()
    assert text.count(old) >= count, f"{old!r} is not in {name}"
    path.write_text(text.replace(old, new, count))
    return path


def read(run_folder, rows, corners):
    values = datasheet.read_values(run_folder / "spec" / "values.csv", rows, corners)
    judged = datasheet.judge(rows, values)
    return values, judged


def sheet(run_folder, rows, corners):
    """A sheet from the fixture and the committed design files, without git or a build."""
    values, judged = read(run_folder, rows, corners)
    run = datasheet.read_report(run_folder / "report.json")
    for name, entry in judged.items():
        entry.predicted = datasheet.read_prediction().get(name)
        entry.schematic = datasheet.read_verification().get(name)
    return datasheet.Sheet(run, corners, rows, judged, datasheet.load_sizing(datasheet.SIZING), datasheet.read_least(),
                           datasheet.read_lef(), datasheet.read_pending(), "0000000", False,
                           datasheet.figures_digest(values))


# Reading the sign-off run

def test_fixture_reads_whole_and_agrees_with_its_report(run_folder, rows, corners):
    _, judged = read(run_folder, rows, corners)
    run = datasheet.read_report(run_folder / "report.json")
    datasheet.check_figures(judged, run)
    path = run_folder / "spec" / "table.md"
    datasheet.check_table(judged, datasheet.read_table(path, rows), path)
    print(", ".join(f"{name} {datasheet.figure(entry.worst.value)} at {entry.worst.corner}"
                    for name, entry in judged.items()))


def test_missing_values_file_fails(tmp_path, rows, corners):
    with pytest.raises(DatasheetError, match=r"values\.csv does not exist"):
        datasheet.read_values(tmp_path / "values.csv", rows, corners)


def test_missing_row_fails(run_folder, rows, corners):
    path = run_folder / "spec" / "values.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith("phase_margin,ss_hot_high,")))
    with pytest.raises(DatasheetError, match="0 values of phase_margin at ss_hot_high"):
        datasheet.read_values(path, rows, corners)


def test_garbled_number_fails(run_folder, rows, corners):
    text = (run_folder / "spec" / "values.csv").read_text()
    line = next(line for line in text.splitlines() if line.startswith("slew_fall,typical,"))
    name, where, value, unit, netlist = line.split(",")
    garbled = line.replace(".", ",", 1)
    path = edited(run_folder, "values.csv", line, ",".join((name, where, value + "x", unit, netlist)))
    with pytest.raises(DatasheetError, match=r"slew_fall at typical is '[0-9.]+x', not a number"):
        datasheet.read_values(path, rows, corners)
    path.write_text(text.replace(line, garbled))
    with pytest.raises(DatasheetError, match="line"):
        datasheet.read_values(path, rows, corners)


def test_unknown_corner_fails(run_folder, rows, corners):
    path = edited(run_folder, "values.csv", "gain,ss_hot_high,", "gain,ss_hotter_high,")
    with pytest.raises(DatasheetError, match="gain at unknown corner 'ss_hotter_high'"):
        datasheet.read_values(path, rows, corners)


def test_unknown_row_and_wrong_unit_fail(run_folder, rows, corners):
    path = edited(run_folder, "values.csv", "gain,typical,", "gains,typical,")
    with pytest.raises(DatasheetError, match="unknown row 'gains'"):
        datasheet.read_values(path, rows, corners)
    shutil.copy(FIXTURE / "values.csv", path)
    path = edited(run_folder, "values.csv", ",MHz,", ",kHz,")
    with pytest.raises(DatasheetError, match="is in 'kHz', not 'MHz'"):
        datasheet.read_values(path, rows, corners)


def test_table_status_against_values(run_folder, rows, corners):
    _, judged = read(run_folder, rows, corners)
    path = edited(run_folder, "table.md", "| missed |", "| met |")
    with pytest.raises(DatasheetError, match="has status 'met', the values table gives 'missed'"):
        datasheet.check_table(judged, datasheet.read_table(path, rows), path)


def test_report_figure_against_values(run_folder, rows, corners):
    _, judged = read(run_folder, rows, corners)
    run = datasheet.read_report(run_folder / "report.json")
    figures = dict(run.figures, **{"spec.gain": run.figures["spec.gain"] + 0.01})
    with pytest.raises(DatasheetError, match="not from one run"):
        datasheet.check_figures(judged, replace(run, figures=figures))


# Worst pick

def pairs(*numbers):
    return [Value(number, f"corner{index}", f"corner{index}", "layout") for index, number in enumerate(numbers)]


@pytest.mark.parametrize("numbers", [(61.0, 60.5, 62.0), (62.0, 60.5, 61.0)])
def test_worst_of_a_minimum_row_in_both_orders(numbers):
    row = Row("gain", "ac.gain_db", "dB", "gain", minimum=60)
    assert datasheet.worst(row, pairs(*numbers)).value == 60.5


@pytest.mark.parametrize("numbers", [(140.0, 145.0, 130.0), (130.0, 145.0, 140.0)])
def test_worst_of_a_maximum_row_in_both_orders(numbers):
    row = Row("supply_current", "supply.idd_ua", "uA", "supply", maximum=150)
    assert datasheet.worst(row, pairs(*numbers)).value == 145.0


@pytest.mark.parametrize("numbers", [(-16.9, 19.3), (19.3, -16.9)])
def test_worst_of_the_offset_ends_in_both_orders(numbers):
    row = Row("input_offset", "offset.vos_mv", "mV", "offset", maximum=8, samples=30)
    assert datasheet.worst(row, pairs(*numbers)).value == 19.3


def test_no_values_to_pick_from_fails():
    with pytest.raises(DatasheetError, match="no values"):
        datasheet.worst(Row("gain", "ac.gain_db", "dB", "gain", minimum=60), [])


def test_limits_just_past():
    gain = Row("gain", "ac.gain_db", "dB", "gain", minimum=60)
    supply = Row("supply_current", "supply.idd_ua", "uA", "supply", maximum=150)
    assert gain.margin(60.0) >= 0 > gain.margin(59.999)
    assert supply.margin(150.0) >= 0 > supply.margin(150.001)


# The text

def row_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |") or
                line.startswith(f"| {name} ("))


def test_missed_rows_are_never_printed_met(run_folder, rows, corners):
    written = datasheet.text(sheet(run_folder, rows, corners))
    for name, entry in sheet(run_folder, rows, corners).judged.items():
        cells = row_line(written, name).split(" | ")
        status = cells[6]
        assert status == ("met" if entry.met else "**missed**"), (name, status)
        if not entry.met:
            assert f"{name} ({datasheet.figure(entry.worst.value)} {entry.row.unit} at {entry.worst.corner}" in written


def test_a_row_pushed_past_its_limit_is_printed_missed(run_folder, rows, corners):
    path = run_folder / "spec" / "values.csv"
    line = next(line for line in path.read_text().splitlines() if line.startswith("phase_margin,typical,"))
    edited(run_folder, "values.csv", line, "phase_margin,typical,54.999,deg,layout")
    built = sheet(run_folder, rows, corners)
    written = datasheet.text(built)
    assert not built.judged["phase_margin"].met
    assert row_line(written, "phase_margin").split(" | ")[6] == "**missed**"
    assert "phase_margin (54.999 deg at typical, limit at least 55 deg)" in written


def test_every_open_item_is_listed(run_folder, rows, corners):
    written = datasheet.text(sheet(run_folder, rows, corners))
    for key, _ in datasheet.read_pending():
        assert f"| {key} |" in written


def test_pending_line_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("integrator_ota:spec:gain\n")
    with pytest.raises(DatasheetError, match="has a key and no reason"):
        datasheet.read_pending(path)


def test_lef_without_size_fails(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text(datasheet.LEF.read_text().replace("SIZE", "SIZED"))
    with pytest.raises(DatasheetError, match="no SIZE"):
        datasheet.read_lef(path)


def test_commit_outside_git_fails(tmp_path):
    with pytest.raises(DatasheetError, match="git"):
        datasheet.source_commit(tmp_path)


def test_figures_at_table_precision():
    assert datasheet.figure(61.071774168) == "61.072"
    assert datasheet.figure(141.9291132) == "141.93"
    assert datasheet.figure(22.34694) == "22.347"


# Plotted figures

def test_unity_crossing_against_hand_calculation():
    # A single pole at 10 kHz under 66.02 dB crosses unity at fp sqrt(A0^2 - 1) = 19.99999 MHz
    gain, pole = 2000.0, 10e3
    frequency = [10 ** (index / 50) for index in range(0, 501)]
    magnitude = [gain / math.sqrt(1 + (point / pole) ** 2) for point in frequency]
    found = datasheet.unity_crossing(frequency, magnitude)
    print(f"unity crossing {found / 1e6:.5f} MHz, hand calculation {pole * math.sqrt(gain ** 2 - 1) / 1e6:.5f} MHz")
    assert found == pytest.approx(pole * math.sqrt(gain ** 2 - 1), rel=1e-3)


def test_no_unity_crossing_fails():
    with pytest.raises(DatasheetError, match="never falls through 1"):
        datasheet.unity_crossing([1.0, 10.0, 100.0], [100.0, 10.0, 2.0])


@pytest.mark.parametrize("plotted, missed", [(1.0199, False), (1.0201, True), (0.9801, False), (0.9799, True)])
def test_plotted_figure_tolerance_just_inside_and_past(plotted, missed):
    assert (datasheet.relative_miss("ugf", plotted, 1.0, datasheet.UGF_TOLERANCE) is not None) is missed


def test_read_columns_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "bode.txt"
    path.write_text(" frequency gain_mag gain_phase\n 1.0e3 1.0e3 -1.0\n 1.0e4 oops -2.0\n")
    with pytest.raises(DatasheetError, match="line 3 is not numbers"):
        datasheet.read_columns(path, ("frequency", "gain_mag", "gain_phase"))
    with pytest.raises(DatasheetError, match="not frequency"):
        datasheet.read_columns(path, ("frequency",))
    with pytest.raises(DatasheetError, match="wrote no"):
        datasheet.read_columns(tmp_path / "absent.txt", ("frequency",))


# Committed datasheet against a later run

COMMITTED = ROOT / "designs" / "integrator_ota" / "datasheet.md"


def test_a_second_run_of_the_same_sources_agrees():
    first = (FIXTURE / "first_run_datasheet.md").read_text()
    second = (FIXTURE / "second_run_datasheet.md").read_text()
    assert first != second
    assert datasheet.disagreements(first, second) == []
    assert datasheet.disagreements(second, first) == []
    print("the CI run's datasheet of 72fdafe agrees with the one committed at 72fdafe within the run-to-run scatter")


@pytest.mark.parametrize("old, new, agrees", [
    ("| 100 |", "| 100.99 |", True),
    ("| 100 |", "| 101.02 |", False),
    ("| 1.00 |", "| 1.049 |", True),
    ("| 1.00 |", "| 1.051 |", False),
    ("| -16.925 |", "| -16.75 |", False),
    ("| 0.000 |", "| -0.04 |", True),
])
def test_figures_just_inside_and_past_the_scatter(old, new, agrees):
    for first, second in ((old, new), (new, old)):
        found = datasheet.disagreements(f"a {first} b\n", f"a {second} b\n")
        assert (found == []) == agrees, (first, second, found)


def test_the_run_digest_is_left_out():
    text = COMMITTED.read_text()
    digest = re.search(r"Run figures ([0-9a-f]{8}) ", text).group(1)
    assert datasheet.disagreements(text, text.replace(digest, "0123abcd")) == []


@pytest.mark.parametrize("old, new", [
    ("| met |", "| **missed** |"),
    ("of commit COMMIT,", "of commit 0000000,"),
    ("| sf_cold_low |", "| ss_cold_low |"),
    ("| M10 |", "| M11 |"),
    ("at least 60 dB", "at least 60 dB."),
])
def test_a_changed_word_fails(old, new):
    text = COMMITTED.read_text()
    old = old.replace("COMMIT", re.search(r"of commit ([0-9a-f]{7,}),", text).group(1))
    assert old in text
    assert datasheet.disagreements(text, text.replace(old, new, 1))
    assert datasheet.disagreements(text.replace(old, new, 1), text)


def test_a_missing_or_extra_line_fails():
    text = COMMITTED.read_text()
    assert datasheet.disagreements(text, text + "| extra |\n")
    assert datasheet.disagreements(text, "\n".join(text.splitlines()[:-1]))


def test_a_missing_datasheet_cannot_be_compared(tmp_path):
    present = tmp_path / "present.md"
    present.write_text(COMMITTED.read_text())
    with pytest.raises(DatasheetError, match="datasheet not found"):
        datasheet.check_against(tmp_path / "missing.md", present)
    with pytest.raises(DatasheetError, match="datasheet not found"):
        datasheet.check_against(present, tmp_path / "missing.md")
    assert datasheet.check_against(present, present)


def test_against_a_missing_datasheet_refuses_before_running(tmp_path, capsys):
    assert datasheet.main(["--against", str(tmp_path / "missing.md"), "--out", str(tmp_path / "out.md"),
                           "--no-plots"]) == 2
    assert not (tmp_path / "out.md").exists()
