"""Common-mode reference sizing"""

import math
from dataclasses import dataclass

import numpy as np

from . import pdk_file
from .netlist import capacitor_line, mosfet_line
from .pin import PIN_FREQUENCIES, PIN_SWEEP, Pin, PinError
from .prediction import MIM_FILES
from .spice import SpiceError, header, run_many, spice_number
from .topology import REFERENCE_CAPACITORS, REFERENCE_MOSFETS

# Filter, level and buffer devices of the reference, (length, finger width, fingers) in um.
# The pfet sources mirror M8 and the level sink mirrors M11, so they share their lengths.
FIXED = {
    "MRN": (10.0, 0.42, 1),
    "MRP": (10.0, 0.42, 1),
    "MLA": (2.0, 2.0, 2),
    "MLN": (None, 1.0, 1),
    "MLP": (0.75, 2.0, None),
    "MLS": (1.0, 1.0, 1),
    "MB1": (0.75, 1.0, 2),
    "MB2": (0.75, 1.0, 8),
    "MB3": (0.5, 0.5, 1),
    "MB4": (0.5, 1.0, 4),
    "MB5": (2.0, 2.0, 2),
    "MB6": (0.5, 0.5, 20),
    "MB7": (0.5, 1.0, 4),
    "MB8": (1.5, 2.0, 1),
    "MB9": (1.5, 2.0, 5),
}
# MIM capacitors of the reference, (width, length, units) in um
CAPACITORS = {
    "CBF": (20.0, 20.0, 1),
    "CFF": (4.0, 4.0, 1),
    "CP": (15.0, 15.0, 1),
}

# Level candidates, enumerated in this order: MLN length, then MLP fingers
DIODE_LENGTHS = (4.0, 6.0, 8.0, 10.0, 12.0, 16.0)
REPLICA_FINGERS = (7, 10, 14, 20)
DEFAULT = (12.0, 10)


class ReferenceError(Exception):
    pass


@dataclass(frozen=True)
class Levels:
    """Pin level and supply current of every candidate at every corner, arrays of shape (corners, candidates),
    and the pin's conductance and capacitance, of shape (corners, candidates, points)."""
    candidates: tuple
    vcm: np.ndarray
    idd: np.ndarray
    pin_g: np.ndarray
    pin_c: np.ndarray

    def pin(self, corner, candidate):
        try:
            return Pin(tuple(float(value) for value in self.pin_g[corner, candidate]),
                       tuple(float(value) for value in self.pin_c[corner, candidate]))
        except PinError as error:
            raise ReferenceError(str(error)) from error


def mim_low():
    try:
        return pdk_file(MIM_FILES["low"])
    except FileNotFoundError as error:
        raise SpiceError(f"the MIM's low corner cannot be found: {error}") from error


def candidates():
    return tuple((length, fingers) for length in DIODE_LENGTHS for fingers in REPLICA_FINGERS)


def sizes(candidate):
    """(length, finger width, fingers) of each reference device for one level candidate."""
    length, fingers = candidate
    chosen = {}
    for name, (l, w, nf) in FIXED.items():
        chosen[name] = (length if l is None else l, w, fingers if nf is None else nf)
    return chosen


def device_line(name, model, nodes, l, w, nf):
    return mosfet_line(name, nodes, model, l, round(w * nf, 6), nf)


