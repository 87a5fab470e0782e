"""R4 buffer: the level generator behind a symmetrical follower"""

import ast
import sys

import numpy as np

from common import mos, deck, bench_body, run_all, names, BIAS
from level import level, DEFAULT as LEVEL_DEFAULT

PARALLEL = 6
PERIOD = 244.140625
SAMPLES = 30
LEVEL = dict(LEVEL_DEFAULT, ln=8, nfp=28)

# Buffer parameters: tail fingers on ibias, pair, diode and mirror sizes, ratio k, pin and feedforward caps
DEFAULT = dict(tail=2, pair=4, lp=0.75, kn="n", ln=1, nd=1, wn=1, k=8, lpm=1, pd=1, wp=2, cp=0, cff=0)


def level_lines():
    return level(LEVEL).replace("vcm", "lev")


def buffer_lines(p, feedback="vcm"):
    """Pfet pair, nfet diodes, ratio-k nfet sink, 1:1 nfet and ratio-k pfet mirror as source"""
    e = mos("MB5", "p", "btail", "ibias", "vdd", "vdd", 2, p["tail"], 2)
    e += mos("MB1", "p", "da", "lev", "btail", "btail", p["lp"], p["pair"], 2)
    e += mos("MB2", "p", "db", feedback, "btail", "btail", p["lp"], p["pair"], 2)
    e += mos("MB3", p["kn"], "da", "da", "vss", "vss", p["ln"], p["nd"], p["wn"])
    e += mos("MB4", p["kn"], "db", "db", "vss", "vss", p["ln"], p["nd"], p["wn"])
    e += mos("MB6", p["kn"], "vcm", "da", "vss", "vss", p["ln"], p["nd"] * p["k"], p["wn"])
    e += mos("MB7", p["kn"], "pd", "db", "vss", "vss", p["ln"], p["nd"], p["wn"])
    e += mos("MB8", "p", "pd", "pd", "vdd", "vdd", p["lpm"], p["pd"], p["wp"])
    e += mos("MB9", "p", "vcm", "pd", "vdd", "vdd", p["lpm"], p["pd"] * p["k"], p["wp"])
    # Let a pfet from the pin conduct once the pin rises well above its level, into the sink's gate
    # (ab "da") or straight to vss (ab "vss"); its gate sits on the diode node da
    if p.get("ab"):
        drain = "da" if p["ab"] == "da" else "vss"
        e += mos("MBX", p.get("kx", "p"), drain, "da", "vcm", "vcm", p.get("lx", 0.5), p.get("nx", 2), p.get("wx", 2))
    # Couple the pin's kick onto the sink's gate, so the sink answers before the pair does
    if p["cff"]:
        e += f"xCFF vcm da sky130_fd_pr__cap_mim_m3_1 w={p['cff']} l={p['cff']}\n"
    if p["cp"]:
        e += f"xCP vcm vss sky130_fd_pr__cap_mim_m3_1 w={p['cp']} l={p['cp']}\n"
    return e


# Uneven follower: the sink mirror has ratio kn and the source mirror kp, the pair's widths are split as
# its currents are, so the pin sinks up to kn times the tail while the quiescent current stays low
UNEVEN = dict(tail=2, pair1=2, pair2=8, wpair=2, lp=0.75, nd1=1, wn1=1, ln1=0.5, ratio_n=16,
              nd2=4, wn2=1, ln2=0.5, npd=1, wp=2, lpm=1, ratio_p=4, kind="n", cp=0, uneven=True)


# The proposal R4: ratio 20 sink, ratio 5 source at L = 1.5 um, a 4 um feedforward and a 15 um pin capacitor
CANDIDATE = dict(ratio_n=20, ratio_p=5, lpm=1.5, cff=4, cp=15, wpair=1, wn1=0.5)


def uneven_lines(p, feedback="vcm"):
    e = mos("MB5", "p", "btail", "ibias", "vdd", "vdd", 2, p["tail"], 2)
    e += mos("MB1", "p", "da", "lev", "btail", "btail", p["lp"], p["pair1"], p["wpair"])
    e += mos("MB2", "p", "db", feedback, "btail", "btail", p["lp"], p["pair2"], p["wpair"])
    e += mos("MB3", p["kind"], "da", "da", "vss", "vss", p["ln1"], p["nd1"], p["wn1"])
    e += mos("MB6", p["kind"], "vcm", "da", "vss", "vss", p["ln1"], p["nd1"] * p["ratio_n"], p["wn1"])
    e += mos("MB4", p["kind"], "db", "db", "vss", "vss", p["ln2"], p["nd2"], p["wn2"])
    e += mos("MB7", p["kind"], "pd", "db", "vss", "vss", p["ln2"], p.get("copy") or p["nd2"], p["wn2"])
    e += mos("MB8", "p", "pd", "pd", "vdd", "vdd", p["lpm"], p["npd"], p["wp"])
    e += mos("MB9", "p", "vcm", "pd", "vdd", "vdd", p["lpm"], p["npd"] * p["ratio_p"], p["wp"])
    # Couple the pin onto the sink's gate, a path round the slow mirror pole
    if p.get("cff"):
        e += f"xCFF vcm da sky130_fd_pr__cap_mim_m3_1 w={p['cff']} l={p['cff']}\n"
    if p["cp"]:
        e += f"xCP vcm vss sky130_fd_pr__cap_mim_m3_1 w={p['cp']} l={p['cp']}\n"
    return e


