"""Bad requirements are refused before any step writes"""

import difflib
import hashlib
import re
import subprocess
import sys

import pytest

from ansatz_sizer import ROOT, layout, netlist, pdk_file, run, size, symbol, verify
from ansatz_sizer.model import search as model
from ansatz_sizer.requirement import LEAST_LENGTH, RequirementError, load_requirement, outputs
from ansatz_sizer.sizing import SizingError, load

DEFAULT = ROOT / "requirements" / "first_integrator.toml"
SECOND = ROOT / "requirements" / "second_integrator.toml"
CASES = ROOT / "tests" / "cases" / "requirements"
MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"
COMMITTED = sorted((ROOT / "designs" / "integrator_ota").iterdir()) + [ROOT / "signoff" / "integrator_ota.toml",
                                                                       DEFAULT]
BAD = {
    "garbled": (("cload_pf = 2.0", "cload_pf = = 2.0"), "line"),
    "negative_load": (("cload_pf = 2.0", "cload_pf = -1.0"), "cload_pf"),
    "tone_above_band": (("tone_khz = 2.0", "tone_khz = 9.0"), "tone_khz"),
    "nokit": (('kit = "sky130"', 'kit = "nokit"'), "kit"),
}
STEPS = {
    "model": lambda path: model.main(["--requirement", str(path), "--no-plots"]),
    "size": lambda path: size.main(["--requirement", str(path)]),
    "verify": lambda path: verify.main(["--requirement", str(path), "--short"]),
    "run": lambda path: run.main(["--requirement", str(path)]),
}


def digests():
    return {path: hashlib.sha256(path.read_bytes()).hexdigest() for path in COMMITTED if path.is_file()}


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("fault", BAD)
def test_a_bad_requirement_is_refused_and_nothing_is_written(tmp_path, capsys, step, fault):
    (old, new), field = BAD[fault]
    text = DEFAULT.read_text()
    assert text.count(old) == 1
    path = tmp_path / f"{fault}.toml"
    path.write_text(text.replace(old, new))
    print(f"{step} on a requirement with {new!r}")
    before = digests()

    status = STEPS[step](path)

    said = capsys.readouterr().err
    assert status != 0
    assert field in said, said
    assert digests() == before
    assert not outputs(path).exists(), f"{outputs(path)} was written"


def test_the_default_requirement_writes_to_the_design_folder(tmp_path):
    print("default and other requirements have their own output folders")
    assert outputs(DEFAULT) == ROOT / "designs" / "integrator_ota"
    assert outputs(tmp_path / "second.toml") == ROOT / "build" / "requirements" / "second"


# Both requirements and the sizing grid

def test_both_requirement_files_load():
    first, second = load_requirement(DEFAULT), load_requirement(SECOND)
    for requirement in (first, second):
        print(f"{requirement.source.name}: cell {requirement.cell}, {requirement.cload * 1e12:g} pF, integrator "
              f"{requirement.modulator.integrator}, {len(size.shapes(requirement.grid)['ibias'])} first-stage shapes")
    assert (first.cell, first.modulator.integrator, first.cload) == ("integrator_ota", "first", 2e-12)
    assert (second.cell, second.modulator.integrator, second.cload) == ("relaxed_ota", "second", 1e-12)
    assert outputs(DEFAULT) == ROOT / "designs" / "integrator_ota"
    assert outputs(SECOND) == ROOT / "designs" / "relaxed_ota"


# Project rows, which live in the cell's sign-off configuration

def test_the_second_cell_takes_its_rows_from_its_signoff_configuration():
    second = load_requirement(SECOND)
    limits = size.spec_limits(cell=second.cell)
    print(f"{second.cell}: limits {limits}")
    assert (limits["gain"], limits["gain_at_step_low"], limits["gain_at_step_high"]) == (50.0, 50.0, 50.0)
    assert size.check_requirement(SECOND)[0].cell == "relaxed_ota"


def test_a_rows_table_in_the_requirement_is_refused(tmp_path):
    text = SECOND.read_text()
    assert text.count("[search]\n") == 1
    path = tmp_path / "second.toml"
    path.write_text(text.replace("[search]\n", "[rows]\ngain_at_step_low = 50\ngain_at_step_high = 50\n\n[search]\n"))
    with pytest.raises(RequirementError, match="unknown tables or keys rows") as caught:
        load_requirement(path)
    print(caught.value)


