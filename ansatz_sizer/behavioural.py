"""Verilog-A model and its check against the extracted block"""

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from .requirement import REQUIREMENT, RequirementError
from .spice import SpiceError, corners_from_limits, header, run_many, spice_number
from .topology import PORTS
from .views import cell_views, shown

COMPILER = "openvaf"

# Tolerances of the model against the extracted block at typical
GAIN_DB = 1.0
UGBW_FRACTION = 0.10
PHASE_MARGIN_DEG = 5.0
SLEW_FRACTION = 0.10
SUPPLY_FRACTION = 0.02
OFFSET_MV = 0.1
# Limit on UGF against gain times the dominant pole, from the model's own parameters
POLE_PRODUCT_FRACTION = 0.01

# Rows the model carries: bench, figure, unit in values.csv, and how the worst is picked. The worst is
# sign-off's, the value nearest the row's limit, so the offset's is its greatest 3-sigma end (a row with
# a maximum only), not the end of greatest magnitude.
ROWS = {
    "gain": ("ac", "gain_db", "dB", "least"),
    "unity_gain_bandwidth": ("ac", "ugbw_mhz", "MHz", "least"),
    "phase_margin": ("loop", "pm_deg", "deg", "least"),
    "slew_rise": ("slew", "sr_rise_vus", "V/us", "least"),
    "slew_fall": ("slew", "sr_fall_vus", "V/us", "least"),
    "supply_current": ("supply", "idd_ua", "uA", "greatest"),
    "input_offset": ("offset", "vos_mv", "mV", "greatest"),
}
OFFSET_ROW = "input_offset"

# Each compared figure: its tolerance, and whether the tolerance is a difference or a fraction
TOLERANCES = {
    "gain_db": (GAIN_DB, "difference"),
    "ugbw_mhz": (UGBW_FRACTION, "fraction"),
    "pm_deg": (PHASE_MARGIN_DEG, "difference"),
    "sr_rise_vus": (SLEW_FRACTION, "fraction"),
    "sr_fall_vus": (SLEW_FRACTION, "fraction"),
    "idd_ua": (SUPPLY_FRACTION, "fraction"),
    "vos_mv": (OFFSET_MV, "difference"),
}
LABELS = {"gain_db": "gain, dB", "ugbw_mhz": "unity-gain frequency, MHz", "pm_deg": "phase margin, deg",
          "sr_rise_vus": "slew rate rise, V/us", "sr_fall_vus": "slew rate fall, V/us", "idd_ua": "supply current, uA",
          "vos_mv": "offset against its parameter, mV"}

# Figures of the project's own decks on the extracted block at each card's corner
PIN_FIGURES = {"model_pins": ("vcm_v", "vcm_ohm", "bias_drop_v", "bias_ohm", "cin_ff"),
               "model_range": ("headroom_high_v", "headroom_low_v")}
STEP_FIGURES = ("out_start_v", "out_end_v", "out_step_mv")


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class SignoffRun:
    report: Path
    digest: str
    verdict: str
    written: str
    figures: dict
    values: Path
    netlist: Path
    bias_hash: str

    @property
    def name(self):
        return f"signoff-{self.digest}"


def views_of(views):
    """The given views, or the default requirement's, with a requirement error as a model error."""
    if views is not None:
        return views
    try:
        return cell_views(REQUIREMENT)
    except RequirementError as error:
        raise ModelError(str(error)) from error


