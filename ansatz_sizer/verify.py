"""Schematic verification over the corners"""

import argparse
import dataclasses
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import BUILD, ROOT
from . import netlist as netlist_step
from . import size as sizer
from .lut import TableError, load_tables
from .model.search import LEAST
from .prediction import DEVICES, predict
from .requirement import (CELL_TITLES, REQUIREMENT, RequirementError, default_cell, is_committed, load_requirement,
                          outputs)
from .sizing import SizingError, load
from .spice import TYPICAL, SpiceError, corners_from_limits, header, run_many
from .topology import MOSFETS

CONFIG = sizer.signoff_files()[1]
PENDING = ROOT / "signoff" / "pending"
REPORT = sizer.SIZING.with_name("verification.md")
WORK = BUILD / "verify"
SAMPLES = 30
SAMPLES_PER_DECK = 6
ROUNDS = 3
TOLERANCE = 0.15
# Bounds of the rows the prediction test also reports: dB, degrees and fractions. The slew
# prediction leaves out the charge the tail node takes during the edge, so it reads high.
OTHER_BOUNDS = {"gain_db": 2.0, "pm_deg": 2.0, "idd_ua": 0.05, "slew": 0.35, "vcm_v": 0.002}
FLOOR_ROW = "supply_current_floor"
FLOOR_END = "# End of supply floor"

# Bench figures of each binding row, with the sense of its limit
ROWS = {
    "gain": ("ac", "gain_db", "min"),
    "gain_at_step_low": ("swing", "gain_low_db", "min"),
    "gain_at_step_high": ("swing", "gain_high_db", "min"),
    "unity_gain_bandwidth": ("ac", "ugbw_mhz", "min"),
    "phase_margin": ("loop", "pm_deg", "min"),
    "slew_rise": ("slew", "sr_rise_vus", "min"),
    "slew_fall": ("slew", "sr_fall_vus", "min"),
    "supply_current": ("supply", "idd_ua", "max"),
    "input_offset": ("offset", "vos_mv", "max"),
}
TAIL_FIGURE = "tail_ua"


class VerifyError(Exception):
    pass


def bias_include(cell=None):
    """The line of a bench that includes the cell's bias parameters."""
    return f".include $ROOT/build/{cell or default_cell()}/bias.spice"


def floor_begin(cell=None):
    return f"# Supply floor, written by ansatz-sizer verify from designs/{cell or default_cell()}/verification.md"


def benches(config=CONFIG):
    """Deck benches of the sign-off configuration, name to deck path."""
    try:
        tables = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise VerifyError(f"cannot read benches from {config}: {error}") from error
    found = {}
    for bench in tables.get("bench", []):
        if "deck" in bench:
            found[bench["name"]] = ROOT / bench["deck"]
    for name, _, _ in ROWS.values():
        if name not in found:
            raise VerifyError(f"{config}: no deck bench named {name}")
    return found


def bench_deck(path, corner, built, control=(), cell=None):
    """A bench deck at one corner on a freshly written netlist of the cell."""
    cell = cell or default_cell()
    title, body = Path(path).read_text().split("\n", 1)
    include = bias_include(cell)
    if body.count(include) != 1:
        raise VerifyError(f"{path}: expected one '{include}'")
    body = body.replace(include, f".include {Path(built) / 'bias.spice'}")
    if control:
        if body.count(".endc") != 1:
            raise VerifyError(f"{path}: expected one .endc")
        body = body.replace(".endc", "\n".join(control) + "\n.endc")
    return "\n".join([title, header(corner).rstrip("\n"), f".include {Path(built) / f'{cell}.spice'}", body])


