"""Start-up of the reference"""

import sys

from common import OTA_INSTANCE, custom, finish, names, run_all, say

# Initial states: supply ramp, or a node forced at time zero
CASES = {
    "ramp": "",
    "ibf_low": ".ic v(xdut.ibf)=0",
    "ibf_high": ".ic v(xdut.ibf)={vdd}",
    "level_low": ".ic v(xdut.level)=0",
    "level_high": ".ic v(xdut.level)={vdd}",
    "pin_low_sink_on": ".ic v(vcm)=0 v(xdut.bda)={vdd}",
    "pin_high": ".ic v(vcm)={vdd} v(xdut.bpd)=0",
}
STOP = 100e-6


def body(case):
    supply = "vdd vdd 0 pwl(0 0 1u {vdd})" if case == "ramp" else "vdd vdd 0 {vdd}"
    return f"""{supply}
.nodeset v(vout)={{vdd - 0.8}} v(vcm)={{vdd - 0.8}}
ib ibias 0 {{ibias}}
{OTA_INSTANCE}
cl vout 0 {{cload}}
{CASES[case]}
.option method=gear
.control
tran 5n {STOP} 0 20n {"uic" if case == "ramp" else ""}
meas tran vcm_end find v(vcm) at={STOP}
let error_mv = abs(v(vcm) - vcm_end) * 1e3
meas tran t_within_1mv when error_mv=1 cross=last
meas tran vcm_at_1us find v(vcm) at=1u
meas tran vcm_at_5us find v(vcm) at=5u
meas tran vcm_at_20us find v(vcm) at=20u
meas tran vout_end find v(vout) at={STOP * 0.999}
meas tran ibf_end find v(xdut.ibf) at={STOP * 0.999}
.endc
.end
"""


# Usage: python startup.py CORNERS CASES, CASES a comma-separated list or all
if __name__ == "__main__":
    chosen = [(name, case) for name in names(sys.argv[1]) for case in (list(CASES) if sys.argv[2] == "all" else sys.argv[2].split(","))]
    unknown = {case for _, case in chosen if case not in CASES}
    if unknown:
        raise SystemExit(f"no such case: {', '.join(sorted(unknown))} (the cases are {', '.join(CASES)})")
    jobs = [(custom(f"start-up of R4, {case}", name, body(case)), f"startup_{case}_{name}", ("vcm_end", "t_within_1mv"))
            for name, case in chosen]
    for job, result in zip(chosen, run_all(jobs)):
        say(f"{job} {result if isinstance(result, str) else {k: round(v, 9) for k, v in result.figures.items()}}")
    finish()
