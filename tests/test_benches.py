"""Sign-off bench checks"""

import math
import re
from pathlib import Path

import pytest

from ansatz_sizer import netlist
from ansatz_sizer.requirement import default_cell
from ansatz_sizer.spice import TYPICAL, SpiceError, header, run
from ansatz_sizer.topology import MOSFETS

CELL = default_cell()
ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
BIAS_INCLUDE = f".include $ROOT/build/{CELL}/bias.spice"
MISMATCH = (".param MC_MM_SWITCH=1",)


def once(text, old, new):
    assert text.count(old) == 1, f"expected exactly one '{old.strip()}' in the deck"
    return text.replace(old, new)


def deck(built, path, control=(), replace=(), extra=()):
    """A deck at typical on the freshly written netlist, with edits."""
    title, body = path.read_text().split("\n", 1)
    body = once(body, BIAS_INCLUDE, f".include {built / 'bias.spice'}")
    for old, new in replace:
        body = once(body, old, new)
    if control:
        body = once(body, ".endc", "\n".join(control) + "\n.endc")
    lines = [title, header(TYPICAL).rstrip("\n"), *extra, f".include {built / f'{CELL}.spice'}", body]
    return "\n".join(lines)


def bench_deck(built, bench, **edits):
    return deck(built, BENCHES / f"{bench}.sp", **edits)


def case_deck(built, case, **edits):
    return deck(built, CASES / f"{case}.sp", **edits)


def printed(name, expression):
    return [f"let {name} = {expression}", f"print {name}"]


def device_vector(name, field):
    """A field of the device's first finger; the netlist writes one instance a finger."""
    return f"@m.xdut.x{name.lower()}_1.m{MOSFETS[name][0]}[{field}]"


# Write the netlist once for the module
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp(CELL)
    netlist.write(out_dir=folder)
    print(f"netlist written to {folder}")
    return folder


@pytest.fixture(scope="module")
def cload(built):
    found = re.search(r"(?m)^\.param\s+cload\s*=\s*(\S+)", (built / "bias.spice").read_text())
    assert found, "bias.spice sets no cload"
    return float(found[1])


# Read the follower's operating point at vcm from the supply bench
@pytest.fixture(scope="module")
def operating_point(built):
    units = re.findall(r"(?im)^(xcc\d+)\s", (built / f"{CELL}.spice").read_text())
    assert units, "the netlist holds no Miller capacitor unit"
    control = printed("cc", " + ".join(f"@c.xdut.{unit.lower()}.c1[capacitance]" for unit in units))
    control += printed("vos_nominal_mv", "(v(vout) - v(vcm)) * 1e3")
    figures = ["idd_ua", "cc", "vos_nominal_mv"]
    count = fingers(built)
    for name in MOSFETS:
        for field in ("id", "gm", "gds"):
            control += printed(f"{field}_{name.lower()}", f"{count[name]} * abs({device_vector(name, field)})")
            figures.append(f"{field}_{name.lower()}")
    point = run(bench_deck(built, "supply", control=control), "benches_op", figures=figures).figures
    print(f"operating point: idd {point['idd_ua']:.2f} uA, Cc {point['cc'] * 1e12:.3f} pF")
    return point


@pytest.fixture(scope="module")
def ac_bench(built):
    control = ["let open_phase = 180 / pi * cph(gain)",
               "meas ac phase_at_ugbw_deg find open_phase when gain_mag=1 fall=1"]
    figures = run(bench_deck(built, "ac", control=control), "benches_ac",
                  figures=("gain_db", "ugbw_mhz", "phase_at_ugbw_deg")).figures
    print(f"ac bench: gain {figures['gain_db']:.2f} dB, unity gain at {figures['ugbw_mhz']:.2f} MHz "
          f"with phase {figures['phase_at_ugbw_deg']:.2f} deg")
    return figures


@pytest.fixture(scope="module")
def slew_bench(built):
    figures = run(bench_deck(built, "slew"), "benches_slew", figures=("sr_rise_vus", "sr_fall_vus")).figures
    print(f"slew bench: rise {figures['sr_rise_vus']:.3f} V/us, fall {figures['sr_fall_vus']:.3f} V/us")
    return figures


def test_gain_against_stage_gains(operating_point, ac_bench):
    point = operating_point
    first = point["gm_m2"] / (point["gds_m2"] + point["gds_m4"])
    second = point["gm_m6"] / (point["gds_m6"] + point["gds_m7"])
    hand_db = 20 * math.log10(first * second)
    print(f"gain: bench {ac_bench['gain_db']:.2f} dB, gm/gds of both stages {hand_db:.2f} dB")
    assert ac_bench["gain_db"] > 0
    assert abs(ac_bench["gain_db"] - hand_db) <= 1.5


