"""An OTA at the crossing corners"""

import argparse
import csv
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from ansatz_sizer import spice  # noqa: E402

DEFAULT_CONFIG = "signoff/integrator_ota.toml"
REQUIREMENTS = ROOT / "requirements"
PARALLEL = 3

# Set by configure() from the sign-off configuration
CELL = CONFIG = LIMITS = SCHEMATIC = EXTRACTED = BIAS_INCLUDE = WORK = None
NETLISTS = {}

PROCESSES = ("ss", "ff")
SKEWED = ("sf", "fs")
CAPS = ("typical", "high", "low")
TEMPERATURES = {"cold": -40.0, "hot": 125.0}
SUPPLIES = {"low": 1.35, "high": 1.65}

# The operating-point benches (supply, psrr, noise) time alike to within the spread between
# runs, so the choice is fixed here. supply is the operating point alone, which the other two
# also solve before their own sweep.
SHORTEST = "supply"
TIMING_SPREAD = 0.15

# Benches the MIM corner moves, run beside the shortest one
MOVED = ("loop", "ac", "slew")

STEPS = ["build", "time", "capacitance", "crossings", "skewed", "compare", "report"]

# Crossings rerun through signoff sim
COMPARED = (("ss_cold_low", "high"), ("ff_hot_low", "low"))

# Kit sections whose passive files stand for the MIM corner
CAP_SECTIONS = {"high": "hh", "low": "ll"}
PASSIVE = re.compile(r"/(?:continuous/parameters_(?:res|cap)_\w+|rescap/res_\w+)\.spice$")
MIM_PARAMETER = re.compile(r"(?m)^\.param\s+(sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*\{\s*(\S+?)\s*\+\s*corner_factor\s*\*\s*(\S+?)\s*\}")


class CrossingError(Exception):
    pass


def say(text):
    print(text, flush=True)


# Kit models

def section(name):
    """Cards of one section of the kit library, with whole include paths."""
    library = spice.kit_library()
    found = re.search(rf"(?ms)^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", library.read_text(errors="replace"))
    if not found:
        raise CrossingError(f"{library} has no section {name}")
    cards = []
    for line in found[1].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".include":
            path = (library.parent / words[1].strip("\"'")).resolve()
            if not path.is_file():
                raise CrossingError(f"section {name} of {library} includes {path}, which does not exist")
            cards.append(f".include {path}")
        elif words[0].lower() == ".param":
            cards.append(line.strip())
        else:
            raise CrossingError(f"section {name} of {library} holds '{line.strip()}', which this study does not expand")
    return cards


def models(process, cap):
    """The process section, with its passive files taken from the kit's hh or ll section for a MIM corner."""
    cards = section(process)
    if cap == "typical":
        return cards
    if cap not in CAP_SECTIONS:
        raise CrossingError(f"MIM corner '{cap}' is none of {', '.join(CAPS)}")

    # Swap the passive files in place, as signoff does for a corner with res and cap
    donor = [card for card in section(CAP_SECTIONS[cap]) if PASSIVE.search(card)]
    places = [index for index, card in enumerate(cards) if PASSIVE.search(card)]
    if len(places) != 4 or len(donor) != 4:
        raise CrossingError(f"sections {process} and {CAP_SECTIONS[cap]} do not each name four passive files")
    for index, card in zip(places, donor):
        cards[index] = card
    return cards


def header(process, cap, temp, vdd):
    return "\n".join([*models(process, cap), f".temp {spice.spice_number(temp)}",
                      f".param vdd={spice.spice_number(vdd)}"]) + "\n"


def mim_parameters(cap):
    """Area capacitance (F/um2) and plate growth (um) of the MIM at one corner, read from the kit's file."""
    files = [card.split()[1] for card in models("tt", cap) if "parameters_cap_" in card]
    if len(files) != 1:
        raise CrossingError(f"MIM corner {cap}: expected one continuous cap parameter file, found {files}")
    found = {name: float(base) + float(step) for name, base, step in MIM_PARAMETER.findall(Path(files[0]).read_text())}
    if set(found) != {"sw_cap_mim_ca", "sw_cap_mim_dw"}:
        raise CrossingError(f"{files[0]}: cannot read sw_cap_mim_ca and sw_cap_mim_dw")
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6, files[0]


# Sign-off benches and rows

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from error


