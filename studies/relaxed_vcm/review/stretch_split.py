# psrr and noise with the inputs on an ideal copy of vcm, to split the reference's share
import sys
from common import pick, deck, run_all, ROOT

HOLD = "rhold vcm ref 1g\nchold ref 0 1\n"
corners = pick(sys.argv[1])
jobs, labels = [], []
for corner in corners:
    noise = (ROOT / "benches/relaxed_ota/noise.sp").read_text().replace("vin vinp vcm dc 0 ac 1", HOLD + "vin vinp ref dc 0 ac 1")
    psrr = (ROOT / "benches/relaxed_ota/psrr.sp").read_text().replace("xdut vcm vout vout vcm", HOLD + "xdut ref vout vout vcm")
    jobs += [(deck(corner, noise, "noise held"), f"noiseheld_{corner.name}"), (deck(corner, psrr, "psrr held"), f"psrrheld_{corner.name}")]
    labels += [(corner.name, "noise"), (corner.name, "psrr")]
for (name, bench), (values, log) in zip(labels, run_all(jobs)):
    print(name, bench, "inputs on ideal copy", {k: round(v, 3) for k, v in values.items() if "db" in k or "nv" in k})
