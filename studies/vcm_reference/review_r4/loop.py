"""Loop gain of the reference buffer"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from common import *

# Break MB2's gate onto vfbk and CFF's pin plate onto vcff
BROKEN = (NETLIST.replace(".SUBCKT integrator_ota\n+ vinp vinn vout vcm ibias vdd vss",
                          ".SUBCKT integrator_ota_broken\n+ vinp vinn vout vcm ibias vdd vss vfbk vcff")
          .replace("xMB2\n+ bdb vcm btail btail", "xMB2\n+ bdb vfbk btail btail")
          .replace("xCFF1\n+ bda vcm", "xCFF1\n+ bda vcff"))
assert BROKEN.count("vfbk") == 2 and BROKEN.count("vcff") == 2

# Loop broken, sampling capacitor switch resistance
CASES = (("main_connected", "main", 100), ("main_open", "main", 1e12),
         ("local_connected", "local", 100), ("local_open", "local", 1e12))


def analysis(label, rsw, first, second):
    crossing = f"wrdata {label}.txt loop_mag loop_phase\n" if label.startswith("local") else f"""meas ac phase_{label} find loop_phase when loop_mag=1 fall=1
meas ac ugf_mhz_{label} find frequency_mhz when loop_mag=1 fall=1
let pm_{label} = 180 + phase_{label}
print pm_{label}
"""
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


def body(kind, cases):
    tie = "vtie vcff vcm dc 0" if kind == "main" else "vtie vfbk vcm dc 0"
    node = "vfbk" if kind == "main" else "vcff"
    text = f"""vdd vdd 0 {{vdd}}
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
    for label, _, rsw in cases:
        text += analysis(label, rsw, f"ac{number}", f"ac{number + 1}")
        number += 2
    return text + ".endc\n.end\n"


def one(job):
    name, kind = job
    cases = [c for c in CASES if c[1] == kind]
    text = f"* buffer loop gain of R4, {kind}\n" + header(CORNERS[name]) + INCLUDES + "\n" + BROKEN + "\n" + body(kind, cases)
    save(text, f"loop_{kind}_{name}")
    try:
        result = run(text, f"loop_{kind}_{name}", tuple(f"peak_db_{c[0]}" for c in cases))
    except Exception as error:
        return name, kind, f"ERROR {str(error)[:600]}"
    figures = dict(result.figures)
    # Read every unity crossing of the local loop from its written curve
    for label, where, _ in cases:
        if where != "local":
            continue
        data = np.loadtxt(result.folder / f"{label}.txt")
        frequency, magnitude, phase = data[:, 0], data[:, 1], data[:, 3]
        above = magnitude >= 1
        crossings = [(frequency[i] / 1e6, 180 + phase[i]) for i in range(1, len(above)) if above[i] != above[i - 1]]
        figures[f"crossings_{label}"] = crossings
    return name, kind, figures


if __name__ == "__main__":
    with ThreadPoolExecutor(int(sys.argv[2]) if len(sys.argv) > 2 else 3) as pool:
        for name, kind, f in pool.map(one, [(n, k) for n in names(sys.argv[1]) for k in ("main", "local")]):
            if not isinstance(f, dict):
                print(name, kind, f, flush=True)
                continue
            print(f"{name:13s}", " | ".join((f"{c[0]}: pm {f['pm_' + c[0]]:6.1f} ugf {f['ugf_mhz_' + c[0]]:7.2f} MHz" if c[1] == "main" else c[0] + " crossings (MHz, 180+phase) " + str([(round(a, 2), round(b, 1)) for a, b in f['crossings_' + c[0]]])) + f" dc {f['dc_gain_db_' + c[0]]:5.1f} dB peak {f['peak_db_' + c[0]]:5.1f} dB"
                                         for c in CASES if c[1] == kind), flush=True)
