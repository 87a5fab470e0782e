"""Guard ring check tests"""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ansatz_sizer import ROOT, guard_ring

CASES = Path(__file__).resolve().parent / "cases" / "guard_ring"
DEVICE_LINE = re.compile(r"^device \d+: (pfet|nfet) (pair|tail side|load), gate on ")
SPEC = importlib.util.spec_from_file_location("draw_rings", CASES / "draw_rings.py")
drawing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(drawing)


def check(tmp_path, capsys, **variant):
    """Draw a variant of the test layout, check it and return (status, report lines, ring boxes)."""
    path = tmp_path / "rings.gds"
    rings = drawing.draw(path, **variant)
    status = guard_ring.main(["--gds", str(path)])
    output = capsys.readouterr().out
    print(output)
    return status, output.splitlines(), rings


def line(lines, start):
    found = [text for text in lines if text.startswith(start)]
    assert len(found) == 1, f"expected one line starting {start!r} in:\n" + "\n".join(lines)
    return found[0]


def devices(lines, kind_or_role):
    """Device lines whose kind, role or both match, at least one."""
    found = []
    for text in lines:
        match = DEVICE_LINE.match(text)
        if match and kind_or_role in (match[1], match[2], f"{match[1]} {match[2]}"):
            found.append(text)
    assert found, f"no {kind_or_role} line in:\n" + "\n".join(lines)
    return found


# Closed rings

def test_closed_rings_pass(tmp_path, capsys):
    print("checking the closed vdd and vss rings")
    status, lines, rings = check(tmp_path, capsys)
    assert status == 0
    assert lines[-1] == "guard rings: pass"
    assert line(lines, "ring 1:") == f"ring 1: n-tap, net vdd, box {rings['vdd']} um: ok"
    assert line(lines, "ring 2:") == f"ring 2: p-tap, net vss, box {rings['vss']} um: ok"
    assert len(devices(lines, "pfet pair")) == 2
    assert len(devices(lines, "pfet tail side")) == 1
    assert len(devices(lines, "nfet load")) == 2
    for text in devices(lines, "pfet"):
        assert text.endswith("in ring 1 (n-tap on vdd)")
    for text in devices(lines, "nfet"):
        assert text.endswith("in ring 2 (p-tap on vss)")


def test_figures_match_the_drawing(tmp_path, capsys):
    print("comparing the reported boxes with the drawn ones")
    status, lines, rings = check(tmp_path, capsys)

    # Ring boxes from the drawing: the vdd ring hole (-3.0, -7.0) to (5.5, 5.4) plus its 0.41 um tap
    assert str(rings["vdd"]) == "(-3.41,-7.41;5.91,5.81)"
    assert str(rings["vss"]) == "(-1.01,-13.11;3.51,-8.59)"

    # vinp finger from the drawing: drain 0 to 0.5, gate 0.5 to 1.0, shared source 1.0 to 1.5, 2 um wide
    assert line(lines, "device 1:") == ("device 1: pfet pair, gate on vinp, 1 finger, box (0,0;1.5,2) um: "
                                        "in ring 1 (n-tap on vdd)")
    assert "gate on vinn, 1 finger, box (1,0;2.5,2) um" in line(lines, "device 2:")
    assert "box (-0.5,-6;1.5,-4) um" in devices(lines, "tail side")[0]


