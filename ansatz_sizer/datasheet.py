"""OTA datasheet"""

import argparse
import csv
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT
from .behavioural import ModelError
from .behavioural import read_bias as read_bench_bias
from .requirement import REQUIREMENT, RequirementError
from .sizing import SizingError
from .sizing import load as load_sizing
from .spice import SpiceError, kit_library, run_many, spice_number
from .symbol import PINS
from .topology import PORTS, ROLES
from .views import cell_views, shown

PENDING = ROOT / "signoff" / "pending"
# Keys of signoff/pending that concern every block's hand-over views and modulator study, beside the
# block's own
SHARED_PENDING = ("ip:", "model:")
# Shared sources of every block, beside its own design folder, testbenches and sign-off files
SHARED_SOURCES = ("ansatz_sizer/topology.py", "ansatz_sizer/netlist.py", "ansatz_sizer/layout")

# Significant digits of sign-off's spec/table.md
DIGITS = 5

# Plotted unity-gain frequency against the table's typical value
UGF_TOLERANCE = 0.02
# The histogram's samples against the table's 3-sigma ends at the same corner
OFFSET_TOLERANCE_MV = 0.01
# Plotted slew rates and noise against the table at the same corner
FIGURE_TOLERANCE = 0.01

OFFSET_ROW = "input_offset"
PM_ROW = "phase_margin"
SLEW_ROWS = ("slew_rise", "slew_fall")
SAMPLES_WORD = re.compile(r"^(?P<corner>[^,]+), (?P<statistic>[a-z0-9/]+) of (?P<count>\d+) samples$")

PIN_USES = {
    "vinp": "non-inverting input",
    "vinn": "inverting input",
    "vout": "output",
    "vcm": "input common-mode reference, drives the integrator's reference side",
    "ibias": "bias input, draw the bias current out of it (the drain of the M8 diode)",
    "vdd": "supply",
    "vss": "ground",
}
SIDES = {"vinp": "west", "vinn": "west", "ibias": "west", "vout": "east", "vcm": "east", "vdd": "north",
         "vss": "south"}


class DatasheetError(Exception):
    pass


def views_of(views):
    """The given views, or the default requirement's, with a requirement error as a datasheet error."""
    if views is not None:
        return views
    return requirement_views(REQUIREMENT)


def requirement_views(requirement):
    try:
        return cell_views(requirement)
    except RequirementError as error:
        raise DatasheetError(str(error)) from error


def read_bias(path):
    try:
        return read_bench_bias(path)
    except ModelError as error:
        raise DatasheetError(str(error)) from error


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = ""
    cap: str = ""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    project: bool = False
    corners: tuple = ()
    samples: int = 0
    cell: str = ""
    statistic: str = "3sigma"

    @property
    def ends(self):
        """Values sign-off gives of a sampled row at each corner: both ends for 3sigma, else one."""
        return 2 if self.statistic == "3sigma" else 1

    @property
    def limit(self):
        words = [f"at {word} {bar:g}" for word, bar in (("least", self.minimum), ("most", self.maximum))
                 if bar is not None]
        return ", ".join(words) or "no limit"

    @property
    def signoff_limit(self):
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.minimum), ("most", self.maximum))
                 if bar is not None]
        return ", ".join(words) or "no limit"

    def margin(self, value):
        """How far a value is inside the limits, negative outside, as sign-off judges a row."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins, default=0.0)

    @property
    def on_cell(self):
        return bool(self.cell) and self.figure.startswith(f"{self.cell}.")

    @property
    def cell_word(self):
        return f"the bounding box of {self.cell}"


@dataclass(frozen=True)
class Value:
    value: float
    corner: str
    where: str
    netlist: str


@dataclass
class Judged:
    row: Row
    values: list
    worst: Value = None
    typical: Value = None
    met: bool = False
    schematic: tuple = None
    predicted: tuple = None
    notes: list = field(default_factory=list)


def figure(value):
    """A figure at the precision of sign-off's table."""
    return f"{value:.{DIGITS}g}"


def printed(value):
    """The number that the printed figure stands for."""
    return float(figure(value))


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {what} {path}: {error}") from error


def read_toml(path, what):
    try:
        return tomllib.loads(read_text(path, what))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} ({what}) is not TOML: {error}") from error


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where} is {value!r}, not a number")
    return float(value)


# Specification

def read_corners(views=None):
    views = views_of(views)
    corners = {}
    for path in (views.limits, views.config):
        for index, entry in enumerate(read_toml(path, "sign-off configuration").get("corner", []), 1):
            where = f"{path}: corner {index}"
            name = entry.get("name")
            if not isinstance(name, str) or entry.get("process") not in ("tt", "ss", "ff", "sf", "fs"):
                raise DatasheetError(f"{where} has no name or no known process")
            if name in corners:
                raise DatasheetError(f"{where}: corner {name} is defined twice")
            passive = (entry.get("res", ""), entry.get("cap", ""))
            if passive not in (("", ""), ("low", "low"), ("high", "high")):
                raise DatasheetError(f"{where}: res and cap are {passive}, not both low or both high")
            corners[name] = Corner(name, entry["process"], number(entry.get("vdd"), f"{where} vdd"),
                                   number(entry.get("temp"), f"{where} temp"), *passive)
    if "typical" not in corners:
        raise DatasheetError(f"{views.limits} has no corner named typical")
    return corners


def read_rows(views=None):
    views = views_of(views)
    rows = {}
    for path, project in ((views.limits, False), (views.config, True)):
        for index, entry in enumerate(read_toml(path, "sign-off configuration").get("spec", []), 1):
            where = f"{path}: spec {index}"
            name, source = entry.get("name"), entry.get("figure")
            if not isinstance(name, str) or not isinstance(source, str) or "." not in source:
                raise DatasheetError(f"{where} has no name or figure")
            if name in rows:
                raise DatasheetError(f"{where}: row {name} is defined twice")
            bars = {key: number(entry[key], f"{where} {key}") for key in ("min", "max") if key in entry}
            rows[name] = Row(name, source, str(entry.get("unit", "")), str(entry.get("about", name)),
                             bars.get("min"), bars.get("max"), bool(entry.get("stretch", False)), project,
                             tuple(entry.get("corners", ())), int(entry.get("samples", 0)), views.cell,
                             str(entry.get("statistic", "3sigma")))
    if not rows:
        raise DatasheetError(f"{views.limits} has no [[spec]] rows")
    return rows