def configure(config):
    """Cell, limits, netlists and run folder of one sign-off configuration."""
    global CELL, CONFIG, LIMITS, SCHEMATIC, EXTRACTED, NETLISTS, BIAS_INCLUDE, WORK
    path = (ROOT / config).resolve()
    settings = read_toml(path)
    cells = settings.get("library", {}).get("cells")
    if not isinstance(cells, list) or len(cells) != 1 or not isinstance(cells[0], str) or not cells[0]:
        raise CrossingError(f"{config}: [library] cells must name exactly one cell, not {cells!r}")
    include = settings.get("include")
    if not isinstance(include, str) or not include.endswith(".limits.toml"):
        raise CrossingError(f"{config}: include must name the cell's locked limits file, not {include!r}")
    limits = ROOT / include
    if not limits.is_file():
        raise CrossingError(f"{config}: the limits file {include} does not exist")
    CELL, CONFIG, LIMITS = cells[0], path, limits
    SCHEMATIC = ROOT / "build" / CELL / f"{CELL}.spice"
    EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
    NETLISTS = {"extracted": EXTRACTED, "schematic": SCHEMATIC}
    BIAS_INCLUDE = f".include $ROOT/build/{CELL}/bias.spice"
    WORK = ROOT / "build" / "studies" / "crossings" / CELL
    return settings


def requirement():
    """The committed requirement whose cell is CELL."""
    found = [path for path in sorted(REQUIREMENTS.glob("*.toml"))
             if read_toml(path).get("block", {}).get("cell") == CELL]
    if len(found) != 1:
        raise CrossingError(f"{len(found)} requirements under {REQUIREMENTS} name the cell {CELL}, not one")
    return found[0]


def benches():
    decks, commands = {}, {}
    for bench in read_toml(CONFIG).get("bench", []):
        if "deck" in bench:
            decks[bench["name"]] = ROOT / bench["deck"]
        elif "command" in bench:
            commands[bench["name"]] = bench["command"]
    if not decks:
        raise CrossingError(f"{CONFIG}: no deck benches")
    return decks, commands


def rows():
    """Every [[spec]] row of the limits and the configuration, as (name, bench, figure, sense, limit, unit, samples)."""
    found = []
    for path in (LIMITS, CONFIG):
        for row in read_toml(path).get("spec", []):
            bench, _, figure = row.get("figure", "").partition(".")
            for sense in ("min", "max"):
                if sense in row:
                    found.append((row["name"], bench, figure, sense, float(row[sense]), row.get("unit", ""),
                                  int(row.get("samples", 1))))
    if not found:
        raise CrossingError(f"no [[spec]] rows in {LIMITS} or {CONFIG}")
    return found


def bench_deck(path, head, netlist):
    title, body = Path(path).read_text().split("\n", 1)
    if body.count(BIAS_INCLUDE) != 1:
        raise CrossingError(f"{path}: expected one '{BIAS_INCLUDE}'")
    if re.search(r"(?im)^\s*\.(lib|temp)\b", body):
        raise CrossingError(f"{path}: the deck loads models or sets a temperature of its own")
    return "\n".join([title, head.rstrip("\n"), f".include {netlist}", body])


def check_inputs():
    for name, path in NETLISTS.items():
        if not path.is_file():
            raise CrossingError(f"the {name} netlist {path} is missing: run the build step first")
    text = EXTRACTED.read_text()
    if not re.search(rf"(?im)^\.subckt\s+{CELL}\b", text):
        raise CrossingError(f"{EXTRACTED} defines no subcircuit {CELL}")
    mims = sorted(re.findall(r"(?im)^x\S+\s.*sky130_fd_pr__cap_mim_m3_1\s+l=(\S+)\s+w=(\S+)", text))
    drawn = sorted(re.findall(r"(?ims)^x\S+\s*\n\+[^\n]*\n\+\s*sky130_fd_pr__cap_mim_m3_1\s*\n\+\s*w=(\S+)\s+l=(\S+)",
                              SCHEMATIC.read_text()))
    if not mims or sorted((float(w), float(l)) for l, w in mims) != sorted((float(w), float(l)) for w, l in drawn):
        raise CrossingError(f"the MIM sizes of {EXTRACTED} ({mims}) and {SCHEMATIC} ({drawn}) differ")


def fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    return folder


