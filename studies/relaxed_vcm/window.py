"""Input window of the relaxed OTA at its vcm source"""

import argparse

import numpy as np

from common import CORNERS, FIRST, SECOND, WINDOW, bias_values, built, finger, finish, names, run_all, say
from ansatz_sizer.spice import header

SHIFTS = (("mid", 0.0), ("low", -0.1), ("high", 0.1))


def deck(corner, case, first_folder, second_folder):
    """The relaxed OTA in unity feedback with its inputs at vcm plus a shift, vcm from the first block's pin
    (shared) or from its own (own)."""
    second = bias_values(second_folder)
    lines = [f"* relaxed OTA input window, vcm {case}", header(CORNERS[corner]).rstrip(),
             f".include {second_folder / f'{SECOND}.spice'}", "vdd vdd 0 {vdd}",
             f"ib2 ibias2 0 {second['ibias']}", f"cl2 vout 0 {second['cload']}", "vshift vinp vcm dc 0"]
    if case == "shared":
        first = bias_values(first_folder)
        lines += [f".include {first_folder / f'{FIRST}.spice'}", f"ib1 ibias1 0 {first['ibias']}",
                  f"xfirst vcm out1 out1 vcm ibias1 vdd 0 {FIRST}", f"cl1 out1 0 {first['cload']}",
                  f"xdut vinp vout vout own ibias2 vdd 0 {SECOND}",
                  ".nodeset v(out1)={vdd - 0.8} v(vcm)={vdd - 0.8} v(vout)={vdd - 0.8}"]
    else:
        lines += [f"xdut vinp vout vout vcm ibias2 vdd 0 {SECOND}", ".nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}"]
    paths = {name: finger(second_folder, SECOND, name) for name in WINDOW}
    lines.append(".control")
    for label, shift in SHIFTS:
        lines += [f"alter vshift dc = {shift}", "op"]
        for name, path in paths.items():
            lines += [f"let h_{name.lower()}_{label} = (abs({path}[vds]) - abs({path}[vdsat]) - 0.05) * 1e3",
                      f"print h_{name.lower()}_{label}"]
        if label == "mid":
            lines += ["let vcm_mid = v(vcm)", "print vcm_mid"]
    lines += [f"save {path}[vds] {path}[vdsat]" for path in paths.values()]
    lines += ["dc vshift -0.6 0.6 0.005"]
    lines += [f"let m_{name.lower()} = abs({path}[vds]) - abs({path}[vdsat]) - 0.05" for name, path in paths.items()]
    lines += ["wrdata window.txt " + " ".join(f"m_{name.lower()}" for name in WINDOW), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edges(folder, vcm):
    """Lowest and highest input common mode around vcm at which every window device keeps its margin."""
    data = np.loadtxt(folder / "window.txt")
    shift, good = data[:, 0], np.min(data[:, 1::2], axis=1) >= 0
    centre = int(np.argmin(abs(shift)))
    if not good[centre]:
        return float("nan"), float("nan")
    low = high = centre
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(shift) - 1 and good[high + 1]:
        high += 1
    return vcm + shift[low], vcm + shift[high]


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("case", choices=("shared", "own"))
    parser.add_argument("corners")
    parser.add_argument("--net", default=None, help="folder of the relaxed OTA's netlist and bias.spice (default: "
                                                     "a fresh netlist of its committed sizing)")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()
    chosen = names(args.corners)
    first_folder = built(FIRST) if args.case == "shared" else None
    second_folder = built(SECOND, args.net)
    jobs = [(deck(name, args.case, first_folder, second_folder), f"window_{args.case}_{name}", ("vcm_mid",))
            for name in chosen]
    for name, result in zip(chosen, run_all(jobs, args.jobs)):
        if isinstance(result, str):
            say(f"{name:13s} {result}")
            continue
        f = result.figures
        low, high = edges(result.folder, f["vcm_mid"])
        slack = min(f["vcm_mid"] - 0.1 - low, high - f["vcm_mid"] - 0.1) * 1e3
        least, where = min((f[f"h_{d.lower()}_{s}"], f"{d} at {s}") for d in WINDOW for s, _ in SHIFTS)
        say(f"{name:13s} vcm {f['vcm_mid']:.4f} V | window {low:.3f} V to {high:.3f} V, slack beyond the step "
            f"{slack:+6.1f} mV | least margin {least:+6.1f} mV ({where}) | "
            f"{'inside' if least >= 0 else 'OUTSIDE'}")
    finish()
