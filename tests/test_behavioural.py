"""Verilog-A model tests"""

import json
import math
import shutil

import pytest

from ansatz_sizer import ROOT, behavioural, spice
from ansatz_sizer.behavioural import ModelError

FIXTURE = ROOT / "tests" / "fixtures" / "signoff_run"
BIAS_TEXT = ("* bias for the integrator_ota benches\n.param ibias = 2.5e-06\n.param cload = 2e-12\n"
             ".param tclock = 2.44140625e-07\n")
EXPECTED_CARDS = {"typical": ["typical"], "sf_cold_low": ["gain"],
                  "fs_hot_low_cap_high": ["unity_gain_bandwidth", "slew_rise", "slew_fall"],
                  "ss_hot_high_cap_low": ["phase_margin"], "fs_hot_high": ["supply_current"],
                  "fs_cold_low": ["input_offset"]}


@pytest.fixture(autouse=True)
def runs_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS", tmp_path / "runs")


def signoff_folder(tmp_path):
    """The fixture's report and values table in the layout that sign-off writes."""
    folder = tmp_path / "build" / "signoff" / "integrator_ota"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(FIXTURE / "report.json", folder / "report.json")
    shutil.copy(FIXTURE / "values.csv", folder / "spec" / "values.csv")
    return folder / "report.json"


def fixture_run(tmp_path):
    report = signoff_folder(tmp_path)
    run = behavioural.read_report(report)
    corners = behavioural.all_corners()
    return run, corners, behavioural.read_values(run.values, corners)


def typical_parameters(values, corners):
    figures = behavioural.corner_figures(values, "typical", corners)
    pins = json.loads((FIXTURE / "pins_typical.json").read_text())
    return figures, pins, behavioural.model_parameters(figures, pins, 2.5e-6)


# Judging

def block_figures():
    return {"gain_db": 64.4, "ugbw_mhz": 28.75, "pm_deg": 63.25, "sr_rise_vus": 18.71, "sr_fall_vus": 22.09,
            "idd_ua": 135.07, "vos_mv": 1.106}


@pytest.mark.parametrize("figure", sorted(behavioural.TOLERANCES))
@pytest.mark.parametrize("sign", (1, -1))
def test_each_figure_passes_inside_and_fails_just_past_its_tolerance(figure, sign):
    tolerance, kind = behavioural.TOLERANCES[figure]
    block = block_figures()
    for scale, expected in ((0.99, True), (1.01, False)):
        model = dict(block)
        if kind == "fraction":
            model[figure] = block[figure] * (1 + sign * scale * tolerance)
        else:
            model[figure] = block[figure] + sign * scale * tolerance
        verdicts = behavioural.judge(model, block)
        print(f"{figure}: model {model[figure]:.6g} against {block[figure]:.6g}, "
              f"error {verdicts[figure]['error']:+.5g}")
        assert verdicts[figure]["met"] is expected
        assert all(verdict["met"] for name, verdict in verdicts.items() if name != figure)


def test_a_figure_missing_or_not_finite_cannot_be_judged():
    block = block_figures()
    model = dict(block)
    del model["pm_deg"]
    with pytest.raises(ModelError, match="pm_deg"):
        behavioural.judge(model, block)
    model = dict(block, idd_ua=math.nan)
    with pytest.raises(ModelError, match="idd_ua"):
        behavioural.judge(model, block)


# Worst corners

@pytest.mark.parametrize("sense, expected", (("least", ("b", 1.0)), ("greatest", ("c", 3.0)),
                                             ("magnitude", ("d", -4.0))))
def test_worst_is_picked_in_both_orders(sense, expected):
    pairs = [("a", 2.0), ("b", 1.0), ("c", 3.0), ("d", -4.0)] if sense == "magnitude" else \
        [("a", 2.0), ("b", 1.0), ("c", 3.0)]
    assert behavioural.worst(pairs, sense) == expected
    assert behavioural.worst(list(reversed(pairs)), sense) == expected


def test_worst_corner_of_a_row_in_both_orders(tmp_path):
    run, corners, values = fixture_run(tmp_path)
    for row, (_, _, _, sense) in behavioural.ROWS.items():
        found = behavioural.entries(values, row)
        forward = behavioural.worst(found, sense)
        backward = behavioural.worst(list(reversed(found)), sense)
        print(f"{row}: worst {forward[1]} at {forward[0]}")
        assert forward[1] == backward[1] == pytest.approx(run.figures[row], rel=1e-9)


def test_cards_are_chosen_for_typical_and_each_rows_worst(tmp_path):
    _, _, values = fixture_run(tmp_path)
    assert behavioural.card_corners(values) == EXPECTED_CARDS


