# The relaxed OTA as the second integrator, its Cs2 switched on its own vcm
import sys
from common import pick, deck, run_all

STEP = 0.1305
PERIODS = 8
T = 1 / 4.096e6


def body(inputs_on_pin, step):
    period = "{tclock}"
    vinp = "vcm" if inputs_on_pin else "ref"
    # x1 is +step for two periods, then -step for two, changing at the start of phase 2
    points = ["0 {vstep}"]
    sign = 1
    for k in range(1, PERIODS + 1):
        edge = f"({k}+0.5)*tclock"
        new = sign if (k % 2) else -sign
        points.append(f"{{{edge}}} {{{sign}*vstep}} {{{edge}+20n}} {{{new}*vstep}}")
        sign = new
    x1 = "vx1 x1 ref pwl(" + " ".join(points) + ")"
    measures = []
    for k in range(2, PERIODS + 1):
        measures += [f"meas tran p1_{k} find v(vcm) at={k * T + T / 2 - 3.5e-9:.6e}",
                     f"meas tran p2_{k} find v(vcm) at={(k + 1) * T - 3.5e-9:.6e}"]
    return f"""vdd vdd 0 {{vdd}}
.nodeset v(vout)={{vdd - 0.8}} v(vcm)={{vdd - 0.8}}
.include $ROOT/build/relaxed_ota/bias.spice
.param vstep = {step}
ib ibias 0 {{ibias}}
xdut {vinp} vinn vout vcm ibias vdd 0 relaxed_ota
cl vout 0 {{cload}}
cwire vout 0 95f
rcm vcm ref 1g
ccm ref 0 1
{x1}
ci2 vinn vout 1p
rdc vinn vout 10g
vphase1 p1 0 pulse(0 1 {{tclock}} 1n 1n {{tclock/2 - 4n}} {{tclock}})
vphase2 p2 0 pulse(0 1 {{1.5*tclock}} 1n 1n {{tclock/2 - 4n}} {{tclock}})
sa1 x1 a p1 0 sw_bench
sb1 b vcm p1 0 sw_bench
sa2 a vcm p2 0 sw_bench
sb2 b vinn p2 0 sw_bench
cs2 a b 0.7p
.model sw_bench sw vt=0.5 vh=0.1 ron=100 roff=1e12
.option method=gear
.option reltol=1e-4 vntol=1e-8 chgtol=1e-18
.control
tran 0.5n {(PERIODS + 1) * T + 2e-9:.6e} 0 0.5n
meas tran quiet find v(vcm) at={0.5 * T:.6e}
{chr(10).join(measures)}
meas tran out_max max v(vout)
meas tran out_min min v(vout)
.endc
.end
"""


corners = pick(sys.argv[1])
variants = sys.argv[2].split(",") if len(sys.argv) > 2 else ["pin"]
jobs, labels = [], []
for corner in corners:
    for variant in variants:
        jobs.append((deck(corner, body(variant == "pin", STEP), "second integrator on its own vcm"), f"integ_{variant}_{corner.name}"))
        labels.append((corner.name, variant))
for (name, variant), (values, log) in zip(labels, run_all(jobs)):
    errors = {key: (value - values["quiet"]) * 1e6 for key, value in values.items() if key[:3] in ("p1_", "p2_")}
    worst = max(errors, key=lambda key: abs(errors[key]))
    print(f"{name:14s} inputs on {variant:4s} worst phase-end error {errors[worst]:+8.1f} uV at {worst} "
          f"| p1 {[round(errors[f'p1_{k}']) for k in range(2, PERIODS + 1)]} p2 {[round(errors[f'p2_{k}']) for k in range(2, PERIODS + 1)]}"
          f" | vout {values['out_min']:.3f} to {values['out_max']:.3f}", flush=True)
