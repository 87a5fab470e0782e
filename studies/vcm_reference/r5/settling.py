"""Waveform of the vcm pin in the vcm_load testbench, and the time constant of its last decay"""

import sys

import numpy as np

from common import *

PERIOD = 244.140625e-9
SAMPLED = 728.92e-9


def deck(corner, quiet_input=False):
    """The vcm_load testbench, and with quiet_input the amplifier's own input taken from the filtered ref."""
    text = (ROOT / "benches" / "vcm_load.sp").read_text()
    if quiet_input:
        text = text.replace("xdut vcm vout vout vcm", "xdut ref vout vout vcm")
    text = text.replace(".include $ROOT/build/integrator_ota/bias.spice", INCLUDES)
    text = text.replace(".endc", "wrdata pin.txt v(vcm) v(top) v(xdut.level) v(xdut.bda) v(xdut.bdb) v(xdut.bpd) v(xdut.btail) v(xdut.ibf) v(xdut.shift)\n.endc", 1)
    title, body = text.split("\n", 1)
    return title + "\n" + header(CORNERS[corner]) + body


def decay(time, pin, quiet):
    """Jump at the third share, and the time constant fitted to the error over the last 40 ns before the sample."""
    start = 2 * PERIOD + PERIOD / 2
    after = (time > start + 1e-9) & (time < SAMPLED)
    jump = np.max(np.abs(pin[after] - quiet))
    late = (time > SAMPLED - 40e-9) & (time <= SAMPLED)
    error = np.abs(pin[late] - quiet)
    slope = np.polyfit(time[late], np.log(np.maximum(error, 1e-12)), 1)[0]
    return jump, -1 / slope


if __name__ == "__main__":
    quiet_input = len(sys.argv) > 2 and sys.argv[2] == "quiet"
    for name in names(sys.argv[1]):
        label = "quiet" if quiet_input else "bench"
        result = run(deck(name, quiet_input), f"settling_{label}_{name}", ("vcm_error_uv",))
        data = np.loadtxt(result.folder / "pin.txt")
        time, pin = data[:, 0], data[:, 1]
        quiet = result.figures["vcm_quiet"]
        jump, tau = decay(time, pin, quiet)
        print(f"{name} ({label}): error {result.figures['vcm_error_uv']:.1f} uV, jump {jump * 1e3:.1f} mV, "
              f"last 40 ns decay with tau {tau * 1e9:.2f} ns", flush=True)
