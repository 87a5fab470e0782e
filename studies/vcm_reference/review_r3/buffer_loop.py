import sys
from concurrent.futures import ThreadPoolExecutor

from common import *

BROKEN = (netlist(R3).replace("+ vinp vinn vout vcm ibias vdd vss", "+ vinp vinn vout vcm ibias vdd vss vfbk", 1)
          .replace("xMB2 db vcm btail btail", "xMB2 db vfbk btail btail"))
assert BROKEN.count("vfbk") == 2

CASES = (("connected", 100, 0), ("open", 1e12, 0), ("open_wire50f", 1e12, 50e-15))


def analysis(label, rsw, wire, first, second):
    return f"""alter rsw = {rsw}
alter cwire = {wire if wire else 1e-18}
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 50 1k 10g
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 50 1k 10g
let voltage_ratio = -{first}.v(vcm) / {first}.v(vfbk)
let current_ratio = (1 + {second}.vinject#branch) / (-{second}.vinject#branch)
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
let frequency_mhz = real(frequency) / 1e6
meas ac phase_{label} find loop_phase when loop_mag=1 fall=1
meas ac ugf_mhz_{label} find frequency_mhz when loop_mag=1 fall=1
let pm_{label} = 180 + phase_{label}
let dc_gain_db_{label} = db(loop_mag[0])
print pm_{label} dc_gain_db_{label}
"""


def body():
    text = f"""{BIAS}
vdd vdd 0 {{vdd}}
.nodeset v(vout)={{vdd - 0.8}} v(vcm)={{vdd - 0.8}}
ib ibias 0 {{ibias}}
xdut vcm vout vout vcm ibias vdd 0 vfbk integrator_ota
cl vout 0 {{cload}}
vinject vfbk vcm dc 0 ac 1
iinject 0 vcm dc 0 ac 0
rsw vcm top 100
cs top 0 1p
cwire vcm 0 1e-18
.control
"""
    number = 1
    for label, rsw, wire in CASES:
        text += analysis(label, rsw, wire, f"ac{number}", f"ac{number + 1}")
        number += 2
    return text + ".endc\n.end\n"


def one(name):
    text = custom("buffer loop gain of R3", name, body(), BROKEN)
    return name, attempt(text, f"buffer_loop_{name}", tuple(f"pm_{c[0]}" for c in CASES))


if __name__ == "__main__":
    names = sys.argv[1].split(",") if sys.argv[1] != "all" else list(CORNERS)
    with ThreadPoolExecutor(2) as pool:
        for name, f in pool.map(one, names):
            if not isinstance(f, dict):
                print(name, f, flush=True)
                continue
            print(name, " ".join(f"{c[0]}: pm {f['pm_' + c[0]]:.1f} ugf {f['ugf_mhz_' + c[0]]:.2f} MHz dc {f['dc_gain_db_' + c[0]]:.1f} dB" for c in CASES), flush=True)
