"""XSPICE loop tests"""

import math

import numpy as np
import pytest

from ansatz_sizer import ROOT
from ansatz_sizer.model import search, xspice
from ansatz_sizer.model.loop import Amplifier, Integrator, ModelError, Trajectory, trajectory
from ansatz_sizer.spice import run_many

REQUIREMENT = ROOT / "requirements" / "first_integrator.toml"
REFERENCE = Amplifier(1e4, 20e6, 40e6)
JOBS = 2

# Keep the module on one test worker, so that its loops are simulated once
pytestmark = pytest.mark.xdist_group("xspice")

# Least first decision at which the two loops part, and the largest x1 difference before it. Both
# loops part after 87 to 452 samples at the least point x 1.25, with x1 within 0.42 mV. The model
# without its sampling phase leaves 1.5 mV to 4.4 mV in x1 there.
PARTED_AFTER = 50
X1_BEFORE_PARTING = 1e-3


@pytest.fixture(scope="module")
def study():
    return search.load_study(REQUIREMENT)


# Macromodel hand checks

def opamp_deck(title, macromodel, body):
    return "\n".join([f"* {title}", xspice.macromodel_text("opamp", macromodel), *body, ".end"]) + "\n"


def macromodel_decks(macromodel):
    gain = opamp_deck("macromodel open-loop gain", macromodel, [
        "vp inp 0 dc 10u", "vn inn 0 dc 0", "xopamp inp inn out 0 opamp",
        ".control", "op", "let open_gain = v(out) / 10u", "print open_gain", ".endc"])
    unity = opamp_deck("macromodel unity-gain frequency", macromodel, [
        "vp inp 0 dc 0 ac 1", "vn inn 0 dc 0", "xopamp inp inn out 0 opamp",
        ".control", "ac dec 200 1k 10g", "meas ac unity_hz when vdb(out)=0", ".endc"])
    slew = opamp_deck("macromodel slew rate", macromodel, [
        "vp inp 0 pulse(-0.5 0.5 20n 1p 1p 200n 400n)", "xopamp inp out out 0 opamp",
        ".control", "tran 0.1n 420n 0 0.1n",
        "meas tran rise_s trig v(out) val=-0.3 rise=1 targ v(out) val=0.3 rise=1",
        "meas tran fall_s trig v(out) val=0.3 fall=1 targ v(out) val=-0.3 fall=1",
        "let rise_vus = 0.6 / rise_s / 1e6", "let fall_vus = 0.6 / fall_s / 1e6",
        "print rise_vus fall_vus", ".endc"])
    return [(gain, "xspice_gain", ("open_gain",)), (unity, "xspice_unity", ("unity_hz",)),
            (slew, "xspice_slew", ("rise_vus", "fall_vus"))]


def level_slew_deck(macromodel):
    # Slew between 0.48 V and 1.45 V, where a current of the output resistance would move the slope
    return opamp_deck("macromodel slew rate away from zero", macromodel, [
        "vp inp 0 pulse(0.5 1.5 20n 1p 1p 200n 400n)", "xopamp inp out out 0 opamp",
        ".control", "tran 0.1n 420n 0 0.1n",
        "meas tran rise_s trig v(out) val=0.7 rise=1 targ v(out) val=1.3 rise=1",
        "meas tran fall_s trig v(out) val=1.3 fall=1 targ v(out) val=0.7 fall=1",
        "let level_rise_vus = 0.6 / rise_s / 1e6", "let level_fall_vus = 0.6 / fall_s / 1e6",
        "print level_rise_vus level_fall_vus", ".endc"])