# Sink-only follower: the pair steers the tail into a ratio-kn nfet sink, and a fixed pfet source on
# ibias feeds the pin, so there is one mirror pole and the sink can take kn times the tail
SINK = dict(tail=2, pair1=2, pair2=8, wpair=1, lp=0.75, nd1=1, wn1=0.5, ln1=0.5, ratio_n=30, source=12,
            kind="n", cp=0, cff=0, shape="sink", uneven=True)


def sink_lines(p, feedback="vcm"):
    e = mos("MB5", "p", "btail", "ibias", "vdd", "vdd", 2, p["tail"], 2)
    e += mos("MB1", "p", "da", "lev", "btail", "btail", p["lp"], p["pair1"], p["wpair"])
    e += mos("MB2", "p", "vss", feedback, "btail", "btail", p["lp"], p["pair2"], p["wpair"])
    e += mos("MB3", p["kind"], "da", "da", "vss", "vss", p["ln1"], p["nd1"], p["wn1"])
    e += mos("MB6", p["kind"], "vcm", "da", "vss", "vss", p["ln1"], p["nd1"] * p["ratio_n"], p["wn1"])
    e += mos("MB9", "p", "vcm", "ibias", "vdd", "vdd", 2, p["source"], 2)
    if p.get("cff"):
        e += f"xCFF vcm da sky130_fd_pr__cap_mim_m3_1 w={p['cff']} l={p['cff']}\n"
    if p["cp"]:
        e += f"xCP vcm vss sky130_fd_pr__cap_mim_m3_1 w={p['cp']} l={p['cp']}\n"
    return e


def own_bias(text):
    """Diagnosis only: the level generator on bias nodes of its own, fed by a second ideal current"""
    ports = "+ vinp vinn vout vcm ibias vdd vss"
    lines = (mos("MRP", "p", "ibias_l", "ibias_l", "vdd", "vdd", 2, 4, 2)
             + mos("MRA", "p", "cmn_l", "ibias_l", "vdd", "vdd", 2, 4, 2)
             + mos("MRN", "n", "cmn_l", "cmn_l", "vss", "vss", 1, 2, 1))
    level_text = level_lines()
    text = text.replace(level_text, level_text.replace("ibias", "ibias_l").replace("cmn", "cmn_l") + lines)
    return text.replace(ports, ports + " ibias_l", 1)


def unfiltered(p, buffered=True, feedback="vcm"):
    if not buffered:
        return level(LEVEL)
    if p.get("shape") == "sink":
        return level_lines() + sink_lines(p, feedback)
    if p.get("uneven"):
        return level_lines() + uneven_lines(p, feedback)
    return level_lines() + buffer_lines(p, feedback)


def reference(p, buffered=True, feedback="vcm"):
    """The reference, with its pfet sources on a low-passed copy of ibias when 'filter' is set"""
    text = unfiltered(dict(p, **({"level": p["level"]} if "level" in p else {})), buffered, feedback)
    if not p.get("filter"):
        return text
    length, side = p["filter"]
    text = text.replace(" ibias vdd vdd ", " ibf vdd vdd ")
    # Use an nfet and a pfet in parallel, so one of them conducts at every corner
    text += mos("MRP", "p", "ibf", "vss", "ibias", "vdd", length, 1, p.get("wf", 0.42))
    text += mos("MRN", "n", "ibf", "vdd", "ibias", "vss", length, 1, p.get("wf", 0.42))
    text += f"xCBF ibf vdd sky130_fd_pr__cap_mim_m3_1 w={side} l={side}\n"
    return text


def broken(text):
    """The cell with the buffer's feedback gate on a port of its own"""
    ports = "+ vinp vinn vout vcm ibias vdd vss"
    assert text.count(ports) == 1
    return text.replace(ports, ports + " vfbk", 1)