# Sign-off run

@dataclass(frozen=True)
class Run:
    report: Path
    version: str
    verdict: str
    figures: dict
    netlist: Path
    inputs: dict


def read_report(path=None, views=None):
    views = views_of(views)
    cell = views.cell
    path = Path(path or views.report)
    try:
        report = json.loads(Path(path).read_bytes())
    except OSError as error:
        raise DatasheetError(f"cannot read the sign-off report {path}: {error}; run 'signoff run "
                             f"{shown(views.config)}' first") from error
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from error
    if not isinstance(report, dict) or report.get("name") != cell:
        raise DatasheetError(f"{path} is not a sign-off report of {cell}")
    for key, kind in (("version", str), ("verdict", str), ("figures", dict), ("checks", dict), ("inputs", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path} has no {key}")

    # Extracted netlist, as the pex check names it
    prefix = f"build/signoff/{cell}/"
    items = (report["checks"].get("pex") or {}).get("items")
    texts = [str(item.get("text", "")) for item in items or () if isinstance(item, dict)]
    named = [found[1] for found in (re.search(r"\bin (\S+\.spice)\b", text) for text in texts) if found]
    if len(named) != 1 or not named[0].startswith(prefix):
        raise DatasheetError(f"{path}: the pex check names no single netlist under {prefix}")
    return Run(path, report["version"], report["verdict"], report["figures"],
               path.parent / named[0][len(prefix):], report["inputs"])


def check_inputs(run, root=ROOT, views=None):
    """Refuse a run whose inputs differ from the files of this checkout."""
    changed = []
    for name, digest in sorted(run.inputs.items()):
        path = root / name
        if not path.is_file():
            raise DatasheetError(f"{run.report} lists the input {name}, which does not exist here")
        if hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise DatasheetError(f"{', '.join(changed)} changed since the sign-off run of {run.report}; run "
                             f"'signoff run {shown(views_of(views).config)}' again")


def read_values(path, rows, corners):
    """Sign-off's values table, row by row, refused whole if any line is wrong."""
    path = Path(path)
    try:
        with open(path, newline="") as table:
            lines = list(csv.DictReader(table))
    except FileNotFoundError as error:
        raise DatasheetError(f"the sign-off values table {path} does not exist") from error
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read the sign-off values table {path}: {error}") from error
    columns = ["row", "where", "value", "unit", "netlist"]
    if not lines or list(lines[0]) != columns:
        raise DatasheetError(f"{path} does not have the columns {', '.join(columns)}")

    values = {name: [] for name in rows}
    for number_, entry in enumerate(lines, 2):
        where = f"{path}, line {number_}"
        if None in entry or any(entry[column] is None for column in columns):
            raise DatasheetError(f"{where} does not have five fields")
        name = entry["row"]
        if name not in rows:
            raise DatasheetError(f"{where}: unknown row {name!r}")
        row = rows[name]
        if entry["unit"] != row.unit:
            raise DatasheetError(f"{where}: {name} is in {entry['unit']!r}, not {row.unit!r}")
        if entry["netlist"] not in ("layout", "schematic"):
            raise DatasheetError(f"{where}: netlist {entry['netlist']!r} is neither layout nor schematic")

        # A sampled row names its statistic, and the area its cell
        text = entry["where"]
        if row.samples:
            found = SAMPLES_WORD.match(text)
            if not found or int(found["count"]) != row.samples or found["statistic"] != row.statistic:
                raise DatasheetError(f"{where}: {name} at {text!r}, not "
                                     f"'<corner>, {row.statistic} of {row.samples} samples'")
            corner = found["corner"]
        else:
            corner = text
        if row.on_cell:
            if corner != row.cell_word:
                raise DatasheetError(f"{where}: {name} is given for {corner!r}, not {row.cell_word!r}")
            corner = row.cell
        elif corner not in corners:
            raise DatasheetError(f"{where}: {name} at unknown corner {corner!r}")
        try:
            value = float(entry["value"])
        except ValueError as error:
            raise DatasheetError(f"{where}: {name} at {corner} is {entry['value']!r}, not a number") from error
        if not math.isfinite(value):
            raise DatasheetError(f"{where}: {name} at {corner} is {entry['value']}")
        values[name].append(Value(value, corner, text, entry["netlist"]))

    # Every row at every corner it is judged at
    for name, row in rows.items():
        expected = [row.cell] if row.on_cell else list(row.corners or corners)
        count = row.ends if row.samples else 1
        for corner in expected:
            found = sum(value.corner == corner for value in values[name])
            if found != count:
                raise DatasheetError(f"{path} holds {found} values of {name} at {corner}, not {count}")
        extra = sorted({value.corner for value in values[name]} - set(expected))
        if extra:
            raise DatasheetError(f"{path} holds {name} at {', '.join(extra)}, where the row is not judged")
    return values


def worst(row, values):
    """The value with the least margin, the first of equals."""
    if not values:
        raise DatasheetError(f"no values of {row.name} to pick the worst from")
    return min(values, key=lambda value: row.margin(value.value))


def judge(rows, values):
    judged = {}
    for name, row in rows.items():
        found = values[name]
        least = worst(row, found)
        typical = [value for value in found if value.corner in ("typical", row.cell)]
        judged[name] = Judged(row, found, least, worst(row, typical), row.margin(least.value) >= 0)
    return judged


def check_figures(judged, run):
    """Refuse a values table whose worst figures are not those of the report."""
    for name, entry in judged.items():
        expected = run.figures.get(f"spec.{name}")
        if expected is None:
            raise DatasheetError(f"{run.report} holds no figure spec.{name}")
        if not math.isclose(entry.worst.value, number(expected, f"spec.{name}"), rel_tol=1e-9, abs_tol=1e-12):
            raise DatasheetError(f"the worst {name} is {entry.worst.value} in the values table and {expected} in "
                                 f"{run.report}; the two files are not from one run")


def table_cells(line):
    cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
    return cells


def read_table(path, rows):
    """Sign-off's table: each row's printed worst, corner and status."""
    text = read_text(path, "the sign-off table")
    lines = text.splitlines()
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if not lines or lines[0] != header:
        raise DatasheetError(f"{path} does not begin with the header {header}")
    by_about = {row.about: row for row in rows.values()}
    found = {}
    for number_, line in enumerate(lines[2:], 3):
        cells = table_cells(line)
        if len(cells) != 8:
            raise DatasheetError(f"{path}, line {number_} does not have eight cells")
        row = by_about.get(cells[0])
        if row is None:
            raise DatasheetError(f"{path}, line {number_}: no row is about {cells[0]!r}")
        found[row.name] = {"limit": cells[1], "worst": cells[2], "unit": cells[3], "where": cells[4],
                           "status": cells[7]}
    missing = [name for name in rows if name not in found]
    if missing:
        raise DatasheetError(f"{path} has no line for {', '.join(missing)}")
    return found


def check_table(judged, table, path):
    """Refuse a table whose worst figure, corner or status differs from the values'."""
    for name, entry in judged.items():
        line = table[name]
        status = ("met" if entry.met else "missed") + " (stretch)" * entry.row.stretch
        for key, ours in (("limit", entry.row.signoff_limit), ("worst", figure(entry.worst.value)),
                          ("where", entry.worst.where), ("status", status)):
            if line[key] != ours:
                raise DatasheetError(f"{path}: {name} has {key} {line[key]!r}, the values table gives {ours!r}")


# Project reports

def read_report_table(path, header, columns, what):
    """The first table under the header line, keyed by its first cell."""
    lines = read_text(path, what).splitlines()
    if header not in lines:
        raise DatasheetError(f"{path} ({what}) has no table '{header}'")
    found = {}
    for line in lines[lines.index(header) + 2:]:
        if not line.startswith("|"):
            break
        cells = table_cells(line)
        found[cells[0]] = cells
    if not found:
        raise DatasheetError(f"{path} ({what}): the table '{header}' is empty")
    picked = {}
    for name, cells in found.items():
        if len(cells) < max(columns) + 1:
            continue
        try:
            float(cells[columns[0]])
        except ValueError as error:
            raise DatasheetError(f"{path} ({what}): {name} reads {cells[columns[0]]!r}, not a number") from error
        picked[name] = (cells[columns[0]], cells[columns[1]])
    return picked


def read_prediction(path):
    return read_report_table(path, "| Row | Limit | Modulator least | Sizing goal | Predicted worst | Corner |",
                             (4, 5), "prediction report")


def read_verification(path):
    return read_report_table(path, "| Row | Limit | Worst measured | Corner | Met |", (2, 3), "verification report")


def read_pending(path=PENDING, views=None):
    cell = views_of(views).cell
    prefixes = (f"{cell}:", f"next:{cell}:", *SHARED_PENDING)
    items = []
    for number_, line in enumerate(read_text(path, "the pending list").splitlines(), 1):
        if not line.strip():
            continue
        found = re.match(r"^(\S+)\s+(\S.*)$", line)
        if not found:
            raise DatasheetError(f"{path}, line {number_} has a key and no reason")
        if found[1].startswith(prefixes):
            items.append((found[1], found[2].strip()))
    return items


def read_least(path):
    table = read_toml(path, "modulator study").get("sky130")
    if not isinstance(table, dict):
        raise DatasheetError(f"{path} has no [sky130] table")
    return {key: number(table.get(key), f"{path}: sky130.{key}") for key in ("gain_db", "slew_vus", "gbw_mhz")}


def read_lef(path):
    text = read_text(path, "LEF")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", text, re.M)
    if not size or not origin:
        raise DatasheetError(f"{path} has no SIZE or ORIGIN")
    pins = {}
    for found in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        direction = re.search(r"DIRECTION\s+(\S+)\s*;", found[2])
        layer = re.search(r"LAYER\s+(\S+)\s*;", found[2])
        rect = re.search(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", found[2])
        if not (direction and layer and rect):
            raise DatasheetError(f"{path}: pin {found[1]} has no direction, layer or rectangle")
        pins[found[1]] = (direction[1], layer[1], tuple(float(part) for part in rect.groups()))
    missing = [port for port in PORTS if port not in pins]
    if missing:
        raise DatasheetError(f"{path} has no pin {', '.join(missing)}")
    return {"width": float(size[1]), "height": float(size[2]),
            "origin": (float(origin[1]), float(origin[2])), "pins": pins}


def sources(views=None):
    """The block's sources: its design folder but the datasheet, its testbench folder but the folders of
    other blocks' testbenches inside it, its two sign-off files and the shared sources."""
    views = views_of(views)
    cell, benches = views.cell, views.benches
    others = [f":(exclude){shown(path)}" for path in sorted(benches.iterdir()) if path.is_dir()]
    return (f"designs/{cell}", f":(exclude)designs/{cell}/datasheet.md", shown(benches), *others,
            f"signoff/{cell}.toml", f"signoff/{cell}.limits.toml", *SHARED_SOURCES)


def source_commit(root=ROOT, views=None):
    """The last commit that changed the block's sources, and whether any of them differ from it."""
    paths = sources(views)
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *paths], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=root, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot name the commit of the block's sources in {root}: {error}") from error
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise DatasheetError(f"git names no commit of the block's sources in {root}")
    return commit, bool(changed)


def figures_digest(values):
    """A name for the run's figures at the table's precision, the same on any machine that prints them alike."""
    text = "\n".join(f"{name},{value.where},{figure(value.value)}" for name, found in values.items() for value in found)
    return hashlib.sha256(text.encode()).hexdigest()[:8]


@dataclass
class Sheet:
    views: object
    run: Run
    corners: dict
    rows: dict
    judged: dict
    sizing: object
    least: dict
    lef: dict
    pending: list
    commit: str
    dirty: bool
    digest: str

    @property
    def run_name(self):
        return f"figures {self.digest}"


def read_inputs(report=None, root=ROOT, views=None):
    """Every input of the datasheet, read and cross-checked before anything runs or is written."""
    views = views_of(views)
    run = read_report(report, views)
    check_inputs(run, root, views)
    corners = read_corners(views)
    rows = read_rows(views)
    values = read_values(run.report.parent / "spec" / "values.csv", rows, corners)
    judged = judge(rows, values)
    check_figures(judged, run)
    table_path = run.report.parent / "spec" / "table.md"
    check_table(judged, read_table(table_path, rows), table_path)

    # Schematic and predicted worst figures beside the extracted ones
    predicted, verified = read_prediction(views.prediction), read_verification(views.verification)
    for name, row in rows.items():
        if not row.stretch and not row.project and (name not in predicted or name not in verified):
            raise DatasheetError(f"{views.prediction.name} or {views.verification.name} has no worst figure of the "
                                 f"binding row {name}")
    for name, entry in judged.items():
        entry.predicted = predicted.get(name)
        entry.schematic = verified.get(name)
    try:
        sizing = load_sizing(views.sizing)
    except SizingError as error:
        raise DatasheetError(str(error)) from error
    for name in corners:
        base = base_corner(corners[name], corners).name
        if base not in sizing.levels:
            raise DatasheetError(f"{views.sizing} has no reference level at {base}")
    if not run.netlist.is_file():
        raise DatasheetError(f"the extracted netlist {run.netlist} named by {run.report} does not exist")
    read_bias(views.bias)
    commit, dirty = source_commit(root, views)
    return Sheet(views, run, corners, rows, judged, sizing, read_least(views.least), read_lef(views.lef),
                 read_pending(views=views), commit, dirty, figures_digest(values))


def base_corner(corner, corners):
    """The locked corner of a MIM crossing's process, supply and temperature, or the corner itself."""
    if not corner.cap:
        return corner
    for other in corners.values():
        if not other.cap and (other.process, other.vdd, other.temp) == (corner.process, corner.vdd, corner.temp):
            return other
    raise DatasheetError(f"corner {corner.name} crosses no locked corner")


# Text

def header_lines(sheet):
    views = sheet.views
    state = " with uncommitted changes to its sources" if sheet.dirty else ""
    return [f"# {views.cell} datasheet", "",
            f"Generated by `ansatz-sizer datasheet{views.option}` (ansatz_sizer/datasheet.py) from the sign-off run "
            f"`signoff run {shown(views.config)}` of commit {sheet.commit}{state}, the last commit that changed "
            f"the block's sources. Run {sheet.run_name} (the digest of its figures as printed here), report "
            f"version {sheet.run.version}, verdict {sheet.run.verdict}. Do not edit. Every figure is printed to "
            f"{DIGITS} significant digits, as sign-off's own table prints it."]


def description_lines(sheet):
    views = sheet.views
    cell = views.cell
    return ["", f"The block is the op-amp of the {views.integrator} integrator of a second-order switched-capacitor "
            "delta-sigma modulator. It is a two-stage Miller amplifier on sky130 with a pfet input pair, an nfet "
            "mirror load, an nfet common-source second stage and a MIM Miller capacitor without a nulling "
            "resistor. It carries its own input common-mode reference on the `vcm` pin.",
            "", "## Pins", "", "| Pin | Direction | Symbol side | Use |", "|---|---|---|---|"] + \
        [f"| {port} | {PINS[port][0]} | {SIDES[port]} | {PIN_USES[port]} |" for port in PORTS] + \
        ["", "The pins are in the subcircuit's port order. Place the block in a netlist as", "",
         "```", f"x1 {' '.join(PORTS)} {cell}", "```", "",
         f"with `build/{cell}/{cell}.spice` and `{views.bias_input}` included, or place the xschem symbol "
         f"`designs/{cell}/{cell}.sym`. For a faster system simulation, compile the Verilog-A model "
         f"`{shown(views.source)}` (module `{views.module}`, same pins) with `ansatz-sizer model-cards{views.option}`, "
         f"load `{shown(views.osdi)}` with `pre_osdi` and include a card of `{shown(views.cards)}/`, which "
         f"defines the same subcircuit `{cell}`. The README shows both in full."]


def condition_lines(sheet):
    corners, sizing = sheet.corners, sheet.sizing
    supplies = sorted({corner.vdd for corner in corners.values()})
    temperatures = sorted({corner.temp for corner in corners.values()})
    lines = ["", "## Operating conditions", "", "| Condition | Value |", "|---|---|",
             f"| supply | {supplies[0]:g} V to {supplies[-1]:g} V, {corners['typical'].vdd:g} V typical |",
             f"| temperature | {temperatures[0]:g} C to {temperatures[-1]:g} C, {corners['typical'].temp:g} C typical |",
             f"| load | {sizing.cload_pf:g} pF |",
             f"| bias current | {sizing.ibias_ua:g} uA drawn out of `ibias` |"]
    if sizing.clock_mhz:
        lines.append(f"| modulator clock | {sizing.clock_mhz:g} MHz |")
    lines += ["", "The input common mode is the `vcm` pin's level, which the block's reference sets at each corner "
              "(the reference's operating point in the sizing):", "",
              "| Corner | Process | Supply V | Temperature C | Passives | vcm V | Reference current uA |",
              "|---|---|---|---|---|---|---|"]
    for corner in corners.values():
        vcm, current = sizing.levels[base_corner(corner, corners).name]
        passive = f"{corner.res} res, {corner.cap} cap" if corner.cap else "typical"
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | {passive} | "
                     f"{vcm:.4f} | {current:.3f} |")
    return lines


