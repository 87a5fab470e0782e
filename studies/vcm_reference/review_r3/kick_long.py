import sys
from concurrent.futures import ThreadPoolExecutor

from common import *

PERIODS = 100
END = PERIODS * 244.140625e-9 - 3.5e-9
MEASURES = (f"meas tran vf_start find v(xdut.vf) at=100n\n"
            f"meas tran vf_10 find v(xdut.vf) at={10 * 244.140625e-9 - 3.5e-9}\n"
            f"meas tran vf_end find v(xdut.vf) at={END}\n"
            f"meas tran vcm_end find v(vcm) at={END}\n"
            f"let vf_drift_10_uv = (vf_10 - vf_start) * 1e6\n"
            f"let vf_drift_end_uv = (vf_end - vf_start) * 1e6\n"
            f"let vcm_error_end_uv = (vcm_end - vcm_quiet) * 1e6\n"
            f"print vf_drift_10_uv vf_drift_end_uv vcm_error_end_uv")


def one(name):
    text = deck("vcm_load", CORNERS[name], dict(R3, tight=True), MEASURES)
    text = text.replace("tran 0.5n 740n 0 0.5n", f"tran 0.5n {END + 5e-9} 0 0.5n")
    return name, attempt(text, f"kick_long_{name}", ("vf_drift_end_uv",))


if __name__ == "__main__":
    with ThreadPoolExecutor(3) as pool:
        for name, f in pool.map(one, sys.argv[1].split(",")):
            print(name, {k: round(f[k], 3) for k in ("vcm_error_uv", "vf_drift_10_uv", "vf_drift_end_uv", "vcm_error_end_uv")} if isinstance(f, dict) else f, flush=True)
