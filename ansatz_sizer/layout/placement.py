"""Layout placement"""

from .. import KIT
from .geometry import (CAPACITOR_GAP, CAPACITOR_UNDER_ROW, EDGE, MIM_METAL3_CLEARANCE, MIM_SURROUND,
                       REFERENCE_CLEARANCE, SEGMENT_GAP, SPACING, STRAP_WIDTH, STRAP_X, TRACK_MARGIN,
                       TRACK_PITCH, WELL_OVER_RING, WELL_SPACING, Capacitor, LayoutError, Rect, Transistor,
                       snap)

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


class Placement:
    """Where every device, capacitor and track of the block sits, in um."""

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
        self.keepouts = []
        self.tracks = {}
        self.local_tracks = {}
        self.floorplan()

    # Rows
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
