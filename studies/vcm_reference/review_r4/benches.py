"""Block benches on the provisional netlist"""

import sys
from concurrent.futures import ThreadPoolExecutor

from common import *

FIGURES = {"supply": ("idd_ua",), "psrr": ("psrr_db", "pin_ripple_db"), "noise": ("vn_nvrthz", "pin_noise_nvrthz"),
           "swing": ("gain_low_db", "gain_high_db"), "slew": ("sr_rise_vus", "sr_fall_vus"),
           "ac": ("gain_db", "ugbw_mhz"), "loop": ("pm_deg",), "offset": ("vos_mv",),
           "vcm_pin": ("pin_noise_nvrthz", "rout_ohm", "pin_psrr_db")}

# The pin's own ripple and noise, read beside each bench figure
EXTRA = {
    "psrr": "let pin_ripple_db = db(v(vcm)[0])\nlet level_ripple_db = db(v(xdut.level)[0])\nlet ibf_ripple_db = db(v(xdut.ibf)[0] - 1)\nprint pin_ripple_db level_ripple_db ibf_ripple_db",
    "noise": "noise v(vcm) vin dec 10 10k 100k\nsetplot noise3\nlet pin_noise_nvrthz = onoise_spectrum[0] * 1e9\nprint pin_noise_nvrthz",
    "swing": "",
    "slew": "",
}


def one(job):
    name, corner = job
    text = bench(name, corner, EXTRA.get(name, ""))
    return name, corner, attempt(text, f"{name}_{corner}", FIGURES[name])


if __name__ == "__main__":
    jobs = [(b, c) for b in sys.argv[1].split(",") for c in names(sys.argv[2])]
    with ThreadPoolExecutor(int(sys.argv[3]) if len(sys.argv) > 3 else 3) as pool:
        for name, corner, f in pool.map(one, jobs):
            print(f"{name:8s} {corner:13s}", {k: round(v, 3) for k, v in f.items() if not k.endswith("_most")} if isinstance(f, dict) else f, flush=True)