def deck(corner, options, bias, ibias, bda=0.0):
    """Every level candidate at one corner, each copy on a supply source of its own, and the shared bias
    diodes on another, so that each idd is that copy's own current. bda is the wiring allowance on the
    sink's gate in F, which the pin's admittance depends on and no level does."""
    # The MIM capacitors at their low corner, where the prediction judges the phase margin that the pin's
    # admittance bears on; no MIM sets a DC level
    lines = [f"* vcm reference candidates at {corner.name}", header(corner).rstrip(), f".include {mim_low()}",
             "vbias vddb 0 {vdd}", f"ib ibias 0 {spice_number(ibias)}"]

    # Put the bias devices on their own supply
    for name, (model, nodes, l, w, nf) in bias.items():
        # Tie M10's gate to ibias, which ibf equals at DC
        nodes = tuple({"vdd": "vddb", "vss": "0", "ibf": "ibias"}.get(node, node) for node in nodes)
        lines.append(device_line(name, model, nodes, l, w, nf))

    # Add one copy of the reference for each candidate
    shared = {"vss": "0", "ibias": "ibias", "cmn": "cmn", "vdd": None}
    control = [".control", "op"]
    for index, candidate in enumerate(options):
        lines.append(f"vdd{index} vdd{index} 0 {{vdd}}")
        for name, (l, w, nf) in sizes(candidate).items():
            model, nodes = REFERENCE_MOSFETS[name]
            nodes = tuple(shared.get(node) or f"{node}{index}" for node in nodes)
            lines.append(device_line(f"{name}_{index}", model, nodes, l, w, nf))
        for name, (w, l, units) in CAPACITORS.items():
            model, nodes = REFERENCE_CAPACITORS[name]
            nodes = tuple(shared.get(node) or f"{node}{index}" for node in nodes)
            lines += [capacitor_line(f"{name}{unit}_{index}", nodes, model, w, l) for unit in range(1, units + 1)]
        control += [f"let vcm_{index} = v(vcm{index})", f"let idd_{index} = -i(vdd{index}) * 1e6",
                    f"print vcm_{index} idd_{index}"]
        lines.append(f"ipin{index} 0 vcm{index} dc 0 ac 1")
        if bda:
            lines.append(f"cbda{index} bda{index} 0 {spice_number(bda)}")

    # Drive 1 A into every pin at once; the copies share only the bias diodes' low-impedance nodes
    control += [PIN_SWEEP]
    control += [f"let pin_f_{point} = real(frequency[{point}])" for point in range(len(PIN_FREQUENCIES))]
    control += ["print " + " ".join(f"pin_f_{point}" for point in range(len(PIN_FREQUENCIES)))]
    for index in range(len(options)):
        control.append(f"let ypin{index} = 1 / v(vcm{index})")
        for point in range(len(PIN_FREQUENCIES)):
            control += [f"let pin_g_{index}_{point} = real(ypin{index}[{point}])",
                        f"let pin_c_{index}_{point} = imag(ypin{index}[{point}]) / (2 * pi * pin_f_{point}) * 1e15"]
        control.append("print " + " ".join(f"pin_g_{index}_{point} pin_c_{index}_{point}"
                                           for point in range(len(PIN_FREQUENCIES))))
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def simulate(corners, bias, ibias, parallel=None, bda=0.0):
    """Operating point and pin admittance of every level candidate at every corner, with bda F of wiring on
    the sink's gate."""
    if not (isinstance(bda, (int, float)) and not isinstance(bda, bool) and math.isfinite(bda) and bda >= 0):
        raise ReferenceError(f"the wiring on bda must be a finite capacitance of 0 F or more, not {bda!r}")
    options = candidates()
    points = range(len(PIN_FREQUENCIES))
    names = [f"{kind}_{index}" for index in range(len(options)) for kind in ("vcm", "idd")]
    names += [f"pin_f_{point}" for point in points]
    names += [f"pin_{kind}_{index}_{point}" for index in range(len(options)) for point in points for kind in "gc"]
    jobs = [(deck(corner, options, bias, ibias, bda), f"reference_{corner.name}", names) for corner in corners]
    results = run_many(jobs, parallel)
    vcm = np.array([[result.figures[f"vcm_{index}"] for index in range(len(options))] for result in results])
    idd = np.array([[result.figures[f"idd_{index}"] for index in range(len(options))] for result in results]) * 1e-6
    if not np.all(np.isfinite(vcm)) or not np.all(np.isfinite(idd)):
        raise SpiceError("a reference operating point is not a finite number")
    for result in results:
        swept = [result.figures[f"pin_f_{point}"] for point in points]
        if not np.allclose(swept, PIN_FREQUENCIES, rtol=1e-6):
            raise SpiceError(f"the pin's AC sweep ran at {swept} Hz, not at {list(PIN_FREQUENCIES)}")
    pin_g = np.array([[[result.figures[f"pin_g_{index}_{point}"] for point in points] for index in range(len(options))]
                      for result in results])
    pin_c = np.array([[[result.figures[f"pin_c_{index}_{point}"] for point in points] for index in range(len(options))]
                      for result in results]) * 1e-15
    return Levels(options, vcm, idd, pin_g, pin_c)


def margins(vcm, windows):
    """Least distance of each candidate's level to the edges of each corner's window, in V."""
    low = np.array([window[0] for window in windows])[:, None]
    high = np.array([window[1] for window in windows])[:, None]
    if vcm.shape[0] != low.shape[0]:
        raise ReferenceError(f"{vcm.shape[0]} corners of levels against {low.shape[0]} windows")
    distance = np.minimum(vcm - low, high - vcm)
    distance = np.where(np.isnan(distance), -math.inf, distance)
    return np.min(distance, axis=0)


def choose(vcm, windows):
    """The candidate whose level keeps farthest inside every window, the first on a tie."""
    least = margins(vcm, windows)
    return int(np.argmax(least)), float(np.max(least))
