# Headroom of every device at vcm and vcm +/- 0.1 V
# An optional second argument moves the centre, in volts from vcm, to reach a mismatch copy's level
import sys
from common import pick, deck, run_all

P, N, NR = "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"
DEVICES = {"M1": P, "M2": P, "M3": N, "M4": N, "M5": P, "M6": N, "M7": P, "M8": P, "M10": P, "M11": N,
           "MLA": P, "MLN": NR, "MLP": P, "MLS": N, "MB1": P, "MB2": P, "MB3": N, "MB4": N, "MB5": P,
           "MB6": N, "MB7": N, "MB8": P, "MB9": P}
CENTRE = float(sys.argv[2]) if len(sys.argv) > 2 else 0.0
SHIFTS = {"lo": round(CENTRE - 0.1, 3), "mid": CENTRE, "hi": round(CENTRE + 0.1, 3)}


def body():
    lines = ["vdd vdd 0 {vdd}", ".nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}", "ib ibias 0 {ibias}",
             "xdut vinp vout vout vcm ibias vdd 0 relaxed_ota", "cl vout 0 {cload}",
             ".include $ROOT/build/relaxed_ota/bias.spice",
             "rcm vcm ref 1g", "ccm ref 0 1", "vshift vinp ref dc 0", ".control"]
    for tag, shift in SHIFTS.items():
        lines += [f"alter vshift dc = {shift}", "op", f"let {tag}_vcm = v(vcm)", f"let {tag}_vout = v(vout)",
                  f"let {tag}_idd = -i(vdd)*1e6", f"print {tag}_vcm {tag}_vout {tag}_idd"]
        for name, model in DEVICES.items():
            path = f"@m.xdut.x{name.lower()}_1.m{model}"
            lines += [f"let {tag}_{name.lower()}_m = abs({path}[vds]) - abs({path}[vdsat])",
                      f"let {tag}_{name.lower()}_id = abs({path}[id])*1e6",
                      f"print {tag}_{name.lower()}_m {tag}_{name.lower()}_id"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def main():
    corners = pick(sys.argv[1] if len(sys.argv) > 1 else "all")
    jobs = [(deck(corner, body(), "headroom of every device"), f"headroom_{CENTRE:+.3f}_{corner.name}") for corner in corners]
    results = run_all(jobs)
    print("corner vcm_mid | least VDS-VDSAT per shift (mV, device) | devices under 50 mV")
    for corner, (values, log) in zip(corners, results):
        row, low = [], []
        for tag in SHIFTS:
            margins = {name: values[f"{tag}_{name.lower()}_m"] * 1e3 for name in DEVICES}
            worst = min(margins, key=margins.get)
            row.append(f"{tag} {margins[worst]:7.1f} {worst:4s}")
            low += [f"{tag}:{name}={value:.1f}" for name, value in margins.items() if value < 50]
        print(f"{corner.name:14s} {values['mid_vcm']:.4f} {values['mid_idd']:6.2f}uA | {' | '.join(row)} | {' '.join(low)}")


main()
