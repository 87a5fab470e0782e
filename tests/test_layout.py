"""Layout step tests"""

import dataclasses
import re
import subprocess
from pathlib import Path

import pytest

from ansatz_sizer import ROOT, layout
from ansatz_sizer.layout import LayoutError, Rect, clashes
from ansatz_sizer.requirement import default_cell
from ansatz_sizer.sizing import load
from ansatz_sizer.topology import CAPACITORS, MIM, MOSFETS, NFET, NFET_STANDARD, PFET, PORTS

CELL = default_cell()
CASES = Path(__file__).parent / "cases" / "layout"
SIZING = CASES / "sizing.toml"
DRAW_CALL = re.compile(r"^\s*(sky130::sky130_fd_pr__(\w+))_draw \[dict merge \[\1_defaults\] \{([^}]*)\}\]$")
BEGIN = re.compile(r"^\s*begin_device (\S+)$")
KIT_MODELS = {PFET: "pfet_01v8_lvt", NFET: "nfet_01v8_lvt", NFET_STANDARD: "nfet_01v8",
              MIM: "cap_mim_m3_1"}


@pytest.fixture(scope="module")
def sizing():
    return load(SIZING)


@pytest.fixture(scope="module")
def text(sizing):
    return layout.script(sizing)


def draw_calls(text):
    """{cell: (kit model, {parameter: value})} for every generator call of the script."""
    calls = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = DRAW_CALL.match(line)
        if not match:
            continue
        begin = BEGIN.match(lines[index - 1])
        assert begin, f"generator call without begin_device: {line}"
        tokens = match.group(3).split()
        calls[begin.group(1)] = (match.group(2), dict(zip(tokens[::2], tokens[1::2])))
    return calls


def sizing_text(kit="sky130"):
    text = SIZING.read_text()
    assert text.count('kit = "sky130"') == 1
    return text.replace('kit = "sky130"', f'kit = "{kit}"')


# Script contents

def units_of(calls, name):
    """Generator calls of a device drawn whole or in units named NAME_1, NAME_2 and on."""
    cell = f"{CELL}_{name.lower()}"
    return [call for key, call in calls.items() if key == cell or re.fullmatch(rf"{cell}_\d+", key)]


def test_every_device_has_a_generator_call_with_its_sizes(sizing, text):
    print("reading the generator calls of the layout script")
    calls = draw_calls(text)
    plan = layout.plan(sizing)
    assert len(calls) == len(plan.devices) + len(CAPACITORS)
    for device in sizing.mosfets:
        units = units_of(calls, device.name)
        assert units, device.name
        for model, parameters in units:
            assert model == KIT_MODELS[device.model], device.name
            assert float(parameters["w"]) == device.w, device.name
            assert float(parameters["l"]) == device.l, device.name
        assert sum(int(parameters["nf"]) for _, parameters in units) == device.nf, device.name
    for cap in sizing.capacitors:
        model, parameters = calls[f"{CELL}_{cap.name.lower()}"]
        assert model == KIT_MODELS[MIM]
        assert (float(parameters["w"]), float(parameters["l"])) == (cap.w, cap.l)
        assert int(parameters["nx"]) * int(parameters["ny"]) == cap.units


def test_sizes_in_the_script_follow_the_sizing_file(tmp_path):
    changed = tmp_path / "sizing.toml"
    text = SIZING.read_text()
    assert text.count("nf = 68") == 1
    changed.write_text(text.replace("nf = 68", "nf = 67"))
    calls = draw_calls(layout.script(load(changed)))
    assert sum(int(parameters["nf"]) for _, parameters in units_of(calls, "M7")) == 67


def test_every_port_is_labelled_on_metal_and_made_a_port(text):
    labels = re.findall(r"^\s*label (\w+) c (m\d)\n\s*port make (\d+)$", text, re.MULTILINE)
    assert [name for name, _, _ in labels] == list(PORTS)
    assert [int(index) for _, _, index in labels] == list(range(1, len(PORTS) + 1))