def status_word(entry):
    return "met" if entry.met else "**missed**"


def beside(found):
    return f"{found[0]} ({found[1]})" if found else "-"


def row_line(entry):
    row = entry.row
    worst = entry.worst
    netlist = "" if worst.netlist == "layout" else f" ({worst.netlist})"
    return (f"| {row.name} | {row.about} | {row.limit} {row.unit} | {figure(entry.typical.value)} | "
            f"{figure(worst.value)}{netlist} | {worst.corner} | {status_word(entry)} | {beside(entry.schematic)} | "
            f"{beside(entry.predicted)} |")


def specification_lines(sheet):
    header = ["| Row | About | Limit | Typical | Worst | Corner | Status | Schematic worst | Predicted worst |",
              "|---|---|---|---|---|---|---|---|---|"]
    binding = [entry for entry in sheet.judged.values() if not entry.row.stretch and not entry.row.project]
    other = [entry for entry in sheet.judged.values() if entry.row.stretch or entry.row.project]
    missed = [entry for entry in sheet.judged.values() if not entry.met]
    lines = ["", "## Specification", "",
             "Each row is judged at every corner above, on the RC-extracted layout, and met only where it holds at "
             "all of them. Typical is the figure at the typical corner, and worst is the one closest to its limit, at "
             "the corner named. The schematic and predicted "
             f"worst figures are those of `{shown(sheet.views.verification)}` and "
             f"`{shown(sheet.views.prediction)}`, each at its own worst corner.", "", *header,
             *map(row_line, binding), "", "## Stretch and project rows", "",
             "Stretch rows are goals of the specification that gate nothing. Project rows are the project's own "
             "limits, which sign-off gates like the specification's.", "", *header,
             *(row_line(entry).replace(f"| {entry.row.name} |", f"| {entry.row.name}"
                                       f"{' (stretch)' if entry.row.stretch else ' (project)'} |", 1)
               for entry in other)]
    if missed:
        lines += ["", "Rows missed in this run: " + ", ".join(
            f"{entry.row.name} ({figure(entry.worst.value)} {entry.row.unit} at {entry.worst.corner}, limit "
            f"{entry.row.limit} {entry.row.unit})" for entry in missed) + "."]
    return lines


