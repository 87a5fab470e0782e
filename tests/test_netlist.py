"""Netlist step tests"""

import os
import re
import shutil
import stat
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ansatz_sizer import ROOT, netlist
from ansatz_sizer.requirement import default_cell
from ansatz_sizer.sizing import load
from ansatz_sizer.topology import PORTS

CELL = default_cell()
CASES = Path(__file__).parent / "cases" / "netlist"
SIZING = CASES / "sizing.toml"
DESIGN_SIZING = ROOT / "designs" / CELL / "sizing.toml"
RELAXED_SIZING = Path(__file__).parent / "cases" / "layout" / "relaxed_ota_provisional.toml"
OUTPUTS = (f"{CELL}.spice", "bias.spice", "netlist_report.txt")
PLAIN_NUMBER = re.compile(r"^[0-9]+(\.[0-9]+)?$")

# Hand-worked junction geometry of whole devices: 0.29 um strips, drain ceil(nf/2) strips, source the rest
HAND_JUNCTIONS = {
    "xm1": {"ad": 14.5, "as": 15.08, "pd": 114.5, "ps": 119.08},   # 2 um x 50: 25 and 26 strips
    "xm6": {"ad": 2.9, "as": 2.9, "pd": 25.8, "ps": 25.8},         # 1 um x 19: 10 and 10 strips
    "xmls": {"ad": 0.29, "as": 0.29, "pd": 2.58, "ps": 2.58},      # 1 um x 1: 1 and 1 strip
    "xm11": {"ad": 0.58, "as": 0.58, "pd": 5.16, "ps": 5.16},      # 1 um x 3: 2 and 2 strips
}


