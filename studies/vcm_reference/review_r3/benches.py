import sys
from concurrent.futures import ThreadPoolExecutor

from common import *

FIGURES = {"supply": "idd_ua", "psrr": "psrr_db", "noise": "vn_nvrthz"}

# The pin's own noise and ripple, read beside each bench figure
EXTRA = {
    "noise": "noise v(vcm) vin dec 10 10k 100k\nsetplot noise3\nlet vcm_noise_nvrthz = onoise_spectrum[0] * 1e9\nprint vcm_noise_nvrthz",
    "psrr": "let vcm_ripple_db = db(v(vcm)[0])\nlet vf_ripple_db = db(v(xdut.vf)[0])\nlet vraw_ripple_db = db(v(xdut.vraw)[0])\nprint vcm_ripple_db vf_ripple_db vraw_ripple_db",
    "supply": "",
}


def one(job):
    bench, name = job
    text = deck(bench, CORNERS[name], dict(R3), EXTRA[bench])
    return bench, name, attempt(text, f"{bench}_{name}", (FIGURES[bench],))


if __name__ == "__main__":
    benches = sys.argv[1].split(",")
    names = sys.argv[2].split(",") if sys.argv[2] != "all" else list(CORNERS)
    workers = int(sys.argv[3]) if len(sys.argv) > 3 else 3
    jobs = [(b, n) for b in benches for n in names]
    with ThreadPoolExecutor(workers) as pool:
        for bench, name, f in pool.map(one, jobs):
            print(bench, name, {k: round(v, 3) for k, v in f.items()} if isinstance(f, dict) else f, flush=True)
