"""Datasheet tests"""

import math
import re
import shutil
from dataclasses import replace

import pytest

from ansatz_sizer import ROOT, datasheet
from ansatz_sizer.datasheet import DatasheetError, Row, Value
from ansatz_sizer.requirement import REQUIREMENT, SECOND
from ansatz_sizer.views import cell_views

FIXTURE = ROOT / "tests" / "fixtures" / "signoff_datasheet"
COMMITTED = ROOT / "designs" / "integrator_ota" / "datasheet.md"
# Each block's requirement and a whole sign-off run of it
BLOCKS = {"first": (REQUIREMENT, FIXTURE), "second": (SECOND, ROOT / "tests" / "fixtures" / "signoff_relaxed")}


@pytest.fixture(scope="module", params=sorted(BLOCKS))
def views(request):
    return cell_views(BLOCKS[request.param][0])


@pytest.fixture(scope="module")
def rows(views):
    return datasheet.read_rows(views)


@pytest.fixture(scope="module")
def corners(views):
    return datasheet.read_corners(views)


def fixture_of(views):
    return next(folder for requirement, folder in BLOCKS.values() if cell_views(requirement) == views)


def copied_run(folder, fixture):
    """A fixture's sign-off files in the folder layout that sign-off writes."""
    (folder / "spec").mkdir()
    shutil.copy(fixture / "report.json", folder / "report.json")
    for name in ("values.csv", "table.md"):
        shutil.copy(fixture / name, folder / "spec" / name)
    return folder


@pytest.fixture
def run_folder(tmp_path, views):
    return copied_run(tmp_path, fixture_of(views))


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


def sheet(run_folder, rows, corners, views):
    """A sheet from the fixture and the committed design files, without git or a build."""
    values, judged = read(run_folder, rows, corners)
    run = datasheet.read_report(run_folder / "report.json", views)
    for name, entry in judged.items():
        entry.predicted = datasheet.read_prediction(views.prediction).get(name)
        entry.schematic = datasheet.read_verification(views.verification).get(name)
    return datasheet.Sheet(views, run, corners, rows, judged, datasheet.load_sizing(views.sizing),
                           datasheet.read_least(views.least), datasheet.read_lef(views.lef),
                           datasheet.read_pending(views=views), "0000000", False, datasheet.figures_digest(values))


# Reading the sign-off run

def test_fixture_reads_whole_and_agrees_with_its_report(run_folder, rows, corners, views):
    _, judged = read(run_folder, rows, corners)
    run = datasheet.read_report(run_folder / "report.json", views)
    datasheet.check_figures(judged, run)
    path = run_folder / "spec" / "table.md"
    datasheet.check_table(judged, datasheet.read_table(path, rows), path)
    print(", ".join(f"{name} {datasheet.figure(entry.worst.value)} at {entry.worst.corner}"
                    for name, entry in judged.items()))


def test_missing_values_file_fails(tmp_path, rows, corners):
    with pytest.raises(DatasheetError, match=r"values\.csv does not exist"):
        datasheet.read_values(tmp_path / "values.csv", rows, corners)


# A sampled row of another statistic

@pytest.fixture
def second_run(tmp_path):
    views = cell_views(SECOND)
    return views, copied_run(tmp_path, fixture_of(views)), datasheet.read_rows(views), datasheet.read_corners(views)


def test_a_sigma_row_gives_one_value_a_corner(second_run):
    views, folder, rows, corners = second_run
    assert rows["vcm_level_spread"].statistic == "sigma" and rows["vcm_level_spread"].ends == 1
    assert rows["input_offset"].statistic == "3sigma" and rows["input_offset"].ends == 2
    values = datasheet.read_values(folder / "spec" / "values.csv", rows, corners)
    found = values["vcm_level_spread"]
    print(f"vcm_level_spread: {[(value.corner, value.value) for value in found]}")
    assert sorted(value.corner for value in found) == ["sf_cold_low", "typical"]


@pytest.mark.parametrize("old, new", [("typical, sigma of 30 samples", "typical, 3sigma of 30 samples"),
                                      ("typical, sigma of 30 samples", "typical, sigma of 29 samples"),
                                      ("fs_cold_low, 3sigma of 30 samples", "fs_cold_low, sigma of 30 samples")])
