# DC and AC output impedance of the vcm pin, and its shift under the mean share current
import sys
from common import pick, deck, run_all

BODY = """vdd vdd 0 {vdd}
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}
.include $ROOT/build/relaxed_ota/bias.spice
ib ibias 0 {ibias}
xdut vcm vout vout vcm ibias vdd 0 relaxed_ota
cl vout 0 {cload}
iinj 0 vcm dc 0 ac 1
.control
op
let base = v(vcm)
set v0 = $&base
alter iinj dc = 0.75u
op
let shift_uv = (v(vcm) - $v0) * 1e6
print shift_uv
alter iinj dc = -0.75u
op
let shift_neg_uv = (v(vcm) - $v0) * 1e6
print shift_neg_uv
alter iinj dc = 0
ac dec 5 10 100meg
let z = mag(v(vcm))
let z_10hz = z[0]
let z_peak = vecmax(z)
let z_1meg = z[25]
let z_10meg = z[30]
print z_10hz z_peak z_1meg z_10meg
.endc
.end
"""
corners = pick(sys.argv[1] if len(sys.argv) > 1 else "all")
for corner, (values, log) in zip(corners, run_all([(deck(c, BODY, "vcm pin impedance"), f"pin_{c.name}") for c in corners])):
    print(f"{corner.name:14s} " + " ".join(f"{k}={v:.4g}" for k, v in values.items()), flush=True)