def write_table(path, header_row, table):
    temporary = path.with_suffix(path.suffix + ".part")
    with open(temporary, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(header_row)
        writer.writerows(table)
    os.replace(temporary, path)


# Step: build

def build():
    python = ROOT / ".venv" / "bin" / "python"
    # Build the views from the committed sizing, as make views does, so that the study judges the
    # sizing that sign-off judges
    flow = [str(python), "-m", "ansatz_sizer.cli", "run", "--requirement", str(requirement().relative_to(ROOT)),
            "--from-sizing"]
    for command in (["make", "venv"], flow, ["signoff", "extract", str(CONFIG.relative_to(ROOT))]):
        say(f"== {' '.join(command)}")
        if subprocess.run(command, cwd=ROOT).returncode != 0:
            raise CrossingError(f"'{' '.join(command)}' failed")


# Step: time each bench at typical on the extracted netlist

def time_benches():
    decks, commands = benches()
    samples = {bench: count for _, bench, _, _, _, _, count in rows()}
    head = spice.header(spice.TYPICAL)
    jobs = [(name, bench_deck(path, head, EXTRACTED)) for name, path in decks.items()]
    folder = fresh(WORK / "timing")
    folder.mkdir()
    (folder / "header.spice").write_text(head)

    # Run one at a time, so the child CPU time of each run is its own
    timed = []
    for name, deck in jobs:
        say(f"timing {name} at typical on the extracted netlist")
        before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
        spice.run(deck, name, folder=folder / name)
        wall = time.monotonic() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        timed.append((name, wall, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime))
    for name, command in commands.items():
        say(f"timing {name} at typical on the extracted netlist")
        place = folder / name
        place.mkdir()
        environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(EXTRACTED),
                           SIGNOFF_DIR=str(place), SIGNOFF_CORNER="typical", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.5",
                           SIGNOFF_TEMP="27", SIGNOFF_SEED="", OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
        before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=environment,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        wall = time.monotonic() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        (place / "command.log").write_text(done.stdout)
        if done.returncode != 0:
            raise CrossingError(f"bench {name} failed, see {place / 'command.log'}")
        timed.append((name, wall, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime))

    # Rank by CPU time for one corner of sign-off, the offset bench counting each of its samples
    table = [(name, f"{wall:.1f}", f"{cpu:.1f}", samples.get(name, 1), f"{cpu * samples.get(name, 1):.1f}")
             for name, wall, cpu in timed]
    table.sort(key=lambda entry: float(entry[4]))
    write_table(WORK / "timing.csv", ["bench", "wall_s", "cpu_s", "runs_per_corner", "cpu_s_per_corner"], table)
    for entry in table:
        say(f"{entry[0]:10s} wall {entry[1]:>7s} s  cpu {entry[2]:>7s} s  x{entry[3]:<3d} {entry[4]:>8s} s a corner")
    say(f"least time a corner: {table[0][0]}; crossings run {shortest()}")


def shortest():
    """SHORTEST, once the timing shows no bench clearly shorter."""
    path = WORK / "timing.csv"
    try:
        with open(path, newline="") as table:
            timed = {entry["bench"]: float(entry["cpu_s_per_corner"]) for entry in csv.DictReader(table)}
    except (OSError, KeyError, ValueError) as error:
        raise CrossingError(f"cannot read {path}: run the time step first ({error})") from error
    if SHORTEST not in timed:
        raise CrossingError(f"{path} holds no timing of {SHORTEST}")
    least = min(timed, key=timed.get)
    if timed[SHORTEST] > (1 + TIMING_SPREAD) * timed[least]:
        raise CrossingError(f"{least} took {timed[least]:.1f} s a corner and {SHORTEST} {timed[SHORTEST]:.1f} s, "
                            f"so {SHORTEST} is no longer the shortest bench")
    return SHORTEST


# Step: MIM capacitance against a hand calculation

def capacitance():
    instances = re.findall(r"(?ims)^(x\S+)\s*\n\+[^\n]*\n\+\s*sky130_fd_pr__cap_mim_m3_1\s*\n\+\s*w=(\S+)\s+l=(\S+)",
                           SCHEMATIC.read_text())
    if not instances:
        raise CrossingError(f"{SCHEMATIC} holds no MIM capacitor")
    jobs, expected = [], {}
    for cap in CAPS:
        area, growth, source = mim_parameters(cap)
        lines = [f"* {CELL} MIM capacitance, MIM {cap}", header("ss", cap, 27, 1.5).rstrip("\n"),
                 f".include {SCHEMATIC}", f".include {ROOT / 'build' / CELL / 'bias.spice'}",
                 "vdd vdd 0 {vdd}", "ib ibias 0 {ibias}", f"xdut vcm vout vout vcm ibias vdd 0 {CELL}",
                 ".nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}", ".control", "op"]
        for name, width, length in instances:
            figure = f"{name.lower()}_ff"
            lines += [f"let {figure} = @c.xdut.{name.lower()}.c1[capacitance] * 1e15", f"print {figure}"]
            expected[(cap, figure)] = area * (float(width) + growth) * (float(length) + growth) * 1e15
            say(f"MIM {cap}: {name} {width} x {length} um from the formula {expected[(cap, figure)]:.2f} fF "
                f"({area * 1e15:.3f} fF/um2, plate +{growth:.3f} um, {source})")
        lines += [".endc", ".end"]
        jobs.append(("\n".join(lines) + "\n", f"mim_{cap}", [f"{name.lower()}_ff" for name, _, _ in instances]))

    folder = fresh(WORK / "capacitance")
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(lambda job: spice.run(*job, folder=folder / job[1]), jobs))
    table, wrong = [], []
    for cap, result in zip(CAPS, results):
        for figure, value in result.figures.items():
            hand = expected[(cap, figure)]
            table.append((cap, figure.removesuffix("_ff"), f"{value:.3f}", f"{hand:.3f}"))
            say(f"MIM {cap}: {figure} ngspice {value:.3f} fF, from the formula {hand:.3f} fF")
            if not math.isclose(value, hand, rel_tol=1e-3):
                wrong.append(f"{cap} {figure}: {value:.3f} fF against {hand:.3f} fF")
    write_table(WORK / "capacitance.csv", ["cap", "instance", "ngspice_ff", "hand_ff"], table)
    if wrong:
        raise CrossingError("ngspice and the hand calculation differ: " + "; ".join(wrong))