def test_a_sampled_row_with_another_statistic_or_count_fails(second_run, old, new):
    views, folder, rows, corners = second_run
    path = edited(folder, "values.csv", old, new)
    with pytest.raises(DatasheetError, match="of 30 samples'"):
        datasheet.read_values(path, rows, corners)


def test_missing_row_fails(run_folder, rows, corners):
    path = run_folder / "spec" / "values.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith("phase_margin,ss_hot_high,")))
    with pytest.raises(DatasheetError, match="0 values of phase_margin at ss_hot_high"):
        datasheet.read_values(path, rows, corners)


def test_area_of_another_cell_fails(run_folder, rows, corners, views):
    other = next(cell_views(requirement).cell for requirement, _ in BLOCKS.values()
                 if cell_views(requirement) != views)
    path = edited(run_folder, "values.csv", f"the bounding box of {views.cell}", f"the bounding box of {other}")
    with pytest.raises(DatasheetError, match=f"not 'the bounding box of {views.cell}'"):
        datasheet.read_values(path, rows, corners)


@pytest.mark.parametrize("reader, other", (("first", "second"), ("second", "first")))
def test_a_report_of_the_other_cell_fails(tmp_path, reader, other):
    shutil.copy(BLOCKS[other][1] / "report.json", tmp_path / "report.json")
    views = cell_views(BLOCKS[reader][0])
    with pytest.raises(DatasheetError, match=f"not a sign-off report of {views.cell}"):
        datasheet.read_report(tmp_path / "report.json", views)


def test_a_garbled_or_missing_report_fails(run_folder, views):
    path = run_folder / "report.json"
    path.write_text(path.read_text()[:300])
    with pytest.raises(DatasheetError, match="is not JSON"):
        datasheet.read_report(path, views)
    path.unlink()
    with pytest.raises(DatasheetError, match=f"run 'signoff run signoff/{views.cell}.toml' first"):
        datasheet.read_report(path, views)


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


def test_report_figure_against_values(run_folder, rows, corners, views):
    _, judged = read(run_folder, rows, corners)
    run = datasheet.read_report(run_folder / "report.json", views)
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


def test_missed_rows_are_never_printed_met(run_folder, rows, corners, views):
    built = sheet(run_folder, rows, corners, views)
    written = datasheet.text(built)
    for name, entry in built.judged.items():
        cells = row_line(written, name).split(" | ")
        status = cells[6]
        assert status == ("met" if entry.met else "**missed**"), (name, status)
        if not entry.met:
            assert f"{name} ({datasheet.figure(entry.worst.value)} {entry.row.unit} at {entry.worst.corner}" in written


def test_a_row_pushed_past_its_limit_is_printed_missed(run_folder, rows, corners, views):
    path = run_folder / "spec" / "values.csv"
    line = next(line for line in path.read_text().splitlines() if line.startswith("phase_margin,typical,"))
    edited(run_folder, "values.csv", line, "phase_margin,typical,54.999,deg,layout")
    built = sheet(run_folder, rows, corners, views)
    written = datasheet.text(built)
    assert not built.judged["phase_margin"].met
    assert row_line(written, "phase_margin").split(" | ")[6] == "**missed**"
    assert "phase_margin (54.999 deg at typical, limit at least 55 deg)" in written


def test_every_open_item_is_listed(run_folder, rows, corners, views):
    written = datasheet.text(sheet(run_folder, rows, corners, views))
    for key, _ in datasheet.read_pending(views=views):
        assert f"| {key} |" in written


def test_each_block_lists_its_own_open_items(tmp_path):
    path = tmp_path / "pending"
    path.write_text("integrator_ota:spec:gain  first\nrelaxed_ota:spec:gain  second\nip:lef  both\n"
                    "next:relaxed_ota:output_swing  second's finding\nnext:integrator_ota:range  first's finding\n"
                    "next:comparator  neither\nreview:relaxed_ota:range  neither\n")
    first, second = (cell_views(BLOCKS[name][0]) for name in ("first", "second"))
    assert datasheet.read_pending(path, first) == [("integrator_ota:spec:gain", "first"), ("ip:lef", "both"),
                                                   ("next:integrator_ota:range", "first's finding")]
    assert datasheet.read_pending(path, second) == [("relaxed_ota:spec:gain", "second"), ("ip:lef", "both"),
                                                    ("next:relaxed_ota:output_swing", "second's finding")]


