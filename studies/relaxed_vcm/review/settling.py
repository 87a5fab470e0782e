# The vcm_settling row's own bench at every corner
import sys
from common import pick, deck, run_all, ROOT

BENCH = (ROOT / "benches" / "relaxed_ota" / "vcm_load_second.sp").read_text()
corners = pick(sys.argv[1] if len(sys.argv) > 1 else "all")
extra = sys.argv[2] if len(sys.argv) > 2 else ""
tag = sys.argv[3] if len(sys.argv) > 3 else "settle"
body = BENCH.replace("cl vout 0 {cload}", "cl vout 0 {cload}\n" + extra.replace(";", "\n"))
results = run_all([(deck(c, body, "vcm_load_second"), f"{tag}_{c.name}") for c in corners])
for corner, (values, log) in zip(corners, results):
    flag = "FAIL" if values["vcm_error_uv"] > 300 else "pass"
    print(f"{corner.name:14s} quiet {values['vcm_quiet']:.4f} V  phase1 {values['error_phase1_uv']:8.1f} uV"
          f"  phase2 {values['error_phase2_uv']:8.1f} uV  error {values['vcm_error_uv']:8.1f} uV  {flag}", flush=True)