def pending_lines(sheet):
    lines = ["", "## Open items", ""]
    if not sheet.pending:
        return lines + ["`signoff/pending` holds no item of the block."]
    return lines + ["Items of `signoff/pending` that concern the block, its hand-over views or its modulator study, "
                    "with their reasons as the list gives them:", "", "| Item | Reason |", "|---|---|"] + \
        [f"| {key} | {reason.replace('|', chr(92) + '|')} |" for key, reason in sheet.pending]


def offset_ends(entry, corner):
    ends = sorted(value.value for value in entry.values if value.corner == corner)
    low, high = printed(ends[0]), printed(ends[1])
    return (low + high) / 2, (high - low) / 6, low, high


def offset_lines(sheet):
    entry = sheet.judged[OFFSET_ROW]
    row = entry.row
    corners = list(dict.fromkeys(value.corner for value in entry.values))
    lines = ["", "## Input offset", "",
             f"The offset is measured on {row.samples} mismatch samples at each corner, on the seeds 1 to "
             f"{row.samples} that sign-off draws, in unity feedback at the corner's vcm. Sign-off gives the two ends "
             "mean - 3 sigma and mean + 3 sigma, from which the mean and sigma follow. Sign-off judges the row on the end "
             f"nearer its limit. The worst corner is {entry.worst.corner}.", "",
             "| Corner | Samples | Mean mV | Sigma mV | Mean - 3 sigma mV | Mean + 3 sigma mV |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        mean, sigma, low, high = offset_ends(entry, corner)
        lines.append(f"| {corner} | {row.samples} | {mean:.4f} | {sigma:.4f} | {figure(low)} | {figure(high)} |")
    return lines


def layout_lines(sheet):
    lef = sheet.lef
    area = sheet.judged.get("area")
    lines = ["", "## Layout", "",
             f"The cell's outline in `{shown(sheet.views.lef)}` is {lef['width']:.3f} um by {lef['height']:.3f} um "
             f"from the origin ({lef['origin'][0]:.3f}, {lef['origin'][1]:.3f}), "
             f"{lef['width'] * lef['height']:.1f} um2."]
    if area:
        lines[-1] += f" Sign-off measures {figure(area.worst.value)} um2 on the layout."
    lines += ["", "| Pin | Direction | Layer | Rectangle um |", "|---|---|---|---|"]
    for port in PORTS:
        direction, layer, rect = lef["pins"][port]
        lines.append(f"| {port} | {direction.lower()} | {layer} | "
                     f"({rect[0]:.3f}, {rect[1]:.3f}) to ({rect[2]:.3f}, {rect[3]:.3f}) |")
    return lines


def device_lines(sheet):
    lines = ["", "## Devices", "", f"From `{shown(sheet.views.sizing)}`. Widths are per finger.", "",
             "| Device | Role | Kind | L um | W um | Fingers | Total W um |", "|---|---|---|---|---|---|---|"]
    for device in sheet.sizing.mosfets:
        kind = device.model.removeprefix("sky130_fd_pr__")
        lines.append(f"| {device.name} | {ROLES.get(device.name, '-')} | {kind} | {device.l:g} | {device.w:g} | "
                     f"{device.nf} | {device.w_total:g} |")
    lines += ["", "| Capacitor | Role | Kind | Unit um | Units |", "|---|---|---|---|---|"]
    for capacitor in sheet.sizing.capacitors:
        kind = capacitor.model.removeprefix("sky130_fd_pr__")
        lines.append(f"| {capacitor.name} | {ROLES.get(capacitor.name, '-')} | {kind} | {capacitor.w:g} by "
                     f"{capacitor.l:g} | {capacitor.units} |")
    return lines


def modulator_lines(sheet):
    least, judged = sheet.least, sheet.judged
    pairs = [("gain", "gain_db", "dB"), ("unity_gain_bandwidth", "gbw_mhz", "MHz"),
             ("slew_rise", "slew_vus", "V/us"), ("slew_fall", "slew_vus", "V/us")]
    lines = ["", "## Modulator margins", "",
             f"The modulator study (`{shown(sheet.views.least)}`) gives the least op-amp figures with "
             "which the modulator still reaches its SQNDR target. The worst extracted figure of each row stands "
             "beside it. The unity-gain frequency is set against the study's gain-bandwidth product.", "",
             "| Row | Modulator least | Worst extracted | Corner | Margin |", "|---|---|---|---|---|"]
    for name, key, unit in pairs:
        entry = judged[name]
        worst = printed(entry.worst.value)
        if unit == "dB":
            margin = f"{worst - least[key]:+.2f} dB"
        else:
            margin = f"{worst / least[key]:.2f} times"
        lines.append(f"| {name} | {least[key]:.4g} {unit} | {figure(worst)} {unit} | {entry.worst.corner} | {margin} |")
    sqndr = judged.get("modulator_sqndr")
    if sqndr:
        lines += ["", f"The modulator bench, the study's loop on the extracted figures at each corner, gives at least "
                  f"{figure(sqndr.worst.value)} dB of SQNDR ({sqndr.worst.corner}) against the "
                  f"{sqndr.row.limit} dB of its row."]
    return lines


def plot_lines(sheet):
    views = sheet.views
    benches = shown(views.benches)
    return ["", "## Plots", "",
            f"`ansatz-sizer datasheet{views.option}` draws these under `{shown(views.output('datasheet'))}/` from its "
            f"own ngspice runs on the run's extracted netlist, with the testbenches of `{benches}/`. They are not "
            "committed.", "",
            "| File | Shows |", "|---|---|",
            f"| bode.png | open-loop gain and phase ({benches}/ac.sp) at typical and at the worst phase-margin corner |",
            f"| step.png | the unity-feedback step ({benches}/slew.sp) at typical and at the worst slew corner |",
            f"| offset.png | the offset of the samples at the worst offset corner ({benches}/offset.sp) |",
            f"| noise.png | input-referred noise against frequency at typical ({benches}/noise.sp) |"]


def text(sheet):
    lines = [*header_lines(sheet), *description_lines(sheet), *condition_lines(sheet), *specification_lines(sheet),
             *pending_lines(sheet), *offset_lines(sheet), *layout_lines(sheet), *device_lines(sheet),
             *modulator_lines(sheet), *plot_lines(sheet)]
    return "\n".join(lines) + "\n"


# Simulations for the plots

def kit_header(corner, mismatch=False):
    """Models, temperature and supply of a corner. A MIM crossing takes its process section with the
    passive corner swapped in, as the kit pairs passive corners with typical transistors only."""
    library = kit_library()
    section = corner.process + "_mm" * mismatch
    lines = [f".lib {library} {section}"]
    if corner.cap:
        found = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
        if not found or "res_nom" not in found[1]:
            raise DatasheetError(f"section {section} of {library} names no passive corner to replace")
        body = found[1].replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        body = body.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
        lines = []
        for line in body.splitlines():
            words = line.split()
            if line.startswith(".include "):
                lines.append(f".include {library.parent / words[1].strip(chr(34) + chr(39))}")
            elif line.startswith(".lib "):
                lines.append(f".lib {library.parent / words[1].strip(chr(34) + chr(39))} {words[2]}")
            elif line.startswith("."):
                lines.append(line)
    lines += [f".temp {spice_number(corner.temp)}", f".param vdd={spice_number(corner.vdd)}"]
    return "\n".join(lines)


def bench_deck(bench, corner, netlist, bias_text, extra=(), mismatch=False, views=None):
    """A testbench of the block's folder on the extracted netlist, with lines added at the end of its control
    block."""
    views = views_of(views)
    path = views.benches / f"{bench}.sp"
    try:
        title, body = path.read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read the testbench {path}: {error}") from error
    if body.count(views.bias_include) != 1 or body.count(".endc") != 1:
        raise DatasheetError(f"{shown(path)}: expected one '{views.bias_include}' and one .endc")
    body = body.replace(views.bias_include, bias_text.rstrip("\n"))
    body = body.replace(".endc", "\n".join([*extra, ".endc"]))
    return "\n".join([title, kit_header(corner, mismatch), ".option klu", f".include {Path(netlist).resolve()}",
                      body])


WRITE = ("set wr_singlescale", "set wr_vecnames")
BODE_LINES = (*WRITE, "let gain_phase = 180 / pi * cph(gain)", "wrdata bode.txt gain_mag gain_phase")
STEP_LINES = (*WRITE, "wrdata step.txt v(vout) v(vinp)")
NOISE_LINES = ("noise v(vout) vin dec 20 10 100meg", "setplot noise3", "let spectrum_nv = inoise_spectrum * 1e9",
               *WRITE, "wrdata noise.txt spectrum_nv")


def read_columns(path, names):
    """The columns of a wrdata file, by the names in its first line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"ngspice wrote no {path}: {error}") from error
    if not lines or lines[0].split() != list(names):
        raise DatasheetError(f"{path} begins with {lines[0] if lines else 'nothing'!r}, not {' '.join(names)}")
    columns = [[] for _ in names]
    for number_, line in enumerate(lines[1:], 2):
        try:
            parts = [float(part) for part in line.split()]
        except ValueError as error:
            raise DatasheetError(f"{path}, line {number_} is not numbers: {line!r}") from error
        if len(parts) != len(names) or not all(map(math.isfinite, parts)):
            raise DatasheetError(f"{path}, line {number_} does not hold {len(names)} finite numbers")
        for column, part in zip(columns, parts):
            column.append(part)
    if len(columns[0]) < 2:
        raise DatasheetError(f"{path} holds fewer than two points")
    return columns


def unity_crossing(frequency, magnitude):
    """The first frequency at which the gain falls through 1, between points on log-log axes."""
    for index in range(1, len(frequency)):
        if magnitude[index - 1] >= 1 > magnitude[index]:
            f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
            m0, m1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
            return math.exp(f0 + (f1 - f0) * m0 / (m0 - m1))
    raise DatasheetError("the gain never falls through 1")


def log_interpolate(frequency, values, at):
    for index in range(1, len(frequency)):
        if frequency[index - 1] <= at <= frequency[index]:
            share = math.log(at / frequency[index - 1]) / math.log(frequency[index] / frequency[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise DatasheetError(f"{at:g} Hz lies outside the sweep")


def plot_corners(sheet):
    judged = sheet.judged
    slew = min((judged[name] for name in SLEW_ROWS), key=lambda entry: entry.row.margin(entry.worst.value))
    return {"pm": judged[PM_ROW].worst.corner, "slew": slew.worst.corner, "offset": judged[OFFSET_ROW].worst.corner}


def simulate(sheet, parallel=None, log=print):
    """Bode, step, offset samples and noise on the extracted netlist, each checked against the table."""
    views = sheet.views
    bias_text, _ = read_bias(views.bias)
    netlist, corners = sheet.run.netlist, sheet.corners
    chosen = plot_corners(sheet)
    samples = sheet.rows[OFFSET_ROW].samples
    jobs = [(bench_deck("ac", corners[name], netlist, bias_text, BODE_LINES, views=views), f"datasheet_bode_{name}",
             ("gain_db", "ugbw_mhz")) for name in dict.fromkeys(("typical", chosen["pm"]))]
    jobs += [(bench_deck("slew", corners[name], netlist, bias_text, STEP_LINES, views=views), f"datasheet_step_{name}",
              ("sr_rise_vus", "sr_fall_vus")) for name in dict.fromkeys(("typical", chosen["slew"]))]
    jobs.append((bench_deck("noise", corners["typical"], netlist, bias_text, NOISE_LINES, views=views),
                 "datasheet_noise_typical", ("vn_nvrthz",)))
    offset_deck = bench_deck("offset", corners[chosen["offset"]], netlist, bias_text, mismatch=True, views=views)
    jobs += [(offset_deck, f"datasheet_offset_{chosen['offset']}_{seed}", ("vos_mv",), seed)
             for seed in range(1, samples + 1)]
    log(f"running {len(jobs)} ngspice runs on {shown(netlist)}")
    try:
        results = run_many(jobs, parallel)
    except SpiceError as error:
        raise DatasheetError(str(error)) from error
    by_name = {job[1]: result for job, result in zip(jobs, results)}

    data = {"bode": {}, "step": {}, "corners": chosen}
    for name in dict.fromkeys(("typical", chosen["pm"])):
        result = by_name[f"datasheet_bode_{name}"]
        data["bode"][name] = read_columns(result.folder / "bode.txt", ("frequency", "gain_mag", "gain_phase"))
    for name in dict.fromkeys(("typical", chosen["slew"])):
        result = by_name[f"datasheet_step_{name}"]
        data["step"][name] = (read_columns(result.folder / "step.txt", ("time", "v(vout)", "v(vinp)")),
                              result.figures)
    noise = by_name["datasheet_noise_typical"]
    data["noise"] = (read_columns(noise.folder / "noise.txt", ("frequency", "spectrum_nv")), noise.figures)
    data["offset"] = [by_name[f"datasheet_offset_{chosen['offset']}_{seed}"].figures["vos_mv"]
                      for seed in range(1, samples + 1)]
    return data


def relative_miss(label, plotted, table, tolerance, log=print):
    """A plotted figure against the table's, or None where it lies within the tolerance."""
    error = plotted / table - 1
    log(f"{label}: plotted run {plotted:.5g}, table {table:.5g}, {100 * error:+.2f}%")
    if abs(error) > tolerance:
        return f"{label} {plotted:.5g} against {table:.5g}, {100 * error:+.2f}% (at most {100 * tolerance:g}%)"
    return None


def compare(sheet, data, log=print):
    """The plotted data against the sign-off table of the same run. Returns the misses."""
    judged, chosen = sheet.judged, data["corners"]
    misses = []

    def at(row, corner):
        return [value.value for value in judged[row].values if value.corner == corner]

    # Unity-gain frequency read from the Bode data
    frequency, magnitude, _ = data["bode"]["typical"]
    misses.append(relative_miss("unity-gain frequency of the Bode data at typical, MHz",
                                unity_crossing(frequency, magnitude) / 1e6, at("unity_gain_bandwidth", "typical")[0],
                                UGF_TOLERANCE, log))

    # Slew rates of the step runs
    for corner, (_, figures) in data["step"].items():
        for row, name in zip(SLEW_ROWS, ("sr_rise_vus", "sr_fall_vus")):
            misses.append(relative_miss(f"{row} of the step at {corner}, V/us", figures[name], at(row, corner)[0],
                                        FIGURE_TOLERANCE, log))

    # Noise at 10 kHz on the plotted spectrum
    (frequency, spectrum), _ = data["noise"]
    misses.append(relative_miss("noise at 10 kHz of the spectrum at typical, nV/rtHz",
                                log_interpolate(frequency, spectrum, 10e3), at("input_noise", "typical")[0],
                                FIGURE_TOLERANCE, log))
    misses = [miss for miss in misses if miss]

    # The samples' 3-sigma ends
    samples = data["offset"]
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((sample - mean) ** 2 for sample in samples) / (len(samples) - 1))
    low, high = sorted(at(OFFSET_ROW, chosen["offset"]))
    log(f"offset at {chosen['offset']}: samples give {mean - 3 * sigma:.4f} to {mean + 3 * sigma:.4f} mV, "
        f"table {low:.4f} to {high:.4f} mV")
    if max(abs(mean - 3 * sigma - low), abs(mean + 3 * sigma - high)) > OFFSET_TOLERANCE_MV:
        misses.append(f"offset samples at {chosen['offset']} give {mean - 3 * sigma:.4f} to {mean + 3 * sigma:.4f} mV "
                      f"against {low:.4f} to {high:.4f} mV")
    return misses


