import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from ansatz_sizer import spice
from ansatz_sizer.spice import run, header, corners_from_limits
from prototype_generator import netlist as proposal_netlist

OUT = ROOT / "build" / "studies" / "vcm_reference"
spice.RUNS = OUT / "runs"

# R1 as reviewed
PROPOSAL = proposal_netlist(tail_nf=16, pair_nf=16, mirror_nf=4, cf_side=30, cpin_side=25)
BENCHES = ROOT / "benches"
# Options that resolve microvolts on a floating node; the defaults allow about 0.7 mV at vcm
TIGHT = ".option chgtol=1e-20 reltol=1e-5 abstol=1e-15 vntol=1e-8"
BIAS = ".param ibias = 2.5e-06\n.param cload = 2e-12"
CORNERS = {corner.name: corner for corner in corners_from_limits()}

PFETS = ("M1", "M2", "M5", "M7", "M8", "M9", "M10", "MB1", "MB2", "MB5", "MR1", "MR2")
NFETS = ("M3", "M4", "M6", "M11", "M12", "MB3", "MB4")


def device(name):
    kind = "pfet" if name in PFETS else "nfet"
    return f"@m.xdut.x{name.lower()}.msky130_fd_pr__{kind}_01v8_lvt"


def bench_body(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    text = text.replace(".include $ROOT/build/integrator_ota/bias.spice", BIAS)
    return text.split("\n", 1)[1]


def deck(title, corner, body, netlist=PROPOSAL):
    return f"* {title}\n" + header(CORNERS[corner]) + netlist + "\n" + body


def bench_deck(bench, corner, netlist=PROPOSAL):
    return deck(f"{bench} on R1", corner, bench_body(bench), netlist)


def save(text, name):
    path = OUT / "decks" / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
