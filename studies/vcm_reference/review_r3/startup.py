import sys
from concurrent.futures import ThreadPoolExecutor

from common import *


def body(start, stop):
    initial = "0" if start == "low" else "{vdd}"
    return f"""{BIAS}
vdd vdd 0 {{vdd}}
.nodeset v(vout)={{vdd - 0.8}} v(vcm)={{vdd - 0.8}}
ib ibias 0 {{ibias}}
xdut vcm vout vout vcm ibias vdd 0 integrator_ota
cl vout 0 {{cload}}
.ic v(xdut.vf)={initial}
.option method=gear
{TIGHT}
.control
op
let vcm_final = v(vcm)
let vout_final = v(vout)
print vcm_final vout_final
tran 10n {stop} 0 {stop / 400}
let error_mv = abs(v(vcm) - op1.vcm_final) * 1e3
meas tran t_within_1mv when error_mv=1 cross=last
meas tran vcm_at_1us find v(vcm) at=1u
meas tran vout_at_1us find v(vout) at=1u
meas tran vcm_at_1ms find v(vcm) at=1m
meas tran vcm_at_1s find v(vcm) at=1
meas tran error_at_end find error_mv at={stop * 0.999}
meas tran vout_at_end find v(vout) at={stop * 0.999}
.endc
.end
"""


def one(job):
    name, start, stop = job
    label = f"startup_{start}_{name}"
    return job, attempt(custom(f"start-up of R3 from vf {start}", name, body(start, stop)), label, ("vcm_final", "error_at_end"))


if __name__ == "__main__":
    names = sys.argv[1].split(",") if sys.argv[1] != "all" else list(CORNERS)
    start, stop = sys.argv[2], float(sys.argv[3])
    with ThreadPoolExecutor(3) as pool:
        for job, f in pool.map(one, [(n, start, stop) for n in names]):
            print(job, {k: round(v, 6) for k, v in f.items()} if isinstance(f, dict) else f, flush=True)
