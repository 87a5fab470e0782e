"""Second integrator's least figures and the relaxed OTA's locked limits"""

import difflib
import re
import subprocess
import sys
import tomllib
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from ansatz_sizer import BUILD, ROOT, run, size
from ansatz_sizer.model import plots, search
from ansatz_sizer.model.loop import Amplifier, ModelError, modulate
from ansatz_sizer.model.spectrum import analyse

SECOND = ROOT / "requirements" / "second_integrator.toml"
FIRST = ROOT / "requirements" / "first_integrator.toml"
LEAST = ROOT / "designs" / "relaxed_ota" / "least_opamp.toml"
CASES = ROOT / "tests" / "cases" / "requirements"
PENDING = ROOT / "signoff" / "pending"
LIMITS = ROOT / "signoff" / "relaxed_ota.limits.toml"
FIGURES = ROOT / "studies" / "second_integrator" / "figures.py"
RECORDED = ROOT / "studies" / "second_integrator" / "recorded.txt"
# Items of the block besides its rows that stay open until its layout is built. The Verilog-A model and
# the datasheet are built from the relaxed block's sign-off run, so their rows may be closed.
# Folders of committed files that a run of the model could write
COMMITTED = ("designs", "requirements", "signoff", "studies/second_integrator")

# Figures of the independent numpy loop that set the locked limits, with the first integrator at 60 dB,
# 8 V/us and 20 MHz, judged on the least over five amplitudes within 1 dB of -6 dBFS
INDEPENDENT = {"locked limits": ((50.0, 4.0, 10.0), 93.7), "45 dB, 2 V/us, 10 MHz": ((45.0, 2.0, 10.0), 90.9)}
# The independent loop keeps the whole transfer error, as the one-phase model did, which matched it within
# 0.07 dB. The two-phase model recovers part of it in the sampling phase, as the XSPICE loop does cycle by
# cycle (doc/modulator.rst, Agreement), and lands more than 1 dB away at these.
ONE_PHASE_MISS = ("listed miss: the two-phase model recovers the transfer error in the sampling phase and the "
                  "independent loop does not (doc/modulator.rst, Second integrator)")
# The five amplitudes are not listed with those figures; 0.5 dB steps from -1 dB to +1 dB are taken
INDEPENDENT_OFFSETS = (-1.0, -0.5, 0.0, 0.5, 1.0)
# Least and greatest of the independent loop's figures from 46 dB to 60 dB of gain at the other limits
INDEPENDENT_SPREAD = (91.9, 96.3)


@pytest.fixture(scope="module")
def study():
    return search.load_study(SECOND)


def sky130_figures(study, gain_db, slew_vus, gbw_mhz, offsets=None):
    """SQNDR of the second op-amp at sky130 figures, one row a point of the batch, at each amplitude of the set
    or of offsets."""
    chosen = study if offsets is None else replace(study, amplitude_offsets_db=tuple(offsets))
    return search.sky130_figures(chosen, gain_db, slew_vus, gbw_mhz)


def tree(*folders):
    """Bytes and modification time of every file under folders, to tell whether a run wrote any."""
    return {path: (path.read_bytes(), path.stat().st_mtime_ns)
            for folder in folders for path in sorted((ROOT / folder).rglob("*")) if path.is_file()}


# The requirement

def test_the_requirement_searches_the_second_op_amp_with_the_first_at_its_limits(study):
    first = search.locked_limits("integrator_ota")
    print(f"searched {study.integrator}, cell {study.cell}, held {study.held} from [{study.held_table}], "
          f"first integrator's limits {first}")
    assert (study.integrator, study.cell, study.held_table) == ("second", "relaxed_ota", "modulator.first")
    assert first == {"gain_db": 60.0, "slew_vus": 8.0, "gbw_mhz": 20.0}
    assert study.held == search.lab_amplifier(first, study.slew_scale)
    assert study.amplitude_offsets_db == search.load_study(FIRST).amplitude_offsets_db


