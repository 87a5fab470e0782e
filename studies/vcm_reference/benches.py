"""The block's testbenches on the study's netlist, with the pin's own ripple and noise"""

import sys

from common import bench, finish, names, run_all, say

FIGURES = {"supply": ("idd_ua",), "psrr": ("psrr_db", "pin_ripple_db"), "noise": ("vn_nvrthz", "pin_noise_nvrthz"),
           "swing": ("gain_low_db", "gain_high_db"), "slew": ("sr_rise_vus", "sr_fall_vus"),
           "ac": ("gain_db", "ugbw_mhz"), "loop": ("pm_deg",), "offset": ("vos_mv",),
           "vcm_pin": ("pin_noise_nvrthz", "rout_ohm", "pin_psrr_db")}

# Read the pin's own ripple and noise beside the bench figure
EXTRA = {
    "psrr": "let pin_ripple_db = db(v(vcm)[0])\nlet level_ripple_db = db(v(xdut.level)[0])\n"
            "let ibf_ripple_db = db(v(xdut.ibf)[0] - 1)\nprint pin_ripple_db level_ripple_db ibf_ripple_db",
    "noise": "noise v(vcm) vin dec 10 10k 100k\nsetplot noise3\nlet pin_noise_nvrthz = onoise_spectrum[0] * 1e9\nprint pin_noise_nvrthz",
}


# Usage: python benches.py BENCHES CORNERS
if __name__ == "__main__":
    chosen = [(name, corner) for name in sys.argv[1].split(",") for corner in names(sys.argv[2])]
    unknown = {name for name, _ in chosen if name not in FIGURES}
    if unknown:
        raise SystemExit(f"no such bench: {', '.join(sorted(unknown))} (the benches are {', '.join(FIGURES)})")
    jobs = [(bench(name, corner, EXTRA.get(name, "")), f"{name}_{corner}", FIGURES[name]) for name, corner in chosen]
    for (name, corner), result in zip(chosen, run_all(jobs)):
        shown = result if isinstance(result, str) else {k: round(v, 3) for k, v in result.figures.items() if not k.endswith("_most")}
        say(f"{name:8s} {corner:13s} {shown}")
    finish()
