"""Integrator OTA predictions from the gm/ID tables"""

import functools
import math
import re
from pathlib import Path

import numpy as np

from . import pdk_file
from .lut import FINGER_WIDTH, corner_key
from .pin import Pin
from .requirement import FactorError, factors_path, read_factors

# Kind, length and finger-count keys of each transistor
DEVICES = {
    "M1": ("pfet", "l1", "nf1"),
    "M2": ("pfet", "l1", "nf1"),
    "M3": ("nfet", "l3", "nf3"),
    "M4": ("nfet", "l3", "nf3"),
    "M5": ("pfet", "ls", "nf5"),
    "M6": ("nfet", "l6", "nf6"),
    "M7": ("pfet", "ls", "nf7"),
    "M8": ("pfet", "ls", "nf8"),
    "M10": ("pfet", "ls", "nf10"),
    "M11": ("nfet", "l11", "nf11"),
}
# Devices whose drain is not their gate, checked for saturation
SATURATED = ("M1", "M2", "M4", "M5", "M6", "M7", "M10")

# Per-device threshold mismatch of the kit, sw_mm_vth0 in V um
MISMATCH_VTH = {"pfet": 10.89e-3, "nfet": 5.456e-3}

FIELDS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css", "capbd", "capbs",
          "cgdo", "cgso", "vdsat")
PER_FINGER = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css", "capbd",
              "capbs", "cgdo", "cgso")
TERMINALS = ("g", "d", "s")

SLEW_STEP = 0.2
FREQUENCIES = np.logspace(5, 10, 201)


class PredictionError(Exception):
    pass


# The kit's MIM parameter files, and the corner terms of their capacitance per area and edge bias
MIM_FILES = {corner: Path("sky130A", "libs.tech", "combined", "continuous", f"parameters_cap_{corner}.spice")
             for corner in ("nom", "high", "low")}
MIM_PARAMETER = re.compile(r"(?im)^\.param\s+(sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*"
                           r"corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}")


def mim_corners():
    """(capacitance per area in F/um2, edge bias in um) of the MIM at its nom, high and low corners."""
    found = {}
    for corner, relative in MIM_FILES.items():
        try:
            path = pdk_file(relative)
        except FileNotFoundError as error:
            raise PredictionError(f"MIM corner file cannot be read: {error}") from error
        found[corner] = mim_parameters(path, relative)
    return found


@functools.lru_cache(maxsize=None)
def mim_parameters(path, relative):
    """The MIM's parameters in one of the kit's files, read once a run because every prediction needs them."""
    try:
        text = path.read_text()
    except OSError as error:
        raise PredictionError(f"MIM corner file cannot be read: {error}") from error
    values = {name: float(base) + float(term) for name, base, term in MIM_PARAMETER.findall(text)}
    if set(values) != {"sw_cap_mim_ca", "sw_cap_mim_dw"}:
        raise PredictionError(f"{relative}: no sw_cap_mim_ca and sw_cap_mim_dw of the form {{A+corner_factor*B}}")
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim_scale(side, corners, corner):
    """Capacitance of a square MIM of this side at a corner over its capacitance at nom."""
    area, bias = corners[corner]
    nominal_area, nominal_bias = corners["nom"]
    return area * (side + bias) ** 2 / (nominal_area * (side + nominal_bias) ** 2)


