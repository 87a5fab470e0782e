import sys
from concurrent.futures import ThreadPoolExecutor

from common import *

PROBE = (PROPOSAL.replace("+ vinp vinn vout vcm ibias vdd vss", "+ vinp vinn vout vcm ibias vdd vss vfbk")
         .replace("xMB2 vcm vcm btail btail", "xMB2 vcm vfbk btail btail"))
assert PROBE.count("vfbk") == 2


def analysis(label, rsw):
    return f"""alter rsw = {rsw}
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 50 1k 10g
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 50 1k 10g
let voltage_ratio = -{{first}}.v(vcm) / {{first}}.v(vfbk)
let current_ratio = (1 + {{second}}.vinject#branch) / (-{{second}}.vinject#branch)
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
.control
"""
    text += analysis("connected", 100).replace("{first}", "ac1").replace("{second}", "ac2")
    text += analysis("open", 1e12).replace("{first}", "ac3").replace("{second}", "ac4")
    return text + ".endc\n.end\n"


def one(corner):
    name = f"buffer_loop_{corner}"
    text = deck("buffer loop gain of R1, sampling capacitor on and off", corner, body(), PROBE)
    save(text, name)
    try:
        return corner, run(text, name, ("pm_connected", "pm_open")).figures
    except Exception as error:
        return corner, f"ERROR {str(error)[:600]}"


if __name__ == "__main__":
    names = sys.argv[1].split(",") if len(sys.argv) > 1 else list(CORNERS)
    with ThreadPoolExecutor(max_workers=1) as pool:
        for corner, figures in pool.map(one, names):
            print(corner, figures, flush=True)
