"""The vcm pin's noise at 10 kHz, split by device"""

import re
import sys

from common import *

# Print the noise as power densities, so that the contributions of the devices add
BODY = """vdd vdd 0 {vdd}
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}
ib ibias 0 {ibias}
xdut vcm vout vout vcm ibias vdd 0 integrator_ota
cl vout 0 {cload}
itest 0 vcm dc 0 ac 1
.control
set sqrnoise
noise v(vcm) itest lin 1 10k 10k 1
setplot noise1
print all
.endc
.end
"""
CONTRIBUTION = re.compile(r"^\s*onoise\.m\.xdut\.x(\w+)\.m[^\s.]+(?:\.(\w+))?\s*=\s*(\S+)", re.M)


def split(log):
    total, flicker = {}, {}
    for name, part, value in CONTRIBUTION.findall(log):
        if not part:
            total[name] = total.get(name, 0.0) + float(value)
        elif part == "1overf":
            flicker[name] = flicker.get(name, 0.0) + float(value)
    return total, flicker


if __name__ == "__main__":
    for name in names(sys.argv[1]):
        result = run(custom("vcm pin noise split", name, BODY), f"noise_split_{name}")
        total, flicker = split(result.log.read_text())
        whole = sum(total.values())
        print(f"{name}: pin noise {whole ** 0.5 * 1e9:.1f} nV/rtHz at 10 kHz")
        for device, value in sorted(total.items(), key=lambda item: -item[1])[:8]:
            print(f"  {device:5s} {value ** 0.5 * 1e9:6.1f} nV/rtHz {100 * value / whole:5.1f}% "
                  f"(flicker {100 * flicker.get(device, 0.0) / value:3.0f}%)", flush=True)
