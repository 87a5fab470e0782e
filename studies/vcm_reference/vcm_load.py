"""Pin under the switched-capacitor load over 20 periods"""

import sys

from common import finish, names, run_all, say, vcm_load

SHARES = (3, 5, 10, 20)

# Read the pin at the end of each phase 2, 3.5 ns before its period ends, against the quiet pin
EXTRA = "\n".join(
    [f"let t_p{n} = {n} * study_period - 3.5e-9\nmeas tran vcm_p{n} find v(vcm) at=$&t_p{n}\n"
     f"let error_p{n}_uv = (vcm_p{n} - vcm_quiet) * 1e6" for n in SHARES]
    + ["let t_quiet = 0.4 * study_period", "let t_half = study_period / 2", "let t_late = study_period - 4e-9",
       "meas tran vcm_peak max v(vcm) from=$&t_half to=$&t_late",
       "let peak_mv = (vcm_peak - vcm_quiet) * 1e3"]
    + [card for node in ("ibf", "level") for card in (
        f"meas tran {node}_quiet find v(xdut.{node}) at=$&t_quiet",
        f"meas tran {node}_p20 find v(xdut.{node}) at=$&t_p20",
        f"let {node}_drift_uv = ({node}_p20 - {node}_quiet) * 1e6")]
    + ["print " + " ".join(f"error_p{n}_uv" for n in SHARES) + " peak_mv ibf_drift_uv level_drift_uv"])


def line(name, f):
    verdict = "fail" if f["vcm_error_uv"] > 10 else "pass"
    return (f"{name:13s} bench error {f['vcm_error_uv']:8.2f} uV ({verdict}) | signed at period "
            + " ".join(f"{n}: {f[f'error_p{n}_uv']:+8.2f}" for n in SHARES)
            + f" uV | first peak {f['peak_mv']:+.2f} mV | ibf drift {f['ibf_drift_uv']:+.1f} uV level drift {f['level_drift_uv']:+.1f} uV")


# Usage: python vcm_load.py CORNERS
if __name__ == "__main__":
    chosen = names(sys.argv[1])
    jobs = [(vcm_load(name, EXTRA, periods=max(SHARES), tight=True), f"vcm_load_{name}", ("vcm_error_uv", "error_p20_uv", "level_drift_uv"))
            for name in chosen]
    for name, result in zip(chosen, run_all(jobs)):
        say(f"{name} {result}" if isinstance(result, str) else line(name, result.figures))
    finish()