def read_report(path=None, views=None):
    """The sign-off run behind a report.json: its figures, its values table and its extracted netlist."""
    views = views_of(views)
    cell = views.cell
    path = Path(path or views.report)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise ModelError(f"cannot read the sign-off report {path}: {error}; run 'signoff run "
                         f"{shown(views.config)}' first") from error
    try:
        report = json.loads(raw)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path} is not JSON: {error}") from error
    if not isinstance(report, dict) or report.get("name") != cell:
        raise ModelError(f"{path} is not a sign-off report of {cell}")

    # Worst figure of every carried row
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise ModelError(f"{path} has no figures")
    worst = {}
    for row in ROWS:
        value = figures.get(f"spec.{row}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path} holds no figure spec.{row}")
        worst[row] = float(value)

    # Extracted netlist, as the pex check names it
    prefix = f"build/signoff/{cell}/"
    checks = report.get("checks")
    pex = checks.get("pex") if isinstance(checks, dict) else None
    items = pex.get("items") if isinstance(pex, dict) else None
    if not isinstance(items, list):
        raise ModelError(f"{path} has no pex check")
    texts = [str(item.get("text", "")) for item in items if isinstance(item, dict)]
    named = [found[1] for found in (re.search(r"\bin (\S+\.spice)\b", text) for text in texts) if found]
    if len(named) != 1 or not named[0].startswith(prefix):
        raise ModelError(f"{path}: the pex check names no single netlist under {prefix}")
    netlist = path.parent / named[0][len(prefix):]

    inputs = report.get("inputs")
    bias_hash = inputs.get(views.bias_input) if isinstance(inputs, dict) else None
    if not isinstance(bias_hash, str):
        raise ModelError(f"{path} lists no input {views.bias_input}")
    written = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return SignoffRun(path, hashlib.sha256(raw).hexdigest()[:8], str(report.get("verdict")),
                      written.strftime("%Y-%m-%d %H:%M UTC"), worst, path.parent / "spec" / "values.csv",
                      netlist, bias_hash)


def all_corners(views=None):
    """The locked corners and the configuration's crossings, by name."""
    views = views_of(views)
    corners = {}
    for source in (views.limits, views.config):
        try:
            found = corners_from_limits(source)
        except SpiceError as error:
            raise ModelError(str(error)) from error
        for corner in found:
            if corner.name in corners:
                raise ModelError(f"corner {corner.name} is defined twice")
            corners[corner.name] = corner
    return corners


def read_values(path, corners):
    """The carried rows of sign-off's values table, row to corner to its values."""
    path = Path(path)
    try:
        with open(path, newline="") as table:
            rows = list(csv.DictReader(table))
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read the sign-off table {path}: {error}") from error
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise ModelError(f"{path} has no row, where, value and unit columns")

    values = {row: {} for row in ROWS}
    for line, entry in enumerate(rows, 2):
        row = entry["row"]
        if row not in ROWS:
            continue
        corner = (entry["where"] or "").split(",")[0].strip()
        if corner not in corners:
            raise ModelError(f"{path}, line {line}: {row} at unknown corner {entry['where']!r}")
        unit = ROWS[row][2]
        if entry["unit"] != unit:
            raise ModelError(f"{path}, line {line}: {row} is in {entry['unit']!r}, not {unit}")
        try:
            value = float(entry["value"])
        except (TypeError, ValueError) as error:
            raise ModelError(f"{path}, line {line}: {row} at {corner} is {entry['value']!r}, "
                             "not a number") from error
        if not math.isfinite(value):
            raise ModelError(f"{path}, line {line}: {row} at {corner} is {value}")
        values[row].setdefault(corner, []).append(value)

    # One value a corner, and the two 3-sigma ends of the offset
    for row, found in values.items():
        if "typical" not in found:
            raise ModelError(f"{path} holds no {row} at typical")
        count = 2 if row == OFFSET_ROW else 1
        for corner, numbers in found.items():
            if len(numbers) != count:
                raise ModelError(f"{path} holds {len(numbers)} values of {row} at {corner}, not {count}")
    return values


def entries(values, row):
    return [(corner, value) for corner, numbers in values[row].items() for value in numbers]


def worst(pairs, sense):
    """The worst (corner, value): least or greatest. The first of equals wins."""
    if not pairs:
        raise ModelError("no values to pick the worst from")
    key = {"least": lambda pair: pair[1], "greatest": lambda pair: -pair[1]}[sense]
    return min(pairs, key=key)


