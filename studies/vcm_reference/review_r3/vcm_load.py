import sys
from concurrent.futures import ThreadPoolExecutor

from common import *

EXTRA = PROBE + ("\nmeas tran vcm_peak max v(vcm) from=122n to=240n"
                 "\nmeas tran vraw1 find v(xdut.vraw) at=728.92n"
                 "\nlet vf_drift_uv = (vf1 - vf0) * 1e6"
                 "\nlet vf_offset_mv = (vf1 - vraw1) * 1e3"
                 "\nprint vf_drift_uv vf_offset_mv")


def one(name, tight):
    parameters = dict(R3, tight=tight)
    text = deck("vcm_load", CORNERS[name], parameters, EXTRA)
    label = f"vcm_load_{'tight' if tight else 'default'}_{name}"
    return name, attempt(text, label, ("vcm_error_uv", "vf_drift_uv", "vcm_peak"))


if __name__ == "__main__":
    names = sys.argv[1].split(",") if sys.argv[1] != "all" else list(CORNERS)
    tight = sys.argv[2] == "tight"
    workers = int(sys.argv[3]) if len(sys.argv) > 3 else 2
    with ThreadPoolExecutor(workers) as pool:
        for name, figures in pool.map(lambda n: one(n, tight), names):
            if isinstance(figures, dict):
                keep = ("vcm_error_uv", "vf_drift_uv", "vf_offset_mv", "vcm_quiet", "vcm_peak", "vf0", "vraw1")
                print(name, {k: round(figures[k], 6) for k in keep if k in figures}, flush=True)
            else:
                print(name, figures, flush=True)
