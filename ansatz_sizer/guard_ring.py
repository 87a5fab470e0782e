"""First-stage guard ring check"""

import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

from . import BUILD
from .requirement import REQUIREMENT, RequirementError, read_cell

MAX_CONTACT_GAP_UM = 5.0
GROWTH_STEP_UM = 0.05
PAIR_LABELS = ("vinp", "vinn")
SUPPLIES = {"pfet": ("n-tap", "vdd"), "nfet": ("p-tap", "vss")}
NEEDED_LABELS = PAIR_LABELS + tuple(supply for _, supply in SUPPLIES.values())
ROLES = ("pair", "tail side", "load")

# GDS layer and datatype of each drawn layer, from the input and polygons lines of
# $PDK_ROOT/sky130A/libs.tech/klayout/lvs/sky130.lvs (the same pairs as tech/sky130A.lyp)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
}

# Text layers of each conductor, label purpose 5 as in the labels lines of sky130.lvs and pin
# purpose 16, on which some writers put the port text
LABEL_LAYERS = {
    "poly": ((66, 5), (66, 16)), "li": ((67, 5), (67, 16)), "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)), "met3": ((70, 5), (70, 16)), "met4": ((71, 5), (71, 16)),
}


class GuardRingError(Exception):
    pass


@dataclasses.dataclass
class Ring:
    number: int
    kind: str
    polygon: db.Polygon
    holes: list
    net: int | None = None
    problems: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass(eq=False)
class Device:
    kind: str
    gate: int | None
    nets: frozenset
    boxes: list
    role: str = ""


class Extraction:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n.threads = 1
        self.layers = {name: self.l2n.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}
        self._derive()
        self._extract()
        self.circuit = next(self.l2n.netlist().each_circuit_top_down())
        self.labels = self._labels()

    def _derive(self):
        layer = self.layers
        gate = (layer["poly"] & layer["diff"]) - layer["tap"]
        source_drain = layer["diff"] - layer["poly"] - layer["tap"]
        derived = {
            "pgate": gate & layer["psdm"] & layer["nwell"],
            "ngate": (gate & layer["nsdm"]) - layer["nwell"],
            "psd": source_drain & layer["psdm"] & layer["nwell"],
            "nsd": (source_drain & layer["nsdm"]) - layer["nwell"],
            "n-tap": layer["tap"] & layer["nsdm"] & layer["nwell"],
            "p-tap": (layer["tap"] & layer["psdm"]) - layer["nwell"],
            "met3_conductor": layer["met3"] - layer["capm"],
        }
        for name, region in derived.items():
            self.l2n.register(region, name)
        layer.update(derived)
        layer["bulk"] = self.l2n.make_layer("bulk")

    def _extract(self):
        layer = self.layers
        self.l2n.extract_devices(db.DeviceExtractorMOS4Transistor("pfet"),
                                 {"SD": layer["psd"], "G": layer["pgate"], "P": layer["poly"], "W": layer["nwell"]})
        self.l2n.extract_devices(db.DeviceExtractorMOS4Transistor("nfet"),
                                 {"SD": layer["nsd"], "G": layer["ngate"], "P": layer["poly"], "W": layer["bulk"]})

        # Connect conductors only
        # Wells and substrate stay out of the connectivity, so a ring reaches its supply
        # through contacts and metal and never through the well resistance.
        stack = ["li", "mcon", "met1", "via1", "met2", "via2", "met3_conductor", "via3", "met4"]
        for name in ["nwell", "bulk", "n-tap", "p-tap", "psd", "nsd", "poly", "licon", "capm"] + stack:
            self.l2n.connect(layer[name])
        for name in ["n-tap", "p-tap", "psd", "nsd", "poly", "li"]:
            self.l2n.connect(layer[name], layer["licon"])
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(layer[lower], layer[upper])
        self.l2n.connect(layer["capm"], layer["via3"])
        self.l2n.extract_netlist()

    def _labels(self):
        """{label text: set of net cluster ids} for every text that lands on its conductor."""
        conductors = {"met3": "met3_conductor"}
        labels = {}
        for conductor, pairs in LABEL_LAYERS.items():
            region = self.layers[conductors.get(conductor, conductor)]
            for pair in pairs:
                index = self.layout.find_layer(*pair)
                if index is None:
                    continue
                shapes = self.cell.begin_shapes_rec(index)
                while not shapes.at_end():
                    shape = shapes.shape()
                    if shape.is_text():
                        text = shape.text.transformed(shapes.trans())
                        net = self.l2n.probe_net(region, db.Point(text.x, text.y))
                        if net is not None:
                            labels.setdefault(text.string, set()).add(net.cluster_id)
                    shapes.next()
        return labels

    def net_at(self, layer_name, polygon):
        net = self.l2n.probe_net(self.layers[layer_name], inner_point(polygon))
        return None if net is None else net.cluster_id

    def devices(self):
        """Fingers grouped by kind, gate net and source and drain nets."""
        internal = self.l2n.internal_layout()
        groups = {}
        for device in self.circuit.each_device():
            device_class = device.device_class()
            nets = []
            for terminal in ("S", "G", "D"):
                net = device.net_for_terminal(device_class.terminal_id(terminal))
                nets.append(None if net is None else net.cluster_id)
            box = internal.cell(device.device_abstract.cell_index()).dbbox().transformed(device.trans)
            key = (device_class.name, nets[1], frozenset((nets[0], nets[2])))
            group = groups.setdefault(key, Device(key[0], key[1], key[2], []))
            group.boxes.append(box.to_itype(self.layout.dbu))
        return sorted(groups.values(), key=lambda group: (group.kind, bounds(group.boxes).bottom,
                                                          bounds(group.boxes).left))