# vcm_load with the error read at the 3rd, 10th and 20th sharing phase
def end_of_share(k):
    return k * PERIOD - 3.5


WAVE = "wrdata wave.txt v(vcm) v(xdut.lev) v(xdut.da) v(xdut.pd) v(xdut.btail) v(ibias)\n"


def vcm_load_body(periods, wave=False):
    stop = end_of_share(periods) + 10
    body = bench_body("vcm_load", tight=True)
    assert "tran 0.5n 740n 0 0.5n" in body
    body = body.replace("tran 0.5n 740n 0 0.5n", f"tran 0.5n {stop:.3f}n 0 0.5n")
    extra = ""
    for k in sorted({k for k in (3, 10, periods) if k <= periods}):
        extra += (f"meas tran vcm_share{k} find v(vcm) at={end_of_share(k):.4f}n\n"
                  f"let error{k}_uv = (vcm_share{k} - vcm_quiet) * 1e6\nprint error{k}_uv\n")
    extra += "meas tran lev_quiet find v(xdut.lev) at=100n\n"
    extra += f"meas tran lev_end find v(xdut.lev) at={end_of_share(periods):.4f}n\n"
    extra += "let lev_shift_uv = (lev_end - lev_quiet) * 1e6\nprint lev_shift_uv\n"
    if wave:
        extra += WAVE
    return body.replace(".endc", extra + ".endc"), ("vcm_error_uv", "error3_uv", f"error{periods}_uv", "lev_shift_uv")


# Operating point, output resistance and supply rejection of the pin
PIN = f"""{BIAS}
vdd vdd 0 dc {{vdd}} ac 1
.nodeset v(vout)={{vdd - 0.8}} v(vcm)={{vdd - 0.8}}
ib ibias 0 {{ibias}}
xdut vcm vout vout vcm ibias vdd 0 integrator_ota
cl vout 0 {{cload}}
itest 0 vcm dc 0 ac 0
.control
op
let offset_mv = (v(vcm) - v(xdut.lev)) * 1e3
let vcm_v = v(vcm)
let lev_v = v(xdut.lev)
let idd_ua = -i(vdd) * 1e6
let own_ua = (abs(@m.xdut.xmb5.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xmb8.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xmb9.msky130_fd_pr__pfet_01v8_lvt[id])) * 1e6
print offset_mv vcm_v lev_v idd_ua own_ua
ac dec 10 10k 100k
let pin_psrr_db = -db(v(vcm)[0])
let lev_psrr_db = -db(v(xdut.lev)[0])
print pin_psrr_db lev_psrr_db
alter vdd acmag = 0
alter itest acmag = 1
ac dec 10 1 10
let rout_ohm = mag(v(vcm)[0])
print rout_ohm
.endc
.end
"""
PIN_FIGURES = ("offset_mv", "vcm_v", "lev_v", "idd_ua", "own_ua", "pin_psrr_db", "lev_psrr_db", "rout_ohm")


# Loop gain broken at the buffer's feedback gate, Middlebrook double injection
CASES = (("connected", 100), ("open", 1e12))


def loop_body():
    text = f"""{BIAS}
vdd vdd 0 {{vdd}}
.nodeset v(vout)={{vdd - 0.8}} v(vcm)={{vdd - 0.8}}
ib ibias 0 {{ibias}}
xdut vcm vout vout vcm ibias vdd 0 vfbk integrator_ota
cl vout 0 {{cload}}
vinject vfbk vcm dc 0 ac 1
iinject 0 vcm dc 0 ac 0
rswitch vcm top 100
csample top 0 1p
.control
"""
    number = 1
    for label, resistance in CASES:
        first, second = f"ac{number}", f"ac{number + 1}"
        text += f"""alter rswitch = {resistance}
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 50 1k 10g
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 50 1k 10g
let voltage_ratio = -{first}.v(vcm) / {first}.v(vfbk)
let current_ratio = (1 + {second}.vinject#branch) / (-{second}.vinject#branch)
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
let frequency_mhz = real(frequency) / 1e6
meas ac phase_{label} find loop_phase when loop_mag=1 fall=1
meas ac ugf_mhz_{label} find frequency_mhz when loop_mag=1 fall=1
let pm_{label} = 180 + phase_{label}
let gain_db_{label} = db(loop_mag[0])
print pm_{label} gain_db_{label}
"""
        number += 2
    return text + ".endc\n.end\n"


LOOP_FIGURES = tuple(f"{kind}_{label}" for label, _ in CASES for kind in ("pm", "ugf_mhz", "gain_db"))