def check_run(values, run):
    """Refuse a values table whose worst figures are not the ones its report gives."""
    for row, (_, _, _, sense) in ROWS.items():
        _, value = worst(entries(values, row), sense)
        expected = run.figures[row]
        if not math.isclose(value, expected, rel_tol=1e-6, abs_tol=1e-9):
            raise ModelError(f"{run.values}: the worst {row} is {value}, but {run.report} gives {expected}; "
                             "the two files are not from one run")


def card_corners(values):
    """Typical and each row's worst corner, with the rows each corner is chosen for."""
    chosen = {"typical": ["typical"]}
    for row, (_, _, _, sense) in ROWS.items():
        corner, _ = worst(entries(values, row), sense)
        chosen.setdefault(corner, []).append(row)
    return chosen


def base_corner(corner, corners):
    """The locked corner of the same process, supply and temperature (a crossing's own corner)."""
    for other in corners.values():
        if (other.process, other.vdd, other.temp) == (corner.process, corner.vdd, corner.temp) \
                and other.name != corner.name:
            return other
    return None


def corner_figures(values, corner, corners, offset_worst=False):
    """The carried figures at one corner. The offset is the mean of the samples (the middle of the
    3-sigma ends), or the end of greater magnitude on the card chosen for the offset row."""
    figures = {}
    for row, (_, figure, _, _) in ROWS.items():
        found = values[row].get(corner)
        if found is None and row == OFFSET_ROW:
            base = base_corner(corners[corner], corners)
            found = values[row].get(base.name) if base else None
        if found is None:
            raise ModelError(f"the sign-off table holds no {row} at {corner}")
        if row == OFFSET_ROW:
            figures[figure] = max(found, key=abs) if offset_worst else sum(found) / len(found)
        else:
            figures[figure] = found[0]
    return figures


def read_bias(path=None):
    path = views_of(None).bias if path is None else path
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the bench bias {path}: {error}; run ansatz-sizer netlist") from error
    found = re.search(r"(?m)^\.param ibias = (\S+)$", text)
    if not found:
        raise ModelError(f"{path} sets no ibias")
    return text, float(found[1])


def model_parameters(figures, pins, ibias):
    """Parameters of the Verilog-A model that reproduce the measured figures."""
    gain = 10 ** (figures["gain_db"] / 20)
    if gain <= 1:
        raise ModelError(f"a gain of {figures['gain_db']} dB has no unity-gain crossing")
    crossing = figures["ugbw_mhz"] * 1e6
    if crossing <= 0:
        raise ModelError(f"unity-gain frequency {figures['ugbw_mhz']} MHz must be positive")

    # Place the dominant pole so the crossing is the measured one, then share the rest of the
    # phase out between the second pole and its right-half-plane zero
    pole1 = crossing / math.sqrt(gain * gain - 1)
    excess = 180 - math.degrees(math.atan(crossing / pole1)) - figures["pm_deg"]
    if not 0 < excess < 180:
        raise ModelError(f"a phase margin of {figures['pm_deg']} deg leaves {excess:.2f} deg for the second pole")
    pole2 = crossing / math.tan(math.radians(excess / 2))

    quiescent = figures["idd_ua"] * 1e-6 - ibias
    if quiescent <= 0:
        raise ModelError(f"the supply current {figures['idd_ua']} uA is less than the bias current")
    for name in ("sr_rise_vus", "sr_fall_vus"):
        if figures[name] <= 0:
            raise ModelError(f"{name} {figures[name]} must be positive")
    for name in ("vcm_ohm", "bias_ohm"):
        if pins[name] <= 0:
            raise ModelError(f"{name} {pins[name]} must be positive")
    if pins["cin_ff"] < 0:
        raise ModelError(f"cin_ff {pins['cin_ff']} must not be negative")
    bias_offset = pins["bias_drop_v"] - ibias * pins["bias_ohm"]
    return {
        "gain_db": figures["gain_db"],
        "pole1": pole1,
        "pole2": pole2,
        "slew_rise": figures["sr_rise_vus"] * 1e6,
        "slew_fall": figures["sr_fall_vus"] * 1e6,
        "vos": figures["vos_mv"] * 1e-3,
        "cin": pins["cin_ff"] * 1e-15,
        "headroom_low": max(pins["headroom_low_v"], 0.0),
        "headroom_high": max(pins["headroom_high_v"], 0.0),
        "vcm_level": pins["vcm_v"],
        "rcm": pins["vcm_ohm"],
        "idd": quiescent,
        "vbias": max(bias_offset, 0.0),
        "rbias": pins["bias_ohm"],
    }


