"""Waveform of the vcm pin in the vcm_load testbench, and the time constant of its last decay"""

import sys

import numpy as np

from common import finish, names, run_all, say, vcm_load

WAVE = "wrdata pin.txt v(vcm) v(top) v(xdut.level) v(xdut.bda) v(xdut.bdb) v(xdut.bpd) v(xdut.btail) v(xdut.ibf) v(xdut.shift)"
# Feed the amplifier's own input from the filtered ref, so only the pin's buffer sees the share
QUIET = (("xdut vcm vout vout vcm", "xdut ref vout vout vcm"),)


def decay(result):
    """Jump at the third share, and the time constant fitted to the error over the last 40 ns before the sample."""
    data = np.loadtxt(result.folder / "pin.txt")
    time, pin = data[:, 0], data[:, 1]
    period, sampled, quiet = (result.figures[key] for key in ("clock_period", "study_sample", "vcm_quiet"))
    after = (time > 2.5 * period + 1e-9) & (time < sampled)
    late = (time > sampled - 40e-9) & (time <= sampled)
    slope = np.polyfit(time[late], np.log(np.maximum(np.abs(pin[late] - quiet), 1e-12)), 1)[0]
    return np.max(np.abs(pin[after] - quiet)), -1 / slope


# Usage: python settling.py CORNERS [quiet]
if __name__ == "__main__":
    chosen = names(sys.argv[1])
    label = sys.argv[2] if len(sys.argv) > 2 else "bench"
    if label not in ("bench", "quiet"):
        raise SystemExit(f"the second argument is quiet or nothing, not {label}")
    replace = QUIET if label == "quiet" else ()
    jobs = [(vcm_load(name, WAVE, replace=replace), f"settling_{label}_{name}", ("vcm_error_uv", "study_sample"))
            for name in chosen]
    for name, result in zip(chosen, run_all(jobs)):
        if isinstance(result, str):
            say(f"{name} ({label}) {result}")
            continue
        jump, tau = decay(result)
        say(f"{name} ({label}): error {result.figures['vcm_error_uv']:.1f} uV, jump {jump * 1e3:.1f} mV, "
            f"last 40 ns decay with tau {tau * 1e9:.2f} ns")
    finish()
