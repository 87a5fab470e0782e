"""Integrator OTA topology"""

CELL = "integrator_ota"
PORTS = ("vinp", "vinn", "vout", "vcm", "ibias", "vdd", "vss")

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Terminals in SPICE order: drain, gate, source, body.
# The pair's n-well sits on the tail, so the pair has no body effect.
MOSFETS = {
    "M1": (PFET, ("mir", "vinn", "tail", "tail")),
    "M2": (PFET, ("x", "vinp", "tail", "tail")),
    "M3": (NFET, ("mir", "mir", "vss", "vss")),
    "M4": (NFET, ("x", "mir", "vss", "vss")),
    "M5": (PFET, ("tail", "ibias", "vdd", "vdd")),
    "M6": (NFET, ("vout", "x", "vss", "vss")),
    "M7": (PFET, ("vout", "ibias", "vdd", "vdd")),
    "M8": (PFET, ("ibias", "ibias", "vdd", "vdd")),
    "M9": (PFET, ("vcm", "vcm", "vdd", "vdd")),
    "M10": (PFET, ("cmn", "ibias", "vdd", "vdd")),
    "M11": (NFET, ("cmn", "cmn", "vss", "vss")),
    "M12": (NFET, ("vcm", "cmn", "vss", "vss")),
}

# Top plate (capm, met4 contact) first, on the first-stage output.
# The bottom plate on met3 carries the larger parasitic, so it goes on vout.
CAPACITORS = {
    "CC": (MIM, ("x", "vout")),
}

ROLES = {
    "M1": "input pair",
    "M2": "input pair",
    "M3": "mirror load",
    "M4": "mirror load",
    "M5": "tail source",
    "M6": "second stage",
    "M7": "output source",
    "M8": "bias diode",
    "M9": "common-mode diode",
    "M10": "common-mode bias source",
    "M11": "common-mode mirror diode",
    "M12": "common-mode sink",
    "CC": "Miller capacitor",
}

INTERNAL_NETS = ("tail", "mir", "x", "cmn")