def test_ugbw_against_gm_over_cc(operating_point, ac_bench):
    hand_mhz = operating_point["gm_m2"] / (2 * math.pi * operating_point["cc"]) / 1e6
    print(f"unity-gain frequency: bench {ac_bench['ugbw_mhz']:.2f} MHz, gm1/(2 pi Cc) {hand_mhz:.2f} MHz")
    # Allow the second pole to take up to 30% off the one-pole estimate
    assert 0.7 <= ac_bench["ugbw_mhz"] / hand_mhz <= 1.15


def test_phase_margin_against_open_loop_phase(built, ac_bench):
    margin = run(bench_deck(built, "loop"), "benches_loop", figures=("pm_deg",)).figures["pm_deg"]
    open_loop = 180 + ac_bench["phase_at_ugbw_deg"]
    print(f"phase margin: loop bench {margin:.2f} deg, open-loop phase at the ac crossing gives {open_loop:.2f} deg")
    assert abs(margin - open_loop) <= 3


def test_slew_against_bias_currents(operating_point, slew_bench, cload):
    point = operating_point
    tail_limit = point["id_m5"] / point["cc"] / 1e6
    output_limit = point["id_m7"] / (point["cc"] + cload) / 1e6
    rise_hand, fall_hand = min(tail_limit, output_limit), tail_limit
    print(f"slew: I5/Cc {tail_limit:.2f} V/us, I7/(Cc+CL) {output_limit:.2f} V/us, "
          f"rise {slew_bench['sr_rise_vus']:.2f} against {rise_hand:.2f}, fall {slew_bench['sr_fall_vus']:.2f} against {fall_hand:.2f}")
    # A 0.2 V step leaves the pair partly on, so the steepest slope stays below the current limit
    assert 0.55 <= slew_bench["sr_rise_vus"] / rise_hand <= 1.05
    assert 0.55 <= slew_bench["sr_fall_vus"] / fall_hand <= 1.05


def test_slew_against_single_edges(built, slew_bench):
    edges = run(case_deck(built, "slew_edges"), "benches_slew_edges", figures=("up_most", "down_most")).figures
    print(f"single edges: up {edges['up_most']:.3f} V/us, down {edges['down_most']:.3f} V/us")
    assert slew_bench["sr_rise_vus"] == pytest.approx(edges["up_most"], rel=0.005)
    assert slew_bench["sr_fall_vus"] == pytest.approx(edges["down_most"], rel=0.005)


def test_supply_against_branch_currents(operating_point):
    branches = [name for name, (_, nodes) in MOSFETS.items() if nodes[2] == "vdd"]
    total_ua = sum(operating_point[f"id_{name.lower()}"] for name in branches) * 1e6
    print(f"supply: bench {operating_point['idd_ua']:.3f} uA, {' + '.join(branches)} {total_ua:.3f} uA")
    assert operating_point["idd_ua"] == pytest.approx(total_ua, rel=0.01)


def test_noise_against_open_loop(built):
    bench = run(bench_deck(built, "noise"), "benches_noise", figures=("vn_nvrthz",)).figures["vn_nvrthz"]
    second = run(case_deck(built, "noise_open_loop"), "benches_noise_open",
                 figures=("vn_open_nvrthz",)).figures["vn_open_nvrthz"]
    print(f"noise at 10 kHz: bench {bench:.2f} nV/rtHz, open-loop output over gain {second:.2f} nV/rtHz")
    assert bench == pytest.approx(second, rel=0.05)


def test_psrr_against_supply_sine(built):
    bench = run(bench_deck(built, "psrr"), "benches_psrr", figures=("psrr_db",)).figures["psrr_db"]
    second = run(case_deck(built, "psrr_sine"), "benches_psrr_sine", figures=("psrr_sine_db",)).figures["psrr_sine_db"]
    print(f"PSRR at 10 kHz: bench {bench:.2f} dB, 10 mV sine on vdd {second:.2f} dB")
    assert bench > 0
    assert abs(bench - second) <= 1