class Circuit:
    """Bias point and small-signal values of a set of candidates at one corner, with the reference's
    pin level and supply current at that corner."""

    def __init__(self, table, vdd, design, requirement, level, shift=0.0, fields=FIELDS, devices=None):
        # The pin's admittance, which only the loop needs, may be left out
        if len(level) not in (2, 3) or not all(math.isfinite(value) for value in level[:2]) or (
                len(level) == 3 and not isinstance(level[2], Pin)):
            raise PredictionError(f"the reference level must be a finite (vcm, current) pair, with the pin's "
                                  f"admittance or without, not {level!r}")
        self.table, self.vdd, self.design, self.requirement = table, vdd, design, requirement
        self.level = level[:2]
        self.pin = level[2] if len(level) == 3 else None
        self.mim = 1.0
        self.fields = fields
        self.devices = devices or {name: table.device(kind, design[length], design[count])
                                   for name, (kind, length, count) in DEVICES.items()}
        self._solve(shift)

    def fingers(self, name):
        return self.design[DEVICES[name][2]]

    def current(self, name, vgs, vds):
        return self.table.lookup(self.devices[name], ("id",), vgs, vds)["id"] * self.fingers(name)

    def gate(self, name, current, vds):
        return self.table.gate_voltage(self.devices[name], current / self.fingers(name), vds)

    def diode(self, name, current):
        return self.table.diode_voltage(self.devices[name], current / self.fingers(name))

    def _solve(self, shift):
        vdd, design = self.vdd, self.design
        shape = np.shape(design["ibias"])

        # Bias diodes, and the pin level the reference step simulated
        vsg8 = self.diode("M8", design["ibias"])
        vsd10 = np.full(shape, vdd - 0.5)
        for _ in range(4):
            i10 = self.current("M10", vsg8, vsd10)
            vgs11 = self.diode("M11", i10)
            vsd10 = vdd - vgs11
        vcm = np.full(shape, float(self.level[0]))

        # First stage, the pair's body on the tail
        vin = vcm + shift
        tail, mir = vin + 0.5, np.full(shape, 0.4)
        for _ in range(5):
            i5 = self.current("M5", vsg8, vdd - tail)
            mir = self.diode("M3", i5 / 2)
            vsg1 = self.gate("M1", i5 / 2, tail - mir)
            tail = vin + vsg1

        # Second stage in unity feedback
        vout = vin
        i7 = self.current("M7", vsg8, vdd - vout)
        x = self.gate("M6", i7, vout)

        self.nodes = {"vcm": vcm, "vin": vin, "tail": tail, "mir": mir, "x": x, "vout": vout, "ibias": vdd - vsg8}
        self.bias = {
            "M1": (vsg1, tail - mir), "M2": (vsg1, tail - x), "M3": (mir, mir), "M4": (mir, x),
            "M5": (vsg8, vdd - tail), "M6": (x, vout), "M7": (vsg8, vdd - vout), "M8": (vsg8, vsg8),
            "M10": (vsg8, vsd10), "M11": (vgs11, vgs11),
        }
        self.op = {}
        for name, (vgs, vds) in self.bias.items():
            if self.fields != FIELDS and name not in SATURATED:
                continue
            values = self.table.lookup(self.devices[name], self.fields, vgs, vds)
            for field in PER_FINGER:
                if field in values:
                    values[field] = values[field] * self.fingers(name)
            values["vgs"], values["vds"] = vgs, vds
            self.op[name] = values
        self.currents = {"M5": i5, "M7": i7, "M8": design["ibias"], "M10": i10,
                         "reference": np.full(shape, float(self.level[1]))}

    def headroom(self):
        """Least VDS - VDSAT - margin over the devices that must be saturated."""
        margins = [self.op[name]["vds"] - self.op[name]["vdsat"] - self.requirement.headroom
                   for name in SATURATED]
        return np.min(np.stack(margins), axis=0)

    def supply(self):
        return sum(self.currents.values())

    def miller(self):
        design = self.design
        return design["cc_units"] * self.table.mim(design["cc_side"]) * self.mim \
            + self.requirement.wiring["x_to_vout"] + self.op["M6"]["cgdo"]

    def gain(self):
        op = self.op
        return op["M2"]["gm"] / (op["M2"]["gds"] + op["M4"]["gds"]) * op["M6"]["gm"] / (
            op["M6"]["gds"] + op["M7"]["gds"])

    def offset(self):
        """Systematic offset and the 1-sigma random offset, in V."""
        design, op = self.design, self.op
        i1 = self.currents["M5"] / 2
        mirror_ratio = self.current("M4", *self.bias["M4"]) / self.current("M3", *self.bias["M3"])
        pair_ratio = self.current("M2", *self.bias["M2"]) / self.current("M1", *self.bias["M1"])
        systematic = (mirror_ratio - pair_ratio) * i1 / op["M1"]["gm"]
        area1 = design["nf1"] * FINGER_WIDTH["pfet"] * design["l1"]
        area3 = design["nf3"] * FINGER_WIDTH["nfet"] * design["l3"]
        pair = math.sqrt(2) * MISMATCH_VTH["pfet"] / np.sqrt(area1)
        mirror = math.sqrt(2) * MISMATCH_VTH["nfet"] / np.sqrt(area3) * op["M3"]["gm"] / op["M1"]["gm"]
        return systematic, np.sqrt(pair**2 + mirror**2)

    def slew_current(self, iterations=16):
        """Difference of the pair currents with the slew step across the inputs."""
        per_finger = self.currents["M5"] / self.fingers("M1")
        vds = self.bias["M1"][1]
        low, high = np.zeros_like(per_finger), np.full_like(per_finger, 1.65)
        for _ in range(iterations):
            middle = (low + high) / 2
            total = self.current("M1", middle + SLEW_STEP / 2, vds) + self.current("M1", middle - SLEW_STEP / 2, vds)
            above = total > self.currents["M5"]
            high, low = np.where(above, middle, high), np.where(above, low, middle)
        middle = (low + high) / 2
        return self.current("M1", middle + SLEW_STEP / 2, vds) - self.current("M1", middle - SLEW_STEP / 2, vds)

    def capacitances(self):
        """Capacitance of the inner nodes and the output to AC ground."""
        op, wiring = self.op, self.requirement.wiring

        def gate_source(name):
            return -op[name]["cgs"] + op[name]["cgso"]

        def gate_bulk(name):
            return op[name]["cgg"] + op[name]["cgs"] + op[name]["cgd"]

        x = gate_source("M6") + gate_bulk("M6") + op["M4"]["capbd"] + op["M4"]["cgdo"] + op["M2"]["capbd"] \
            + op["M2"]["cgdo"] + wiring["x"]
        mir = op["M3"]["cgg"] + op["M3"]["cgso"] + op["M4"]["cgg"] + op["M4"]["cgso"] + op["M3"]["capbd"] \
            + op["M1"]["capbd"] + op["M1"]["cgdo"] + wiring["mir"]
        out = self.requirement.cload + op["M6"]["capbd"] + op["M7"]["capbd"] + op["M7"]["cgdo"] + wiring["vout"]
        return {"x": x, "mir": mir, "out": out}

    def pin_admittance(self, frequencies):
        """The reference pin's admittance, which the loop sees because vinp is on the pin in use."""
        if self.pin is None:
            raise PredictionError("the loop needs the reference pin's admittance, and the level came without it")
        return self.pin.admittance(frequencies)

    def analytic_loop(self):
        """Unity-gain frequency and phase margin from the two-pole model with zero and doublet. The pin, on
        which vinp hangs in use, is left to the nodal loop, because its small effect on the crossover and
        the phase there has either sign (a lag at one block's crossover, a lead at the other's)."""
        op, caps, miller = self.op, self.capacitances(), self.miller()
        gm1, gm6, gm3 = op["M2"]["gm"], op["M6"]["gm"], op["M3"]["gm"]
        pole2 = gm6 * miller / (caps["x"] * caps["out"] + miller * (caps["x"] + caps["out"]))
        zero = gm6 / miller
        pole3 = gm3 / caps["mir"]
        # The pair's drain charge follows its gate, a zero in the right half plane at gm1 / |cdg|
        pair_zero = gm1 / np.maximum(np.abs(op["M1"]["cdg"]), 1e-21)
        unity = gm1 / miller
        for _ in range(3):
            unity = gm1 / miller / np.sqrt(1 + (unity / pole2) ** 2)
        phase = 90 - np.degrees(np.arctan(unity / pole2) + np.arctan(unity / zero) + np.arctan(unity / pole3)
                                - np.arctan(unity / (2 * pole3)) + np.arctan(unity / pair_zero))
        return unity / (2 * math.pi), phase

    def transfer(self, mode, frequencies=FREQUENCIES):
        """Open-loop response by nodal analysis: 'ac' drives vinp; 'loop' drives vinn with its load on vout and
        vinp on the reference's pin, as in use, and 'quiet_loop' the same with vinp on a quiet reference."""
        op, wiring = self.op, self.requirement.wiring
        count = np.size(self.design["ibias"])
        nodes = {"tail": 0, "mir": 1, "x": 2, "out": 3, "vinp": 4, "vinn": 5, "ground": None}
        conductance = np.zeros((count, 6, 6))
        capacitance = np.zeros((count, 6, 6))

        def add(matrix, row, column, value):
            if row is not None and column is not None:
                matrix[:, row, column] += np.broadcast_to(value, (count,))

        def capacitor(a, b, value):
            a, b = nodes[a], nodes[b]
            add(capacitance, a, a, value)
            add(capacitance, b, b, value)
            add(capacitance, a, b, -value)
            add(capacitance, b, a, -value)

        def transistor(name, drain, gate, source, body):
            values = op[name]
            d, g, s, b = (nodes[node] for node in (drain, gate, source, body))
            gm, gds, gmb = values["gm"], values["gds"], values["gmbs"]
            for row, sign in ((d, 1), (s, -1)):
                add(conductance, row, g, sign * gm)
                add(conductance, row, d, sign * gds)
                add(conductance, row, b, sign * gmb)
                add(conductance, row, s, -sign * (gm + gds + gmb))

            # Intrinsic charge derivatives, the body row and column by charge conservation
            index = {"g": g, "d": d, "s": s, "b": b}
            matrix = {(x, y): values[f"c{x}{y}"] for x in TERMINALS for y in TERMINALS}
            for x in TERMINALS:
                matrix[(x, "b")] = -sum(matrix[(x, y)] for y in TERMINALS)
            for y in TERMINALS + ("b",):
                matrix[("b", y)] = -sum(matrix[(x, y)] for x in TERMINALS)
            for (x, y), value in matrix.items():
                add(capacitance, index[x], index[y], value)
            capacitor(gate, source, values["cgso"])
            capacitor(gate, drain, values["cgdo"])
            capacitor(drain, body, values["capbd"])
            capacitor(source, body, values["capbs"])

        transistor("M1", "mir", "vinn", "tail", "tail")
        transistor("M2", "x", "vinp", "tail", "tail")
        transistor("M3", "mir", "mir", "ground", "ground")
        transistor("M4", "x", "mir", "ground", "ground")
        transistor("M5", "tail", "ground", "ground", "ground")
        transistor("M6", "out", "x", "ground", "ground")
        transistor("M7", "out", "ground", "ground", "ground")
        capacitor("x", "out", self.design["cc_units"] * self.table.mim(self.design["cc_side"]) * self.mim
                  + wiring["x_to_vout"])
        capacitor("x", "ground", wiring["x"])
        capacitor("mir", "ground", wiring["mir"])
        capacitor("tail", "ground", wiring["tail"])
        capacitor("out", "ground", wiring["vout"] + self.requirement.cload)
        if mode in ("loop", "quiet_loop"):
            # Drive the gate of M1 and load the output with its gate charge, as the closed loop does
            values = op["M1"]
            tail, mir, out = nodes["tail"], nodes["mir"], nodes["out"]
            add(capacitance, out, out, values["cgg"])
            add(capacitance, out, mir, values["cgd"])
            add(capacitance, out, tail, -values["cgg"] - values["cgd"])
            capacitor("out", "tail", values["cgso"])
            capacitor("out", "mir", values["cgdo"])
            driven = nodes["vinn"]
        elif mode == "ac":
            driven = nodes["vinp"]
        else:
            raise ValueError(f"unknown mode {mode!r}")

        omega = 2 * math.pi * np.asarray(frequencies)
        admittance = conductance[:, None] + 1j * omega[None, :, None, None] * capacitance[:, None]

        # On the reference's pin, vinp is solved for too, with the pin's admittance to ground
        solved = 4
        if mode == "loop":
            admittance[:, :, nodes["vinp"], nodes["vinp"]] += self.pin_admittance(frequencies)[None, :]
            solved = 5
        inner = admittance[:, :, :solved, :solved]
        drive = -admittance[:, :, :solved, driven]
        solution = np.linalg.solve(inner, drive[..., None])[..., 0]
        response = solution[:, :, nodes["out"]]
        return response if mode == "ac" else -response