# Step: crossings

def points(processes, caps):
    for process in processes:
        for cap in caps:
            for heat, temp in TEMPERATURES.items():
                for level, vdd in SUPPLIES.items():
                    yield f"{process}_{heat}_{level}", process, cap, temp, vdd


def crossings(processes, caps, name):
    decks, _ = benches()
    chosen = [shortest(), *MOVED]
    missing = [bench for bench in chosen if bench not in decks]
    if missing:
        raise CrossingError(f"{CONFIG} has no deck bench {', '.join(missing)}")
    wanted = {}
    for _, bench, figure, _, _, _, _ in rows():
        wanted.setdefault(bench, {})[figure] = True

    # Write every deck before the first run
    jobs = []
    for corner, process, cap, temp, vdd in points(processes, caps):
        head = header(process, cap, temp, vdd)
        for netlist, path in NETLISTS.items():
            for bench in chosen:
                key = (corner, cap, netlist, bench)
                jobs.append((key, bench_deck(decks[bench], head, path), list(wanted.get(bench, {}))))
    folder = fresh(WORK / name)
    folder.mkdir()
    # Start the extracted runs first, because they take longest
    jobs.sort(key=lambda job: (job[0][2] != "extracted", job[0][3] == chosen[0]))
    say(f"{name}: {len(jobs)} ngspice runs, {PARALLEL} at a time, benches {', '.join(chosen)}")

    def attempt(job):
        (corner, cap, netlist, bench), deck, figures = job
        label = f"{bench}_{corner}_cap{cap}_{netlist}"
        start = time.monotonic()
        try:
            result = spice.run(deck, label, figures, folder=folder / label)
            outcome = ("ok", result.figures, "")
        except spice.SpiceError as error:
            outcome = ("failed", {}, str(error).splitlines()[0])
        seconds = time.monotonic() - start
        say(f"  {label}: {outcome[0]} in {seconds:.0f} s "
            + " ".join(f"{figure} {outcome[1][figure]:.4g}" for figure in figures if figure in outcome[1]))
        return job[0], outcome, seconds

    with ThreadPoolExecutor(PARALLEL) as pool:
        outcomes = list(pool.map(attempt, jobs))

    table = []
    for (corner, cap, netlist, bench), (status, figures, reason), seconds in outcomes:
        for figure in wanted.get(bench, []):
            value = figures.get(figure)
            table.append((corner, cap, netlist, bench, figure, "" if value is None else f"{value:.6g}",
                          f"{seconds:.0f}", status, reason))
    write_table(WORK / f"{name}.csv", ["corner", "cap", "netlist", "bench", "figure", "value", "seconds", "status",
                                        "reason"], table)
    failed = [entry for entry in outcomes if entry[1][0] != "ok"]
    if failed:
        raise CrossingError(f"{len(failed)} of {len(outcomes)} runs failed, see {WORK / f'{name}.csv'}")
    say(f"wrote {WORK / f'{name}.csv'}")


