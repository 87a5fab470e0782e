"""Verification tests"""

import re
import tomllib

import numpy as np
import pytest

from ansatz_sizer import ROOT, netlist, offset_factor, size, spice, verify
from ansatz_sizer.sizing import load
from ansatz_sizer.requirement import factors_path, load_requirement
from ansatz_sizer.spice import TYPICAL, Corner, run, run_many

REQUIREMENT = ROOT / "requirements" / "first_integrator.toml"


@pytest.fixture(autouse=True)
def runs_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS", tmp_path / "runs")


def report_table(text):
    """Corner rows of the report's table of every corner, as dictionaries."""
    section = text.split("## Every corner", 1)[1].split("\n## ", 1)[0]
    lines = [line for line in section.splitlines() if line.startswith("|")]
    heads = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows.append(dict(zip(heads, cells)))
    return rows


@pytest.mark.parametrize("cell", ["integrator_ota", "relaxed_ota"])
def test_floor_row_follows_from_the_committed_report(cell):
    text = (ROOT / "designs" / cell / "verification.md").read_text()
    rows = report_table(text)
    assert len(rows) == 21, "the committed report must hold all 21 corners"
    least_supply = min(float(row["IDD uA"]) for row in rows)
    least_tail = min(float(row["Tail uA"]) for row in rows)
    expected = least_supply - least_tail / 2
    stated = float(re.search(r"so the floor is ([0-9.]+) uA", text)[1])
    specs = tomllib.loads(size.signoff_files(cell)[1].read_text())["spec"]
    floor = [row for row in specs if row["name"] == verify.FLOOR_ROW]
    print(f"least supply {least_supply} uA, least tail {least_tail} uA, floor {expected:.2f} uA, "
          f"report {stated}, configuration {floor}")
    assert len(floor) == 1 and floor[0]["figure"] == "supply.idd_ua"
    assert stated == pytest.approx(expected, abs=0.06)
    assert floor[0]["min"] == pytest.approx(stated, abs=1e-9)


def test_floor_row_goes_before_the_views_or_at_the_end_and_replaces_an_older_one(tmp_path):
    views = "# Hand-over views\n[[rebuilt]]\ncommitted = \"a\"\nbuilt = \"b\"\n"
    for start in ("[[spec]]\nname = \"gain\"\n\n" + views, "[[spec]]\nname = \"gain\"\n"):
        config = tmp_path / "cell.toml"
        config.write_text(start)
        verify.write_floor(40.62, config, "relaxed_ota")
        verify.write_floor(41.0, config, "relaxed_ota")
        text = config.read_text()
        print(text)
        rows = tomllib.loads(text)["spec"]
        assert [row.get("min") for row in rows if row["name"] == verify.FLOOR_ROW] == [41.0]
        assert text.count(verify.floor_begin("relaxed_ota")) == 1
        if views in start:
            assert text.index(verify.FLOOR_END) < text.index("# Hand-over views")
        else:
            assert text.rstrip().endswith(verify.FLOOR_END)


def test_supply_floor_picks_the_least_in_both_orders():
    for supplies, tails in (((100.0, 90.0), (20.0, 30.0)), ((90.0, 100.0), (30.0, 20.0))):
        measured = {f"c{index}": {"supply.idd_ua": supply, f"supply.{verify.TAIL_FIGURE}": tail}
                    for index, (supply, tail) in enumerate(zip(supplies, tails))}
        floor, least_supply, least_tail = verify.supply_floor(measured)
        assert (least_supply, least_tail, floor) == (90.0, 20.0, 80.0)


