"""Common-mode reference step"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from ansatz_sizer import reference, size
from ansatz_sizer.requirement import load_requirement
from ansatz_sizer.sizing import SizingError, load
from ansatz_sizer.spice import TYPICAL, Corner, SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"
GRID = load_requirement().grid


def test_margin_just_inside_and_just_past_an_edge():
    windows = [(0.30, 0.50), (0.40, 0.70)]
    inside = np.array([[0.301], [0.699]])
    past = np.array([[0.299], [0.699]])
    print(f"margins: inside {reference.margins(inside, windows)}, past {reference.margins(past, windows)}")
    assert reference.margins(inside, windows)[0] == pytest.approx(0.001)
    assert reference.margins(past, windows)[0] == pytest.approx(-0.001)


def test_choice_in_both_orders_and_the_first_on_a_tie():
    windows = [(0.30, 0.50), (0.40, 0.70)]
    for columns, expected in (([0.40, 0.32], 0), ([0.32, 0.40], 1)):
        vcm = np.array([columns, [0.55, 0.55]])
        index, margin = reference.choose(vcm, windows)
        print(f"levels {columns}: candidate {index}, {margin * 1e3:.1f} mV")
        assert index == expected
    tied = np.array([[0.40, 0.40], [0.55, 0.55]])
    assert reference.choose(tied, windows)[0] == 0


def test_a_corner_without_a_window_is_never_inside():
    vcm = np.array([[0.40], [0.55]])
    assert reference.margins(vcm, [(0.30, 0.50), (math.nan, math.nan)])[0] == -math.inf


def test_levels_and_windows_of_different_corner_counts_are_refused():
    with pytest.raises(reference.ReferenceError):
        reference.margins(np.array([[0.4]]), [(0.3, 0.5), (0.3, 0.5)])


def test_each_copy_has_its_own_supply_and_the_bias_another():
    bias = size.bias_devices(size.shapes(GRID))
    text = reference.deck(TYPICAL, reference.candidates()[:2], bias, 2.5e-6)
    supplies = re.findall(r"(?m)^(v\w+) (\w+) 0 \{vdd\}$", text)
    print(f"supplies: {supplies}")
    assert supplies == [("vbias", "vddb"), ("vdd0", "vdd0"), ("vdd1", "vdd1")]
    assert re.search(r"(?m)^XM8_1 ibias ibias vddb vddb ", text)
    assert re.search(r"(?m)^XMLA_1_1 shift1 ibf1 vdd1 vdd1 ", text)
    assert re.search(r"(?m)^XMRP_1_1 ibf1 0 ibias vdd1 ", text)
    assert re.search(r"(?m)^XMLS_0_1 level0 cmn 0 0 ", text)


def test_one_level_at_typical_against_a_second_run():
    # The candidates share one deck; a deck of the default alone must give the same level and current
    bias = size.bias_devices(size.shapes(GRID))
    both = reference.simulate([TYPICAL], bias, 2.5e-6, parallel=1)
    index = reference.candidates().index(reference.DEFAULT)
    alone_deck = reference.deck(TYPICAL, [reference.DEFAULT], bias, 2.5e-6)
    from ansatz_sizer.spice import run
    alone = run(alone_deck, "reference_alone", ("vcm_0", "idd_0"))
    print(f"default at typical: {both.vcm[0, index]:.6f} V {both.idd[0, index] * 1e6:.4f} uA together, "
          f"{alone.figures['vcm_0']:.6f} V {alone.figures['idd_0']:.4f} uA alone")
    assert both.vcm[0, index] == pytest.approx(alone.figures["vcm_0"], abs=1e-6)
    assert both.idd[0, index] * 1e6 == pytest.approx(alone.figures["idd_0"], rel=1e-4)


def test_reference_current_against_its_mirrors():
    # Hand figure: MLA and MB5 from the bias, and MB2's share of the tail into MB8 and, at MB9's ratio,
    # into the pin branch, within the mirrors' own error
    bias = size.bias_devices(size.shapes(GRID))
    levels = reference.simulate([TYPICAL], bias, 2.5e-6, parallel=1)
    sizes = reference.sizes(reference.DEFAULT)
    unit = 2.5 / bias["M8"][4]
    tail = sizes["MB5"][2] * unit
    share = sizes["MB2"][2] / (sizes["MB1"][2] + sizes["MB2"][2])
    hand = sizes["MLA"][2] * unit + tail + tail * share * (1 + sizes["MB9"][2] / sizes["MB8"][2])
    simulated = levels.idd[0, reference.candidates().index(reference.DEFAULT)] * 1e6
    print(f"reference current at typical: {simulated:.3f} uA simulated, {hand:.3f} uA from the mirror ratios")
    assert simulated == pytest.approx(hand, rel=0.15)


def test_a_failed_run_stops_the_step(monkeypatch):
    bad = Corner("typical", "nokit", 1.5, 27)
    with pytest.raises(SpiceError):
        reference.simulate([bad], size.bias_devices(size.shapes(GRID)), 2.5e-6, parallel=1)


@pytest.mark.parametrize("change", ["drop", "garble", "extra", "negative"])
def test_missing_or_garbled_levels_are_refused(tmp_path, change):
    text = (CASES / "sizing.toml").read_text()
    if change == "drop":
        text = text[:text.index("# The reference's pin level")]
    elif change == "garble":
        text = text.replace("[level.typical]\nvcm_v = ", "[level.typical]\nvcm_v = \"x\"\n#", 1)
    elif change == "extra":
        text = text.replace("[level.typical]\n", "[level.typical]\nvcm_mv = 1\n", 1)
    else:
        text = re.sub(r"(\[level\.typical\]\nvcm_v = )", r"\1-", text, count=1)
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(SizingError) as error:
        load(path)
    print(f"{change}: {error.value}")


def test_a_corner_without_a_level_is_refused():
    sizing = load(CASES / "sizing.toml")
    with pytest.raises(SizingError):
        sizing.level("nocorner")
    vcm, current = sizing.level("typical")
    assert 0 < vcm < 1.5 and 0 < current < 1e-4
