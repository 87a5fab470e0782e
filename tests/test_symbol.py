"""xschem symbol tests"""

import os
import stat
from pathlib import Path

import pytest

from ansatz_sizer import netlist, symbol
from ansatz_sizer.requirement import default_cell
from ansatz_sizer.symbol import SymbolError
from ansatz_sizer.topology import PORTS

CELL = default_cell()
CASES = Path(__file__).parent / "cases" / "symbol"
TESTBENCH = CASES / "unity_ugf.sch"
RCFILE = CASES / "xschemrc"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp(CELL)
    netlist.write(out_dir=folder)
    print(f"netlist written to {folder}")
    return folder


def swapped(first, second):
    """The generated symbol with the pin boxes of two ports exchanged in the file."""
    lines = symbol.text().splitlines(keepends=True)
    places = [next(index for index, line in enumerate(lines) if line.startswith("B 5 ") and f"name={name} " in line)
              for name in (first, second)]
    lines[places[0]], lines[places[1]] = lines[places[1]], lines[places[0]]
    return "".join(lines)


def planted(tmp_path, text):
    path = tmp_path / "copy" / f"{CELL}.sym"
    path.parent.mkdir()
    path.write_text(text)
    return path


# Generator

def test_generator_writes_the_committed_symbol(tmp_path):
    out = symbol.write(tmp_path / f"{CELL}.sym")
    print(f"wrote {out}, comparing it with {symbol.COMMITTED}")
    assert out.read_bytes() == symbol.COMMITTED.read_bytes()
    assert "Generated file" in symbol.COMMITTED.read_text().splitlines()[2]


def test_symbol_pins_follow_the_subcircuit():
    pins = symbol.symbol_pins(symbol.COMMITTED)
    print(f"pins of the committed symbol: {pins}")
    assert tuple(name for name, _ in pins) == PORTS
    assert dict(pins) == {"vinp": "in", "vinn": "in", "vout": "out", "vcm": "out", "ibias": "in",
                          "vdd": "inout", "vss": "inout"}


def test_generator_refuses_a_pin_table_without_a_port(monkeypatch, tmp_path):
    pins = dict(symbol.PINS)
    del pins["vcm"]
    monkeypatch.setattr(symbol, "PINS", pins)
    out = tmp_path / f"{CELL}.sym"
    print("writing a symbol from a pin table without vcm")
    with pytest.raises(SymbolError, match=r"missing \['vcm'\]"):
        symbol.write(out)
    assert not out.exists()


@pytest.mark.parametrize("place, message", [((-100, 80), "not 20 outside"), ((-90, 0), "not 20 outside"),
                                            ((-100, -20), "share a place")])
def test_generator_refuses_a_pin_off_the_body(monkeypatch, place, message):
    pins = dict(symbol.PINS, vinp=("in", *place))
    monkeypatch.setattr(symbol, "PINS", pins)
    print(f"placing vinp at {place}")
    with pytest.raises(SymbolError, match=message):
        symbol.text()


def test_generator_refuses_an_unknown_direction(monkeypatch):
    monkeypatch.setattr(symbol, "PINS", dict(symbol.PINS, ibias=("bias", -100, 40)))
    print("giving ibias the direction 'bias'")
    with pytest.raises(SymbolError, match="direction 'bias'"):
        symbol.text()


# xschem netlist

def test_xschem_netlists_the_instance_in_port_order(tmp_path):
    netlist_path = symbol.netlist_schematic(symbol.COMMITTED, TESTBENCH, RCFILE, tmp_path, log=print)
    nets, cell = symbol.instance_nets(netlist_path)
    print(f"xschem wrote {netlist_path}: xdut {' '.join(nets)} {cell}")
    assert (tuple(nets), cell) == (PORTS, CELL)
    assert symbol.check_instance(netlist_path) == []


# Loop crossing against the loop bench

def test_symbol_testbench_matches_the_loop_bench(built):
    passed, problems, measured = symbol.check(symbol.COMMITTED, TESTBENCH, RCFILE, built)
    print(f"measured (xschem testbench, loop bench): {measured}")
    assert passed, problems
    ugf, loop_ugf = measured["ugf_mhz"]
    assert abs(ugf / loop_ugf - 1) <= 0.02