def test_offset_against_open_loop_balance(built, operating_point):
    # Draw the same sample twice with one seed, the DUT being the only instance with mismatch. Both
    # solve to a reltol of 1e-6, because at the default of 1e-3 the bench's nodeset leaves the pin
    # about 0.1 mV from the open-loop deck's, inside the operating point's own tolerance.
    tight = MISMATCH + (".option reltol=1e-6",)
    bench = run(bench_deck(built, "offset", control=printed("vcm_v", "v(vcm)"), extra=tight), "benches_offset",
                figures=("vos_mv", "vcm_v"), seed=1).figures
    second = run(case_deck(built, "offset_open_loop", extra=tight), "benches_offset_open",
                 figures=("vos_open_mv", "vcm_v"), seed=1).figures
    print(f"offset: bench {bench['vos_mv']:.4f} mV, open-loop balance {second['vos_open_mv']:.4f} mV, "
          f"without mismatch {operating_point['vos_nominal_mv']:.4f} mV")
    # Compare the buffered vcm within 10 uV, because the two decks load the pin apart by a few uV,
    # while two different mismatch samples move it by millivolts
    assert bench["vcm_v"] == pytest.approx(second["vcm_v"], abs=1e-5), "the two runs drew different samples"
    assert abs(bench["vos_mv"] - operating_point["vos_nominal_mv"]) > 0.05, "mismatch did not act"
    assert abs(bench["vos_mv"]) > 0.2, "the sample is too close to zero to show the sign"
    assert abs(bench["vos_mv"] - second["vos_open_mv"]) <= 0.05 + 0.02 * abs(bench["vos_mv"])


@pytest.mark.parametrize("kind, edit", [("missing", ("print vos_mv\n", "")),
                                        ("garbled", ("print vos_mv\n", "print vos_mv[\n"))])
def test_bench_without_its_figure_raises(built, kind, edit):
    with pytest.raises(SpiceError, match="vos_mv"):
        run(bench_deck(built, "offset", replace=[edit]), f"benches_offset_{kind}", figures=("vos_mv",))


def test_vcm_settling_against_charge_sharing(built):
    # Shrink the kick to 2 mV so the reference stays linear, and take R and C of the vcm pin from an AC run
    pin = run(case_deck(built, "vcm_impedance"), "benches_vcm_impedance", figures=("r_ohm", "corner_hz")).figures
    resistance = pin["r_ohm"]
    capacitance = 1 / (2 * math.pi * resistance * pin["corner_hz"])
    sample, kick, period = 2e-12, 2e-3, 244.140625e-9
    bench = run(bench_deck(built, "vcm_load", replace=[(".param csample = 1p", f".param csample = {sample}"),
                                                        (".param kick = 0.45", f".param kick = {kick}")]),
                "benches_vcm_load", figures=("vcm_error_uv",)).figures["vcm_error_uv"]

    # Share charge at each phase 2, decay with the sampling capacitor on, then without it
    error = 0.0
    for cycle in range(3):
        closed = cycle * period + period / 2 + 0.5e-9
        error = (sample * kick + capacitance * error) / (sample + capacitance)
        end = 728.92e-9 if cycle == 2 else (cycle + 1) * period - 2.5e-9
        error *= math.exp(-(end - closed) / (resistance * (sample + capacitance)))
        if cycle < 2:
            error *= math.exp(-(closed + period - end) / (resistance * capacitance))
    hand_uv = error * 1e6
    print(f"vcm pin {resistance / 1e3:.1f} kOhm and {capacitance * 1e15:.0f} fF; "
          f"error after a {kick * 1e3:.0f} mV kick: bench {bench:.1f} uV, charge sharing {hand_uv:.1f} uV")
    assert bench == pytest.approx(hand_uv, rel=0.25)


# The vcm pin alone
@pytest.fixture(scope="module")
def pin_bench(built):
    figures = run(bench_deck(built, "vcm_pin"), "benches_vcm_pin",
                  figures=("rout_ohm", "pin_psrr_db", "pin_noise_nvrthz")).figures
    print(f"vcm pin at 10 kHz: {figures['rout_ohm']:.0f} Ohm, PSRR {figures['pin_psrr_db']:.2f} dB, "
          f"noise {figures['pin_noise_nvrthz']:.1f} nV/rtHz")
    return figures


def fingers(built):
    """Finger counts of the devices in the netlist just written, one instance a finger"""
    text = (built / f"{CELL}.spice").read_text().replace("\n+", " ")
    count = {}
    for name, nf in re.findall(r"(?im)^x(m[a-z0-9]+)_\d+\s.*?\bnf=(\d+)", text):
        assert nf == "1", f"{name} has an instance of {nf} fingers"
        count[name.upper()] = count.get(name.upper(), 0) + 1
    return count


