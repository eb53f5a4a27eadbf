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

PORTS = {
    **{name: ("D", "G", "S", "B") for name in (*MOSFETS, *SIDE_TAPS)},
    **{name: ("PHI1", "PHI2", "VB1", "VB2", "INT", "VDD") for name in STRIPS},
}

CELLS = tuple(PORTS)


def diffusion_nets(fingers, dummies):
    """net of each contacted diffusion from left to right, sources first"""
    nets = ["S" if k % 2 == 0 else "D" for k in range(fingers + 1)]
    return ["B", *nets, "B"] if dummies else nets