@pytest.mark.parametrize("missing", ["limits", "configuration"])
def test_a_cell_without_its_signoff_files_is_refused(tmp_path, monkeypatch, missing):
    locked, config = size.signoff_files("relaxed_ota")
    gone = tmp_path / "nokit.toml"
    chosen = (gone, config) if missing == "limits" else (locked, gone)
    monkeypatch.setattr(size, "signoff_files", lambda cell=None: chosen)
    before = committed_state()
    with pytest.raises(RequirementError, match=f"has no (locked limits|sign-off configuration) \\({gone}\\)") as caught:
        size.check_requirement(SECOND)
    print(caught.value)
    assert committed_state() == before


def test_the_first_grid_is_the_one_the_committed_sizing_came_from():
    # The grid of size.py before it moved into the requirement, enumerated in the same order
    grid = load_requirement(DEFAULT).grid
    assert (grid.ibias, grid.source_length, grid.bias_finger) == (2.5e-6, 2.0, 0.625e-6)
    assert grid.miller == ((14.0, 1), (16.0, 1), (18.0, 1), (20.0, 1), (17.0, 2), (20.0, 2))
    assert (grid.pair_lengths, grid.pair_fingers) == ((0.75, 1.0, 1.5, 2.0), (24, 48, 96))
    assert (grid.mirror_lengths, grid.mirror_fingers) == ((0.5, 1.0, 1.5), (4, 8, 16))
    assert (grid.second_stage_lengths, grid.nominal_second_stage_length) == ((0.35, 0.5, 1.0), 0.5)
    assert grid.tail_fingers == tuple(range(2, 41))
    assert grid.output_fingers == (8, 12, 16, 24, 32, 40, 48, 56, 64, 80, 96, 112, 128, 144, 160, 192, 224)
    assert (grid.nominal_output_fingers, grid.reference_sink_length) == (40, 1.0)


def test_the_least_lengths_are_the_kits():
    text = pdk_file(MODELS).read_text()
    for kind, least in LEAST_LENGTH.items():
        start = text.index(f".subckt  sky130_fd_pr__{kind}_01v8_lvt ")
        body = text[start:text.index(f".ends sky130_fd_pr__{kind}_01v8_lvt", start)]
        bins = [float(value) * 1e6 for value in re.findall(r"lmin\s*=\s*([-+0-9.eE]+)", body)]
        print(f"{kind}_01v8_lvt: {len(bins)} bins, least lmin {min(bins):.4f} um, requirement check {least} um")
        assert len(bins) > 10
        assert min(bins) == pytest.approx(least, abs=1e-6)


