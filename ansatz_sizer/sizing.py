"""Sizing file"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .pin import PIN_FREQUENCIES, Pin, PinError
from .requirement import CELL_NAME, KIT
from .topology import CAPACITORS, MOSFETS


# The pin's conductance in uS and capacitance in fF at each of PIN_FREQUENCIES
PIN_KEYS = ("pin_g_us", "pin_c_ff")


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Mosfet:
    name: str
    model: str
    nodes: tuple
    l: float
    w: float
    nf: int

    @property
    def w_total(self):
        return round(self.w * self.nf, 6)


@dataclass(frozen=True)
class Capacitor:
    name: str
    model: str
    nodes: tuple
    w: float
    l: float
    units: int


@dataclass(frozen=True)
class Sizing:
    cell: str
    kit: str
    ibias_ua: float
    cload_pf: float
    mosfets: tuple
    capacitors: tuple
    levels: dict
    source: Path
    clock_mhz: float = None
    pins: dict = None

    def device(self, name):
        """The transistor of this name."""
        found = [device for device in self.mosfets if device.name == name]
        if not found:
            raise SizingError(f"{self.source}: no device {name}")
        return found[0]

    def level(self, corner):
        """The reference's simulated (vcm in V, supply current in A) at a corner."""
        if corner not in self.levels:
            raise SizingError(f"{self.source}: no reference level for corner {corner!r}")
        vcm, current = self.levels[corner]
        return vcm, current * 1e-6

    def pin(self, corner):
        """The reference pin's admittance at a corner, which the loop of the prediction sees through vinp."""
        if corner not in self.levels:
            raise SizingError(f"{self.source}: no reference level for corner {corner!r}")
        if corner not in (self.pins or {}):
            raise SizingError(f"{self.source}: no pin admittance for corner {corner!r}; size it again")
        return self.pins[corner]


def _number(table, key, where, integer=False):
    if key not in table:
        raise SizingError(f"{where}: missing '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where}: '{key}' is not a number: {value!r}")
    if integer and not isinstance(value, int):
        raise SizingError(f"{where}: '{key}' must be a whole number: {value!r}")
    if value <= 0:
        raise SizingError(f"{where}: '{key}' must be positive: {value!r}")
    return value


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: sizing file not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not a readable TOML file: {error}") from error

    block = data.get("block")
    if not isinstance(block, dict):
        raise SizingError(f"{path}: missing [block] table")
    kit = block.get("kit")
    if kit != KIT:
        raise SizingError(f"{path}: kit {kit!r} is not supported; only {KIT!r} is")
    cell = block.get("cell")
    if not isinstance(cell, str) or not CELL_NAME.match(cell):
        raise SizingError(f"{path}: [block] cell {cell!r} is not a plain identifier")

    devices = data.get("device", {})
    capacitors = data.get("capacitor", {})
    for table, known, kind in ((devices, MOSFETS, "device"), (capacitors, CAPACITORS, "capacitor")):
        if not isinstance(table, dict):
            raise SizingError(f"{path}: [{kind}] is not a table")
        unknown = sorted(set(table) - set(known))
        missing = sorted(set(known) - set(table))
        if unknown:
            raise SizingError(f"{path}: unknown {kind} {', '.join(unknown)}")
        if missing:
            raise SizingError(f"{path}: missing {kind} {', '.join(missing)}")

    mosfets = []
    for name, (model, nodes) in MOSFETS.items():
        entry = devices[name]
        where = f"{path}: device {name}"
        mosfets.append(Mosfet(name, model, nodes,
                              _number(entry, "l", where), _number(entry, "w", where),
                              _number(entry, "nf", where, integer=True)))
    caps = []
    for name, (model, nodes) in CAPACITORS.items():
        entry = capacitors[name]
        where = f"{path}: capacitor {name}"
        width = _number(entry, "w", where)
        length = _number(entry, "l", where)
        if width > 30 or length > 30:
            raise SizingError(f"{where}: a MIM unit is at most 30 um on a side")
        caps.append(Capacitor(name, model, nodes, width, length,
                              _number(entry, "units", where, integer=True)))

    # Read the reference's level at each corner
    levels = data.get("level")
    if not isinstance(levels, dict) or not levels:
        raise SizingError(f"{path}: missing [level.CORNER] tables of the reference")
    read, pins = {}, {}
    for corner, entry in levels.items():
        where = f"{path}: level {corner}"
        # Sizings written before the sizer measured the pin's admittance carry only the level
        if not isinstance(entry, dict) or set(entry) not in ({"vcm_v", "idd_ua"}, {"vcm_v", "idd_ua", *PIN_KEYS}):
            raise SizingError(f"{where}: give vcm_v and idd_ua, and either both or neither of {' and '.join(PIN_KEYS)}")
        read[corner] = (_number(entry, "vcm_v", where), _number(entry, "idd_ua", where))
        if PIN_KEYS[0] not in entry:
            continue
        arrays = []
        for key, scale in zip(PIN_KEYS, (1e-6, 1e-15)):
            values = entry[key]
            if not isinstance(values, list) or not all(
                    isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
                raise SizingError(f"{where}: {key} must be a list of {len(PIN_FREQUENCIES)} finite numbers")
            arrays.append(tuple(value * scale for value in values))
        try:
            pins[corner] = Pin(*arrays)
        except PinError as error:
            raise SizingError(f"{where}: {error}") from error

    # Sizings written before the sizer recorded the clock carry none, which only the netlist step needs
    clock = _number(block, "clock_mhz", f"{path}: [block]") if "clock_mhz" in block else None
    return Sizing(cell, kit, _number(block, "ibias_ua", f"{path}: [block]"),
                  _number(block, "cload_pf", f"{path}: [block]"),
                  tuple(mosfets), tuple(caps), read, path, clock, pins)
