"""Layout geometry"""

import math
from dataclasses import dataclass

from ..topology import MIM, NFET, NFET_STANDARD, PFET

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
# Guard rings painted by the script, sized on their centre lines. The n-tap ring sits in
# its own well, which keeps the well spacing from the pair's well on the tail; its margin
# covers that spacing, the ring's half well and the enclosed wells' overhang.
RING_TAP = 0.41
RING_LI = 0.33
RING_METAL = 0.3
RING_CONTACT_INSET = 0.5
N_RING_WELL = 0.9
N_RING_MARGIN = 2.1
P_RING_MARGIN = 1.0
P_RING_CLEARANCE = 0.5

VIA_PADS = {
    "via1": (0.13, {"m1": 0.18, "m2": 0.18}),
    "via2": (0.14, {"m2": 0.19, "m3": 0.2}),
    "via3": (0.16, {"m3": 0.21, "m4": 0.21}),
}
VIA_BETWEEN = {("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3"}
METALS = ("m1", "m2", "m3", "m4")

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
    """A generated transistor with its guard ring centred on (x, y).

    A unit of a larger device keeps that device's name as its group; a dummy has no group."""

    def __init__(self, mosfet, group=None, dummy=False):
        for size in (mosfet.l, mosfet.w):
            if not on_grid(size):
                raise LayoutError(f"{mosfet.name}: size {size} um is not on the 10 nm grid")
        self.name = mosfet.name
        self.group = group or mosfet.name
        self.dummy = dummy
        self.model = mosfet.model
        self.drain, self.gate, self.source, self.body = mosfet.nodes
        self.source_tied = self.source == self.body
        self.l, self.w, self.nf = mosfet.l, mosfet.w, mosfet.nf
        if not self.source_tied and self.nf != 1:
            raise LayoutError(f"{self.name}: a source apart from the body needs one finger, "
                              "so that its source and drain bars do not overlap")
        self.pfet = mosfet.model == PFET
        self.x = self.y = 0.0
        self.joined_gate = None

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
        if self.joined_gate:
            return self.joined_gate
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

    @property
    def top_tap_x(self):
        """Column west of the plate where its top plate's metal4 drops to a track."""
        return snap(self.left + MIM_SURROUND - MIM_METAL3_CLEARANCE - VIA_PADS["via3"][1]["m3"] - 0.06)

    def parameters(self):
        return f"w {number(self.w)} l {number(self.l)} nx {self.units} ny 1"


def overlap(*windows):
    low = max(window[0] for window in windows)
    high = min(window[1] for window in windows)
    if low > high:
        raise LayoutError(f"no common column position in {windows}")
    return low, high
