import sys

from common import *

PERIODS = (3, 10, 30, 100)


def body(tight=False):
    text = bench_body("vcm_load").replace("tran 0.5n 740n 0 0.5n", "tran 0.5n 24.5u 0 0.5n")
    if tight:
        text = text.replace(".option method=gear", ".option method=gear\n" + TIGHT)
    measures = ["meas tran vf_start find v(xdut.vf) at=100n"]
    for count in PERIODS:
        at = count * 244.140625e-9 - 3.5e-9
        measures += [f"meas tran vcm_p{count} find v(vcm) at={at:.6e}",
                     f"meas tran vf_p{count} find v(xdut.vf) at={at:.6e}",
                     f"let vcm_error_uv_p{count} = abs(vcm_p{count} - vcm_quiet) * 1e6",
                     f"let vf_shift_uv_p{count} = (vf_p{count} - vf_start) * 1e6",
                     f"print vcm_error_uv_p{count} vf_shift_uv_p{count}"]
    return text.replace("print vcm_error_uv", "print vcm_error_uv\n" + "\n".join(measures))


# Usage: python3 kick_long.py CORNER[,CORNER...] [tight]
if __name__ == "__main__":
    tight = sys.argv[2:] == ["tight"]
    for corner in sys.argv[1].split(","):
        name = f"kick_long_{corner}" + ("_tight" if tight else "")
        text = deck("vcm_load on R1 over 100 periods", corner, body(tight))
        save(text, name)
        try:
            print(corner, run(text, name, ("vcm_error_uv_p100",)).figures, flush=True)
        except Exception as error:
            print(corner, "ERROR", str(error)[:800], flush=True)
