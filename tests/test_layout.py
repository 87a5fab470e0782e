"""Layout step tests"""

import dataclasses
import re
import subprocess
from pathlib import Path

import pytest

from ansatz_sizer import ROOT, layout
from ansatz_sizer.layout import LayoutError, Rect, clashes
from ansatz_sizer.sizing import load
from ansatz_sizer.topology import CAPACITORS, CELL, MIM, MOSFETS, NFET, NFET_STANDARD, PFET, PORTS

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

def test_every_device_has_a_generator_call_with_its_sizes(sizing, text):
    print("reading the generator calls of the layout script")
    calls = draw_calls(text)
    assert len(calls) == len(MOSFETS) + len(CAPACITORS)
    for device in sizing.mosfets:
        model, parameters = calls[f"{CELL}_{device.name.lower()}"]
        assert model == KIT_MODELS[device.model], device.name
        assert float(parameters["w"]) == device.w, device.name
        assert float(parameters["l"]) == device.l, device.name
        assert int(parameters["nf"]) == device.nf, device.name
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
    assert calls[f"{CELL}_m7"][1]["nf"] == "67"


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
    paths = layout.run_magic(layout.script(sizing), tmp_path)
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
        layout.run_magic(broken, tmp_path)
    assert not (tmp_path / f"{CELL}.gds").exists()


def test_script_that_stops_early_fails(tmp_path):
    with pytest.raises(LayoutError, match="stopped before the end"):
        layout.run_magic("# deliberate test bug: no build and no quit\nno_such_command\n", tmp_path)


def test_missing_view_fails(tmp_path, sizing):
    text = layout.script(sizing)
    assert text.count(f"    lef write {CELL} -hide\n") == 1
    broken = text.replace(f"    lef write {CELL} -hide\n", "    # deliberate test bug: no LEF\n")
    with pytest.raises(LayoutError, match=f"wrote no {CELL}.lef"):
        layout.run_magic(broken, tmp_path)


def test_stale_views_are_removed_before_the_run(tmp_path, sizing):
    (tmp_path / f"{CELL}.lef").write_text("stale\n")
    text = layout.script(sizing).replace(f"    lef write {CELL} -hide\n", "    # deliberate test bug: no LEF\n")
    with pytest.raises(LayoutError, match="wrote no"):
        layout.run_magic(text, tmp_path)


def test_missing_magic_fails(tmp_path, monkeypatch, sizing):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LayoutError, match="magic is not on PATH"):
        layout.run_magic(layout.script(sizing), tmp_path / "out")


def test_missing_kit_fails(tmp_path, monkeypatch, sizing):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayoutError, match="PDK_ROOT"):
        layout.run_magic(layout.script(sizing), tmp_path / "out")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LayoutError, match="not found"):
        layout.run_magic(layout.script(sizing), tmp_path / "out")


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
    tail, pair, output = plan.rows["tail"][0], plan.rows["pair"][0], plan.rows["output"][0]
    assert {device.source for device in plan.rows["pair"]} == {"tail"}
    assert tail.bottom - pair.top - 2 * layout.WELL_OVER_RING >= layout.WELL_SPACING
    assert pair.bottom - output.top > layout.WELL_SPACING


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


def test_every_reference_device_has_a_row(sizing):
    plan = layout.plan(sizing)
    placed = [device.name for row in plan.rows.values() for device in row]
    assert sorted(placed) == sorted(MOSFETS)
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


def test_capacitors_sit_in_one_row_under_the_output_row(sizing):
    print("checking the capacitor row beside the second stage")
    plan = layout.plan(sizing)
    caps = [plan.capacitors[name] for name in layout.CAPACITOR_ROW]
    assert sorted(cap.name for cap in caps) == sorted(CAPACITORS)
    sink, output = plan.rows["sink"][-1], plan.rows["output"][0]
    for cap in caps:
        assert cap.top == pytest.approx(output.bottom - layout.CAPACITOR_UNDER_ROW, abs=1e-9), cap.name
        assert cap.top > sink.top
    assert sink.right < caps[0].left
    for west, east in zip(caps, caps[1:]):
        assert east.left - west.right >= layout.CAPACITOR_GAP - 1e-9, (west.name, east.name)
    reference = [device for name in plan.reference_rows for device in plan.rows[name]]
    east_of = caps[-1].right < min(device.left for device in reference)
    below = max(device.top for device in reference) < min(cap.bottom for cap in caps)
    assert east_of or below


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
