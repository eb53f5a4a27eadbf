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
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5a": 0.04,
    "licon.5c": 0.06,
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.9": 0.235,
    "licon.11": 0.055,
    "licon.14": 0.19,
    "li.5": 0.08,
    "mcon.1": 0.17,
    "met1.2": 0.14,
    "met1.5": 0.06,
    "met2.2": 0.14,
    "nwell.1": 0.84,
}

# narrowest bin of the kit's models
MIN_WIDTH = {
    "nfet_01v8": 0.36,
    "pfet_01v8": 0.42,
}

LAYERS = frozenset((
    "ndiff", "pdiff", "ndc", "pdc", "poly", "pc", "li", "mcon", "metal1",
    "via1", "metal2", "nwell", "psd", "psc", "nsd", "nsc",
))