def test_held_figures_convert_as_the_least_figures_do(study):
    # 60 dB is 1000 V/V, 8 V/us in the 0.3 V loop is 8 / 0.15 V/us in the lab's 2 V loop
    assert study.slew_scale == pytest.approx(0.15, rel=1e-12)
    assert study.held.gain == pytest.approx(1000.0, rel=1e-12)
    assert study.held.slew == pytest.approx(53.333333e6, rel=1e-6)
    assert study.held.gbw == pytest.approx(20e6, rel=1e-12)
    back = search.sky130({name: getattr(study.held, name) for name in search.PARAMETERS}, study)
    assert back == pytest.approx({"gain_db": 60.0, "slew_vus": 8.0, "gbw_mhz": 20.0}, rel=1e-12)


def test_the_search_starts_at_the_relaxed_limits(study):
    limits = search.locked_limits("relaxed_ota")
    print(f"relaxed OTA's limits {limits}, reference {study.reference}")
    assert limits == {"gain_db": 50.0, "slew_vus": 4.0, "gbw_mhz": 10.0}
    assert study.reference == search.lab_amplifier(limits, study.slew_scale)


def test_the_first_integrators_requirement_still_searches_the_first():
    first = search.load_study(FIRST)
    point = Amplifier(31.6, 12.6e6, 15.9e6)
    assert (first.integrator, first.cell, first.held_table) == ("first", "integrator_ota", None)
    assert first.held == first.reference
    assert first.pair(point) == (point, first.reference)


def test_the_second_op_amp_is_the_one_varied(study):
    # Two unequal points in one batch, in both orders, against the loop run directly each way round. A quarter
    # of the record is enough to tell the integrators apart.
    study = replace(study, loop=replace(study.loop, samples=study.loop.samples // 4))
    points = [Amplifier(316.2, 26.67e6, 10e6), Amplifier(125.9, 5.321e6, 3.548e6)]
    amplitudes = study.amplitudes
    second = np.array([analyse(study.loop, modulate(study.loop, study.held, point, amplitudes)).sqndr_db
                       for point in points])
    swapped = np.array([analyse(study.loop, modulate(study.loop, point, study.held, amplitudes)).sqndr_db
                        for point in points])
    print(f"each point alone: least {search.least_over_set(second)} dB, with the point in the first integrator "
          f"{search.least_over_set(swapped)} dB")
    for order in ((0, 1), (1, 0)):
        batch = [points[index] for index in order]
        gain, slew, gbw = (np.array([getattr(point, name) for point in batch]) for name in search.PARAMETERS)
        got = search.amplitude_figures(study, gain, slew, gbw)
        print(f"batch {[round(point.gain, 1) for point in batch]}: least {search.least_over_set(got)} dB")
        assert got == pytest.approx(second[list(order)], abs=1e-9)
        assert not np.allclose(got, swapped[list(order)])


# The locked limits

def test_locked_limits_keep_92_db_over_gains_within_2_db(study):
    # Steps of 0.1 dB, because SQNDR scatters by 2 dB to 4 dB between neighbouring points
    limits = search.locked_limits("relaxed_ota")
    gains = limits["gain_db"] + np.round(np.arange(-2.0, 2.0001, 0.1), 4)
    figures = sky130_figures(study, gains, limits["slew_vus"], limits["gbw_mhz"])
    for gain_db, row in zip(gains, figures):
        print(f"{gain_db:.1f} dB, {limits['slew_vus']:g} V/us, {limits['gbw_mhz']:g} MHz: {search.figures_text(row)}")
    least = search.least_over_set(figures)
    print(f"least over the set and the gains {least.min():.2f} dB at {gains[np.argmin(least)]:.1f} dB")
    assert least.min() >= study.target_db


def test_committed_least_point_reaches_the_target(study):
    least = tomllib.loads(LEAST.read_text())
    got = search.evaluator(study)(least["lab"]["gain"], least["lab"]["slew_vus"] * 1e6,
                                  least["lab"]["gbw_mhz"] * 1e6)[0]
    print(f"least point {least['sky130']}: {got:.2f} dB least over the set, "
          f"file says {least['lab']['sqndr_db']:.2f} dB")
    assert got >= study.target_db
    assert got == pytest.approx(least["lab"]["sqndr_db"], abs=1e-3)
    limits = search.locked_limits("relaxed_ota")
    for key in search.HELD:
        assert least["sky130"][key] <= limits[key] + 1e-4
    assert "First integrator's op-amp held at 60 dB, 8 V/us and 20 MHz" in LEAST.read_text()


def test_model_rewrites_the_committed_second_figures():
    # make run has run the study of the second integrator; the file must be as committed, the lab figures
    # to within the last bits
    path = "designs/relaxed_ota/least_opamp.toml"
    shown = subprocess.run(["git", "show", f"HEAD:{path}"], cwd=ROOT, capture_output=True, text=True)
    assert shown.returncode == 0, f"git cannot show the committed {path}: {shown.stderr.strip()}"
    differences = search.least_differences(shown.stdout, (ROOT / path).read_text())
    print("\n".join(differences) or "second integrator's least figures as committed")
    assert not differences, "the model wrote least figures that differ from the committed ones"


def test_recorded_figures_are_the_models_own():
    # make model writes studies/second_integrator/recorded.txt, which doc/modulator.rst quotes
    result = subprocess.run([sys.executable, str(FIGURES)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-1500:], result.stderr[-1500:])
    assert result.returncode == 0
    changed = list(difflib.unified_diff(RECORDED.read_text().splitlines(), result.stdout.splitlines(), lineterm="",
                                        n=0))
    assert not changed, "recorded.txt is not what the model gives now; run make model:\n" + "\n".join(changed[:20])


def test_a_worker_changes_no_figure(tmp_path, study):
    # A quarter of the record and a lower target keep the two runs short
    short = replace(study, loop=replace(study.loop, samples=study.loop.samples // 4), target_db=80.0, decades=2,
                    passes=2)
    texts = {}
    for jobs in (1, 2):
        out = tmp_path / f"least_{jobs}.toml"
        search.study_main(short, out, None, jobs=jobs)
        texts[jobs] = out.read_text()
    print(texts[2])
    assert texts[1] == texts[2]


# Against the independent loop

@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(reason=ONE_PHASE_MISS, strict=False))
                                  if name.startswith("45 dB") else name for name in INDEPENDENT])
