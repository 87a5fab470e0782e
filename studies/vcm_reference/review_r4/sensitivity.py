"""Level sensitivity to its branch currents"""

import sys
from concurrent.futures import ThreadPoolExecutor

from common import *

# One percent of the 0.625 uA branch currents
STEP = 6.25e-9


def body():
    return f"""vdd vdd 0 {{vdd}}
.nodeset v(vout)={{vdd - 0.8}} v(vcm)={{vdd - 0.8}}
ib ibias 0 {{ibias}}
xdut vcm vout vout vcm ibias vdd 0 integrator_ota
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


def one(name):
    return name, attempt(custom("level sensitivity of R4", name, body()), f"sensitivity_{name}", ("per_mls_percent_mv",))


if __name__ == "__main__":
    with ThreadPoolExecutor(1) as pool:
        for name, f in pool.map(one, names(sys.argv[1])):
            print(name, {k: round(v, 3) for k, v in f.items()} if isinstance(f, dict) else f, flush=True)
