"""Layout script"""

import argparse
import math
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, KIT, ROOT, pdk_file
from .sizing import SizingError, load
from .topology import CELL, MIM, NFET, NFET_STANDARD, PFET, PORTS

DEFAULT_SIZING = ROOT / "designs" / CELL / "sizing.toml"
SCRIPT = "layout.tcl"
LOG = "layout.log"
OUTPUTS = (f"{CELL}.mag", f"{CELL}.gds", f"{CELL}.lef")
DRAFT = f"{CELL}_draft"
FINISHED = "layout script finished"
MAGICRC = Path("sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"

GRID = 0.005
GENERATORS = {
    PFET: "sky130::sky130_fd_pr__pfet_01v8_lvt",
    NFET: "sky130::sky130_fd_pr__nfet_01v8_lvt",
    NFET_STANDARD: "sky130::sky130_fd_pr__nfet_01v8",
    MIM: "sky130::sky130_fd_pr__cap_mim_m3_1",
}

# Gate contacts on top only, so sources can drop straight onto the ring below.
# The ring vias are left out and a continuous rail is painted along each row instead,
# because the vias of two abutted rings end 0.17 um apart, under the mcon spacing.
MOS_OPTIONS = {"topc": 1, "botc": 0, "guard": 1, "viagb": 0, "viagt": 0, "viagl": 0, "viagr": 0}

# Transistor generator geometry (ruleset and mos_draw in sky130A.tcl)
GATE_TO_DIFF_CONTACT = 0.145
DIFF_EXTENSION = 0.29
RING_CONTACT = 0.17
RING_SPACE_X = 0.28 + 0.06
RING_SPACE_Y = 0.20 + 0.06
GATE_EXTENSION = 0.13
POLY_CONTACT_HALF = 0.085 + 0.08
GATE_TO_POLY_CONTACT = {PFET: 0.32, NFET: 0.275, NFET_STANDARD: 0.275}
GATE_PAD_TRIM = 0.04
WELL_OVER_RING = 0.085 + 0.18

# MIM generator geometry (cap_device and cap_draw in sky130A.tcl)
MIM_SURROUND = 0.2
MIM_END = 1.2
MIM_CONTACT_REACH = 1.66
MIM_TOP_INSET = 0.195
MIM_METAL3_CLEARANCE = 1.34

# Wiring
SPACING = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}
TRACK_WIDTH = 0.4
TRACK_PITCH = 1.0
TRACK_MARGIN = 0.9
COLUMN_WIDTH = 0.4
COLUMN_PITCH = 0.75
RAIL_WIDTH = 0.3
GATE_ACCESS_RISE = 0.4
WELL_SPACING = 1.27
SEGMENT_GAP = 1.0
REFERENCE_CLEARANCE = 2.0
CAPACITOR_GAP = 3.0
CAPACITOR_UNDER_ROW = 0.2
EDGE = 3.0
STRAP_X = 1.0
STRAP_WIDTH = 0.8
VIA_PADS = {
    "via1": (0.13, {"m1": 0.18, "m2": 0.18}),
    "via2": (0.14, {"m2": 0.19, "m3": 0.2}),
    "via3": (0.16, {"m3": 0.21, "m4": 0.21}),
}
VIA_BETWEEN = {("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3"}
METALS = ("m1", "m2", "m3", "m4")

# Rows from top to bottom, west to east, and the tracks of the channel below each row
ROWS = (
    ("tail", ("M5",)),
    ("pair", ("M1", "M2")),
    ("mirror", ("M3", "M4")),
    ("output", ("M8", "M10", "M7")),
    ("sink", ("M11", "M6")),
)
CENTRED_ROWS = ("tail", "pair", "mirror")
CHANNELS = (
    ("vinn", "vinp"),
    ("mir", "x"),
    ("ibias",),
    ("cmn",),
)

# Reference rows from top to bottom, west to east, below the sink row. A row splits into
# segments of one body net, each with its own rail and, for pfets, its own n-well.
# A vss segment must come first in its row and a vdd segment last, as their rails run on
# to the straps at the west and east edges. The guard ring carries the body, so a device
# whose source is not its body (the resistor MRN and MRP) has its source wired as a terminal.
REFERENCE_ROWS = (
    ("reference nfets", ("MLS", "MLN", "MB3", "MB6", "MB4", "MB7", "MRN")),
    ("reference pfets", ("MB1", "MB2", "MLP", "MRP", "MLA", "MB5", "MB8", "MB9")),
)

# Tracks of the channel above each reference row, then of the channel below the last.
# A device of one finger at the least length has room for one column only, so its gate
# goes up and its drain down: MB7's gate net bdb sits above the nfets, its drain net bpd below.
# A net that has a track in the block as well gets one column between its two tracks;
# a reference net with no track here goes straight to the block's track.
REFERENCE_CHANNELS = (
    ("bdb",),
    ("bpd", "shift", "level", "vcm", "btail", "bda", "ibf", "ibias"),
    (),
)

# Capacitors west to east beside the second stage, their tops just under the output row,
# since the channel above the sink row holds no metal3 there. The Miller capacitor comes first; the others reach the reference tracks, which run on
# west under the plates: a top plate from its west side on metal4, a bottom plate from
# its east side on metal3.
CAPACITOR_ROW = ("CC", "CBF", "CP", "CFF")
SUPPLIES = ("vdd", "vss")
WEST_EDGE_NETS = ("vcm",)

PORT_CLASS = {"vinp": "input", "vinn": "input", "vout": "output", "vcm": "output",
              "ibias": "inout", "vdd": "inout", "vss": "inout"}
PORT_USE = {"vdd": "power", "vss": "ground"}


class LayoutError(Exception):
    pass


def snap(value):
    """Round half away from zero onto the 5 nm grid, as Magic's box commands do."""
    steps = math.floor(abs(value) / GRID + 0.5 + 1e-6)
    return math.copysign(steps * GRID, value) if steps else 0.0


def on_grid(value, step=0.01):
    return abs(value / step - round(value / step)) < 1e-6


def number(value):
    return f"{value:.6g}"


def coordinate(value):
    return f"{snap(value):.3f}"


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str

    def gap(self, other):
        dx = max(other.x0 - self.x1, self.x0 - other.x1)
        dy = max(other.y0 - self.y1, self.y0 - other.y1)
        if dx < 0 and dy < 0:
            return max(dx, dy)
        if dx < 0:
            return dy
        if dy < 0:
            return dx
        return math.hypot(dx, dy)


def clashes(shapes, spacing=SPACING):
    """Pairs of painted shapes on one layer and different nets closer than the layer's spacing."""
    found = []
    by_layer = {}
    for shape in shapes:
        by_layer.setdefault(shape.layer, []).append(shape)
    for layer, items in by_layer.items():
        if layer not in spacing:
            raise LayoutError(f"no spacing rule for layer {layer}")
        items.sort(key=lambda shape: shape.x0)
        for index, first in enumerate(items):
            for second in items[index + 1:]:
                if second.x0 - first.x1 >= spacing[layer]:
                    break
                if first.net != second.net and first.gap(second) < spacing[layer] - 1e-6:
                    found.append((first, second))
    return found


class Transistor:
    """A generated transistor with its guard ring centred on (x, y)."""

    def __init__(self, mosfet):
        for size in (mosfet.l, mosfet.w):
            if not on_grid(size):
                raise LayoutError(f"{mosfet.name}: size {size} um is not on the 10 nm grid")
        self.name = mosfet.name
        self.model = mosfet.model
        self.drain, self.gate, self.source, self.body = mosfet.nodes
        self.source_tied = self.source == self.body
        self.l, self.w, self.nf = mosfet.l, mosfet.w, mosfet.nf
        if not self.source_tied and self.nf != 1:
            raise LayoutError(f"{self.name}: a source apart from the body needs one finger, "
                              "so that its source and drain bars do not overlap")
        self.pfet = mosfet.model == PFET
        self.x = self.y = 0.0

        # Reproduce the generator's frame: ring size, gate centre and finger pitch
        self.poly_contact = GATE_TO_POLY_CONTACT[mosfet.model]
        self.pitch = snap(self.l + 2 * GATE_TO_DIFF_CONTACT)
        core_width = (self.nf - 1) * self.pitch + self.l + 2 * DIFF_EXTENSION
        core_height = self.w + self.poly_contact + POLY_CONTACT_HALF + GATE_EXTENSION
        self.half_width = snap((core_width + 2 * RING_SPACE_X + RING_CONTACT) / 2)
        self.half_height = snap((core_height + 2 * RING_SPACE_Y + RING_CONTACT) / 2)
        self.gate_offset = -snap((self.poly_contact + POLY_CONTACT_HALF - GATE_EXTENSION) / 2)
        self.first_finger = -snap((self.nf - 1) * self.pitch / 2)

    @property
    def left(self):
        return self.x - self.half_width

    @property
    def right(self):
        return self.x + self.half_width

    @property
    def bottom(self):
        return self.y - self.half_height

    @property
    def top(self):
        return self.y + self.half_height

    @property
    def gate_y(self):
        return self.y + self.gate_offset

    @property
    def gate_bar_y(self):
        return self.gate_y + self.w / 2 + self.poly_contact

    @property
    def gate_access_y(self):
        return self.gate_bar_y + GATE_ACCESS_RISE

    def finger_x(self, index):
        return self.x + self.first_finger + index * self.pitch

    def contacts(self, kind):
        """Diffusion contact centres; even ones are sources, so the outer contacts sit on the ring's net."""
        first = {"source": 0, "drain": 1, "all": 0}[kind]
        step = 1 if kind == "all" else 2
        return [self.finger_x(index) - self.pitch / 2 for index in range(first, self.nf + 1, step)]

    @property
    def gate_span(self):
        half = (self.l - GATE_PAD_TRIM) / 2
        return self.finger_x(0) - half, self.finger_x(self.nf - 1) + half

    @property
    def gate_window(self):
        start, end = self.gate_span
        if end - start < 0.4:
            return (start + end) / 2, (start + end) / 2
        return start + 0.2, end - 0.2

    @property
    def drain_window(self):
        contacts = self.contacts("all" if self.source_tied else "drain")
        return contacts[0], contacts[-1]

    @property
    def source_window(self):
        contacts = self.contacts("source")
        return contacts[0], contacts[-1]

    def parameters(self):
        values = {"w": number(self.w), "l": number(self.l), "nf": str(self.nf)}
        values.update({key: str(value) for key, value in MOS_OPTIONS.items()})
        return " ".join(f"{key} {value}" for key, value in values.items())


class Capacitor:
    """The MIM units of one capacitor side by side, generator origin on (x, y)."""

    def __init__(self, capacitor):
        for size in (capacitor.w, capacitor.l):
            if not on_grid(size):
                raise LayoutError(f"{capacitor.name}: size {size} um is not on the 10 nm grid")
        self.name = capacitor.name
        self.top_net, self.bottom_net = capacitor.nodes
        self.w, self.l, self.units = capacitor.w, capacitor.l, capacitor.units
        self.x = self.y = 0.0
        reach = MIM_CONTACT_REACH - MIM_SURROUND
        self.pitch = snap(self.w + MIM_SURROUND + MIM_CONTACT_REACH + MIM_END)
        self.first_unit = -snap(((self.units - 1) * self.pitch + reach) / 2)

    def unit_x(self, index):
        return self.x + self.first_unit + index * self.pitch

    @property
    def left(self):
        return self.unit_x(0) - self.w / 2 - MIM_SURROUND

    @property
    def right(self):
        return self.unit_x(self.units - 1) + self.w / 2 + MIM_CONTACT_REACH

    @property
    def top(self):
        return self.y + self.l / 2 + MIM_SURROUND

    @property
    def bottom(self):
        return self.y - self.l / 2 - MIM_SURROUND

    def parameters(self):
        return f"w {number(self.w)} l {number(self.l)} nx {self.units} ny 1"


class Plan:
    """Placement and wiring of the block in um, checked for shorts before any script is written."""

    def __init__(self, sizing):
        if sizing.kit != KIT:
            raise LayoutError(f"kit {sizing.kit!r} is not supported; only {KIT!r} is")
        self.devices = {mosfet.name: Transistor(mosfet) for mosfet in sizing.mosfets}
        self.capacitors = {cap.name: Capacitor(cap) for cap in sizing.capacitors}
        missing = sorted(set(self.capacitors) - set(CAPACITOR_ROW))
        unknown = sorted(set(CAPACITOR_ROW) - set(self.capacitors))
        if missing or unknown or CAPACITOR_ROW[0] != "CC":
            raise LayoutError(f"the capacitor row does not match the capacitors: without a place {missing}, "
                              f"not in the sizing {unknown}; the Miller capacitor CC comes first")
        for name in CAPACITOR_ROW[1:]:
            if self.capacitors[name].units != 1:
                raise LayoutError(f"{name}: a capacitor reached from the side takes one MIM unit, "
                                  f"not {self.capacitors[name].units}")
        self.capacitor = self.capacitors["CC"]
        placed = [name for _, names in ROWS + REFERENCE_ROWS for name in names]
        missing = sorted(set(self.devices) - set(placed))
        unknown = sorted(set(placed) - set(self.devices))
        doubled = sorted({name for name in placed if placed.count(name) > 1})
        if missing or unknown or doubled:
            raise LayoutError(f"rows do not match the devices: without a row {missing}, "
                              f"not in the sizing {unknown}, in two places {doubled}")
        if len(REFERENCE_CHANNELS) != len(REFERENCE_ROWS) + 1:
            raise LayoutError("give the tracks of the channel above each reference row and below the last")
        self.rows = {row: [self.devices[name] for name in names] for row, names in ROWS}
        self.reference_rows = [row for row, _ in REFERENCE_ROWS]
        self.shapes = []
        self.vias = []
        self.mcons = []
        self.columns = []
        self.keepouts = []
        self.labels = []
        self.tracks = {}
        self.local_tracks = {}
        self.track_points = {}
        self.reference_points = {}
        self.supply_rails = []
        self.floorplan()
        self.wire()
        self.label_ports()
        found = clashes(self.shapes)
        if found:
            first, second = found[0]
            raise LayoutError(f"{len(found)} wiring clashes, first {first} and {second}")

    # Shapes
    def rect(self, layer, x0, y0, x1, y1, net):
        self.shapes.append(Rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))

    def via(self, kind, x, y, net):
        half, pads = VIA_PADS[kind]
        self.vias.append((kind, x - half, y - half, x + half, y + half))
        for layer, pad in pads.items():
            self.rect(layer, x - pad, y - pad, x + pad, y + pad, net)

    def stack(self, x, y, net, low="m1", high="m3"):
        metals = METALS[METALS.index(low):METALS.index(high) + 1]
        for lower, upper in zip(metals, metals[1:]):
            self.via(VIA_BETWEEN[(lower, upper)], x, y, net)

    def column(self, x, y0, y1, net):
        half = COLUMN_WIDTH / 2
        self.rect("m3", x - half, min(y0, y1) - half, x + half, max(y0, y1) + half, net)

    def track(self, net, points, west_edge=False, y=None):
        if y is None:
            y = self.tracks[net]
            self.track_points.setdefault(net, []).extend(points)
        half = TRACK_WIDTH / 2
        start = 0.0 if west_edge else min(points) - half
        self.rect("m2", start, y - half, max(points) + half, y + half, net)

    # Placement
    def floorplan(self):
        widest = max(sum(2 * device.half_width for device in row) for row in self.rows.values())
        self.middle = snap(EDGE + widest / 2)

        # Stack the rows downward, each channel tall enough for its tracks
        above = None
        for index, (name, row) in enumerate(self.rows.items()):
            first = row[0]
            y = 0.0
            if above is not None:
                nets = CHANNELS[index - 1]
                channel = 2 * TRACK_MARGIN + (len(nets) - 1) * TRACK_PITCH
                if first.pfet and above.pfet:
                    channel = max(channel, 2 * WELL_OVER_RING + WELL_SPACING)
                y = above.bottom - channel - first.half_height
                for order, net in enumerate(nets):
                    self.tracks[net] = above.bottom - TRACK_MARGIN - order * TRACK_PITCH
            self.place_row(name, y)
            above = first

        # Put the capacitors beside the second stage, their tops just under the output row
        sink = self.rows["sink"][-1]
        top = self.rows["output"][0].bottom - CAPACITOR_UNDER_ROW
        left = sink.right + 2.0
        for name in CAPACITOR_ROW:
            cap = self.capacitors[name]
            cap.x = snap(left + cap.w / 2 + MIM_SURROUND - cap.first_unit)
            cap.y = snap(top - cap.l / 2 - MIM_SURROUND)
            left = cap.right + CAPACITOR_GAP
        caps = list(self.capacitors.values())

        # Put the reference under the sink row
        lowest, reference_east = self.place_reference(sink, EDGE + widest)

        # Move the lowest shape onto y = 0
        shift = snap(-min(min(cap.bottom for cap in caps), sink.bottom - 1.0, lowest))
        for device in self.devices.values():
            device.y += shift
        for cap in caps:
            cap.y += shift
        self.tracks = {net: y + shift for net, y in self.tracks.items()}
        self.local_tracks = {net: y + shift for net, y in self.local_tracks.items()}

        # Keep other nets' metal3 out of each capacitor's clearance
        for cap in caps:
            grow = MIM_METAL3_CLEARANCE - MIM_SURROUND - SPACING["m3"]
            self.keepouts.append(Rect("m3", cap.left - grow, cap.bottom - grow, cap.right + grow,
                                      cap.top + grow, cap.bottom_net))
        self.east = snap(max(EDGE + widest, max(cap.right for cap in caps), reference_east)
                         + WELL_OVER_RING + 2 * STRAP_X + STRAP_WIDTH)

    def place_reference(self, sink, block_east):
        """Stack the reference rows under the sink row; return the lowest y and the east end."""
        rows = {name: [self.devices[device] for device in names] for name, names in REFERENCE_ROWS}
        for name, row in rows.items():
            if len({device.pfet for device in row}) > 1:
                raise LayoutError(f"{name} row mixes pfets and nfets")
        widest = max(row_width(row) for row in rows.values())

        # Choose the free ground east of the capacitors, level with the sink row, then below them
        last = self.capacitors[CAPACITOR_ROW[-1]]
        if last.right + REFERENCE_CLEARANCE + widest <= block_east:
            west = snap(last.right + REFERENCE_CLEARANCE)
            top = sink.top
        else:
            west = EDGE
            top = min(sink.bottom, min(cap.bottom for cap in self.capacitors.values()))

        # Stack the rows downward, each under the channel for its tracks
        above = None
        for index, (name, row) in enumerate(rows.items()):
            nets = REFERENCE_CHANNELS[index]
            channel = channel_height(nets)
            if above is not None and above[0].pfet and row[0].pfet:
                channel = max(channel, 2 * WELL_OVER_RING + WELL_SPACING)
            self.assign_tracks(nets, top)
            bottom = top - channel - max(2 * device.half_height for device in row)
            x = west
            for segment_index, (_, devices) in enumerate(segments(row)):
                if segment_index:
                    x += segment_gap(row[0])
                for device in devices:
                    device.x = snap(x + device.half_width)
                    device.y = snap(bottom + device.half_height)
                    x += 2 * device.half_width
            self.rows[name] = row
            top = bottom
            above = row

        # Close with the channel below the last row
        nets = REFERENCE_CHANNELS[-1]
        self.assign_tracks(nets, top)
        lowest = top - channel_height(nets) if nets else top - 1.0
        return lowest, west + widest

    def assign_tracks(self, nets, top):
        for order, net in enumerate(nets):
            tracks = self.local_tracks if net in self.tracks else self.tracks
            if net in tracks:
                raise LayoutError(f"net {net} has two reference tracks")
            tracks[net] = top - TRACK_MARGIN - order * TRACK_PITCH

    def place_row(self, name, y):
        row = self.rows[name]
        width = sum(2 * device.half_width for device in row)
        x = self.middle - width / 2 if name in CENTRED_ROWS else EDGE
        for device in row:
            device.x = snap(x + device.half_width)
            device.y = y
            x += 2 * device.half_width

    # Device terminals
    def hook_up(self, device):
        source_end = device.gate_y - device.w / 2 + 0.1
        terminals = [("drain", device.drain, device.drain_window)]
        if device.source_tied:
            for x in device.contacts("source"):
                self.rect("li", x - 0.085, device.bottom, x + 0.085, source_end, device.source)
                self.rect("m1", x - 0.115, device.bottom, x + 0.115, source_end, device.source)
        else:
            terminals.append(("source", device.source, device.source_window))

        # Bring each drain, and a source apart from the body, onto a metal2 bar
        for kind, net, (start, end) in terminals:
            for x in device.contacts(kind):
                self.rect("m1", x - 0.115, device.gate_y - device.w / 2, x + 0.115,
                          device.gate_y + device.w / 2, net)
                self.via("via1", x, device.gate_y, net)
            self.rect("m2", start - 0.2, device.gate_y - 0.2, end + 0.2, device.gate_y + 0.2, net)
        start, end = device.gate_span
        self.rect("m1", start, device.gate_bar_y - 0.115, end, device.gate_bar_y + 0.115, device.gate)

    def gate_access(self, device, x):
        start, end = device.gate_window
        if not start - 1e-9 <= x <= end + 1e-9:
            raise LayoutError(f"{device.name}: gate access at {x:.3f} um is off the gate bar")
        y = device.gate_access_y
        self.rect("m1", x - 0.18, device.gate_bar_y - 0.1, x + 0.18, y, device.gate)
        self.stack(x, y, device.gate)

    def drain_access(self, device, x, net=None):
        self.via("via2", x, device.gate_y, net or device.drain)

    def rail(self, row, net, reach=None):
        y = row[0].bottom
        x0, x1 = row[0].left + 0.3, row[-1].right - 0.3
        self.mcons.append((x0, y - 0.085, x1, y + 0.085))
        half = RAIL_WIDTH / 2
        self.rect("m1", x0 - 0.06, y - half, x1 + 0.06, y + half, net)
        if reach is not None:
            self.rect("m1", min(reach, x0), y - half, max(reach, x1), y + half, net)
        if net in SUPPLIES:
            ends = (x0, x1) if reach is None else (min(reach, x0), max(reach, x1))
            self.supply_rails.append((net, y, ends[0] + 0.3, ends[1] - 0.3))
        return y

    def rail_stack(self, x, y, net):
        """Stack from a rail up to metal3, its metal1 pad bridged to any source strip just beside it."""
        self.stack(x, y, net)
        pad = VIA_PADS["via1"][1]["m1"]
        for shape in list(self.shapes):
            if shape.layer != "m1" or shape.net != net or shape.y1 < y - pad or shape.y0 > y + pad:
                continue
            if 0 < shape.x0 - (x + pad) < SPACING["m1"] + 1e-6:
                self.rect("m1", x, y - pad, shape.x0 + 0.01, y + pad, net)
            elif 0 < (x - pad) - shape.x1 < SPACING["m1"] + 1e-6:
                self.rect("m1", shape.x1 - 0.01, y - pad, x, y + pad, net)

    def supply_rail(self, net, y, window, extend=False):
        """The nearest rail of a supply that passes over part of the window.

        With extend, a rail may also be carried on along its row to the window, where no other
        net's metal1 is in the way; the rise and the added length count alike."""
        half = RAIL_WIDTH / 2
        options = []
        for rail_net, rail_y, x0, x1 in self.supply_rails:
            if rail_net != net:
                continue
            if x0 <= window[1] and x1 >= window[0]:
                options.append((abs(rail_y - y), rail_y, overlap(window, (x0, x1)), None))
                continue
            if not extend:
                continue
            reach = window
            if x1 < window[0]:
                piece = Rect("m1", x1, rail_y - half, window[1] + 0.3, rail_y + half, net)
            else:
                piece = Rect("m1", window[0] - 0.3, rail_y - half, x0, rail_y + half, net)
            if any(shape.layer == "m1" and shape.net != net and piece.gap(shape) < SPACING["m1"]
                   for shape in self.shapes):
                continue
            options.append((abs(rail_y - y) + piece.x1 - piece.x0, rail_y, reach, piece))
        if not options:
            raise LayoutError(f"no {net} rail over {window[0]:.3f} to {window[1]:.3f} um")
        _, rail_y, reach, piece = min(options, key=lambda option: option[0])

        # Carry the rail on to the window
        if piece is not None:
            self.rect("m1", piece.x0, piece.y0, piece.x1, piece.y1, net)
        return rail_y, reach

    def gate_to_supply(self, device):
        y, window = self.supply_rail(device.gate, device.gate_access_y, device.gate_window, extend=True)
        centre = (window[0] + window[1]) / 2
        x = self.run_column(device.gate, (device.gate_access_y, y), window, centre)
        self.gate_access(device, x)
        self.rail_stack(x, y, device.gate)
        return x

    # Columns
    def allocate(self, net, y0, y1, window, prefer):
        """Column position nearest the preferred one that keeps clear of other nets' columns.

        A column of the same net either lines up with another or keeps the full pitch from it,
        since two vias on one track closer than that break the via spacing."""
        low, high = window
        bottom, top = min(y0, y1) - COLUMN_PITCH, max(y0, y1) + COLUMN_PITCH
        near = [column for column in self.columns if column[1] < top and column[2] > bottom]
        blockers = [column for column in near if column[3] != net]
        kin = [column for column in near if column[3] == net]
        keepouts = [shape for shape in self.keepouts
                    if shape.net != net and shape.y0 < top and shape.y1 > bottom]
        reach = COLUMN_WIDTH / 2 + SPACING["m3"]
        candidates = [min(max(prefer, low), high), low, high]
        candidates += [column[0] + step for column in blockers for step in (-COLUMN_PITCH, COLUMN_PITCH)]
        candidates += [edge for shape in keepouts for edge in (shape.x0 - reach, shape.x1 + reach)]
        candidates += [column[0] + step for column in kin for step in (-COLUMN_PITCH, 0.0, COLUMN_PITCH)]
        feasible = [snap(x) for x in candidates
                    if low - 1e-9 <= snap(x) <= high + 1e-9
                    and all(abs(snap(x) - column[0]) >= COLUMN_PITCH - 1e-9 for column in blockers)
                    and all(abs(snap(x) - column[0]) < 1e-9 or abs(snap(x) - column[0]) >= COLUMN_PITCH - 1e-9
                            for column in kin)
                    and all(snap(x) <= shape.x0 - reach + 1e-9 or snap(x) >= shape.x1 + reach - 1e-9
                            for shape in keepouts)]
        if not feasible:
            raise LayoutError(f"no room for a {net} column between {low:.3f} and {high:.3f} um")
        x = min(feasible, key=lambda value: (abs(value - prefer), value))
        self.columns.append((x, min(y0, y1), max(y0, y1), net))
        return x

    def run_column(self, net, ends, window, prefer):
        x = self.allocate(net, min(ends), max(ends), window, prefer)
        self.column(x, min(ends), max(ends), net)
        return x

    def gate_to_track(self, device, prefer, y=None):
        y = self.tracks[device.gate] if y is None else y
        x = self.run_column(device.gate, (device.gate_access_y, y), device.gate_window, prefer)
        self.gate_access(device, x)
        self.via("via2", x, y, device.gate)
        return x

    def drain_to_track(self, device, prefer, y=None, source=False):
        net, window = (device.source, device.source_window) if source else (device.drain, device.drain_window)
        y = self.tracks[net] if y is None else y
        x = self.run_column(net, (device.gate_y, y), window, prefer)
        self.drain_access(device, x, net)
        self.via("via2", x, y, net)
        return x

    def diode_to_track(self, device, y=None):
        y = self.tracks[device.drain] if y is None else y
        window = overlap(device.drain_window, device.gate_window)
        x = self.run_column(device.drain, (device.gate_y, device.gate_access_y, y), window, device.x)
        self.drain_access(device, x)
        self.gate_access(device, x)
        self.via("via2", x, y, device.drain)
        return x

    # Nets
    def wire(self):
        d = self.devices
        for device in d.values():
            self.hook_up(device)
        self.wire_supplies()
        self.wire_first_stage()
        self.wire_bias()
        self.wire_output()
        self.wire_capacitors()
        self.wire_reference()

    def wire_supplies(self):
        west, east = STRAP_X, self.east - STRAP_X
        rows = self.rows
        rails = {"vdd": [self.rail(rows["tail"], "vdd", reach=east), self.rail(rows["output"], "vdd", reach=east)],
                 "vss": [self.rail(rows["mirror"], "vss", reach=west), self.rail(rows["sink"], "vss", reach=west)]}
        self.tail_rail = self.rail(rows["pair"], "tail")

        # Run the reference's supply rails on to the straps, and keep its other rails local
        self.reference_rails = []
        ends = {"vss": west, "vdd": east}
        for name in self.reference_rows:
            runs = segments(self.rows[name])
            for index, (net, devices) in enumerate(runs):
                if net in ends and index != {"vss": 0, "vdd": len(runs) - 1}[net]:
                    raise LayoutError(f"{name} row: the {net} segment must be at the "
                                      f"{'west' if net == 'vss' else 'east'} end")
                y = self.rail(devices, net, reach=ends.get(net))
                if net in rails:
                    rails[net].append(y)
                else:
                    self.reference_rails.append((net, devices, y))

        # Join the rails of each supply with a strap at the edge of the block
        self.straps = {"vss": (west, min(rails["vss"]), max(rails["vss"])),
                       "vdd": (east, min(rails["vdd"]), max(rails["vdd"]))}
        half = STRAP_WIDTH / 2
        for net, (x, y0, y1) in self.straps.items():
            self.rect("m3", x - half, y0 - half, x + half, y1 + half, net)
            self.columns.append((x, y0, y1, net))
            for y in rails[net]:
                self.stack(x, y, net)

    def wire_first_stage(self):
        d = self.devices
        m1, m2, m3, m4, m5, m6 = (d[name] for name in ("M1", "M2", "M3", "M4", "M5", "M6"))

        # Drop the tail current onto the pair's ring
        pair = self.rows["pair"]
        window = overlap(m5.drain_window, (pair[0].left + 1.0, pair[-1].right - 1.0))
        x = self.run_column("tail", (m5.gate_y, self.tail_rail), window, self.middle)
        self.drain_access(m5, x)
        self.stack(x, self.tail_rail, "tail")

        # Bring the inputs in from the west edge
        for device in (m1, m2):
            self.track(device.gate, [self.gate_to_track(device, device.x)], west_edge=True)

        # Take the bias down from M5's gate before the mirror columns are placed
        self.bias_points = [self.gate_to_track(m5, m5.x - 2.0)]

        # Join the mirror node
        points = [self.drain_to_track(m1, m1.right - 2.0), self.diode_to_track(m3),
                  self.gate_to_track(m4, m4.left + 1.5)]
        self.track("mir", points)

        # Join the first-stage output to M4, M6 and the capacitor's top plate
        points = [self.drain_to_track(m2, m2.left + 2.0), self.drain_to_track(m4, m4.x)]
        y = self.tracks["x"]
        x = self.allocate("x", y, m6.gate_access_y, m6.gate_window, m6.gate_window[1])
        self.column(x, y, m6.gate_access_y, "x")
        self.gate_access(m6, x)
        self.via("via2", x, y, "x")
        self.wire_capacitor_top(x)
        points.append(x)
        self.track("x", points)

    def wire_capacitor_top(self, x):
        cap = self.capacitor
        low, high = cap.top + 0.3, cap.top + 0.9
        level = (low + high) / 2
        if not self.devices["M6"].gate_access_y < level < self.tracks["x"]:
            raise LayoutError("the capacitor's top-plate strap misses the x column")
        plate_top = cap.y + cap.l / 2 - MIM_TOP_INSET
        for unit in range(cap.units):
            centre = cap.unit_x(unit)
            self.rect("m4", centre - 1.0, plate_top - 1.0, centre + 1.0, high, cap.top_net)
        self.rect("m4", x - 0.21, low, cap.unit_x(cap.units - 1) + 1.0, high, cap.top_net)
        self.via("via3", x, level, cap.top_net)

    def wire_bias(self):
        d = self.devices
        m7, m8, m10, m11 = (d[name] for name in ("M7", "M8", "M10", "M11"))

        # Place the diode columns first, since their windows are the narrowest
        self.bias_points.append(self.diode_to_track(m8))
        cmn = [self.diode_to_track(m11)]

        # Join the bias gates of the output row
        self.bias_points.append(self.gate_to_track(m7, m7.left + 2.5))
        self.track("ibias", self.bias_points, west_edge=True)

        # Join the nfet bias diode, which the reference's level sink mirrors
        cmn.append(self.drain_to_track(m10, m10.x + 1.0))
        self.track("cmn", cmn)

    def wire_output(self):
        d = self.devices
        m6, m7 = d["M6"], d["M7"]
        cap = self.capacitor

        # Carry M7's drain bar on to the east edge
        output = (m7.drain_window[0], self.east - 2 * STRAP_X - STRAP_WIDTH)
        self.rect("m2", m7.drain_window[1], m7.gate_y - 0.2, self.east, m7.gate_y + 0.2, "vout")
        self.output_y = m7.gate_y

        # Drop the output onto M6 and onto each bottom plate
        window = overlap(output, m6.drain_window)
        x = self.run_column("vout", (m7.gate_y, m6.gate_y), window, m6.x)
        self.via("via2", x, m7.gate_y, "vout")
        self.drain_access(m6, x)
        for unit in range(cap.units):
            plate = cap.unit_x(unit) - cap.w / 2
            window = overlap(output, (plate + 0.5, plate + cap.w - 0.5))
            x = self.run_column("vout", (m7.gate_y, cap.y + cap.l / 2 - 1.0), window, plate + 1.0)
            self.via("via2", x, m7.gate_y, "vout")

    def wire_capacitors(self):
        """Tap the plates of the capacitors after CC onto reference tracks or supply rails."""
        for name in CAPACITOR_ROW[1:]:
            cap = self.capacitors[name]
            self.tap_top_plate(cap)
            self.tap_bottom_plate(cap)

    def tap_top_plate(self, cap):
        net = cap.top_net
        if net in SUPPLIES or net not in self.tracks:
            raise LayoutError(f"{cap.name}: top plate net {net} has no reference track")
        y = self.tracks[net]
        half = VIA_PADS["via3"][1]["m4"]

        # Run metal4 from the plate out of its west side and along to the track
        inset = MIM_SURROUND + MIM_TOP_INSET
        plate = (cap.left + inset, cap.bottom + inset, cap.right, cap.top - inset)
        level = min(max(y, plate[1] + half), plate[3] - half)
        x = snap(cap.left + MIM_SURROUND - MIM_METAL3_CLEARANCE - VIA_PADS["via3"][1]["m3"] - 0.06)
        self.rect("m4", x - half, level - half, plate[0] + 1.0, level + half, net)
        self.rect("m4", x - half, min(level, y) - half, x + half, max(level, y) + half, net)
        self.stack(x, y, net, low="m2", high="m4")
        self.rect("m3", x - VIA_PADS["via3"][1]["m3"], y - 0.3, x + VIA_PADS["via3"][1]["m3"], y + 0.3, net)
        self.columns.append((x, y, y, net))
        self.reference_points.setdefault(net, []).append(x)

    def tap_bottom_plate(self, cap):
        net = cap.bottom_net
        half = COLUMN_WIDTH / 2
        window = (cap.left + 0.5, cap.right - 0.5)
        if net in SUPPLIES:
            y, window = self.supply_rail(net, cap.y, window)
        elif net in self.tracks:
            y = self.tracks[net]
        else:
            raise LayoutError(f"{cap.name}: bottom plate net {net} has no reference track or rail")

        # Reach a rail above the capacitor with a column from inside the plate
        if y > cap.top:
            if net not in SUPPLIES:
                raise LayoutError(f"{cap.name}: the {net} track runs above the capacitor")
            x = self.run_column(net, (cap.top - 1.0, y), window, (window[0] + window[1]) / 2)
            self.rail_stack(x, y, net)
            return

        # Otherwise leave the plate's east side on metal3 and run down to the track or rail
        level = min(max(y, cap.bottom + half), cap.top - half)
        x = snap(cap.right + SPACING["m3"])
        self.rect("m3", cap.right - 0.3, level - half, x + half, level + half, net)
        self.column(x, level, y, net)
        self.columns.append((x, min(level, y), max(level, y), net))
        if net in SUPPLIES:
            self.rail_stack(x, y, net)
        else:
            self.via("via2", x, y, net)
            self.reference_points.setdefault(net, []).append(x)

    def wire_reference(self):
        """Join every reference terminal to the one track of its net, and tie shared nets to the block."""
        terminals = []
        for name in self.reference_rows:
            for device in self.rows[name]:
                if device.drain == device.gate:
                    window = overlap(device.drain_window, device.gate_window)
                    terminals.append(("diode", device, device.drain, window))
                else:
                    kind = "supply gate" if device.gate in SUPPLIES else "gate"
                    terminals.append((kind, device, device.gate, device.gate_window))
                    terminals.append(("drain", device, device.drain, device.drain_window))
                if not device.source_tied:
                    terminals.append(("source", device, device.source, device.source_window))
        for net, devices, y in self.reference_rails:
            terminals.append(("rail", y, net, (devices[0].left + 0.5, devices[-1].right - 0.5)))

        # Drop M10's gate past the sink row onto the filtered bias
        m10 = self.devices["M10"]
        terminals.append(("gate", m10, m10.gate, m10.gate_window))

        # Place the narrowest windows first
        terminals.sort(key=lambda terminal: terminal[3][1] - terminal[3][0])
        points = {net: list(here) for net, here in self.reference_points.items()}
        for kind, item, net, window in terminals:
            if kind == "supply gate":
                self.gate_to_supply(item)
                continue
            y = self.local_tracks.get(net, self.tracks.get(net))
            if y is None:
                raise LayoutError(f"net {net} of the reference has no track")
            if kind == "diode":
                x = self.diode_to_track(item, y)
            elif kind == "gate":
                x = self.gate_to_track(item, item.x, y)
            elif kind == "drain":
                x = self.drain_to_track(item, item.x, y)
            elif kind == "source":
                x = self.drain_to_track(item, item.x, y, source=True)
            else:
                x = self.run_column(net, (item, y), window, (window[0] + window[1]) / 2)
                self.rail_stack(x, item, net)
                self.via("via2", x, y, net)
            points.setdefault(net, []).append(x)

        # Tie each shared net's reference track to its block track
        rows = [device for name in self.reference_rows for device in self.rows[name]]
        window = (min(device.left for device in rows) + 0.5, max(device.right for device in rows) - 0.5)
        for net, y in self.local_tracks.items():
            here = points.setdefault(net, [])
            prefer = sum(here) / len(here) if here else window[0]
            x = self.run_column(net, (y, self.tracks[net]), window, prefer)
            self.via("via2", x, y, net)
            self.via("via2", x, self.tracks[net], net)
            here.append(x)
            self.extend_track(net, x)
            self.track(net, here, y=y)

        # Draw the reference tracks and reach the block tracks
        for net, here in points.items():
            if net in self.local_tracks:
                continue
            if net in self.track_points:
                for x in here:
                    self.extend_track(net, x)
            else:
                self.track(net, here, west_edge=net in WEST_EDGE_NETS)

    def extend_track(self, net, x):
        nearest = min(self.track_points[net], key=lambda point: abs(point - x))
        self.track(net, [x, nearest])

    def label_ports(self):
        half = TRACK_WIDTH / 2
        for net in ("vinn", "vinp", "ibias", "vcm"):
            y = self.tracks[net]
            self.labels.append((net, "m2", 0.0, y - half, 0.6, y + half))
        y = self.output_y
        self.labels.append(("vout", "m2", self.east - 0.6, y - 0.2, self.east, y + 0.2))
        for net, (x, y0, y1) in self.straps.items():
            centre = (y0 + y1) / 2
            self.labels.append((net, "m3", x - STRAP_WIDTH / 2, centre - 0.5,
                                x + STRAP_WIDTH / 2, centre + 0.5))
        missing = set(PORTS) - {label[0] for label in self.labels}
        if missing:
            raise LayoutError(f"ports without labels: {', '.join(sorted(missing))}")