def plot(sheet, data, folder, log=print):
    """The four plots, each titled with its netlist, corner and run."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    source = f"{shown(sheet.run.netlist)}, {sheet.commit}, {sheet.run_name}"
    written = []

    def save(figure_, name):
        figure_.tight_layout()
        figure_.savefig(folder / name, dpi=110)
        plt.close(figure_)
        written.append(folder / name)

    # Bode
    figure_, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(8, 6.5), sharex=True)
    for corner, (frequency, magnitude, phase) in data["bode"].items():
        gain_axes.semilogx(frequency, [20 * math.log10(value) for value in magnitude], label=corner)
        phase_axes.semilogx(frequency, phase, label=corner)
    gain_axes.axhline(0, color="grey", linewidth=0.6)
    gain_axes.set_ylabel("Open-loop gain [dB]")
    phase_axes.set_ylabel("Phase [deg]")
    phase_axes.set_xlabel("Frequency [Hz]")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend()
    gain_axes.set_title(f"Open loop, typical and worst phase margin ({data['corners']['pm']})\n{source}", fontsize=8)
    save(figure_, "bode.png")

    # Step
    figure_, axes = plt.subplots(figsize=(8, 4.5))
    for corner, ((time, output, drive), _) in data["step"].items():
        axes.plot([value * 1e9 for value in time], output, label=f"vout, {corner}")
        axes.plot([value * 1e9 for value in time], drive, linestyle="--", linewidth=0.7, label=f"vinp, {corner}")
    axes.set_xlabel("Time [ns]")
    axes.set_ylabel("Voltage [V]")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Unity-feedback step, typical and worst slew ({data['corners']['slew']})\n{source}", fontsize=8)
    save(figure_, "step.png")

    # Offset histogram
    figure_, axes = plt.subplots(figsize=(8, 4.5))
    axes.hist(data["offset"], bins=12, color="tab:blue", edgecolor="black")
    axes.set_xlabel("Input offset [mV]")
    axes.set_ylabel("Samples")
    axes.set_title(f"Offset of {len(data['offset'])} mismatch samples (seeds 1 to {len(data['offset'])}) at "
                   f"{data['corners']['offset']}\n{source}", fontsize=8)
    save(figure_, "offset.png")

    # Noise
    (frequency, spectrum), _ = data["noise"]
    figure_, axes = plt.subplots(figsize=(8, 4.5))
    axes.loglog(frequency, spectrum)
    axes.set_xlabel("Frequency [Hz]")
    axes.set_ylabel("Input-referred noise [nV/rtHz]")
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(f"Input-referred noise, unity feedback, typical\n{source}", fontsize=8)
    save(figure_, "noise.png")
    for path in written:
        log(f"wrote {shown(path)}")
    return written


# Command

# Two sign-off runs of the same sources differ in their last digits, because Magic names and orders the
# extracted network's nodes differently from run to run. A committed datasheet stands for a run when
# every figure agrees within these and every word is the same.
AGREE_RELATIVE = 0.01
AGREE_ABSOLUTE = 0.05
NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+(?:\.\d+)?|\.\d+)(?:[eE][-+]?\d+)?(?!\w|\.\d)")
DIGEST = re.compile(r"Run figures [0-9a-f]{8} ")


def tokens(text):
    """Words and numbers of a datasheet, the run's digest left out."""
    text = DIGEST.sub("Run figures ", text)
    words, numbers, start = [], [], 0
    for found in NUMBER.finditer(text):
        words.append(text[start:found.start()])
        numbers.append(found.group())
        start = found.end()
    words.append(text[start:])
    return words, numbers