def check_range(pins, corner):
    """Refuse an output range that does not hold the corner's vcm, which a range bench misread gives."""
    low, high = pins["headroom_low_v"], corner.vdd - pins["headroom_high_v"]
    if not low < pins["vcm_v"] < high:
        raise ModelError(f"the output range at {corner.name}, {low:.4f} V to {high:.4f} V, does not hold vcm "
                         f"({pins['vcm_v']:.4f} V)")


def model_name(run, corner, cell):
    return f"{cell}_{run.digest}_{corner}"


def card_text(run, corner, rows, figures, pins, parameters, views=None):
    views = views_of(views)
    cell = views.cell
    name = model_name(run, corner.name, cell)
    benches = shown(views.benches)
    chosen = "typical" if rows == ["typical"] else "the worst " + ", ".join(row for row in rows if row != "typical")
    lines = [f"* {cell} behavioural card, {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C)",
             f"* Written by ansatz-sizer model-cards{views.option} (ansatz_sizer/behavioural.py) for {views.module} "
             f"in {shown(views.source)}. Do not edit.",
             f"* Sign-off run {run.name}: {shown(run.report)}, verdict {run.verdict}, written {run.written}.",
             f"* Chosen for {chosen}. Figures from spec/values.csv of that run, pins and output range from",
             f"* {benches}/model_pins.sp and {benches}/model_range.sp on the run's extracted netlist at this corner.",
             f"* gain {figures['gain_db']:.3f} dB, unity-gain frequency {figures['ugbw_mhz']:.4g} MHz, "
             f"phase margin {figures['pm_deg']:.2f} deg,",
             f"* slew rates {figures['sr_rise_vus']:.4g} and {figures['sr_fall_vus']:.4g} V/us, "
             f"supply {figures['idd_ua']:.4g} uA, offset {figures['vos_mv']:.3f} mV,",
             f"* vcm {pins['vcm_v']:.4f} V behind {pins['vcm_ohm']:.4g} Ohm, "
             f"input capacitance {pins['cin_ff']:.4g} fF,",
             f"* output range {pins['headroom_low_v']:.3f} V to vdd - {pins['headroom_high_v']:.3f} V",
             f".model {name} {views.module}"]
    lines += [f"+ {key}={spice_number(value)}" for key, value in parameters.items()]
    lines += [f".subckt {cell} {' '.join(PORTS)}", f"n{cell} {' '.join(PORTS)} {name}", f".ends {cell}"]
    return "\n".join(lines) + "\n"


def source_parts(views, template=None):
    """The model of a cell other than the default requirement's, as its header and body: the default cell's
    model, which is kept by hand, with the title and the module renamed."""
    base = views_of(None)
    if views.cell == base.cell:
        raise ModelError(f"{shown(base.source)} is the model that the other cells' are written from, and is kept "
                         "by hand")
    template = Path(template or base.source)
    try:
        text = template.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read the model {template}: {error}") from error
    title = f"// {base.cell} behavioural model\n"
    heading = f"module {base.module}("
    if not text.startswith(title) or text.count(heading) != 1:
        raise ModelError(f"{template} does not begin with '{title.strip()}' or holds no single '{heading}'")
    body = text[len(title):].replace(heading, f"module {views.module}(")
    if base.cell in body:
        raise ModelError(f"{template} names {base.cell} outside its title and module line")
    note = textwrap.wrap(f"Generated by ansatz-sizer model-source{views.option} (ansatz_sizer/behavioural.py) "
                         f"from {shown(template)}, with the module renamed. Its cards set every parameter but "
                         "rout. Do not edit.", 96)
    return "".join(f"// {line}\n" for line in [f"{views.cell} behavioural model", *note]), body


