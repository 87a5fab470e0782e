"""Wiring capacitance of an extracted netlist"""

import pytest

from ansatz_sizer.wiring import WiringError, allowance, main

from ansatz_sizer import ROOT

SMALL = ROOT / "tests" / "cases" / "wiring" / "small.spice"


def test_the_small_case_against_its_sums():
    print("summing the small case")
    values = allowance(SMALL)

    # Sums of the case's capacitors: x to vout 20 + 10, x elsewhere 10 + 5, mir 5 + 7, tail 20 + 3,
    # vout 50 + 5 besides x, bda 6 + 2
    expected = {"x_ff": 15.0, "x_to_vout_ff": 30.0, "mir_ff": 12.0, "tail_ff": 23.0, "vout_ff": 55.0,
                "bda_ff": 8.0}
    assert values == pytest.approx(expected, abs=1e-9)


def test_the_terminal_order_does_not_matter(tmp_path):
    print("swapping the terminals of every capacitor")
    lines = []
    for line in SMALL.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Cw"):
            fields[1], fields[2] = fields[2], fields[1]
            line = " ".join(fields)
        lines.append(line)
    swapped = tmp_path / "swapped.spice"
    swapped.write_text("\n".join(lines) + "\n")
    assert allowance(swapped) == pytest.approx(allowance(SMALL), abs=1e-9)


@pytest.mark.parametrize("change, says", [
    (("Cw2 x__a_1_2n4 vss 10e-15", "Cw2 x__a_1_2n4 vss"), "two nodes and a value"),
    (("Cw2 x__a_1_2n4 vss 10e-15", "Cw2 x__a_1_2n4 vss 10f"), "not a plain number"),
    (("Cw2 x__a_1_2n4 vss 10e-15", "Cw2 x__a_1_2n4 vss -1e-18"), "negative"),
    (("Cw2 x__a_1_2n4 vss 10e-15", "Lw2 x__a_1_2n4 vss 10e-15"), "unexpected line"),
])
def test_a_garbled_line_fails(tmp_path, change, says):
    print(f"garbling the case: {change[1]}")
    text = SMALL.read_text()
    assert change[0] in text
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace(change[0], change[1]))
    with pytest.raises(WiringError, match=says):
        allowance(garbled)


def test_a_missing_net_or_file_fails(tmp_path):
    print("dropping the tail net, every capacitor, and the file")
    no_tail = tmp_path / "no_tail.spice"
    no_tail.write_text("\n".join(line for line in SMALL.read_text().splitlines() if "tail" not in line) + "\n")
    with pytest.raises(WiringError, match="no net tail"):
        allowance(no_tail)
    no_caps = tmp_path / "no_caps.spice"
    no_caps.write_text("\n".join(line for line in SMALL.read_text().splitlines() if not line.startswith("Cw")) + "\n")
    with pytest.raises(WiringError, match="no capacitor"):
        allowance(no_caps)
    with pytest.raises(WiringError, match="not found"):
        allowance(tmp_path / "absent.spice")
    assert main([str(tmp_path / "absent.spice")]) == 2
