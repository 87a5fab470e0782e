"""Pin error under the integrators' sampling charge"""

import argparse

from common import FIRST, SECOND, built, finish, names, run_all, say, vcm_load
from ansatz_sizer.size import shown

# Source of vcm, the cell whose reference drives the pin, and the shares on it
CASES = {
    "first_alone": (FIRST, True, False),
    "shared": (FIRST, True, True),
    "own": (SECOND, False, True),
}

if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("case", choices=CASES)
    parser.add_argument("corners")
    parser.add_argument("--net", default=None, help="folder of the cell's netlist and bias.spice (default: "
                                                     "a fresh netlist of the committed sizing)")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()
    cell, first_share, second_share = CASES[args.case]
    chosen = names(args.corners)
    folder = built(cell, args.net)
    say(f"{args.case}: {cell} from {shown(folder)}, first integrator's share {'on' if first_share else 'off'}, "
        f"second integrator's sampling capacitor {'on' if second_share else 'off'}")
    jobs = [(vcm_load(name, folder, cell, first_share, second_share), f"{args.case}_{name}",
             ("vcm_quiet", "vcm_error_uv", "error_phase1_uv")) for name in chosen]
    for name, result in zip(chosen, run_all(jobs, args.jobs)):
        if isinstance(result, str):
            say(f"{name:13s} {result}")
            continue
        f = result.figures
        worst = max(f["vcm_error_uv"], f["error_phase1_uv"])
        say(f"{name:13s} vcm {f['vcm_quiet']:.4f} V | error at the end of phase 2 {f['vcm_error_uv']:9.2f} uV, "
            f"of phase 1 {f['error_phase1_uv']:9.2f} uV | worst {worst:9.2f} uV ({'pass' if worst <= 10 else 'fail'} "
            "against 10 uV)")
    finish()
