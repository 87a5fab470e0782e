"""Guard ring test layouts"""

import argparse
import sys

import klayout.db as db

CELL = "integrator_ota"
DBU = 0.001

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "poly_label": (66, 5), "met1_label": (68, 5),
}

# sky130 sizes and rules in um
LICON = 0.17
LICON_PITCH = 0.34
MCON = 0.17
MCON_PITCH = 0.36
VIA1 = 0.15
PAD = 0.32
LI_COLUMN = 0.25
RING_WIDTH = 0.41
RING_ENCLOSURE = 0.12
IMPLANT_MARGIN = 0.125
WELL_MARGIN = 0.18
WELL_SPACE = 1.27
FINGER_WIDTH = 2.0
CONTACT_OFFSETS = (0.3, 0.64, 0.98, 1.32, 1.66)

# Placement in um
PAIR_Y = 0.0
TAIL_Y = -6.0
MIRROR_Y = -12.2
VDD_HOLE = (-3.0, -7.0, 5.5, 5.4)
VDD_HOLE_BOTTOM_OUTSIDE = -1.6
TAIL_HOLE = (-0.6, -0.6, 3.1, 3.0)
VSS_HOLE = (-0.6, MIRROR_Y - 0.5, 3.1, MIRROR_Y + 3.2)
NARROW_HOLE = (8.0, -13.0, 9.0, -4.0)
CUT = (1.0, 1.5)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(CELL)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))

    def region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, x, y))

    def stack(self, x, y):
        """mcon, met1, via1 and met2 over a li1 column at (x, y)."""
        self.square("mcon", x, y, MCON)
        self.square("met1", x, y, PAD)
        self.square("via1", x, y, VIA1)
        self.square("met2", x, y, PAD)

    def route(self, x, y1, y2):
        self.box("met2", x - PAD / 2, min(y1, y2), x + PAD / 2, max(y1, y2))

    def transistor(self, implant, left, bottom, gates, length, sources):
        """Diffusion with gates of equal length, a contacted column at each source or drain."""
        width = 0.5 * (len(gates) + 1) + length * len(gates)
        self.box("diff", left, bottom, left + width, bottom + FINGER_WIDTH)
        self.box(implant, left - IMPLANT_MARGIN, bottom - IMPLANT_MARGIN,
                 left + width + IMPLANT_MARGIN, bottom + FINGER_WIDTH + IMPLANT_MARGIN)
        columns = []
        x = left
        for gate in gates + [None]:
            columns.append(x + 0.25)
            x += 0.5
            if gate is not None:
                self.box("poly", x, bottom - 0.2, x + length, bottom + FINGER_WIDTH + gate)
                x += length
        for column in columns[:sources]:
            for offset in CONTACT_OFFSETS:
                self.square("licon", column, bottom + offset, LICON)
            self.box("li", column - LI_COLUMN / 2, bottom + 0.135, column + LI_COLUMN / 2, bottom + 1.825)
        return columns

    def ring(self, hole, tap_kind, implant, gaps, contacts=True, contact_gap=None, left_contacts=True):
        """Tap, licon1, li1, mcon and met1 rings round the hole (left, bottom, right, top)."""
        left, bottom, right, top = hole
        inner = db.DBox(left, bottom, right, top)
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        band = db.Region(outer.to_itype(DBU)) - db.Region(inner.to_itype(DBU))
        cuts = {name: db.Region(db.DBox(outer.left - 0.1, CUT[0], inner.left + 0.1, CUT[1]).to_itype(DBU))
                for name in gaps}
        empty = db.Region()
        self.region(tap_kind, band - cuts.get("tap", empty))
        self.region(implant, db.Region(outer.enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN).to_itype(DBU))
                    - db.Region(inner.enlarged(-IMPLANT_MARGIN, -IMPLANT_MARGIN).to_itype(DBU)))
        self.region("li", band - cuts.get("li", empty))
        self.region("met1", band - cuts.get("met1", empty))

        # Place the contact rows
        middle = RING_WIDTH / 2
        rows = {"licon": (LICON, LICON_PITCH, ("tap", "li")), "mcon": (MCON, MCON_PITCH, ("li", "met1"))}
        for layer, (size, pitch, needs) in rows.items():
            if layer == "licon" and not contacts:
                continue
            squares = []
            for x in along(outer.left + RING_ENCLOSURE, outer.right - RING_ENCLOSURE, size, pitch):
                squares += [(x, outer.bottom + middle), (x, outer.top - middle)]
            side = (inner.bottom + pitch - size, inner.top - pitch + size)
            if layer == "mcon" or left_contacts:
                squares += [(outer.left + middle, y) for y in along(*side, size, pitch)]
            gap = contact_gap if layer == "licon" else None
            squares += [(outer.right - middle, y) for y in along(*side, size, pitch, gap)]
            for x, y in squares:
                square = db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2).to_itype(DBU)
                if not any(name in cuts and cuts[name].interacting(db.Region(square)).count() for name in needs):
                    self.cell.shapes(self.index[layer]).insert(square)
        return outer