def mismatch_body():
    lines = [BIAS, ".param MC_MM_SWITCH=1", "vdd vdd 0 {vdd}"]
    for index in range(1, SAMPLES + 1):
        lines += [f"ib{index} ibias{index} 0 {{ibias}}",
                  f"xdut{index} vcm{index} vout{index} vout{index} vcm{index} ibias{index} vdd 0 integrator_ota",
                  f"cl{index} vout{index} 0 {{cload}}",
                  f".nodeset v(vout{index})={{vdd - 0.8}} v(vcm{index})={{vdd - 0.8}}"]
    lines += [".control", "op"]
    for index in range(1, SAMPLES + 1):
        lines += [f"let offset{index}_mv = (v(vcm{index}) - v(xdut{index}.lev)) * 1e3",
                  f"let vcm{index}_v = v(vcm{index})", f"print offset{index}_mv vcm{index}_v"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def jobs_for(bench, corners, tag, p, periods):
    """Decks, run names and figures of one bench at each corner"""
    text, figures = None, ()
    if bench == "vcm_load":
        text, figures = vcm_load_body(periods, p.get("wave", False))
    elif bench == "supply":
        text, figures = bench_body("supply"), ("idd_ua",)
    elif bench == "psrr":
        text, figures = bench_body("psrr"), ("psrr_db",)
    elif bench == "noise":
        text, figures = bench_body("noise"), ("vn_nvrthz",)
    elif bench == "pin":
        text, figures = PIN, PIN_FIGURES
    elif bench == "loop":
        text, figures = loop_body(), LOOP_FIGURES
    elif bench == "mismatch":
        text = mismatch_body()
        figures = tuple(f"offset{i}_mv" for i in range(1, SAMPLES + 1))
    else:
        raise SystemExit(f"unknown bench {bench}")
    jobs = []
    for corner in corners:
        if bench == "loop":
            from common import netlist, header, CORNERS
            cell = broken(netlist(reference(p, feedback="vfbk")))
            full = f"* R4 buffer loop gain\n" + header(CORNERS[corner]) + cell + "\n" + text
        elif p.get("own_bias"):
            from common import netlist, header, CORNERS
            body = text.replace("ibias vdd 0 integrator_ota", "ibias vdd 0 ibias_l integrator_ota")
            body = body.replace("ib ibias 0 {ibias}", "ib ibias 0 {ibias}\nibl ibias_l 0 {ibias}")
            full = "* R4 buffer, level on its own bias\n" + header(CORNERS[corner]) + own_bias(netlist(reference(p))) + "\n" + body
        else:
            full = deck(f"R4 buffer {bench}", corner, reference(p, p.get("buffered", True)), text)
        if p.get("filter"):
            full = full.replace("+ cmn ibias vdd vdd", "+ cmn ibf vdd vdd")
        jobs.append((full, f"{bench}_{tag}_{corner}", figures))
    return jobs


def summary(bench, figures):
    if bench == "mismatch":
        offsets = np.array([figures[f"offset{i}_mv"] for i in range(1, SAMPLES + 1)])
        return f"offset mean {offsets.mean():+.3f} mV sigma {offsets.std(ddof=1):.3f} mV range {offsets.min():+.3f} to {offsets.max():+.3f}"
    return " ".join(f"{k} {v:.4g}" for k, v in figures.items() if not k.startswith(("vcm_share", "phase_", "lev_quiet", "lev_end", "vcm_quiet", "vcm_sampled")))


# Usage: python3 buffer.py BENCH CORNERS ["[('tag', {changes}), ...]" [PERIODS]], the proposal R4 if no changes
# BENCH is vcm_load, supply, psrr, noise, pin, loop or mismatch; CORNERS is a comma-separated list or 'all';
# changes apply to UNEVEN, or to the symmetrical DEFAULT with {'uneven': False}; {'buffered': False} puts the level straight on the pin.
if __name__ == "__main__":
    bench, corners = sys.argv[1], names(sys.argv[2])
    variants = ast.literal_eval(sys.argv[3]) if len(sys.argv) > 3 else [("r4", CANDIDATE)]
    periods = int(sys.argv[4]) if len(sys.argv) > 4 else 20
    for tag, change in variants:
        base = SINK if change.get("shape") == "sink" else UNEVEN if change.get("uneven", True) else DEFAULT
        p = dict(base, **change)
        print(f"running {bench} for {tag} at {len(corners)} corners, {PARALLEL} at once", flush=True)
        results = run_all(jobs_for(bench, corners, tag, p, periods), PARALLEL)
        for corner, result in zip(corners, results):
            text = result if isinstance(result, str) else summary(bench, result.figures)
            print(f"{tag} {corner:14s} {text}", flush=True)
