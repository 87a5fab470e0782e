"""Common-mode reference study"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from ansatz_sizer import spice  # noqa: E402
from ansatz_sizer.spice import SpiceError, corners_from_limits, header, run  # noqa: E402

# Take the netlist folder from VCM_NET, so one script runs on the schematic, an extracted netlist or a changed sizing
NET = Path(os.environ.get("VCM_NET", ROOT / "build" / "integrator_ota")).resolve()
STUDY = ROOT / "build" / "studies" / "vcm_reference"
OUT = STUDY / NET.name
spice.RUNS = OUT / "runs"
JOBS = int(os.environ.get("VCM_JOBS", "2"))

CORNERS = {corner.name: corner for corner in corners_from_limits()}
INCLUDES = f".include {NET / 'bias.spice'}\n.include {NET / 'integrator_ota.spice'}"
TIGHT = ".option chgtol=1e-20 reltol=1e-5 abstol=1e-15 vntol=1e-8"
# Read the testbench's clock back from its own period parameter, so the study follows the bench
CLOCK = ".csparam study_period = {period}\n"
OTA_INSTANCE = "xdut vcm vout vout vcm ibias vdd 0 integrator_ota"

# Devices of the input window, and the reference's own devices
WINDOW = ("M5", "M1", "M2", "M6", "M7")
REFERENCE = ("MRN", "MRP", "MLA", "MLN", "MLP", "MLS", "MB1", "MB2", "MB3", "MB4", "MB5", "MB6", "MB7", "MB8", "MB9")

# One kit instance a finger: xNAME_k, its nodes, its model and its parameters
FINGER = re.compile(r"^x(\w+?)_(\d+)\n\+ ([^\n]*)\n\+ (sky130_fd_pr__\w+)\n\+ ([^\n]*)", re.M)
FAILED = []


def say(text):
    print(text, flush=True)


@cache
def netlist():
    for part in ("integrator_ota.spice", "bias.spice"):
        if not (NET / part).is_file():
            raise SystemExit(f"{NET} holds no {part}; build it with .venv/bin/ansatz-sizer netlist")
    return (NET / "integrator_ota.spice").read_text()


@cache
def fingers():
    found = {}
    for match in FINGER.finditer(netlist()):
        found.setdefault(match[1].upper(), []).append(match)
    return found


def instances(name):
    """Every finger of one device of the block, in the netlist's order."""
    if name not in fingers():
        raise SystemExit(f"{NET / 'integrator_ota.spice'} has no instance x{name}_1")
    return fingers()[name]


def device(name, instance="xdut", finger=1):
    return f"@m.{instance}.x{name.lower()}_{finger}.m{instances(name)[0][4]}"


def margin(name, instance="xdut"):
    """VDS - VDSAT - 50 mV of a device in mV, read on its first finger, which shares its nodes with the others."""
    path = device(name, instance)
    return f"(abs({path}[vds]) - abs({path}[vdsat]) - 0.05) * 1e3"


def total(name, field, instance="xdut"):
    """A device's parameter summed over its fingers, such as id or gds."""
    return "(" + " + ".join(f"abs({device(name, instance, k + 1)}[{field}])" for k in range(len(instances(name)))) + ")"


def names(argument):
    chosen = list(CORNERS) if argument == "all" else argument.split(",")
    unknown = [name for name in chosen if name not in CORNERS]
    if unknown:
        raise SystemExit(f"no such corner: {', '.join(unknown)} (the corners are {', '.join(CORNERS)})")
    return chosen


def bench(name, corner, extra="", tight=False, replace=()):
    """A testbench of benches/ on the study's netlist at one corner, with control lines added before .endc."""
    netlist()
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    for old, new in ((".include $ROOT/build/integrator_ota/bias.spice", INCLUDES), *replace):
        if old not in text:
            raise SystemExit(f"'{old}' is not in benches/{name}.sp")
        text = text.replace(old, new, 1)
    title, rest = text.split("\n", 1)
    if tight:
        rest = rest.replace(".control", TIGHT + "\n.control", 1)
    if extra:
        rest = rest.replace(".endc", extra.rstrip() + "\n.endc", 1)
    return title + "\n" + header(CORNERS[corner]) + rest


def vcm_load(corner, extra="", periods=None, tight=False, replace=()):
    """The vcm_load testbench, run for some periods when asked, printing its period and its sample time."""
    extra = "let clock_period = study_period\nlet study_sample = 3 * study_period - 3.5e-9\nprint clock_period study_sample\n" + extra
    text = bench("vcm_load", corner, extra, tight, replace).replace(".control", CLOCK + ".control", 1)
    if periods:
        stop = f"let study_stop = {periods} * study_period + 5e-9\ntran 0.5n $&study_stop 0 0.5n"
        text, count = re.subn(r"(?m)^tran 0\.5n \S+ 0 0\.5n$", stop, text)
        if count != 1:
            raise SystemExit("benches/vcm_load.sp holds no single 'tran 0.5n STOP 0 0.5n' line")
    return text


def custom(title, corner, body):
    netlist()
    return f"* {title}\n" + header(CORNERS[corner]) + INCLUDES + "\n" + body


def run_all(jobs):
    """Run (deck, name, figures) jobs JOBS at a time, in order; a failed run comes back as its message."""
    def attempt(job):
        try:
            return run(*job)
        except (SpiceError, OSError) as error:
            FAILED.append(job[1])
            return f"ERROR {str(error)[:600]}"

    with ThreadPoolExecutor(JOBS) as pool:
        yield from pool.map(attempt, jobs)


def each(labels, jobs):
    """Pair each label with its finished run, saying a failed run's message in its place."""
    for label, result in zip(labels, run_all(jobs)):
        if isinstance(result, str):
            say(f"{label} {result}")
        else:
            yield label, result


def rounded(figures, places=3):
    return {key: round(value, places) for key, value in figures.items()}


def finish():
    if FAILED:
        raise SystemExit(f"{len(FAILED)} runs failed: {', '.join(FAILED)}")
    say(f"runs are in {spice.RUNS.relative_to(ROOT)}")
