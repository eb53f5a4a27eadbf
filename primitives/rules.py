GRID = 0.005

RULES = {
    "difftap.3": 0.27,
    "difftap.8": 0.18,
    "difftap.10": 0.18,
    "poly.1a": 0.15,
    "poly.2": 0.21,
    "poly.4": 0.075,
    "poly.7": 0.25,
    "poly.8": 0.13,
    "poly.9": 0.48,
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5a": 0.04,
    "licon.5c": 0.06,
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.9": 0.235,
    "licon.11": 0.055,
    "licon.14": 0.19,
    "licon.1c": 2.0,
    "li.5": 0.08,
    "mcon.1": 0.17,
    "met1.2": 0.14,
    "met1.5": 0.06,
    "met2.2": 0.14,
    "nwell.1": 0.84,
    "via2.1a": 0.2,
    "via2.4": 0.04,
    "via2.4a": 0.085,
    "met3.4": 0.065,
    "via3.1": 0.2,
    "via3.4": 0.06,
    "via3.5": 0.09,
    "met4.3": 0.065,
    "met4.5a": 0.4,
    "capm.2a": 0.84,
    "capm.2b": 1.2,
    "capm.3": 0.14,
    "capm.4": 0.14,
}

# narrowest transistor that Magic's full rules take (diff/tap.2); the nfet models bin from 0.36 um
MIN_WIDTH = {
    "nfet_01v8": 0.42,
    "pfet_01v8": 0.42,
}

# res_xhigh_po widths that the kit models, and the smallest MiM side that the kit's Magic generator draws
XHIGH_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
MIM_MIN_SIDE = 2.0

LAYERS = frozenset((
    "ndiff", "pdiff", "ndc", "pdc", "poly", "pc", "li", "mcon", "metal1",
    "via1", "metal2", "nwell", "psd", "psc", "nsd", "nsc",
    "uhrpoly", "xpc", "via2", "metal3", "via3", "mimcap", "mimcc", "metal4",
))