def test_script_writes_one_flattened_cell_and_its_views(text):
    assert re.search(rf"^\s*flatten {CELL}$", text, re.MULTILINE)
    for command in (f"save {CELL}", f"gds write {CELL}", f"lef write {CELL}"):
        assert re.search(rf"^\s*{command}\b", text, re.MULTILINE), command
    assert "libs.ref" not in text and "getcell sky130" not in text


# Inputs that must stop the step

@pytest.mark.parametrize("content", [None, "[block\ncell = ", "[block]\ncell = \"integrator_ota\"\n"])
def test_missing_or_garbled_sizing_stops_and_writes_nothing(tmp_path, content):
    path = tmp_path / "sizing.toml"
    if content is not None:
        path.write_text(content)
    out = tmp_path / "out"
    assert layout.main(["--sizing", str(path), "--out", str(out)]) != 0
    assert not out.exists()


def test_other_kit_is_refused(tmp_path, sizing):
    path = tmp_path / "sizing.toml"
    path.write_text(sizing_text("nokit"))
    out = tmp_path / "out"
    assert layout.main(["--sizing", str(path), "--out", str(out)]) != 0
    assert not out.exists()
    with pytest.raises(LayoutError, match="nokit"):
        layout.plan(dataclasses.replace(sizing, kit="nokit"))


def test_size_off_the_grid_is_refused(tmp_path):
    path = tmp_path / "sizing.toml"
    text = SIZING.read_text()
    assert text.count("l = 1.5\n") == 1
    path.write_text(text.replace("l = 1.5\n", "l = 1.505\n"))
    with pytest.raises(LayoutError, match="grid"):
        layout.plan(load(path))


# Magic runs

def test_magic_builds_the_three_views(tmp_path, sizing):
    print("running Magic on the layout test case")
    paths = layout.run_magic(layout.script(sizing), tmp_path, CELL)
    assert [path.name for path in paths] == [f"{CELL}.mag", f"{CELL}.gds", f"{CELL}.lef"]
    mag = (tmp_path / f"{CELL}.mag").read_text()
    assert "\nuse " not in mag, "the saved cell must be flat"
    assert set(re.findall(r"^rlabel metal\d .* (\w+)$", mag, re.MULTILINE)) == set(PORTS)
    lef = (tmp_path / f"{CELL}.lef").read_text()
    assert set(re.findall(r"^\s*PIN (\w+)$", lef, re.MULTILINE)) == set(PORTS)


def test_lef_names_its_generator(tmp_path):
    print("building the layout test case through the step")
    case = ROOT / "tests" / "cases" / "layout" / "sizing.toml"
    layout.build(case, tmp_path)
    first = (tmp_path / f"{CELL}.lef").read_text().splitlines()[0]
    assert first == "# Generated by ansatz-sizer layout (Magic lef write) from tests/cases/layout/sizing.toml"


def test_magic_error_in_the_script_fails(tmp_path, sizing):
    text = layout.script(sizing)
    assert text.count(f"    flatten {CELL}\n") == 1
    broken = text.replace(f"    flatten {CELL}\n",
                          "    # deliberate test bug: an unknown command\n    flatten_nowhere\n")
    with pytest.raises(LayoutError, match="exited with"):
        layout.run_magic(broken, tmp_path, CELL)
    assert not (tmp_path / f"{CELL}.gds").exists()


def test_script_that_stops_early_fails(tmp_path):
    with pytest.raises(LayoutError, match="stopped before the end"):
        layout.run_magic("# deliberate test bug: no build and no quit\nno_such_command\n", tmp_path, CELL)


def test_missing_view_fails(tmp_path, sizing):
    text = layout.script(sizing)
    assert text.count(f"    lef write {CELL} -hide\n") == 1
    broken = text.replace(f"    lef write {CELL} -hide\n", "    # deliberate test bug: no LEF\n")
    with pytest.raises(LayoutError, match=f"wrote no {CELL}.lef"):
        layout.run_magic(broken, tmp_path, CELL)


