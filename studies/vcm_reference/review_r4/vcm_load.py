"""Pin under the switched-capacitor load"""

import sys
from concurrent.futures import ThreadPoolExecutor

from common import *

PERIOD = 244.140625e-9
# End of phase 2 of period n, 3.5 ns before the period ends
SAMPLED = {n: n * PERIOD - 3.5e-9 for n in (3, 5, 10, 20)}
STOP = 20 * PERIOD + 5e-9

EXTRA = "\n".join(
    [f"meas tran vcm_p{n} find v(vcm) at={t:.6e}" for n, t in SAMPLED.items()]
    + [f"let error_p{n}_uv = (vcm_p{n} - vcm_quiet) * 1e6" for n in SAMPLED]
    + ["meas tran vcm_peak max v(vcm) from=122n to=240n",
       "let peak_mv = (vcm_peak - vcm_quiet) * 1e3",
       "meas tran ibf_quiet find v(xdut.ibf) at=100n",
       f"meas tran ibf_p20 find v(xdut.ibf) at={SAMPLED[20]:.6e}",
       "let ibf_drift_uv = (ibf_p20 - ibf_quiet) * 1e6",
       "meas tran level_quiet find v(xdut.level) at=100n",
       f"meas tran level_p20 find v(xdut.level) at={SAMPLED[20]:.6e}",
       "let level_drift_uv = (level_p20 - level_quiet) * 1e6",
       "print " + " ".join(f"error_p{n}_uv" for n in SAMPLED) + " peak_mv ibf_drift_uv level_drift_uv"])


def one(name):
    text = bench("vcm_load", name, EXTRA, tight=True,
                 replace=(("tran 0.5n 740n 0 0.5n", f"tran 0.5n {STOP:.6e} 0 0.5n"),))
    return name, attempt(text, f"vcm_load_{name}", ("vcm_error_uv", "error_p20_uv"))


if __name__ == "__main__":
    with ThreadPoolExecutor(int(sys.argv[2]) if len(sys.argv) > 2 else 3) as pool:
        for name, f in pool.map(one, names(sys.argv[1])):
            if not isinstance(f, dict):
                print(name, f, flush=True)
                continue
            verdict = "fail" if f["vcm_error_uv"] > 10 else "pass"
            print(f"{name:13s} bench error {f['vcm_error_uv']:8.2f} uV ({verdict}) | signed at period "
                  + " ".join(f"{n}: {f[f'error_p{n}_uv']:+8.2f}" for n in SAMPLED)
                  + f" uV | first peak {f['peak_mv']:+.2f} mV | ibf drift {f['ibf_drift_uv']:+.1f} uV level drift {f['level_drift_uv']:+.1f} uV", flush=True)