def test_model_against_the_independent_loop_on_its_amplitudes(study, name):
    point, independent = INDEPENDENT[name]
    figures = sky130_figures(study, *point, offsets=INDEPENDENT_OFFSETS)[0]
    got = search.least_over_set(figures)
    print(f"{name}: model {search.figures_text(figures)} at {INDEPENDENT_OFFSETS} dB, independent loop "
          f"{independent} dB, difference {got - independent:+.2f} dB")
    assert got == pytest.approx(independent, abs=1.0)


@pytest.mark.xfail(reason=ONE_PHASE_MISS, strict=False)
def test_spread_over_gain_against_the_independent_loop(study):
    limits = search.locked_limits("relaxed_ota")
    gains = np.arange(46.0, 61.0)
    least = search.least_over_set(sky130_figures(study, gains, limits["slew_vus"], limits["gbw_mhz"],
                                                 offsets=INDEPENDENT_OFFSETS))
    seven = search.least_over_set(sky130_figures(study, gains, limits["slew_vus"], limits["gbw_mhz"]))
    for gain_db, figure, own in zip(gains, least, seven):
        print(f"{gain_db:g} dB: {figure:.2f} dB on the five amplitudes, {own:.2f} dB on the requirement's set")
    print(f"model {least.min():.2f} dB to {least.max():.2f} dB, independent loop {INDEPENDENT_SPREAD[0]} dB to "
          f"{INDEPENDENT_SPREAD[1]} dB, model on the requirement's set {seven.min():.2f} dB to {seven.max():.2f} dB")
    assert least.min() == pytest.approx(INDEPENDENT_SPREAD[0], abs=1.0)
    assert least.max() == pytest.approx(INDEPENDENT_SPREAD[1], abs=1.0)


def test_the_requirements_set_leaves_out_the_amplitude_that_misses_at_45_db(study):
    # The independent loop's least at 45 dB, 2 V/us and 10 MHz falls at -1 dB, outside the requirement's window
    point, independent = INDEPENDENT["45 dB, 2 V/us, 10 MHz"]
    five = sky130_figures(study, *point, offsets=INDEPENDENT_OFFSETS)[0]
    seven = sky130_figures(study, *point)[0]
    print(f"five amplitudes {search.figures_text(five)}; the requirement's set {search.figures_text(seven)}")
    assert INDEPENDENT_OFFSETS[int(np.argmin(five))] == -1.0
    assert min(study.amplitude_offsets_db) > -1.0
    assert search.least_over_set(seven) - independent > 1.0
    assert search.least_over_set(seven) >= study.target_db


