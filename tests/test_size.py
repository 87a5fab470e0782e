"""Sizer tests"""

import math
import subprocess
from dataclasses import replace

import numpy as np
import pytest

from ansatz_sizer import ROOT, lut, prediction, size, spice, verify
from ansatz_sizer.prediction import (MISMATCH_VTH, SATURATED, Circuit, PredictionError, common_window, input_window,
                                     predict)
from ansatz_sizer.requirement import RequirementError, load_requirement
from ansatz_sizer.sizing import load
from ansatz_sizer.spice import TYPICAL, Corner

REQUIREMENT = ROOT / "requirements" / "first_integrator.toml"
SECOND = ROOT / "requirements" / "second_integrator.toml"
LIMITS = {"gain": 60.0, "gain_at_step_low": 60.0, "gain_at_step_high": 60.0, "unity_gain_bandwidth": 20.0, "phase_margin": 55.0, "slew_rise": 8.0, "slew_fall": 8.0,
          "supply_current": 150.0, "input_offset": 8.0}


@pytest.fixture(autouse=True)
def runs_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS", tmp_path / "runs")


@pytest.fixture(scope="module")
def requirement():
    return load_requirement(REQUIREMENT)


@pytest.fixture(scope="module")
def goals(requirement):
    return size.targets(size.limits(), requirement)


def figures_at(goals, **changes):
    """Figures of one candidate at two corners, every row exactly on its goal unless changed."""
    values = {name: goals[row] for row, (name, _) in size.ROWS.items()}
    values["sr_fall_vus"] = goals["slew_fall"]
    values["headroom_v"] = values["headroom_low_v"] = values["headroom_high_v"] = 0.0
    values.update(changes)
    return {name: np.array([[value], [value]], dtype=float) for name, value in values.items()}


def test_goals_follow_the_margins(goals):
    print(f"goals: {goals}")
    assert goals["gain"] == pytest.approx(60 + 20 * math.log10(1.1))
    assert goals["gain_at_step_low"] == goals["gain"]
    assert goals["unity_gain_bandwidth"] == pytest.approx(22.0)
    assert goals["phase_margin"] == pytest.approx(60.0)
    assert goals["slew_rise"] == pytest.approx(8.8)
    assert goals["supply_current"] == pytest.approx(135.0)
    assert goals["input_offset"] == pytest.approx(8 / 1.3)


def test_candidate_on_every_goal_passes(goals):
    assert size.meets(size.shortfall(figures_at(goals), goals, LIMITS))[0]


@pytest.mark.parametrize("row, name", [("gain_at_step_low", "headroom_low_v"), ("gain_at_step_high", "headroom_high_v")])
def test_headroom_at_a_step_belongs_to_its_row(goals, row, name):
    misses = size.shortfall(figures_at(goals, **{name: -1e-4}), goals, LIMITS)
    print(f"{name} just below zero: shortfalls {({key: round(float(value[0]), 4) for key, value in misses.items()})}")
    assert misses[row][0] > 0
    assert all(misses[other][0] == 0 for other in misses if other != row)


@pytest.mark.parametrize("row", list(size.ROWS) + ["headroom"])
def test_candidate_just_past_each_goal_fails(goals, row):
    if row == "headroom":
        name, step = "headroom_v", -1e-4
    else:
        name, sense = size.ROWS[row]
        step = -1e-3 if sense == "min" else 1e-3
        step *= abs(goals[row])
    value = (goals[row] if row != "headroom" else 0.0) + step
    misses = size.shortfall(figures_at(goals, **{name: value}), goals, LIMITS)
    print(f"{row}: {value:.6g} gives shortfall {misses[row][0]:.3g}")
    assert not size.meets(misses)[0]
    assert misses[row][0] > 0


def test_worst_corner_is_read_in_both_orders(goals):
    for first, second in ((58.0, 62.0), (62.0, 58.0)):
        figures = figures_at(goals)
        figures["pm_deg"] = np.array([[first], [second]])
        figures["idd_ua"] = np.array([[140.0 - first], [140.0 - second]])
        assert size.worst(figures, "phase_margin")[0] == 58.0
        assert size.worst(figures, "supply_current")[0] == 82.0


