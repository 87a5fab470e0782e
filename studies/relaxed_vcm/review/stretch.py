# The block's own psrr and noise benches at chosen corners
import sys
from common import pick, deck, run_all, ROOT

corners = pick(sys.argv[1])
jobs, labels = [], []
for corner in corners:
    for bench in ("psrr", "noise"):
        text = (ROOT / "benches" / "relaxed_ota" / f"{bench}.sp").read_text()
        jobs.append((deck(corner, text, bench), f"{bench}_{corner.name}"))
        labels.append((corner.name, bench))
for (name, bench), (values, log) in zip(labels, run_all(jobs)):
    print(name, bench, {k: round(v, 3) for k, v in values.items() if "db" in k or "nv" in k})