def inner_point(polygon):
    """A point inside the polygon, the vertex mean of its first trapezoid."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


def bounds(boxes):
    total = db.Box()
    for box in boxes:
        total += box
    return total


def hole_polygons(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def enclosed(region, inner):
    """True when the holes of the merged region's polygons cover the inner polygon."""
    holes = db.Region()
    for polygon in region.merged().each():
        for hole in hole_polygons(polygon):
            holes.insert(hole)
    return (db.Region(inner) - holes).is_empty()


def side_bands(outer, hole):
    return {
        "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        "top": db.Box(hole.left, hole.top, hole.right, outer.top),
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
    }


def check_ring(extraction, ring):
    layer = extraction.layers
    dbu = extraction.layout.dbu
    tap = db.Region(ring.polygon)

    # Contacts on every side
    contacts = layer["licon"].interacting(tap) & tap
    if contacts.is_empty():
        ring.problems.append("no licon1 contacts")
    else:
        for hole in ring.holes:
            for side, band in side_bands(ring.polygon.bbox(), hole.bbox()).items():
                if (contacts & db.Region(band)).is_empty():
                    ring.problems.append(f"no contacts on its {side} side")

        # Grow the contacts inside the tap only
        # The growth is clipped to the tap at every step, so a contact never covers tap
        # across the hole and the reach is measured along the ring.
        step = round(GROWTH_STEP_UM / dbu)
        reach = contacts
        for _ in range(round(MAX_CONTACT_GAP_UM / 2 / GROWTH_STEP_UM)):
            reach = reach.sized(step) & tap
        uncovered = tap - reach
        if not uncovered.is_empty():
            where = uncovered.bbox().to_dtype(dbu).center()
            ring.problems.append(f"more than {MAX_CONTACT_GAP_UM:g} um without a contact near "
                                 f"({where.x:.3f}, {where.y:.3f})")

    # Closed li1 and met1 loops on the tap's own net
    # Wiring of other nets may cross the ring, so only the pieces joined to the tap count.
    ring.net = extraction.net_at(ring.kind, ring.polygon)
    for name, label in (("li", "li1"), ("met1", "met1")):
        over = (layer[name].interacting(tap) & tap).merged()
        joined = db.Region([piece for piece in over.each() if extraction.net_at(name, piece) == ring.net])
        if joined.is_empty():
            if over.is_empty():
                ring.problems.append(f"no {label} over it")
            else:
                ring.problems.append(f"its tap is not joined to the {label} over it")
        elif not all(enclosed(joined, hole) for hole in ring.holes):
            ring.problems.append(f"{label} does not close over it")


def find_rings(extraction):
    rings = []
    for kind in ("n-tap", "p-tap"):
        for polygon in extraction.layers[kind].merged().each():
            if polygon.holes():
                rings.append(Ring(0, kind, polygon, hole_polygons(polygon)))
    rings.sort(key=lambda ring: (-ring.polygon.bbox().top, ring.polygon.bbox().left))
    for number, ring in enumerate(rings, 1):
        ring.number = number
        check_ring(extraction, ring)
    return rings


def holds(ring, box):
    return any(hole.bbox().contains(box.p1) and hole.bbox().contains(box.p2)
               and (db.Region(box) - db.Region(hole)).is_empty() for hole in ring.holes)


