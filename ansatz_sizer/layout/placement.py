"""Layout placement"""

import math
from collections import namedtuple

from .. import KIT
from .geometry import (CAPACITOR_GAP, CAPACITOR_UNDER_ROW, COLUMN_PITCH, EDGE, MIM_METAL3_CLEARANCE, MIM_SURROUND,
                       N_RING_MARGIN, N_RING_WELL, P_RING_CLEARANCE, P_RING_MARGIN, REFERENCE_CLEARANCE,
                       RING_TAP, SEGMENT_GAP, SPACING, STRAP_WIDTH, STRAP_X, TRACK_MARGIN, TRACK_PITCH,
                       WELL_OVER_RING, WELL_SPACING, Capacitor, LayoutError, Rect, Transistor, snap)

Unit = namedtuple("Unit", "name model nodes l w nf")
MATCHED_WIDTH = 100.0
ONE_ROW_WIDTH = 150.0

# Ways to place a block, tried in this order until one routes at an aspect ratio of 2 or less.
# The first keeps a matched pair in one row up to ONE_ROW_WIDTH, and the others only up to
# MATCHED_WIDTH, since the drains of a second row pass the gates of the first. Each of the two
# then tries the floorplan as it stands first. The others join the gate bars of the mirror's units
# in metal1, carry the tail's gate bar west to the end of the pair's rows, fold the second stage
# further, put the pin's capacitors in the nearest gap between the metal4 drops instead of east of
# every capacitor, lower the reference under the capacitors, and move the reference rows east by
# whole column pitches, which moves their columns off a drop. A mirror unit of one short finger
# needs the joined bar, because its gate and drain columns cannot keep the column pitch inside the
# unit, and a short tail needs the longer bar, because the bias column that drops from its gate
# would otherwise cross the mirror's columns. The lower reference keeps the columns that rise to
# its first channel out of the metal3 clearance of a capacitor above them.
Variant = namedtuple("Variant", "one_row_width mirror_gates tail_gate sink_folds pin_capacitors reference_drop "
                                "reference_shift")
VARIANTS = tuple(Variant(width, gates, tail, folds, pins, drop, shift * COLUMN_PITCH)
                 for width in (ONE_ROW_WIDTH, MATCHED_WIDTH) for gates in ("apart", "joined")
                 for tail in ("own", "extended") for folds in (0, 1, 2) for pins in ("east", "between")
                 for drop in (0.0, 1.0) for shift in (0, 1, 2, 3, 4, 6, 8))

# Groups of rows from top to bottom, and the tracks of the channel below each group.
# The matched pair and mirror are laid out in unit devices with a dummy at each end of a row.
# A folded device takes one row a unit, lined up under its first unit, which shares its row
# with the small devices named before it.
GROUPS = (
    ("tail", ("M5",), ("vinn", "vinp")),
    ("pair", ("M1", "M2"), ("mir", "x")),
    ("mirror", ("M3", "M4"), ("ibias",)),
    ("output", ("M8", "M10", "M7"), ("cmn",)),
    ("sink", ("M11", "M6"), ()),
)
MATCHED = ("pair", "mirror")
CENTRED = ("tail", "pair", "mirror")
FOLDED = ("M5", "M7", "M6")
FOLD_WIDTH = 85.0
UNIT_FINGERS = 4
DUMMY_FINGERS = 2