def test_missing_crossing_counts_as_a_miss(goals):
    misses = size.shortfall(figures_at(goals, ugbw_mhz=np.nan), goals, LIMITS)
    assert misses["unity_gain_bandwidth"][0] > 0


def test_least_current_candidate_is_chosen_in_both_orders():
    for supplies in ((120.0, 110.0, 130.0), (110.0, 120.0, 130.0)):
        supply = np.array(supplies)
        passed = np.array([True, True, False])
        order = [index for index in np.lexsort((np.arange(3), supply)) if passed[index]]
        print(f"supplies {supplies}: order {order}")
        assert supply[order[0]] == 110.0


def test_worst_corners_in_both_orders(goals):
    corners = [Corner("a", "tt", 1.5, 27), Corner("b", "ss", 1.35, 125), Corner("c", "ff", 1.65, -40)]
    for values in ((56.0, 58.0, 62.0), (62.0, 58.0, 56.0)):
        figures = figures_at(goals)
        figures = {name: np.repeat(array[:1], 3, axis=0) for name, array in figures.items()}
        figures["pm_deg"] = np.array(values)[:, None]
        names = size.worst_corners(figures, goals, LIMITS, corners)
        print(f"phase margins {values}: least margin at {names}")
        assert names[0] == corners[values.index(56.0)].name


def test_offset_prediction_against_a_hand_calculation(requirement):
    tables = lut.load_tables([TYPICAL])
    sizing = load(size.SIZING)
    design = size.design_from_sizing(sizing)
    _, circuits = predict(tables, [TYPICAL], design, requirement, size.levels_of(sizing, [TYPICAL]), exact=False)
    circuit = circuits[0]
    systematic, sigma = circuit.offset()
    pair_area = design["nf1"][0] * 2.0 * design["l1"][0]
    mirror_area = design["nf3"][0] * 1.0 * design["l3"][0]
    gm_ratio = circuit.op["M3"]["gm"][0] / circuit.op["M1"]["gm"][0]
    hand = math.hypot(math.sqrt(2) * 10.89e-3 / math.sqrt(pair_area),
                      math.sqrt(2) * 5.456e-3 / math.sqrt(mirror_area) * gm_ratio)
    print(f"offset sigma: predicted {sigma[0] * 1e3:.4f} mV, hand {hand * 1e3:.4f} mV, "
          f"systematic {systematic[0] * 1e3:.4f} mV")
    assert MISMATCH_VTH == {"pfet": 10.89e-3, "nfet": 5.456e-3}
    assert sigma[0] == pytest.approx(hand, rel=1e-6)


def test_input_window_edges_against_direct_solves(requirement):
    tables = lut.load_tables([TYPICAL])
    table = tables[lut.corner_key(TYPICAL.process, TYPICAL.temp)]
    sizing = load(size.SIZING)
    design = size.design_from_sizing(sizing)
    level = sizing.level(TYPICAL.name)
    low, high, below, above = input_window(table, TYPICAL.vdd, design, requirement, level)
    vcm = Circuit(table, TYPICAL.vdd, design, requirement, level).nodes["vcm"][0]

    def margins(level):
        found = {}
        for offset in (-requirement.step, 0.0, requirement.step):
            circuit = Circuit(table, TYPICAL.vdd, design, requirement, sizing.level(TYPICAL.name),
                              level - vcm + offset)
            for name in SATURATED:
                op = circuit.op[name]
                found[name] = min(found.get(name, np.inf), float(op["vds"][0] - op["vdsat"][0]) - requirement.headroom)
        return found
    print(f"typical: vcm {vcm:.3f} V, window {low:.3f} V ({below} below) to {high:.3f} V ({above} above)")
    assert low < vcm < high
    assert min(margins(low).values()) >= 0 and min(margins(high).values()) >= 0
    outside_low, outside_high = margins(low - 0.005), margins(high + 0.005)
    assert outside_low[below] < 0 and outside_high[above] < 0