# The search on the second op-amp

def stand_in(study, floors, worst):
    """Loop and analysis stand-ins that pass while the second op-amp keeps every floor. At the amplitude worst of
    the set the gain floor lies two grid points higher, so the least over the set decides it."""
    def fake_modulate(loop, first, second, amplitude):
        assert first is study.held
        return tuple(np.asarray(value, dtype=float) for value in (second.gain, second.slew, second.gbw, amplitude))

    def fake_analyse(loop, stream):
        gain, slew, gbw, amplitude = stream
        gain_floor = np.where(np.isclose(amplitude, study.amplitudes[worst]), floors["gain"] * 10 ** (2 / 20),
                              floors["gain"])
        ok = (gain >= gain_floor * (1 - 1e-9)) & (slew >= floors["slew"] * (1 - 1e-9)) \
            & (gbw >= floors["gbw"] * (1 - 1e-9))
        index = np.arange(len(amplitude)) % len(study.amplitudes)
        return SimpleNamespace(sqndr_db=np.where(ok, 95.0 - 0.1 * index, 80.0))
    return fake_modulate, fake_analyse


@pytest.mark.parametrize("worst", (0, -1))
@pytest.mark.parametrize("order", (("gain", "slew", "gbw"), ("gbw", "slew", "gain")))
def test_search_of_the_second_op_amp_finds_each_floor(monkeypatch, study, order, worst):
    reference = study.reference
    floors = {"gain": reference.gain * 10 ** (-9 / 20), "slew": reference.slew * 10 ** (-31 / 20),
              "gbw": reference.gbw * 10 ** (-17 / 20)}
    fake_modulate, fake_analyse = stand_in(study, floors, worst)
    monkeypatch.setattr(search, "modulate", fake_modulate)
    monkeypatch.setattr(search, "analyse", fake_analyse)
    result = search.search(search.evaluator(study), reference, study.target_db, study.steps_per_decade,
                           study.decades, study.passes, order, log=print)
    print(f"order {order}, worst amplitude {worst}: {result.point}")
    assert result.converged
    assert result.point["gain"] == pytest.approx(floors["gain"] * 10 ** (2 / 20), rel=1e-9)
    assert result.point["slew"] == pytest.approx(floors["slew"], rel=1e-9)
    assert result.point["gbw"] == pytest.approx(floors["gbw"], rel=1e-9)


# The locked limits' reader

def limits_file(folder, rows):
    text = "".join(f'[[spec]]\nname = "{name}"\n' + (f"min = {value}\n" if value is not None else "")
                   for name, value in rows.items())
    (folder / "cell.limits.toml").write_text(text)
    return folder


ROWS = {"gain": 50, "unity_gain_bandwidth": 10, "slew_rise": 4, "slew_fall": 5, "phase_margin": 55}


@pytest.mark.parametrize("rise, fall", ((4, 5), (5, 4)))
def test_the_lower_slew_limit_is_taken_in_either_order(tmp_path, rise, fall):
    folder = limits_file(tmp_path, {**ROWS, "slew_rise": rise, "slew_fall": fall})
    assert search.locked_limits("cell", folder) == {"gain_db": 50.0, "slew_vus": 4.0, "gbw_mhz": 10.0}


@pytest.mark.parametrize("rows, message", [
    ({key: value for key, value in ROWS.items() if key != "slew_fall"}, "no row slew_fall"),
    ({**ROWS, "unity_gain_bandwidth": None}, "row unity_gain_bandwidth has no positive min"),
    ({**ROWS, "gain": 0}, "row gain has no positive min"),
])
def test_a_bad_limits_file_is_refused(tmp_path, rows, message):
    with pytest.raises(ModelError, match=message):
        search.locked_limits("cell", limits_file(tmp_path, rows))


