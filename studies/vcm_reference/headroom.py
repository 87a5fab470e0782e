import sys
from concurrent.futures import ThreadPoolExecutor

from common import *

OTA = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M10", "M11", "M12")
BUFFER = ("MB1", "MB2", "MB3", "MB4", "MB5")
SHIFTS = (("mid", 0.0), ("low", -0.1), ("high", 0.1))


def body():
    lines = [BIAS, "vdd vdd 0 {vdd}",
             ".nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}",
             "ib ibias 0 {ibias}",
             "xdut vinp vout vout vcm ibias vdd 0 integrator_ota",
             "cl vout 0 {cload}",
             "vshift vinp vcm dc 0",
             ".control"]
    for label, shift in SHIFTS:
        lines += [f"alter vshift dc = {shift}", "op"]
        devices = OTA + (BUFFER if label == "mid" else ())
        for name in devices:
            path = device(name)
            lines.append(f"let h_{name.lower()}_{label} = (abs({path}[vds]) - abs({path}[vdsat]) - 0.05) * 1e3")
            lines.append(f"print h_{name.lower()}_{label}")
        if label == "mid":
            lines.append("let vcm_mid = v(vcm)")
            lines.append("let vf_mid = v(xdut.vf)")
            lines.append("let offset_buffer_mv = (v(vcm) - v(xdut.vf)) * 1e3")
            lines.append("print vcm_mid vf_mid offset_buffer_mv")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def one(corner):
    text = deck("headroom of R1 at vcm and vcm +- 0.1 V", corner, body())
    save(text, f"headroom_{corner}")
    result = run(text, f"headroom_{corner}", ("vcm_mid",))
    return corner, result.figures


if __name__ == "__main__":
    names = sys.argv[1].split(",") if len(sys.argv) > 1 else list(CORNERS)
    with ThreadPoolExecutor(max_workers=2) as pool:
        for corner, figures in pool.map(one, names):
            worst = sorted((value, key) for key, value in figures.items() if key.startswith("h_"))[:4]
            print(corner, f"vcm {figures['vcm_mid']:.4f} vf {figures['vf_mid']:.4f} "
                  f"offset {figures['offset_buffer_mv']:.2f} mV", "worst", [(k, round(v, 1)) for v, k in worst])
            (OUT / "decks" / f"headroom_{corner}.figures").write_text(repr(figures))