def test_judge_picks_the_worst_corner_in_both_orders():
    corners = [Corner("a", "tt", 1.5, 27), Corner("b", "ss", 1.35, 125)]
    limits = {"gain": 60.0, "gain_at_step_low": 60.0, "gain_at_step_high": 60.0, "unity_gain_bandwidth": 20.0,
              "phase_margin": 55.0, "slew_rise": 8.0, "slew_fall": 8.0, "supply_current": 150.0, "input_offset": 8.0}
    for first, second in ((61.0, 59.5), (59.5, 61.0)):
        base = {"ac.gain_db": 70.0, "swing.gain_low_db": 70.0, "swing.gain_high_db": 70.0, "ac.ugbw_mhz": 25.0, "loop.pm_deg": 60.0, "slew.sr_rise_vus": 10.0,
                "slew.sr_fall_vus": 10.0, "supply.idd_ua": 120.0, "offset.vos_mv": 5.0}
        measured = {"a": dict(base, **{"ac.gain_db": first, "supply.idd_ua": 150.0 + first - 61.0}),
                    "b": dict(base, **{"ac.gain_db": second, "supply.idd_ua": 150.0 + second - 61.0})}
        verdicts = verify.judge(measured, limits, corners)
        assert verdicts["gain"]["value"] == 59.5 and not verdicts["gain"]["met"]
        assert verdicts["supply_current"]["value"] == 150.0 and verdicts["supply_current"]["met"]


def test_limits_just_past_fail_and_on_the_limit_pass():
    corners = [Corner("a", "tt", 1.5, 27)]
    limits = {"gain": 60.0, "gain_at_step_low": 60.0, "gain_at_step_high": 60.0, "unity_gain_bandwidth": 20.0,
              "phase_margin": 55.0, "slew_rise": 8.0, "slew_fall": 8.0, "supply_current": 150.0, "input_offset": 8.0}
    base = {"ac.gain_db": 60.0, "swing.gain_low_db": 60.0, "swing.gain_high_db": 60.0, "ac.ugbw_mhz": 20.0, "loop.pm_deg": 55.0, "slew.sr_rise_vus": 8.0,
            "slew.sr_fall_vus": 8.0, "supply.idd_ua": 150.0, "offset.vos_mv": 8.0}
    assert all(verdict["met"] for verdict in verify.judge({"a": base}, limits, corners).values())
    for row, (bench, figure, sense) in verify.ROWS.items():
        past = dict(base, **{f"{bench}.{figure}": base[f"{bench}.{figure}"] + (-1e-3 if sense == "min" else 1e-3)})
        verdicts = verify.judge({"a": past}, limits, corners)
        assert not verdicts[row]["met"], row


def test_raised_margins_cover_the_miss():
    margins = load_requirement(REQUIREMENT).margins
    verdicts = {
        "phase_margin": {"met": False, "value": 53.0, "limit": 55.0},
        "input_offset": {"met": False, "value": 9.0, "limit": 8.0},
        "gain": {"met": True, "value": 62.0, "limit": 60.0},
    }
    raised = verify.raised_margins(margins, verdicts)
    print(f"margins {margins} raised to {raised}")
    assert raised["phase_margin_deg"] == pytest.approx(margins["phase_margin_deg"] + 3.0)
    assert raised["input_offset"] > margins["input_offset"] + 0.1
    assert raised["gain"] == margins["gain"]


def test_rows_the_sizer_gave_up_keep_their_margin():
    margins = load_requirement(REQUIREMENT).margins
    verdicts = {"input_offset": {"met": False, "value": 16.0, "limit": 8.0},
                "gain_at_step_low": {"met": False, "value": 59.0, "limit": 60.0}}
    assert verify.raised_margins(margins, verdicts, ("input_offset", "gain_at_step_low")) == margins
    assert verify.raised_margins(margins, verdicts, ("input_offset",))["gain"] > margins["gain"]


def test_offset_statistics_against_a_hand_calculation():
    values = [1.0, 2.0, 3.0, 4.0]
    sigma = np.std(values, ddof=1)
    figures = verify.statistics(values)
    assert figures["mean_mv"] == 2.5
    assert figures["vos_mv"] == pytest.approx(2.5 + 3 * sigma)
    assert verify.statistics([-value for value in values])["vos_mv"] == pytest.approx(2.5 + 3 * sigma)


def test_pending_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("integrator_ota:spec:gain   reason\nsizer:prediction  reason\n")
    assert verify.pending_rows(path) == {"gain"}
    with pytest.raises(FileNotFoundError):
        verify.pending_rows(tmp_path / "missing")


def test_missing_bench_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[bench]]\nname = "ac"\ndeck = "benches/ac.sp"\n')
    with pytest.raises(verify.VerifyError, match="no deck bench named swing"):
        verify.benches(path)


# Benches of the second cell, the first cell's decks with the cell's name

# Decks of the Verilog-A model's check, which sign-off does not run
MODEL_DECKS = ("model_pins.sp", "model_range.sp", "sc_step.sp")


