"""Shared review helpers"""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
OUT = ROOT / "build" / "studies" / "vcm_reference" / "review_r4"
NET = OUT / "net"
sys.path.insert(0, str(ROOT))

from ansatz_sizer import spice
from ansatz_sizer.spice import run, header, corners_from_limits
spice.RUNS = OUT / "runs"

CORNERS = {corner.name: corner for corner in corners_from_limits()}
NETLIST = (NET / "integrator_ota.spice").read_text()
INCLUDES = f".include {NET / 'bias.spice'}\n.include {NET / 'integrator_ota.spice'}"
TIGHT = ".option chgtol=1e-20 reltol=1e-5 abstol=1e-15 vntol=1e-8"

MODELS = {}
for found in re.finditer(r"^x(\w+)\n\+ [^\n]*\n\+ (sky130_fd_pr__\w+)", NETLIST, re.M):
    MODELS[found[1].upper()] = found[2]
OTA = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M10", "M11")
REFERENCE = ("MRN", "MRP", "MLA", "MLN", "MLP", "MLS", "MB1", "MB2", "MB3", "MB4", "MB5", "MB6", "MB7", "MB8", "MB9")
# Devices that the window requirement asks to be saturated
WINDOW = ("M5", "M1", "M2", "M6", "M7")


def device(name, instance="xdut"):
    return f"@m.{instance}.x{name.lower()}.m{MODELS[name]}"


def margin(name, instance="xdut"):
    """VDS - VDSAT - 50 mV of one device, in mV."""
    path = device(name, instance)
    return f"(abs({path}[vds]) - abs({path}[vdsat]) - 0.05) * 1e3"


def bench(name, corner, extra="", tight=False, replace=()):
    """A bench deck of benches/ on this netlist at one corner, with extra control lines before .endc."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    text = text.replace(".include $ROOT/build/integrator_ota/bias.spice", INCLUDES)
    for old, new in replace:
        if old not in text:
            raise ValueError(f"'{old}' is not in bench {name}")
        text = text.replace(old, new)
    title, rest = text.split("\n", 1)
    if tight:
        rest = rest.replace(".control", TIGHT + "\n.control", 1)
    if extra:
        rest = rest.replace(".endc", extra.rstrip() + "\n.endc", 1)
    return title + "\n" + header(CORNERS[corner]) + rest


def custom(title, corner, body):
    return f"* {title}\n" + header(CORNERS[corner]) + INCLUDES + "\n" + body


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
        return f"ERROR {str(error)[:600]}"


def names(argument):
    return list(CORNERS) if argument == "all" else argument.split(",")