def test_stale_views_are_removed_before_the_run(tmp_path, sizing):
    (tmp_path / f"{CELL}.lef").write_text("stale\n")
    text = layout.script(sizing).replace(f"    lef write {CELL} -hide\n", "    # deliberate test bug: no LEF\n")
    with pytest.raises(LayoutError, match="wrote no"):
        layout.run_magic(text, tmp_path, CELL)


def test_missing_magic_fails(tmp_path, monkeypatch, sizing):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LayoutError, match="magic is not on PATH"):
        layout.run_magic(layout.script(sizing), tmp_path / "out", CELL)


def test_missing_kit_fails(tmp_path, monkeypatch, sizing):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayoutError, match="PDK_ROOT"):
        layout.run_magic(layout.script(sizing), tmp_path / "out", CELL)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LayoutError, match="not found"):
        layout.run_magic(layout.script(sizing), tmp_path / "out", CELL)


# The plan's model of the generators, against what Magic draws

def mag_rects(path, layer):
    rects, current = [], None
    for line in path.read_text().splitlines():
        if line.startswith("<< "):
            current = line[3:-3]
        elif current == layer and line.startswith("rect "):
            rects.append(tuple(int(value) * layout.GRID for value in line.split()[1:5]))
    return rects


def fixed_box(path):
    match = re.search(r"string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", path.read_text())
    return tuple(int(value) * layout.GRID for value in match.groups())


