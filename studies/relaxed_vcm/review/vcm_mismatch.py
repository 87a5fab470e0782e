# Spread of the own vcm level over mismatch copies
import statistics
import sys
from common import pick, deck, run_all

COPIES = int(sys.argv[2]) if len(sys.argv) > 2 else 60


def body():
    lines = [".param MC_MM_SWITCH=1", ".include $ROOT/build/relaxed_ota/bias.spice", "vdd vdd 0 {vdd}"]
    for k in range(COPIES):
        lines += [f"ib{k} ibias{k} 0 {{ibias}}", f"xdut{k} vcm{k} vout{k} vout{k} vcm{k} ibias{k} vdd 0 relaxed_ota",
                  f"cl{k} vout{k} 0 {{cload}}", f".nodeset v(vout{k})={{vdd - 0.8}} v(vcm{k})={{vdd - 0.8}}"]
    lines += [".control", "op"] + [f"let vcm{k}_v = v(vcm{k})\nlet lvl{k}_v = v(xdut{k}.level)\nprint vcm{k}_v lvl{k}_v" for k in range(COPIES)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


corners = pick(sys.argv[1])
for corner, (values, log) in zip(corners, run_all([(deck(c, body(), "vcm mismatch copies"), f"vcmmm_{c.name}") for c in corners])):
    levels = [values[f"vcm{k}_v"] for k in range(COPIES)]
    print(f"{corner.name:14s} {COPIES} copies: mean {statistics.mean(levels):.4f} V sigma {statistics.stdev(levels)*1e3:.2f} mV "
          f"min {min(levels):.4f} max {max(levels):.4f}", flush=True)
    shifter = [values[f"lvl{k}_v"] for k in range(COPIES)]
    buffer = [a - b for a, b in zip(levels, shifter)]
    print(f"{'':14s} level node sigma {statistics.stdev(shifter)*1e3:.2f} mV, buffer offset vcm-level mean {statistics.mean(buffer)*1e3:.2f} mV sigma {statistics.stdev(buffer)*1e3:.2f} mV", flush=True)
