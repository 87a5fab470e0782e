import sys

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
.control
op
let vcm_final = v(vcm)
print vcm_final
tran 10n {stop} 0 {stop / 200}
let error_mv = abs(v(vcm) - op1.vcm_final) * 1e3
meas tran t_within_1mv when error_mv=1 cross=last
meas tran error_at_1ms find error_mv at=1m
meas tran error_at_10ms find error_mv at=10m
meas tran error_at_100ms find error_mv at=100m
meas tran error_at_end find error_mv at={stop * 0.999}
meas tran vout_at_1us find v(vout) at=1u
meas tran vcm_at_1us find v(vcm) at=1u
.endc
.end
"""


if __name__ == "__main__":
    corner, start, stop = sys.argv[1], sys.argv[2], float(sys.argv[3])
    name = f"startup_{start}_{corner}"
    text = deck(f"start-up of R1 from vf {start}", corner, body(start, stop))
    save(text, name)
    result = run(text, name, ("vcm_final",))
    print(corner, start, result.figures)
