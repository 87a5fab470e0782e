import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
GENERATOR = HERE.parent / "buffer_r2.py"
OUT = ROOT / "build" / "studies" / "vcm_reference" / "review_r3"
sys.path.insert(0, str(ROOT))

r2 = {"__file__": str(GENERATOR), "__name__": "buffer_r2"}
exec(compile(GENERATOR.read_text(), str(GENERATOR), "exec"), r2)

from ansatz_sizer import spice
from ansatz_sizer.spice import run, header, corners_from_limits
spice.RUNS = OUT / "runs"

R3 = r2["R3"]
TIGHT = r2["TIGHT"]
netlist = r2["netlist"]
deck = r2["deck"]
PROBE = r2["PROBE"]
CORNERS = {corner.name: corner for corner in corners_from_limits()}
# R3 as reviewed
PROPOSAL = netlist(R3)
BIAS = ".param ibias = 2.5e-06\n.param cload = 2e-12"

PFETS = {"M1", "M2", "M5", "M7", "M8", "M9", "M10", "MB1", "MB2", "MB5", "MB8", "MB9", "MR1", "MR2"}
OTA = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M9", "M10", "M11", "M12")
BUFFER = ("MB1", "MB2", "MB3", "MB4", "MB5", "MB6", "MB7", "MB8", "MB9")


def device(name):
    kind = "pfet" if name in PFETS else "nfet"
    return f"@m.xdut.x{name.lower()}.msky130_fd_pr__{kind}_01v8_lvt"


def custom(title, corner, body, text=None):
    return f"* {title}\n" + header(CORNERS[corner]) + (text or netlist(R3)) + "\n" + body


def save(text, name):
    path = OUT / "decks" / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def attempt(text, name, figures):
    save(text, name)
    try:
        return run(text, name, figures).figures
    except Exception as error:
        return f"ERROR {str(error)[:500]}"