def source_text(views, template=None):
    return "".join(source_parts(views, template))


def check_source(views, path=None):
    """Refuse a cell's written model that is not the one its template gives."""
    if views.cell == views_of(None).cell:
        return
    path = Path(path or views.source)
    try:
        committed = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read the model {path}: {error}; run ansatz-sizer "
                         f"model-source{views.option}") from error
    # Compare the body alone, since the header names the requirement by the path it was given
    header, body = source_parts(views)
    lines = committed.splitlines(keepends=True)
    comments = next((index for index, line in enumerate(lines) if not line.startswith("//")), len(lines))
    if lines[:1] != header.splitlines(keepends=True)[:1] or "".join(lines[comments:]) != body:
        raise ModelError(f"{shown(path)} is not the model that ansatz-sizer model-source{views.option} "
                         "writes from its template; run it again")


def compile_model(source=None, out=None, compiler=COMPILER, log=print, views=None):
    """Compile the Verilog-A model with OpenVAF into build/, and move it into place once it exists."""
    if source is None or out is None:
        views = views_of(views)
    source, out = Path(source or views.source), Path(out or views.osdi)
    if shutil.which(compiler) is None:
        raise ModelError(f"the Verilog-A compiler {compiler} is not on the path")
    if not source.is_file():
        raise ModelError(f"the Verilog-A model {source} does not exist")
    staged = out.parent / "staged" / out.name
    staged.parent.mkdir(parents=True, exist_ok=True)
    staged.unlink(missing_ok=True)
    try:
        done = subprocess.run([compiler, str(source), "-o", str(staged)], capture_output=True, text=True,
                              errors="replace")
    except OSError as error:
        raise ModelError(f"{compiler} could not be started on {source}: {error}") from error
    said = (done.stdout + done.stderr).strip()
    if done.returncode != 0:
        raise ModelError(f"OpenVAF refused {source} (exit {done.returncode}):\n{said[-3000:]}")
    if not staged.is_file() or staged.stat().st_size == 0:
        raise ModelError(f"OpenVAF exited cleanly on {source} but wrote no {staged}")
    staged.replace(out)
    log(f"compiled {shown(source)} into {shown(out)}")
    return out


def bench_parts(name, views=None):
    views = views_of(views)
    path = views.benches / f"{name}.sp"
    try:
        title, body = path.read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the bench {path}: {error}") from error
    if body.count(views.bias_include) != 1 or body.count(".control") != 1:
        raise ModelError(f"{path}: expected one '{views.bias_include}' and one .control")
    return title, body


def model_deck(bench, card, osdi, corner, bias_text, views=None):
    """A bench on the Verilog-A model, with the card in place of the block's netlist."""
    views = views_of(views)
    osdi = Path(osdi)
    if not osdi.is_file():
        raise ModelError(f"the compiled model {osdi} does not exist; run ansatz-sizer model-cards{views.option}")
    title, body = bench_parts(bench, views)
    body = body.replace(views.bias_include, bias_text.rstrip("\n"))

    # Load the compiled model before ngspice reads the circuit
    body = body.replace(".control", f".control\npre_osdi {osdi.resolve()}", 1)
    return "\n".join([title, f".param vdd={spice_number(corner.vdd)}", f".temp {spice_number(corner.temp)}",
                      f".include {Path(card).resolve()}", body])