def instances(text):
    """Cell, ports and {instance: (model, nodes, {parameter: text})}, read independently of the product."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    assert joined[0].lower().startswith(".subckt"), joined[0]
    assert joined[-1].lower().startswith(".ends"), joined[-1]
    header = joined[0].split()
    devices = {}
    for statement in joined[1:-1]:
        tokens = statement.split()
        assert tokens[0][0] in "xX", statement
        names = [token for token in tokens[1:] if "=" not in token]
        params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
        devices[tokens[0].lower()] = (names[-1], tuple(names[:-1]), params)
    return header[1], tuple(header[2:]), devices


def device_set(text):
    _, _, devices = instances(text)
    rows = set()
    for name, (model, nodes, params) in devices.items():
        sizes = tuple(float(params[key]) if key in params else None
                      for key in ("w", "l", "nf", "ad", "as", "pd", "ps"))
        rows.add((name, model, nodes) + sizes)
    return rows


def finger_counts(path):
    """{device instance stem: nf} from a sizing file, e.g. {"xm1": 50}."""
    data = tomllib.loads(Path(path).read_text())
    return {f"x{name.lower()}": entry["nf"] for name, entry in data["device"].items()}


def fingers_of(devices, stem):
    """{finger index: instance} of one device, xm1 -> xm1_1 .. xm1_nf."""
    pattern = re.compile(rf"^{re.escape(stem)}_([0-9]+)$")
    return {int(match.group(1)): devices[name] for name in devices if (match := pattern.match(name))}


def expected_sizes(path):
    """{instance: (W, L, nf)}, one instance a finger at the per-finger width."""
    data = tomllib.loads(Path(path).read_text())
    sizes = {}
    for name, entry in data["device"].items():
        for index in range(1, entry["nf"] + 1):
            sizes[f"x{name.lower()}_{index}"] = (entry["w"], entry["l"], 1)
    for name, entry in data["capacitor"].items():
        for unit in range(1, entry["units"] + 1):
            sizes[f"x{name.lower()}{unit}"] = (entry["w"], entry["l"], None)
    return sizes


def run(tmp_path, *args, sizing=SIZING, environment=None, monkeypatch=None):
    out = tmp_path / "out"
    if environment:
        for key, value in environment.items():
            monkeypatch.setenv(key, value)
    status = netlist.main(["--sizing", str(sizing), "--out", str(out), *args])
    return status, out


def report(out):
    return (out / "netlist_report.txt").read_text()


def require_hdl21():
    python = netlist.HDL21_PYTHON
    assert python.is_file(), f"{python} is missing; build it with `python3 -m venv .venv-hdl21` " \
                             "and `.venv-hdl21/bin/pip install hdl21==7.0.0 sky130-hdl21==7.0.0`"


@pytest.fixture(autouse=True)
def no_override(monkeypatch):
    monkeypatch.delenv("ANSATZ_HDL21_PYTHON", raising=False)


# Both paths

@pytest.mark.parametrize("sizing", [SIZING, DESIGN_SIZING, RELAXED_SIZING], ids=["case", "design", "relaxed"])
def test_paths_agree(tmp_path, sizing, capsys):
    require_hdl21()
    status, hdl21_out = run(tmp_path / "hdl21", "--path", "hdl21", sizing=sizing)
    assert status == 0
    assert "netlist path: hdl21" in capsys.readouterr().out
    assert report(hdl21_out).startswith("path: hdl21\n")
    status, plain_out = run(tmp_path / "plain", "--path", "plain", sizing=sizing)
    assert status == 0
    assert report(plain_out).startswith("path: plain\n")

    name = load(sizing).cell
    hdl21_text = (hdl21_out / f"{name}.spice").read_text()
    plain_text = (plain_out / f"{name}.spice").read_text()
    print(f"comparing {len(device_set(plain_text))} instances of {name} on both paths")
    assert device_set(hdl21_text) == device_set(plain_text)
    for text in (hdl21_text, plain_text):
        cell, ports, devices = instances(text)
        assert (cell, ports) == (name, PORTS)
        nets = {node for _, nodes, _ in devices.values() for node in nodes}
        assert nets == set(PORTS) | {"tail", "mir", "x", "cmn", "ibf", "shift", "level", "btail", "bda", "bdb", "bpd"}
    assert (hdl21_out / "bias.spice").read_text() == (plain_out / "bias.spice").read_text()


def test_auto_prefers_hdl21(tmp_path, capsys):
    require_hdl21()
    status, out = run(tmp_path)
    assert status == 0
    assert "netlist path: hdl21" in capsys.readouterr().out
    assert report(out).startswith("path: hdl21\nsizing: tests/cases/netlist/sizing.toml\nrequested: --path auto\n")


def test_hdl21_extras_are_kit_defaults(tmp_path):
    require_hdl21()
    status, out = run(tmp_path, "--path", "hdl21")
    assert status == 0
    _, _, devices = instances((out / f"{CELL}.spice").read_text())
    extras = {key: value for _, _, params in devices.values() for key, value in params.items()
              if key not in ("w", "l", "nf", "ad", "as", "pd", "ps")}
    print(f"hdl21 extra parameters: {sorted(extras)}")
    assert "nrd" not in extras and "nrs" not in extras
    for key, value in extras.items():
        assert float(value) == netlist.KIT_DEFAULTS[key], (key, value)


@pytest.mark.parametrize("path", ["hdl21", "plain"])
def test_sizes_are_plain_micrometres(tmp_path, path):
    if path == "hdl21":
        require_hdl21()
    status, out = run(tmp_path, "--path", path)
    assert status == 0
    text = (out / f"{CELL}.spice").read_text()
    _, _, devices = instances(text)
    expected = expected_sizes(SIZING)
    assert set(devices) == set(expected)
    for name, (model, nodes, params) in devices.items():
        for key in ("w", "l", "nf", "ad", "as", "pd", "ps"):
            if key in params:
                assert PLAIN_NUMBER.match(params[key]), f"{name} {key}={params[key]}"
        width, length, fingers = expected[name]
        assert float(params["w"]) == pytest.approx(width, rel=1e-9), name
        assert float(params["l"]) == pytest.approx(length, rel=1e-9), name
        if fingers is not None:
            assert int(params["nf"]) == fingers, name

    # Compare each finger with its share of the hand totals, printed to 1e-6 um
    counts = finger_counts(SIZING)
    for stem, junctions in HAND_JUNCTIONS.items():
        fingers = fingers_of(devices, stem)
        assert len(fingers) == counts[stem], (path, stem)
        for key, total in junctions.items():
            values = [float(params[key]) for _, _, params in fingers.values()]
            for value in values:
                assert value == pytest.approx(total / counts[stem], abs=1e-6), (path, stem, key, value)
            assert sum(values) == pytest.approx(total, abs=1e-6 * counts[stem]), (path, stem, key)
            print(f"{path} {stem} {key}: {len(values)} fingers of {values[0]} sum to {sum(values):.6f}, hand {total}")


@pytest.mark.parametrize("sizing", [SIZING, DESIGN_SIZING], ids=["case", "design"])
@pytest.mark.parametrize("path", ["hdl21", "plain"])
def test_one_instance_a_finger(tmp_path, path, sizing):
    if path == "hdl21":
        require_hdl21()
    status, out = run(tmp_path, "--path", path, sizing=sizing)
    assert status == 0
    _, _, devices = instances((out / f"{CELL}.spice").read_text())
    counts = finger_counts(sizing)
    print(f"{path}: {len(devices)} instances, {sum(counts.values())} fingers of {len(counts)} transistors")

    # Check finger indices 1 .. nf, all fingers alike
    transistors = set()
    for stem, count in counts.items():
        fingers = fingers_of(devices, stem)
        assert sorted(fingers) == list(range(1, count + 1)), (stem, count, sorted(fingers))
        kinds = {(model, nodes, tuple(sorted(params.items()))) for model, nodes, params in fingers.values()}
        assert len(kinds) == 1, (stem, kinds)
        transistors |= {f"{stem}_{index}" for index in fingers}
    assert all(name.startswith("xc") for name in set(devices) - transistors), sorted(set(devices) - transistors)

    # Check multipliers, which Hdl21 writes as mult=1 m=1
    for name, (_, _, params) in devices.items():
        for key in ("m", "mult", "mf"):
            if key in params:
                assert float(params[key]) == 1.0, (name, key, params[key])


def test_mim_units_repeated(tmp_path):
    status, out = run(tmp_path, "--path", "plain")
    assert status == 0
    _, _, devices = instances((out / f"{CELL}.spice").read_text())
    units = sorted(name for name in devices if name.startswith("xcc"))
    assert units == ["xcc1", "xcc2", "xcc3"]
    assert all(devices[name][1] == ("x", "vout") and "m" not in devices[name][2] for name in units)


# Fallback

def test_missing_hdl21_environment_falls_back(tmp_path, monkeypatch, capsys):
    made_up = tmp_path / "no-such-venv" / "bin" / "python"
    status, out = run(tmp_path, environment={"ANSATZ_HDL21_PYTHON": str(made_up)}, monkeypatch=monkeypatch)
    assert status == 0
    printed = capsys.readouterr().out
    assert "netlist path: plain" in printed
    text = report(out)
    assert text.startswith("path: plain\n")
    assert "fallback: no Hdl21 environment" in text and str(made_up) in text
    assert (out / f"{CELL}.spice").read_text() == netlist.plain_spice(load(SIZING))


def test_python_without_hdl21_falls_back(tmp_path):
    status, out = run(tmp_path, "--hdl21-python", sys.executable)
    assert status == 0
    text = report(out)
    assert text.startswith("path: plain\n")
    assert "No module named 'hdl21'" in text


def fake_python(tmp_path):
    fake = tmp_path / "fake_hdl21_python"
    shutil.copy(CASES / "fake_hdl21_python", fake)
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    return fake


@pytest.mark.parametrize("fault, message", [
    ("unit", "xcc1: w=16u is not a plain number"),
    ("swap", "xm4_20: nodes mir x vss vss, expected x mir vss vss"),
    ("multiplier", "xm1_1: m=2, expected 1"),
    ("folded", "instance xm1_1 missing"),
    ("garbage", "unexpected statement: 'Hdl21 wrote nothing usable'"),
    ("empty", "no complete .subckt"),
])
def test_wrong_hdl21_output_falls_back(tmp_path, monkeypatch, fault, message):
    monkeypatch.setenv("FAKE_HDL21_FAULT", fault)
    status, out = run(tmp_path, "--hdl21-python", str(fake_python(tmp_path)))
    assert status == 0
    text = report(out)
    print(text)
    assert text.startswith("path: plain\n")
    assert "fallback: Hdl21 output does not match the sizing" in text
    assert message in text


def test_forced_hdl21_that_cannot_run_fails(tmp_path, capsys):
    made_up = tmp_path / "no-such-venv" / "bin" / "python"
    status, out = run(tmp_path, "--path", "hdl21", "--hdl21-python", str(made_up))
    assert status != 0
    assert "no Hdl21 environment" in capsys.readouterr().err
    assert not out.exists() or not any(out.iterdir())


def test_forced_hdl21_with_wrong_output_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_HDL21_FAULT", "unit")
    status, out = run(tmp_path, "--path", "hdl21", "--hdl21-python", str(fake_python(tmp_path)))
    assert status != 0
    assert not out.exists() or not any(out.iterdir())


# Bad input

@pytest.mark.parametrize("path", ["auto", "plain", "hdl21"])
@pytest.mark.parametrize("sizing, message", [
    ("missing.toml", "sizing file not found"),
    ("garbled.toml", "not a readable TOML file"),
    ("nokit.toml", "kit 'nokit' is not supported"),
])
def test_bad_sizing_writes_nothing(tmp_path, capsys, path, sizing, message):
    status, out = run(tmp_path, "--path", path, sizing=CASES / sizing)
    assert status != 0
    assert message in capsys.readouterr().err
    assert not out.exists() or not any(out.iterdir())


def test_bad_sizing_removes_earlier_outputs(tmp_path, capsys):
    status, out = run(tmp_path, "--path", "plain")
    assert status == 0 and all((out / name).exists() for name in OUTPUTS)
    status, out = run(tmp_path, "--path", "plain", sizing=CASES / "garbled.toml")
    assert status != 0
    assert not any((out / name).exists() for name in OUTPUTS)


def test_hdl21_script_refuses_nokit():
    require_hdl21()
    result = subprocess.run([str(netlist.HDL21_PYTHON), "-m", "ansatz_sizer.hdl21_netlist",
                             str(CASES / "nokit.toml")], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode != 0
    assert "kit 'nokit' is not supported" in result.stderr
    assert result.stdout == ""


# Checker

def plain_case():
    return netlist.plain_spice(load(SIZING))


def test_checker_accepts_plain_against_itself():
    assert netlist.differences(plain_case(), plain_case()) == []


def spoil(text, instance, old, new):
    """Replace old once, within the line of instance if one is named."""
    if instance is None:
        assert old in text
        return text.replace(old, new, 1)
    lines = text.splitlines(keepends=True)
    place = next(index for index, line in enumerate(lines) if line.startswith(f"{instance} "))
    assert old in lines[place], lines[place]
    lines[place] = lines[place].replace(old, new, 1)
    return "".join(lines)


@pytest.mark.parametrize("instance, old, new, message", [
    ("XM1_50", " W=2 ", " W=2.0000000021 ", "xm1_50: w=2.0000000021, expected 2"),
    ("XM6_19", " L=0.15 ", " L=0.150001 ", "xm6_19: l=0.150001, expected 0.15"),
    ("XM1_1", " W=2 ", " W=2u ", "xm1_1: w=2u is not a plain number"),
    ("XM1_1", " W=2 ", " W='2' ", "is not a plain number"),
    ("XM1_1", " nf=1 ", " nf=50 ", "xm1_1: nf=50, expected 1"),
    ("XM1_1", " nf=1 ", " nf=1 m=2 ", "xm1_1: m=2, expected 1"),
    ("XM1_1", " ad=0.29 as=0.3016 ", " ad=0.3016 as=0.29 ", "xm1_1: ad=0.3016, expected 0.29"),
    (None, "XCC3 x vout", "XCC3 vout x", "xcc3: nodes vout x"),
    ("XM1_1", " ad=0.29 ", " ", "xm1_1: parameter ad missing"),
    ("XM1_1", " nf=1 ", " nf=1 sa=0.1 ", "xm1_1: sa=0.1, expected 0"),
    ("XM1_1", " nf=1 ", " nf=1 nrd=0 ", "xm1_1: unexpected parameter nrd=0"),
    ("XM1_1", " nf=1 ", " nf=1 delvto=0.1 ", "xm1_1: unexpected parameter delvto"),
    (None, "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8", "model sky130_fd_pr__nfet_01v8"),
    (None, "vinp vinn vout", "vinn vinp vout", "ports vinn vinp vout"),
    (None, f".subckt {CELL}", ".subckt other_ota", "subcircuit 'other_ota'"),
    ("XM6_19", "XM6_19 ", "* XM6_19 ", "instance xm6_19 missing"),
    (None, "XCC3 x vout sky130_fd_pr__cap_mim_m3_1 W=16 L=12.5\n", "", "instance xcc3 missing"),
    ("XM6_19", "XM6_19 ", "XM6_20 ", "instance xm6_20 not in the sizing"),
    (None, f".ends {CELL}", f"XCC4 x vout sky130_fd_pr__cap_mim_m3_1 W=16 L=12.5\n.ends {CELL}",
     "instance xcc4 not in the sizing"),
    (None, f".ends {CELL}", "", "no complete .subckt"),
    (None, f".ends {CELL}", f".param extra = 1\n.ends {CELL}", "unexpected statement"),
])
def test_checker_finds_each_difference(instance, old, new, message):
    reference = plain_case()
    found = netlist.differences(reference, spoil(reference, instance, old, new))
    print(found)
    assert any(message in line for line in found), found


def test_checker_tolerance_edge():
    reference = plain_case()
    just_inside = spoil(reference, "XM1_50", " W=2 ", " W=2.0000000019 ")
    assert netlist.differences(reference, just_inside) == []
