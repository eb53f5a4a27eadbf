WIDTH = 0.42
LENGTHS = {"l015": 0.15, "l050": 0.5}
KINDS = {"nfet_01v8": "nfet", "pfet_01v8": "pfet"}

MOSFETS = {}
for device, prefix in KINDS.items():
    for tag, length in LENGTHS.items():
        for fingers in (1, 4):
            for dummies in (False, True):
                name = f"{prefix}_{tag}_f{fingers}" + ("_dummies" if dummies else "")
                MOSFETS[name] = {"device": device, "width": WIDTH, "length": length,
                                 "fingers": fingers, "dummies": dummies}

# a narrow pfet whose own well meets the well of a tap ring beside it, so that the well
# that mosfet grows is not hidden under the ring's
SIDE_TAPS = {"pfet_side_tap": {"device": "pfet_01v8", "width": WIDTH, "length": 0.15,
                               "fingers": 1, "dummies": False}}

STRIPS = {
    "strip_drawn": {"widths": (0.42, 0.42, 0.42), "length": 0.5},
    "strip_wide_t1": {"widths": (1.0, 0.42, 0.42), "length": 0.5},
}

# differential pairs, with the nets of the diffusions between their fingers written out by hand
PAIRS = {
    "pair_pfet": {"device": "pfet_01v8", "width": 1.0, "length": 1.0, "pattern": "ABBA", "dummies": True,
                  "nets": ("DA", "S", "DB", "S", "DA")},
    "pair_nfet": {"device": "nfet_01v8", "width": 0.5, "length": 0.5, "pattern": "ABBA", "dummies": False,
                  "nets": ("DA", "S", "DB", "S", "DA")},
    # the shortest gate at the narrowest width of Magic's full rules (diff/tap.2: 0.42 um, not the
    # models' 0.36 um), B at the ends, sources at the ends
    "pair_nfet_min": {"device": "nfet_01v8", "width": 0.42, "length": 0.15, "pattern": "BBAAAABB",
                      "dummies": True, "nets": ("S", "DB", "S", "DA", "S", "DA", "S", "DB", "S")},
}

# current mirrors. The ratio bench holds the input diode at about 0.55 V and the output at VDD/2,
# and that drain voltage step alone moves a 1.0/2.0 um nfet mirror (two fingers each side) by
# 6.3 % at tt and 8.4 % at ff, past the 5 % row; wide fingers are worse at 100 nA (four 1.0/6.0 um
# input fingers: 4.6 % at ff). The two cells here, 0.5 um fingers at L = 8 um (four input fingers)
# and L = 6 um (two), stay within 2.5 % (runs on signoff's models)
MIRRORS = {
    "mirror_nfet": {"device": "nfet_01v8", "width": 0.5, "length": 8.0, "pattern": "ABBA", "dummies": True},
    "mirror_nfet_ratio": {"device": "nfet_01v8", "width": 0.5, "length": 6.0, "pattern": "BBABB",
                          "dummies": False},
}

# 1:1 mirrors drawn as diode pairs, DA the diode's drain and gate. On the ratio bench the comparator's
# load, 0.84/1.0 um nfet ABBA with dummies, reads +8.2 % at tt, +6.1 % at ss and +11.1 % at ff from the
# drain voltage step alone, past the 5 % row, so the nfet cells are drawn at L = 6 um (+2.2, +1.4 and
# +3.3 %; four 0.42 um fingers a side, +2.7, +2.0 and +3.6 %). The pfet's diode sits near VDD/2 at
# 100 nA, so 1.0/0.5 um holds (+0.9, +0.9 and +0.6 %). All on signoff's extracted layouts
DIODES = {
    "diode_nfet": {"device": "nfet_01v8", "width": 0.84, "length": 6.0, "pattern": "ABBA", "dummies": True,
                   "nets": ("DA", "S", "DB", "S", "DA")},
    "diode_pfet": {"device": "pfet_01v8", "width": 1.0, "length": 0.5, "pattern": "BAAB", "dummies": True,
                   "nets": ("DB", "S", "DA", "S", "DB")},
    "diode_nfet_ends": {"device": "nfet_01v8", "width": 0.42, "length": 6.0, "pattern": "AABBBBAA",
                        "dummies": False, "nets": ("S", "DA", "S", "DB", "S", "DB", "S", "DA", "S")},
}