def block_deck(bench, corner, netlist, bias_text, views=None):
    """A bench on sign-off's extracted netlist, with the KLU solver as sign-off uses it."""
    views = views_of(views)
    title, body = bench_parts(bench, views)
    body = body.replace(views.bias_include, bias_text.rstrip("\n"))
    try:
        kit = header(corner)
    except SpiceError as error:
        raise ModelError(str(error)) from error
    return "\n".join([title, kit.rstrip("\n"), ".option klu", f".include {Path(netlist).resolve()}", body])


def run_jobs(jobs, parallel):
    try:
        return run_many(jobs, parallel)
    except SpiceError as error:
        raise ModelError(str(error)) from error


def measure_pins(chosen, corners, netlist, bias_text, parallel=None, log=print, views=None):
    """The pins and output range of the extracted block at each card's corner."""
    # Run a crossing on its process models alone. It moves only the MIM capacitors (the block holds
    # no kit resistor), which these DC and 10 kHz figures do not see.
    jobs, keys = [], []
    for name in chosen:
        for bench, names in PIN_FIGURES.items():
            deck = block_deck(bench, corners[name], netlist, bias_text, views)
            jobs.append((deck, f"behavioural_block_{bench}_{name}", names))
            keys.append(name)
    log(f"measuring the pins of the extracted block at {len(chosen)} corners: {len(jobs)} ngspice runs")
    pins = {name: {} for name in chosen}
    for name, result in zip(keys, run_jobs(jobs, parallel)):
        pins[name].update(result.figures)
    return pins


@dataclass(frozen=True)
class Inputs:
    views: object
    run: SignoffRun
    corners: dict
    values: dict
    bias_text: str
    ibias: float


def read_inputs(report=None, views=None, bias=None):
    """Every input of the cards and the check, read and cross-checked before anything runs."""
    views = views_of(views)
    bias = Path(bias or views.bias)
    run = read_report(report, views)
    corners = all_corners(views)
    values = read_values(run.values, corners)
    check_run(values, run)
    bias_text, ibias = read_bias(bias)
    if hashlib.sha256(bias_text.encode()).hexdigest() != run.bias_hash:
        raise ModelError(f"{shown(bias)} differs from the one sign-off ran with ({run.report}); run the netlist step "
                         "and sign-off again")
    if not run.netlist.is_file():
        raise ModelError(f"the extracted netlist {run.netlist} named by {run.report} does not exist")
    for bench in ("ac", "loop", "slew", "supply", "offset", "sc_step", *PIN_FIGURES):
        bench_parts(bench, views)
    check_source(views)
    return Inputs(views, run, corners, values, bias_text, ibias)


def write_cards(inputs, parallel=None, out=None, log=print):
    """One card for typical and for each row's worst corner, written under build/ and moved into place."""
    views = inputs.views
    out = Path(out or views.cards)
    chosen = card_corners(inputs.values)
    pins = measure_pins(chosen, inputs.corners, inputs.run.netlist, inputs.bias_text, parallel, log, views)
    staged = Path(out).parent / "staged" / Path(out).name
    shutil.rmtree(staged, ignore_errors=True)
    staged.mkdir(parents=True)
    cards = {}
    for name, rows in chosen.items():
        figures = corner_figures(inputs.values, name, inputs.corners, offset_worst=OFFSET_ROW in rows)
        check_range(pins[name], inputs.corners[name])
        parameters = model_parameters(figures, pins[name], inputs.ibias)
        (staged / f"{name}.lib").write_text(card_text(inputs.run, inputs.corners[name], rows, figures, pins[name],
                                                      parameters, views))
        cards[name] = {"rows": rows, "figures": figures, "pins": pins[name], "parameters": parameters}
    shutil.rmtree(out, ignore_errors=True)
    staged.replace(out)
    for name, card in cards.items():
        log(f"wrote {shown(Path(out) / f'{name}.lib')} ({', '.join(card['rows'])})")
    return cards


