"""SKY130 technology data"""

import math

KIT = "sky130"
GRID = 0.005

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Smallest modelled finger of the 1.8 V devices
MIN_FINGER_W = 0.42
MIN_L = 0.15

# GDS layer and purpose
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "boundary": (235, 4),
}

# Label and pin purposes of each routing layer
LABELS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}
PINS = {
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}

# Periphery rules, in um, under the names of the kit's rule manual
RULES = {
    # n-well
    "nwell.1": 0.84,    # width
    "nwell.2a": 1.27,   # spacing
    # diffusion and tap
    "difftap.1": 0.15,  # width
    "difftap.2": 0.42,  # transistor width
    "difftap.3": 0.27,  # spacing
    "difftap.8": 0.18,  # n-well enclosure of p+ diffusion
    "difftap.9": 0.34,  # n+ diffusion to n-well
    "difftap.10": 0.18, # n-well enclosure of n+ tap
    "difftap.11": 0.13, # p+ tap to n-well
    # poly
    "poly.1a": 0.15,    # width
    "poly.2": 0.21,     # spacing
    "poly.4": 0.075,    # spacing to diffusion
    "poly.5": 0.055,    # spacing to tap
    "poly.7": 0.25,     # diffusion extension past the gate
    "poly.8": 0.13,     # gate extension past diffusion
    # implants
    "nsd.1": 0.38,      # width
    "nsd.2": 0.38,      # spacing
    "nsd.5a": 0.125,    # enclosure of diffusion
    "psd.1": 0.38,
    "psd.2": 0.38,
    "psd.5a": 0.125,
    "npc.1": 0.27,      # width
    "npc.2": 0.27,      # spacing
    "npc.4": 0.09,      # spacing to a diffusion contact
    "npc.5": 0.10,      # enclosure of a poly contact
    # local interconnect contact
    "licon.1": 0.17,    # size
    "licon.2": 0.17,    # spacing
    "licon.5a": 0.04,   # diffusion enclosure
    "licon.5c": 0.06,   # diffusion enclosure, one direction
    "licon.7": 0.12,    # tap enclosure, one direction
    "licon.8": 0.05,    # poly enclosure
    "licon.8a": 0.08,   # poly enclosure, one direction
    "licon.11": 0.055,  # diffusion contact to gate
    "licon.14": 0.19,   # poly contact to diffusion
    "licon.9": 0.235,   # poly contact to p+ diffusion, with psdm.5a
    # local interconnect
    "li.1": 0.17,       # width
    "li.3": 0.17,       # spacing
    "li.5": 0.08,       # enclosure of licon, one direction
    "li.6": 0.0561,     # area
    # mcon
    "ct.1": 0.17,       # size
    "ct.2": 0.19,       # spacing
    # metal 1
    "met1.1": 0.14,     # width
    "met1.2": 0.14,     # spacing
    "met1.4": 0.03,     # enclosure of mcon
    "met1.5": 0.06,     # enclosure of mcon, one direction
    "met1.6": 0.083,    # area
    # via
    "via.1a": 0.15,     # size
    "via.2": 0.17,      # spacing
    "via.4a": 0.055,    # met1 enclosure
    "via.5a": 0.085,    # met1 enclosure, one direction
    # metal 2
    "met2.1": 0.14,
    "met2.2": 0.14,
    "met2.4": 0.055,    # enclosure of via
    "met2.5": 0.085,    # enclosure of via, one direction
    "met2.6": 0.0676,   # area
    # via2
    "via2.1a": 0.20,    # size
    "via2.4": 0.04,     # met2 enclosure
    "via2.4a": 0.085,   # met2 enclosure, one direction
    # metal 3
    "met3.1": 0.30,     # width
    "met3.2": 0.30,     # spacing
    "met3.4": 0.065,    # enclosure of via2
    "met3.6": 0.24,     # area
    # via3
    "via3.1": 0.20,     # size
    "via3.2": 0.20,     # spacing
    "via3.4": 0.06,     # met3 enclosure
    "via3.5": 0.09,     # met3 enclosure, one direction
    # metal 4
    "met4.1": 0.30,     # width
    "met4.2": 0.30,     # spacing
    "met4.3": 0.065,    # enclosure of via3
    "met4.4a": 0.24,    # area
}


def rule(name: str) -> float:
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no rule '{name}' in the SKY130 rule table") from None


def snap(value: float) -> float:
    """Nearest grid point, in um."""
    return round(round(value / GRID) * GRID, 6)


def snap_up(value: float) -> float:
    """Next grid point at or above the value, in um."""
    steps = value / GRID
    return round(math.ceil(steps - 1e-6) * GRID, 6)


def on_grid(value: float) -> bool:
    return abs(value / GRID - round(value / GRID)) < 1e-6