def segments(row):
    """Runs of neighbouring devices on one body net, as (net, devices)."""
    runs = []
    for device in row:
        if runs and runs[-1][0] == device.body:
            runs[-1][1].append(device)
        else:
            runs.append((device.body, [device]))
    return runs


def segment_gap(device):
    """Ring-to-ring gap between segments on different nets; pfets also keep their wells apart."""
    return 2 * WELL_OVER_RING + WELL_SPACING if device.pfet else SEGMENT_GAP


def row_width(row):
    runs = segments(row)
    return sum(2 * device.half_width for device in row) + (len(runs) - 1) * segment_gap(row[0])


def channel_height(nets):
    return 2 * TRACK_MARGIN + max(len(nets) - 1, 0) * TRACK_PITCH


def overlap(*windows):
    low = max(window[0] for window in windows)
    high = min(window[1] for window in windows)
    if low > high:
        raise LayoutError(f"no common column position in {windows}")
    return low, high


PROCEDURES = """\
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc begin_device {name} {
    load $name -silent
}

proc end_device {name x y} {
    load %s -silent
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
}
"""


def box(x0, y0, x1, y1):
    return " ".join(coordinate(value) for value in (x0, y0, x1, y1))


def script(sizing, plan=None):
    plan = plan or Plan(sizing)
    lines = [f"# {CELL} layout, written by ansatz-sizer from {sizing.source.name}", "",
             "snap internal", PROCEDURES % DRAFT, "proc build {} {"]

    # Devices from the kit's generators, one cell each
    for row, devices in plan.rows.items():
        for device in devices:
            generator = GENERATORS[device.model]
            cell = f"{CELL}_{device.name.lower()}"
            lines += [f"    # {device.name}, {row} row",
                      f"    begin_device {cell}",
                      f"    {generator}_draw [dict merge [{generator}_defaults] {{{device.parameters()}}}]",
                      f"    end_device {cell} {coordinate(device.x)} {coordinate(device.y)}", ""]
    generator = GENERATORS[MIM]
    for cap in plan.capacitors.values():
        cell = f"{CELL}_{cap.name.lower()}"
        lines += [f"    # {cap.name}, {cap.units} MIM units beside the second stage",
                  f"    begin_device {cell}",
                  f"    {generator}_draw [dict merge [{generator}_defaults] {{{cap.parameters()}}}]",
                  f"    end_device {cell} {coordinate(cap.x)} {coordinate(cap.y)}", ""]

    # Rails, wires and vias
    lines += [f"    load {DRAFT} -silent", "    # paint rails and wires"]
    lines += [f"    rect mcon {box(*mcon)}" for mcon in plan.mcons]
    lines += [f"    rect {shape.layer} {box(shape.x0, shape.y0, shape.x1, shape.y1)}"
              for shape in plan.shapes]
    lines += ["    # cut vias"]
    lines += [f"    rect {kind} {box(x0, y0, x1, y1)}" for kind, x0, y0, x1, y1 in plan.vias]
    lines.append("")

    # Flatten, label the ports and write the views
    lines += [f"    # flatten into {CELL} and label the ports",
              f"    flatten {CELL}",
              f"    load {CELL} -silent"]
    labels = {label[0]: label for label in plan.labels}
    for index, port in enumerate(PORTS, start=1):
        _, layer, x0, y0, x1, y1 = labels[port]
        corners = " ".join(f"{coordinate(value)}um" for value in (x0, y0, x1, y1))
        lines += [f"    box values {corners}",
                  f"    label {port} c {layer}",
                  f"    port make {index}",
                  f"    port class {PORT_CLASS[port]}"]
        if port in PORT_USE:
            lines.append(f"    port use {PORT_USE[port]}")
    lines += ["    select clear",
              f"    save {CELL}",
              f"    gds write {CELL}",
              f"    lef write {CELL} -hide",
              "}", "",
              "if {[catch build message]} {",
              "    puts stderr \"layout script error: $message\"",
              "    exit 1",
              "}",
              f"puts stdout \"{FINISHED}\"",
              "quit -noprompt", ""]
    return "\n".join(lines)