@pytest.fixture(scope="module")
def macromodel_figures():
    amplifier = Amplifier(1e3, 8e6, 20e6)
    low_gain = xspice.Macromodel.of(Amplifier(30.0, 8e6, 20e6))
    jobs = macromodel_decks(xspice.Macromodel.of(amplifier))
    jobs.append((level_slew_deck(low_gain), "xspice_level_slew", ("level_rise_vus", "level_fall_vus")))
    results = run_many(jobs, parallel=2)
    figures = {}
    for result in results:
        figures.update(result.figures)
    print(f"macromodel of 1000 V/V, 8 V/us, 20 MHz: gain {figures['open_gain']:.6g} V/V, unity gain at "
          f"{figures['unity_hz'] / 1e6:.6g} MHz, slew rate {figures['rise_vus']:.5g} V/us rising and "
          f"{figures['fall_vus']:.5g} V/us falling")
    return amplifier, figures


def test_macromodel_open_loop_gain(macromodel_figures):
    amplifier, figures = macromodel_figures
    assert figures['open_gain'] == pytest.approx(amplifier.gain, rel=0.01)


def test_macromodel_unity_gain_frequency(macromodel_figures):
    amplifier, figures = macromodel_figures
    # Single pole at GBW / G, so |A| = 1 at GBW sqrt(1 - 1/G^2)
    expected = amplifier.gbw * math.sqrt(1 - 1 / amplifier.gain ** 2)
    assert figures['unity_hz'] == pytest.approx(expected, rel=0.01)


def test_macromodel_slew_rate_on_both_edges(macromodel_figures):
    amplifier, figures = macromodel_figures
    assert figures['rise_vus'] == pytest.approx(amplifier.slew / 1e6, rel=0.02)
    assert figures['fall_vus'] == pytest.approx(amplifier.slew / 1e6, rel=0.02)


def test_macromodel_slew_rate_does_not_depend_on_the_output_level(macromodel_figures):
    # At 30 V/V a current of 1 V / ro would move the slope by 2 pi 20 MHz / 30 x 1 V = 4.2 V/us
    _, figures = macromodel_figures
    print(f"30 V/V, 8 V/us at 0.7 V to 1.3 V: {figures['level_rise_vus']:.4g} V/us rising, "
          f"{figures['level_fall_vus']:.4g} V/us falling")
    assert figures['level_rise_vus'] == pytest.approx(8.0, rel=0.02)
    assert figures['level_fall_vus'] == pytest.approx(8.0, rel=0.02)


def test_macromodel_refuses_an_ideal_figure():
    with pytest.raises(ModelError, match="finite gain"):
        xspice.Macromodel.of(Amplifier(math.inf, 20e6, 40e6))
    with pytest.raises(ModelError, match="positive"):
        xspice.Macromodel.of(Amplifier(1e4, -20e6, 40e6))


# Integrator steps of the XSPICE loop

def charge_transfer(x, w, k, gain):
    return (x * (1 + 1 / gain) + k * w) / (1 + (1 + k) / gain)


@pytest.fixture(scope="module")
def steps(study):
    loop = study.loop
    builds = {"settled": xspice.Build(Amplifier(100, 20e6, 40e6), REFERENCE, dc_input=0.5, samples=3, trace=True),
              "settling": xspice.Build(Amplifier(100, 1e9, 4e6), REFERENCE, dc_input=0.5, samples=3, trace=True)}
    outcomes = xspice.simulate(loop, list(builds.values()), [f"xspice_step_{name}" for name in builds], parallel=2)
    traces = {}
    for name, outcome in zip(builds, outcomes):
        times, values = xspice.read_columns(outcome.folder / xspice.TRACE, 6)
        period = 1 / loop.sample_rate
        # x1 and the DAC one clock period in, at the end of the first transfer, and two periods in
        index = [int(np.argmin(np.abs(times - m * period))) for m in (1, 2)]
        traces[name] = (builds[name], values[index, 1], values[index, 0])
        print(f"{name}: x1 {values[index, 1]} V, DAC {values[index, 0]} V")
    return traces