def test_device_frames_match_the_generators(tmp_path, sizing):
    print("drawing sample devices with the kit's generators")
    pfet = dataclasses.replace(next(m for m in sizing.mosfets if m.name == "M8"), nf=4, l=1.0)
    nfet = dataclasses.replace(next(m for m in sizing.mosfets if m.name == "M11"), nf=3, l=0.5)
    odd = dataclasses.replace(pfet, nf=1, l=0.35)
    standard = dataclasses.replace(next(m for m in sizing.mosfets if m.model == NFET_STANDARD), nf=2, l=1.5)
    cap = dataclasses.replace(sizing.capacitors[0], w=10.0, l=12.0, units=3)
    samples = {"sample_p": layout.Transistor(pfet), "sample_n": layout.Transistor(nfet),
               "sample_odd": layout.Transistor(odd), "sample_standard": layout.Transistor(standard)}
    lines = ["snap internal"]
    for cell, device in samples.items():
        generator = layout.GENERATORS[device.model]
        lines += [f"load {cell} -silent",
                  f"{generator}_draw [dict merge [{generator}_defaults] {{{device.parameters()}}}]",
                  f"save {cell}"]
    capacitor = layout.Capacitor(cap)
    generator = layout.GENERATORS[MIM]
    lines += ["load sample_c -silent",
              f"{generator}_draw [dict merge [{generator}_defaults] {{{capacitor.parameters()}}}]",
              "save sample_c", f"puts stdout \"{layout.FINISHED}\"", "quit -noprompt"]
    script = tmp_path / "samples.tcl"
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(layout.magic_command(script.name), cwd=tmp_path, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    assert result.returncode == 0 and layout.FINISHED in result.stdout, result.stderr

    for cell, device in samples.items():
        path = tmp_path / f"{cell}.mag"
        assert fixed_box(path) == pytest.approx(
            (-device.half_width, -device.half_height, device.half_width, device.half_height), abs=1e-9)
        contact = "pdiffc" if device.pfet else "ndiffc"
        centres = sorted(round((x0 + x1) / 2, 4) for x0, _, x1, _ in mag_rects(path, contact))
        assert centres == pytest.approx(device.contacts("all"), abs=1e-9)
        rows = {round((y0 + y1) / 2, 4) for _, y0, _, y1 in mag_rects(path, contact)}
        assert sorted(rows) == pytest.approx([device.gate_y], abs=1e-9)
        gates = {round((y0 + y1) / 2, 4) for _, y0, _, y1 in mag_rects(path, "polycont")}
        assert sorted(gates) == pytest.approx([device.gate_bar_y], abs=1e-9)

    path = tmp_path / "sample_c.mag"
    plates = sorted(mag_rects(path, "mimcapcontact"))
    assert len(plates) == cap.units
    for index, (x0, y0, x1, y1) in enumerate(plates):
        assert (x0 + x1) / 2 == pytest.approx(capacitor.unit_x(index), abs=1e-9)
        assert (y0 + y1) / 2 == pytest.approx(capacitor.y, abs=1e-9)
    plates = mag_rects(path, "metal3")
    assert min(x0 for x0, _, _, _ in plates) == pytest.approx(capacitor.left, abs=1e-9)
    assert max(x1 for _, _, x1, _ in plates) == pytest.approx(capacitor.right, abs=1e-9)
    assert max(y1 for _, _, _, y1 in plates) == pytest.approx(capacitor.top, abs=1e-9)


# Wiring plan checks

def test_snap_rounds_half_away_from_zero_like_magic():
    assert layout.snap(0.1775) == pytest.approx(0.18)
    assert layout.snap(-0.1775) == pytest.approx(-0.18)
    assert layout.snap(1.6525) == pytest.approx(1.655)
    assert layout.snap(1.6524) == pytest.approx(1.65)


@pytest.mark.parametrize("gap, flagged", [(0.139, True), (0.14, False), (-0.1, True)])
def test_clash_check_at_the_spacing_limit(gap, flagged):
    first = Rect("m2", 0.0, 0.0, 1.0, 1.0, "x")
    second = Rect("m2", 1.0 + gap, 0.0, 2.0 + gap, 1.0, "vout")
    assert bool(clashes([first, second])) is flagged
    assert bool(clashes([second, first])) is flagged


def test_clash_check_ignores_one_net_and_other_layers():
    first = Rect("m3", 0.0, 0.0, 1.0, 1.0, "x")
    assert not clashes([first, Rect("m3", 0.5, 0.5, 2.0, 2.0, "x")])
    assert not clashes([first, Rect("m2", 0.5, 0.5, 2.0, 2.0, "vout")])
    assert clashes([first, Rect("m3", 1.2, 0.0, 2.0, 1.0, "vout")])
    with pytest.raises(LayoutError, match="no spacing rule"):
        clashes([Rect("m9", 0.0, 0.0, 1.0, 1.0, "x")])


def test_plan_of_the_case_has_no_clash_and_every_column_clears_the_others(sizing):
    plan = layout.plan(sizing)
    assert not clashes(plan.shapes)
    for index, (x, y0, y1, net) in enumerate(plan.columns):
        for other in plan.columns[index + 1:]:
            if other[3] != net and other[1] < y1 + layout.COLUMN_PITCH and other[2] > y0 - layout.COLUMN_PITCH:
                assert abs(other[0] - x) >= layout.COLUMN_PITCH - 1e-9, (net, other[3])


@pytest.mark.parametrize("blocker", [10.3, 9.7])
def test_column_allocation_steps_aside_on_either_side(sizing, blocker):
    plan = layout.plan(sizing)
    plan.columns = [(blocker, 0.0, 5.0, "vout")]
    x = plan.allocate("x", 1.0, 4.0, (8.0, 12.0), 10.0)
    expected = blocker - layout.COLUMN_PITCH if blocker > 10.0 else blocker + layout.COLUMN_PITCH
    assert x == pytest.approx(expected)
    with pytest.raises(LayoutError, match="no room"):
        plan.allocate("cmn", 1.0, 4.0, (blocker - 0.5, blocker + 0.5), blocker)


def test_pair_well_is_apart_from_the_supply_wells(sizing):
    plan = layout.plan(sizing)
    tails = [name for name in plan.row_groups if plan.row_groups[name] == "tail"]
    tail, pair, output = plan.rows[tails[-1]][0], plan.rows["pair_1"][0], plan.rows["output_1"][0]
    pair_rows = [row for name, row in plan.rows.items() if plan.row_groups.get(name) == "pair"]
    assert {device.source for row in pair_rows for device in row} == {"tail"}
    assert tail.bottom - pair.top - 2 * layout.WELL_OVER_RING >= layout.WELL_SPACING
    assert pair_rows[-1][0].bottom - output.top > layout.WELL_SPACING

    # The n-tap ring's well keeps the well spacing from the pair's well on every side
    ring = next(ring for ring in plan.rings if ring.kind == "n")
    devices = [device for row in pair_rows for device in row]
    well = (min(d.left for d in devices) - layout.WELL_OVER_RING, min(d.bottom for d in devices) - layout.WELL_OVER_RING,
            max(d.right for d in devices) + layout.WELL_OVER_RING, max(d.top for d in devices) + layout.WELL_OVER_RING)
    half = layout.N_RING_WELL / 2
    assert well[0] - (ring.x0 + half) >= layout.WELL_SPACING - 1e-9
    assert (ring.x1 - half) - well[2] >= layout.WELL_SPACING - 1e-9
    assert well[1] - (ring.y0 + half) >= layout.WELL_SPACING - 1e-9


def test_reference_wells_on_different_nets_are_apart(sizing):
    print("checking the n-well gaps of the reference rows")
    plan = layout.plan(sizing)
    wells = set()
    for name in plan.reference_rows:
        row = plan.rows[name]
        wells |= {device.body for device in row if device.pfet}
        for west, east in zip(row, row[1:]):
            gap = east.left - west.right
            if west.body == east.body:
                assert gap == pytest.approx(0.0, abs=1e-9), (west.name, east.name)
            elif west.pfet:
                assert gap - 2 * layout.WELL_OVER_RING >= layout.WELL_SPACING - 1e-9, (west.name, east.name)
            else:
                assert gap >= layout.SEGMENT_GAP - 1e-9, (west.name, east.name)
    assert wells == {"vdd", "shift", "btail"}


def test_vcm_port_is_on_its_track_at_the_west_edge(sizing):
    plan = layout.plan(sizing)
    label = next(label for label in plan.labels if label[0] == "vcm")
    _, layer, x0, y0, x1, y1 = label
    assert x0 == 0.0
    assert any(shape.layer == layer and shape.net == "vcm" and shape.x0 <= x0 and shape.x1 >= x1
               and shape.y0 <= y0 and shape.y1 >= y1 for shape in plan.shapes)


def test_every_device_has_a_row(sizing):
    plan = layout.plan(sizing)
    placed = {device.group for row in plan.rows.values() for device in row if not device.dummy}
    assert placed == set(MOSFETS)
    assert "M9" not in placed and "M12" not in placed


def test_reordered_reference_rows_still_route(sizing, monkeypatch):
    print("routing the reference with its rows in another order")
    nfets, pfets = layout.REFERENCE_ROWS
    monkeypatch.setattr(layout.placement, "REFERENCE_ROWS", (
        (nfets[0], ("MLS", "MB6", "MRN", "MB3", "MB4", "MB7", "MLN")),
        (pfets[0], ("MB2", "MB1", "MLP", "MB9", "MB8", "MRP", "MB5", "MLA")),
    ))
    plan = layout.plan(sizing)
    assert not clashes(plan.shapes)


def test_row_without_its_device_is_refused(sizing, monkeypatch):
    nfets, pfets = layout.REFERENCE_ROWS
    monkeypatch.setattr(layout.placement, "REFERENCE_ROWS", (nfets, (pfets[0], pfets[1][:-1])))
    with pytest.raises(LayoutError, match="without a row"):
        layout.plan(sizing)


def test_resistor_rings_carry_the_body_and_sources_are_wired_apart(sizing):
    print("checking the rings and sources of the bias filter resistor")
    plan = layout.plan(sizing)
    for name, body, source in (("MRN", "vss", "ibias"), ("MRP", "vdd", "ibias")):
        device = plan.devices[name]
        assert (device.body, device.source, device.source_tied) == (body, source, False)
        row = next(row for row in plan.rows.values() if device in row)
        segment = next(devices for net, devices in layout.segments(row) if device in devices)
        assert {member.body for member in segment} == {body}
        drain, source_window = device.drain_window, device.source_window
        assert drain[1] < source_window[0] or source_window[1] < drain[0], name
        bars = [shape for shape in plan.shapes if shape.layer == "m2" and shape.net == source
                and shape.y0 < device.gate_y < shape.y1 and shape.x0 < device.x + device.half_width
                and shape.x1 > device.x - device.half_width]
        assert bars, f"{name}: no metal2 bar on its source"


def test_source_apart_from_the_body_needs_one_finger(sizing):
    mrn = next(mosfet for mosfet in sizing.mosfets if mosfet.name == "MRN")
    with pytest.raises(LayoutError, match="one finger"):
        layout.Transistor(dataclasses.replace(mrn, nf=2))


@pytest.mark.parametrize("path", [SIZING, layout.DEFAULT_SIZING], ids=["case", "committed"])
def test_capacitors_sit_beside_the_sink_rows_and_the_reference(path):
    print("checking the two capacitor groups")
    plan = layout.plan(load(path))
    caps = [plan.capacitors[name] for name in layout.CAPACITOR_ROW]
    pins = [plan.capacitors[name] for name in layout.REFERENCE_CAPACITORS]
    assert sorted(cap.name for cap in caps + pins) == sorted(CAPACITORS)
    sinks = [device for name, row in plan.rows.items() if plan.row_groups.get(name) == "sink" for device in row]
    outputs = [name for name in plan.row_groups if plan.row_groups[name] == "output"]
    output = plan.rows[outputs[-1]][0]
    for cap in caps:
        assert cap.top == pytest.approx(output.bottom - layout.CAPACITOR_UNDER_ROW, abs=1e-9), cap.name
        assert cap.top > max(device.top for device in sinks)
    assert max(device.right for device in sinks) < caps[0].left
    for group in (caps, pins):
        for west, east in zip(group, group[1:]):
            assert east.left - west.right >= layout.CAPACITOR_GAP - 1e-9, (west.name, east.name)
    reference = [device for name in plan.reference_rows for device in plan.rows[name]]
    assert max(device.top for device in reference) < min(cap.bottom for cap in caps)
    assert max(device.right for device in reference) < min(cap.left for cap in pins)
    for cap in pins:
        assert cap.top == pytest.approx(max(device.top for device in reference), abs=1e-9), cap.name


@pytest.mark.parametrize("path", [SIZING, layout.DEFAULT_SIZING], ids=["case", "committed"])
def test_other_metal4_keeps_off_each_mim_plate(path):
    plan = layout.plan(load(path))
    for cap in plan.capacitors.values():
        plate = Rect("m4", cap.left, cap.bottom, cap.right, cap.top, cap.top_net)
        for shape in plan.shapes:
            if shape.layer == "m4" and shape.net != cap.top_net:
                assert plate.gap(shape) >= layout.SPACING["m4"] - 1e-6, (cap.name, shape)


def test_other_metal3_keeps_clear_of_each_mim_plate(sizing):
    print("checking metal3 clearance around the MIM plates")
    plan = layout.plan(sizing)
    for cap in plan.capacitors.values():
        for unit in range(cap.units):
            centre = cap.unit_x(unit)
            plate = Rect("m3", centre - cap.w / 2, cap.y - cap.l / 2, centre + cap.w / 2, cap.y + cap.l / 2, "capm")
            for shape in plan.shapes:
                if shape.layer == "m3" and shape.net != cap.bottom_net:
                    assert plate.gap(shape) >= layout.MIM_METAL3_CLEARANCE - 1e-6, (cap.name, shape)


def test_filtered_bias_reaches_every_gate_and_plate(sizing):
    plan = layout.plan(sizing)
    y = plan.tracks["ibf"]
    track = [shape for shape in plan.shapes if shape.layer == "m2" and shape.net == "ibf"
             and shape.y0 <= y <= shape.y1]
    west, east = min(shape.x0 for shape in track), max(shape.x1 for shape in track)
    m10, cbf = plan.devices["M10"], plan.capacitors["CBF"]
    assert m10.gate == "ibf"
    assert west <= m10.x <= east
    assert west < cbf.left and any(column[3] == "ibf" and column[0] < cbf.left for column in plan.columns)


# Placement and routing as two steps

def test_placement_alone_places_and_routing_draws_over_it(sizing):
    print("placing, then routing the layout test case")
    placement = layout.Placement(sizing)
    assert not hasattr(placement, "shapes")
    assert all(device.x > 0 and device.y > 0 for device in placement.devices.values())
    assert set(placement.tracks) >= {"vinn", "vinp", "mir", "x", "ibias", "cmn"}
    before = {name: (device.x, device.y) for name, device in placement.devices.items()}
    routed = layout.Routing(placement)
    assert {name: (device.x, device.y) for name, device in routed.devices.items()} == before
    assert routed.shapes and routed.vias and routed.columns
    assert layout.script(sizing, routed) == layout.script(sizing)


# Matching, folding and rings

def matched_rows(plan, group):
    return [row for name, row in plan.rows.items() if plan.row_groups.get(name) == group]


@pytest.mark.parametrize("path", [SIZING, layout.DEFAULT_SIZING], ids=["case", "committed"])
def test_pair_units_share_one_centroid_between_tied_off_dummies(path):
    print(f"checking the pair and mirror units of {path.name}")
    plan = layout.plan(load(path))
    for group, first, second in (("pair", "M1", "M2"), ("mirror", "M3", "M4")):
        rows = matched_rows(plan, group)
        for row in rows:
            west, east = row[0], row[-1]
            assert west.dummy and east.dummy, group
            assert not any(device.dummy for device in row[1:-1]), group
            for dummy in (west, east):
                assert {dummy.drain, dummy.gate, dummy.source, dummy.body} == {row[1].body}
        units = {name: plan.groups[name] for name in (first, second)}
        assert len({device.nf for devices in units.values() for device in devices}) == 1, group
        if group == "pair":
            for axis in ("x", "y"):
                centres = [sum(getattr(device, axis) for device in devices) / len(devices) for devices in units.values()]
                assert centres[0] == pytest.approx(centres[1], abs=0.01), (group, axis)

        # One row is ABBA repeated; in more rows each row alternates, starting AB and BA in turn
        patterns = ["".join("A" if device.group == first else "B" for device in row[1:-1]) for row in rows]
        if len(patterns) == 1:
            assert patterns[0] == "ABBA" * (len(patterns[0]) // 4), patterns
        else:
            for index, pattern in enumerate(patterns):
                assert pattern == ("AB" if index % 2 == 0 else "BA") * (len(pattern) // 2), patterns


@pytest.mark.parametrize("fingers, unit", [(24, 4), (16, 4), (48, 4), (96, 4), (4, 2), (8, 4), (50, 5), (20, 5)])
def test_unit_size_gives_an_even_count_near_four_fingers(fingers, unit):
    assert layout.placement.unit_fingers("M1", fingers) == unit
    assert (fingers // unit) % 2 == 0


@pytest.mark.parametrize("fingers", [25, 1])
def test_odd_finger_count_cannot_be_matched(fingers):
    with pytest.raises(LayoutError, match="even count"):
        layout.placement.unit_fingers("M1", fingers)


def test_unequal_pair_is_refused(tmp_path):
    path = tmp_path / "sizing.toml"
    text = SIZING.read_text()
    assert text.count("[device.M2]\nl = 1.0\nw = 2.0\nnf = 50") == 1
    path.write_text(text.replace("[device.M2]\nl = 1.0\nw = 2.0\nnf = 50", "[device.M2]\nl = 1.0\nw = 2.0\nnf = 48"))
    with pytest.raises(LayoutError, match="differ in size"):
        layout.plan(load(path))


@pytest.mark.parametrize("fingers, parts, expected", [(129, 2, [65, 64]), (144, 6, [24] * 6), (7, 3, [3, 2, 2])])
def test_split_keeps_every_finger(fingers, parts, expected):
    assert layout.placement.split(fingers, parts) == expected


@pytest.mark.parametrize("path", [SIZING, layout.DEFAULT_SIZING], ids=["case", "committed"])
def test_large_devices_fold_into_rows_and_the_cell_is_at_most_two_to_one(path):
    plan = layout.plan(load(path))
    sizing = load(path)
    for mosfet in sizing.mosfets:
        if mosfet.name not in layout.placement.FOLDED:
            continue
        units = plan.groups[mosfet.name]
        assert sum(device.nf for device in units) == mosfet.nf
        rows = {round(device.y, 3) for device in units}
        assert len(rows) == len(units), mosfet.name
        assert all(2 * device.half_width <= layout.FOLD_WIDTH or device.nf == 1 for device in units), mosfet.name
    print(f"aspect ratio {plan.placement.aspect_ratio:.2f}")
    assert plan.placement.aspect_ratio <= 2.0


def test_rings_enclose_the_first_stage_on_their_supplies(sizing):
    plan = layout.plan(sizing)
    rings = {ring.kind: ring for ring in plan.rings}
    assert (rings["n"].net, rings["p"].net) == ("vdd", "vss")
    for kind, names in (("n", ("M1", "M2", "M5")), ("p", ("M3", "M4"))):
        ring = rings[kind]
        devices = [device for name in names for device in plan.groups[name]]
        devices += [device for device in plan.devices.values() if device.dummy and device.pfet == (kind == "n")]
        for device in devices:
            assert ring.x0 < device.left and device.right < ring.x1, device.name
            assert ring.y0 < device.bottom and device.top < ring.y1, device.name

        # Every side carries tap, contact, local interconnect and metal1 on the ring's net
        tap, contact = ("nsd", "nsc") if kind == "n" else ("psd", "psc")
        for layer in (tap, contact):
            pieces = [paint for paint in plan.ring_paint if paint[0] == layer
                      and paint[1] <= ring.x1 and paint[3] >= ring.x0 and paint[2] <= ring.y1 and paint[4] >= ring.y0]
            assert len(pieces) >= 4, (kind, layer)
        for layer in ("li", "m1"):
            sides = [shape for shape in plan.shapes if shape.layer == layer and shape.net == ring.net
                     and (abs(shape.y0 + shape.y1 - 2 * ring.y0) < 1e-6 or abs(shape.y0 + shape.y1 - 2 * ring.y1) < 1e-6
                          or abs(shape.x0 + shape.x1 - 2 * ring.x0) < 1e-6 or abs(shape.x0 + shape.x1 - 2 * ring.x1) < 1e-6)]
            assert len(sides) >= 4, (kind, layer)


INPUTS_APART = [
    pytest.param(layout.DEFAULT_SIZING, id="committed"),
    pytest.param(SIZING, id="case", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: with the pair in more than one row, the drain columns of an upper "
                            "row pass the gate columns of the row below on metal3")),
]


@pytest.mark.parametrize("path", INPUTS_APART)
def test_inputs_enter_west_and_the_output_leaves_east(path):
    plan = layout.plan(load(path))
    labels = {label[0]: label for label in plan.labels}
    for net in ("vinp", "vinn"):
        assert labels[net][2] == 0.0
    assert labels["vout"][4] == pytest.approx(plan.east)

    # No input shape runs beside an output or first-stage output shape on its layer
    inputs = [shape for shape in plan.shapes if shape.net in ("vinp", "vinn")]
    outputs = [shape for shape in plan.shapes if shape.net in ("vout", "x")]
    for first in inputs:
        for second in outputs:
            if first.layer != second.layer:
                continue
            run = min(first.x1, second.x1) - max(first.x0, second.x0)
            rise = min(first.y1, second.y1) - max(first.y0, second.y0)
            close = first.gap(second) < 2.0
            assert not (close and max(run, rise) > 2.0), (first, second)