def test_a_garbled_or_missing_limits_file_is_refused(tmp_path):
    (tmp_path / "cell.limits.toml").write_text("[[spec]\nname = ")
    with pytest.raises(ModelError, match="cannot read the locked limits"):
        search.locked_limits("cell", tmp_path)
    with pytest.raises(ModelError, match="cannot read the locked limits"):
        search.locked_limits("nokit_cell", tmp_path)


# Bad requirements

BAD = {
    "second_third_integrator.toml": (2, r"\[modulator.search\] integrator must be one of 'first', 'second', "
                                        r"not 'third'"),
    "second_third_table.toml": (6, r"unknown table \[modulator.third\]"),
    "second_held_slew_missing.toml": (1, r"\[modulator.first\] slew_vus is missing"),
    "second_held_gbw_negative.toml": (2, r"\[modulator.first\] gbw_mhz must not be negative"),
    "second_held_gain_zero.toml": (2, r"\[modulator.first\] gain_db must be positive"),
    "second_held_table_missing.toml": (7, r"missing \[modulator.first\] table"),
    "second_holds_the_searched.toml": (6, r"\[modulator.second\] holds figures of the integrator that is searched"),
    "second_held_gain_text.toml": (2, r"\[modulator.first\] gain_db is missing or not a number: '60 dB'"),
    "second_wrong_cell.toml": (2, r"\[block\] cell 'integrator_ota' is not 'relaxed_ota'"),
    "second_nokit.toml": (2, r"\[block\] kit 'nokit' is not supported"),
    "second_cload_zero.toml": (2, r"\[block\] cload_pf must be positive, not 0.0"),
}


def changed_lines(path):
    """Lines of a case that differ from the requirement, its title aside."""
    case, requirement = path.read_text().splitlines()[1:], SECOND.read_text().splitlines()[1:]
    return [line for line in difflib.unified_diff(requirement, case, lineterm="", n=0)
            if line[:1] in "+-" and not line.startswith(("+++", "---"))]


@pytest.mark.parametrize("name", BAD)
def test_a_bad_second_requirement_is_refused_naming_the_field(tmp_path, capsys, name):
    count, message = BAD[name]
    path = CASES / name
    changed = changed_lines(path)
    print(f"{name}: {changed}")
    assert len(changed) == count, "the case has drifted from requirements/second_integrator.toml"

    out = tmp_path / "least_opamp.toml"
    status = search.main(["--requirement", str(path), "--out", str(out), "--no-plots"])
    said = capsys.readouterr().err
    print(said)
    assert status == 2
    assert re.search(message, said), said
    assert not out.exists()


def test_every_second_case_is_checked():
    # second_clock.toml is the first integrator's own second requirement (tests/test_second_requirement.py)
    cases = sorted(path.name for path in CASES.glob("second_*.toml") if path.name != "second_clock.toml")
    print(f"{len(cases)} cases: {', '.join(cases)}")
    assert cases == sorted(BAD)
    assert len(cases) == 11


@pytest.mark.parametrize("name", BAD)
def test_a_refused_run_writes_nothing(capsys, name):
    path = CASES / name
    before = tree(*COMMITTED)
    status = search.main(["--integrator", "second", "--requirement", str(path), "--no-plots"])
    said = capsys.readouterr().err
    print(said)
    assert status == 2 and re.search(BAD[name][1], said), said
    assert tree(*COMMITTED) == before
    assert not (BUILD / "requirements" / path.stem / "least_opamp.toml").exists()


@pytest.mark.parametrize("arguments, message", [
    (["--integrator", "first", "--requirement", str(SECOND)], "[modulator.search] integrator is 'second'"),
    (["--integrator", "second", "-j", "0"], "-j must be 1 or more, not 0"),
])
def test_a_refused_run_leaves_the_committed_figures(capsys, arguments, message):
    # Without --out either run would write designs/relaxed_ota/least_opamp.toml
    before = tree(*COMMITTED)
    status = search.main(arguments + ["--no-plots"])
    said = capsys.readouterr().err
    print(said)
    assert status == 2 and message in said
    assert tree(*COMMITTED) == before