def test_settled_step_follows_the_charge_transfer_equation(study, steps):
    loop = study.loop
    build, x1, dac = steps["settled"]
    gain = build.first.gain
    # The quantiser sees 0.5 V first, so the first transfer has the DAC at +FS, the second at -FS
    first = charge_transfer(0.0, 0.5 - loop.full_scale, loop.ki1, gain)
    second = charge_transfer(first, 0.5 + loop.full_scale, loop.ki1, gain)
    print(f"settled: hand {first:.6f} V and {second:.6f} V, XSPICE {x1[0]:.6f} V and {x1[1]:.6f} V")
    assert list(dac) == pytest.approx([loop.full_scale, -loop.full_scale])
    assert x1[0] == pytest.approx(first, rel=2e-4)
    assert x1[1] == pytest.approx(second, rel=2e-4)
    # The leak and the input scale of G = 100 are more than ten times the tolerance
    assert abs(first - loop.ki1 * (0.5 - loop.full_scale)) > 20 * 2e-4 * abs(first)


def test_settling_step_follows_the_time_constant_with_beta(study, steps):
    loop = study.loop
    build, x1, _ = steps["settling"]
    target = charge_transfer(0.0, 0.5 - loop.full_scale, loop.ki1, build.first.gain)
    tau = 1 / (2 * math.pi * build.first.gbw * (1 / (1 + loop.ki1) + 1 / build.first.gain))
    hand = target * (1 - math.exp(-0.5 / loop.sample_rate / tau))
    model = float(Integrator(loop.ki1, build.first, 0.5 / loop.sample_rate).step(np.array(0.0),
                                                                                  np.array(0.5 - loop.full_scale)))
    print(f"settling: final value {target:.6f} V, hand {hand:.6f} V, numpy step {model:.6f} V, "
          f"XSPICE {x1[0]:.6f} V")
    assert model == pytest.approx(hand, rel=1e-9)
    # The phases are two gate delays shorter than half a period, which leaves about 1% more error
    assert x1[0] == pytest.approx(hand, rel=5e-3)
    assert abs(hand - target) > 10 * 5e-3 * abs(hand)


# Agreement with the numpy model

@pytest.fixture(scope="module")
def points(study):
    limits = [xspice.read_limit_amplifier(path, study.slew_scale) for path in (xspice.LIMITS, xspice.SECOND_LIMITS)]
    return xspice.agreement_points(study, xspice.read_lab_least(), *limits)


@pytest.fixture(scope="module")
def agreement(study, points):
    loop = study.loop
    runs, builds, names = xspice.agreement_runs(points, study.amplitudes)
    print(f"running {len(runs)} XSPICE loops at {loop.samples} samples, the full count of the requirement")
    outcomes = xspice.simulate(loop, builds, [name.replace("xspice_", "xspice_agree_") for name in names],
                               parallel=JOBS)
    return xspice.judge_agreement(loop, points, study.amplitudes, runs, outcomes)


@pytest.mark.parametrize("point", ["reference", "least", "limits"])
def test_xspice_loop_agrees_with_the_model_over_the_set(agreement, point):
    found = agreement[point]
    print(f"{point}: least over the set numpy {found.model_db.min():.2f} dB, XSPICE {found.xspice_db.min():.2f} dB")
    assert found.agrees


@pytest.mark.parametrize("model, circuit, agrees", [([95.0, 96.0], [92.0, 99.0], True), ([96.0, 95.0], [99.0, 92.0], True),
                                                     ([95.0, 96.0], [91.99, 99.0], False),
                                                     ([99.0, 92.0], [96.0, 95.0], True),
                                                     ([99.0, 91.99], [96.0, 95.0], False)])
def test_agreement_takes_the_least_of_each_loop(model, circuit, agrees):
    # 3 dB between the least figures passes, 3.01 dB fails, whichever loop is the lower and in either order
    found = xspice.Agreement(REFERENCE, REFERENCE, np.array([1.0, 1.01]), np.array(model), np.array(circuit), [],
                             None, None)
    assert abs(found.difference_db) == pytest.approx(3.0 if agrees else 3.01)
    assert found.agrees == agrees