def edited(tmp_path, old, new):
    text = DEFAULT.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "requirement.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    # Each device kind just at and just below its least length
    ("mirror_lengths_um = [0.5,", "mirror_lengths_um = [0.15,", None),
    ("mirror_lengths_um = [0.5,", "mirror_lengths_um = [0.149,", r"\[grid\] mirror_lengths_um holds 0.149 um, below "
                                                                  r"the kit's least length of 0.15 um for nfet_01v8_lvt"),
    ("pair_lengths_um = [0.75,", "pair_lengths_um = [0.35,", None),
    ("pair_lengths_um = [0.75,", "pair_lengths_um = [0.349,", r"\[grid\] pair_lengths_um holds 0.349 um, below "
                                                                r"the kit's least length of 0.35 um for pfet_01v8_lvt"),
    ("source_length_um = 2.0\n", "source_length_um = 0.3\n", r"\[grid\] source_length_um holds 0.3 um"),
    ("reference_sink_length_um = 1.0\n", "reference_sink_length_um = 0.1\n",
     r"\[grid\] reference_sink_length_um holds 0.1 um"),
    ("second_stage_lengths_um = [0.35,", "second_stage_lengths_um = [0.14,", r"\[grid\] second_stage_lengths_um"),
    # Missing, garbled and unknown entries
    ("nominal_output_fingers = 40\n", "", r"\[grid\] nominal_output_fingers is missing"),
    ("ibias_ua = 2.5\n", 'ibias_ua = "2.5"\n', r"\[grid\] ibias_ua is missing or not a number"),
    ("pair_fingers = [24, 48, 96]\n", "pair_fingers = [24, 48.5, 96]\n", r"\[grid\] pair_fingers holds 48.5"),
    ("pair_fingers = [24, 48, 96]\n", "pair_fingers = []\n", r"\[grid\] pair_fingers must be a non-empty list"),
    ("mirror_fingers = [4, 8, 16]\n", "mirror_fingers = [4, 8, 8]\n", r"\[grid\] mirror_fingers holds a value more"),
    ("least_tail_fingers = 2\n", "least_tail_fingers = 41\n", r"least_tail_fingers is above most_tail_fingers"),
    ("least_tail_fingers = 2\n", "least_tail_fingers = 2\ntail_fingers = 4\n", r"\[grid\] has unknown keys tail"),
    # A MIM unit just at and just past its largest side
    ("[20.0, 2]]", "[30.0, 2]]", None),
    ("[20.0, 2]]", "[30.5, 2]]", r"\[grid\] miller holds a side of 30.5"),
    ("[20.0, 2]]", "[20.0, 0]]", r"\[grid\] miller holds 0 units"),
    ("[20.0, 2]]", "[20.0]]", r"\[grid\] miller holds \[20.0\]"),
    # The cell names folders, files and the subcircuit, so it must be a plain identifier
    ('cell = "integrator_ota"', 'cell = "integrator-ota"', r"\[block\] cell 'integrator-ota' is not a plain identifier"),
    ('cell = "integrator_ota"', 'cell = "2ota"', r"\[block\] cell '2ota' is not a plain identifier"),
    ('cell = "integrator_ota"', 'cell = "../integrator_ota"', r"\[block\] cell '../integrator_ota' is not a plain"),
    ('cell = "integrator_ota"', 'cell = "integrator ota"', r"\[block\] cell 'integrator ota' is not a plain"),
    ('cell = "integrator_ota"', 'cell = 7', r"\[block\] cell 7 is not a plain identifier"),
    ('cell = "integrator_ota"\n', "", r"\[block\] cell None is not a plain identifier"),
    # A plain identifier passes that check and meets the next: the cell that serves the first integrator
    ('cell = "integrator_ota"', 'cell = "_integrator_ota2"',
     r"\[block\] cell '_integrator_ota2' is not 'integrator_ota', the cell that serves the first integrator"),
])
def test_a_bad_grid_or_cell_names_the_field(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    print(f"{old.strip()!r} to {new.strip()!r}")
    if message is None:
        load_requirement(path)
        return
    with pytest.raises(RequirementError, match=message) as caught:
        load_requirement(path)
    print(caught.value)


def test_a_missing_grid_table_is_refused(tmp_path):
    text = DEFAULT.read_text()
    start, end = text.index("[grid]\n"), text.index("# When no candidate meets every row")
    path = tmp_path / "requirement.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(RequirementError, match=r"missing \[grid\] table"):
        load_requirement(path)


# Refused runs through the command line

# Lines each case changes in the default requirement, and what the refusal must say
REFUSED = {
    "first_grid_short_length.toml": (2, r"\[grid\] mirror_lengths_um holds 0.1 um, below the kit's least length"),
    "first_grid_key_missing.toml": (1, r"\[grid\] nominal_output_fingers is missing"),
    "first_cell_not_identifier.toml": (2, r"\[block\] cell 'integrator-ota' is not a plain identifier"),
}
COMMAND_STEPS = (["run"], ["size"], ["verify", "--short"], ["model", "--no-plots"])


def committed_state():
    """git's view and the bytes of every file of designs/, signoff/ and requirements/."""
    folders = ("designs", "signoff", "requirements")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--", *folders], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout
    files = {path: hashlib.sha256(path.read_bytes()).hexdigest()
             for folder in folders for path in sorted((ROOT / folder).rglob("*")) if path.is_file()}
    return status, files


def changed_lines(path):
    case, default = path.read_text().splitlines()[1:], DEFAULT.read_text().splitlines()[1:]
    return [line for line in difflib.unified_diff(default, case, lineterm="", n=0)
            if line[:1] in "+-" and not line.startswith(("+++", "---"))]


@pytest.mark.parametrize("step", COMMAND_STEPS, ids=lambda step: step[0])
@pytest.mark.parametrize("name", REFUSED)
def test_a_refused_requirement_leaves_the_committed_files(name, step):
    count, message = REFUSED[name]
    path = CASES / name
    changed = changed_lines(path)
    print(f"{name}: {changed}")
    assert len(changed) == count, "the case has drifted from requirements/first_integrator.toml"
    before = committed_state()

    command = [sys.executable, "-m", "ansatz_sizer.cli", *step[:1], "--requirement", str(path), *step[1:]]
    print(" ".join(command[2:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-2000:] + result.stderr[-2000:])
    assert result.returncode == 2
    assert re.search(message, result.stderr), result.stderr
    assert committed_state() == before
    assert not outputs(path).exists(), f"{outputs(path)} was written"


# The cell of the requirement names the views

def test_the_cell_names_the_netlist_the_layout_and_the_symbol(tmp_path):
    # Give the committed sizing the second integrator's cell
    text = (ROOT / "designs" / "integrator_ota" / "sizing.toml").read_text()
    assert text.count('cell = "integrator_ota"') == 1
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(text.replace('cell = "integrator_ota"', 'cell = "relaxed_ota"'))

    written = netlist.write(sizing, out_dir=tmp_path / "netlist", path="plain")
    print(f"netlist {written.name}: {written.read_text().splitlines()[1]}")
    assert written.name == "relaxed_ota.spice"
    assert ".subckt relaxed_ota " in written.read_text() and ".ends relaxed_ota" in written.read_text()
    assert "bias for the relaxed_ota benches" in (tmp_path / "netlist" / "bias.spice").read_text()

    script = layout.script(load(sizing))
    for line in ("flatten relaxed_ota", "save relaxed_ota", "gds write relaxed_ota", "lef write relaxed_ota -hide"):
        assert f"    {line}\n" in script, line
    assert "integrator_ota" not in script
    assert layout.outputs("relaxed_ota") == ("relaxed_ota.mag", "relaxed_ota.gds", "relaxed_ota.lef")

    out = tmp_path / "relaxed_ota.sym"
    assert symbol.main(["--requirement", str(SECOND), "--out", str(out)]) == 0
    assert out.read_text().splitlines()[1].startswith("* relaxed_ota symbol")


def test_a_sizing_whose_cell_is_not_an_identifier_is_refused(tmp_path):
    text = (ROOT / "designs" / "integrator_ota" / "sizing.toml").read_text()
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(text.replace('cell = "integrator_ota"', 'cell = "integrator_ota/x"'))
    with pytest.raises(SizingError, match=r"\[block\] cell 'integrator_ota/x' is not a plain identifier"):
        load(sizing)


# Layout of a cell whose sign-off configuration names none yet

def test_run_lays_out_both_committed_cells():
    print({cell: run.layout_named(cell) for cell in ("integrator_ota", "relaxed_ota")})
    assert run.layout_named("integrator_ota") is True
    assert run.layout_named("relaxed_ota") is True


def test_run_skips_the_layout_of_a_cell_whose_configuration_names_none(tmp_path, monkeypatch):
    config = tmp_path / "nokit.toml"
    config.write_text('[library]\ncells = ["relaxed_ota"]\nlayout = ""\n')
    monkeypatch.setattr(size, "signoff_files", lambda cell=None: (tmp_path / "nokit.limits.toml", config))
    assert run.layout_named("relaxed_ota") is False


@pytest.mark.parametrize("text, message", [
    ("[library]\nlayout = = 1\n", "cannot read"),
    ('include = "x"\n', "cannot read \\[library\\]"),
    ("[library]\nlayout = 3\n", "layout must be a path"),
])
def test_a_garbled_library_table_stops_the_run(tmp_path, monkeypatch, text, message):
    config = tmp_path / "nokit.toml"
    config.write_text(text)
    monkeypatch.setattr(size, "signoff_files", lambda cell=None: (tmp_path / "nokit.limits.toml", config))
    with pytest.raises(RequirementError, match=message) as caught:
        run.layout_named("relaxed_ota")
    print(caught.value)