def passing_loop(monkeypatch, sqndr_db):
    """Stand-ins for the loop and its analysis that give sqndr_db at every point, one row an amplitude."""
    monkeypatch.setattr(search, "modulate", lambda loop, first, second, amplitude: np.zeros((len(amplitude), 1)))
    monkeypatch.setattr(search, "analyse", lambda loop, stream: SimpleNamespace(sqndr_db=np.full(len(stream),
                                                                                                 sqndr_db)))


@pytest.mark.parametrize("stage", ("search", "plots"))
def test_a_failed_run_leaves_the_committed_figures(monkeypatch, capsys, stage):
    if stage == "search":
        # Let every point miss the target, so the first scan fails
        passing_loop(monkeypatch, 80.0)
        expected = ModelError
    else:
        # Let every point pass and the plots fail after the search
        passing_loop(monkeypatch, 95.0)

        def broken(study, result, folder):
            raise OSError(f"planted: cannot write {folder}")
        monkeypatch.setattr(plots, "write_plots", broken)
        expected = OSError
    committed = LEAST.read_bytes()
    before = tree(*COMMITTED)
    try:
        if expected is ModelError:
            assert search.main(["--integrator", "second"]) == 2
            print(capsys.readouterr().err)
        else:
            with pytest.raises(expected, match="planted"):
                search.main(["--integrator", "second"])
        assert tree(*COMMITTED) == before
    finally:
        # Put the committed figures back should the run have written them, so a failure here spoils nothing
        if LEAST.read_bytes() != committed:
            LEAST.write_bytes(committed)


def test_the_gain_just_above_zero_is_taken(tmp_path):
    path = tmp_path / "requirement.toml"
    path.write_text(SECOND.read_text().replace("gain_db = 60\n", "gain_db = 0.01\n"))
    assert search.load_study(path).held.gain == pytest.approx(10 ** (0.01 / 20), rel=1e-12)


@pytest.mark.parametrize("integrator, requirement", (("first", SECOND), ("second", FIRST)))
def test_the_asked_integrator_must_be_the_requirements(tmp_path, capsys, integrator, requirement):
    out = tmp_path / "least_opamp.toml"
    status = search.main(["--integrator", integrator, "--requirement", str(requirement), "--out", str(out),
                          "--no-plots"])
    said = capsys.readouterr().err
    print(said)
    assert status == 2 and "[modulator.search] integrator" in said and not out.exists()


def test_the_sizing_flow_refuses_stale_offset_factors_of_the_second_cell(tmp_path, monkeypatch, capsys):
    # The flow sizes this cell, but only with offset factors it can read
    factors = tmp_path / "offset_factors.toml"
    factors.write_text("[sizing]\nM1 = [0.75, 2, 16]\n")
    monkeypatch.setattr(size, "factors_path", lambda cell=None: factors)
    before = tree(*COMMITTED)
    assert run.main(["--requirement", str(SECOND)]) == 2
    said = capsys.readouterr().err
    print(said)
    assert "needs [sizing] and a [process.NAME] table a process" in said
    assert tree(*COMMITTED) == before


# Open items

def pending_reasons():
    return dict((line.split(None, 1) + [""])[:2] for line in PENDING.read_text().splitlines() if line.strip())


def test_the_relaxed_block_has_no_item_left_to_build():
    # Every part of the cell is built and judged by sign-off, so no next:relaxed_ota row stands
    reasons = pending_reasons()
    left = sorted(key for key in reasons if key.startswith("next:relaxed_ota"))
    print(f"next:relaxed_ota rows: {left or 'none'}")
    assert not left


def test_pending_rows_of_the_relaxed_block_name_binding_rows_with_reasons():
    # A stretch row gates nothing, so only binding and project rows may stand open, each with its reason
    locked = tomllib.loads(LIMITS.read_text())["spec"]
    own = tomllib.loads((ROOT / "signoff" / "relaxed_ota.toml").read_text())["spec"]
    binding = {row["name"] for row in locked + own if not row.get("stretch")}
    reasons = pending_reasons()
    keys = sorted(key for key in reasons if key.startswith("relaxed_ota:"))
    print(f"relaxed_ota keys {keys}")
    assert len(locked) == 10 and len(own) == 7
    for key in keys:
        assert key.startswith("relaxed_ota:spec:") and key.split(":", 2)[2] in binding, key
        assert reasons[key].strip(), f"{key} has no reason"
