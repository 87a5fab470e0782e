"""Verilog-A model tests"""

import json
import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest

from ansatz_sizer import ROOT, behavioural, spice
from ansatz_sizer.behavioural import ModelError
from ansatz_sizer.requirement import REQUIREMENT, SECOND, RequirementError
from ansatz_sizer.views import bench_folder, cell_views

FIXTURE = ROOT / "tests" / "fixtures" / "signoff_run"
EXPECTED_CARDS = {"typical": ["typical"], "sf_cold_low": ["gain"],
                  "fs_hot_low_cap_high": ["unity_gain_bandwidth", "slew_rise", "slew_fall"],
                  "ss_hot_high_cap_low": ["phase_margin"], "fs_hot_high": ["supply_current"],
                  "fs_cold_low": ["input_offset"]}
# The relaxed run's slowest rising edge is at sf_hot_low, not at the high MIM crossing
SECOND_CARDS = {**{corner: rows for corner, rows in EXPECTED_CARDS.items() if corner != "fs_hot_low_cap_high"},
                "fs_hot_low_cap_high": ["unity_gain_bandwidth", "slew_fall"], "sf_hot_low": ["slew_rise"]}


@dataclass(frozen=True)
class Block:
    """A cell's sign-off excerpt and the bias file its run was made with."""
    requirement: Path
    fixture: Path
    bias_text: str
    cards: dict

    @property
    def views(self):
        return cell_views(self.requirement)


BLOCKS = {
    "first": Block(REQUIREMENT, FIXTURE, "* bias for the integrator_ota benches\n.param ibias = 2.5e-06\n"
                   ".param cload = 2e-12\n.param tclock = 2.44140625e-07\n", EXPECTED_CARDS),
    "second": Block(SECOND, ROOT / "tests" / "fixtures" / "signoff_relaxed", "* bias for the relaxed_ota benches\n"
                    ".param ibias = 2.5e-06\n.param cload = 1e-12\n.param tclock = 2.44140625e-07\n",
                    SECOND_CARDS),
}
FIRST = BLOCKS["first"]
BIAS_TEXT = FIRST.bias_text


@pytest.fixture(params=sorted(BLOCKS))
def block(request):
    return BLOCKS[request.param]


@pytest.fixture(autouse=True)
def runs_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS", tmp_path / "runs")


def signoff_folder(tmp_path, block=FIRST):
    """The fixture's report and values table in the layout that sign-off writes."""
    folder = tmp_path / "build" / "signoff" / block.views.cell
    (folder / "spec").mkdir(parents=True)
    shutil.copy(block.fixture / "report.json", folder / "report.json")
    shutil.copy(block.fixture / "values.csv", folder / "spec" / "values.csv")
    return folder / "report.json"


def fixture_run(tmp_path, block=FIRST):
    report = signoff_folder(tmp_path, block)
    run = behavioural.read_report(report, block.views)
    corners = behavioural.all_corners(block.views)
    return run, corners, behavioural.read_values(run.values, corners)


def typical_parameters(values, corners, block=FIRST):
    figures = behavioural.corner_figures(values, "typical", corners)
    pins = json.loads((block.fixture / "pins_typical.json").read_text())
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

@pytest.mark.parametrize("sense, expected", (("least", ("d", -4.0)), ("greatest", ("c", 3.0))))
def test_worst_is_picked_in_both_orders(sense, expected):
    pairs = [("a", 2.0), ("b", 1.0), ("c", 3.0), ("d", -4.0)]
    assert behavioural.worst(pairs, sense) == expected
    assert behavioural.worst(list(reversed(pairs)), sense) == expected


def test_worst_offset_is_the_end_nearest_the_limit_not_the_greatest_magnitude(tmp_path):
    """Sign-off judges a maximum-only row on its greatest value, so a lower 3-sigma end of greater
    magnitude than the greatest upper end must not be taken."""
    run, _, values = fixture_run(tmp_path, BLOCKS["second"])
    behavioural.check_run(values, run)
    found = behavioural.entries(values, "input_offset")
    greatest = max(found, key=lambda pair: pair[1])
    least = min(found, key=lambda pair: pair[1])

    # Push the least end past the greatest in magnitude
    pushed = [(corner, -(greatest[1] + 1.0) if (corner, value) == least else value) for corner, value in found]
    print(f"greatest end {greatest}, least end {least} pushed to {-(greatest[1] + 1.0):.4g}")
    for pairs in (pushed, list(reversed(pushed))):
        corner, value = behavioural.worst(pairs, behavioural.ROWS["input_offset"][3])
        assert corner == greatest[0] == "fs_cold_low"
        assert value == pytest.approx(run.figures["input_offset"], rel=1e-12)


