"""gm/ID lookup tables"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import BUILD
from .netlist import diffusion, micrometres
from .spice import SpiceError, corners_from_limits, kit_library, library_sections, run_many, spice_number
from .topology import MIM, NFET, PFET

TABLES = BUILD / "lut"
KINDS = {"nfet": NFET, "pfet": PFET}
FINGER_WIDTH = {"nfet": 1.0, "pfet": 2.0}
LENGTHS = {
    "nfet": (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0),
    "pfet": (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0),
}

# The kit's corner shift of vth0 carries a 1/W term on the width that ngspice gives the model, which
# for an nf form is the total width. Magic extracts every finger as a device of its own, so the
# block is modelled finger by finger: every field comes from the single-finger sweep, except the
# junction capacitances, which follow the sharing of diffusion strips and are blended linearly in
# 1/nf between the swept counts. Table.device(..., nf_form=True) reads the nf form instead.
FINGERS = (1, 4, 16)
# Fields that depend on how many fingers share a diffusion strip
JUNCTION = ("capbd", "capbs")

VGS = (0.0, 1.65, 0.01)
VDS = (0.05, 1.65, 0.05)
VSB = (0.0, 0.2, 0.4)
MIM_SIDES = tuple(float(side) for side in range(8, 31))

# Operating-point fields of the BSIM4 instance, in table order
# ngspice gives the intrinsic capacitances as charge derivatives, cxy = dQx/dVy
FIELDS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css", "capbd",
          "capbs", "cgdo", "cgso", "vth", "vdsat")
# Fields that scale with the finger count, stored per finger
PER_FINGER = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css", "capbd",
              "capbs", "cgdo", "cgso")
# Fields whose sign follows the device type, stored as magnitudes
MAGNITUDE = ("id", "vth", "vdsat")
FORMAT = 2


class TableError(Exception):
    pass


def temperature_name(temp):
    return f"m{-int(temp)}" if temp < 0 else f"{int(temp)}"


def corner_key(process, temp):
    return f"{process}_{temperature_name(temp)}"


def table_corners(corners):
    """Process and temperature pairs of a corner list, in first-seen order."""
    seen = {}
    for corner in corners:
        seen.setdefault(corner_key(corner.process, corner.temp), (corner.process, float(corner.temp)))
    return seen


def grid(spec):
    start, stop, step = spec
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 9)


def device_name(kind, length, fingers):
    return f"x{kind[0]}_{micrometres(length).replace('.', 'p')}_{fingers}"


def vector(kind, length, fingers, field):
    return f"@m.{device_name(kind, length, fingers)}.m{KINDS[kind]}[{field}]"


def deck(process, temp):
    """One deck per corner: every length and finger count of both devices on shared sweeps."""
    library = kit_library()
    if process not in library_sections(library):
        raise TableError(f"process '{process}' is not a section of {library}")
    lines = [f"* gm/ID tables, {process}, {spice_number(temp)} C",
             f".lib {library} {process}", f".temp {spice_number(temp)}",
             "vg g 0 0", "vd d 0 0.6", "vb b 0 0",
             "egp gp 0 g 0 -1", "edp dp 0 d 0 -1", "ebp bp 0 b 0 -1"]

    # Add every swept device, the pfet mirrored onto negative voltages
    saves = []
    for kind in KINDS:
        drain, gate, body = ("d", "g", "b") if kind == "nfet" else ("dp", "gp", "bp")
        for length in LENGTHS[kind]:
            for fingers in FINGERS:
                width = FINGER_WIDTH[kind] * fingers
                junctions = diffusion(width, fingers)
                lines.append(f"{device_name(kind, length, fingers)} {drain} {gate} 0 {body} {KINDS[kind]} "
                             f"L={micrometres(length)} W={micrometres(width)} nf={fingers} "
                             + " ".join(f"{key}={micrometres(value)}" for key, value in junctions.items()))
                saves += [vector(kind, length, fingers, field) for field in FIELDS]

    # Add one MIM unit of each side
    for index, side in enumerate(MIM_SIDES):
        lines += [f"vmim{index} mim{index} 0 0",
                  f"xmim{index} mim{index} 0 {MIM} W={micrometres(side)} L={micrometres(side)}"]

    vgs, vds = grid(VGS), grid(VDS)
    lines += [".control", "op"]
    for index in range(len(MIM_SIDES)):
        lines += [f"let mim{index}_f = @c.xmim{index}.c1[capacitance]", f"print mim{index}_f"]
    lines += ["save " + " ".join(saves)]
    for index, vsb in enumerate(VSB):
        lines += [f"alter vb dc = {spice_number(-vsb)}",
                  f"dc vg {spice_number(vgs[0])} {spice_number(vgs[-1])} {spice_number(VGS[2])} "
                  f"vd {spice_number(vds[0])} {spice_number(vds[-1])} {spice_number(VDS[2])}",
                  f"write sweep{index}.raw", "destroy all"]
    lines += ["echo sweeps_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Vectors of an ngspice binary raw file of real values."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: raw file not found")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path}: no 'Binary:' section")
    head = data[:marker].decode("ascii", errors="replace")
    found_flags = re.search(r"(?m)^Flags:\s*(.+)$", head)
    found_vars = re.search(r"(?m)^No\. Variables:\s*(\d+)", head)
    found_points = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    if not (found_flags and found_vars and found_points):
        raise TableError(f"{path}: header lacks flags, variables or points")
    if "complex" in found_flags[1]:
        raise TableError(f"{path}: complex data is not expected")
    count, points = int(found_vars[1]), int(found_points[1])
    if "\nVariables:\n" not in head:
        raise TableError(f"{path}: header lacks the variable list")
    names = re.findall(r"(?m)^[ \t]+(\d+)[ \t]+(\S+)[ \t]+\S+", head.split("\nVariables:\n", 1)[1])
    if len(names) != count or [int(index) for index, _ in names] != list(range(count)):
        raise TableError(f"{path}: {len(names)} variable lines for {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise TableError(f"{path}: {len(body)} bytes of data for {count} variables and {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name.lower(): values[:, index].copy() for index, (_, name) in enumerate(names)}


def assemble(folder, process, temp, mim_figures):
    """Arrays of one corner from the raw files of its run."""
    vgs, vds = grid(VGS), grid(VDS)
    arrays = {kind: np.empty((len(LENGTHS[kind]), len(FINGERS), len(FIELDS), len(VSB), len(vds), len(vgs)))
              for kind in KINDS}
    for index, vsb in enumerate(VSB):
        vectors = read_raw(Path(folder) / f"sweep{index}.raw")
        sweep = vectors.get("v(v-sweep)", vectors.get("v-sweep"))
        if sweep is None or len(sweep) != len(vgs) * len(vds):
            raise TableError(f"{folder}: sweep {index} has no sweep vector of {len(vgs) * len(vds)} points")
        if not np.allclose(sweep.reshape(len(vds), len(vgs))[0], vgs, atol=1e-9):
            raise TableError(f"{folder}: sweep {index} does not step the gate first")
        for kind in KINDS:
            for length_index, length in enumerate(LENGTHS[kind]):
                for finger_index, fingers in enumerate(FINGERS):
                    for field_index, field in enumerate(FIELDS):
                        # ngspice wraps current and voltage fields in i() and v()
                        name = vector(kind, length, fingers, field).lower()
                        name = next((form for form in (name, f"i({name})", f"v({name})") if form in vectors),
                                    name)
                        if name not in vectors:
                            raise TableError(f"{folder}: sweep {index} lacks {name}")
                        values = vectors[name].reshape(len(vds), len(vgs))
                        if field in MAGNITUDE:
                            values = np.abs(values)
                        if field in PER_FINGER:
                            values = values / fingers
                        arrays[kind][length_index, finger_index, field_index, index] = values
    for kind, array in arrays.items():
        if not np.all(np.isfinite(array)):
            raise TableError(f"{folder}: {kind} table holds values that are not finite")
    mim = np.array([mim_figures[f"mim{index}_f"] for index in range(len(MIM_SIDES))])
    return {"format": np.array(FORMAT), "process": np.array(process), "temp": np.array(temp),
            "vgs": vgs, "vds": vds, "vsb": np.array(VSB), "fingers": np.array(FINGERS),
            "fields": np.array(FIELDS), "finger_width_nfet": np.array(FINGER_WIDTH["nfet"]),
            "finger_width_pfet": np.array(FINGER_WIDTH["pfet"]),
            "lengths_nfet": np.array(LENGTHS["nfet"]), "lengths_pfet": np.array(LENGTHS["pfet"]),
            "nfet": arrays["nfet"], "pfet": arrays["pfet"],
            "mim_sides": np.array(MIM_SIDES), "mim_farads": mim}


def build(corners=None, out_dir=TABLES, parallel=None):
    """Sweep every corner in its own ngspice run and write one table file each."""
    corners = corners_from_limits() if corners is None else corners
    pairs = table_corners(corners)
    jobs = [(deck(process, temp), f"lut_{key}", ["sweeps_done"] + [f"mim{index}_f" for index in
                                                                     range(len(MIM_SIDES))])
            for key, (process, temp) in pairs.items()]
    print(f"sweeping {len(jobs)} corners, one model load each", flush=True)
    results = run_many(jobs, parallel)

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for (key, (process, temp)), result in zip(pairs.items(), results):
        arrays = assemble(result.folder, process, temp, result.figures)
        path = out_dir / f"{key}.npz"
        np.savez(path, **arrays)
        for raw in Path(result.folder).glob("sweep*.raw"):
            raw.unlink()
        print(f"wrote {path}", flush=True)
        written.append(path)
    return written


@dataclass
class Device:
    """Interpolation weights of one device group over candidates."""
    kind: str
    length_index: np.ndarray
    low: np.ndarray
    high: np.ndarray
    blend: np.ndarray
    nf_form: bool = False


class Table:
    """Tables of one process and temperature."""

    LOG_FIELDS = ("id", "gm", "gds", "gmbs")

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: table file not found; run 'ansatz-sizer lut'")
        try:
            with np.load(path, allow_pickle=False) as data:
                content = {key: data[key] for key in data.files}
        except (OSError, ValueError, EOFError) as error:
            raise TableError(f"{path}: not a readable table file: {error}") from error
        needed = ("format", "process", "temp", "vgs", "vds", "vsb", "fingers", "fields", "nfet", "pfet",
                  "lengths_nfet", "lengths_pfet", "mim_sides", "mim_farads")
        missing = [key for key in needed if key not in content]
        if missing:
            raise TableError(f"{path}: missing {', '.join(missing)}")
        if int(content["format"]) != FORMAT:
            raise TableError(f"{path}: table format {int(content['format'])}, expected {FORMAT}")
        self.path = path
        self.process = str(content["process"])
        self.temp = float(content["temp"])
        self.vgs, self.vds, self.vsb = content["vgs"], content["vds"], content["vsb"]
        self.fingers = content["fingers"]
        if len(self.fingers) < 2 or int(self.fingers[0]) != 1:
            raise TableError(f"{path}: the first swept finger count must be 1, found {self.fingers.tolist()}")
        self.fields = tuple(str(field) for field in content["fields"])
        self.lengths = {kind: tuple(float(value) for value in content[f"lengths_{kind}"]) for kind in KINDS}
        self.mim_sides = content["mim_sides"]
        self.mim_farads = content["mim_farads"]
        self.data = {}
        for kind in KINDS:
            array = content[kind]
            shape = (len(self.lengths[kind]), len(self.fingers), len(self.fields), len(self.vsb),
                     len(self.vds), len(self.vgs))
            if array.shape != shape:
                raise TableError(f"{path}: {kind} table has shape {array.shape}, expected {shape}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"{path}: {kind} table holds values that are not finite")
            array = array.copy()
            for field in self.LOG_FIELDS:
                index = self.fields.index(field)
                array[:, :, index] = np.log(np.maximum(np.abs(array[:, :, index]), 1e-30))
            self.data[kind] = array
        if not np.all(np.isfinite(self.mim_farads)) or np.any(self.mim_farads <= 0):
            raise TableError(f"{path}: MIM capacitances are not positive numbers")
        self._inverse = {kind: self._invert(kind) for kind in KINDS}
        self._diode = {kind: self._invert_diode(kind) for kind in KINDS}

    def _invert(self, kind):
        """Gate voltage against log current on a fixed grid, for each table column."""
        log_id = self.data[kind][:, :, self.fields.index("id")]
        self.log_current = np.linspace(np.log(1e-13), np.log(1e-3), 600)
        inverse = np.empty(log_id.shape[:-1] + (len(self.log_current),))
        for position in np.ndindex(*log_id.shape[:-1]):
            column = np.maximum.accumulate(log_id[position])
            column = column + 1e-9 * np.arange(len(column))
            inverse[position] = np.interp(self.log_current, column, self.vgs)
        return inverse

    def _invert_diode(self, kind):
        """Gate voltage against log current with the drain on the gate, for each length and finger count."""
        log_id = self.data[kind][:, :, self.fields.index("id")]
        inverse = np.empty(log_id.shape[:-2] + (len(self.log_current),))
        for position in np.ndindex(*log_id.shape[:-2]):
            surface = log_id[position]
            column = np.array([np.interp(vgs, self.vds, surface[:, index]) for index, vgs in enumerate(self.vgs)])
            column = np.maximum.accumulate(column) + 1e-9 * np.arange(len(column))
            inverse[position] = np.interp(self.log_current, column, self.vgs)
        return inverse[..., None, :]

    def length_index(self, kind, lengths):
        lengths = np.atleast_1d(np.asarray(lengths, dtype=float))
        known = np.array(self.lengths[kind])
        index = np.argmin(np.abs(lengths[:, None] - known[None, :]), axis=1)
        if np.any(np.abs(known[index] - lengths) > 1e-9):
            bad = sorted(set(lengths[np.abs(known[index] - lengths) > 1e-9].tolist()))
            raise TableError(f"{self.path}: no {kind} table for L = {bad}")
        return index

    def device(self, kind, lengths, fingers, nf_form=False):
        """A device group of these lengths and finger counts, finger by finger unless nf_form."""
        if kind not in KINDS:
            raise TableError(f"unknown device kind {kind!r}")
        fingers = np.atleast_1d(np.asarray(fingers, dtype=float))
        if np.any(fingers < 1):
            raise TableError("a device has fewer than one finger")
        inverse = 1.0 / np.minimum(fingers, self.fingers[-1])
        table_inverse = 1.0 / self.fingers.astype(float)
        # Bracket each count between two swept counts, in falling 1/nf
        high = np.clip(np.searchsorted(-table_inverse, -inverse, side="right"), 1, len(self.fingers) - 1)
        low = high - 1
        blend = (table_inverse[low] - inverse) / (table_inverse[low] - table_inverse[high])
        index = self.length_index(kind, lengths)
        size = np.broadcast_shapes(index.shape, fingers.shape)
        return Device(kind, np.broadcast_to(index, size), np.broadcast_to(low, size),
                      np.broadcast_to(high, size), np.broadcast_to(blend, size), nf_form)

    @staticmethod
    def _position(axis, values):
        step = axis[1] - axis[0]
        place = np.clip((values - axis[0]) / step, 0, len(axis) - 1 - 1e-9)
        index = np.floor(place).astype(int)
        return index, place - index

    def _interpolate(self, array, device, field_indices, vsb, vds, vgs):
        """Trilinear in vsb, vds and the last axis; junction fields, and every field of an nf form,
        blended between finger counts, the rest from the single-finger sweep."""
        si, sf = self._position(self.vsb, vsb)
        di, df = self._position(self.vds, vds)
        gi, gf = self._position(self.vgs if array.shape[-1] == len(self.vgs) else self.log_current, vgs)
        last = array.shape[-3:]

        def terms_of(fingers):
            # Leave out corners of the cell that carry no weight
            terms = []
            for finger_index, finger_weight in fingers:
                if not np.any(finger_weight):
                    continue
                for s_step, s_weight in ((0, 1 - sf), (1, sf)):
                    if not np.any(s_weight):
                        continue
                    for d_step, d_weight in ((0, 1 - df), (1, df)):
                        for g_step, g_weight in ((0, 1 - gf), (1, gf)):
                            place = (np.minimum(si + s_step, last[0] - 1), np.minimum(di + d_step, last[1] - 1),
                                     np.minimum(gi + g_step, last[2] - 1))
                            terms.append((finger_index, place, finger_weight * s_weight * d_weight * g_weight))
            return terms

        blended = terms_of(((device.low, 1 - device.blend), (device.high, device.blend)))
        single = blended if device.nf_form else terms_of(((np.zeros_like(device.low), 1.0),))
        junction = {self.fields.index(field) for field in JUNCTION}
        out = []
        for field in field_indices:
            total = 0.0
            for finger_index, place, weight in (blended if field in junction else single):
                if field is None:
                    values = array[(device.length_index, finger_index) + place]
                else:
                    values = array[(device.length_index, finger_index, field) + place]
                total = total + weight * values
            out.append(total)
        return out

    def lookup(self, device, fields, vgs, vds, vsb=0.0):
        """Per-finger fields at the given bias, as arrays."""
        vgs, vds, vsb = (np.asarray(value, dtype=float) for value in (vgs, vds, vsb))
        indices = []
        for field in fields:
            if field not in self.fields:
                raise TableError(f"unknown table field {field!r}")
            indices.append(self.fields.index(field))
        values = self._interpolate(self.data[device.kind], device, indices, vsb, vds, vgs)
        return {field: (np.exp(value) if field in self.LOG_FIELDS else value)
                for field, value in zip(fields, values)}

    def gate_voltage(self, device, current, vds, vsb=0.0):
        """Gate voltage that carries a per-finger current at the given drain voltage."""
        current = np.asarray(current, dtype=float)
        if np.any(current <= 0):
            raise TableError("a device is asked to carry no current")
        log_current = np.log(current)
        vds, vsb = np.asarray(vds, dtype=float), np.asarray(vsb, dtype=float)
        return self._interpolate(self._inverse[device.kind], device, [None], vsb, vds, log_current)[0]

    def diode_voltage(self, device, current, vsb=0.0):
        """Gate voltage of a diode-connected device."""
        current = np.asarray(current, dtype=float)
        if np.any(current <= 0):
            raise TableError("a device is asked to carry no current")
        vsb = np.asarray(vsb, dtype=float)
        return self._interpolate(self._diode[device.kind], device, [None], vsb, self.vds[0], np.log(current))[0]

    def mim(self, side):
        side = np.asarray(side, dtype=float)
        known = np.isclose(side[..., None], self.mim_sides).any(axis=-1)
        if not np.all(known):
            raise TableError(f"{self.path}: no MIM unit of side {sorted(set(np.atleast_1d(side[~known])))}")
        return np.interp(side, self.mim_sides, self.mim_farads)


def load_tables(corners, folder=TABLES):
    tables = {}
    for key, (process, temp) in table_corners(corners).items():
        table = Table(Path(folder) / f"{key}.npz")
        if table.process != process or abs(table.temp - temp) > 1e-9:
            raise TableError(f"{table.path}: holds {table.process} at {table.temp} C, "
                             f"expected {process} at {temp} C")
        tables[key] = table
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer lut")
    parser.add_argument("--out", default=TABLES)
    parser.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs in parallel")
    args = parser.parse_args(argv)
    try:
        build(out_dir=args.out, parallel=args.jobs)
    except (SpiceError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0