def mismatch_deck(corner, built, samples=SAMPLES, first=1, cell=None):
    """Copies of the block in unity feedback at their own vcm, each with its own mismatch draw."""
    cell = cell or default_cell()
    lines = [f"* {cell} offset, {samples} mismatch copies from {first}, {corner.name}", header(corner).rstrip("\n"),
             ".param MC_MM_SWITCH=1", f".include {Path(built) / f'{cell}.spice'}",
             f".include {Path(built) / 'bias.spice'}", "vdd vdd 0 {vdd}"]
    for index in range(first, first + samples):
        lines += [f"ib{index} ibias{index} 0 {{ibias}}",
                  f"xdut{index} vcm{index} vout{index} vout{index} vcm{index} ibias{index} vdd 0 {cell}",
                  f"cl{index} vout{index} 0 {{cload}}",
                  f".nodeset v(vout{index})={{vdd - 0.8}} v(vcm{index})={{vdd - 0.8}}"]
    lines += [".control", "op"]
    for index in range(first, first + samples):
        lines += [f"let vos{index}_mv = (v(vout{index}) - v(vcm{index})) * 1e3", f"print vos{index}_mv"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_total(name, field, fingers):
    """A field of a whole device in a bench, from its first finger times its finger count
    (the netlist writes one instance a finger, all alike outside mismatch runs)."""
    instance = netlist_step.finger_name(f"x{name}", 1).lower()
    return f"{fingers} * abs(@m.xdut.{instance}.m{MOSFETS[name][0]}[{field}])"


def tail_control(sizing):
    tail = device_total("M5", "id", sizing.device("M5").nf)
    return [f"let {TAIL_FIGURE} = {tail} * 1e6", f"print {TAIL_FIGURE}"]


def statistics(values):
    values = np.asarray(values, dtype=float)
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return {"mean_mv": mean, "sigma_mv": sigma, "vos_mv": max(abs(mean + 3 * sigma), abs(mean - 3 * sigma))}


def mismatch_jobs(corner, built, cell=None):
    """The mismatch copies of one corner, split over decks of their own seeds. Every finger carries its
    own draw, so one deck of every copy would need several GB."""
    jobs = []
    for part, first in enumerate(range(1, SAMPLES + 1, SAMPLES_PER_DECK)):
        count = min(SAMPLES_PER_DECK, SAMPLES + 1 - first)
        jobs.append((mismatch_deck(corner, built, count, first, cell), f"verify_mismatch_{corner.name}_{part + 1}",
                     [f"vos{index}_mv" for index in range(first, first + count)], part + 1))
    return jobs


def measure(sizing_path, corners, work=WORK, parallel=None, log=print):
    """Every deck bench at each corner and the mismatch copies, figures per corner."""
    built = Path(work) / "netlist"
    netlist_step.write(sizing_path, out_dir=built)
    sizing = load(sizing_path)
    decks = benches(sizer.signoff_files(sizing.cell)[1])
    jobs, keys = [], []
    for corner in corners:
        for name, path in decks.items():
            if name == "offset":
                continue
            control = tail_control(sizing) if name == "supply" else ()
            jobs.append((bench_deck(path, corner, built, control, sizing.cell), f"verify_{name}_{corner.name}", ()))
            keys.append((corner.name, name))
        for job in mismatch_jobs(corner, built, sizing.cell):
            jobs.append(job)
            keys.append((corner.name, "offset"))
    log(f"verifying on the schematic: {len(jobs)} ngspice runs")
    results = run_many(jobs, parallel)

    measured = {corner.name: {} for corner in corners}
    offsets = {corner.name: {} for corner in corners}
    for (corner, name), result in zip(keys, results):
        if name == "offset":
            offsets[corner].update(result.figures)
        else:
            measured[corner].update({f"{name}.{key}": value for key, value in result.figures.items()})
    for corner, figures in measured.items():
        samples = [offsets[corner].get(f"vos{index}_mv") for index in range(1, SAMPLES + 1)]
        if any(sample is None for sample in samples):
            raise VerifyError(f"{corner}: the mismatch decks printed {len(offsets[corner])} of {SAMPLES} samples")
        figures.update({f"offset.{key}": value for key, value in statistics(samples).items()})
        for row, (bench, figure, _) in ROWS.items():
            if f"{bench}.{figure}" not in figures:
                raise VerifyError(f"{corner}: bench {bench} printed no {figure}")
        if f"supply.{TAIL_FIGURE}" not in figures:
            raise VerifyError(f"{corner}: the supply bench printed no tail current")
    return measured


def judge(measured, row_limits, corners):
    """Worst figure of each row, its corner, and whether it meets the limit."""
    verdicts = {}
    for row, (bench, figure, sense) in ROWS.items():
        values = [(measured[corner.name][f"{bench}.{figure}"], corner.name) for corner in corners]
        value, corner = min(values) if sense == "min" else max(values)
        limit = row_limits[row]
        met = value >= limit if sense == "min" else value <= limit
        verdicts[row] = {"value": value, "corner": corner, "limit": limit, "sense": sense, "met": met}
    return verdicts


def supply_floor(measured):
    """Least clean supply current less half the least tail current, in uA."""
    least_supply = min(figures["supply.idd_ua"] for figures in measured.values())
    least_tail = min(figures[f"supply.{TAIL_FIGURE}"] for figures in measured.values())
    return least_supply - least_tail / 2, least_supply, least_tail


def raised_margins(margins, verdicts, given_up=()):
    """Margins after a round, each missed row raised by its miss and a little more.

    A row the sizer already gave up is left alone, because its miss is no error of the prediction."""
    raised = dict(margins)
    for row, verdict in verdicts.items():
        if verdict["met"] or row in given_up:
            continue
        value, limit = verdict["value"], verdict["limit"]
        if row in ("gain", "gain_at_step_low", "gain_at_step_high"):
            target = limit + 20 * math.log10(1 + margins["gain"]) + (limit - value) + 0.5
            raised["gain"] = max(raised["gain"], 10 ** ((target - limit) / 20) - 1)
        elif row == "phase_margin":
            raised["phase_margin_deg"] = margins["phase_margin_deg"] + (limit - value) + 1
        elif row in ("slew_rise", "slew_fall"):
            raised["slew"] = max(raised["slew"], margins["slew"] + (limit - value) / limit + 0.02)
        elif row == "unity_gain_bandwidth":
            raised[row] = margins[row] + (limit - value) / limit + 0.02
        elif row == "supply_current":
            raised[row] = margins[row] + (value - limit) / limit + 0.02
        elif row == "input_offset":
            raised[row] = (1 + margins[row]) * value / limit * 1.05 - 1
    return raised


def write_margins(path, margins):
    text = Path(path).read_text()

    # Edit the [margins] table alone, since other tables use the same keys
    found = re.search(r"(?ms)^\[margins\]\s*$(.*?)(?=^\[|\Z)", text)
    if not found:
        raise VerifyError(f"{path}: no [margins] table")
    table = found[1]
    for key, value in margins.items():
        table, count = re.subn(rf"(?m)^{key} = \S+$", f"{key} = {value:.4g}", table)
        if count != 1:
            raise VerifyError(f"{path}: expected one line '{key} = ...' in [margins]")
    Path(path).write_text(text[:found.start(1)] + table + text[found.end(1):])


def write_floor(floor, config=CONFIG, cell=None):
    """Put the supply floor row into the sign-off configuration, replacing an older one."""
    text = Path(config).read_text()
    begin = floor_begin(cell)
    block = "\n".join([begin, "[[spec]]", f'name = "{FLOOR_ROW}"', 'figure = "supply.idd_ua"',
                       f"min = {floor:.1f}", 'unit = "uA"',
                       'about = "least clean supply current over the corners less half the least tail current"',
                       FLOOR_END])
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(FLOOR_END), re.S)
    marker = "# Hand-over views"
    if pattern.search(text):
        text = pattern.sub(lambda _: block, text)
    elif marker in text:
        text = text.replace(marker, block + "\n\n" + marker)
    else:
        # Append the row to a configuration that has no hand-over views yet
        text = text.rstrip("\n") + "\n\n" + block + "\n"
    Path(config).write_text(text)