def test_common_window_in_both_orders():
    for windows in ([(0.2, 0.5), (0.3, 0.6)], [(0.3, 0.6), (0.2, 0.5)]):
        assert common_window(windows) == (0.3, 0.5)
    assert common_window([(0.2, 0.3), (0.4, 0.6)]) == (0.4, 0.3)
    for windows in ([(math.nan, math.nan), (0.3, 0.6)], [(0.3, 0.6), (math.nan, math.nan)]):
        assert all(math.isnan(value) for value in common_window(windows))


def test_kit_mismatch_coefficients_match_the_kit():
    text = (spice.kit_library().parent / "continuous" / "models_global.spice").read_text()
    for kind, value in MISMATCH_VTH.items():
        model = lut.KINDS[kind].replace("sky130_fd_pr__", "")
        found = [float(number) for number in
                 __import__("re").findall(rf"sw_mm_vth0_sky130_fd_pr__{model}\s*=\s*(\S+)", text)]
        print(f"{kind}: kit {found}, sizer {value}")
        assert found and found[0] == pytest.approx(value)


def test_requirement_errors(tmp_path):
    with pytest.raises(RequirementError, match="not found"):
        load_requirement(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[margins\ngain = ")
    with pytest.raises(RequirementError, match="not a readable TOML"):
        load_requirement(garbled)
    text = REQUIREMENT.read_text()
    for old, new, message in (("gain = 0.1\n", "gain = -0.1\n", "must not be negative"),
                              ("gain = 0.1\n", "gain = \"ten\"\n", "not a number"),
                              ('kit = "sky130"', 'kit = "nokit"', "not supported"),
                              ("supply_current = 0.1\n", "supply_current = 1.0\n", "leaves no current")):
        broken = tmp_path / "broken.toml"
        assert text.count(old) == 1
        broken.write_text(text.replace(old, new))
        with pytest.raises(RequirementError, match=message):
            load_requirement(broken)


def test_limits_without_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 60\n')
    with pytest.raises(size.SizerError, match="no binding row"):
        size.limits(path, path)


@pytest.mark.parametrize("cell", ["integrator_ota", "relaxed_ota"])
def test_sizer_rewrites_the_committed_files(cell):
    # make run has sized from both committed requirements; the files must be as committed
    result = subprocess.run(["git", "diff", "--exit-code", "HEAD", "--", f"designs/{cell}/sizing.toml",
                             f"designs/{cell}/prediction.md"], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-2000:] or "sizing and prediction report as committed")
    assert result.returncode == 0, "the sizer wrote a sizing that differs from the committed one"


def least_phase_margin_corner(requirement):
    sizing = load(size.SIZING)
    corners = spice.corners_from_limits()
    figures, _ = predict(lut.load_tables(corners), corners, size.design_from_sizing(sizing), requirement,
                         size.levels_of(sizing, corners), exact=True, mim=False)
    return corners[int(np.argmin(figures["pm_deg"][:, 0]))]


@pytest.mark.parametrize("where", ["typical", "least phase margin"])
def test_prediction_against_the_schematic(tmp_path, requirement, where):
    corner = TYPICAL if where == "typical" else least_phase_margin_corner(requirement)
    print(f"prediction test at {corner.name}")
    assert verify.check_prediction(work=tmp_path, corner=corner)


def test_prediction_of_the_second_cell_against_the_schematic(tmp_path):
    sizing = ROOT / "designs" / "relaxed_ota" / "sizing.toml"
    print(f"prediction test of {sizing.relative_to(ROOT)} at {TYPICAL.name}")
    assert verify.check_prediction(sizing, SECOND, work=tmp_path, corner=TYPICAL)


# Margins before rows

def two_candidates(goals, first, second):
    """Figures of two candidates at two corners, each on every goal unless changed, and their worst values."""
    columns = [figures_at(goals, **first), figures_at(goals, **second)]
    figures = {name: np.concatenate([column[name] for column in columns], axis=1) for name in columns[0]}
    found = size.extremes(figures, size.targets(LIMITS, load_requirement(REQUIREMENT)))
    return figures, found


def pick(requirement, goals, first, second):
    figures, found = two_candidates(goals, first, second)
    supply = figures["idd_ua"][0]
    chosen = size.choose(found, supply, LIMITS, requirement,
                         lambda index: {name: values[:, [index]] for name, values in figures.items()})
    assert chosen is not None
    index, _, _, unmet, plan = chosen
    print(f"chose candidate {index}: margins spent {plan.spent}, rows given up {plan.relaxed}, unmet {unmet}")
    return index, unmet, plan


@pytest.mark.parametrize("order", ["no_margin_first", "no_margin_second"])
def test_margins_are_spent_before_a_binding_row_is_given_up(requirement, goals, order):
    # One candidate meets every binding row with no margin left, the other keeps every margin but
    # misses the offset limit; the first must win, whichever comes first
    no_margin = {"pm_deg": 56.5, "vos_mv": 7.9, "idd_ua": 149.0}
    offset_miss = {"pm_deg": 62.0, "vos_mv": 9.0, "idd_ua": 120.0}
    pair = (no_margin, offset_miss) if order == "no_margin_first" else (offset_miss, no_margin)
    index, unmet, plan = pick(requirement, goals, *pair)
    assert pair[index] is no_margin
    assert plan.relaxed == ()
    assert plan.spent == ("supply_current", "input_offset", "phase_margin_deg")
    assert unmet == []


@pytest.mark.parametrize("order", ["cheaper_first", "cheaper_second"])
def test_the_fewest_margins_are_spent(requirement, goals, order):
    # Both meet every binding row once the supply margin is spent; the one that needs the phase margin
    # too must lose, even though it draws less current. The screen asks for a degree over the goal.
    supply_only = {"idd_ua": 140.0, "pm_deg": 61.5}
    phase_too = {"idd_ua": 130.0, "pm_deg": 57.0}
    pair = (supply_only, phase_too) if order == "cheaper_second" else (phase_too, supply_only)
    index, _, plan = pick(requirement, goals, *pair)
    assert pair[index] is supply_only
    assert plan.spent == ("supply_current",) and plan.relaxed == ()


@pytest.mark.parametrize("order", ["step_miss_first", "step_miss_second"])
def test_project_rows_go_before_offset(requirement, goals, order):
    # Neither meets everything even with every margin spent; the one that misses only the project's
    # step row must win over the one that misses the offset limit
    step_miss = {"gain_low_db": 55.0, "pm_deg": 61.5}
    offset_miss = {"vos_mv": 9.0, "pm_deg": 61.5}
    pair = (step_miss, offset_miss) if order == "step_miss_first" else (offset_miss, step_miss)
    index, unmet, plan = pick(requirement, goals, *pair)
    assert pair[index] is step_miss
    assert plan.relaxed == ("gain_at_step_low",)
    assert "input_offset" not in unmet


@pytest.mark.parametrize("order", ["part_first", "part_second"])
@pytest.mark.parametrize("steps", [1, 2])
def test_a_margin_is_spent_in_steps(requirement, goals, order, steps):
    # One candidate meets the offset goal with half its margin left, the other, cheaper, only with the
    # whole margin spent. In one step the cheaper wins; in two the half step is tried first and the other wins.
    half_left = {"vos_mv": 6.9, "pm_deg": 61.5, "idd_ua": 149.0}
    none_left = {"vos_mv": 7.9, "pm_deg": 61.5, "idd_ua": 120.0}
    pair = (half_left, none_left) if order == "part_first" else (none_left, half_left)
    index, unmet, plan = pick(replace(requirement, steps=steps), goals, *pair)
    assert unmet == [] and plan.relaxed == ()
    assert plan.spent == ("supply_current", "input_offset")
    if steps == 1:
        assert pair[index] is none_left
        assert plan.left == {}
    else:
        assert pair[index] is half_left
        assert plan.left == {"supply_current": 0.0, "input_offset": 0.5}
        assert "input_offset (0.3 to 0.15)" in size.plan_text(plan, requirement)[0]


def test_steps_list_every_part_of_each_margin_in_order(requirement):
    tried = [keys for relaxed, keys in size.attempts(replace(requirement, steps=2)) if relaxed == ()]
    assert tried[:4] == [(), (("supply_current", 0.5),), (("supply_current", 0.0),),
                         (("supply_current", 0.0), ("input_offset", 0.5))]
    assert len(tried) == 1 + 2 * len(requirement.spend)
    assert [keys for relaxed, keys in size.attempts(requirement) if relaxed == ()][:3] == [
        (), ("supply_current",), ("supply_current", "input_offset")]


@pytest.mark.parametrize("steps", ["0", "11", "true", "2.5", '"2"'])
def test_steps_outside_one_to_ten_are_refused(tmp_path, steps):
    text = REQUIREMENT.read_text()
    path = tmp_path / "requirement.toml"
    path.write_text(text.replace("[search]\n", f"[search]\nsteps = {steps}\n"))
    assert f"steps = {steps}" in path.read_text()
    with pytest.raises(RequirementError, match="steps must be a whole number"):
        load_requirement(path)


def test_spend_list_with_an_unknown_margin_is_refused(tmp_path):
    text = REQUIREMENT.read_text()
    assert 'spend = ["supply_current",' in text
    path = tmp_path / "requirement.toml"
    path.write_text(text.replace('spend = ["supply_current",', 'spend = ["supply",'))
    with pytest.raises(RequirementError, match="spend must list distinct margins"):
        load_requirement(path)


# Reference rounds and MIM corners

@pytest.mark.parametrize("margins", [(-0.015, -0.010, -0.030), (-0.030, -0.010, -0.015)])
def test_the_round_with_the_most_window_margin_is_kept(margins):
    rounds = [(margin, number, f"round {number}") for number, margin in enumerate(margins, 1)]
    kept = size.best_round(rounds)
    print(f"rounds {rounds} keep {kept}")
    assert kept[0] == -0.010 and kept[1] == 2


def test_the_later_round_wins_a_tie():
    assert size.best_round([(0.0, 1, "first"), (0.0, 2, "second")])[2] == "second"
    with pytest.raises(size.SizerError):
        size.best_round([])


def test_mim_corners_against_the_kit_simulation():
    # The crossing study read the 20 um Miller unit from ngspice with the combined library:
    # 812.0 fF at nom, 914.0 fF high and 715.9 fF low
    corners = prediction.mim_corners()
    high, low = prediction.mim_scale(20.0, corners, "high"), prediction.mim_scale(20.0, corners, "low")
    print(f"20 um MIM: high {high:.5f}, low {low:.5f} of nom; ngspice {914.0 / 812.0:.5f}, {715.9 / 812.0:.5f}")
    assert high == pytest.approx(914.0 / 812.0, rel=1e-3)
    assert low == pytest.approx(715.9 / 812.0, rel=1e-3)


@pytest.mark.parametrize("text", [None, "* no MIM parameters here\n",
                                  ".param sw_cap_mim_ca = 2e-15\n.param sw_cap_mim_dw = 1.5e-07\n"])
def test_missing_or_garbled_mim_corner_file_fails(tmp_path, monkeypatch, text):
    path = tmp_path / "parameters_cap_high.spice"
    if text is not None:
        path.write_text(text)
    monkeypatch.setitem(prediction.MIM_FILES, "high", path)
    with pytest.raises(PredictionError, match="MIM corner file|no sw_cap_mim_ca"):
        prediction.mim_corners()


def test_mim_corners_lower_the_bandwidth_and_the_phase_margin(requirement):
    # The high MIM must take the unity-gain frequency down and the low MIM the phase margin, so a
    # swap of the two corners shows as a rise
    tables = lut.load_tables([TYPICAL])
    sizing = load(size.SIZING)
    design = size.design_from_sizing(sizing)
    levels = size.levels_of(sizing, [TYPICAL])
    nominal, _ = predict(tables, [TYPICAL], design, requirement, levels, exact=True, mim=False)
    spread, _ = predict(tables, [TYPICAL], design, requirement, levels, exact=True, mim=True)
    print(f"typical: UGBW {nominal['ugbw_mhz'][0, 0]:.2f} to {spread['ugbw_mhz'][0, 0]:.2f} MHz, "
          f"PM {nominal['pm_deg'][0, 0]:.2f} to {spread['pm_deg'][0, 0]:.2f} deg")
    assert spread["ugbw_mhz"][0, 0] < 0.95 * nominal["ugbw_mhz"][0, 0]
    assert spread["pm_deg"][0, 0] < nominal["pm_deg"][0, 0] - 1.0
    assert spread["gain_db"][0, 0] == nominal["gain_db"][0, 0]
