# ---------------------------------------------------------------------------
# strap_tile.py  well and substrate strap tile of the bitcell rows
# ---------------------------------------------------------------------------

from wicklay import description
from wicklay.canvas import Canvas
from wicklay.cells import bitcell
from wicklay.description import DescriptionError, allow
from wicklay.primitives import mos, strap
from wicklay.tech import sky130 as tech

CONTACT = tech.rule("licon.1")
# Implant stripe on each side that completes the neighbour tile's enclosure.
# It is a full nsd.1 wide because the strap may end a row.
STRIPE = tech.rule("nsd.1")
# Tap and device keep-out from the sides
MARGIN = tech.snap(STRIPE + tech.rule("nsd.5a"))
TAP_HEIGHT = 0.31
TAP_EDGE = 0.135
BAR = 2 * (tech.rule("via.1a") / 2 + tech.rule("via.4a"))


def read(entry, root):
    where = entry.get("cell", "strap")
    allow(entry, ["cell", "generator", "row", "tile", "decap"], where)
    tile = entry.get("tile")
    if not isinstance(tile, str):
        raise DescriptionError(f"{where}: 'tile' must name the tile cell that the strap serves")
    served = description.load(root / "cells" / f"{tile}.yaml")
    if served["generator"] != "bitcell":
        raise DescriptionError(f"{where}: the strap serves bitcell tiles only, not {served['generator']}")
    decap = mos.read(entry.get("decap"), f"{where}.decap")
    if decap["type"] != "nfet" or decap["gate_contact"] != "top":
        raise DescriptionError(f"{where}.decap: must be an nfet with its gate contact on top")
    return bitcell.plan(bitcell.read(served, tile)), entry["decap"]


def draw(entry, root, layout=None):
    tile, decap = read(entry, root)
    canvas = Canvas(entry["cell"], layout)
    half = CONTACT / 2
    H = tile.height

    # Decap sets the width; taps share its span
    W = tech.snap(mos.length(decap) + 2 * MARGIN)
    left, right = MARGIN, tech.snap(W - MARGIN)
    centre = tech.snap(W / 2)
    # The bar keeps m1.2 from the side pads that the tiles share across the side
    bar = tech.snap(bitcell.PAD_X + tech.rule("m1.2") + BAR / 2)

    # Wells and implants
    cap = tech.snap(TAP_EDGE + TAP_HEIGHT + tech.rule("nsd.5a"))
    canvas.box("nwell", 0, tile.nwell0, W, tile.nwell1)
    for x0, x1 in ((0, STRIPE), (W - STRIPE, W)):
        canvas.box("nsdm", x0, 0, x1, cap)
        canvas.box("nsdm", x0, H - cap, x1, H)
        canvas.box("psdm", x0, tile.nwell0, x1, tile.nwell1)
    canvas.box("psdm", STRIPE, 0, W - STRIPE, cap)
    canvas.box("psdm", STRIPE, H - cap, W - STRIPE, H)
    canvas.box("nsdm", 0, cap, W, tile.nwell0)
    canvas.box("nsdm", 0, tile.nwell1, W, H - cap)
    canvas.box("nsdm", STRIPE, tile.nwell0, W - STRIPE, tile.nwell1)

    # Substrate straps at top and bottom, one contact each, and the well
    # strap in the middle with its contacts on the VDD rails. The tile
    # draws the implant stripes and the wiring itself.
    substrate = {"type": "ptap", "length": tech.snap(right - left), "contact_pitch": strap.LEAST_PITCH}
    for y0 in (TAP_EDGE, H - TAP_EDGE - TAP_HEIGHT):
        row = tech.snap(y0 + TAP_HEIGHT / 2)
        strap.draw(canvas, substrate, left, y0, "substrate strap", width=TAP_HEIGHT,
                   contacts=[centre], metal=False, implant=False)
        canvas.box("li1", bar - half, row - half, centre, row + half)
        canvas.mcon(bar, row)
    well_bottom = tech.snap(tile.nwell0 + tech.rule("difftap.10"))
    well_top = tech.snap(tile.nwell1 - tech.rule("difftap.10"))
    well = {"type": "ntap", "length": tech.snap(well_top - well_bottom), "contact_pitch": strap.LEAST_PITCH}
    strap.draw(canvas, well, left, well_bottom, "well strap", vertical=True, width=tech.snap(right - left),
               contacts=[tile.y_b, tile.y_c], metal=False, implant=False)
    for row in (tile.y_b, tile.y_c):
        canvas.mcon(centre, row)
        canvas.via(centre, row)

    # Decoupling device: gate on VDD, source and drain on VSS
    bottom = tech.snap(TAP_EDGE + TAP_HEIGHT + tech.rule("difftap.3"))
    shown = mos.draw(canvas, decap, left, bottom, "decap", implant=False)
    gate_x, gate_y = shown.gate_contact
    canvas.mcon(gate_x, gate_y)
    first = shown.contact_rows[0]
    canvas.box("li1", bar - half, first - half, shown.columns[-1] + half, first + half)
    canvas.mcon(bar, first)

    # Supply wiring on met1 and met2
    canvas.box("met1", centre - BAR / 2, gate_y - half - tech.rule("m1.5"), centre + BAR / 2, tile.y_c + bitcell.PAD_Y, "VDD")
    # The bar runs side to side in y, so that straps stacked in a column share VSS
    canvas.box("met1", bar - BAR / 2, 0, bar + BAR / 2, H, "VSS")
    for row in (tile.y_q, tile.y_vssd):
        canvas.via(bar, row)
    track = bitcell.TRACK
    canvas.pin("met2", "VSS", 0, tile.y_q - track, W, tile.y_q + track)
    canvas.pin("met2", "VDD", 0, tile.y_b - track, W, tile.y_c + track)
    canvas.pin("met2", "VSS", 0, tile.y_vssd - track, W, tile.y_vssd + track)

    canvas.box("boundary", 0, 0, W, H)
    canvas.size = (W, H)
    return canvas
