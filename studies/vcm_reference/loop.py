"""Loop gain of the reference buffer"""

import re
import sys

import numpy as np

from common import CORNERS, INCLUDES, finish, header, instances, names, netlist, run_all, say

# Loop broken, sampling capacitor switch resistance
CASES = (("main_connected", "main", 100), ("main_open", "main", 1e12),
         ("local_connected", "local", 100), ("local_open", "local", 1e12))


def broken():
    """The cell with every finger of MB2 fed from vfbk and CFF's pin plate on vcff."""
    text = netlist().replace(".SUBCKT integrator_ota\n+ vinp vinn vout vcm ibias vdd vss",
                             ".SUBCKT integrator_ota_broken\n+ vinp vinn vout vcm ibias vdd vss vfbk vcff", 1)
    text, gates = re.subn(r"^(xMB2_\d+\n\+ bdb) vcm (btail btail)", r"\1 vfbk \2", text, flags=re.M)
    text, plates = re.subn(r"^(xCFF1\n\+ bda) vcm", r"\1 vcff", text, flags=re.M)
    if gates != len(instances("MB2")) or plates != 1 or "integrator_ota_broken" not in text:
        raise SystemExit(f"broke the loop at {gates} of {len(instances('MB2'))} MB2 fingers and {plates} CFF plates")
    return text


def analysis(label, rsw, first, second):
    if label.startswith("local"):
        crossing = f"wrdata {label}.txt loop_mag loop_phase\n"
    else:
        crossing = (f"meas ac phase_{label} find loop_phase when loop_mag=1 fall=1\n"
                    f"meas ac ugf_mhz_{label} find frequency_mhz when loop_mag=1 fall=1\n"
                    f"let pm_{label} = 180 + phase_{label}\nprint pm_{label}\n")
    return f"""alter rsw = {rsw}
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 40 100 10g
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 100 10g
let voltage_ratio = -{first}.v(vcm) / {first}.v(vbreak)
let current_ratio = (1 + {second}.vinject#branch) / (-{second}.vinject#branch)
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
let frequency_mhz = real(frequency) / 1e6
{crossing}let dc_gain_db_{label} = db(loop_mag[0])
let peak_db_{label} = db(vecmax(loop_mag))
print dc_gain_db_{label} peak_db_{label}
"""


def deck(name, kind):
    node, tie = ("vfbk", "vtie vcff vcm dc 0") if kind == "main" else ("vcff", "vtie vfbk vcm dc 0")
    text = f"""* buffer loop gain of R4, {kind}
{header(CORNERS[name])}{INCLUDES}
{broken()}
vdd vdd 0 {{vdd}}
.nodeset v(vout)={{vdd - 0.8}} v(vcm)={{vdd - 0.8}}
ib ibias 0 {{ibias}}
xdut vcm vout vout vcm ibias vdd 0 vfbk vcff integrator_ota_broken
cl vout 0 {{cload}}
vinject vbreak vcm dc 0 ac 1
vname {node} vbreak dc 0
{tie}
iinject 0 vcm dc 0 ac 0
rsw vcm top 100
cs top 0 1p
.control
"""
    number = 1
    for label, _, rsw in (case for case in CASES if case[1] == kind):
        text += analysis(label, rsw, f"ac{number}", f"ac{number + 1}")
        number += 2
    return text + ".endc\n.end\n"


def crossings(folder, label):
    """Every unity crossing of the local loop, from its written curve."""
    data = np.loadtxt(folder / f"{label}.txt")
    frequency, above, phase = data[:, 0], data[:, 1] >= 1, data[:, 3]
    return [(round(float(frequency[i]) / 1e6, 2), round(float(180 + phase[i]), 1)) for i in range(1, len(above)) if above[i] != above[i - 1]]


def line(name, kind, result):
    f, parts = result.figures, []
    for label, where, _ in CASES:
        if where != kind:
            continue
        if kind == "main":
            head = f"{label}: pm {f['pm_' + label]:6.1f} ugf {f['ugf_mhz_' + label]:7.2f} MHz"
        else:
            head = f"{label} crossings (MHz, 180+phase) {crossings(result.folder, label)}"
        parts.append(head + f" dc {f['dc_gain_db_' + label]:5.1f} dB peak {f['peak_db_' + label]:5.1f} dB")
    return f"{name:13s} " + " | ".join(parts)


# Usage: python loop.py CORNERS
if __name__ == "__main__":
    chosen = [(name, kind) for name in names(sys.argv[1]) for kind in ("main", "local")]
    jobs = [(deck(name, kind), f"loop_{kind}_{name}", tuple(f"peak_db_{c[0]}" for c in CASES if c[1] == kind))
            for name, kind in chosen]
    for (name, kind), result in zip(chosen, run_all(jobs)):
        say(f"{name} {kind} {result}" if isinstance(result, str) else line(name, kind, result))
    finish()
