"""Layout of both blocks"""

import re
from pathlib import Path

import pytest

from ansatz_sizer import ROOT, guard_ring, layout
from ansatz_sizer.sizing import load
from ansatz_sizer.topology import MIM, PORTS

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
