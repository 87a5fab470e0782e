"""Common mode of the relaxed OTA"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from ansatz_sizer import netlist, spice  # noqa: E402
from ansatz_sizer.spice import SpiceError, corners_from_limits, run  # noqa: E402
from ansatz_sizer.verify import bench_deck  # noqa: E402

FIRST, SECOND = "integrator_ota", "relaxed_ota"
STUDY = ROOT / "build" / "studies" / "relaxed_vcm"
spice.RUNS = STUDY / "runs"
CORNERS = {corner.name: corner for corner in corners_from_limits(ROOT / "signoff" / f"{SECOND}.limits.toml")}

# Second integrator's sampling capacitor and the largest step it takes, from charge.py
CS2_PF = 0.7
X1_PEAK_V = 0.131

# Devices that set the amplifier's input window
WINDOW = ("M5", "M1", "M2", "M6", "M7")
FAILED = []


def say(text):
    print(text, flush=True)


def names(argument):
    chosen = list(CORNERS) if argument == "all" else argument.split(",")
    unknown = [name for name in chosen if name not in CORNERS]
    if unknown:
        raise SystemExit(f"no such corner: {', '.join(unknown)} (the corners are {', '.join(CORNERS)})")
    return chosen


def built(cell, folder=None):
    """Netlist folder of a cell: the one given, or a fresh netlist of its committed sizing under build/."""
    if folder:
        folder = Path(folder).resolve()
    else:
        folder = STUDY / "netlists" / cell
        netlist.write(ROOT / "designs" / cell / "sizing.toml", out_dir=folder)
    for part in (f"{cell}.spice", "bias.spice"):
        if not (folder / part).is_file():
            raise SystemExit(f"{folder} holds no {part}")
    return folder


def bias_values(folder):
    """The .param values of a bias.spice, by name."""
    found = dict(re.findall(r"(?m)^\.param (\w+) = (\S+)$", (Path(folder) / "bias.spice").read_text()))
    for key in ("ibias", "cload", "tclock"):
        if key not in found:
            raise SystemExit(f"{folder}/bias.spice has no {key}")
    return found


def finger(cell_folder, cell, name, instance="xdut"):
    """The ngspice path of the first finger of a device."""
    text = (Path(cell_folder) / f"{cell}.spice").read_text()
    match = re.search(rf"(?mi)^x{name}_1\n\+ [^\n]*\n\+ (sky130_fd_pr__\w+)", text)
    if not match:
        raise SystemExit(f"{cell}.spice has no instance x{name.lower()}_1")
    return f"@m.{instance}.x{name.lower()}_1.m{match[1]}"


def vcm_load(corner, folder, cell, first_share=True, second_share=True):
    """The vcm_load testbench on a cell's netlist, with the first integrator's share and the second
    integrator's sampling capacitor on both clock edges as asked, and the error at the end of each phase."""
    replace = []
    if not first_share:
        replace.append((r"(?m)^(vkick|s1|s2|cs) .*\n", ""))
    text = bench_deck(ROOT / "benches" / "vcm_load.sp", CORNERS[corner], folder, cell=FIRST)
    if cell != FIRST:
        # Put the first block's bench on the other cell, which has the same ports
        text, count = re.subn(rf"(?m)^(xdut .*|\.include .*/){FIRST}(\.spice)?$", rf"\g<1>{cell}\g<2>", text)
        if count != 2:
            raise SystemExit(f"benches/vcm_load.sp: expected the cell's include and instance, found {count} lines")
    for pattern, new in replace:
        text, count = re.subn(pattern, new, text)
        if count != 4:
            raise SystemExit(f"benches/vcm_load.sp: expected the four lines of the first share, found {count}")
    if second_share:
        # Precharge Cs2 x1 above the quiet vcm in one phase and share it in the next, one copy for each
        # edge. The phase-1 copy starts a period late, so the quiet level is read before any share.
        lines = [f"vswing2 level2 ref dc {X1_PEAK_V}",
                 "vphase1late p1l 0 pulse(0 1 {period} 1n 1n {period / 2 - 4n} {period})",
                 "s3 level2 top2 p1 0 sw_bench", "s4 top2 vcm p2 0 sw_bench", f"cs2 top2 0 {CS2_PF}p",
                 "s5 level2 top3 p2 0 sw_bench", "s6 top3 vcm p1l 0 sw_bench", f"cs3 top3 0 {CS2_PF}p"]
        if text.count(".model sw_bench") != 1:
            raise SystemExit("benches/vcm_load.sp: expected one sw_bench model")
        text = text.replace(".model sw_bench", "\n".join(lines) + "\n.model sw_bench", 1)
    extra = ["let t_end1 = 2.5 * period - 3.5e-9", "meas tran vcm_end1 find v(vcm) at=$&t_end1",
             "let error_phase1_uv = abs(vcm_end1 - vcm_quiet) * 1e6", "print vcm_quiet error_phase1_uv"]
    return text.replace(".endc", "\n".join(extra) + "\n.endc", 1)


def run_all(jobs, parallel):
    """Run (deck, name, figures) jobs some at a time, in order; a failed run comes back as its message."""
    def attempt(job):
        try:
            return run(*job)
        except (SpiceError, OSError) as error:
            FAILED.append(job[1])
            return f"ERROR {str(error)[:600]}"

    with ThreadPoolExecutor(parallel) as pool:
        yield from pool.map(attempt, jobs)


def finish():
    if FAILED:
        raise SystemExit(f"{len(FAILED)} runs failed: {', '.join(FAILED)}")
    say(f"runs are in {spice.RUNS.relative_to(ROOT)}")
