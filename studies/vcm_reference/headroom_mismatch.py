import sys
from concurrent.futures import ThreadPoolExecutor

from common import *
from headroom import body
from ansatz_sizer.spice import Corner


def one(job):
    corner, seed = job
    base = CORNERS[corner]
    mismatch = Corner(base.name, base.process + "_mm", base.vdd, base.temp)
    name = f"headroom_mm_{corner}_seed{seed}"
    text = f"* headroom of R1 with mismatch, seed {seed}\n" + header(mismatch) + PROPOSAL + "\n" + body()
    save(text, name)
    figures = run(text, name, ("h_m5_high", "offset_buffer_mv"), seed=seed).figures
    return job, figures


if __name__ == "__main__":
    corner, count = sys.argv[1], int(sys.argv[2])
    with ThreadPoolExecutor(max_workers=1) as pool:
        for (corner, seed), figures in pool.map(one, [(corner, seed) for seed in range(1, count + 1)]):
            worst = min((value, key) for key, value in figures.items() if key.startswith("h_"))
            print(corner, seed, f"offset_buffer_mv {figures['offset_buffer_mv']:.2f} "
                  f"h_m5_high {figures['h_m5_high']:.1f} worst {worst[1]} {worst[0]:.1f}", flush=True)
