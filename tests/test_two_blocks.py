"""Worst figures of two sign-off runs in the modulator model"""

import json

import pytest

from ansatz_sizer import ROOT
from ansatz_sizer.model.search import REQUIREMENTS, least_over_set, load_study

import study_script

SCRIPT = ROOT / "studies" / "two_blocks" / "two_blocks.py"
HEADER = "row,where,value,unit,netlist"
# Least SQNDR of the numpy model and of the XSPICE loop with both op-amps at their locked limits
# (doc/modulator.rst, Agreement with the numpy model)
LIMITS_SQNDR_DB = 93.74
FIRST_LIMITS = {"gain_db": 60.0, "slew_vus": 8.0, "gbw_mhz": 20.0}
SECOND_LIMITS = {"gain_db": 50.0, "slew_vus": 4.0, "gbw_mhz": 10.0}


two_blocks = study_script.load(SCRIPT, "two_blocks")


def entries(**rows):
    """values.csv lines, each row given as a list of (corner, value)."""
    base = {"gain": [("typical", 62.0)], "unity_gain_bandwidth": [("typical", 25.0)],
            "slew_rise": [("typical", 15.0)], "slew_fall": [("typical", 16.0)]}
    base.update(rows)
    return [f"{row},{where},{value},x,layout" for row, values in base.items() for where, value in values]


def sign_off(folder, lines, cell="integrator_ota", figures=None):
    """A sign-off folder with values.csv from lines and a report whose figures are the least of each row."""
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join([HEADER, *lines]) + "\n")
    if figures is None:
        figures = {}
        for line in lines:
            row, _, value, _, _ = line.split(",")
            figures[f"spec.{row}"] = min(figures.get(f"spec.{row}", float("inf")), float(value))
    (folder / "report.json").write_text(json.dumps({"name": cell, "verdict": "OPEN", "figures": figures}))
    return folder


@pytest.mark.parametrize("order", ["lower first", "lower last"])
def test_least_of_each_row_in_either_order(tmp_path, order):
    gains = [("sf_cold_low", 60.5), ("ff_hot_high", 61.0)]
    rises = [("fs_hot_low", 9.0), ("ss_cold_low", 12.0)]
    if order == "lower last":
        gains.reverse()
        rises.reverse()
    folder = sign_off(tmp_path, entries(gain=gains, slew_rise=rises))
    picked, _, _ = two_blocks.worst_figures(folder, "integrator_ota")
    print(order, picked)
    assert picked["gain"] == (60.5, ["sf_cold_low"])
    assert picked["slew_rise"] == (9.0, ["fs_hot_low"])


@pytest.mark.parametrize("rise, fall, edge", [(7.0, 9.0, "slew_rise"), (9.0, 7.0, "slew_fall")])
def test_model_takes_the_slower_edge(tmp_path, rise, fall, edge):
    folder = sign_off(tmp_path, entries(slew_rise=[("typical", rise)], slew_fall=[("typical", fall)]))
    figures, slew = two_blocks.model_figures(two_blocks.worst_figures(folder, "integrator_ota")[0])
    print(figures, slew)
    assert (figures["slew_vus"], slew) == (7.0, edge)


def test_tied_corners_are_all_named(tmp_path):
    folder = sign_off(tmp_path, entries(gain=[("ss_hot_high", 60.5), ("ss_hot_high_cap_low", 60.5)]))
    assert two_blocks.worst_figures(folder, "integrator_ota")[0]["gain"] == (60.5, ["ss_hot_high",
                                                                                   "ss_hot_high_cap_low"])


@pytest.mark.parametrize("target, least, verdict", [(92.0, 92.0, "met"), (92.0, 91.99, "missed")])
def test_stretch_target_just_past(target, least, verdict):
    assert two_blocks.judged(least, target) == verdict


def garbled(lines):
    return {
        "missing values": None,
        "empty values": [],
        "not a number": [lines[0].replace("62.0", "62.0dB")],
        "not finite": [lines[0].replace("62.0", "nan")],
        "no corner": [lines[0].replace("typical", "")],
        "short line": [lines[0].rsplit(",", 2)[0]],
        "schematic figure": [lines[0].replace("layout", "schematic")],
    }


@pytest.mark.parametrize("case", ["missing values", "empty values", "not a number", "not finite", "no corner",
                                  "short line", "schematic figure", "missing row", "missing report",
                                  "garbled report", "other cell", "report disagrees"])
