# Operating point of the level shifter's diodes at the hot corners
import sys
from common import pick, deck, run_all

P, NR = "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"
BODY = """vdd vdd 0 {vdd}
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}
.include $ROOT/build/relaxed_ota/bias.spice
ib ibias 0 {ibias}
xdut vcm vout vout vcm ibias vdd 0 relaxed_ota
cl vout 0 {cload}
.control
op
""" + "".join(f"""let {n}_vds = abs(@m.xdut.x{n}_1.m{m}[vds])
let {n}_vgs = abs(@m.xdut.x{n}_1.m{m}[vgs])
let {n}_vdsat = abs(@m.xdut.x{n}_1.m{m}[vdsat])
let {n}_vth = abs(@m.xdut.x{n}_1.m{m}[vth])
let {n}_id = abs(@m.xdut.x{n}_1.m{m}[id])*1e6
print {n}_vds {n}_vgs {n}_vdsat {n}_vth {n}_id
""" for n, m in (("mlp", P), ("mln", NR))) + """let shift = v(xdut.shift)
let level = v(xdut.level)
print shift level
.endc
.end
"""
corners = pick(sys.argv[1])
for corner, (values, log) in zip(corners, run_all([(deck(c, BODY, "level shifter point"), f"mlp_{c.name}") for c in corners])):
    print(corner.name, " ".join(f"{k}={v:.4g}" for k, v in values.items()))