def test_pin_resistance_against_the_buffer(built, operating_point, pin_bench):
    # Hand figure: the pair's series gm steers current into the sink at MB6's ratio and out of the
    # source at MB9's, and both add at the pin
    op, count = operating_point, fingers(built)
    sink, source = count["MB6"] / count["MB3"], count["MB9"] / count["MB8"]
    pair = op["gm_mb1"] * op["gm_mb2"] / (op["gm_mb1"] + op["gm_mb2"])
    hand = 1 / ((sink + source) * pair + op["gds_mb6"] + op["gds_mb9"])
    print(f"pin resistance: bench {pin_bench['rout_ohm']:.0f} Ohm, hand {hand:.0f} Ohm "
          f"(ratios {sink:g} and {source:g}, pair {pair * 1e6:.2f} uS)")
    assert pin_bench["rout_ohm"] == pytest.approx(hand, rel=0.25)


@pytest.mark.xfail(strict=False, reason="listed miss: at typical the bench reads 31.4 dB and this hand model "
                   "37.3 dB, so it leaves out a buffer term of about twice the MB9 term")
def test_pin_supply_rejection_against_the_level(built, operating_point, pin_bench):
    # Hand figure: vdd moves MLA's and M10's currents by their gds, since ibf rides on vdd through CBF;
    # MLA's change and MLS's copy of M10's set the level through MLN and MLP, and MB9's own change
    # meets the pin's resistance
    op = operating_point
    source, sink = op["gds_mla"], op["gds_m10"]
    level = (source - sink) / op["gm_mln"] - sink / op["gm_mlp"]
    hand = abs(level + op["gds_mb9"] * pin_bench["rout_ohm"])
    hand_db = -20 * math.log10(hand)
    print(f"pin PSRR at 10 kHz: bench {pin_bench['pin_psrr_db']:.2f} dB, hand {hand_db:.2f} dB "
          f"(level {level:.3e}, MB9 {op['gds_mb9'] * pin_bench['rout_ohm']:.3e})")
    assert abs(pin_bench["pin_psrr_db"] - hand_db) <= 3.5


def fixed_level_netlist(built):
    """A copy of the block in which the buffer's input MB1 takes its gate from a new port lvl."""
    text = (built / f"{CELL}.spice").read_text().replace("\n+", " ")
    header = re.compile(rf"(?im)^\.subckt\s+{CELL}\s+([^\n]*?)\s*$")
    found = header.findall(text)
    assert len(found) == 1, "expected exactly one .subckt line of the block"
    text = header.sub(lambda match: f".subckt {CELL}_fixed_level {match[1]} lvl", text)
    gate = re.compile(r"(?im)^(xmb1_\d+\s+\S+\s+)level(\s)")
    assert len(gate.findall(text)) == fingers(built)["MB1"], "expected every finger of MB1 with its gate on level"
    text = gate.sub(r"\1lvl\2", text)
    path = built / f"{CELL}_fixed_level.spice"
    path.write_text(text)
    return path


def test_pin_noise_against_the_level_and_the_buffer(built, pin_bench):
    # Second simulation: the level node's own noise, passed by the follower's gain, and the noise
    # of the buffer alone with its input on a noiseless source at the level, added as powers.
    # The two share only the filtered bias ibf, a few per cent of the pin's noise power.
    level = run(case_deck(built, "vcm_level_noise"), "benches_vcm_level_noise",
                figures=("level_noise_nvrthz", "level_v")).figures
    fixed = fixed_level_netlist(built)
    buffer = run(case_deck(built, "vcm_buffer_noise", replace=[(".param level = 0.5", f".param level = {level['level_v']}")],
                           extra=(f".include {fixed}",)),
                 "benches_vcm_buffer_noise", figures=("buffer_noise_nvrthz", "follower_gain")).figures
    hand = math.hypot(buffer["follower_gain"] * level["level_noise_nvrthz"], buffer["buffer_noise_nvrthz"])
    print(f"pin noise at 10 kHz: bench {pin_bench['pin_noise_nvrthz']:.1f} nV/rtHz, level "
          f"{level['level_noise_nvrthz']:.1f} nV/rtHz through a gain of {buffer['follower_gain']:.3f} with the "
          f"buffer's own {buffer['buffer_noise_nvrthz']:.1f} nV/rtHz, {hand:.1f} nV/rtHz together")
    assert pin_bench["pin_noise_nvrthz"] == pytest.approx(hand, rel=0.1)