def test_command_line_step(tmp_path):
    print("running ansatz-sizer check-guard-ring through the command line")
    path = tmp_path / "rings.gds"
    drawing.draw(path)
    result = subprocess.run([sys.executable, "-m", "ansatz_sizer.cli", "check-guard-ring", "--gds", str(path),
                             "--cell", "integrator_ota"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "guard rings: pass"


# Broken rings

def test_tap_gap_fails(tmp_path, capsys):
    print("checking a vdd ring with a gap in its tap")
    status, lines, _ = check(tmp_path, capsys, tap_gap=True)
    assert status == 1
    assert not [text for text in lines if text.startswith("ring ") and "n-tap" in text]
    for text in devices(lines, "pfet"):
        assert text.endswith("no closed n-tap ring round it")
    assert lines[-1] == "guard rings: FAIL (3 problems)"


def test_ring_on_the_wrong_net_fails(tmp_path, capsys):
    print("checking an n-tap ring joined to vss instead of vdd")
    status, lines, _ = check(tmp_path, capsys, ring_net="vss")
    assert status == 1
    assert line(lines, "ring 1:").startswith("ring 1: n-tap, net vss, ")
    for text in devices(lines, "pfet"):
        assert text.endswith("(ring 1: is on vss, not vdd)")
    assert lines[-1] == "guard rings: FAIL (3 problems)"


def test_ring_without_contacts_fails(tmp_path, capsys):
    print("checking a vdd ring without licon1")
    status, lines, _ = check(tmp_path, capsys, ring_contacts=False)
    assert status == 1
    assert "no licon1 contacts" in line(lines, "ring 1:")
    assert "its tap is not joined to the met1 over it" in line(lines, "ring 1:")
    assert lines[-1] == "guard rings: FAIL (3 problems)"


@pytest.mark.parametrize("variant, problem", [
    ({"li_gap": True}, "li1 does not close over it"),
    ({"met1_gap": True}, "met1 does not close over it"),
])
def test_open_metal_loop_fails(tmp_path, capsys, variant, problem):
    print(f"checking a vdd ring whose {problem.split()[0]} is cut")
    status, lines, _ = check(tmp_path, capsys, **variant)
    assert status == 1
    assert line(lines, "ring 1:").endswith(f"um: {problem}")
    assert lines[-1] == "guard rings: FAIL (3 problems)"


# The longest stretch without a contact

@pytest.mark.parametrize("gap, passes", [(4.9, True), (5.1, False)])
def test_contact_gap_at_the_limit(tmp_path, capsys, gap, passes):
    print(f"checking a {gap} um stretch without licon1 against the {guard_ring.MAX_CONTACT_GAP_UM} um limit")
    status, lines, _ = check(tmp_path, capsys, contact_gap=(-3.0, gap))
    if passes:
        assert status == 0
        assert lines[-1] == "guard rings: pass"
        return
    assert status == 1

    # Hand position of the uncovered middle: the last contact below -3.0 ends at -3.26, so the
    # 5.1 um stretch is uncovered from 2.5 to 2.6 um above it, on the tap at x 5.5 to 5.91
    assert line(lines, "ring 1:").endswith("um: more than 5 um without a contact near (5.705, -0.710)")
    assert lines[-1] == "guard rings: FAIL (3 problems)"


def test_contacts_stopping_along_a_side_fail(tmp_path, capsys):
    print("checking a vdd ring whose contacts stop half way up its right side")
    status, lines, _ = check(tmp_path, capsys, contact_gap=(0.0, float("inf")))
    assert status == 1
    assert "more than 5 um without a contact near (5.705, 2.660)" in line(lines, "ring 1:")


def test_gap_is_measured_along_the_ring(tmp_path, capsys):
    print("checking a 6 um stretch without licon1 on an empty ring 1 um wide inside")
    status, lines, rings = check(tmp_path, capsys, narrow_ring_gap=(-11.0, 6.0))

    # Contacts 1.41 um away across the hole must not cover the stretch
    narrow = line(lines, "ring 2:")
    assert narrow.startswith("ring 2: p-tap, net $")
    assert f"box {rings['narrow']} um: more than 5 um without a contact near" in narrow

    # The empty ring holds no first-stage device, so it alone does not fail the layout
    assert status == 0


def test_short_side_without_contacts_fails(tmp_path, capsys):
    print("checking a vss ring with no contact on its 3.7 um left side")
    status, lines, _ = check(tmp_path, capsys, vss_left_contacts=False)
    assert status == 1

    # The side is shorter than the gap limit, so only the side rule sees it
    assert line(lines, "ring 2:").endswith("um: no contacts on its left side")
    for text in devices(lines, "nfet"):
        assert text.endswith("(ring 2: no contacts on its left side)")
    assert lines[-1] == "guard rings: FAIL (2 problems)"


# Devices and nesting

def test_device_outside_the_ring_fails(tmp_path, capsys):
    print("checking a tail source drawn below the vdd ring")
    status, lines, _ = check(tmp_path, capsys, tail_outside=True)
    assert status == 1
    assert devices(lines, "tail side")[0].endswith("no closed n-tap ring round it")
    for text in devices(lines, "pair"):
        assert text.endswith("in ring 1 (n-tap on vdd)")
    assert lines[-1] == "guard rings: FAIL (1 problem)"


def test_inner_ring_on_the_tail_inside_a_vdd_ring_passes(tmp_path, capsys):
    print("checking a pair with its own tail ring inside the vdd ring")
    status, lines, _ = check(tmp_path, capsys, tail_ring="tail")
    assert status == 0
    assert line(lines, "ring 2:").startswith("ring 2: n-tap, net tail, ")
    for text in devices(lines, "pair"):
        assert text.endswith("in ring 1 (n-tap on vdd)")


def test_inner_vdd_ring_inside_an_open_one_holds_the_pair(tmp_path, capsys):
    print("checking a pair in a good inner vdd ring inside a vdd ring with cut met1")
    status, lines, _ = check(tmp_path, capsys, tail_ring="vdd", met1_gap=True)
    assert status == 1
    for text in devices(lines, "pair"):
        assert text.endswith("in ring 2 (n-tap on vdd)")
    assert devices(lines, "tail side")[0].endswith("(ring 1: met1 does not close over it)")
    assert lines[-1] == "guard rings: FAIL (1 problem)"


def test_shorted_supplies_fail(tmp_path, capsys):
    print("checking a layout whose vdd and vss rails are joined")
    status, lines, _ = check(tmp_path, capsys, short_supplies=True)
    assert status == 1
    assert "supplies: vdd and vss are one net" in lines
    assert lines[-1] == "guard rings: FAIL (1 problem)"


# Inputs the check cannot use

def test_missing_file_fails(tmp_path, capsys):
    print("checking a GDS that does not exist")
    assert guard_ring.main(["--gds", str(tmp_path / "missing.gds")]) == 2
    assert capsys.readouterr().out.splitlines()[-1] == "guard rings: FAIL (the check could not run)"


@pytest.mark.parametrize("content", ["text", "truncated"])
def test_garbled_file_fails(tmp_path, capsys, content):
    print(f"checking a garbled GDS ({content})")
    path = tmp_path / "garbled.gds"
    if content == "text":
        path.write_text("integrator_ota is not drawn here\n")
    else:
        drawing.draw(path)
        path.write_bytes(path.read_bytes()[:3000])
    assert guard_ring.main(["--gds", str(path)]) == 2
    assert "cannot be read" in capsys.readouterr().err


def test_missing_cell_fails(tmp_path, capsys):
    print("checking a GDS without the named top cell")
    path = tmp_path / "rings.gds"
    drawing.draw(path)
    assert guard_ring.main(["--gds", str(path), "--cell", "nocell"]) == 2
    assert "has no cell nocell" in capsys.readouterr().err


def test_missing_vinp_label_fails(tmp_path, capsys):
    print("checking a layout without the vinp label")
    path = tmp_path / "rings.gds"
    drawing.draw(path, vinp_label=False)
    assert guard_ring.main(["--gds", str(path)]) == 2
    captured = capsys.readouterr()
    assert captured.out.splitlines()[-1] == "guard rings: FAIL (the check could not run)"
    assert "no label vinp" in captured.err
