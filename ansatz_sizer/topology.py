"""Integrator OTA topology"""

PORTS = ("vinp", "vinn", "vout", "vcm", "ibias", "vdd", "vss")

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET_STANDARD = "sky130_fd_pr__nfet_01v8"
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
    "M10": (PFET, ("cmn", "ibf", "vdd", "vdd")),
    "M11": (NFET, ("cmn", "cmn", "vss", "vss")),
}

# The common-mode reference: a level referred to vss that tracks the pair, and its buffer.
# The level is VGS of MLN less VSG of MLP, a replica of the pair, so it follows the window
# of the input common mode over process and temperature and does not follow vdd. Its pfet
# sources take their gate from ibf, ibias low-passed by MRN, MRP and CBF, because the
# amplifier's large gates kick ibias on every share of the sampling capacitor.
# The buffer is a follower with uneven mirrors: the sink MB6 mirrors MB3 at a high ratio and
# CFF couples the pin onto its gate, since the shared charge always pushes the pin up.
REFERENCE_MOSFETS = {
    "MRN": (NFET, ("ibf", "vdd", "ibias", "vss")),
    "MRP": (PFET, ("ibf", "vss", "ibias", "vdd")),
    "MLA": (PFET, ("shift", "ibf", "vdd", "vdd")),
    "MLN": (NFET_STANDARD, ("shift", "shift", "vss", "vss")),
    "MLP": (PFET, ("level", "level", "shift", "shift")),
    "MLS": (NFET, ("level", "cmn", "vss", "vss")),
    "MB1": (PFET, ("bda", "level", "btail", "btail")),
    "MB2": (PFET, ("bdb", "vcm", "btail", "btail")),
    "MB3": (NFET, ("bda", "bda", "vss", "vss")),
    "MB4": (NFET, ("bdb", "bdb", "vss", "vss")),
    "MB5": (PFET, ("btail", "ibf", "vdd", "vdd")),
    "MB6": (NFET, ("vcm", "bda", "vss", "vss")),
    "MB7": (NFET, ("bpd", "bdb", "vss", "vss")),
    "MB8": (PFET, ("bpd", "bpd", "vdd", "vdd")),
    "MB9": (PFET, ("vcm", "bpd", "vdd", "vdd")),
}
REFERENCE_CAPACITORS = {
    "CBF": (MIM, ("ibf", "vdd")),
    "CFF": (MIM, ("bda", "vcm")),
    "CP": (MIM, ("vcm", "vss")),
}
MOSFETS.update(REFERENCE_MOSFETS)

# Top plate (capm, met4 contact) first, on the first-stage output.
# The bottom plate on met3 carries the larger parasitic, so it goes on vout.
CAPACITORS = {
    "CC": (MIM, ("x", "vout")),
}
CAPACITORS.update(REFERENCE_CAPACITORS)

ROLES = {
    "M1": "input pair",
    "M2": "input pair",
    "M3": "mirror load",
    "M4": "mirror load",
    "M5": "tail source",
    "M6": "second stage",
    "M7": "output source",
    "M8": "bias diode",
    "M10": "nfet bias source",
    "M11": "nfet bias diode",
    "MRN": "bias filter resistor",
    "MRP": "bias filter resistor",
    "CBF": "bias filter capacitor",
    "CFF": "sink feedforward capacitor",
    "CP": "pin capacitor",
    "MLA": "level source",
    "MLN": "level diode",
    "MLP": "level pair replica",
    "MLS": "level sink",
    "MB1": "buffer pair",
    "MB2": "buffer pair",
    "MB3": "buffer diode",
    "MB4": "buffer diode",
    "MB5": "buffer tail",
    "MB6": "buffer sink",
    "MB7": "buffer mirror",
    "MB8": "buffer source diode",
    "MB9": "buffer source",
    "CC": "Miller capacitor",
}

INTERNAL_NETS = ("tail", "mir", "x", "cmn", "ibf", "shift", "level", "btail", "bda", "bdb", "bpd")
