"""Bias filter resistance over corners"""

import sys
from concurrent.futures import ThreadPoolExecutor

from common import *


def body():
    return f"""vdd vdd 0 {{vdd}}
.nodeset v(vout)={{vdd - 0.8}} v(vcm)={{vdd - 0.8}}
ib ibias 0 {{ibias}} ac 1
xdut vcm vout vout vcm ibias vdd 0 integrator_ota
cl vout 0 {{cload}}
.control
op
let r_filter_mohm = 1 / (abs({device('MRN')}[gds]) + abs({device('MRP')}[gds])) / 1e6
let r_mrn_mohm = 1 / abs({device('MRN')}[gds]) / 1e6
let r_mrp_mohm = 1 / abs({device('MRP')}[gds]) / 1e6
let vgs_mrn = v(vdd) - v(ibias)
let vsg_mrp = v(ibias)
print r_filter_mohm r_mrn_mohm r_mrp_mohm vgs_mrn vsg_mrp
ac dec 20 1k 100meg
let transfer = mag(v(xdut.ibf) - v(vdd)) / mag(v(ibias) - v(vdd))
meas ac corner_khz when transfer=0.7071 fall=1
meas ac attenuation_4m find transfer at=4.096meg
let attenuation_4m_db = db(attenuation_4m)
let corner_khz_value = corner_khz / 1e3
print corner_khz_value attenuation_4m_db
.endc
.end
"""


def one(name):
    return name, attempt(custom("bias filter of R4", name, body()), f"filter_{name}", ("r_filter_mohm", "attenuation_4m_db"))


if __name__ == "__main__":
    with ThreadPoolExecutor(4) as pool:
        for name, f in pool.map(one, names(sys.argv[1])):
            print(f"{name:13s}", {k: round(v, 3) for k, v in f.items() if k != "attenuation_4m" and k != "corner_khz"} if isinstance(f, dict) else f, flush=True)