@pytest.mark.parametrize("point", ["reference", "least", "limits"])
def test_loops_stay_together_until_the_streams_part(agreement, point):
    # Before the first differing decision both loops see the same input and the same DAC, so their
    # outputs may differ only by what each cycle leaves, summed
    for amplitude, comparison in zip(agreement[point].amplitudes, agreement[point].comparisons):
        print(f"{point} at {amplitude:.4g} V: {xspice.comparison_text(comparison)}")
        assert comparison.parted is None or comparison.parted >= PARTED_AFTER
        assert abs(comparison.largest["x1_sampled"][0]) < X1_BEFORE_PARTING


@pytest.mark.parametrize("point", ["least", "limits"])
def test_xspice_cycles_follow_the_model(study, points, point):
    # Run the first 512 samples of the study's loop, so the tone is the placed one
    loop = study.loop
    first, second = points[point]
    outcome, = xspice.simulate(loop, [xspice.Build(first, second, samples=512, phases=True)],
                               [f"xspice_cycles_{point}"], parallel=1)
    circuit = outcome.phases
    drive = loop.input()[0][:512] - circuit.bits

    # Step the model through one cycle from each sampled output of the circuit, with its own decisions
    half_period = 0.5 / loop.sample_rate
    _, ended1, next1 = Integrator(loop.ki1, first, half_period).cycle(circuit.x1_sampled, circuit.x1_sampled, drive)
    _, ended2, next2 = Integrator(loop.ki2, second, half_period).cycle(circuit.x2_sampled, circuit.x2_sampled,
                                                                       circuit.x1_sampled)
    found = {}
    for name, ended, following in (("x1", ended1, next1), ("x2", ended2, next2)):
        transferred, sampled = getattr(circuit, f"{name}_transferred"), getattr(circuit, f"{name}_sampled")
        error = max(np.abs(transferred - ended).max(), np.abs(sampled[1:] - following[:-1]).max())
        # Without the sampling phase the next sampled output would be where the transfer ended
        recovered = np.abs(sampled[1:] - transferred[:-1]).max()
        found[name] = error, recovered
        print(f"{point} {name}: largest one-cycle difference {error * 1e6:.2f} uV, against {recovered * 1e6:.1f} uV "
              f"that the output settles on in the sampling phase")
        assert error < max(2e-6, 0.05 * recovered)

    # The integrator at its least figures must show the sampling phase for the check to mean anything
    assert found["x1" if point == "least" else "x2"][1] > 300e-6


def test_phase_two_turns_at_the_read_instant(study):
    # Four periods written every 10 ps show where the phase controls start to move after each of the
    # seven edges. Phase 1 ends one gate delay after the clock's rising edge and starts again only once
    # phase 2 has ended, three gate delays after the falling edge. Phase 2 moves two gate delays after
    # every edge, where the outputs are read.
    loop = study.loop
    switching = xspice.Switching()
    build = xspice.Build(study.reference, study.reference, dc_input=0.5, samples=3, trace=True)
    lines = xspice.deck_text(loop, build, switching=switching).splitlines()
    lines = [f"tran 10p {4 / loop.sample_rate:.6e} 0 10p uic" if line.startswith("tran ") else line for line in lines]
    result, = run_many([("\n".join(lines) + "\n", "xspice_phase_edges_fine", ("xspice_samples",))], parallel=1)
    times, values = xspice.read_columns(result.folder / xspice.TRACE, 6)
    half_period = 0.5 / loop.sample_rate
    gate = switching.gate_delay
    expected = {"phase 1": ([1, 0] * 4)[:7], "phase 2": ([0, 1] * 4)[:7]}
    delays = {"phase 1": [gate, 3 * gate] * 4, "phase 2": [xspice.phase_end_delay(switching)] * 8}
    for column, name in ((4, "phase 1"), (5, "phase 2")):
        levels = values[:, column]
        moving = np.abs(levels - np.round(levels)) > 1e-3
        starts = np.flatnonzero(moving[1:] & ~moving[:-1]) + 1
        late = times[starts] - np.round(times[starts] / half_period) * half_period
        print(f"{name} starts to move {', '.join(f'{value * 1e9:.2f}' for value in late)} ns after the edges")
        assert len(late) == 7
        assert list(np.round(times[starts] / half_period)) == list(range(1, 8))
        assert list(np.round(levels[starts - 1])) == expected[name]
        assert late == pytest.approx(delays[name][:7], abs=20e-12)


