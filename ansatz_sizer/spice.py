"""ngspice runner"""

import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ansatz_sizer import BUILD, ROOT, pdk_file
from ansatz_sizer.requirement import default_cell

LIMITS = ROOT / "signoff" / f"{default_cell()}.limits.toml"
RUNS = BUILD / "spice"

# Most ngspice runs at once in this process, whatever a caller asks for. Test workers share the
# cores, so each sets its own share here.
CONCURRENCY = None
KIT_LIBRARY = Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")

# The kit's own init lines. Without hsa an nf=20 device does not carry 20 fingers' current.
KIT_INIT = ("set ngbehavior=hsa", "set ng_nomodcheck")

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"^\s*(?P<name>[^\s=]+)\s*=\s*(?P<value>\S+)(?P<rest>.*)$")
MEASURE_TRAILER = re.compile(r"^(?:\s+[A-Za-z]+=\s*\S+)*\s*$")
SEED_OPTION = re.compile(r"(?im)^\s*\.options?\b.*?\bseed\s*=\s*(\S+)")

# Log lines that mark a broken run, matched without case
FAILURE_PATTERNS = [
    r"\berror\b", r"\bfatal\b", r"\bfailed\b", r"\baborted\b", r"could not find", r"no such vector",
    r"no such command", r"not available", r"not found", r"unknown", r"unrecognized", r"undefined",
    r"\binvalid\b", r"\bunable\b", r"\bcan'?not\b", r"can't", r"too small", r"singular matrix",
    r"converge", r"\bnan\b", r"\binf\b",
]
FAILURE = re.compile("|".join(FAILURE_PATTERNS), re.IGNORECASE)

# The op homotopy reports each stage it gives up on, and a later stage can still succeed.
# A final failure prints an error line of its own, so these warnings alone are let through,
# as are the title echo and the log file name, which are the run's own text.
RECOVERABLE = re.compile(r"^\s*Warning: (?:Dynamic gmin|True gmin|gmin|source) stepping failed\s*$"
                         r"|^Circuit: |^Comments and warnings go to log-file: ", re.IGNORECASE)


class SpiceError(Exception):
    def __init__(self, message, deck=None, log=None, failures=()):
        super().__init__(message)
        self.deck = deck
        self.log = log
        self.failures = tuple(failures)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


TYPICAL = Corner("typical", "tt", 1.5, 27)


@dataclass(frozen=True)
class Result:
    figures: dict
    deck: Path
    log: Path
    folder: Path


