import sys
from concurrent.futures import ThreadPoolExecutor

from common import *

LEVEL = 0.6


def body():
    return f"""xMR1 rmid rmid vraw vraw sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.290 as=0.290 pd=3.160 ps=3.160
xMR2 rmid rmid vf vf sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.290 as=0.290 pd=3.160 ps=3.160
vraw vraw 0 {LEVEL}
vf vf 0 {LEVEL}
{TIGHT}
.control
alter vf dc = {LEVEL + 0.001}
op
alter vf dc = {LEVEL - 0.001}
op
alter vf dc = {LEVEL - 0.3}
op
let r_gohm = 0.002 / abs(op2.vf#branch - op1.vf#branch) / 1e9
let i_300mv_below_pa = abs(op3.vf#branch) * 1e12
print r_gohm i_300mv_below_pa
.endc
.end
"""


def one(name):
    text = f"* pseudo-resistor alone\n" + header(CORNERS[name]) + body()
    return name, attempt(text, f"pseudo_direct_{name}", ("r_gohm",))


if __name__ == "__main__":
    names = sys.argv[1].split(",") if sys.argv[1] != "all" else list(CORNERS)
    with ThreadPoolExecutor(3) as pool:
        for name, f in pool.map(one, names):
            print(name, {k: float(f"{v:.4g}") for k, v in f.items()} if isinstance(f, dict) else f, flush=True)
