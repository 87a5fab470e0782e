"""XSPICE loop tests"""

import math

import numpy as np
import pytest

from ansatz_sizer import ROOT
from ansatz_sizer.model import search, xspice
from ansatz_sizer.model.loop import Amplifier, Integrator, ModelError, modulate
from ansatz_sizer.model.spectrum import analyse
from ansatz_sizer.spice import run_many

REQUIREMENT = ROOT / "requirements" / "first_integrator.toml"
REFERENCE = Amplifier(1e4, 20e6, 40e6)
JOBS = 4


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


@pytest.fixture(scope="module")
def macromodel_figures():
    amplifier = Amplifier(1e3, 8e6, 20e6)
    results = run_many(macromodel_decks(xspice.Macromodel.of(amplifier)), parallel=3)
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
    tau = 1 / (2 * math.pi * build.first.gbw / (1 + loop.ki1))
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
def agreement(study):
    loop = study.loop
    least = xspice.raised(xspice.read_lab_least(), xspice.LEAST_RAISE)
    points = {"reference": REFERENCE, "least": least}
    runs = [(name, amplitude) for name in points for amplitude in xspice.AMPLITUDES]
    print(f"running {len(runs)} XSPICE loops at {loop.samples} samples, the full count of the requirement")
    outcomes = xspice.simulate(loop, [xspice.Build(points[name], REFERENCE, amplitude=amplitude)
                                      for name, amplitude in runs],
                               [f"xspice_agree_{name}_{amplitude * 1e3:.0f}mv" for name, amplitude in runs],
                               parallel=JOBS)
    figures = {}
    for (name, amplitude), outcome in zip(runs, outcomes):
        model = float(analyse(loop, modulate(loop, points[name], REFERENCE, amplitude)).sqndr_db[0])
        measured = float(analyse(loop, outcome.bits).sqndr_db[0])
        print(f"{name} at {amplitude:g} V: numpy {model:.2f} dB, XSPICE {measured:.2f} dB, "
              f"XSPICE run {outcome.seconds:.1f} s")
        figures[name, amplitude] = (model, measured)
    return figures


SCATTER = ("a single SQNDR figure moves by a few dB with the bit pattern; the two loops part at sample 124 "
           "and their steps agree within 0.3 mV (test_xspice_steps_follow_the_model); at the least point of the "
           "amplitude set it passes by 0.2 dB with XSPICE the lower, and the old least point missed by 0.7 dB "
           "with XSPICE the higher, so it stays listed until model:xspice_agreement closes")


@pytest.mark.parametrize("point", ["reference", pytest.param("least", marks=pytest.mark.xfail(reason=SCATTER))])
def test_xspice_loop_agrees_with_the_model(agreement, study, point):
    model, measured = agreement[point, study.loop.amplitude_v]
    assert measured == pytest.approx(model, abs=3.0)


@pytest.mark.parametrize("point", ["reference", "least"])
def test_xspice_loop_agrees_with_the_model_on_the_mean(agreement, point):
    model, measured = np.array([agreement[point, amplitude] for amplitude in xspice.AMPLITUDES]).T
    print(f"{point}: mean numpy {model.mean():.2f} dB, mean XSPICE {measured.mean():.2f} dB")
    assert measured.mean() == pytest.approx(model.mean(), abs=3.0)


def test_xspice_steps_follow_the_model(study):
    # Run the first 512 samples of the study's loop, so the tone is the placed one
    loop = study.loop
    least = xspice.raised(xspice.read_lab_least(), xspice.LEAST_RAISE)
    build = xspice.Build(least, REFERENCE, samples=512, trace=True)
    outcome, = xspice.simulate(loop, [build], ["xspice_trajectory"], parallel=1)
    times, values = xspice.read_columns(outcome.folder / xspice.TRACE, 6)
    period = 1 / loop.sample_rate
    index = np.searchsorted(times, (np.arange(1, 513) - 1e-3) * period)
    dac, x1, x2 = values[index, 0], values[index, 1], values[index, 2]

    # Step the model from each held state of the XSPICE loop, with its own decisions
    half_period = 0.5 / loop.sample_rate
    first = Integrator(loop.ki1, least, half_period).step(x1[:-1], loop.input()[0][1:512] - dac[1:])
    second = Integrator(loop.ki2, REFERENCE, half_period).step(x2[:-1], x1[:-1])
    error1, error2 = np.abs(x1[1:] - first), np.abs(x2[1:] - second)
    print(f"largest step difference over 511 samples: {error1.max() * 1e3:.3f} mV in x1, "
          f"{error2.max() * 1e3:.3f} mV in x2, of steps up to {np.abs(np.diff(x1)).max():.3f} V")
    assert error1.max() < 0.5e-3 and error2.max() < 0.5e-3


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