def pending_rows(path=PENDING, cell=None):
    rows = set()
    for line in Path(path).read_text().splitlines():
        found = re.match(rf"^{cell or default_cell()}:spec:(\S+)\s", line + " ")
        if found:
            rows.add(found[1])
    return rows


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True)
    except OSError:
        return "unknown commit"
    if head.returncode:
        return "unknown commit"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def report_text(rounds, measured, verdicts, floor, predicted_sigma, corners, command, source):
    lines = [f"# {CELL_TITLES[source['cell']]} schematic verification", "",
             f"Requirement `{source['requirement']}`, load {source['cload_pf']:g} pF, clock {source['clock_mhz']:g} MHz, "
             f"sizing `{source['sizing']}`.", "",
             f"Written by `{command}` at commit {commit()}. Every deck bench of "
             f"`signoff/{source['cell']}.toml` was run on the schematic netlist at each corner below, and the offset "
             f"from {SAMPLES} mismatch copies of the block, {SAMPLES_PER_DECK} a deck on seeds of their own.", ""]
    lines += ["## Rows", "", "| Row | Limit | Worst measured | Corner | Met |", "|---|---|---|---|---|"]
    for row, verdict in verdicts.items():
        bound = "at least" if verdict["sense"] == "min" else "at most"
        lines.append(f"| {row} | {bound} {verdict['limit']:g} | {verdict['value']:.2f} | {verdict['corner']} | "
                     f"{'yes' if verdict['met'] else 'no'} |")
    lines += ["", "## Every corner", "",
              "| Corner | Gain dB | Gain low dB | Gain high dB | UGBW MHz | PM deg | SR rise | SR fall | IDD uA | "
              "Tail uA | Offset mean mV | Offset sigma mV | Offset mV |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        figures = measured[corner.name]
        keys = ("ac.gain_db", "swing.gain_low_db", "swing.gain_high_db", "ac.ugbw_mhz", "loop.pm_deg", "slew.sr_rise_vus", "slew.sr_fall_vus",
                "supply.idd_ua", f"supply.{TAIL_FIGURE}", "offset.mean_mv", "offset.sigma_mv", "offset.vos_mv")
        lines.append(f"| {corner.name} | " + " | ".join(f"{figures[key]:.2f}" for key in keys) + " |")
    floor_value, least_supply, least_tail = floor
    where = f"It is the row `{FLOOR_ROW}` of `signoff/{source['cell']}.toml`." if source["committed"] else \
        "It is not written into the sign-off configuration, which belongs to the default requirement."
    lines += ["", "## Supply floor", "",
              f"The least supply current is {least_supply:.2f} uA and the least tail current {least_tail:.2f} uA, "
              f"so the floor is {floor_value:.1f} uA. {where}", ""]
    typical = measured[TYPICAL.name]
    ratio = predicted_sigma / typical["offset.sigma_mv"]
    lines += ["## Offset prediction", "",
              f"At typical the sizer predicts a sigma of {predicted_sigma:.3f} mV and the {SAMPLES} copies give "
              f"{typical['offset.sigma_mv']:.3f} mV, a ratio of {ratio:.3f}.", ""]
    lines += ["## Rounds", "", "| Round | Gain | UGBW | PM deg | Slew | Supply | Offset | Rows missed |",
              "|---|---|---|---|---|---|---|---|"]
    for index, (margins, missed) in enumerate(rounds, 1):
        lines.append(f"| {index} | {margins['gain']:.3f} | {margins['unity_gain_bandwidth']:.3f} | "
                     f"{margins['phase_margin_deg']:.2f} | {margins['slew']:.3f} | {margins['supply_current']:.3f} | "
                     f"{margins['input_offset']:.3f} | {', '.join(missed) or 'none'} |")
    return "\n".join(lines) + "\n"


def predicted_offset_sigma(sizing_path, requirement, corner=TYPICAL):
    """Predicted offset sigma at one corner, in mV."""
    tables = load_tables([corner])
    sizing = load(sizing_path)
    design = sizer.design_from_sizing(sizing)
    figures, _ = predict(tables, [corner], design, requirement, sizer.levels_of(sizing, [corner]), exact=False)
    return float(figures["sigma_mv"][0, 0])


def short_corners(sizing_path, requirement, corners, least=LEAST):
    """Typical and the two corners with the least predicted margin."""
    tables = load_tables(corners)
    sizing = load(sizing_path)
    design = sizer.design_from_sizing(sizing)
    figures, _ = predict(tables, corners, design, requirement, sizer.levels_of(sizing, corners), exact=True)
    row_limits = sizer.limits(least=least, cell=requirement.cell)
    names = sizer.worst_corners(figures, sizer.targets(row_limits, requirement), row_limits, corners)
    return [corners[0]] + [corner for corner in corners if corner.name in names]


def matching_sizing(sizing_path, requirement, clock_mhz):
    """Refuse a sizing whose load or clock differs from the requirement's."""
    sizing = load(sizing_path)
    if sizing.clock_mhz is None or abs(sizing.clock_mhz - clock_mhz) > 1e-9 * clock_mhz \
            or abs(sizing.cload_pf - requirement.cload * 1e12) > 1e-9:
        raise VerifyError(f"{sizing_path}: sized for {sizing.cload_pf:g} pF at {sizing.clock_mhz} MHz, but "
                          f"{requirement.source} asks for {requirement.cload * 1e12:g} pF at {clock_mhz:g} MHz; "
                          "size it from that requirement first")
    return sizing


def verify(requirement_path=REQUIREMENT, short=False, rounds=ROUNDS, parallel=None, log=print):
    """Size from the requirement and run every bench on the schematic. The default requirement's files are the
    committed ones; any other requirement sizes and reports into its own folder under build/."""
    requirement, study = sizer.check_requirement(requirement_path)
    cell = requirement.cell
    limits_path, config = sizer.signoff_files(cell)
    corners = corners_from_limits(limits_path)
    clock_mhz = study.loop.sample_rate / 1e6
    committed = is_committed(requirement_path)
    folder = outputs(requirement_path, cell)
    sizing_path, prediction_path, least = folder / sizer.SIZING.name, folder / sizer.REPORT.name, folder / LEAST.name
    row_limits = sizer.limits(least=least, cell=cell)
    history = []
    previous, unmet = None, ()
    for round_index in range(1, (1 if short else rounds) + 1):
        requirement = load_requirement(requirement_path)

        # The committed sizing is the sizer's own output from the default requirement, which CI writes again
        if not (short and committed):
            log(f"== round {round_index}: sizing from {requirement_path}")
            _, _, unmet = sizer.size(requirement_path, out=sizing_path, report=prediction_path, log=log,
                                     least=least, parallel=parallel)
            sizing_text = Path(sizing_path).read_text()
            if sizing_text == previous:
                log(f"round {round_index}: the raised margins leave the sizing unchanged, so the rounds stop")
                history.append((requirement.margins, ["sizing unchanged"]))
                break
            previous = sizing_text
        matching_sizing(sizing_path, requirement, clock_mhz)
        chosen = short_corners(sizing_path, requirement, corners, least) if short else corners
        log(f"== round {round_index}: {len(chosen)} corners: {', '.join(corner.name for corner in chosen)}")
        measured = measure(sizing_path, chosen, parallel=parallel, log=log)
        verdicts = judge(measured, row_limits, chosen)
        missed = [row for row, verdict in verdicts.items() if not verdict["met"]]
        history.append((requirement.margins, missed))
        for row, verdict in verdicts.items():
            log(f"{row}: worst {verdict['value']:.3f} at {verdict['corner']}, "
                f"{'met' if verdict['met'] else 'MISSED'}")
        if short or not missed or round_index == rounds:
            break
        write_margins(requirement_path, raised_margins(requirement.margins, verdicts, unmet))

    floor = supply_floor(measured)
    sigma = predicted_offset_sigma(sizing_path, requirement)
    command = "ansatz-sizer verify" + (" --short" if short else "") \
        + ("" if committed else f" --requirement {sizer.shown(requirement_path)}")
    source = {"requirement": sizer.shown(requirement_path), "cload_pf": requirement.cload * 1e12,
              "clock_mhz": clock_mhz, "sizing": sizer.shown(sizing_path), "committed": committed, "cell": cell}
    text = report_text(history, measured, verdicts, floor, sigma, chosen, command, source)
    out = (BUILD / cell / "verification_short.md" if committed else folder / "verification_short.md") if short \
        else folder / REPORT.name
    staged = BUILD / "verify" / f"{out.name}.staged"
    staged.parent.mkdir(parents=True, exist_ok=True)
    staged.write_text(text)
    out.parent.mkdir(parents=True, exist_ok=True)
    staged.replace(out)
    if committed and not short:
        write_floor(floor[0], config, cell)
    log(f"wrote {out}")
    return verdicts, floor


def check_prediction(sizing_path=sizer.SIZING, requirement_path=REQUIREMENT, work=WORK, log=print, corner=TYPICAL):
    """Predicted gm, gds and GBW at one corner against the operating point and AC run of the netlist."""
    requirement = load_requirement(requirement_path)
    requirement = dataclasses.replace(requirement, wiring={key: 0.0 for key in requirement.wiring})
    tables = load_tables([corner])
    sizing = load(sizing_path)
    design = sizer.design_from_sizing(sizing)
    figures, circuits = predict(tables, [corner], design, requirement, sizer.levels_of(sizing, [corner]),
                                exact=True, mim=False)
    circuit = circuits[0]

    built = Path(work) / "prediction"
    netlist_step.write(sizing_path, out_dir=built)
    cell = sizing.cell
    decks = benches(sizer.signoff_files(cell)[1])
    control, names = [], []
    for name in DEVICES:
        for field in ("gm", "gds"):
            control += [f"let {field}_{name.lower()} = {device_total(name, field, sizing.device(name).nf)}",
                        f"print {field}_{name.lower()}"]
            names.append(f"{field}_{name.lower()}")
    control += ["let vcm_v = v(vcm)", "print vcm_v"]
    jobs = [(bench_deck(decks["supply"], corner, built, control, cell), f"prediction_op_{corner.name}",
             names + ["idd_ua", "vcm_v"]),
            (bench_deck(decks["ac"], corner, built, cell=cell), f"prediction_ac_{corner.name}",
             ["gain_db", "ugbw_mhz"]),
            (bench_deck(decks["loop"], corner, built, cell=cell), f"prediction_loop_{corner.name}", ["pm_deg"]),
            (bench_deck(decks["slew"], corner, built, cell=cell), f"prediction_slew_{corner.name}",
             ["sr_rise_vus", "sr_fall_vus"])]
    operating, ac, loop, slew = run_many(jobs)

    # Relative checks of the small-signal values, within the prediction test's tolerance
    rows, failures = [], []
    for name in DEVICES:
        for field in ("gm", "gds"):
            predicted = float(circuit.op[name][field][0])
            simulated = operating.figures[f"{field}_{name.lower()}"]
            rows.append((f"{name} {field}", predicted, simulated))
    rows.append(("GBW MHz", float(figures["ugbw_mhz"][0, 0]), ac.figures["ugbw_mhz"]))
    log(f"{'quantity':12s} {'predicted':>12s} {'ngspice':>12s} {'error':>8s}")
    for label, predicted, simulated in rows:
        error = predicted / simulated - 1 if simulated else math.inf
        log(f"{label:12s} {predicted:12.4e} {simulated:12.4e} {100 * error:+7.1f}%")
        if not abs(error) <= TOLERANCE:
            failures.append(f"{label} off by {100 * error:+.1f}%")

    # Checks of the other predicted rows, each against its own bound
    others = (("gain dB", figures["gain_db"], ac.figures["gain_db"], "abs", OTHER_BOUNDS["gain_db"]),
              ("PM deg", figures["pm_deg"], loop.figures["pm_deg"], "abs", OTHER_BOUNDS["pm_deg"]),
              ("IDD uA", figures["idd_ua"], operating.figures["idd_ua"], "rel", OTHER_BOUNDS["idd_ua"]),
              ("vcm V", figures["vcm_v"], operating.figures["vcm_v"], "abs", OTHER_BOUNDS["vcm_v"]),
              ("SR rise", figures["sr_rise_vus"], slew.figures["sr_rise_vus"], "rel", OTHER_BOUNDS["slew"]),
              ("SR fall", figures["sr_fall_vus"], slew.figures["sr_fall_vus"], "rel", OTHER_BOUNDS["slew"]))
    for label, predicted, simulated, kind, bound in others:
        predicted = float(predicted[0, 0])
        error = predicted - simulated if kind == "abs" else predicted / simulated - 1
        shown = f"{error:+7.2f}" if kind == "abs" else f"{100 * error:+7.1f}%"
        log(f"{label:12s} {predicted:12.4e} {simulated:12.4e} {shown}")
        if not abs(error) <= bound:
            failures.append(f"{label} off by {shown.strip()}")
    if failures:
        log(f"prediction test failed at {corner.name}: {'; '.join(failures)}")
        return False
    log(f"prediction test passed at {corner.name}: gm, gds and GBW within {100 * TOLERANCE:.0f}%, the other rows within their bounds")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer verify")
    parser.add_argument("--requirement", default=REQUIREMENT)
    parser.add_argument("--short", action="store_true",
                        help="typical and the two worst predicted corners, one round, no files in designs/")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs in parallel")
    args = parser.parse_args(argv)
    try:
        verdicts, _ = verify(args.requirement, args.short, parallel=args.jobs)
    except (VerifyError, SpiceError, TableError, RequirementError, SizingError, sizer.SizerError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.short:
        allowed = pending_rows(cell=load_requirement(args.requirement).cell)
        failed = [row for row, verdict in verdicts.items() if not verdict["met"] and row not in allowed]
        if failed:
            print(f"error: rows missed on the schematic and not pending: {', '.join(failed)}", file=sys.stderr)
            return 1
    return 0


def check_main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer check-prediction")
    parser.add_argument("--requirement", default=REQUIREMENT)
    parser.add_argument("--sizing", default=None, help="sizing file (default: the requirement's output folder)")
    args = parser.parse_args(argv)
    try:
        sizing = args.sizing or outputs(args.requirement) / sizer.SIZING.name
        return 0 if check_prediction(sizing, args.requirement) else 1
    except (VerifyError, SpiceError, TableError, RequirementError, SizingError, sizer.SizerError) as error:
        print(f"error: {error}", file=sys.stderr)
        print("prediction test failed: it could not run")
        return 2