def crossing(frequencies, response):
    """Frequency of the first fall through unity and the unwrapped phase there, per candidate."""
    magnitude = np.log(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response), axis=1))
    below = magnitude < 0
    found = below.any(axis=1) & ~below[:, 0]
    index = np.where(found, np.argmax(below, axis=1), 1)
    rows = np.arange(len(index))
    m0, m1 = magnitude[rows, index - 1], magnitude[rows, index]
    fraction = m0 / (m0 - m1)
    logf = np.log(frequencies)
    frequency = np.exp(logf[index - 1] + fraction * (logf[index] - logf[index - 1]))
    angle = phase[rows, index - 1] + fraction * (phase[rows, index] - phase[rows, index - 1])
    return np.where(found, frequency, np.nan), np.where(found, angle, np.nan)


def input_window(table, vdd, design, requirement, level, span=0.7, step=0.005):
    """Lowest and highest input common mode of one candidate at which every device keeps its headroom at
    that level and at the step's ends, with the device that fails first beyond each end. The run of
    passing levels nearest the reference's own vcm is taken, and NaN stands where no level passes."""
    shifts = np.round(np.arange(-span, span + step / 2, step), 6)
    copies = {key: np.repeat(np.asarray(value)[:1], len(shifts)) for key, value in design.items()}
    margins = {name: np.full(len(shifts), np.inf) for name in SATURATED}
    for offset in (-requirement.step, 0.0, requirement.step):
        circuit = Circuit(table, vdd, copies, requirement, level, shifts + offset, ("gm", "gds", "vdsat"))
        for name in SATURATED:
            op = circuit.op[name]
            margins[name] = np.minimum(margins[name], op["vds"] - op["vdsat"] - requirement.headroom)
    passed = np.all([margin >= 0 for margin in margins.values()], axis=0)
    vcm = float(circuit.nodes["vcm"][0])
    if not passed.any():
        return math.nan, math.nan, "", ""
    nearest = int(np.flatnonzero(passed)[np.argmin(np.abs(shifts[passed]))])
    low = high = nearest
    while low > 0 and passed[low - 1]:
        low -= 1
    while high < len(shifts) - 1 and passed[high + 1]:
        high += 1

    def failing(index):
        if not 0 <= index < len(shifts):
            return "none in range"
        return min(SATURATED, key=lambda name: (margins[name][index], name))
    return vcm + shifts[low], vcm + shifts[high], failing(low - 1), failing(high + 1)