def judge(model, block):
    """Each compared figure of the model against the block's, with its tolerance and verdict."""
    verdicts = {}
    for figure, (tolerance, kind) in TOLERANCES.items():
        if figure not in model or figure not in block:
            raise ModelError(f"no {figure} to compare (model {model.get(figure)}, block {block.get(figure)})")
        ours, theirs = model[figure], block[figure]
        if not (math.isfinite(ours) and math.isfinite(theirs)):
            raise ModelError(f"{figure} is not finite: model {ours}, block {theirs}")
        if kind == "fraction":
            if theirs == 0:
                raise ModelError(f"the block's {figure} is zero, so no fraction can be taken")
            error = ours / theirs - 1
        else:
            error = ours - theirs
        verdicts[figure] = {"model": ours, "block": theirs, "error": error, "tolerance": tolerance, "kind": kind,
                            "met": abs(error) <= tolerance}
    return verdicts


def pole_product(parameters):
    """Gain times the dominant pole, in MHz, from the model's own parameters."""
    return 10 ** (parameters["gain_db"] / 20) * parameters["pole1"] / 1e6


def check(inputs, cards, osdi=None, out=None, parallel=None, log=print):
    """The model at typical against the extracted block's figures of the same run, and one SC step on both."""
    views = inputs.views
    osdi = Path(osdi or views.osdi)
    typical = inputs.corners["typical"]
    card = Path(out or views.cards) / "typical.lib"
    parameters = cards["typical"]["parameters"]
    block = dict(cards["typical"]["figures"])

    jobs = [(model_deck(bench, card, osdi, typical, inputs.bias_text, views), f"behavioural_model_{bench}",
             [ROWS[row][1] for row in ROWS if ROWS[row][0] == bench])
            for bench in ("ac", "loop", "slew", "supply", "offset")]
    jobs += [(model_deck("sc_step", card, osdi, typical, inputs.bias_text, views), "behavioural_model_sc_step",
              STEP_FIGURES),
             (block_deck("sc_step", typical, inputs.run.netlist, inputs.bias_text, views), "behavioural_block_sc_step",
              STEP_FIGURES)]
    log(f"running ac, loop, slew, supply, offset and sc_step on the model with {shown(card)}, "
        "and sc_step on the extracted block")
    results = run_jobs(jobs, parallel)
    model = {}
    for result in results[:-2]:
        model.update(result.figures)
    steps = {"model": results[-2].figures, "block": results[-1].figures}

    # The offset is judged against the model's own parameter
    block["vos_mv"] = parameters["vos"] * 1e3
    verdicts = judge(model, block)
    product = pole_product(parameters)
    return verdicts, steps, product


def check_text(inputs, verdicts, steps, product):
    run, views = inputs.run, inputs.views
    lines = [f"# {views.cell} behavioural model against the extracted block", "",
             f"Written by `ansatz-sizer check-model{views.option}` from the sign-off run {run.name} ({shown(run.report)}, "
             f"verdict {run.verdict}, written {run.written}). The block's figures are those of `spec/values.csv` "
             "at typical, and the model's are the same testbenches run on the Verilog-A model with the typical card.",
             "", "| Figure | Block, extracted | Model | Difference | Tolerance | Met |", "|---|---|---|---|---|---|"]
    for figure, verdict in verdicts.items():
        if verdict["kind"] == "fraction":
            difference, tolerance = f"{100 * verdict['error']:+.2f}%", f"{100 * verdict['tolerance']:g}%"
        else:
            difference, tolerance = f"{verdict['error']:+.3f}", f"{verdict['tolerance']:g}"
        lines.append(f"| {LABELS[figure]} | {verdict['block']:.4g} | {verdict['model']:.4g} | {difference} | "
                     f"{tolerance} | {'yes' if verdict['met'] else 'no'} |")
    model, block = steps["model"], steps["block"]
    lines += ["", f"Gain times the dominant pole is {product:.4g} MHz from the card's own parameters, against "
              f"{verdicts['ugbw_mhz']['model']:.4g} MHz measured on the model "
              f"({100 * (verdicts['ugbw_mhz']['model'] / product - 1):+.2f}%).", "",
              f"One SC integration step (`{shown(views.benches / 'sc_step.sp')}`, with the step and capacitors of its "
              "parameters) at typical, read at the end of the half period:", "", "| Output | Block, extracted | Model |", "|---|---|---|",
              f"| at the end of phase 1, V | {block['out_start_v']:.5f} | {model['out_start_v']:.5f} |",
              f"| at the end of phase 2, V | {block['out_end_v']:.5f} | {model['out_end_v']:.5f} |",
              f"| step, mV | {block['out_step_mv']:.3f} | {model['out_step_mv']:.3f} |"]
    return "\n".join(lines) + "\n"