def test_worst_corner_of_a_row_in_both_orders(tmp_path, block):
    run, corners, values = fixture_run(tmp_path, block)
    for row, (_, _, _, sense) in behavioural.ROWS.items():
        found = behavioural.entries(values, row)
        forward = behavioural.worst(found, sense)
        backward = behavioural.worst(list(reversed(found)), sense)
        print(f"{row}: worst {forward[1]} at {forward[0]}")
        assert forward[1] == backward[1] == pytest.approx(run.figures[row], rel=1e-9)


def test_cards_are_chosen_for_typical_and_each_rows_worst(tmp_path, block):
    _, _, values = fixture_run(tmp_path, block)
    assert behavioural.card_corners(values) == block.cards


def test_offset_of_a_card_is_the_mean_or_the_worst_end(tmp_path):
    _, corners, values = fixture_run(tmp_path)
    low, high = values["input_offset"]["fs_cold_low"]
    assert behavioural.corner_figures(values, "fs_cold_low", corners)["vos_mv"] == pytest.approx((low + high) / 2)
    assert behavioural.corner_figures(values, "fs_cold_low", corners, offset_worst=True)["vos_mv"] == high

    # A crossing takes the offset of its own process, supply and temperature
    crossing = behavioural.corner_figures(values, "fs_hot_low_cap_high", corners)
    assert crossing["vos_mv"] == pytest.approx(sum(values["input_offset"]["fs_hot_low"]) / 2)


# Inputs that must fail

def test_a_missing_report_fails(tmp_path, block):
    with pytest.raises(ModelError, match="report.json"):
        behavioural.read_report(tmp_path / "report.json", block.views)


@pytest.mark.parametrize("reader, other", (("first", "second"), ("second", "first")))
def test_a_report_of_the_other_cell_fails(tmp_path, reader, other):
    report = signoff_folder(tmp_path, BLOCKS[other])
    with pytest.raises(ModelError, match=f"not a sign-off report of {BLOCKS[reader].views.cell}"):
        behavioural.read_report(report, BLOCKS[reader].views)


def test_a_report_without_a_figure_fails(tmp_path, block):
    report = signoff_folder(tmp_path, block)
    data = json.loads(report.read_text())
    del data["figures"]["spec.slew_fall"]
    report.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="spec.slew_fall"):
        behavioural.read_report(report, block.views)


def test_a_garbled_report_fails(tmp_path, block):
    report = signoff_folder(tmp_path, block)
    report.write_text(report.read_text()[:200])
    with pytest.raises(ModelError, match="is not JSON"):
        behavioural.read_report(report, block.views)


def test_a_missing_values_table_fails(tmp_path, block):
    report = signoff_folder(tmp_path, block)
    (report.parent / "spec" / "values.csv").unlink()
    run = behavioural.read_report(report, block.views)
    with pytest.raises(ModelError, match="values.csv"):
        behavioural.read_values(run.values, behavioural.all_corners(block.views))