def disagreements(committed, written):
    """Where two datasheets differ beyond the scatter of two runs, as lines to print."""
    committed_words, committed_numbers = tokens(committed)
    written_words, written_numbers = tokens(written)
    if committed_words != written_words:
        old, new = committed.splitlines(), written.splitlines()
        changed = [f"line {index + 1}: {a!r} against {b!r}" for index, (a, b) in enumerate(zip(old, new))
                   if tokens(a)[0] != tokens(b)[0]]
        if len(old) != len(new):
            changed.append(f"{len(old)} lines against {len(new)}")
        return changed or ["the words differ"]
    found = []
    for index, (old, new) in enumerate(zip(committed_numbers, written_numbers)):
        a, b = float(old), float(new)
        if abs(a - b) > max(AGREE_RELATIVE * max(abs(a), abs(b)), AGREE_ABSOLUTE):
            found.append(f"figure {index + 1}: {old} against {new}")
    return found


def check_against(committed, written):
    """Compare a committed datasheet with one just written, and print the verdict."""
    for path in (committed, written):
        if not Path(path).is_file():
            raise DatasheetError(f"{path}: datasheet not found")
    found = disagreements(Path(committed).read_text(), Path(written).read_text())
    if found:
        print(f"{shown(Path(committed))} does not stand for this run:\n  " + "\n  ".join(found))
        return False
    print(f"{shown(Path(committed))} agrees with this run within {AGREE_RELATIVE:.0%} or {AGREE_ABSOLUTE:g} "
          f"of each figure")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer datasheet")
    parser.add_argument("--requirement", default=REQUIREMENT, help="requirement whose [block] cell is described")
    parser.add_argument("--report", default=None, help="sign-off report.json (default: build/signoff/CELL/)")
    parser.add_argument("--out", default=None, help="where the datasheet goes (default: designs/CELL/datasheet.md)")
    parser.add_argument("--no-plots", action="store_true", help="write the text alone, with no ngspice runs")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs in parallel")
    parser.add_argument("--against", help="a committed datasheet that must agree with the one written")
    args = parser.parse_args(argv)
    try:
        if args.against is not None and not Path(args.against).is_file():
            raise DatasheetError(f"{args.against}: datasheet not found")
        views = requirement_views(args.requirement)
        out = Path(args.out or views.datasheet)
        plots = views.output("datasheet")
        staged = plots / "staged"
        sheet = read_inputs(args.report, views=views)
        written = text(sheet)
        shutil.rmtree(staged, ignore_errors=True)
        staged.mkdir(parents=True)
        (staged / out.name).write_text(written)
        misses = []
        if not args.no_plots:
            data = simulate(sheet, args.jobs)
            misses = compare(sheet, data)
            plot(sheet, data, staged)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        print("datasheet failed: it could not be written")
        return 2
    if misses:
        print("datasheet failed: the plotted runs disagree with the sign-off table:\n  " + "\n  ".join(misses))
        return 1

    # Move the plots and then the text into place
    for path in staged.glob("*.png"):
        path.replace(plots / path.name)
    out.parent.mkdir(parents=True, exist_ok=True)
    (staged / out.name).replace(out)
    print(f"wrote {shown(out)} from {shown(sheet.run.report)} ({sheet.run_name}, verdict {sheet.run.verdict})")
    if args.against is not None:
        try:
            if not check_against(args.against, out):
                return 1
        except DatasheetError as error:
            print(f"error: {error}", file=sys.stderr)
            print("datasheet failed: the committed datasheet could not be compared")
            return 2
    return 0