# Step: the same runs through signoff sim

def compare():
    chosen = [shortest(), *MOVED]
    corners = {f"{corner}_cap{cap}": (corner, cap) for corner, cap in COMPARED}
    folder = fresh(WORK / "compare")
    folder.mkdir()
    lines = ['kind = "analog"', 'kit = "sky130"', "", "[library]", f'cells = ["{CELL}"]',
             f'layout = "build/{CELL}/{CELL}.gds"', f'schematic = "build/{CELL}/{CELL}.spice"',
             f'lef = ["build/{CELL}/{CELL}.lef"]', 'parasitics = "rc"', ""]
    # Solve with the options of the cell's own sign-off
    options = read_toml(CONFIG).get("spice", {}).get("options")
    if options:
        lines += ["[spice]", f'options = "{options}"', ""]
    lines += ["[[corner]]", 'name = "typical"', 'process = "tt"', "vdd = 1.5", "temp = 27"]
    for name, (corner, cap) in corners.items():
        process, heat, level = corner.split("_")
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {SUPPLIES[level]}",
                  f"temp = {TEMPERATURES[heat]:g}", f'res = "{cap}"', f'cap = "{cap}"']
    decks, _ = benches()
    for bench in chosen:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{decks[bench].relative_to(ROOT)}"']
    config = folder / "crossings.toml"
    config.write_text("\n".join(lines) + "\n")

    say(f"signoff sim of {', '.join(chosen)} at {', '.join(corners)} on the extracted netlist")
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *chosen, "--corner", ",".join(corners),
               "-j", str(PARALLEL), "--out", str((folder / "signoff").relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (folder / "sim.log").write_text(done.stdout)
    if done.returncode != 0:
        raise CrossingError(f"'{' '.join(command)}' failed, see {folder / 'sim.log'}")
    theirs = {}
    for bench, name, figures in re.findall(r"(?m)^(\w+) (\S+): (.*)$", done.stdout):
        if bench in chosen and name in corners:
            for figure, value in re.findall(r"(\w+)=(\S+?)(?:,|$)", figures):
                theirs[(corners[name], bench, figure)] = float(value)

    # Compare with this study's own extracted runs
    wanted = {}
    for _, bench, figure, _, _, _, _ in rows():
        if bench in chosen:
            wanted.setdefault(bench, {})[figure] = True
    with open(WORK / "crossings.csv", newline="") as table:
        ours = {((entry["corner"], entry["cap"]), entry["bench"], entry["figure"]): float(entry["value"])
                for entry in csv.DictReader(table) if entry["netlist"] == "extracted" and entry["status"] == "ok"}
    table, wrong = [], []
    for place in corners.values():
        for bench in chosen:
            for figure in wanted.get(bench, {}):
                key = (place, bench, figure)
                if key not in ours or key not in theirs:
                    raise CrossingError(f"{bench}.{figure} at {place[0]} MIM {place[1]} is missing from "
                                        f"{WORK / 'crossings.csv'} or from {folder / 'sim.log'}")
                table.append((*place, bench, figure, f"{ours[key]:.6g}", f"{theirs[key]:.6g}"))
                say(f"{place[0]} MIM {place[1]} {bench}.{figure}: study {ours[key]:.5g}, signoff sim {theirs[key]:.5g}")
                if not math.isclose(ours[key], theirs[key], rel_tol=2e-3, abs_tol=0.02):
                    wrong.append(f"{bench}.{figure} at {place[0]} MIM {place[1]}: {ours[key]:.5g} against {theirs[key]:.5g}")
    write_table(WORK / "compare.csv", ["corner", "cap", "bench", "figure", "study", "signoff_sim"], table)
    if wrong:
        raise CrossingError("the study's runs and signoff sim differ: " + "; ".join(wrong))


# Step: table and misses

def report():
    entries = []
    for name in ("crossings", "skewed"):
        path = WORK / f"{name}.csv"
        if path.is_file():
            with open(path, newline="") as table:
                entries += list(csv.DictReader(table))
    if not entries:
        raise CrossingError(f"no crossing results below {WORK}")
    values = {}
    for entry in entries:
        if entry["status"] != "ok" or not entry["value"]:
            raise CrossingError(f"{entry['bench']} {entry['corner']} MIM {entry['cap']} {entry['netlist']}: "
                                f"{entry['status']} {entry['reason']}")
        values[(entry["corner"], entry["cap"], entry["netlist"], f"{entry['bench']}.{entry['figure']}")] = float(entry["value"])
    judged = [row for row in rows() if any(key[3] == f"{row[1]}.{row[2]}" for key in values)]

    # Results table, extracted then schematic in each cell
    columns = list(dict.fromkeys(f"{bench}.{figure}" for _, bench, figure, _, _, _, _ in judged))
    units = {f"{bench}.{figure}": unit for _, bench, figure, _, _, unit, _ in judged}
    places = list(dict.fromkeys((key[0], key[1]) for key in values))
    lines = ["| Corner | MIM | " + " | ".join(f"{column} ({units[column]})" for column in columns) + " |",
             "|---|---|" + "---|" * len(columns)]
    for corner, cap in places:
        cells = []
        for column in columns:
            pair = [values.get((corner, cap, netlist, column)) for netlist in NETLISTS]
            cells.append(" / ".join("-" if value is None else f"{value:.2f}" for value in pair))
        lines.append(f"| {corner} | {cap} | " + " | ".join(cells) + " |")

    # Least margin and misses of each row
    misses, margins = [], ["| Row | Limit | Netlist | Worst | Corner | MIM | Margin |", "|---|---|---|---|---|---|---|"]
    for name, bench, figure, sense, limit, unit, _ in judged:
        for netlist in NETLISTS:
            found = [(limit - value if sense == "min" else value - limit, value, corner, cap)
                     for (corner, cap, where, column), value in values.items()
                     if column == f"{bench}.{figure}" and where == netlist]
            short, value, corner, _ = max(found)
            # Name every MIM corner that ties, because the DC figures do not move with it
            caps = ", ".join(cap for _, number, place, cap in found if place == corner and number == value)
            margins.append(f"| {name} | {sense} {limit:g} {unit} | {netlist} | {value:.2f} | {corner} | {caps} | "
                           f"{-short:.2f} |")
            misses += [f"{name} ({sense} {limit:g} {unit}): {where_corner} MIM {where_cap} {netlist} "
                       f"{number:.2f} {unit}, {gap:.2f} {unit} short"
                       for gap, number, where_corner, where_cap in sorted(found, reverse=True) if gap > 0]
    text = "\n".join(["Each cell holds the extracted figure, then the schematic figure.", "", *lines, "",
                      *margins, "", "Misses:" if misses else "No row is missed.",
                      *[f"- {miss}" for miss in misses]]) + "\n"
    path = WORK / "table.md"
    path.with_suffix(".part").write_text(text)
    os.replace(path.with_suffix(".part"), path)
    say(text)
    say(f"wrote {path}")


def main(argv=None):
    global PARALLEL
    parser = argparse.ArgumentParser(prog="python3 studies/crossings/crossings.py")
    parser.add_argument("steps", nargs="*", metavar="STEP", help=f"any of {', '.join(STEPS)}; by default every one")
    parser.add_argument("--config", default=DEFAULT_CONFIG, help=f"sign-off configuration of the cell (default {DEFAULT_CONFIG})")
    parser.add_argument("-j", "--jobs", type=int, default=PARALLEL, help=f"ngspice runs at once (default {PARALLEL})")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs must be 1 or more, not {args.jobs}")
    PARALLEL = args.jobs
    unknown = [step for step in args.steps if step not in STEPS]
    if unknown:
        parser.error(f"no step {', '.join(unknown)}; the steps are {', '.join(STEPS)}")
    args.steps = args.steps or STEPS
    try:
        configure(args.config)
        say(f"cell {CELL}, {CONFIG.relative_to(ROOT)} and {LIMITS.relative_to(ROOT)}, {PARALLEL} ngspice runs at once")
        if "build" in args.steps:
            build()
        check_inputs()
        for cap in CAPS:
            for process in PROCESSES + SKEWED:
                header(process, cap, 27, 1.5)
        if "time" in args.steps:
            time_benches()
        if "capacitance" in args.steps:
            capacitance()
        if "crossings" in args.steps:
            crossings(PROCESSES, CAPS, "crossings")
        if "skewed" in args.steps:
            crossings(SKEWED, CAPS, "skewed")
        if "compare" in args.steps:
            compare()
        if "report" in args.steps:
            report()
    except (CrossingError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