# Cycle-by-cycle comparison

def path(bits, x1_sampled, x1_transferred=None, x2_sampled=None, x2_transferred=None):
    values = [np.asarray(x1_sampled, dtype=float)]
    values += [values[0] if item is None else np.asarray(item, dtype=float)
               for item in (x1_transferred, x2_sampled, x2_transferred)]
    return Trajectory(np.asarray(bits, dtype=float), *values)


def test_comparison_by_hand():
    model = path([2, -2, 2, 2], [0.0, 0.1, 0.2, 0.3], x2_sampled=[0.0, 0.5, 0.5, 0.5],
                 x2_transferred=[0.1, 0.6, 0.6, 0.6])
    circuit = path([2, -2, -2, 2], [0.0, 0.1001, 0.2004, 0.3], x2_sampled=[0.0, 0.4998, 0.5, 0.9],
                   x2_transferred=[0.1, 0.6, 0.7, 0.6])
    comparison = xspice.compare_cycles(model, circuit)
    print(xspice.comparison_text(comparison))
    assert comparison.samples == 4 and comparison.parted == 2
    # Sample 2 differs by 0.4 mV, but it lies at the parting and is left out
    assert comparison.largest["x1_sampled"] == pytest.approx((1e-4, 1))
    assert comparison.largest["x2_sampled"] == pytest.approx((-2e-4, 1))
    assert comparison.largest["x2_transferred"] == pytest.approx((0.0, 0))


@pytest.mark.parametrize("differences, largest", [([1e-3, -2e-3, 0.0], (-2e-3, 1)), ([-2e-3, 1e-3, 0.0], (-2e-3, 0)),
                                                  ([3e-3, -3e-3 + 1e-9, 0.0], (3e-3, 0)),
                                                  ([-3e-3 + 1e-9, 3e-3, 0.0], (3e-3, 1))])
def test_comparison_takes_the_greatest_difference_in_either_order(differences, largest):
    model = path([2, -2, 2], [0.1, 0.2, 0.3])
    circuit = path([2, -2, 2], np.array([0.1, 0.2, 0.3]) + differences)
    comparison = xspice.compare_cycles(model, circuit)
    assert comparison.parted is None
    assert comparison.largest["x1_sampled"] == pytest.approx(largest)


@pytest.mark.parametrize("first, second, parted", [([2, 2, -2, 2, -2], [2, 2, 2, 2, 2], 2),
                                                   ([2, 2, 2, 2, 2], [2, 2, -2, 2, -2], 2),
                                                   ([2, -2, 2, 2, -2], [2, 2, 2, -2, -2], 1),
                                                   ([-2, 2, 2, 2, 2], [2, 2, 2, 2, 2], 0)])
def test_comparison_takes_the_first_parting(first, second, parted):
    zeros = np.zeros(5)
    for model, circuit in ((first, second), (second, first)):
        comparison = xspice.compare_cycles(path(model, zeros), path(circuit, zeros))
        assert comparison.parted == parted
    if parted == 0:
        assert all(value is None for value in comparison.largest.values())