PORTS = {
    **{name: ("D", "G", "S", "B") for name in (*MOSFETS, *SIDE_TAPS)},
    **{name: ("PHI1", "PHI2", "VB1", "VB2", "INT", "VDD") for name in STRIPS},
    **{name: ("DA", "DB", "GA", "GB", "S", "B") for name in PAIRS},
    **{name: ("DA", "DB", "G", "S", "B") for name in MIRRORS},
    **{name: ("DA", "DB", "S", "B") for name in DIODES},
}

# current-starved inverters: the comparator's first stage with three n limit fingers, and one
# without the feedback branch
TRIGGERS = {
    "trigger_feedback": {"p_input": (0.42, 0.25), "n_input": (1.0, 0.15), "p_limit": (0.42, 1.0, 2),
                         "n_limit": (0.42, 1.0, 3), "feedback": ((0.42, 0.25), (0.42, 1.0, 2))},
    "trigger_plain": {"p_input": (0.42, 0.25), "n_input": (0.42, 0.15), "p_limit": (0.42, 1.0, 4),
                      "n_limit": (0.42, 1.0, 4), "feedback": None},
}
PORTS.update({name: ("IN", "OUT", "VBP", "VBN", *(("FB",) if spec["feedback"] else ()), "VDD", "VSS")
              for name, spec in TRIGGERS.items()})

# static gates, each in its own frame between a VSS rail and a VDD rail: the monostable's sizes, a long
# nfet under two pfet fingers, a long pfet over a wide nfet, and a row of abutted gates in one frame
LOGIC = {
    "logic_inv": {"kind": "inverter", "nfet": (0.42, 0.15), "pfet": (0.84, 0.25)},
    "logic_inv_long_n": {"kind": "inverter", "nfet": (0.42, 5.8), "pfet": (0.63, 0.25, 2)},
    "logic_inv_long_p": {"kind": "inverter", "nfet": (0.84, 0.15), "pfet": (0.42, 4.0)},
    "logic_nand2": {"kind": "nand", "inputs": 2, "nfet": (0.42, 0.15), "pfet": (0.84, 0.25)},
    "logic_nand3": {"kind": "nand", "inputs": 3, "nfet": (0.42, 0.15), "pfet": (0.84, 0.25)},
    "logic_nor2": {"kind": "nor", "inputs": 2, "nfet": (0.42, 0.15), "pfet": (0.84, 0.25)},
    "logic_switch": {"kind": "switch", "nfet": (0.63, 0.15), "fingers": 2},
}
LOGIC_ROW = {"logic_row": {"room": (0.84, 0.84), "gates": ("logic_inv", "logic_nand3", "logic_nor2", "logic_switch",
                                                         "logic_inv_long_p")}}
INPUT_NAMES = "ABC"


def logic_ports(spec, suffix=""):
    count = 1 if spec["kind"] in ("inverter", "switch") else spec["inputs"]
    output = "D" if spec["kind"] == "switch" else "Y"
    return tuple(name + suffix for name in INPUT_NAMES[:count]) + (output + suffix,)


PORTS.update({name: (*logic_ports(spec), "VDD", "VSS") for name, spec in LOGIC.items()})
PORTS.update({name: (*(port for k, gate in enumerate(spec["gates"]) for port in logic_ports(LOGIC[gate], str(k + 1))),
                     "VDD", "VSS") for name, spec in LOGIC_ROW.items()})

# res_xhigh_po serpentines, straight, bent as the monostable's and with an even leg count, each in a
# substrate tap ring; cap_mim_m3_1 arrays of the monostable's unit
RESISTORS = {
    "res_straight": {"width": 0.35, "length": 10.0, "legs": 1},
    "res_bent": {"width": 0.35, "length": 36.0, "legs": 3},
    "res_even": {"width": 0.69, "length": 20.0, "legs": 4},
}
MIMS = {
    "mim_unit": {"width": 3.5, "length": 3.5, "columns": 1, "rows": 1},
    "mim_2x1": {"width": 3.5, "length": 3.5, "columns": 2, "rows": 1},
    "mim_2x2": {"width": 3.5, "length": 3.5, "columns": 2, "rows": 2},
}
PORTS.update({name: ("R0", "R1", "VSS") for name in RESISTORS})
PORTS.update({name: ("TOP", "BOT") for name in MIMS})

CELLS = tuple(PORTS)


def diffusion_nets(fingers, dummies):
    """net of each contacted diffusion from left to right, sources first"""
    nets = ["S" if k % 2 == 0 else "D" for k in range(fingers + 1)]
    return ["B", *nets, "B"] if dummies else nets


def mirror_nets(pattern):
    """net of each diffusion of a mirror from left to right: sources between the drains of the letters"""
    nets = ["S"]
    for letter in pattern:
        nets += ["D" + letter, "S"]
    return nets
