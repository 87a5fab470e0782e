"""Lookup table tests"""

import re

import numpy as np
import pytest

from ansatz_sizer import BUILD, lut, spice
from ansatz_sizer.lut import Table, TableError
from ansatz_sizer.netlist import diffusion, finger_junctions, micrometres
from ansatz_sizer.spice import TYPICAL, corners_from_limits, header, run

TYPICAL_TABLE = BUILD / "lut" / "tt_27.npz"


@pytest.fixture(scope="module")
def table():
    if not TYPICAL_TABLE.is_file():
        pytest.fail(f"{TYPICAL_TABLE} is missing; 'make run' builds the tables")
    return Table(TYPICAL_TABLE)


@pytest.fixture(autouse=True)
def runs_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS", tmp_path / "runs")


def test_one_model_load_per_corner():
    corners = corners_from_limits()
    pairs = lut.table_corners(corners)
    print(f"{len(corners)} corners need {len(pairs)} tables: {', '.join(pairs)}")
    assert len(pairs) == len({(corner.process, corner.temp) for corner in corners})
    for process, temp in pairs.values():
        text = lut.deck(process, temp)
        assert len(re.findall(r"(?im)^\.lib\s", text)) == 1
        assert len(re.findall(r"(?im)^\.include\s", text)) == 0
        assert text.count("\ndc vg ") == len(lut.VSB)


@pytest.mark.parametrize("nf_form", [False, True], ids=["fingers", "nf_form"])
@pytest.mark.parametrize("kind, length, fingers, vgs, vds", [
    ("nfet", 1.0, 4, 0.55, 0.45),
    ("pfet", 0.5, 1, 0.62, 0.35),
    ("pfet", 2.0, 16, 0.48, 0.8),
])
def test_table_point_against_direct_operating_point(table, kind, length, fingers, vgs, vds, nf_form):
    # Compare the finger form with one finger carrying its share of the diffusion, and the nf form
    # with one instance of every finger
    model = lut.KINDS[kind]
    width = lut.FINGER_WIDTH[kind] * fingers
    if nf_form:
        junctions = diffusion(width, fingers)
        instance = f"W={micrometres(width)} nf={fingers}"
        per = fingers
    else:
        junctions = finger_junctions(width, fingers)
        instance = f"W={micrometres(lut.FINGER_WIDTH[kind])} nf=1"
        per = 1
    junctions = " ".join(f"{key}={micrometres(value)}" for key, value in junctions.items())
    sign = 1 if kind == "nfet" else -1
    fields = ("id", "gm", "gds", "cgg", "capbd")
    lines = ["* one device at a table point", header(TYPICAL).rstrip("\n"),
             f"vg g 0 {sign * vgs}", f"vd d 0 {sign * vds}",
             f"xm d g 0 0 {model} L={micrometres(length)} {instance} {junctions}",
             ".control", "op"]
    for field in fields:
        lines += [f"let op_{field} = abs(@m.xm.m{model}[{field}]) / {per}", f"print op_{field}"]
    lines += [".endc", ".end"]
    direct = run("\n".join(lines), "lut_point", [f"op_{field}" for field in fields]).figures

    device = table.device(kind, [length], [fingers], nf_form=nf_form)
    values = table.lookup(device, fields, vgs, vds)
    for field in fields:
        looked_up = abs(float(values[field][0]))
        print(f"{kind} L={length} nf={fingers} nf_form={nf_form} {field}: table {looked_up:.5e}, "
              f"operating point {direct[f'op_{field}']:.5e}")
        assert looked_up == pytest.approx(direct[f"op_{field}"], rel=0.01)


def test_gate_voltage_inverts_the_current(table):
    device = table.device("pfet", [1.0, 1.0], [4, 4])
    vgs = np.array([0.45, 0.7])
    current = table.lookup(device, ("id",), vgs, 0.5)["id"]
    back = table.gate_voltage(device, current, 0.5)
    print(f"gate voltages {vgs} back as {back}")
    assert np.allclose(back, vgs, atol=2e-3)


def test_finger_blend_lies_between_the_swept_counts(table):
    def read(fingers, field, nf_form):
        device = table.device("pfet", [1.0], [fingers], nf_form=nf_form)
        return table.lookup(device, (field,), 0.5, 0.5)[field][0]

    low, middle, high = (read(count, "id", True) for count in (4, 8, 16))
    print(f"per-finger current of the nf form at nf 4, 8, 16: {low:.4e}, {middle:.4e}, {high:.4e}")
    assert min(low, high) <= middle <= max(low, high)
    low, middle, high = (read(count, "capbd", False) for count in (4, 8, 16))
    print(f"per-finger drain junction of the finger form at nf 4, 8, 16: {low:.4e}, {middle:.4e}, {high:.4e}")
    assert min(low, high) <= middle <= max(low, high) and low != high


def test_finger_form_current_does_not_depend_on_the_count(table):
    currents = [table.lookup(table.device("nfet", [0.5], [count]), ("id",), 0.6, 0.6)["id"][0]
                for count in (1, 4, 8, 16, 40)]
    print(f"per-finger current of the finger form at nf 1, 4, 8, 16, 40: {currents}")
    assert max(currents) == min(currents)


def test_table_without_a_single_finger_sweep_fails(tmp_path):
    with np.load(TYPICAL_TABLE) as data:
        content = {key: data[key] for key in data.files}
    content["fingers"] = np.array([2, 4, 16])
    path = tmp_path / "tt_27.npz"
    np.savez(path, **content)
    with pytest.raises(TableError, match="first swept finger count must be 1"):
        Table(path)


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(TableError, match="not found"):
        Table(tmp_path / "tt_27.npz")


def test_garbled_table_file_fails(tmp_path):
    path = tmp_path / "tt_27.npz"
    path.write_bytes(b"not a table")
    with pytest.raises(TableError, match="not a readable table file"):
        Table(path)


def test_table_with_a_missing_array_fails(tmp_path, table):
    with np.load(TYPICAL_TABLE) as data:
        content = {key: data[key] for key in data.files if key != "pfet"}
    path = tmp_path / "tt_27.npz"
    np.savez(path, **content)
    with pytest.raises(TableError, match="missing pfet"):
        Table(path)


def test_table_with_a_value_that_is_not_finite_fails(tmp_path):
    with np.load(TYPICAL_TABLE) as data:
        content = {key: data[key] for key in data.files}
    content["nfet"] = content["nfet"].copy()
    content["nfet"][0, 0, 0, 0, 0, 0] = np.nan
    path = tmp_path / "tt_27.npz"
    np.savez(path, **content)
    with pytest.raises(TableError, match="not finite"):
        Table(path)


def test_length_not_in_the_table_fails(table):
    with pytest.raises(TableError, match="no pfet table for L"):
        table.device("pfet", [0.6], [1])


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "sweep0.raw"
    path.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                     b"\t0\tv(v-sweep)\tvoltage\n\t1\tx\tvoltage\nBinary:\n" + b"\0" * 40)
    with pytest.raises(TableError, match="bytes of data"):
        lut.read_raw(path)
    with pytest.raises(TableError, match="not found"):
        lut.read_raw(tmp_path / "sweep9.raw")


def test_wrong_kit_process_fails():
    with pytest.raises(TableError, match="nokit"):
        lut.deck("nokit", 27.0)