@pytest.mark.parametrize("case", ["short", "no_phases", "other_amplitude", "garbled", "whole"])
def test_agreement_refuses_a_missing_or_garbled_run(study, case):
    # The model's own trajectory stands in for the circuit, so only the planted fault can fail
    loop = xspice.study_loop(study, 8192)
    points = {"reference": (REFERENCE, REFERENCE)}
    runs = [("reference", 1.0)]
    own = trajectory(loop, REFERENCE, REFERENCE, np.array([1.0]))
    circuit = Trajectory(*(getattr(own, field)[0] for field in ("bits",) + xspice.OUTPUTS))
    outcome = xspice.Outcome(None, circuit.bits, 0.0, None, circuit)
    if case == "short":
        outcomes = []
    elif case == "no_phases":
        outcomes = [xspice.Outcome(None, circuit.bits, 0.0, None)]
    elif case == "other_amplitude":
        runs, outcomes = [("reference", 1.01)], [outcome]
    elif case == "garbled":
        x1 = circuit.x1_sampled.copy()
        x1[100] = math.nan
        outcomes = [xspice.Outcome(None, circuit.bits, 0.0, None, Trajectory(circuit.bits, x1, circuit.x1_transferred, circuit.x2_sampled,
                                                                       circuit.x2_transferred))]
    else:
        outcomes = [outcome]
    if case == "whole":
        found = xspice.judge_agreement(loop, points, (1.0,), runs, outcomes)
        print(xspice.comparison_text(found["reference"].comparisons[0]))
        assert found["reference"].difference_db == 0.0 and found["reference"].comparisons[0].parted is None
        return
    with pytest.raises(ModelError):
        xspice.judge_agreement(loop, points, (1.0,), runs, outcomes)


@pytest.mark.parametrize("case", ["length", "nan", "empty", "rows", "missing", "text"])
def test_comparison_refuses_bad_trajectories(case):
    model = path([2, -2, 2], [0.1, 0.2, 0.3])
    circuit = {"length": path([2, -2], [0.1, 0.2]), "nan": path([2, -2, 2], [0.1, math.nan, 0.3]),
               "empty": path([], []), "rows": path([[2, -2, 2], [2, 2, 2]], [[0.1, 0.2, 0.3], [0.1, 0.2, 0.3]]),
               "missing": None, "text": Trajectory("2 -2 2", *["0.1 0.2 0.3"] * 4)}[case]
    for pair in ((model, circuit), (circuit, model)):
        with pytest.raises(ModelError):
            xspice.compare_cycles(*pair)


def write_phases(target, loop, samples, shift=0.0, level=2.0, garble=None):
    period = 1 / loop.sample_rate
    lines = []
    for m in range(2 * samples + 1):
        n = (m - 1) // 2
        dac = level if n % 3 else -level
        lines.append(f" {m * period / 2 + shift:.10e}  {dac:.8e}  {m * period / 2 + shift:.10e}  {0.001 * m:.8e}  "
                     f"{m * period / 2 + shift:.10e}  {-0.002 * m:.8e}")
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 2)
    target.write_text("\n".join(lines) + "\n")
    return target


def test_phases_are_read_at_the_end_of_each_phase(study, tmp_path):
    loop = study.loop
    circuit = xspice.read_phases(write_phases(tmp_path / "phases.txt", loop, 4), loop, 4)
    # Point m lies at m half periods, so sample n is sampled at point 2n + 1 and transferred at 2n + 2
    assert list(circuit.bits) == [-2, 2, 2, -2]
    assert circuit.x1_sampled == pytest.approx([0.001, 0.003, 0.005, 0.007])
    assert circuit.x1_transferred == pytest.approx([0.002, 0.004, 0.006, 0.008])
    assert circuit.x2_sampled == pytest.approx([-0.002, -0.006, -0.010, -0.014])
    assert circuit.x2_transferred == pytest.approx([-0.004, -0.008, -0.012, -0.016])


@pytest.mark.parametrize("case", ["missing", "garbled", "short", "off_grid", "off_level", "columns"])
def test_bad_phase_files_fail(study, tmp_path, case):
    loop = study.loop
    target = tmp_path / "phases.txt"
    if case == "garbled":
        write_phases(target, loop, 4, garble=3)
    elif case == "short":
        write_phases(target, loop, 3)
    elif case == "off_grid":
        write_phases(target, loop, 4, shift=0.1 / loop.sample_rate)
    elif case == "off_level":
        write_phases(target, loop, 4, level=1.9)
    elif case == "columns":
        write_bits(target, np.arange(9) * 0.5 / loop.sample_rate, [2.0] * 9)
    with pytest.raises(ModelError):
        xspice.read_phases(target, loop, 4)


# Limits of the third point

