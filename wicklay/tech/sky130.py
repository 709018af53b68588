# ---------------------------------------------------------------------------
# sky130.py  sky130A layers, rule values and grids
# ---------------------------------------------------------------------------

# Values are in um and carry the rule names of the kit's DRC deck and
# Magic's full rule set. Logic rules only: no areaid.ce or SRAM marker.

import math

# ---------------------------------------------------------------------------
# Layers (GDS number, datatype)
# ---------------------------------------------------------------------------

LAYERS = {
    "dnwell":    (64, 18),
    "nwell":     (64, 20),
    "diff":      (65, 20),
    "tap":       (65, 44),
    "poly":      (66, 20),
    "licon":     (66, 44),
    "npc":       (95, 20),
    "nsdm":      (93, 44),
    "psdm":      (94, 20),
    "li1":       (67, 20),
    "mcon":      (67, 44),
    "met1":      (68, 20),
    "via":       (68, 44),
    "met2":      (69, 20),
    "via2":      (69, 44),
    "met3":      (70, 20),
    "boundary":  (235, 4),
}

# Labels and pins sit on the label and pin purposes of each routing layer
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PINS = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# ---------------------------------------------------------------------------
# Grids
# ---------------------------------------------------------------------------

GRID = 0.005
ROUTING_PITCH = 0.46
ROUTING_OFFSET = 0.23

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

DEVICES = {
    "nfet": {"model": "sky130_fd_pr__nfet_01v8", "implant": "nsdm", "well": None},
    "pfet": {"model": "sky130_fd_pr__pfet_01v8", "implant": "psdm", "well": "nwell"},
}
MIN_MODEL_W = 0.42
MIN_MODEL_L = 0.15

# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

RULES = {
    "nwell.1":      0.84,   # width
    "nwell.2a":     1.27,   # spacing
    "difftap.1":    0.15,   # width
    "difftap.3":    0.27,   # spacing
    "difftap.8":    0.18,   # nwell enclosure of p-diffusion
    "difftap.9":    0.34,   # nwell spacing to n-diffusion
    "difftap.10":   0.18,   # nwell enclosure of n-tap
    "difftap.11":   0.13,   # nwell spacing to p-tap
    "poly.1a":      0.15,   # width
    "poly.2":       0.21,   # spacing
    "poly.4":       0.075,  # spacing to diffusion
    "poly.7":       0.25,   # diffusion extension beyond gate
    "poly.8":       0.13,   # poly extension beyond diffusion
    "licon.1":      0.17,   # size
    "licon.2":      0.17,   # spacing
    "licon.5a":     0.04,   # diffusion enclosure
    "licon.5c":     0.06,   # diffusion enclosure, one of two adjacent sides
    "licon.7":      0.12,   # tap enclosure, one direction
    "licon.8":      0.05,   # poly enclosure
    "licon.8a":     0.08,   # poly enclosure, one of two adjacent sides
    "licon.9":      0.11,   # poly contact to p-implant
    "licon.11":     0.055,  # diffusion contact to gate
    "licon.13":     0.09,   # diffusion contact to npc
    "licon.14":     0.19,   # poly contact to diffusion
    "licon.15":     0.1,    # npc enclosure of poly contact
    "npc.1":        0.27,   # width
    "npc.2":        0.27,   # spacing
    "nsd.1":        0.38,   # implant width
    "nsd.5a":       0.125,  # implant enclosure of diffusion
    "li.1":         0.17,   # width
    "li.3":         0.17,   # spacing
    "li.5":         0.08,   # enclosure of licon, one of two adjacent sides
    "li.6":         0.0561, # area
    "ct.1":         0.17,   # mcon size
    "ct.2":         0.19,   # mcon spacing
    "m1.1":         0.14,   # width
    "m1.2":         0.14,   # spacing
    "m1.4":         0.03,   # enclosure of mcon
    "m1.5":         0.06,   # enclosure of mcon, one of two adjacent sides
    "m1.6":         0.083,  # area
    "via.1a":       0.15,   # size
    "via.2":        0.17,   # spacing
    "via.4a":       0.055,  # met1 enclosure of via
    "via.5a":       0.085,  # met1 enclosure of via, one of two adjacent sides
    "m2.1":         0.14,   # width
    "m2.2":         0.14,   # spacing
    "m2.4":         0.055,  # enclosure of via
    "m2.5":         0.085,  # enclosure of via, one of two adjacent sides
    "m2.6":         0.0676, # area
    "latchup":      15.0,   # LU.2 and LU.3 diffusion to tap distance
}


def rule(name):
    return RULES[name]


def snap(value, up=False):
    """Round to the manufacturing grid, or up onto it."""
    steps = math.ceil(value / GRID - 1e-6) if up else round(value / GRID)
    return round(steps * GRID, 6)
