"""Level sensitivity to its branch currents"""

import sys

from common import OTA_INSTANCE, custom, finish, names, rounded, run_all, say

# One percent of the 0.625 uA branch currents
STEP = 6.25e-9

BODY = f"""vdd vdd 0 {{vdd}}
.nodeset v(vout)={{vdd - 0.8}} v(vcm)={{vdd - 0.8}}
ib ibias 0 {{ibias}}
{OTA_INSTANCE}
cl vout 0 {{cload}}
ishift xdut.shift 0 0
ilevel xdut.level 0 0
.control
op
alter ishift dc = {STEP}
op
let per_mln_percent_mv = (op1.v(vcm) - op2.v(vcm)) * 1e3
print per_mln_percent_mv
alter ishift dc = 0
alter ilevel dc = {STEP}
op
let per_mls_percent_mv = (op3.v(vcm) - op1.v(vcm)) * 1e3
print per_mls_percent_mv
.endc
.end
"""

# Usage: python sensitivity.py CORNERS
if __name__ == "__main__":
    chosen = names(sys.argv[1])
    jobs = [(custom("level sensitivity of R4", name, BODY), f"sensitivity_{name}", ("per_mln_percent_mv", "per_mls_percent_mv"))
            for name in chosen]
    for name, result in zip(chosen, run_all(jobs)):
        say(f"{name} {result if isinstance(result, str) else rounded(result.figures)}")
    finish()
