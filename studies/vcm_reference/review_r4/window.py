"""Input common-mode window by simulation"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from common import *

SHIFTS = (("mid", 0.0), ("low", -0.1), ("high", 0.1))


def body():
    lines = ["vdd vdd 0 {vdd}",
             ".nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}",
             "ib ibias 0 {ibias}",
             "xdut vinp vout vout vcm ibias vdd 0 integrator_ota",
             "cl vout 0 {cload}",
             "vshift vinp vcm dc 0",
             ".control"]
    # Read margins at vcm and 0.1 V either side
    for label, shift in SHIFTS:
        lines += [f"alter vshift dc = {shift}", "op"]
        devices = WINDOW + (REFERENCE if label == "mid" else ())
        for name in devices:
            lines += [f"let h_{name.lower()}_{label} = {margin(name)}", f"print h_{name.lower()}_{label}"]
        if label == "mid":
            lines += ["let vcm_mid = v(vcm)", "let level_mid = v(xdut.level)", "let shift_mid = v(xdut.shift)",
                      "let ibf_mid = v(xdut.ibf)", "let ibias_mid = v(ibias)",
                      "let offset_buffer_mv = (v(vcm) - v(xdut.level)) * 1e3",
                      "let idd_ua = -i(vdd) * 1e6",
                      f"let id_mb9_ua = abs({device('MB9')}[id]) * 1e6",
                      f"let id_mb6_ua = abs({device('MB6')}[id]) * 1e6",
                      f"let id_mla_ua = abs({device('MLA')}[id]) * 1e6",
                      f"let id_mls_ua = abs({device('MLS')}[id]) * 1e6",
                      f"let id_mb5_ua = abs({device('MB5')}[id]) * 1e6",
                      "print vcm_mid level_mid shift_mid ibf_mid ibias_mid offset_buffer_mv idd_ua",
                      "print id_mb9_ua id_mb6_ua id_mla_ua id_mls_ua id_mb5_ua"]
    # Sweep the input common mode for the window edges
    for name in WINDOW:
        lines.append(f"save {device(name)}[vds] {device(name)}[vdsat]")
    lines += ["dc vshift -0.6 0.6 0.005"]
    parts = [f"(abs({device(n)}[vds]) - abs({device(n)}[vdsat]) - 0.05)" for n in WINDOW]
    lines += [f"let m_{n.lower()} = {p}" for n, p in zip(WINDOW, parts)]
    lines += ["wrdata window.txt " + " ".join(f"m_{n.lower()}" for n in WINDOW)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def edges(folder, vcm):
    data = np.loadtxt(folder / "window.txt")
    shift = data[:, 0]
    least = np.min(data[:, 1::2], axis=1)
    good = least >= 0
    centre = int(np.argmin(abs(shift)))
    if not good[centre]:
        return float("nan"), float("nan")
    low = centre
    while low > 0 and good[low - 1]:
        low -= 1
    high = centre
    while high < len(shift) - 1 and good[high + 1]:
        high += 1
    return vcm + shift[low], vcm + shift[high]


def one(name):
    text = custom("input common-mode window of R4", name, body())
    save(text, f"window_{name}")
    try:
        result = run(text, f"window_{name}", ("vcm_mid",))
    except Exception as error:
        return name, f"ERROR {str(error)[:600]}", None
    return name, result.figures, edges(result.folder, result.figures["vcm_mid"])


if __name__ == "__main__":
    with ThreadPoolExecutor(4) as pool:
        for name, f, window in pool.map(one, names(sys.argv[1])):
            if not isinstance(f, dict):
                print(name, f, flush=True)
                continue
            (OUT / "decks" / f"window_{name}.figures").write_text(repr(f))
            need = min(min(f[f"h_{d.lower()}_{s}"] for d in WINDOW) for s, _ in SHIFTS)
            worst = min(((f[f"h_{d.lower()}_{s}"], f"{d}_{s}") for d in WINDOW for s, _ in SHIFTS))
            reference = sorted((round(v, 1), k) for k, v in f.items() if k.startswith("h_m") and k[2:].split("_")[0].upper() in REFERENCE[2:])[:3]
            slack = min(f["vcm_mid"] - 0.1 - window[0], window[1] - f["vcm_mid"] - 0.1) * 1e3
            print(f"{name:13s} vcm {f['vcm_mid']:.4f} level {f['level_mid']:.4f} buffer {f['offset_buffer_mv']:+6.2f} mV "
                  f"idd {f['idd_ua']:.2f} | cm good {window[0]:.3f}..{window[1]:.3f} slack {slack:+6.1f} mV | "
                  f"least window margin {need:+6.1f} mV at {worst[1]} | reference least {reference} | "
                  f"MB9 {f['id_mb9_ua']:.2f} MB6 {f['id_mb6_ua']:.2f} MLA {f['id_mla_ua']:.3f} MLS {f['id_mls_ua']:.3f} ibf-ibias {(f['ibf_mid']-f['ibias_mid'])*1e3:+.3f} mV", flush=True)