def first_stage(extraction, devices):
    """The pair, the devices of its kind on the tail and the other kind on its drains."""
    pair = [device for device in devices
            if any(device.gate in extraction.labels[name] for name in PAIR_LABELS)]
    for name in PAIR_LABELS:
        if not any(device.gate in extraction.labels[name] for device in pair):
            raise GuardRingError(f"no input pair: no transistor gate is on {name}")
    kinds = {device.kind for device in pair}
    if len(kinds) != 1:
        raise GuardRingError("no input pair: the devices on vinp and vinn are not of one kind")
    kind = kinds.pop()
    shared = frozenset.intersection(*(device.nets for device in pair))
    if len(shared) != 1:
        raise GuardRingError(f"no input pair: the pair shares {len(shared)} source nets, not one")
    tail = next(iter(shared))
    drains = frozenset().union(*(device.nets for device in pair)) - shared
    if not drains:
        raise GuardRingError("no input pair: its drains are on the tail")

    stage = []
    for device in devices:
        if device in pair:
            device.role = "pair"
        elif device.kind == kind and tail in device.nets:
            device.role = "tail side"
        elif device.kind != kind and device.nets & drains:
            device.role = "load"
        else:
            continue
        stage.append(device)
    stage.sort(key=lambda device: ROLES.index(device.role))
    names = {tail: "tail"}
    for device in pair:
        for net in device.nets - shared:
            label = next(name for name in PAIR_LABELS if device.gate in extraction.labels[name])
            names.setdefault(net, f"{label} drain")
    return stage, names


def verdict(device, rings, supply_nets, net_name):
    """(passed, text) for one first-stage device."""
    ring_kind, supply = SUPPLIES[device.kind]
    mine = [ring for ring in rings if ring.kind == ring_kind]
    around = [ring for ring in mine if all(holds(ring, box) for box in device.boxes)]
    for ring in around:
        if not ring.problems and ring.net in supply_nets[supply]:
            return True, f"in ring {ring.number} ({ring_kind} on {supply})"
    reasons = []
    for ring in around:
        faults = list(ring.problems)
        if ring.net not in supply_nets[supply]:
            faults.insert(0, f"is on {'no net' if ring.net is None else net_name(ring.net)}, not {supply}")
        reasons.append(f"ring {ring.number}: {', '.join(faults)}")
    if reasons:
        return False, f"no good {ring_kind} ring on {supply} round it ({'; '.join(reasons)})"
    for ring in mine:
        inside = sum(holds(ring, box) for box in device.boxes)
        if inside:
            return False, (f"no closed {ring_kind} ring round it (ring {ring.number} holds "
                           f"{inside} of its {len(device.boxes)} fingers)")
    return False, f"no closed {ring_kind} ring round it"


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise GuardRingError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"{path} cannot be read: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise GuardRingError(f"{path} has no cell {cell_name}")
    return layout, cell


def box_text(box, dbu):
    return f"{box.to_dtype(dbu)} um"


def check(path, cell_name):
    """Print the report and return the number of problems."""
    layout, cell = load(path, cell_name)
    extraction = Extraction(layout, cell)
    for name in NEEDED_LABELS:
        if name not in extraction.labels:
            raise GuardRingError(f"no label {name} on a conductor of {cell_name}")
    stage, role_names = first_stage(extraction, extraction.devices())

    def net_name(net):
        labels = sorted(name for name, nets in extraction.labels.items() if net in nets)
        if labels:
            return "/".join(labels)
        return role_names.get(net) or extraction.circuit.net_by_cluster_id(net).expanded_name()

    # Rings
    rings = find_rings(extraction)
    for ring in rings:
        net = "none" if ring.net is None else net_name(ring.net)
        state = ", ".join(ring.problems) or "ok"
        print(f"ring {ring.number}: {ring.kind}, net {net}, box {box_text(ring.polygon.bbox(), layout.dbu)}: {state}")

    # First-stage devices
    problems = 0
    supply_nets = {supply: extraction.labels[supply] for _, supply in SUPPLIES.values()}
    if supply_nets["vdd"] & supply_nets["vss"]:
        print("supplies: vdd and vss are one net")
        problems += 1
    for number, device in enumerate(stage, 1):
        passed, text = verdict(device, rings, supply_nets, net_name)
        problems += not passed
        fingers = len(device.boxes)
        print(f"device {number}: {device.kind} {device.role}, gate on {net_name(device.gate)}, "
              f"{fingers} finger{'s' * (fingers != 1)}, box {box_text(bounds(device.boxes), layout.dbu)}: {text}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer check-guard-ring")
    parser.add_argument("--requirement", default=REQUIREMENT, help="requirement whose [block] cell is checked")
    parser.add_argument("--gds", default=None, help="layout to check (default: build/CELL/CELL.gds)")
    parser.add_argument("--cell", default=None, help="top cell (default: the requirement's)")
    options = parser.parse_args(argv)
    try:
        cell = options.cell or read_cell(options.requirement)
        problems = check(options.gds or BUILD / cell / f"{cell}.gds", cell)
    except (GuardRingError, RequirementError) as error:
        print(f"error: {error}", file=sys.stderr)
        print("guard rings: FAIL (the check could not run)")
        return 2
    if problems:
        print(f"guard rings: FAIL ({problems} problem{'s' * (problems != 1)})")
        return 1
    print("guard rings: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
