"""The block's testbenches on a netlist at some corners, printing what each prints"""

import sys

from common import *


def deck(bench, corner):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    text = text.replace(".include $ROOT/build/integrator_ota/bias.spice", INCLUDES)
    title, body = text.split("\n", 1)
    return title + "\n" + header(CORNERS[corner]) + body


if __name__ == "__main__":
    chosen = [(bench, corner) for bench in sys.argv[1].split(",") for corner in names(sys.argv[2])]
    results = run_all([(deck(bench, corner), f"{bench}_{corner}", ()) for bench, corner in chosen], parallel=8)
    for (bench, corner), figures in zip(chosen, results):
        shown = figures if isinstance(figures, str) else " ".join(f"{key} {value:.6g}" for key, value in figures.items())
        print(f"{bench} {corner}: {shown}", flush=True)
