"""Bias filter resistance over corners"""

import sys

from common import OTA_INSTANCE, custom, finish, names, rounded, run_all, say, total

BODY = f"""vdd vdd 0 {{vdd}}
.nodeset v(vout)={{vdd - 0.8}} v(vcm)={{vdd - 0.8}}
ib ibias 0 {{ibias}} ac 1
{OTA_INSTANCE}
cl vout 0 {{cload}}
.control
op
let r_filter_mohm = 1 / ({total('MRN', 'gds')} + {total('MRP', 'gds')}) / 1e6
let r_mrn_mohm = 1 / {total('MRN', 'gds')} / 1e6
let r_mrp_mohm = 1 / {total('MRP', 'gds')} / 1e6
let vgs_mrn = v(vdd) - v(ibias)
let vsg_mrp = v(ibias)
print r_filter_mohm r_mrn_mohm r_mrp_mohm vgs_mrn vsg_mrp
ac dec 20 1k 100meg
let transfer = mag(v(xdut.ibf) - v(vdd)) / mag(v(ibias) - v(vdd))
meas ac corner_hz when transfer=0.7071 fall=1
meas ac attenuation_4m find transfer at=4.096meg
let corner_khz = corner_hz / 1e3
let attenuation_4m_db = db(attenuation_4m)
print corner_khz attenuation_4m_db
.endc
.end
"""

# Usage: python filter.py CORNERS
if __name__ == "__main__":
    chosen = names(sys.argv[1])
    jobs = [(custom("bias filter of R4", name, BODY), f"filter_{name}", ("r_filter_mohm", "corner_khz", "attenuation_4m_db"))
            for name in chosen]
    for name, result in zip(chosen, run_all(jobs)):
        shown = result if isinstance(result, str) else {k: v for k, v in rounded(result.figures).items()
                                                        if k not in ("corner_hz", "attenuation_4m")}
        say(f"{name:13s} {shown}")
    finish()