def test_limit_amplifiers_of_the_locked_files(study):
    first = xspice.read_limit_amplifier(xspice.LIMITS, study.slew_scale)
    second = xspice.read_limit_amplifier(xspice.SECOND_LIMITS, study.slew_scale)
    print(f"first op-amp at its limits {first}, second {second}")
    # 60 dB, 8 V/us / 0.15 and 20 MHz; 50 dB, 4 V/us / 0.15 and 10 MHz
    assert (first.gain, first.slew, first.gbw) == pytest.approx((1000.0, 53.333e6, 20e6), rel=1e-4)
    assert (second.gain, second.slew, second.gbw) == pytest.approx((316.23, 26.667e6, 10e6), rel=1e-4)


def limit_rows(rise, fall):
    return "".join(f'[[spec]]\nname = "{name}"\nmin = {value}\nunit = "{unit}"\n\n' for name, value, unit in
                   (("gain", 50, "dB"), ("slew_rise", rise, "V/us"), ("slew_fall", fall, "V/us"),
                    ("unity_gain_bandwidth", 10, "MHz")))


@pytest.mark.parametrize("rise, fall", [(4, 6), (6, 4)])
def test_limit_amplifier_takes_the_slower_edge(tmp_path, rise, fall):
    target = tmp_path / "limits.toml"
    target.write_text(limit_rows(rise, fall))
    assert xspice.read_limit_amplifier(target, 0.15).slew == pytest.approx(4e6 / 0.15)


@pytest.mark.parametrize("text", ["", "[[spec]\n", limit_rows(4, 4).replace('"V/us"', '"V/ns"', 1),
                                  limit_rows(4, 4).replace("min = 10", "max = 10"),
                                  limit_rows(4, 4) + '[[spec]]\nname = "gain"\nmin = 40\nunit = "dB"\n',
                                  limit_rows(4, "nan")])
def test_bad_limit_files_fail(tmp_path, text):
    target = tmp_path / "limits.toml"
    target.write_text(text)
    with pytest.raises(ModelError):
        xspice.read_limit_amplifier(target, 0.15)
    with pytest.raises(ModelError, match="cannot read"):
        xspice.read_limit_amplifier(tmp_path / "missing.toml", 0.15)


# Deck and output checks

def test_deck_holds_the_loop_coefficients(study):
    loop = study.loop
    text = xspice.deck_text(loop, xspice.Build(REFERENCE, REFERENCE, resistance=3e3))
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line and not line.startswith(("*", "."))}
    capacitors = xspice.Capacitors()
    assert float(lines["cs1"][3]) / float(lines["ci1"][3]) == pytest.approx(loop.ki1)
    assert float(lines["cs2"][3]) / float(lines["ci2"][3]) == pytest.approx(loop.ki2)
    assert float(lines["csx1"][3]) / float(lines["csu"][3]) == pytest.approx(loop.kff)
    assert float(lines["cs1"][3]) == capacitors.sample1
    assert lines["rvcm"] == ["rvcm", "vcm", "0", "3000"]
    assert lines["vin"][3:6] == ["sin(0", "1", "2250"] and loop.coherent_tone == 2250.0
    # Cs1 holds the input 0.5 ns - 2 x 100 Ohm x 1 pF = 0.3 ns after the edge
    assert xspice.sampling_delay(capacitors, xspice.Switching()) == pytest.approx(0.3e-9)
    assert float(lines["vin"][8].rstrip(")")) == pytest.approx(-360 * 2250 * (0.5 / loop.sample_rate + 0.3e-9))
    assert "vvcm" not in lines
    assert "out_low=-2 out_high=2" in text


@pytest.mark.parametrize("resistance", [0.0, -100.0, math.nan, "1k"])
def test_deck_refuses_a_bad_resistance(study, resistance):
    with pytest.raises(ModelError, match="resistance"):
        xspice.deck_text(study.loop, xspice.Build(REFERENCE, REFERENCE, resistance=resistance))


def test_deck_refuses_an_input_past_full_scale(study):
    xspice.deck_text(study.loop, xspice.Build(REFERENCE, REFERENCE, dc_input=1.99))
    with pytest.raises(ModelError, match="full scale"):
        xspice.deck_text(study.loop, xspice.Build(REFERENCE, REFERENCE, dc_input=2.0))


