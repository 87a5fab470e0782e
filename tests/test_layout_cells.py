"""Layout of both blocks"""

import importlib
import re
from pathlib import Path

import pytest

from ansatz_sizer import ROOT, guard_ring, layout
from ansatz_sizer.sizing import load
from ansatz_sizer.layout import LayoutError, clashes
from ansatz_sizer.topology import MIM, PORTS

SCRIPT = importlib.import_module("ansatz_sizer.layout.script")

CASES = Path(__file__).parent / "cases" / "layout"
FIRST = ROOT / "designs" / "integrator_ota" / "sizing.toml"

# Take the relaxed block's committed sizing once it exists, and its provisional copy until then
RELAXED = ROOT / "designs" / "relaxed_ota" / "sizing.toml"
if not RELAXED.is_file():
    RELAXED = CASES / "relaxed_ota_provisional.toml"

SIZINGS = [pytest.param(FIRST, "integrator_ota", id="integrator_ota"),
           pytest.param(RELAXED, "relaxed_ota", id=f"relaxed_ota-{RELAXED.stem}")]
DRAW_CALL = re.compile(r"^\s*(sky130::(sky130_fd_pr__\w+))_draw \[dict merge \[\1_defaults\] \{([^}]*)\}\]$")
CELL_COMMANDS = re.compile(r"^\s*(?:begin_device|load|flatten|save|gds write|lef write) (\w+)", re.MULTILINE)
LEF_SIZE = re.compile(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;$", re.MULTILINE)


def device_calls(text, cell):
    """{device cell: (kit model, {parameter: value})} of every generator call, keyed without the block's prefix."""
    calls = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = DRAW_CALL.match(line)
        if not match:
            continue
        begin = re.match(rf"^\s*begin_device {cell}_(\w+)$", lines[index - 1])
        assert begin, f"generator call outside a device cell of {cell}: {line}"
        tokens = match.group(3).split()
        calls[begin.group(1)] = (match.group(2), dict(zip(tokens[::2], tokens[1::2])))
    return calls


def units(calls, name):
    name = name.lower()
    return [call for key, call in calls.items() if key == name or re.fullmatch(rf"{name}_\d+", key)]


@pytest.mark.parametrize("path, cell", SIZINGS)
def test_script_names_only_the_sizings_cell(path, cell):
    print(f"reading the layout script of {path.relative_to(ROOT)}")
    sizing = load(path)
    assert sizing.cell == cell
    text = layout.script(sizing)
    assert text.splitlines()[0].startswith(f"# {cell} layout")
    named = set(CELL_COMMANDS.findall(text))
    assert {cell, f"{cell}_draft"} <= named
    assert all(name in (cell, f"{cell}_draft") or name.startswith(f"{cell}_") for name in named), named
    other = ({"integrator_ota", "relaxed_ota"} - {cell}).pop()
    assert other not in text


@pytest.mark.parametrize("path, cell", SIZINGS)
def test_every_device_is_drawn_at_its_size(path, cell):
    sizing = load(path)
    calls = device_calls(layout.script(sizing), cell)
    for device in sizing.mosfets:
        drawn = units(calls, device.name)
        print(f"{cell} {device.name}: {len(drawn)} unit(s), {device.nf} fingers of {device.w} by {device.l} um")
        assert drawn, device.name
        assert {model for model, _ in drawn} == {device.model}, device.name
        assert {(float(unit["w"]), float(unit["l"])) for _, unit in drawn} == {(device.w, device.l)}, device.name
        assert sum(int(unit["nf"]) for _, unit in drawn) == device.nf, device.name
    for cap in sizing.capacitors:
        drawn = units(calls, cap.name)
        assert len(drawn) == 1, cap.name
        model, parameters = drawn[0]
        assert model == MIM, cap.name
        assert (float(parameters["w"]), float(parameters["l"])) == (cap.w, cap.l), cap.name
        assert int(parameters["nx"]) * int(parameters["ny"]) == cap.units, cap.name
    assert len(calls) == len(layout.plan(sizing).devices) + len(sizing.capacitors)


@pytest.mark.parametrize("path, cell", SIZINGS)
def test_plan_keeps_the_matched_pair_rings_and_aspect_ratio(path, cell):
    plan = layout.plan(load(path))
    ratio = plan.placement.aspect_ratio
    print(f"{cell}: planned aspect ratio {ratio:.2f}")
    assert ratio <= 2.0

    # Pair and mirror in ABBA order between dummies, the pair's units on one centroid
    for group, first, second in (("pair", "M1", "M2"), ("mirror", "M3", "M4")):
        rows = [row for name, row in plan.rows.items() if plan.row_groups.get(name) == group]
        for row in rows:
            assert row[0].dummy and row[-1].dummy and not any(device.dummy for device in row[1:-1]), group
        if group == "pair":
            for axis in ("x", "y"):
                centres = [sum(getattr(unit, axis) for unit in plan.groups[name]) / len(plan.groups[name])
                           for name in (first, second)]
                assert centres[0] == pytest.approx(centres[1], abs=0.01), axis

    # An n-tap ring on vdd round the tail and pair, a p-tap ring on vss round the mirror
    rings = {ring.kind: ring for ring in plan.rings}
    assert (rings["n"].net, rings["p"].net) == ("vdd", "vss")
    for kind, names in (("n", ("M1", "M2", "M5")), ("p", ("M3", "M4"))):
        ring = rings[kind]
        for device in (unit for name in names for unit in plan.groups[name]):
            assert ring.x0 < device.left and device.right < ring.x1, device.name
            assert ring.y0 < device.bottom and device.top < ring.y1, device.name


@pytest.mark.parametrize("path, cell", SIZINGS)
def test_magic_draws_the_cell_and_its_guard_rings_pass(tmp_path, capsys, path, cell):
    print(f"building {cell} with Magic from {path.relative_to(ROOT)}")
    paths = layout.build(path, tmp_path)
    assert [item.name for item in paths] == [f"{cell}.mag", f"{cell}.gds", f"{cell}.lef"]
    lef = (tmp_path / f"{cell}.lef").read_text()
    assert re.search(rf"^MACRO {cell}$", lef, re.MULTILINE)
    assert set(re.findall(r"^\s*PIN (\w+)$", lef, re.MULTILINE)) == set(PORTS)
    width, height = (float(value) for value in LEF_SIZE.search(lef).groups())
    print(f"{cell}: {width} by {height} um, aspect ratio {max(width, height) / min(width, height):.2f}")
    assert max(width, height) <= 2.0 * min(width, height)

    status = guard_ring.main(["--gds", str(tmp_path / f"{cell}.gds"), "--cell", cell])
    report = capsys.readouterr().out
    print(report)
    assert status == 0
    assert report.splitlines()[-1] == "guard rings: pass"
    for role in ("pfet pair", "pfet tail side", "nfet load"):
        assert re.search(rf"^device \d+: {role}, .*: in ring \d+ ", report, re.MULTILINE), role


# Placement variants

def relaxed_variant(tmp_path, **changes):
    """The relaxed copy with some sizes of its devices or capacitors changed, as NAME={key: value}."""
    text = (CASES / "relaxed_ota_provisional.toml").read_text()
    for name, sizes in changes.items():
        kind = "capacitor" if name.startswith("C") else "device"
        for key, value in sizes.items():
            text, count = re.subn(rf"(\[{kind}\.{name}\]\n(?:\w+ = \S+\n)*?{key} = )\S+", rf"\g<1>{value}", text)
            assert count == 1, (name, key)
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return load(path)


def test_first_variant_is_the_standing_floorplan():
    assert layout.VARIANTS[0] == layout.Variant(layout.placement.ONE_ROW_WIDTH, "apart", "own", 0, "east", 0.0, 0.0)
    assert len(set(layout.VARIANTS)) == len(layout.VARIANTS)
    for path in (FIRST, CASES / "relaxed_ota_provisional.toml", CASES / "sizing.toml"):
        assert layout.plan(load(path)).placement.variant == layout.VARIANTS[0], path.name


def test_a_later_variant_routes_where_the_first_clashes(tmp_path):
    print("planning the relaxed copy with a 12 um Miller capacitor")
    sizing = relaxed_variant(tmp_path, CC={"w": 12, "l": 12})
    with pytest.raises(LayoutError, match="no room"):
        layout.Routing(layout.Placement(sizing))
    routed = layout.plan(sizing)
    print(f"variant {routed.placement.variant}, aspect ratio {routed.placement.aspect_ratio:.2f}")
    assert routed.placement.variant != layout.VARIANTS[0]
    assert not clashes(routed.shapes)
    assert routed.placement.aspect_ratio <= 2.0


def test_a_later_variant_is_taken_when_the_first_is_too_long(tmp_path):
    print("planning the relaxed copy with 90 second-stage fingers at 0.5 um")
    sizing = relaxed_variant(tmp_path, M6={"l": 0.5, "nf": 90})
    first = layout.Routing(layout.Placement(sizing))
    assert first.placement.aspect_ratio > 2.0
    routed = layout.plan(sizing)
    print(f"aspect ratio {first.placement.aspect_ratio:.2f} first, {routed.placement.aspect_ratio:.2f} taken")
    assert routed.placement.aspect_ratio <= 2.0
    assert not clashes(routed.shapes)


def test_a_lower_reference_routes_under_a_short_second_stage(tmp_path):
    print("planning the relaxed copy with 25 second-stage fingers and 24 output fingers")
    sizing = relaxed_variant(tmp_path, M6={"nf": 25}, M7={"nf": 24})
    with pytest.raises(LayoutError, match="no room for a bdb column"):
        layout.Routing(layout.Placement(sizing))
    routed = layout.plan(sizing)
    print(f"variant {routed.placement.variant}")
    assert routed.placement.variant.reference_drop > 0
    assert not clashes(routed.shapes)

    # Every capacitor's metal3 keep-out clears the reference's columns
    for x, y0, y1, net in routed.columns:
        for keepout in routed.keepouts:
            if keepout.net != net and keepout.y0 < y1 and keepout.y1 > y0:
                reach = layout.COLUMN_WIDTH / 2 + layout.SPACING["m3"]
                assert x <= keepout.x0 - reach + 1e-9 or x >= keepout.x1 + reach - 1e-9, (net, x, y0, y1)


def test_aspect_limit_is_inclusive(tmp_path, monkeypatch):
    sizing = relaxed_variant(tmp_path, M6={"l": 0.5, "nf": 90})
    ratio = layout.Routing(layout.Placement(sizing)).placement.aspect_ratio
    monkeypatch.setattr(SCRIPT, "MOST_ASPECT_RATIO", ratio)
    assert layout.plan(sizing).placement.variant == layout.VARIANTS[0]
    monkeypatch.setattr(SCRIPT, "MOST_ASPECT_RATIO", ratio - 1e-6)
    assert layout.plan(sizing).placement.variant != layout.VARIANTS[0]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_least_aspect_ratio_is_taken_when_none_is_short_enough(monkeypatch, order):
    # Of the first 16 variants, five route the committed relaxed sizing, each at another aspect ratio
    sizing = load(RELAXED)
    variants = layout.VARIANTS[:16]
    ratios = {}
    for variant in variants:
        try:
            ratios[variant] = layout.Routing(layout.Placement(sizing, variant)).placement.aspect_ratio
        except LayoutError:
            continue
    assert len(set(ratios.values())) > 1
    monkeypatch.setattr(SCRIPT, "VARIANTS", variants if order == "forward" else variants[::-1])
    monkeypatch.setattr(SCRIPT, "MOST_ASPECT_RATIO", 1.0)
    routed = layout.plan(sizing)
    assert routed.placement.aspect_ratio == pytest.approx(min(ratios.values()))


def test_no_routing_variant_fails(tmp_path):
    sizing = relaxed_variant(tmp_path, M6={"nf": 8})
    with pytest.raises(LayoutError, match="no placement variant routes; the first stopped with: no room"):
        layout.plan(sizing)


@pytest.mark.parametrize("changes, flag, value", [
    ({"M3": {"nf": 2, "l": 0.5}, "M4": {"nf": 2, "l": 0.5}}, "mirror_gates", "joined"),
    ({"M5": {"nf": 4}, "M1": {"nf": 8, "l": 1.0}, "M2": {"nf": 8, "l": 1.0},
      "M3": {"nf": 2, "l": 1.5}, "M4": {"nf": 2, "l": 1.5}}, "tail_gate", "extended"),
], ids=["one-finger mirror", "short tail"])
def test_joined_gate_bars_route_small_first_stages(tmp_path, changes, flag, value):
    sizing = relaxed_variant(tmp_path, **changes)
    with pytest.raises(LayoutError, match="no room"):
        layout.Routing(layout.Placement(sizing))
    routed = layout.plan(sizing)
    print(f"variant {routed.placement.variant}")
    assert getattr(routed.placement.variant, flag) == value
    assert not clashes(routed.shapes)

    # One metal1 bar on the gate net runs over every unit of the joined group
    names = ("M3", "M4") if flag == "mirror_gates" else ("M5",)
    units = [unit for name in names for unit in routed.groups[name]]
    bars = [shape for shape in routed.shapes if shape.layer == "m1" and shape.net == units[0].gate
            and shape.y0 < units[0].gate_bar_y < shape.y1]
    assert any(all(bar.x0 <= unit.x <= bar.x1 for unit in units) for bar in bars)
    if flag == "tail_gate":
        pair = [unit for name in ("M1", "M2") for unit in routed.groups[name]]
        assert any(bar.x0 < min(unit.left for unit in pair) for bar in bars)


def input_runs_beside_outputs(routed):
    """Input shapes that run more than 2 um within 2 um of an x or vout shape on one layer."""
    inputs = [shape for shape in routed.shapes if shape.net in ("vinp", "vinn")]
    outputs = [shape for shape in routed.shapes if shape.net in ("vout", "x")]
    found = []
    for first in inputs:
        for second in outputs:
            run = min(first.x1, second.x1) - max(first.x0, second.x0)
            rise = min(first.y1, second.y1) - max(first.y0, second.y0)
            if first.layer == second.layer and first.gap(second) < 2.0 and max(run, rise) > 2.0:
                found.append((first, second))
    return found


@pytest.mark.parametrize("path, cell", SIZINGS)
def test_inputs_enter_west_apart_from_the_outputs(path, cell):
    routed = layout.plan(load(path))
    labels = {label[0]: label for label in routed.labels}
    assert labels["vinp"][2] == labels["vinn"][2] == 0.0
    assert labels["vout"][4] == pytest.approx(routed.east)
    assert not input_runs_beside_outputs(routed)


def test_a_pair_up_to_the_one_row_width_stays_in_one_row(tmp_path):
    print("planning the relaxed copy with a pair of 24 fingers at 1.5 um")
    sizing = relaxed_variant(tmp_path, M1={"nf": 24, "l": 1.5}, M2={"nf": 24, "l": 1.5})
    narrow = next(variant for variant in layout.VARIANTS if variant.one_row_width == layout.MATCHED_WIDTH)
    two_rows = layout.Routing(layout.Placement(sizing, narrow))
    assert sum(group == "pair" for group in two_rows.row_groups.values()) == 2
    assert input_runs_beside_outputs(two_rows)

    routed = layout.plan(sizing)
    pair = [row for name, row in routed.rows.items() if routed.row_groups.get(name) == "pair"]
    width = pair[0][-1].right - pair[0][0].left
    print(f"one pair row of {width:.1f} um, aspect ratio {routed.placement.aspect_ratio:.2f}")
    assert len(pair) == 1 and layout.MATCHED_WIDTH < width <= layout.placement.ONE_ROW_WIDTH
    assert not input_runs_beside_outputs(routed)
    assert routed.placement.aspect_ratio <= 2.0


def test_a_sizing_the_floorplan_refuses_stops_before_the_search(tmp_path):
    sizing = relaxed_variant(tmp_path, M1={"nf": 13}, M2={"nf": 13})
    with pytest.raises(LayoutError, match="even count") as caught:
        layout.plan(sizing)
    assert "no placement variant" not in str(caught.value)