def magic_command(script_name):
    try:
        rcfile = pdk_file(MAGICRC)
    except FileNotFoundError as error:
        raise LayoutError(f"Magic setup not found: {error}") from error
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on PATH")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), script_name]


def run_magic(text, out_dir):
    out_dir = Path(out_dir)
    command = magic_command(SCRIPT)

    # Remove old views so that a view Magic did not write cannot pass for a new one
    out_dir.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        (out_dir / name).unlink(missing_ok=True)
    script_path = out_dir / SCRIPT
    script_path.write_text(text)

    print(f"running Magic on {script_path}")
    result = subprocess.run(command, cwd=out_dir, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    log_path = out_dir / LOG
    log_path.write_text(result.stdout + "\n--- stderr ---\n" + result.stderr)
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise LayoutError(f"Magic exited with {result.returncode}: {last} (log {log_path})")
    if FINISHED not in result.stdout:
        raise LayoutError(f"Magic stopped before the end of {SCRIPT} (log {log_path})")
    missing = [name for name in OUTPUTS
               if not (out_dir / name).is_file() or (out_dir / name).stat().st_size == 0]
    if missing:
        raise LayoutError(f"Magic wrote no {', '.join(missing)} (log {log_path})")
    return [out_dir / name for name in OUTPUTS]


def mark_generated(lef_path, sizing_path):
    """Name the generator in the LEF, which is committed as a hand-over view."""
    sizing_path = Path(sizing_path).resolve()
    source = sizing_path.relative_to(ROOT) if sizing_path.is_relative_to(ROOT) else sizing_path.name
    text = lef_path.read_text()
    lef_path.write_text(f"# Generated by ansatz-sizer layout (Magic lef write) from {source}\n{text}")


def build(sizing_path=DEFAULT_SIZING, out_dir=BUILD / CELL):
    sizing = load(sizing_path)
    plan = Plan(sizing)
    paths = run_magic(script(sizing, plan), out_dir)
    mark_generated(Path(out_dir) / f"{CELL}.lef", sizing_path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer layout")
    parser.add_argument("--sizing", default=DEFAULT_SIZING)
    parser.add_argument("--out", default=BUILD / CELL)
    args = parser.parse_args(argv)
    try:
        paths = build(args.sizing, args.out)
    except (SizingError, LayoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"wrote {path}")
    return 0