def along(start, end, size, pitch, gap=None):
    """Centres of squares from start to end at the pitch, with an optional (from, length) gap."""
    centres = []
    edge = start
    gap_used = gap is None
    while edge + size <= end + 1e-9:
        centres.append(edge + size / 2)
        following = edge + pitch
        if not gap_used and following + size > gap[0]:
            following = edge + size + gap[1]
            gap_used = True
        edge = following
    return centres


def draw(path, tap_gap=False, li_gap=False, met1_gap=False, ring_contacts=True, ring_net="vdd",
         contact_gap=None, vss_left_contacts=True, tail_outside=False, tail_ring=None, vinp_label=True,
         short_supplies=False, narrow_ring_gap=None):
    """Write the test layout to path and return the outer boxes of its rings in um.

    contact_gap is (from y, length) of a stretch without licon1 on the right side of the vdd
    ring, tail_ring the net of an extra n-tap ring round the pair alone ("tail" or "vdd"), and
    narrow_ring_gap the same stretch on an extra empty p-tap ring 1 um wide inside.
    """
    drawing = Drawing()
    pair_x, source_x, mirror_x = 0.25, 1.25, 2.25

    # Draw the pair and the tail source
    drawing.transistor("psdm", 0.0, PAIR_Y, [0.6, 0.6], 0.5, 3)
    if vinp_label:
        drawing.label("poly_label", "vinp", 0.75, PAIR_Y + 2.45)
    drawing.label("poly_label", "vinn", 1.75, PAIR_Y + 2.45)
    drawing.transistor("psdm", -0.5, TAIL_Y, [0.2], 1.0, 2)
    for x in (pair_x, source_x, mirror_x):
        drawing.stack(x, PAIR_Y + 1.0)
    drawing.stack(source_x, TAIL_Y + 1.0)
    drawing.route(source_x, PAIR_Y + 1.0, TAIL_Y + 1.0)

    # Draw the mirror with its gates tied to the mir drain
    drawing.transistor("nsdm", 0.0, MIRROR_Y, [0.6, 0.6], 0.5, 3)
    drawing.box("poly", 0.5, MIRROR_Y + 2.3, 2.42, MIRROR_Y + 2.6)
    drawing.box("poly", 2.08, MIRROR_Y + 2.3, 2.42, MIRROR_Y + 2.92)
    drawing.square("licon", mirror_x, MIRROR_Y + 2.67, LICON)
    drawing.square("npc", mirror_x, MIRROR_Y + 2.67, LICON + 0.2)
    drawing.box("li", mirror_x - LI_COLUMN / 2, MIRROR_Y + 1.0, mirror_x + LI_COLUMN / 2, MIRROR_Y + 2.835)
    for x in (pair_x, mirror_x):
        drawing.stack(x, MIRROR_Y + 1.0)
        drawing.route(x, PAIR_Y + 1.0, MIRROR_Y + 1.0)

    # Draw the vdd ring and its wells
    gaps = [name for name, wanted in (("tap", tap_gap), ("li", li_gap), ("met1", met1_gap)) if wanted]
    hole = list(VDD_HOLE)
    if tail_outside:
        hole[1] = VDD_HOLE_BOTTOM_OUTSIDE
    rings = {"vdd": drawing.ring(hole, "tap", "nsdm", gaps, ring_contacts, contact_gap)}
    well = db.DBox(*VDD_HOLE).enlarged(RING_WIDTH + WELL_MARGIN, RING_WIDTH + WELL_MARGIN)
    if tail_ring:
        rings["tail"] = drawing.ring(TAIL_HOLE, "tap", "nsdm", [])
        pair_well = rings["tail"].enlarged(WELL_MARGIN, WELL_MARGIN)
        drawing.box("nwell", pair_well.left, pair_well.bottom, pair_well.right, pair_well.top)
        keep_out = pair_well.enlarged(WELL_SPACE, WELL_SPACE)
        drawing.region("nwell", db.Region(well.to_itype(DBU)) - db.Region(keep_out.to_itype(DBU)))
        if tail_ring == "tail":
            drawing.box("met1", source_x - 0.16, PAIR_Y + 1.0, source_x + 0.16, TAIL_HOLE[3] + 0.2)
        else:
            drawing.box("met1", -0.5, TAIL_HOLE[3] + 0.2, -0.2, VDD_HOLE[3] + 0.2)
    else:
        drawing.box("nwell", well.left, well.bottom, well.right, well.top)
    drawing.box("li", -0.375, TAIL_Y + 1.0, -0.125, hole[1] - RING_WIDTH / 2)

    # Draw the vss ring and tie the mirror source to it
    rings["vss"] = drawing.ring(VSS_HOLE, "tap", "psdm", [], left_contacts=vss_left_contacts)
    drawing.box("li", source_x - LI_COLUMN / 2, VSS_HOLE[1] - RING_WIDTH / 2, source_x + LI_COLUMN / 2, MIRROR_Y + 1.0)

    if narrow_ring_gap:
        rings["narrow"] = drawing.ring(NARROW_HOLE, "tap", "psdm", [], contact_gap=narrow_ring_gap)

    # Draw the supply rails with their labels
    vdd_rail = rings["vdd"].top + 1.0
    vss_rail = rings["vss"].bottom - 1.0
    drawing.box("met1", rings["vdd"].left, vdd_rail, rings["vdd"].right, vdd_rail + 0.5)
    drawing.box("met1", rings["vdd"].left, vss_rail - 0.5, rings["vdd"].right, vss_rail)
    drawing.label("met1_label", "vdd", source_x, vdd_rail + 0.25)
    drawing.label("met1_label", "vss", source_x, vss_rail - 0.25)
    drawing.box("met1", 1.0, rings["vss"].bottom + 0.2, 1.5, vss_rail)
    if ring_net == "vdd":
        drawing.box("met1", 1.0, rings["vdd"].top - 0.2, 1.5, vdd_rail)
    else:
        drawing.box("met1", 2.8, rings["vss"].top - 0.2, 3.2, rings["vdd"].bottom + 0.2)

    if short_supplies:
        left = rings["vdd"].left
        drawing.box("met1", left - 1.0, vss_rail - 0.5, left - 0.5, vdd_rail + 0.5)
        drawing.box("met1", left - 1.0, vdd_rail, left, vdd_rail + 0.5)
        drawing.box("met1", left - 1.0, vss_rail - 0.5, left, vss_rail)

    drawing.layout.write(str(path))
    return rings


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a guard ring test layout")
    parser.add_argument("path")
    parser.add_argument("--tap-gap", action="store_true")
    parser.add_argument("--ring-net", default="vdd", choices=["vdd", "vss"])
    parser.add_argument("--tail-ring", choices=["tail", "vdd"])
    options = parser.parse_args(argv)
    rings = draw(options.path, tap_gap=options.tap_gap, ring_net=options.ring_net, tail_ring=options.tail_ring)
    for name, box in rings.items():
        print(f"{name} ring {box}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
