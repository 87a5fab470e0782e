"""Input common-mode window by simulation"""

import sys

import numpy as np

from common import REFERENCE, WINDOW, custom, device, finish, margin, names, run_all, say, total

SHIFTS = (("mid", 0.0), ("low", -0.1), ("high", 0.1))
CURRENTS = ("MB9", "MB6", "MLA", "MLS", "MB5")


def body():
    lines = ["vdd vdd 0 {vdd}",
             ".nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}",
             "ib ibias 0 {ibias}",
             "xdut vinp vout vout vcm ibias vdd 0 integrator_ota",
             "cl vout 0 {cload}",
             "vshift vinp vcm dc 0",
             ".control"]

    # Read margins at vcm and 0.1 V either side
    for label, shift in SHIFTS:
        lines += [f"alter vshift dc = {shift}", "op"]
        for name in WINDOW + (REFERENCE if label == "mid" else ()):
            lines += [f"let h_{name.lower()}_{label} = {margin(name)}", f"print h_{name.lower()}_{label}"]
        if label == "mid":
            lines += ["let vcm_mid = v(vcm)", "let level_mid = v(xdut.level)",
                      "let ibf_less_ibias_mv = (v(xdut.ibf) - v(ibias)) * 1e3",
                      "let offset_buffer_mv = (v(vcm) - v(xdut.level)) * 1e3", "let idd_ua = -i(vdd) * 1e6",
                      "print vcm_mid level_mid ibf_less_ibias_mv offset_buffer_mv idd_ua"]
            lines += [f"let id_{d.lower()}_ua = {total(d, 'id')} * 1e6\nprint id_{d.lower()}_ua" for d in CURRENTS]

    # Sweep the input common mode for the window edges
    lines += [f"save {device(name)}[vds] {device(name)}[vdsat]" for name in WINDOW]
    lines += ["dc vshift -0.6 0.6 0.005"]
    lines += [f"let m_{name.lower()} = abs({device(name)}[vds]) - abs({device(name)}[vdsat]) - 0.05" for name in WINDOW]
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


def line(name, result):
    f = result.figures
    low, high = edges(result.folder, f["vcm_mid"])
    slack = min(f["vcm_mid"] - 0.1 - low, high - f["vcm_mid"] - 0.1) * 1e3
    least, where = min((f[f"h_{d.lower()}_{s}"], f"{d}_{s}") for d in WINDOW for s, _ in SHIFTS)
    own = sorted((round(f[f"h_{d.lower()}_mid"], 1), d) for d in REFERENCE[2:])[:3]
    currents = " ".join(f"{d} {f[f'id_{d.lower()}_ua']:.3f}" for d in CURRENTS)
    return (f"{name:13s} vcm {f['vcm_mid']:.4f} level {f['level_mid']:.4f} buffer {f['offset_buffer_mv']:+6.2f} mV "
            f"idd {f['idd_ua']:.2f} | cm good {low:.3f}..{high:.3f} slack {slack:+6.1f} mV | "
            f"least window margin {least:+6.1f} mV at {where} | reference least {own} | {currents} uA | "
            f"ibf-ibias {f['ibf_less_ibias_mv']:+.3f} mV")


# Usage: python3 window.py CORNERS
if __name__ == "__main__":
    chosen = names(sys.argv[1])
    jobs = [(custom("input common-mode window of R4", name, body()), f"window_{name}", ("vcm_mid",)) for name in chosen]
    for name, result in zip(chosen, run_all(jobs)):
        say(f"{name} {result}" if isinstance(result, str) else line(name, result))
    finish()