def corners_from_limits(path=LIMITS):
    path = Path(path)
    try:
        tables = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read corners from {path}: {error}") from error
    rows = tables.get("corner")
    if not isinstance(rows, list) or not rows:
        raise SpiceError(f"{path}: no [[corner]] tables")

    corners = []
    for index, row in enumerate(rows, 1):
        where = f"{path}: corner {index}"
        for key, kind in (("name", str), ("process", str), ("vdd", (int, float)), ("temp", (int, float))):
            if key not in row:
                raise SpiceError(f"{where}: missing '{key}'")
            if isinstance(row[key], bool) or not isinstance(row[key], kind):
                raise SpiceError(f"{where}: '{key}' has the wrong type: {row[key]!r}")
        if row["vdd"] <= 0:
            raise SpiceError(f"{where}: vdd must be positive: {row['vdd']!r}")
        corners.append(Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"])))

    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise SpiceError(f"{path}: corner names repeat")
    return tuple(corners)


def kit_library():
    try:
        return pdk_file(KIT_LIBRARY)
    except FileNotFoundError as error:
        raise SpiceError(f"kit models cannot be found: {error}") from error


def library_sections(library):
    return set(re.findall(r"(?im)^\.lib\s+(\S+)\s*$", library.read_text(errors="replace")))


def spice_number(value):
    return f"{value:.12g}"


def header(corner):
    library = kit_library()
    if corner.process not in library_sections(library):
        raise SpiceError(f"process '{corner.process}' of corner '{corner.name}' is not a section of {library}")
    return (f".lib {library} {corner.process}\n"
            f".temp {spice_number(corner.temp)}\n"
            f".param vdd={spice_number(corner.vdd)}\n")


def fresh_folder(name):
    if not re.fullmatch(r"[A-Za-z0-9_.+-]+", name) or name.startswith("."):
        raise SpiceError(f"run name '{name}' is not a plain file name")
    RUNS.mkdir(parents=True, exist_ok=True)
    taken = [int(found[1]) for found in
             (re.fullmatch(rf"{re.escape(name)}-(\d+)", entry.name) for entry in RUNS.iterdir()) if found]
    number = max(taken, default=0) + 1

    # Claim the folder with mkdir, so a parallel run that took the number moves on
    while True:
        folder = RUNS / f"{name}-{number}"
        try:
            folder.mkdir()
            return folder
        except FileExistsError:
            number += 1


def prepare_deck(deck_text, seed):
    text = re.sub(r"\$ROOT\b", lambda _: str(ROOT), deck_text)
    lines = text.split("\n")
    if lines[0].lstrip().startswith("."):
        raise SpiceError(f"the deck starts with '{lines[0].strip()}', which ngspice would read as its title")

    # Keep a seed the deck sets itself only when it is the one asked for
    own = SEED_OPTION.findall(text)
    if own:
        if any(value != str(seed) for value in own):
            raise SpiceError(f"the deck sets seed {', '.join(own)}, the run asks for seed {seed}")
        return text
    return "\n".join([lines[0], f".option seed={seed}", *lines[1:]])


def spiceinit(seed):
    return "\n".join([*KIT_INIT, "set num_threads=1", f"set rndseed={seed}"]) + "\n"


def parse_log(text):
    """Figures and failure lines of an ngspice log."""
    figures, failures = {}, []
    for line in text.splitlines():
        found = FIGURE_LINE.match(line)
        if found:
            name, value = found["name"].lower(), found["value"]
            if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
                failures.append(f"not a number: {line.strip()}")
                continue
            if MEASURE_TRAILER.match(found["rest"]):
                number = float(value)
                if name in figures and not math.isclose(figures[name], number, rel_tol=1e-5, abs_tol=1e-30):
                    failures.append(f"'{name}' printed twice with different values: {figures[name]!r}, {number!r}")
                figures[name] = number
                continue
        if FAILURE.search(line) and not RECOVERABLE.match(line):
            failures.append(line.strip())
    return figures, failures


def run(deck_text, name, figures=(), folder=None, seed=1):
    if isinstance(seed, bool) or not isinstance(seed, int) or seed <= 0:
        raise SpiceError(f"seed must be a positive whole number, not {seed!r}")
    text = prepare_deck(deck_text, seed)

    # Set up the run folder
    if folder is None:
        folder = fresh_folder(name)
    else:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if any(folder.iterdir()):
            raise SpiceError(f"run folder {folder} is not empty, and a run folder is never reused")
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text if text.endswith("\n") else text + "\n")
    (folder / ".spiceinit").write_text(spiceinit(seed))

    # Run batch ngspice on one thread
    # With -o ngspice writes its output and its warnings line by line into one file. Plain
    # redirection buffers the two streams apart, and a figure line could be split by a warning.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        completed = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace")
    except OSError as error:
        raise SpiceError(f"ngspice could not be started for deck {deck} (log {log}): {error}",
                         deck, log) from error

    # Append what still went to the console
    with open(log, "a") as output:
        output.write(f"\n* console\n{completed.stdout}")

    # Judge the log
    found, failures = parse_log(log.read_text(errors="replace"))
    problems = []
    if completed.returncode != 0:
        problems.append(f"ngspice exited with status {completed.returncode}")
    problems += failures
    requested = [figure.lower() for figure in ([figures] if isinstance(figures, str) else figures)]
    problems += [f"figure '{figure}' was not printed" for figure in requested if figure not in found]
    if problems:
        listed = "\n  ".join(problems[:20])
        more = f"\n  ... and {len(problems) - 20} more" if len(problems) > 20 else ""
        raise SpiceError(f"ngspice run failed for deck {deck} (log {log}):\n  {listed}{more}", deck, log)
    return Result(found, deck, log, folder)


def run_many(jobs, parallel=None):
    jobs = list(jobs)
    for job in jobs:
        if not isinstance(job, (tuple, list)) or len(job) not in (3, 4):
            raise SpiceError(f"a job is (deck_text, name, figures) or (deck_text, name, figures, seed), "
                             f"not {job!r:.80}")
    count = os.cpu_count() if parallel is None else parallel
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise SpiceError(f"parallel must be a positive whole number, not {count!r}")
    if CONCURRENCY is not None:
        if isinstance(CONCURRENCY, bool) or not isinstance(CONCURRENCY, int) or CONCURRENCY < 1:
            raise SpiceError(f"the concurrency limit must be a positive whole number, not {CONCURRENCY!r}")
        count = min(count, CONCURRENCY)

    def attempt(job):
        deck_text, name, figures, seed = (*job, 1) if len(job) == 3 else job
        try:
            return run(deck_text, name, figures, seed=seed)
        except SpiceError as error:
            return error

    with ThreadPoolExecutor(max_workers=count) as pool:
        outcomes = list(pool.map(attempt, jobs))

    failures = [outcome for outcome in outcomes if isinstance(outcome, SpiceError)]
    if failures:
        listed = "\n".join(str(failure) for failure in failures)
        raise SpiceError(f"{len(failures)} of {len(jobs)} ngspice runs failed:\n{listed}", failures=failures)
    return outcomes
