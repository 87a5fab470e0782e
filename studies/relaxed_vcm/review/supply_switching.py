# Mean supply current of the block working as the second integrator
import sys
from common import pick, deck, run_all
import integrator_body as integ

corners = pick(sys.argv[1])
jobs = []
for corner in corners:
    text = integ.body(True, integ.STEP).replace(
        "meas tran out_max max v(vout)",
        f"meas tran idd_mean avg i(vdd) from={2 * integ.T:.6e} to={(integ.PERIODS + 1) * integ.T:.6e}\n"
        f"meas tran idd_quiet find i(vdd) at={0.5 * integ.T:.6e}\nmeas tran out_max max v(vout)")
    jobs.append((deck(corner, text, "supply under switching"), f"idd_switch_{corner.name}"))
for corner, (values, log) in zip(corners, run_all(jobs)):
    print(f"{corner.name:14s} quiet {-values['idd_quiet']*1e6:.2f} uA  mean while switching {-values['idd_mean']*1e6:.2f} uA", flush=True)
