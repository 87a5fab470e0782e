# Start-up from a supply ramp of 0 to vdd in 1 us, from all nodes at zero
import sys
from common import pick, deck, run_all

def body(ramp_bias, start):
    bias = "ib ibias 0 pwl(0 0 1u {ibias})" if ramp_bias else "ib ibias 0 dc {ibias}"
    ic = {"zero": "", "high": ".ic v(vcm)=1.35 v(vout)=1.35 v(xdut.level)=1.35 v(xdut.shift)=1.35",
          "low": ".ic v(xdut.ibf)=0 v(xdut.cmn)=0 v(xdut.bda)=0 v(xdut.bdb)=0 v(xdut.bpd)=0"}[start]
    return f"""vdd vdd 0 pwl(0 0 1u {{vdd}})
.include $ROOT/build/relaxed_ota/bias.spice
{bias}
xdut vcm vout vout vcm ibias vdd 0 relaxed_ota
cl vout 0 {{cload}}
cwire vout 0 95f
csample vcm 0 0.7p
{ic}
.control
tran 5n 30u 0 10n uic
meas tran vcm_5us find v(vcm) at=5u
meas tran vcm_end find v(vcm) at=30u
meas tran out_end find v(vout) at=30u
meas tran idd_end find i(vdd) at=30u
meas tran level_end find v(xdut.level) at=30u
meas tran ibf_end find v(xdut.ibf) at=30u
let err = abs(v(vcm) - vcm_end)
meas tran settle_time when err=5m fall=last
let diff = v(vout) - v(vcm)
meas tran out_minus_vcm find diff at=30u
.endc
.end
"""

corners = pick(sys.argv[1])
variants = sys.argv[2].split(",") if len(sys.argv) > 2 else ["ramp_zero"]
jobs, labels = [], []
for corner in corners:
    for variant in variants:
        ramp, start = variant.split("_")
        jobs.append((deck(corner, body(ramp == "ramp", start), "start-up"), f"start_{variant}_{corner.name}"))
        labels.append((corner.name, variant))
for (name, variant), (values, log) in zip(labels, run_all(jobs)):
    print(f"{name:14s} {variant:12s} vcm(5us) {values['vcm_5us']:.4f} vcm(30us) {values['vcm_end']:.4f} "
          f"vout-vcm {values['out_minus_vcm']*1e3:+.2f} mV idd {-values['idd_end']*1e6:.2f} uA "
          f"level {values['level_end']:.4f} vcm within 5 mV after {values['settle_time']*1e6:.2f} us", flush=True)
