"""Layout routing"""

from ..topology import PORTS
from .geometry import (COLUMN_PITCH, COLUMN_WIDTH, METALS, MIM_METAL3_CLEARANCE,
                       MIM_SURROUND, MIM_TOP_INSET, RAIL_WIDTH, RING_CONTACT, RING_CONTACT_INSET, RING_LI,
                       RING_METAL, N_RING_WELL, RING_TAP, SPACING, STRAP_WIDTH, STRAP_X, TRACK_WIDTH,
                       VIA_BETWEEN, VIA_PADS, LayoutError, Rect, clashes, overlap, snap)
from .placement import CAPACITOR_ROW, REFERENCE_CAPACITORS, segments

SUPPLIES = ("vdd", "vss")
WEST_EDGE_NETS = ("vcm",)


class Routing:
    """Rails, tracks, columns, rings and labels over a placement, checked for shorts."""

    def __init__(self, placement):
        self.placement = placement
        self.devices = placement.devices
        self.groups = placement.groups
        self.rows = placement.rows
        self.row_groups = placement.row_groups
        self.reference_rows = placement.reference_rows
        self.capacitors = placement.capacitors
        self.capacitor = placement.capacitor
        self.rings = placement.rings
        self.middle = placement.middle
        self.east = placement.east
        self.tracks = dict(placement.tracks)
        self.local_tracks = dict(placement.local_tracks)
        self.keepouts = list(placement.keepouts)
        self.shapes = []
        self.vias = []
        self.mcons = []
        self.ring_paint = []
        self.columns = []
        self.labels = []
        self.track_points = {}
        self.reference_points = {}
        self.supply_rails = []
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

    # Device terminals
    def hook_up(self, device):
        if device.dummy:
            self.tie_off(device)
            return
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

    def tie_off(self, device):
        """Cover a dummy's contacts and gate bar with one metal1 plate down to its row's rail."""
        contacts = device.contacts("all")
        start, end = device.gate_span
        x0, x1 = min(contacts[0] - 0.115, start), max(contacts[-1] + 0.115, end)
        for x in contacts:
            self.rect("li", x - 0.085, device.bottom, x + 0.085, device.gate_y - device.w / 2 + 0.1, device.body)
        self.rect("m1", x0, device.bottom, x1, device.gate_bar_y + 0.115, device.body)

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
        for device in self.devices.values():
            self.hook_up(device)
        self.wire_supplies()
        self.wire_rings()
        self.wire_first_stage()
        self.wire_bias()
        self.wire_output()
        self.wire_capacitors()
        self.wire_reference()

    def group_rows(self, group):
        return [self.rows[name] for name, owner in self.row_groups.items() if owner == group]

    def wire_supplies(self):
        west, east = STRAP_X, self.east - STRAP_X
        reach = {"vdd": east, "vss": west}
        rails = {"vdd": [], "vss": []}
        self.tail_rails = []
        for name, group in self.row_groups.items():
            row = self.rows[name]
            net = row[0].body
            if any(device.body != net for device in row):
                raise LayoutError(f"row {name} holds more than one body net")
            if net in SUPPLIES:
                rails[net].append(self.rail(row, net, reach=reach[net]))
            else:
                self.tail_rails.append(self.rail(row, net))

        # Run the reference's supply rails on to the straps, and keep its other rails local
        self.reference_rails = []
        for name in self.reference_rows:
            runs = segments(self.rows[name])
            for index, (net, devices) in enumerate(runs):
                if net in reach and index != {"vss": 0, "vdd": len(runs) - 1}[net]:
                    raise LayoutError(f"{name} row: the {net} segment must be at the "
                                      f"{'west' if net == 'vss' else 'east'} end")
                y = self.rail(devices, net, reach=reach.get(net))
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

    def wire_rings(self):
        """Paint each guard ring closed in tap, contact, local interconnect and metal1."""
        for ring in self.rings:
            tap, contact = ("nsd", "nsc") if ring.kind == "n" else ("psd", "psc")
            sides = [(ring.x0, ring.y0, ring.x1, ring.y0), (ring.x0, ring.y1, ring.x1, ring.y1),
                     (ring.x0, ring.y0, ring.x0, ring.y1), (ring.x1, ring.y0, ring.x1, ring.y1)]
            for x0, y0, x1, y1 in sides:
                horizontal = y0 == y1
                if ring.kind == "n":
                    self.ring_paint.append(("nwell",) + grown(x0, y0, x1, y1, N_RING_WELL / 2))
                self.ring_paint.append((tap,) + grown(x0, y0, x1, y1, RING_TAP / 2))
                inset = RING_CONTACT_INSET
                cut = (x0 + inset, y0, x1 - inset, y1) if horizontal else (x0, y0 + inset, x1, y1 - inset)
                self.ring_paint.append((contact,) + grown(*cut, RING_CONTACT / 2))
                self.mcons.append(grown(*cut, RING_CONTACT / 2))
                self.rect("li", *grown(x0, y0, x1, y1, RING_LI / 2), ring.net)
                self.rect("m1", *grown(x0, y0, x1, y1, RING_METAL / 2), ring.net)

            # Check that a rail of the ring's supply runs across it to the strap
            if not any(net == ring.net and ring.y0 < y < ring.y1 and x0 < ring.x0 + 0.3 < x1 + 0.3
                       or net == ring.net and ring.y0 < y < ring.y1 and x0 - 0.3 < ring.x1 - 0.3 < x1
                       for net, y, x0, x1 in self.supply_rails):
                raise LayoutError(f"the {ring.net} ring meets no {ring.net} rail")

    def wire_first_stage(self):
        groups = self.groups
        tails, firsts, seconds = groups["M5"], groups["M1"], groups["M2"]
        diodes, mirrors, sinks = groups["M3"], groups["M4"], groups["M6"]

        # Drop the tail current onto each pair row's ring
        pair = [device for row in self.group_rows("pair") for device in row]
        window = overlap(*(device.drain_window for device in tails),
                         (min(device.left for device in pair) + 1.0, max(device.right for device in pair) - 1.0))
        ends = [device.gate_y for device in tails] + self.tail_rails
        x = self.run_column("tail", ends, window, self.middle)
        for device in tails:
            self.drain_access(device, x)
        for y in self.tail_rails:
            self.stack(x, y, "tail")

        # Take the bias down from the tail's gates before the other columns are placed
        window = overlap(*(device.gate_window for device in tails))
        ends = [device.gate_access_y for device in tails] + [self.tracks["ibias"]]
        x = self.run_column("ibias", ends, window, window[0])
        for device in tails:
            self.gate_access(device, x)
        self.via("via2", x, self.tracks["ibias"], "ibias")
        self.bias_points = [x]

        # Bring the inputs in from the west edge
        for units in (firsts, seconds):
            net = units[0].gate
            self.track(net, [self.gate_to_track(device, device.x) for device in units], west_edge=True)

        # Join the mirror node
        points = [self.drain_to_track(device, device.x) for device in firsts]
        points += [self.diode_to_track(device) for device in diodes]
        points += [self.gate_to_track(device, device.gate_window[0]) for device in mirrors]
        self.track("mir", points)

        # Join the first-stage output to M4, M6 and the capacitor's top plate
        points = [self.drain_to_track(device, device.x) for device in seconds]
        points += [self.drain_to_track(device, device.drain_window[1]) for device in mirrors]
        y = self.tracks["x"]
        window = overlap(*(device.gate_window for device in sinks))
        x = self.run_column("x", [y] + [device.gate_access_y for device in sinks], window, window[1])
        for device in sinks:
            self.gate_access(device, x)
        self.via("via2", x, y, "x")
        self.wire_capacitor_top(x)
        points.append(x)
        self.track("x", points)

    def wire_capacitor_top(self, x):
        cap = self.capacitor
        low, high = cap.top + 0.3, cap.top + 0.9
        level = (low + high) / 2
        if not self.groups["M6"][0].gate_access_y < level < self.tracks["x"]:
            raise LayoutError("the capacitor's top-plate strap misses the x column")
        plate_top = cap.y + cap.l / 2 - MIM_TOP_INSET
        for unit in range(cap.units):
            centre = cap.unit_x(unit)
            self.rect("m4", centre - 1.0, plate_top - 1.0, centre + 1.0, high, cap.top_net)
        self.rect("m4", x - 0.21, low, cap.unit_x(cap.units - 1) + 1.0, high, cap.top_net)
        self.via("via3", x, level, cap.top_net)

    def wire_bias(self):
        d = self.devices
        m8, m10, m11 = (d[name] for name in ("M8", "M10", "M11"))
        sources = self.groups["M7"]

        # Place the diode columns first, since their windows are the narrowest
        self.bias_points.append(self.diode_to_track(m8))
        cmn = [self.diode_to_track(m11)]

        # Join the bias gates of the output rows
        window = overlap(*(device.gate_window for device in sources))
        y = self.tracks["ibias"]
        x = self.run_column("ibias", [y] + [device.gate_access_y for device in sources], window, window[0] + 2.5)
        for device in sources:
            self.gate_access(device, x)
        self.via("via2", x, y, "ibias")
        self.bias_points.append(x)
        self.track("ibias", self.bias_points, west_edge=True)

        # Join the nfet bias diode, which the reference's level sink mirrors
        cmn.append(self.drain_to_track(m10, m10.x + 1.0))
        self.track("cmn", cmn)

    def wire_output(self):
        sources, sinks = self.groups["M7"], self.groups["M6"]
        first = sources[0]
        cap = self.capacitor

        # Carry the first output unit's drain bar on to the east edge
        output = (first.drain_window[0], self.east - 2 * STRAP_X - STRAP_WIDTH)
        self.rect("m2", first.drain_window[1], first.gate_y - 0.2, self.east, first.gate_y + 0.2, "vout")
        self.output_y = first.gate_y

        # Drop the output onto every unit of M7 and M6
        window = overlap(output, *(device.drain_window for device in sources + sinks))
        ends = [device.gate_y for device in sources + sinks]
        x = self.run_column("vout", ends, window, sinks[0].x)
        for device in sources + sinks:
            self.drain_access(device, x)

        # Drop the output onto each bottom plate
        for unit in range(cap.units):
            plate = cap.unit_x(unit) - cap.w / 2
            window = overlap(output, (plate + 0.5, plate + cap.w - 0.5))
            x = self.run_column("vout", (first.gate_y, cap.y + cap.l / 2 - 1.0), window, plate + 1.0)
            self.via("via2", x, first.gate_y, "vout")

    def wire_capacitors(self):
        """Tap the plates of the capacitors after CC onto reference tracks or supply rails."""
        for name in CAPACITOR_ROW[1:] + REFERENCE_CAPACITORS:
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
        x = cap.top_tap_x
        self.rect("m4", x - half, level - half, plate[0] + 1.0, level + half, net)
        self.rect("m4", x - half, min(level, y) - half, x + half, max(level, y) + half, net)
        self.stack(x, y, net, low="m2", high="m4")
        self.rect("m3", x - VIA_PADS["via3"][1]["m3"], y - 0.3, x + VIA_PADS["via3"][1]["m3"], y + 0.3, net)
        self.columns.append((x, y, y, net))
        self.reference_points.setdefault(net, []).append(x)

    def tap_bottom_plate(self, cap):
        net = cap.bottom_net
        half = COLUMN_WIDTH / 2
        plate = (cap.left + 0.5, cap.right - 0.5)
        window = plate
        if net in SUPPLIES:
            y, window = self.supply_rail(net, cap.y, (plate[0], snap(cap.right + SPACING["m3"])), extend=True)
        elif net in self.tracks:
            y = self.tracks[net]
        else:
            raise LayoutError(f"{cap.name}: bottom plate net {net} has no reference track or rail")

        # Reach a rail above the capacitor with a column from inside the plate
        if y > cap.top:
            if net not in SUPPLIES:
                raise LayoutError(f"{cap.name}: the {net} track runs above the capacitor")
            window = overlap(window, plate)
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





def grown(x0, y0, x1, y1, half):
    return x0 - half, y0 - half, x1 + half, y1 + half