def test_offset_of_a_card_is_the_mean_or_the_worst_end(tmp_path):
    _, corners, values = fixture_run(tmp_path)
    low, high = values["input_offset"]["fs_cold_low"]
    assert behavioural.corner_figures(values, "fs_cold_low", corners)["vos_mv"] == pytest.approx((low + high) / 2)
    assert behavioural.corner_figures(values, "fs_cold_low", corners, offset_worst=True)["vos_mv"] == high

    # A crossing takes the offset of its own process, supply and temperature
    crossing = behavioural.corner_figures(values, "fs_hot_low_cap_high", corners)
    assert crossing["vos_mv"] == pytest.approx(sum(values["input_offset"]["fs_hot_low"]) / 2)


# Inputs that must fail

def test_a_missing_report_fails(tmp_path):
    with pytest.raises(ModelError, match="report.json"):
        behavioural.read_report(tmp_path / "report.json")


def test_a_report_without_a_figure_fails(tmp_path):
    report = signoff_folder(tmp_path)
    data = json.loads(report.read_text())
    del data["figures"]["spec.slew_fall"]
    report.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="spec.slew_fall"):
        behavioural.read_report(report)


def test_a_missing_values_table_fails(tmp_path):
    report = signoff_folder(tmp_path)
    (report.parent / "spec" / "values.csv").unlink()
    run = behavioural.read_report(report)
    with pytest.raises(ModelError, match="values.csv"):
        behavioural.read_values(run.values, behavioural.all_corners())


