"""The vcm pin's noise at 10 kHz, split by device"""

import re
import sys

from common import OTA_INSTANCE, custom, each, finish, names, say

# Print the noise as power densities, so that the contributions of the devices add
BODY = f"""vdd vdd 0 {{vdd}}
.nodeset v(vout)={{vdd - 0.8}} v(vcm)={{vdd - 0.8}}
ib ibias 0 {{ibias}}
{OTA_INSTANCE}
cl vout 0 {{cload}}
itest 0 vcm dc 0 ac 1
.control
set sqrnoise
noise v(vcm) itest lin 1 10k 10k 1
setplot noise1
print all
.endc
.end
"""
# One term a finger, such as onoise.m.xdut.xmls_1.msky130_fd_pr__nfet_01v8_lvt.1overf
CONTRIBUTION = re.compile(r"^\s*onoise\.m\.xdut\.x(\w+?)_\d+\.m[^\s.]+(?:\.(\w+))?\s*=\s*(\S+)", re.M)


def split(log):
    total, flicker = {}, {}
    for name, part, value in CONTRIBUTION.findall(log):
        if not part:
            total[name] = total.get(name, 0.0) + float(value)
        elif part == "1overf":
            flicker[name] = flicker.get(name, 0.0) + float(value)
    if not total:
        raise SystemExit("the noise run printed no device terms")
    return total, flicker


# Usage: python noise_split.py CORNERS
if __name__ == "__main__":
    chosen = names(sys.argv[1])
    jobs = [(custom("vcm pin noise split", name, BODY), f"noise_split_{name}", ()) for name in chosen]
    for name, result in each(chosen, jobs):
        total, flicker = split(result.log.read_text())
        whole = sum(total.values())
        say(f"{name}: pin noise {whole ** 0.5 * 1e9:.1f} nV/rtHz at 10 kHz")
        for device, value in sorted(total.items(), key=lambda item: -item[1])[:8]:
            say(f"  {device.upper():5s} {value ** 0.5 * 1e9:6.1f} nV/rtHz {100 * value / whole:5.1f}% "
                f"(flicker {100 * flicker.get(device, 0.0) / value:3.0f}%)")
    finish()