def test_each_block_text_names_its_own_files_only(run_folder, rows, corners, views):
    written = datasheet.text(sheet(run_folder, rows, corners, views))
    others = {cell_views(requirement).cell for requirement, _ in BLOCKS.values()} - {views.cell}
    benches = views.benches.relative_to(ROOT)
    for other in others:
        assert other not in written
    assert written.startswith(f"# {views.cell} datasheet\n")
    assert f"`ansatz-sizer datasheet{views.option}` (ansatz_sizer/datasheet.py)" in written
    assert f"with `ansatz-sizer model-cards{views.option}`, load `{views.osdi.relative_to(ROOT)}`" in written
    assert f"the op-amp of the {views.integrator} integrator" in written
    for bench in ("ac", "slew", "offset", "noise"):
        assert f"({benches}/{bench}.sp)" in written
    print(written.splitlines()[2])


def test_the_first_block_keeps_the_words_of_its_committed_datasheet(tmp_path):
    """The first block's paths and commands as its committed datasheet has them, which CI compares word
    for word."""
    views = cell_views(REQUIREMENT)
    folder = copied_run(tmp_path, FIXTURE)
    committed = COMMITTED.read_text()
    written = datasheet.text(sheet(folder, datasheet.read_rows(views), datasheet.read_corners(views), views))
    for words in ("Generated by `ansatz-sizer datasheet` (ansatz_sizer/datasheet.py) from the sign-off run "
                  "`signoff run signoff/integrator_ota.toml` of commit",
                  "with `ansatz-sizer model-cards`, load `build/behavioural/integrator_ota.osdi` with `pre_osdi` "
                  "and include a card of `build/behavioural/cards/`",
                  "`ansatz-sizer datasheet` draws these under `build/datasheet/` from its own ngspice runs on the "
                  "run's extracted netlist, with the testbenches of `benches/`.",
                  "| bode.png | open-loop gain and phase (benches/ac.sp) at typical",
                  "The block is the op-amp of the first integrator"):
        assert words in committed and words in written, words


def test_sources_of_each_block():
    first, second = (datasheet.sources(cell_views(BLOCKS[name][0])) for name in ("first", "second"))
    print(first, second, sep="\n")
    assert first[:4] == ("designs/integrator_ota", ":(exclude)designs/integrator_ota/datasheet.md", "benches",
                         ":(exclude)benches/relaxed_ota")
    assert second[:3] == ("designs/relaxed_ota", ":(exclude)designs/relaxed_ota/datasheet.md", "benches/relaxed_ota")
    assert "signoff/relaxed_ota.limits.toml" in second and "signoff/integrator_ota.toml" in first
    assert not any("integrator_ota" in source for source in second)


def test_pending_line_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("integrator_ota:spec:gain\n")
    with pytest.raises(DatasheetError, match="has a key and no reason"):
        datasheet.read_pending(path)


def test_lef_without_size_fails(tmp_path, views):
    path = tmp_path / "cell.lef"
    path.write_text(views.lef.read_text().replace("SIZE", "SIZED"))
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


@pytest.mark.parametrize("name", sorted(BLOCKS))
def test_against_a_missing_datasheet_refuses_before_running(tmp_path, capsys, name):
    assert datasheet.main(["--requirement", str(BLOCKS[name][0]), "--against", str(tmp_path / "missing.md"),
                           "--out", str(tmp_path / "out.md"), "--no-plots"]) == 2
    assert not (tmp_path / "out.md").exists()


def test_a_missing_report_or_requirement_refuses_before_writing(tmp_path, capsys):
    for arguments in (["--requirement", str(SECOND), "--report", str(tmp_path / "report.json")],
                      ["--requirement", str(tmp_path / "missing.toml")]):
        assert datasheet.main([*arguments, "--out", str(tmp_path / "out.md"), "--no-plots"]) == 2
        assert not (tmp_path / "out.md").exists()
    said = capsys.readouterr().err
    print(said)
    assert "report.json" in said and "missing.toml" in said