@pytest.mark.parametrize("garble, says", (
    (lambda text: text.replace("22.08864", "22.0x8864"), "not a number"),
    (lambda text: text.replace("phase_margin,typical,63.2457,deg", "phase_margin,typical,63.2457,rad"), "rad"),
    (lambda text: text.replace("row,where,value,unit,netlist", "row;where;value;unit;netlist"), "columns"),
    (lambda text: text.replace("gain,typical", "gain,nokit_corner"), "unknown corner"),
    (lambda text: text + "supply_current,typical,135.1,uA,layout\n", "2 values of supply_current"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("slew_rise,typical")),
     "no slew_rise at typical"),
    (lambda text: text[:len(text) // 2], "values.csv"),
))
def test_a_garbled_values_table_fails(tmp_path, garble, says):
    report = signoff_folder(tmp_path)
    table = report.parent / "spec" / "values.csv"
    table.write_text(garble(table.read_text()))
    run = behavioural.read_report(report)
    with pytest.raises(ModelError, match=says) as caught:
        behavioural.check_run(behavioural.read_values(run.values, behavioural.all_corners()), run)
    print(caught.value)
    assert "values.csv" in str(caught.value)


def test_a_values_table_of_another_run_fails(tmp_path):
    report = signoff_folder(tmp_path)
    table = report.parent / "spec" / "values.csv"
    table.write_text(table.read_text().replace("sf_cold_low,61.071774168", "sf_cold_low,61.5"))
    run = behavioural.read_report(report)
    with pytest.raises(ModelError, match="not from one run"):
        behavioural.check_run(behavioural.read_values(run.values, behavioural.all_corners()), run)


def test_a_missing_netlist_or_another_bias_fails(tmp_path, monkeypatch):
    report = signoff_folder(tmp_path)
    bias = tmp_path / "bias.spice"
    bias.write_text(BIAS_TEXT)
    monkeypatch.setattr(behavioural, "BIAS", bias)
    with pytest.raises(ModelError, match="netlists/integrator_ota.spice"):
        behavioural.read_inputs(report)
    bias.write_text(BIAS_TEXT.replace("2e-12", "1.5e-12"))
    with pytest.raises(ModelError, match="differs from the one sign-off ran with"):
        behavioural.read_inputs(report)


def test_a_check_that_cannot_run_exits_non_zero(tmp_path, capsys):
    assert behavioural.check_main(["--report", str(tmp_path / "report.json")]) == 2
    said = capsys.readouterr()
    print(said.err)
    assert "report.json" in said.err and "could not run" in said.out


def test_a_missing_osdi_fails(tmp_path):
    card = tmp_path / "typical.lib"
    card.write_text("* card\n")
    missing = tmp_path / "nowhere" / "integrator_ota.osdi"
    with pytest.raises(ModelError, match="nowhere/integrator_ota.osdi"):
        behavioural.model_deck("ac", card, missing, spice.TYPICAL, BIAS_TEXT)


def test_a_compiler_that_writes_nothing_fails(tmp_path):
    silent = tmp_path / "silent_compiler"
    silent.write_text("#!/bin/sh\nexit 0\n")
    silent.chmod(0o755)
    with pytest.raises(ModelError, match="wrote no"):
        behavioural.compile_model(out=tmp_path / "model.osdi", compiler=str(silent), log=lambda *_: None)


def test_a_model_that_openvaf_refuses_fails(tmp_path):
    broken = tmp_path / "integrator_ota.va"
    text = behavioural.SOURCE.read_text()
    planted = text.replace("I(vdd, vss) <+ idd;", "I(vdd, vss) <+ idd")
    assert planted != text
    broken.write_text(planted)
    with pytest.raises(ModelError, match="OpenVAF refused") as caught:
        behavioural.compile_model(broken, out=tmp_path / "model.osdi", log=lambda *_: None)
    print(caught.value)
    assert str(broken) in str(caught.value)
    assert not (tmp_path / "model.osdi").exists()


# Parameters and hand checks

def test_parameters_reproduce_gain_crossing_and_phase_margin(tmp_path):
    _, corners, values = fixture_run(tmp_path)
    figures, _, parameters = typical_parameters(values, corners)
    gain = 10 ** (parameters["gain_db"] / 20)
    crossing = parameters["pole1"] * math.sqrt(gain * gain - 1)
    margin = 180 - math.degrees(math.atan(crossing / parameters["pole1"])) \
        - 2 * math.degrees(math.atan(crossing / parameters["pole2"]))
    print(f"crossing {crossing / 1e6:.4f} MHz, phase margin {margin:.3f} deg, gain times pole1 "
          f"{behavioural.pole_product(parameters):.4f} MHz")
    assert crossing / 1e6 == pytest.approx(figures["ugbw_mhz"], rel=1e-9)
    assert margin == pytest.approx(figures["pm_deg"], abs=1e-9)
    assert behavioural.pole_product(parameters) == pytest.approx(figures["ugbw_mhz"],
                                                                 rel=behavioural.POLE_PRODUCT_FRACTION)
    assert parameters["idd"] == pytest.approx(figures["idd_ua"] * 1e-6 - 2.5e-6)


def test_card_names_the_run_and_holds_every_parameter(tmp_path):
    run, corners, values = fixture_run(tmp_path)
    figures, pins, parameters = typical_parameters(values, corners)
    text = behavioural.card_text(run, corners["typical"], ["typical"], figures, pins, parameters)
    print(text)
    model = f"integrator_ota_{run.digest}_typical"
    assert f".model {model} integrator_ota_va" in text
    assert f"nintegrator_ota vinp vinn vout vcm ibias vdd vss {model}" in text
    assert run.name in text and "verdict OPEN" in text
    for key in parameters:
        assert f"+ {key}=" in text


@pytest.fixture
def compiled(tmp_path):
    return behavioural.compile_model(out=tmp_path / "model" / "integrator_ota.osdi", log=print)


def test_hand_checks_on_the_model(tmp_path, compiled):
    """The model's own crossing against gain times its dominant pole, and its slew rates against their
    parameters: in the slew testbench the limited current charges the integrating node at exactly
    the parameter's rate, and the output follows it."""
    run, corners, values = fixture_run(tmp_path)
    figures, pins, parameters = typical_parameters(values, corners)
    card = tmp_path / "typical.lib"
    card.write_text(behavioural.card_text(run, corners["typical"], ["typical"], figures, pins, parameters))
    jobs = [(behavioural.model_deck(bench, card, compiled, spice.TYPICAL, BIAS_TEXT), f"hand_{bench}", names)
            for bench, names in (("ac", ["gain_db", "ugbw_mhz"]), ("slew", ["sr_rise_vus", "sr_fall_vus"]),
                                 ("offset", ["vos_mv"]))]
    ac, slew, offset = spice.run_many(jobs, 2)
    product = behavioural.pole_product(parameters)
    print(f"model: gain {ac.figures['gain_db']:.3f} dB, crossing {ac.figures['ugbw_mhz']:.4f} MHz, gain times pole1 "
          f"{product:.4f} MHz; slew {slew.figures['sr_rise_vus']:.3f} and {slew.figures['sr_fall_vus']:.3f} V/us "
          f"against {parameters['slew_rise'] / 1e6:.3f} and {parameters['slew_fall'] / 1e6:.3f}; "
          f"offset {offset.figures['vos_mv']:.4f} mV against {parameters['vos'] * 1e3:.4f}")
    assert ac.figures["ugbw_mhz"] == pytest.approx(product, rel=behavioural.POLE_PRODUCT_FRACTION)
    assert ac.figures["gain_db"] == pytest.approx(parameters["gain_db"], abs=0.01)
    assert slew.figures["sr_rise_vus"] == pytest.approx(parameters["slew_rise"] / 1e6, rel=0.02)
    assert slew.figures["sr_fall_vus"] == pytest.approx(parameters["slew_fall"] / 1e6, rel=0.02)
    assert offset.figures["vos_mv"] == pytest.approx(parameters["vos"] * 1e3, abs=behavioural.OFFSET_MV)