# Guard rings: an n-tap ring on vdd round the tail and the pair, a p-tap ring on vss round the mirror
RINGS = (
    ("n", "vdd", ("tail", "pair")),
    ("p", "vss", ("mirror",)),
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

# Capacitors west to east beside the second stage, their tops just under the output rows,
# since the channel above the sink rows holds no metal3 there, and then the pin's capacitors
# east of the reference rows. The Miller capacitor comes first; the others reach the reference
# tracks: a top plate from its west side on metal4, a bottom plate from its east side on metal3.
CAPACITOR_ROW = ("CC", "CBF")
REFERENCE_CAPACITORS = ("CP", "CFF")


class Ring:
    """A guard ring painted by the script, given by its centre line."""

    def __init__(self, kind, net, groups, x0, y0, x1, y1):
        self.kind, self.net, self.groups = kind, net, groups
        self.x0, self.y0, self.x1, self.y1 = snap(x0), snap(y0), snap(x1), snap(y1)

    @property
    def reach(self):
        """Half width of the ring's widest layer, the well for an n-tap ring."""
        return N_RING_WELL / 2 if self.kind == "n" else RING_TAP / 2


def unit_fingers(name, fingers):
    """Fingers of one unit of a matched device, nearest the preferred size that gives an even count."""
    sizes = [size for size in range(1, fingers + 1) if fingers % size == 0 and (fingers // size) % 2 == 0]
    if not sizes:
        raise LayoutError(f"{name}: {fingers} fingers do not split into an even count of units")
    return min(sizes, key=lambda size: (abs(size - UNIT_FINGERS), size))


def split(fingers, parts):
    """Fingers of each of parts units, the larger units first."""
    base, extra = divmod(fingers, parts)
    return [base + 1 if index < extra else base for index in range(parts)]


def device_width(mosfet, fingers):
    return Transistor(mosfet._replace(nf=fingers)).half_width * 2


def channel_height(nets):
    return 2 * TRACK_MARGIN + max(len(nets) - 1, 0) * TRACK_PITCH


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


class Placement:
    """Where every unit, dummy, ring, capacitor and track sits, in um."""

    def __init__(self, sizing, variant=VARIANTS[0]):
        self.variant = variant
        if sizing.kit != KIT:
            raise LayoutError(f"kit {sizing.kit!r} is not supported; only {KIT!r} is")
        mosfets = {mosfet.name: Unit(mosfet.name, mosfet.model, mosfet.nodes, mosfet.l, mosfet.w, mosfet.nf)
                   for mosfet in sizing.mosfets}
        for mosfet in sizing.mosfets:
            Transistor(mosfet)
        self.capacitors = {cap.name: Capacitor(cap) for cap in sizing.capacitors}
        self.check_names(mosfets)
        self.capacitor = self.capacitors["CC"]

        self.devices = {}
        self.groups = {}
        self.rows = {}
        self.row_groups = {}
        self.tracks = {}
        self.local_tracks = {}
        self.keepouts = []
        self.rings = []
        self.make_rows(mosfets)
        self.reference_rows = [row for row, _ in REFERENCE_ROWS]
        for name, names in REFERENCE_ROWS:
            self.rows[name] = [self.add(mosfets[device]) for device in names]
        self.floorplan()

    def check_names(self, mosfets):
        placed = CAPACITOR_ROW + REFERENCE_CAPACITORS
        missing = sorted(set(self.capacitors) - set(placed))
        unknown = sorted(set(placed) - set(self.capacitors))
        if missing or unknown or CAPACITOR_ROW[0] != "CC":
            raise LayoutError(f"the capacitor row does not match the capacitors: without a place {missing}, "
                              f"not in the sizing {unknown}; the Miller capacitor CC comes first")
        for name in placed[1:]:
            if self.capacitors[name].units != 1:
                raise LayoutError(f"{name}: a capacitor reached from the side takes one MIM unit, "
                                  f"not {self.capacitors[name].units}")
        placed = [name for _, names, _ in GROUPS for name in names]
        placed += [name for _, names in REFERENCE_ROWS for name in names]
        missing = sorted(set(mosfets) - set(placed))
        unknown = sorted(set(placed) - set(mosfets))
        doubled = sorted({name for name in placed if placed.count(name) > 1})
        if missing or unknown or doubled:
            raise LayoutError(f"rows do not match the devices: without a row {missing}, "
                              f"not in the sizing {unknown}, in two places {doubled}")
        if len(REFERENCE_CHANNELS) != len(REFERENCE_ROWS) + 1:
            raise LayoutError("give the tracks of the channel above each reference row and below the last")

    def add(self, unit, group=None, dummy=False):
        if unit.name in self.devices:
            raise LayoutError(f"two devices named {unit.name}")
        device = Transistor(unit, group=group, dummy=dummy)
        self.devices[unit.name] = device
        self.groups.setdefault(device.group, []).append(device)
        return device

    # Rows
    def make_rows(self, mosfets):
        for group, names, _ in GROUPS:
            if group in MATCHED:
                rows = self.matched_rows(group, *(mosfets[name] for name in names))
            else:
                rows = self.folded_rows(group, [mosfets[name] for name in names])
            for index, row in enumerate(rows, start=1):
                name = f"{group}_{index}"
                self.rows[name] = row
                self.row_groups[name] = group

    def matched_rows(self, group, first, second):
        """Unit rows of a matched pair: ABBA repeated in one row, or AB over BA in two or more."""
        if (first.model, first.l, first.w, first.nf) != (second.model, second.l, second.w, second.nf):
            raise LayoutError(f"{first.name} and {second.name} differ in size, so they cannot be matched")
        size = unit_fingers(first.name, first.nf)
        count = first.nf // size
        unit_width = device_width(first, size)
        dummy_width = device_width(first, DUMMY_FINGERS)
        rows = 1
        # Take the fewest rows that fit the matched width; more than one row must be an even count
        # of rows with an even count of units each, so that both devices share one centroid.
        # One row is preferred, since the drains of a second row would pass the gates of the first.
        options = [rows for rows in range(1, 2 * count + 1)
                   if rows == 1 or (rows % 2 == 0 and (2 * count) % rows == 0 and (2 * count // rows) % 2 == 0)]
        fitting = [rows for rows in options if (2 * count // rows) * unit_width + 2 * dummy_width <= MATCHED_WIDTH]
        rows = fitting[0] if fitting else options[-1]
        if 2 * count * unit_width + 2 * dummy_width <= self.variant.one_row_width:
            rows = 1
        if rows == 1:
            patterns = ["ABBA" * (count // 2)]
        else:
            per_row = 2 * count // rows
            patterns = [("AB" if index % 2 == 0 else "BA") * (per_row // 2) for index in range(rows)]
        body = first.nodes[3]
        numbers = {"A": 0, "B": 0}
        result = []
        for row_index, pattern in enumerate(patterns, start=1):
            row = [self.dummy(group, first, body, row_index, "w")]
            for letter in pattern:
                parent = first if letter == "A" else second
                numbers[letter] += 1
                unit = parent._replace(name=f"{parent.name}_{numbers[letter]}", nf=size)
                row.append(self.add(unit, group=parent.name))
            row.append(self.dummy(group, first, body, row_index, "e"))
            result.append(row)
        return result

    def dummy(self, group, parent, body, row, side):
        """A unit with every terminal on the body, so it conducts nothing."""
        unit = parent._replace(name=f"D{group.upper()}{row}{side.upper()}", nodes=(body,) * 4, nf=DUMMY_FINGERS)
        return self.add(unit, group=f"dummy {group}", dummy=True)

    def folded_rows(self, group, mosfets):
        """The small devices and the first unit in one row, then a row for every further unit."""
        *small, large = mosfets
        parts = 1
        if large.name in FOLDED:
            parts = max(1, math.ceil(device_width(large, large.nf) / FOLD_WIDTH))
            if group == "sink":
                parts += self.variant.sink_folds
            parts = min(parts, large.nf)
        fingers = split(large.nf, parts)
        units = [large._replace(name=large.name if parts == 1 else f"{large.name}_{index}", nf=count)
                 for index, count in enumerate(fingers, start=1)]
        rows = [[self.add(mosfet) for mosfet in small] + [self.add(units[0], group=large.name)]]
        rows += [[self.add(unit, group=large.name)] for unit in units[1:]]
        return rows

    def group_rows(self, group):
        return [self.rows[name] for name, owner in self.row_groups.items() if owner == group]

    def ring_extent(self, group, side):
        """Height a ring takes above the first or below the last row of a group."""
        for kind, _, groups in RINGS:
            if group == (groups[0] if side == "above" else groups[-1]):
                if kind == "n":
                    return N_RING_MARGIN + N_RING_WELL / 2
                return P_RING_MARGIN + RING_TAP / 2 + P_RING_CLEARANCE
        return 0.0

    # Floorplan
    def floorplan(self):
        names = list(self.row_groups)
        ring_side = N_RING_MARGIN + N_RING_WELL / 2
        centred = max(row_width(self.rows[name]) for name in names if self.row_groups[name] in CENTRED)
        self.middle = snap(EDGE + ring_side + centred / 2)
        widest = max(max(row_width(self.rows[name]) for name in names), centred + 2 * ring_side)

        # Stack the rows downward, each channel tall enough for its tracks and rings
        above = None
        y = 0.0
        for index, name in enumerate(names):
            row, group = self.rows[name], self.row_groups[name]
            if above is not None:
                above_name = names[index - 1]
                above_group = self.row_groups[above_name]
                last = above_group != group
                nets = next(tracks for owner, _, tracks in GROUPS if owner == above_group) if last else ()
                top_extra = self.ring_extent(above_group, "below") if last else 0.0
                bottom_extra = self.ring_extent(group, "above") if last else 0.0
                channel = channel_height(nets) + top_extra + bottom_extra
                if row[0].pfet and above[0].pfet:
                    channel = max(channel, 2 * WELL_OVER_RING + WELL_SPACING)
                lowest = min(device.bottom for device in above)
                half = max(device.half_height for device in row)
                y = lowest - channel - half
                for order, net in enumerate(nets):
                    self.tracks[net] = lowest - top_extra - TRACK_MARGIN - order * TRACK_PITCH
            self.place_row(name, y)
            above = row

        # Draw a ring round each group it guards
        for kind, net, groups in RINGS:
            devices = [device for group in groups for row in self.group_rows(group) for device in row]
            margin = N_RING_MARGIN if kind == "n" else P_RING_MARGIN
            self.rings.append(Ring(kind, net, groups,
                                   min(device.left for device in devices) - margin,
                                   min(device.bottom for device in devices) - margin,
                                   max(device.right for device in devices) + margin,
                                   max(device.top for device in devices) + margin))

        # Put the capacitors beside the second stage, their tops just under the output rows
        sink_rows = self.group_rows("sink")
        output_rows = self.group_rows("output")
        top = min(device.bottom for device in output_rows[-1]) - CAPACITOR_UNDER_ROW
        left = max(device.right for row in sink_rows for device in row) + 2.0
        self.place_capacitors(CAPACITOR_ROW, left, top)

        # Put the reference under the sink rows, and the pin's capacitors east of it
        sink = min((device for row in sink_rows for device in row), key=lambda device: device.bottom)
        lowest, reference_east = self.place_reference(sink, EDGE + widest)
        top = max(device.top for name, _ in REFERENCE_ROWS for device in self.rows[name])
        left = reference_east + REFERENCE_CLEARANCE
        width = sum(self.capacitors[name].right - self.capacitors[name].left + CAPACITOR_GAP
                    for name in REFERENCE_CAPACITORS)

        # Move the pin's capacitors east of the ones above when the metal4 that drops from a
        # top plate above would cross them
        reach = MIM_METAL3_CLEARANCE + REFERENCE_CLEARANCE
        drops = [self.capacitors[name].top_tap_x for name in CAPACITOR_ROW[1:]]
        if self.variant.pin_capacitors == "between":
            starts = [left] + sorted(x + reach for x in drops if x + reach > left)
            left = next(start for start in starts
                        if not any(start - reach < x < start + width + reach for x in drops))
        elif any(left - reach < x < left + width + reach for x in drops):
            left = max(self.capacitors[name].right for name in CAPACITOR_ROW) + CAPACITOR_GAP
        self.place_capacitors(REFERENCE_CAPACITORS, left, top)
        caps = list(self.capacitors.values())

        # Move the lowest shape onto y = 0
        shift = snap(-min(min(cap.bottom for cap in caps), sink.bottom - 1.0, lowest))
        for device in self.devices.values():
            device.y += shift
        for cap in caps:
            cap.y += shift
        for ring in self.rings:
            ring.y0, ring.y1 = ring.y0 + shift, ring.y1 + shift
        self.tracks = {net: y + shift for net, y in self.tracks.items()}
        self.local_tracks = {net: y + shift for net, y in self.local_tracks.items()}

        # Keep other nets' metal3 out of each capacitor's clearance
        for cap in caps:
            grow = MIM_METAL3_CLEARANCE - MIM_SURROUND - SPACING["m3"]
            self.keepouts.append(Rect("m3", cap.left - grow, cap.bottom - grow, cap.right + grow,
                                      cap.top + grow, cap.bottom_net))
        self.east = snap(max(EDGE + widest, max(cap.right for cap in caps), reference_east,
                             max(ring.x1 + ring.reach for ring in self.rings))
                         + WELL_OVER_RING + 2 * STRAP_X + STRAP_WIDTH)

        # Join the gate bars of each mirror row's units, which share one gate net
        if self.variant.mirror_gates == "joined":
            for row in self.group_rows("mirror"):
                units = [device for device in row if not device.dummy]
                if len({device.gate for device in units}) != 1:
                    raise LayoutError("the mirror's units do not share one gate net")
                span = (units[0].gate_span[0], units[-1].gate_span[1])
                for device in units:
                    device.joined_gate = span

        # Carry the tail's gate bar west to the end of the pair's rows
        if self.variant.tail_gate == "extended":
            west = min(device.left for row in self.group_rows("pair") for device in row) + 0.5
            for device in self.groups["M5"]:
                start, end = device.gate_span
                device.joined_gate = (min(west, start), end)

    def place_capacitors(self, names, left, top):
        """Put capacitors west to east from left, their tops on top."""
        for name in names:
            cap = self.capacitors[name]
            cap.x = snap(left + cap.w / 2 + MIM_SURROUND - cap.first_unit)
            cap.y = snap(top - cap.l / 2 - MIM_SURROUND)
            left = cap.right + CAPACITOR_GAP

    def place_row(self, name, y):
        row = self.rows[name]
        group = self.row_groups[name]
        if group in CENTRED:
            x = self.middle - row_width(row) / 2
        elif name.endswith("_1"):
            x = EDGE
        else:
            first = self.groups[row[0].group][0]
            x = first.left
        for device in row:
            device.x = snap(x + device.half_width)
            device.y = y
            x += 2 * device.half_width

    def place_reference(self, sink, block_east):
        """Stack the reference rows under the sink rows; return the lowest y and the east end."""
        rows = {name: self.rows[name] for name, _ in REFERENCE_ROWS}
        for name, row in rows.items():
            if len({device.pfet for device in row}) > 1:
                raise LayoutError(f"{name} row mixes pfets and nfets")
        widest = max(row_width(row) for row in rows.values())

        # Choose the free ground east of the capacitors, level with the sink row, then below them
        last = self.capacitors[CAPACITOR_ROW[-1]]
        if last.right + REFERENCE_CLEARANCE + widest <= block_east:
            west = snap(last.right + REFERENCE_CLEARANCE + self.variant.reference_shift)
            top = sink.top
        else:
            west = snap(EDGE + self.variant.reference_shift)
            top = min(sink.bottom, min(self.capacitors[name].bottom for name in CAPACITOR_ROW))
            top -= self.variant.reference_drop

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

    @property
    def aspect_ratio(self):
        """Long side over short side of the placed block, rings and capacitors included."""
        top = max(max(device.top for device in self.devices.values()),
                  max(ring.y1 + ring.reach for ring in self.rings))
        bottom = min(min(device.bottom for device in self.devices.values()),
                     min(cap.bottom for cap in self.capacitors.values()))
        height = top - bottom
        return max(self.east, height) / min(self.east, height)
