# Waveform points of the row's bench
import sys
from common import pick, deck, run_all, HERE
body = (HERE / "bench_probe.sp").read_text().replace("meas tran top1end find v(xs.top1) at=1e-9\n", "")
corners = pick(sys.argv[1])
for corner, (values, log) in zip(corners, run_all([(deck(c, body, "bench probe"), f"probe_{c.name}") for c in corners])):
    print(corner.name, " ".join(f"{k}={v:.6g}" for k, v in values.items()))