def log_verdicts(verdicts, log=print):
    for figure, verdict in verdicts.items():
        shown_error = f"{100 * verdict['error']:+.2f}%" if verdict["kind"] == "fraction" else f"{verdict['error']:+.3f}"
        log(f"{LABELS[figure]:34s} block {verdict['block']:10.4g}  model {verdict['model']:10.4g}  "
            f"{shown_error:>9s}  {'met' if verdict['met'] else 'MISSED'}")


def arguments(prog, argv):
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--requirement", default=REQUIREMENT, help="requirement whose [block] cell is modelled")
    parser.add_argument("--report", default=None, help="sign-off report.json (default: build/signoff/CELL/)")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs in parallel")
    return parser.parse_args(argv)


def requirement_views(requirement):
    try:
        return cell_views(requirement)
    except RequirementError as error:
        raise ModelError(str(error)) from error


def source_main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer model-source")
    parser.add_argument("--requirement", default=REQUIREMENT, help="requirement whose [block] cell is modelled")
    args = parser.parse_args(argv)
    try:
        views = requirement_views(args.requirement)
        text = source_text(views)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        print("model-source failed: nothing was written")
        return 2

    # Write under build/, then move into place
    staged = views.output("behavioural") / "staged" / views.source.name
    staged.parent.mkdir(parents=True, exist_ok=True)
    staged.write_text(text)
    views.source.parent.mkdir(parents=True, exist_ok=True)
    staged.replace(views.source)
    print(f"wrote {shown(views.source)}")
    return 0


def cards_main(argv=None):
    args = arguments("ansatz-sizer model-cards", argv)
    try:
        views = requirement_views(args.requirement)
        inputs = read_inputs(args.report, views)
        compile_model(views=views)
        write_cards(inputs, args.jobs)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


def check_main(argv=None):
    args = arguments("ansatz-sizer check-model", argv)
    try:
        views = requirement_views(args.requirement)
        inputs = read_inputs(args.report, views)
        osdi = compile_model(views=views)
        cards = write_cards(inputs, args.jobs)
        verdicts, steps, product = check(inputs, cards, osdi, parallel=args.jobs)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        print("model check failed: it could not run")
        return 2

    log_verdicts(verdicts)
    report = views.check_report
    staged = report.parent / "staged" / report.name
    staged.write_text(check_text(inputs, verdicts, steps, product))
    staged.replace(report)
    print(f"SC step at typical: block {steps['block']['out_step_mv']:.3f} mV, "
          f"model {steps['model']['out_step_mv']:.3f} mV")
    print(f"wrote {shown(report)}")
    missed = [LABELS[figure] for figure, verdict in verdicts.items() if not verdict["met"]]
    if abs(verdicts["ugbw_mhz"]["model"] / product - 1) > POLE_PRODUCT_FRACTION:
        missed.append("unity-gain frequency against gain times the dominant pole")
    if missed:
        print(f"model check failed at typical: {'; '.join(missed)}")
        return 1
    print(f"model check passed at typical against {inputs.run.name}")
    return 0