def first_line(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


def garbled_value(text):
    line = first_line(text, "slew_fall,typical,")
    name, corner, value, rest = line.split(",", 3)
    return text.replace(line, ",".join((name, corner, value[:3] + "x" + value[3:], rest)))


def wrong_unit(text):
    line = first_line(text, "phase_margin,typical,")
    return text.replace(line, line.replace(",deg,", ",rad,"))


@pytest.mark.parametrize("garble, says", (
    (garbled_value, "not a number"),
    (wrong_unit, "rad"),
    (lambda text: text.replace("row,where,value,unit,netlist", "row;where;value;unit;netlist"), "columns"),
    (lambda text: text.replace("gain,typical", "gain,nokit_corner"), "unknown corner"),
    (lambda text: text + "supply_current,typical,135.1,uA,layout\n", "2 values of supply_current"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("slew_rise,typical")),
     "no slew_rise at typical"),
    (lambda text: text[:len(text) // 2], "values.csv"),
))
def test_a_garbled_values_table_fails(tmp_path, block, garble, says):
    report = signoff_folder(tmp_path, block)
    table = report.parent / "spec" / "values.csv"
    table.write_text(garble(table.read_text()))
    run = behavioural.read_report(report, block.views)
    with pytest.raises(ModelError, match=says) as caught:
        behavioural.check_run(behavioural.read_values(run.values, behavioural.all_corners(block.views)), run)
    print(caught.value)
    assert "values.csv" in str(caught.value)


def test_a_values_table_of_another_run_fails(tmp_path, block):
    report = signoff_folder(tmp_path, block)
    table = report.parent / "spec" / "values.csv"
    line = first_line(table.read_text(), "gain,sf_cold_low,")
    table.write_text(table.read_text().replace(line, "gain,sf_cold_low,61.5,dB,layout"))
    run = behavioural.read_report(report, block.views)
    with pytest.raises(ModelError, match="not from one run"):
        behavioural.check_run(behavioural.read_values(run.values, behavioural.all_corners(block.views)), run)


def test_a_missing_netlist_or_another_bias_fails(tmp_path, block):
    report = signoff_folder(tmp_path, block)
    bias = tmp_path / "bias.spice"
    bias.write_text(block.bias_text)
    cell = block.views.cell
    with pytest.raises(ModelError, match=f"netlists/{cell}.spice"):
        behavioural.read_inputs(report, block.views, bias)
    bias.write_text(block.bias_text.replace("e-12", "1e-12"))
    with pytest.raises(ModelError, match="differs from the one sign-off ran with"):
        behavioural.read_inputs(report, block.views, bias)


def test_a_check_that_cannot_run_exits_non_zero(tmp_path, capsys, block):
    assert behavioural.check_main(["--requirement", str(block.requirement),
                                   "--report", str(tmp_path / "report.json")]) == 2
    said = capsys.readouterr()
    print(said.err)
    assert "report.json" in said.err and "could not run" in said.out


def test_a_garbled_requirement_cannot_run(tmp_path, capsys):
    requirement = tmp_path / "second.toml"
    requirement.write_text(SECOND.read_text().replace("[block]", "[blocks]"))
    assert behavioural.check_main(["--requirement", str(requirement)]) == 2
    assert behavioural.cards_main(["--requirement", str(tmp_path / "missing.toml")]) == 2
    said = capsys.readouterr()
    print(said.err)
    assert "second.toml" in said.err and "missing.toml" in said.err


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


def test_a_model_that_openvaf_refuses_fails(tmp_path, block):
    broken = tmp_path / block.views.source.name
    text = block.views.source.read_text()
    planted = text.replace("I(vdd, vss) <+ idd;", "I(vdd, vss) <+ idd")
    assert planted != text
    broken.write_text(planted)
    with pytest.raises(ModelError, match="OpenVAF refused") as caught:
        behavioural.compile_model(broken, out=tmp_path / "model.osdi", log=lambda *_: None)
    print(caught.value)
    assert str(broken) in str(caught.value)
    assert not (tmp_path / "model.osdi").exists()


# Views of each cell

def test_each_cell_has_its_own_views():
    first, second = BLOCKS["first"].views, BLOCKS["second"].views
    print(f"{first.cell}: {first.benches}, {first.cards}; {second.cell}: {second.benches}, {second.cards}")
    assert (first.cell, first.option, first.integrator) == ("integrator_ota", "", "first")
    assert (second.cell, second.integrator) == ("relaxed_ota", "second")
    assert second.option == " --requirement requirements/second_integrator.toml"
    assert first.benches == ROOT / "benches" and second.benches == ROOT / "benches" / "relaxed_ota"
    assert first.cards == ROOT / "build" / "behavioural" / "cards"
    assert second.cards == ROOT / "build" / "behavioural" / "relaxed_ota" / "cards"
    for name in ("source", "osdi", "cards", "check_report", "report", "bias", "config", "limits"):
        assert getattr(first, name) != getattr(second, name), name


def test_every_bench_of_each_cell_includes_its_own_bias(block):
    views = block.views
    for bench in ("ac", "loop", "slew", "supply", "offset", "sc_step", *behavioural.PIN_FIGURES):
        _, body = behavioural.bench_parts(bench, views)
        assert f" {views.cell}\n" in body, bench


def test_decks_in_two_folders_are_refused(tmp_path):
    config = tmp_path / "relaxed_ota.toml"
    config.write_text((ROOT / "signoff" / "relaxed_ota.toml").read_text().replace(
        'deck = "benches/relaxed_ota/loop.sp"', 'deck = "benches/loop.sp"'))
    with pytest.raises(RequirementError, match="2 folders"):
        bench_folder(config)
    config.write_text("[library]\n")
    with pytest.raises(RequirementError, match="0 folders"):
        bench_folder(config)
    config.write_text("[[bench]\n")
    with pytest.raises(RequirementError, match="cannot read"):
        bench_folder(config)


def test_the_second_model_is_the_first_with_its_module_renamed():
    views = BLOCKS["second"].views
    first = BLOCKS["first"].views.source.read_text()
    committed = views.source.read_text()
    assert committed == behavioural.source_text(views)
    assert "module relaxed_ota_va(" in committed and "relaxed_ota_va" not in first
    assert committed.splitlines()[-60:] == first.splitlines()[-60:]
    behavioural.check_source(views)


def test_an_edited_second_model_fails(tmp_path):
    views = BLOCKS["second"].views
    copy = tmp_path / views.source.name
    for planted in (lambda text: text.replace("rout = 1 ", "rout = 2 "),
                    lambda text: text.replace("// relaxed_ota behavioural model\n", ""),
                    lambda text: text.replace("\n\n`include", "\nreal extra;\n\n`include", 1)):
        text = behavioural.source_text(views)
        assert planted(text) != text
        copy.write_text(planted(text))
        with pytest.raises(ModelError, match="model-source"):
            behavioural.check_source(views, copy)
    copy.unlink()
    with pytest.raises(ModelError, match="cannot read the model"):
        behavioural.check_source(views, copy)


def test_the_first_model_is_kept_by_hand_and_a_bad_template_fails(tmp_path, capsys):
    with pytest.raises(ModelError, match="kept by hand"):
        behavioural.source_text(BLOCKS["first"].views)
    assert behavioural.source_main([]) == 2
    second = BLOCKS["second"].views
    template = tmp_path / "template.va"
    text = BLOCKS["first"].views.source.read_text()
    for planted, says in ((text.replace("module integrator_ota_va(", "module other_va("), "no single"),
                          (text + "// integrator_ota\n", "outside its title")):
        template.write_text(planted)
        with pytest.raises(ModelError, match=says):
            behavioural.source_text(second, template)
    print(capsys.readouterr().err)


# Parameters and hand checks

def test_parameters_reproduce_gain_crossing_and_phase_margin(tmp_path, block):
    _, corners, values = fixture_run(tmp_path, block)
    figures, _, parameters = typical_parameters(values, corners, block)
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


@pytest.mark.parametrize("low, high, holds", ((0.5369, 0.16, True), (0.5371, 0.16, False), (0.07, 0.9629, True),
                                               (0.07, 0.9631, False)))
def test_an_output_range_without_vcm_fails(low, high, holds):
    """vcm at 0.537 V and vdd at 1.5 V: each end just inside and just past vcm. The relaxed block's
    typical range read 1.257 V at the bottom with the first block's criterion, which this refuses."""
    pins = {"vcm_v": 0.537, "headroom_low_v": low, "headroom_high_v": high}
    if holds:
        behavioural.check_range(pins, spice.TYPICAL)
    else:
        with pytest.raises(ModelError, match="does not hold vcm"):
            behavioural.check_range(pins, spice.TYPICAL)


def test_card_names_the_run_and_holds_every_parameter(tmp_path, block):
    run, corners, values = fixture_run(tmp_path, block)
    figures, pins, parameters = typical_parameters(values, corners, block)
    views = block.views
    text = behavioural.card_text(run, corners["typical"], ["typical"], figures, pins, parameters, views)
    print(text)
    cell = views.cell
    model = f"{cell}_{run.digest}_typical"
    assert f".model {model} {cell}_va" in text
    assert f"n{cell} vinp vinn vout vcm ibias vdd vss {model}" in text
    assert f".subckt {cell} " in text and f"model-cards{views.option} " in text
    assert f"{views.benches.relative_to(ROOT)}/model_pins.sp" in text
    assert run.name in text and f"verdict {run.verdict}" in text
    for key in parameters:
        assert f"+ {key}=" in text


@pytest.fixture
def compiled(tmp_path, block):
    return behavioural.compile_model(out=tmp_path / "model" / block.views.osdi.name, log=print, views=block.views)


def test_hand_checks_on_the_model(tmp_path, block, compiled):
    """The model's own crossing against gain times its dominant pole, its slew rates against their
    parameters (in the slew testbench the limited current charges the integrating node at exactly
    the parameter's rate, and the output follows it), and the SC step against the charge the bench
    moves, the sampled step times the ratio of the two capacitors."""
    views = block.views
    run, corners, values = fixture_run(tmp_path, block)
    figures, pins, parameters = typical_parameters(values, corners, block)
    card = tmp_path / "typical.lib"
    card.write_text(behavioural.card_text(run, corners["typical"], ["typical"], figures, pins, parameters, views))
    jobs = [(behavioural.model_deck(bench, card, compiled, spice.TYPICAL, block.bias_text, views), f"hand_{bench}",
             names)
            for bench, names in (("ac", ["gain_db", "ugbw_mhz"]), ("slew", ["sr_rise_vus", "sr_fall_vus"]),
                                 ("offset", ["vos_mv"]), ("sc_step", behavioural.STEP_FIGURES))]
    ac, slew, offset, step = spice.run_many(jobs, 2)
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

    # The bench samples its step on csample and moves it into csample / ki
    bench = (views.benches / "sc_step.sp").read_text()
    sampled = float(re.search(r"^\.param step = (\S+)$", bench, re.M)[1])
    ratio = float(re.search(r"^\.param cintegrate = \{csample / (\S+)\}$", bench, re.M)[1])
    print(f"SC step {step.figures['out_step_mv']:.3f} mV on the model, {ratio} x {sampled * 1e3:g} mV = "
          f"{ratio * sampled * 1e3:.3f} mV by hand")
    assert step.figures["out_step_mv"] == pytest.approx(ratio * sampled * 1e3, rel=0.02)