def relaxed_decks():
    return sorted(path for path in (ROOT / "benches" / "relaxed_ota").glob("*.sp") if path.name not in MODEL_DECKS)


@pytest.mark.parametrize("name", ["ac", "loop", "slew", "supply", "offset", "noise", "psrr", "swing", "model_pins"])
def test_the_second_cells_deck_is_the_first_cells(name):
    first = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    second = (ROOT / "benches" / "relaxed_ota" / f"{name}.sp").read_text().splitlines()
    print(f"{name}: {second[0]}")
    assert second[0] == first[0].replace("* integrator OTA", "* relaxed OTA", 1) != first[0]
    assert second[1:] == [line.replace("integrator_ota", "relaxed_ota") for line in first[1:]]


def test_the_second_cells_benches_are_its_own():
    benches = verify.benches(size.signoff_files("relaxed_ota")[1])
    print(sorted(benches))
    assert set(benches.values()) == set(relaxed_decks())
    deck = verify.bench_deck(benches["supply"], TYPICAL, ROOT / "build" / "nokit", cell="relaxed_ota")
    assert "xdut vcm vout vout vcm ibias vdd 0 relaxed_ota" in deck and "integrator_ota" not in deck


def test_a_deck_of_the_other_cell_fails(tmp_path):
    with pytest.raises(verify.VerifyError, match="expected one '.include \\$ROOT/build/relaxed_ota/bias.spice'"):
        verify.bench_deck(ROOT / "benches" / "supply.sp", TYPICAL, tmp_path, cell="relaxed_ota")


# The 120 copies here draw on seeds 1 to 20, apart from the factor's own 1001 to 1020. The sigma of
# 120 copies scatters by about 6.5%, so 15% is over two of its sigmas.
@pytest.mark.parametrize("corner_name", ["typical", "fs_cold_low"])
def test_mismatch_sigma_against_the_prediction(tmp_path, corner_name):
    corner = next(corner for corner in spice.corners_from_limits() if corner.name == corner_name)
    built = tmp_path / "netlist"
    netlist.write(size.SIZING, out_dir=built)
    figures = {}
    for result in run_many(offset_factor.jobs(corner, built, offset_factor.SAMPLES, first_seed=1), parallel=4):
        figures.update(result.figures)
    samples = [figures[f"vos{index}_mv"] for index in range(1, offset_factor.SAMPLES + 1)]
    measured = verify.statistics(samples)["sigma_mv"]
    predicted = verify.predicted_offset_sigma(size.SIZING, load_requirement(REQUIREMENT), corner)
    print(f"offset sigma at {corner_name}: {len(samples)} copies {measured:.3f} mV, predicted {predicted:.3f} mV")
    assert len(set(samples)) == len(samples), "every copy must draw its own mismatch"
    assert predicted == pytest.approx(measured, rel=0.15)


@pytest.mark.parametrize("cell", ["integrator_ota", "relaxed_ota"])
def test_the_offset_factors_belong_to_the_committed_sizing(cell):
    _, recorded, _ = offset_factor.read(factors_path(cell))
    committed = offset_factor.sizing_key(load(ROOT / "designs" / cell / "sizing.toml"))
    print(f"factors measured on {recorded}, committed sizing {committed}")
    assert recorded == committed, "the sizing changed: run 'ansatz-sizer offset-factor' again"


def test_raised_margins_touch_only_the_margins_table(tmp_path):
    path = tmp_path / "requirement.toml"
    path.write_text("[margins]\ngain = 0.1\nslew = 0.1\n\n[modulator.reference]\ngain = 10000\n")
    verify.write_margins(path, {"gain": 0.15})
    text = path.read_text()
    print(text)
    assert text == "[margins]\ngain = 0.15\nslew = 0.1\n\n[modulator.reference]\ngain = 10000\n"


@pytest.mark.parametrize("text", ["[modulator.reference]\ngain = 10000\n", "[margins]\nslew = 0.1\n"])
def test_raised_margins_without_their_line_fail(tmp_path, text):
    path = tmp_path / "requirement.toml"
    path.write_text(text)
    with pytest.raises(verify.VerifyError):
        verify.write_margins(path, {"gain": 0.15})