def write_bits(path, times, values):
    path.write_text("".join(f" {t:.8e}  {v:.8e}\n" for t, v in zip(times, values)))
    return path


def test_bits_are_read_once_a_period(study, tmp_path):
    loop = study.loop
    period = 1 / loop.sample_rate
    times = np.arange(6) * period
    path = write_bits(tmp_path / "bits.txt", times, [-2, -2, 2, -2, 2, 2])
    assert list(xspice.read_bits(path, loop, 5)) == [-2, 2, -2, 2, 2]


@pytest.mark.parametrize("case", ["missing", "garbled", "short", "off_grid", "off_level"])
def test_bad_bit_files_fail(study, tmp_path, case):
    loop = study.loop
    period = 1 / loop.sample_rate
    times = np.arange(6) * period
    path = tmp_path / "bits.txt"
    if case == "garbled":
        path.write_text(" 0.0 -2.0\n 2.44e-07 nan\n garbled line\n")
    elif case == "short":
        write_bits(path, times[:4], [-2, -2, 2, 2])
    elif case == "off_grid":
        write_bits(path, times + 0.3 * period, [-2, -2, 2, -2, 2, 2])
    elif case == "off_level":
        write_bits(path, times, [-2, -2, 1.9, -2, 2, 2])
    with pytest.raises(ModelError):
        xspice.read_bits(path, loop, 5)


def test_lab_least_file_must_be_whole(tmp_path):
    path = tmp_path / "least.toml"
    path.write_text("[lab]\ngain = 112.2\nslew_vus = 12.6\n")
    with pytest.raises(ModelError, match="gbw_mhz"):
        xspice.read_lab_least(path)
    with pytest.raises(ModelError, match="cannot read"):
        xspice.read_lab_least(tmp_path / "nothing.toml")
    path.write_text("[lab\n")
    with pytest.raises(ModelError, match="cannot read"):
        xspice.read_lab_least(path)


# Largest passing resistance of the sweep

def test_largest_passing_resistance_just_past_the_target():
    assert xspice.largest_passing([100, 1e3, 10e3], [95.0, 92.0, 91.99], 92.0) == 1e3
    assert xspice.largest_passing([100, 1e3, 10e3], [95.0, 91.99, 92.0], 92.0) == 100
    assert xspice.largest_passing([100, 1e3], [91.99, 95.0], 92.0) is None
    assert xspice.largest_passing([100, 1e3], [92.0, 92.0], 92.0) == 1e3


def test_largest_passing_resistance_in_either_order():
    assert xspice.largest_passing([10e3, 100, 1e3], [80.0, 97.0, 93.0], 92.0) == 1e3
    assert xspice.largest_passing([100, 10e3, 1e3], [97.0, 80.0, 93.0], 92.0) == 1e3


def test_largest_passing_resistance_refuses_a_bad_sweep():
    with pytest.raises(ModelError):
        xspice.largest_passing([100, 1e3], [95.0], 92.0)
    with pytest.raises(ModelError):
        xspice.largest_passing([100, 1e3], [95.0, math.nan], 92.0)
    with pytest.raises(ModelError):
        xspice.largest_passing([100, 1e3], [95.0, math.inf], 92.0)
    with pytest.raises(ModelError):
        xspice.largest_passing([], [], 92.0)


def test_smaller_count_keeps_the_tone_on_an_odd_bin(study):
    assert xspice.study_loop(study, 16384) is study.loop
    loop = xspice.study_loop(study, 8192)
    # 2 kHz is bin 4 of 500 Hz, which ties between 3 and 5 and goes to 5
    assert loop.samples == 8192 and loop.tone_bin == 5 and loop.coherent_tone == 2500.0


def test_count_with_too_few_band_bins_is_refused(study):
    with pytest.raises(ModelError, match="8 bins in the band"):
        xspice.study_loop(study, 4096)
