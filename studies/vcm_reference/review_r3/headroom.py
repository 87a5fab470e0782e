import sys
from concurrent.futures import ThreadPoolExecutor

from common import *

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
            lines += ["let vcm_mid = v(vcm)", "let vf_mid = v(xdut.vf)", "let vraw_mid = v(xdut.vraw)",
                      "let offset_buffer_mv = (v(vcm) - v(xdut.vf)) * 1e3",
                      "let offset_filter_mv = (v(xdut.vf) - v(xdut.vraw)) * 1e3",
                      "let idd_ua = -i(vdd) * 1e6",
                      f"let id_mb9_ua = abs({device('MB9')}[id]) * 1e6",
                      f"let id_mb6_ua = abs({device('MB6')}[id]) * 1e6",
                      f"let id_mb5_ua = abs({device('MB5')}[id]) * 1e6",
                      f"let gm_mb2_us = {device('MB2')}[gm] * 1e6",
                      "print vcm_mid vf_mid vraw_mid offset_buffer_mv offset_filter_mv idd_ua id_mb9_ua id_mb6_ua id_mb5_ua gm_mb2_us"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def one(name):
    return name, attempt(custom("headroom of R3", name, body()), f"headroom_{name}", ("vcm_mid",))


if __name__ == "__main__":
    names = sys.argv[1].split(",") if sys.argv[1] != "all" else list(CORNERS)
    with ThreadPoolExecutor(1) as pool:
        for name, f in pool.map(one, names):
            if not isinstance(f, dict):
                print(name, f, flush=True)
                continue
            worst = sorted((v, k) for k, v in f.items() if k.startswith("h_"))[:4]
            buffer = sorted((v, k) for k, v in f.items() if k.startswith("h_mb"))[:3]
            print(name, f"vcm {f['vcm_mid']:.4f} vf {f['vf_mid']:.4f} vraw {f['vraw_mid']:.4f} "
                  f"buffer {f['offset_buffer_mv']:+.2f} mV filter {f['offset_filter_mv']:+.3f} mV "
                  f"idd {f['idd_ua']:.2f} MB9 {f['id_mb9_ua']:.2f} MB6 {f['id_mb6_ua']:.2f} MB5 {f['id_mb5_ua']:.2f} gm2 {f['gm_mb2_us']:.1f}",
                  "worst", [(k, round(v, 1)) for v, k in worst], "buffer", [(k, round(v, 1)) for v, k in buffer], flush=True)
            (OUT / "decks" / f"headroom_{name}.figures").write_text(repr(f))