@pytest.mark.parametrize("ratio, passes", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_crossing_bound_in_both_orders(ratio, passes):
    measured = {"ugf_mhz": (30.0 * ratio, 30.0), "pm_deg": (65.0, 65.0)}
    problems = symbol.compare(measured)
    print(f"ratio {ratio:.5f}: {problems or 'passed'}")
    assert (problems == []) == passes


@pytest.mark.parametrize("shift, passes", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_phase_bound_in_both_orders(shift, passes):
    measured = {"ugf_mhz": (30.0, 30.0), "pm_deg": (65.0 + shift, 65.0)}
    problems = symbol.compare(measured)
    print(f"phase shift {shift:+.2f} deg: {problems or 'passed'}")
    assert (problems == []) == passes


@pytest.mark.parametrize("first, second, seen_by", [("vinp", "vinn", "phase margin off"), ("vout", "vcm", "ngspice")])
def test_swapped_pins_fail(built, tmp_path, first, second, seen_by):
    path = planted(tmp_path, swapped(first, second))
    print(f"symbol copy with {first} and {second} swapped: {path}")
    passed, problems, _ = symbol.check(path, TESTBENCH, RCFILE, built)
    assert not passed
    assert any(problem.startswith("nets ") for problem in problems), problems
    assert any(seen_by in problem for problem in problems), problems


# Checks that cannot run

def test_missing_xschem_fails(built, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    print(f"PATH={tmp_path}, which holds no xschem")
    with pytest.raises(SymbolError, match="xschem is not on PATH"):
        symbol.check(symbol.COMMITTED, TESTBENCH, RCFILE, built)


def test_xschem_that_writes_nothing_fails(built, monkeypatch, tmp_path):
    fake = tmp_path / "bin" / "xschem"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'l_s_d(): Symbol not found: integrator_ota.sym'\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    print(f"xschem replaced by {fake}, which writes no netlist and exits 0")
    with pytest.raises(SymbolError, match="Symbol not found.*\n.*wrote no netlist"):
        symbol.check(symbol.COMMITTED, TESTBENCH, RCFILE, built)


@pytest.mark.parametrize("garble", ["binary", "no version", "broken pin", "pin without dir", "no pins"])
def test_garbled_symbol_fails(built, tmp_path, garble):
    text = symbol.text()
    if garble == "binary":
        path = tmp_path / f"{CELL}.sym"
        path.write_bytes(b"\xff\xfe\x00garbage")
    else:
        if garble == "no version":
            text = text.split("\n", 1)[1]
        elif garble == "broken pin":
            text = text.replace("B 5 -102.5 -42.5 -97.5 -37.5 {name=vinp dir=in}", "B 5 -102.5 -42.5 {name=vinp")
        elif garble == "pin without dir":
            text = text.replace("{name=vout dir=out}", "{name=vout}")
        else:
            text = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("B 5 "))
        path = planted(tmp_path, text)
    print(f"garbled symbol ({garble}): {path}")
    with pytest.raises(SymbolError):
        symbol.check(path, TESTBENCH, RCFILE, built)


def test_missing_inputs_fail(built, tmp_path):
    for arguments, what in (((tmp_path / "none.sym", TESTBENCH, RCFILE, built), "symbol"),
                            ((symbol.COMMITTED, tmp_path / "none.sch", RCFILE, built), "testbench"),
                            ((symbol.COMMITTED, TESTBENCH, tmp_path / "xschemrc", built), "xschemrc"),
                            ((symbol.COMMITTED, TESTBENCH, RCFILE, tmp_path), "block netlist")):
        print(f"missing {what}")
        with pytest.raises(SymbolError, match=f"{what} .* does not exist"):
            symbol.check(*arguments)


def test_testbench_without_the_instance_fails(tmp_path):
    bench = tmp_path / "no_instance.sch"
    bench.write_text("".join(line for line in TESTBENCH.read_text().splitlines(keepends=True)
                             if not line.startswith("C {integrator_ota.sym}")))
    print(f"testbench without xdut: {bench}")
    with pytest.raises(SymbolError) as caught:
        netlist_path = symbol.netlist_schematic(symbol.COMMITTED, bench, RCFILE, tmp_path / "run", log=print)
        symbol.check_instance(netlist_path)
    print(f"refused: {caught.value}")