def test_bad_input_fails(tmp_path, case):
    lines = entries()
    folder = tmp_path / "run"
    if case in ("missing values", "empty values"):
        sign_off(folder, lines)
        values = folder / "spec" / "values.csv"
        values.unlink() if case == "missing values" else values.write_text("")
    elif case == "missing row":
        sign_off(folder, [line for line in lines if not line.startswith("slew_fall")])
    elif case == "other cell":
        sign_off(folder, lines, cell="relaxed_ota")
    elif case == "report disagrees":
        sign_off(folder, lines, figures={"spec.gain": 62.1, "spec.unity_gain_bandwidth": 25.0,
                                         "spec.slew_rise": 15.0, "spec.slew_fall": 16.0})
    elif case in ("missing report", "garbled report"):
        sign_off(folder, lines)
        report = folder / "report.json"
        report.unlink() if case == "missing report" else report.write_text('{"name": "integrator_ota", ')
    else:
        clean = {"spec.gain": 62.0, "spec.unity_gain_bandwidth": 25.0, "spec.slew_rise": 15.0, "spec.slew_fall": 16.0}
        sign_off(folder, [*garbled(lines)[case], *lines[1:]], figures=clean)
    with pytest.raises(two_blocks.StudyError) as error:
        two_blocks.worst_figures(folder, "integrator_ota")
    print(f"{case}: {error.value}")


def test_both_blocks_at_their_limits_against_the_recorded_loop():
    study = load_study(REQUIREMENTS["first"])
    sqndr = two_blocks.both_blocks(study, FIRST_LIMITS, SECOND_LIMITS)
    swapped = two_blocks.both_blocks(study, SECOND_LIMITS, FIRST_LIMITS)
    print(f"limits {least_over_set(sqndr):.3f} dB, swapped {least_over_set(swapped):.3f} dB")
    assert least_over_set(sqndr) == pytest.approx(LIMITS_SQNDR_DB, abs=0.005)
    assert abs(least_over_set(swapped) - LIMITS_SQNDR_DB) > 0.5


def test_script_fails_on_a_missing_run(tmp_path, capsys):
    sign_off(tmp_path / "first", entries())
    status = two_blocks.main(["--first", str(tmp_path / "first"), "--second", str(tmp_path / "none")])
    captured = capsys.readouterr()
    print(captured.err)
    assert status == 1 and "report" in captured.err and "SQNDR" not in captured.out


DATASHEET = """# cell datasheet

Generated by `ansatz-sizer datasheet` from the sign-off run `signoff run signoff/cell.toml` of commit 1234abc, the
last commit.

## Specification

| Row | About | Limit | Typical | Worst | Corner | Status |
|---|---|---|---|---|---|---|
| gain | gain | at least 60 dB | 64.405 | 61.072 | sf_cold_low | met |
| unity_gain_bandwidth | ugbw | at least 20 MHz | 28.749 | 22.347 | fs_hot_low_cap_high | met |
| slew_rise | rise | at least 8 V/us | 18.706 | 16.457 | fs_hot_low_cap_high | met |
| slew_fall | fall | at least 8 V/us | 22.089 | 18.457 | fs_hot_low_cap_high | met |
| supply_current | idd | at most 150 uA | 135.07 | 141.93 | fs_hot_high | met |

## Stretch and project rows
"""


def test_datasheet_gives_each_worst_figure_and_its_run(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text(DATASHEET)
    picked, run = two_blocks.datasheet_figures(path)
    print(picked, run)
    assert picked == {"gain": (61.072, ["sf_cold_low"]), "unity_gain_bandwidth": (22.347, ["fs_hot_low_cap_high"]),
                      "slew_rise": (16.457, ["fs_hot_low_cap_high"]), "slew_fall": (18.457, ["fs_hot_low_cap_high"])}
    assert run == "`signoff run signoff/cell.toml` of commit 1234abc"


@pytest.mark.parametrize("case", ["missing", "no section", "no run", "not a number", "missing row", "twice",
                                  "short line"])
def test_bad_datasheet_fails(tmp_path, case):
    path = tmp_path / "datasheet.md"
    text = {"missing": None,
            "no section": DATASHEET.replace("## Specification", "## Figures"),
            "no run": DATASHEET.replace("of commit 1234abc", ""),
            "not a number": DATASHEET.replace("| 61.072 |", "| 61.072 dB |"),
            "missing row": DATASHEET.replace("| slew_fall |", "| slew_fell |"),
            "twice": DATASHEET.replace("| slew_fall |", "| slew_rise |"),
            "short line": DATASHEET.replace(" sf_cold_low | met |", " sf_cold_low |")}[case]
    if text is not None:
        path.write_text(text)
    with pytest.raises(two_blocks.StudyError) as error:
        two_blocks.datasheet_figures(path)
    print(f"{case}: {error.value}")
