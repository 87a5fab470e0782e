# The block as the second integrator, inputs on its own vcm or on an ideal copy
import sys
from common import pick, run_all, deck
from integrator_body import PERIODS, STEP, body

corners = pick(sys.argv[1])
variants = sys.argv[2].split(",") if len(sys.argv) > 2 else ["pin"]
jobs, labels = [], []
for corner in corners:
    for variant in variants:
        jobs.append((deck(corner, body(variant == "pin", STEP), "second integrator on its own vcm"), f"integ_{variant}_{corner.name}"))
        labels.append((corner.name, variant))
for (name, variant), (values, log) in zip(labels, run_all(jobs)):
    errors = {key: (value - values["quiet"]) * 1e6 for key, value in values.items() if key[:3] in ("p1_", "p2_")}
    worst = max(errors, key=lambda key: abs(errors[key]))
    print(f"{name:14s} inputs on {variant:4s} worst phase-end error {errors[worst]:+8.1f} uV at {worst} "
          f"| p1 {[round(errors[f'p1_{k}']) for k in range(2, PERIODS + 1)]} p2 {[round(errors[f'p2_{k}']) for k in range(2, PERIODS + 1)]}"
          f" | vout {values['out_min']:.3f} to {values['out_max']:.3f}", flush=True)