def common_window(windows):
    """The levels that lie inside every window: the greatest low end and the least high end."""
    lows, highs = zip(*[window[:2] for window in windows])
    if any(math.isnan(value) for value in lows + highs):
        return math.nan, math.nan
    return max(lows), min(highs)


def measured_geometry(design, geometry):
    """Which candidates have the pair and mirror that the offset factors were measured on. A factor below 1
    is taken only for those, because it was seen to change with the pair's length; any other candidate
    takes at least 1. With no geometry, as for factors passed in as a mapping, every candidate counts as
    measured."""
    count = len(np.atleast_1d(design["nf1"]))
    if geometry is None:
        return np.ones(count, dtype=bool)
    same = np.ones(count, dtype=bool)
    for name in ("M1", "M3"):
        kind, length, fingers = DEVICES[name]
        l, w, nf = geometry[name]
        same &= np.isclose(np.asarray(design[length], dtype=float), l) & (np.asarray(design[fingers]) == nf)
        same &= bool(np.isclose(w, FINGER_WIDTH[kind]))
    return same


def predict(tables, corners, design, requirement, levels, exact=True, mim=True, offset_factors=True):
    """Predicted figures of each candidate at each corner, arrays of shape (corners, candidates), with the
    reference's (vcm, current) at each corner. With mim, the Miller capacitor takes its high corner for
    the unity-gain frequency and the slew rates and its low corner for the phase margin, because no
    locked corner sets the MIM and any of them can meet either; without, it stays at nom. The exact phase
    margin is the lesser of the loop's with vinp on the reference's pin, whose admittance comes with each
    level at the MIM's low corner, and with vinp on a quiet reference, because the block must hold it
    either way. The analytic screen judges the quiet loop only and leaves the pin to the exact check.
    With offset_factors True, the random offset takes the factor measured on the schematic for the
    corner's process; a mapping of process to factor stands in for the committed file, and False leaves
    it out."""
    if len(levels) != len(corners):
        raise PredictionError(f"{len(levels)} reference levels for {len(corners)} corners")
    geometry = None
    try:
        if offset_factors is True:
            factors, geometry, _ = read_factors(factors_path(requirement.cell))
        else:
            factors = dict(offset_factors or {})
    except FactorError as error:
        raise PredictionError(str(error)) from error
    measured = measured_geometry(design, geometry)
    unknown = sorted({corner.process for corner in corners} - set(factors)) if offset_factors else []
    if unknown:
        raise PredictionError(f"no offset factor for process {', '.join(unknown)}")
    spread = mim_corners() if mim else None
    sides = np.asarray(design["cc_side"], dtype=float)
    high = mim_scale(sides, spread, "high") if mim else 1.0
    low = mim_scale(sides, spread, "low") if mim else 1.0
    names = ("gain_db", "gain_low_db", "gain_high_db", "ugbw_mhz", "pm_deg", "sr_rise_vus", "sr_fall_vus",
             "idd_ua", "vos_mv", "sigma_mv", "systematic_mv", "headroom_v", "headroom_low_v", "headroom_high_v",
             "vcm_v")
    figures = {name: [] for name in names}
    circuits = []
    for corner, level in zip(corners, levels):
        table = tables[corner_key(corner.process, corner.temp)]
        circuit = Circuit(table, corner.vdd, design, requirement, level)
        figures["headroom_v"].append(circuit.headroom())
        for shift, name, room in ((-requirement.step, "gain_low_db", "headroom_low_v"),
                                  (requirement.step, "gain_high_db", "headroom_high_v")):
            shifted = Circuit(table, corner.vdd, design, requirement, level, shift, ("gm", "gds", "vdsat"),
                              circuit.devices)
            figures[room].append(shifted.headroom())
            figures[name].append(20 * np.log10(shifted.gain()))
        systematic, sigma = circuit.offset()
        factor = factors.get(corner.process, 1.0)
        sigma = sigma * np.where(measured, factor, max(factor, 1.0))
        circuit.mim = high
        miller = circuit.miller()
        caps = circuit.capacitances()
        slew = circuit.slew_current() / miller
        rise = np.minimum(slew, circuit.currents["M7"] / (caps["out"] + miller))
        if exact:
            unity, _ = crossing(FREQUENCIES, circuit.transfer("ac"))
            circuit.mim = low
            _, angle = crossing(FREQUENCIES, circuit.transfer("loop"))
            _, quiet = crossing(FREQUENCIES, circuit.transfer("quiet_loop"))
            margin = 180 + np.minimum(angle, quiet)
        else:
            unity, _ = circuit.analytic_loop()
            circuit.mim = low
            _, margin = circuit.analytic_loop()
        circuit.mim = 1.0
        figures["gain_db"].append(20 * np.log10(circuit.gain()))
        figures["ugbw_mhz"].append(unity / 1e6)
        figures["pm_deg"].append(margin)
        figures["sr_rise_vus"].append(rise / 1e6)
        figures["sr_fall_vus"].append(slew / 1e6)
        figures["idd_ua"].append(circuit.supply() * 1e6)
        figures["vos_mv"].append((np.abs(systematic) + 3 * sigma) * 1e3)
        figures["sigma_mv"].append(sigma * 1e3)
        figures["systematic_mv"].append(systematic * 1e3)
        figures["vcm_v"].append(circuit.nodes["vcm"])
        circuits.append(circuit)
    return {name: np.array(values) for name, values in figures.items()}, circuits
