"""The reference pin's admittance, and the loop that sees it through vinp"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from ansatz_sizer import lut, netlist, reference, size
from ansatz_sizer.lut import corner_key
from ansatz_sizer.pin import PIN_FREQUENCIES, PIN_SWEEP, Pin, PinError
from ansatz_sizer.prediction import FREQUENCIES, Circuit, PredictionError, crossing, predict
from ansatz_sizer.requirement import load_requirement
from ansatz_sizer.sizing import SizingError, load
from ansatz_sizer.spice import TYPICAL, SpiceError, header, run

ROOT = Path(__file__).resolve().parents[1]
SECOND = ROOT / "requirements" / "second_integrator.toml"
RELAXED = ROOT / "designs" / "relaxed_ota" / "sizing.toml"
POINTS = len(PIN_FREQUENCIES)


def flat(conductance, capacitance):
    return Pin((conductance,) * POINTS, (capacitance,) * POINTS)


# The admittance between and beyond its points

def test_admittance_at_between_and_beyond_the_points():
    conductance = tuple(1e-6 * (index + 1) for index in range(POINTS))
    capacitance = tuple(1e-15 * (100 + 10 * index) for index in range(POINTS))
    pin = Pin(conductance, capacitance)
    at = pin.admittance(PIN_FREQUENCIES)
    omega = 2 * math.pi * np.array(PIN_FREQUENCIES)
    assert np.allclose(at.real, conductance) and np.allclose(at.imag / omega, capacitance)

    # Half way on a log axis between points 3 and 4 lies the mean of their values
    middle = math.sqrt(PIN_FREQUENCIES[3] * PIN_FREQUENCIES[4])
    between = pin.admittance([middle])[0]
    print(f"between points 3 and 4: {between.real * 1e6:.3f} uS, {between.imag / (2 * math.pi * middle) * 1e15:.2f} fF")
    assert between.real == pytest.approx(4.5e-6) and between.imag / (2 * math.pi * middle) == pytest.approx(135e-15)

    # Below the first point and above the last the end values hold
    outside = pin.admittance([1e5, 1e9])
    assert outside[0].real == pytest.approx(conductance[0]) and outside[1].real == pytest.approx(conductance[-1])
    assert outside[1].imag / (2 * math.pi * 1e9) == pytest.approx(capacitance[-1])


@pytest.mark.parametrize("change", ["short", "long", "nan", "infinite"])
def test_a_pin_of_the_wrong_length_or_not_finite_is_refused(change):
    values = {"short": (1e-6,) * (POINTS - 1), "long": (1e-6,) * (POINTS + 1),
              "nan": (math.nan,) + (1e-6,) * (POINTS - 1), "infinite": (1e-6,) * (POINTS - 1) + (math.inf,)}[change]
    with pytest.raises(PinError) as error:
        Pin(values, (1e-13,) * POINTS)
    print(f"{change}: {error.value}")
    with pytest.raises(PinError):
        Pin((1e-6,) * POINTS, values)


# The sizing file's pin arrays

def relaxed_text():
    return RELAXED.read_text()


def test_the_committed_sizings_carry_the_pin_at_every_corner():
    for cell in ("integrator_ota", "relaxed_ota"):
        sizing = load(ROOT / "designs" / cell / "sizing.toml")
        pins = {corner: sizing.pin(corner) for corner in sizing.levels}
        least = min(abs(1 / pin.admittance([1e7])[0]) for pin in pins.values())
        most = max(abs(1 / pin.admittance([1e7])[0]) for pin in pins.values())
        print(f"{cell}: {len(pins)} corners, pin impedance at 10 MHz {least:.0f} to {most:.0f} Ohm")
        assert len(pins) == 21 and 1e3 < least <= most < 1e5


@pytest.mark.parametrize("change", ["one_key", "short_list", "text_in_list", "not_a_list"])
def test_garbled_pin_arrays_are_refused(tmp_path, change):
    text = relaxed_text()
    if change == "one_key":
        text = re.sub(r"(?m)^pin_c_ff = .*\n", "", text, count=1)
    elif change == "short_list":
        text = re.sub(r"(?m)^(pin_g_us = \[)[^,]+, ", r"\1", text, count=1)
    elif change == "text_in_list":
        text = re.sub(r"(?m)^(pin_g_us = \[)[^,]+", r'\1"x"', text, count=1)
    else:
        text = re.sub(r"(?m)^pin_c_ff = .*$", "pin_c_ff = 300", text, count=1)
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(SizingError) as error:
        load(path)
    print(f"{change}: {error.value}")


def test_a_sizing_without_the_pin_loads_but_gives_no_pin(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(re.sub(r"(?m)^pin_[gc]_[uf][sf] = .*\n", "", relaxed_text()))
    sizing = load(path)
    assert sizing.level("typical")[0] > 0
    with pytest.raises(SizingError) as error:
        sizing.pin("typical")
    print(error.value)
    with pytest.raises(SizingError):
        size.levels_of(sizing, [TYPICAL])


# The reference step's deck and sweep

def test_the_deck_drives_every_pin_at_the_mim_low_corner():
    bias = size.bias_devices(size.shapes(load_requirement(SECOND).grid))
    text = reference.deck(TYPICAL, reference.candidates()[:2], bias, 2.5e-6)
    assert re.findall(r"(?m)^(ipin\d+) 0 (vcm\d+) dc 0 ac 1$", text) == [("ipin0", "vcm0"), ("ipin1", "vcm1")]
    assert re.search(r"(?m)^\.include \S+/continuous/parameters_cap_low\.spice$", text)
    assert text.index("parameters_cap_low") > text.index(".lib ")
    assert f"\n{PIN_SWEEP}\n" in text


def test_a_sweep_at_other_frequencies_is_refused(monkeypatch):
    monkeypatch.setattr(reference, "PIN_SWEEP", "ac dec 4 1meg 100meg")
    monkeypatch.setattr(reference, "candidates", lambda: (reference.DEFAULT,))
    bias = size.bias_devices(size.shapes(load_requirement(SECOND).grid))
    with pytest.raises(SpiceError) as error:
        reference.simulate([TYPICAL], bias, 2.5e-6, parallel=1)
    print(str(error.value)[:200])


def test_the_pin_against_the_block_netlist(tmp_path):
    # Second simulation: the relaxed block's own netlist with the requirement's wiring allowance on bda,
    # vinp on a quiet reference so that only the reference hangs on the pin, driven by 1 A at the pin,
    # against the sizing's pin at typical
    sizing = load(RELAXED)
    netlist.write(RELAXED, out_dir=tmp_path)
    cell = tmp_path / "relaxed_ota.spice"
    bda = load_requirement(SECOND).wiring["bda"]
    text, count = re.subn(r"(?im)^(\.ends\b.*)$", lambda found: f"cbdaw bda vss {bda:.6g}\n{found[1]}",
                          cell.read_text())
    assert count == 1, "the netlist must hold one subcircuit"
    cell.write_text(text)
    deck = "\n".join([
        "* relaxed block's pin admittance",
        header(TYPICAL).rstrip("\n"),
        f".include {reference.mim_low()}",
        f".include {tmp_path / 'relaxed_ota.spice'}",
        f".include {tmp_path / 'bias.spice'}",
        "vdd vdd 0 {vdd}",
        ".nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}",
        "ib ibias 0 {ibias}",
        "xdut ref vout vout vcm ibias vdd 0 relaxed_ota",
        "rcm vcm ref 1g",
        "ccm ref 0 1",
        "ipin 0 vcm dc 0 ac 1",
        ".control",
        PIN_SWEEP,
        "let y = 1 / v(vcm)",
        *[line for point in range(POINTS) for line in (
            f"let g_{point} = real(y[{point}])",
            f"let c_{point} = imag(y[{point}]) / (2 * pi * real(frequency[{point}]))",
            f"print g_{point} c_{point}")],
        ".endc", ".end"])
    names = [f"{kind}_{point}" for point in range(POINTS) for kind in "gc"]
    figures = run(deck, "pin_block", names).figures
    pin = sizing.pin("typical")
    for point in (0, 5, 7, 10):
        block = complex(figures[f"g_{point}"], 2 * math.pi * PIN_FREQUENCIES[point] * figures[f"c_{point}"])
        sized = pin.admittance([PIN_FREQUENCIES[point]])[0]
        print(f"{PIN_FREQUENCIES[point] / 1e6:6.2f} MHz: block {abs(block) * 1e6:8.3f} uS at "
              f"{math.degrees(math.atan2(block.imag, block.real)):6.2f} deg, sizing {abs(sized) * 1e6:8.3f} uS "
              f"at {math.degrees(math.atan2(sized.imag, sized.real)):6.2f} deg")
        assert abs(sized) == pytest.approx(abs(block), rel=0.02)
        assert abs(math.atan2(sized.imag, sized.real) - math.atan2(block.imag, block.real)) <= math.radians(1)


# The loop with vinp on the pin

@pytest.fixture(scope="module")
def relaxed_at_typical():
    requirement = load_requirement(SECOND)
    sizing = load(RELAXED)
    tables = lut.load_tables([TYPICAL])
    design = size.design_from_sizing(sizing)
    return requirement, sizing, tables, design


def loop_margins(relaxed_at_typical, pin):
    requirement, sizing, tables, design = relaxed_at_typical
    level = (*sizing.level("typical"), pin)
    circuit = Circuit(tables[corner_key(TYPICAL.process, TYPICAL.temp)], TYPICAL.vdd, design, requirement, level)
    _, on_pin = crossing(FREQUENCIES, circuit.transfer("loop"))
    _, quiet = crossing(FREQUENCIES, circuit.transfer("quiet_loop"))
    figures, _ = predict(tables, [TYPICAL], design, requirement, [level], exact=True, mim=False)
    return 180 + float(on_pin[0]), 180 + float(quiet[0]), float(figures["pm_deg"][0, 0])


def test_the_relaxed_loop_loses_phase_on_its_pin(relaxed_at_typical):
    _, sizing, _, _ = relaxed_at_typical
    on_pin, quiet, _ = loop_margins(relaxed_at_typical, sizing.pin("typical"))
    print(f"relaxed_ota at typical: {on_pin:.2f} deg with vinp on its pin, {quiet:.2f} deg on a quiet reference")
    assert quiet - on_pin >= 1.0


@pytest.mark.parametrize("case", ["pin_worse", "quiet_worse"])
def test_the_margin_is_the_lesser_of_both_loops(relaxed_at_typical, case):
    # A resistive pin of 15 kOhm lags the loop; 3 pF on the pin takes some loop gain and lowers the
    # crossover, so it leads
    pin = flat(1 / 15e3, 1e-15) if case == "pin_worse" else flat(1 / 15e3, 3e-12)
    on_pin, quiet, predicted = loop_margins(relaxed_at_typical, pin)
    print(f"{case}: {on_pin:.2f} deg on the pin, {quiet:.2f} deg quiet, predicted {predicted:.2f} deg")
    assert (on_pin < quiet) == (case == "pin_worse")
    assert predicted == pytest.approx(min(on_pin, quiet), abs=1e-9)


def test_a_loop_without_the_pin_is_refused(relaxed_at_typical):
    requirement, sizing, tables, design = relaxed_at_typical
    with pytest.raises(PredictionError) as error:
        predict(tables, [TYPICAL], design, requirement, [sizing.level("typical")], exact=True)
    print(error.value)
    with pytest.raises(PredictionError):
        predict(tables, [TYPICAL], design, requirement, [(*sizing.level("typical"), "not a pin")])


@pytest.mark.parametrize("deck", ["benches/loop.sp", "benches/relaxed_ota/loop.sp"])
def test_the_loop_benches_drive_vinp_from_the_own_pin(deck):
    # The instance takes the ports in order vinp vinn vout vcm ibias vdd vss
    text = (ROOT / deck).read_text()
    instances = re.findall(r"(?im)^xdut\s+(.*)$", text)
    assert len(instances) == 1, f"{deck} has {len(instances)} instances of the block"
    vinp, vinn, vout, vcm = instances[0].split()[:4]
    print(f"{deck}: vinp on {vinp}, vcm on {vcm}")
    assert vinp == vcm
    assert not re.search(rf"(?im)^\S+\s+{re.escape(vcm)}\s+\S+\s+\d", text), f"{deck} loads the pin with more"
