# ---------------------------------------------------------------------------
# bitcell.py  asymmetric 6T bitcell tile
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from wicklay.canvas import Canvas
from wicklay.description import DescriptionError, allow, device
from wicklay.tech import sky130 as tech

ROLES = {"PU1": "pfet", "PD1": "nfet", "PU2": "pfet", "PD2": "nfet", "AW": "nfet", "AR": "nfet"}

GATE_SPACE = tech.rule("licon.11")
POLY_CONTACT_SPACE = tech.rule("licon.14")
EXTENSION = tech.rule("poly.7")
ENDCAP = tech.rule("poly.8")
POLY_TO_DIFF = tech.rule("poly.4")
NWELL_TO_NDIFF = tech.rule("difftap.9")
# Magic's licon.9 + psdm.5a: a poly contact keeps this from p-diffusion
POLY_CONTACT_TO_PDIFF = tech.rule("licon.9") + tech.rule("nsd.5a")


@dataclass
class Plan:
    """Every coordinate of the tile, in um. x runs along the bitlines."""
    width: float = 0.0
    height: float = 0.0


def read(entry, where="bitcell"):
    allow(entry, ["cell", "generator", "row", "devices"], where)
    devices = entry.get("devices")
    if not isinstance(devices, dict):
        raise DescriptionError(f"{where}: 'devices' must map PU1 PD1 PU2 PD2 AW AR to sizes")
    missing = [name for name in ROLES if name not in devices]
    unknown = [name for name in devices if name not in ROLES]
    if missing or unknown:
        raise DescriptionError(f"{where}: devices must be exactly {' '.join(ROLES)}"
                               + (f"; missing {' '.join(missing)}" if missing else "")
                               + (f"; unknown {' '.join(unknown)}" if unknown else ""))
    sizes = {name: device(devices[name], f"{where}.devices.{name}", ROLES[name]) for name in ROLES}
    if sizes["PD1"]["w"] > sizes["AW"]["w"]:
        raise DescriptionError(f"{where}: PD1 may not be wider than AW, which share the write diffusion")
    if sizes["AR"]["w"] > sizes["PD2"]["w"]:
        raise DescriptionError(f"{where}: AR may not be wider than PD2, which share the read diffusion")
    return sizes


# Contacts on the sides are centred on them and shared with the mirrored
# neighbour, so diffusion, li1, met1 and met2 of the bitline and supply nets
# reach past the outline. The word-line poly contacts sit on the top and
# bottom sides in the same way. Wells and implants stay inside.
HALF = tech.rule("licon.1") / 2
# Met2 track half width: via.1a with m2.5 on the long sides, and the room
# that two tracks of a band take from centre to centre
TRACK = tech.rule("via.1a") / 2 + tech.rule("m2.5")
TRACK_ROOM = 2 * TRACK + tech.rule("m2.2")
# Met1 pad half sizes over a via: along x and along y
PAD_X = tech.rule("via.1a") / 2 + tech.rule("via.4a")
PAD_Y = tech.rule("via.1a") / 2 + tech.rule("via.5a")
# Met2 reach past a side, over a via on that side
REACH = tech.rule("via.1a") / 2 + tech.rule("m2.4")
DIFF_REACH = HALF + tech.rule("licon.5a")


def plan(sizes):
    s = tech.snap
    w = {name: size["w"] for name, size in sizes.items()}
    l = {name: size["l"] for name, size in sizes.items()}
    p = Plan()

    # Columns along x: side contact, write or read gate, storage node, gate, side contact
    p.g1 = s(HALF + GATE_SPACE)
    p.q = s(p.g1 + l["AW"] + GATE_SPACE + HALF)
    # QB's strap and its band D contact keep clear of Q's strap, while band C
    # has its own QB contact beyond PU2, so that PU2 can grow into the slack
    # of band C without moving AR
    p.qb = s(max(p.g1 + l["PD2"] + GATE_SPACE + HALF, p.q + 2 * HALF + tech.rule("li.3")))
    p.qb_c = s(max(p.qb, p.g1 + l["PU2"] + GATE_SPACE + HALF))
    p.jog_a = s(p.g1 + l["AW"] + EXTENSION)
    p.jog_d = s(p.g1 + l["PD2"] + EXTENSION)
    node = p.q + HALF + GATE_SPACE
    # PU2's poly ends 0.01 um from PU1's across the gap of bands B and C, so
    # the two keep the full poly spacing in x
    p.gate_end = s(max(p.jog_a + POLY_TO_DIFF + l["PD1"], node + l["PD1"], node + l["PU1"],
                       p.qb + HALF + GATE_SPACE + l["AR"], p.jog_d + POLY_TO_DIFF + l["AR"],
                       p.g1 + l["PU2"] + tech.rule("poly.2") + l["PU1"]))
    band_c_end = p.qb_c + HALF + tech.rule("licon.5a") + tech.rule("difftap.3") / 2
    p.width = s(max(p.gate_end + GATE_SPACE + HALF, band_c_end))

    # Bands along y: write n, write p, read p, read n, with the cross-coupling
    # contacts in the gaps between n and p diffusion
    p.a0 = s(HALF + POLY_CONTACT_SPACE)
    p.a1 = s(p.a0 + w["AW"])
    p.nwell0 = s(p.a1 + NWELL_TO_NDIFF)
    p.qb_tie = s(p.a1 + POLY_CONTACT_SPACE + HALF)
    p.b0 = s(p.qb_tie + HALF + POLY_CONTACT_TO_PDIFF)
    p.b1 = s(p.b0 + w["PU1"])
    p.c0y = s(p.b1 + tech.rule("difftap.3"))
    p.c1y = s(p.c0y + w["PU2"])
    p.q_tie = s(p.c1y + POLY_CONTACT_TO_PDIFF + HALF)
    p.d0 = s(p.q_tie + HALF + POLY_CONTACT_SPACE)
    p.nwell1 = s(p.d0 - NWELL_TO_NDIFF)
    # Band D is never lower than its two met2 tracks need. A narrower PD2
    # keeps to the top of the band, beside the VSS contact, and its drain
    # widens to the full band one poly.4 space past the gate.
    p.band_d = s(max(w["PD2"], w["AR"] / 2 + TRACK_ROOM + tech.rule("licon.5c") + HALF), up=True)
    p.d1 = s(p.d0 + p.band_d)
    p.neck_d = s(p.g1 + l["PD2"] + POLY_TO_DIFF)
    p.height = s(p.d1 + POLY_CONTACT_SPACE + HALF)

    # Contact rows
    p.y_wbl = s(p.a0 + tech.rule("licon.5c") + HALF)
    p.y_q = s(p.a1 - tech.rule("licon.5c") - HALF)
    p.y_b = s((p.b0 + p.b1) / 2)
    p.y_c = s((p.c0y + p.c1y) / 2)
    p.y_rbl = s(p.d0 + w["AR"] / 2)
    p.y_vssd = s(p.d1 - tech.rule("licon.5c") - HALF)

    # Word-line contacts clear the side pads on met1
    p.wwl_x = s(PAD_X + tech.rule("m1.2") + tech.rule("m1.4") + HALF)
    p.rwl_x = s(p.width - p.wwl_x)

    p.w, p.l = w, l
    check(p)
    return p


def check(p):
    """Spacings that the formulas above do not hold by construction."""
    faults = []
    if p.y_q - p.y_wbl < TRACK_ROOM:
        faults.append("AW is too narrow for the WBL and VSS tracks")
    if p.qb - p.q < 2 * HALF + tech.rule("li.3"):
        faults.append("the Q and QB straps are closer than the li1 spacing")
    if p.rwl_x - p.wwl_x < 2 * (HALF + tech.rule("m1.4")) + tech.rule("m1.2"):
        faults.append("the word lines are closer than the met1 spacing")
    if faults:
        raise DescriptionError("bitcell: " + "; ".join(faults))


def draw(entry, layout=None):
    sizes = read(entry, entry.get("cell", "bitcell"))
    p = plan(sizes)
    canvas = Canvas(entry["cell"], layout)
    W, H, w, l = p.width, p.height, p.w, p.l
    half = HALF
    li_over = tech.rule("li.5")
    pad = 2 * (half + tech.rule("licon.8"))
    pad_high = 2 * (half + tech.rule("licon.8a"))
    npc = tech.rule("licon.15")

    # Wells and implants
    canvas.box("nwell", 0, p.nwell0, W, p.nwell1)
    # The implant edges sit exactly licon.9 from the cross-coupling contacts
    implant = tech.snap(p.b0 - tech.rule("nsd.5a"))
    implant_top = tech.snap(p.c1y + tech.rule("nsd.5a"))
    canvas.box("nsdm", 0, 0, W, implant)
    canvas.box("psdm", 0, implant, W, implant_top)
    canvas.box("nsdm", 0, implant_top, W, H)

    # Diffusion
    canvas.box("diff", -DIFF_REACH, p.a0, p.jog_a, p.a1)
    canvas.box("diff", p.jog_a, p.a1 - w["PD1"], W + DIFF_REACH, p.a1)
    canvas.box("diff", p.q - half - tech.rule("licon.5a"), p.b0, W + DIFF_REACH, p.b1)
    canvas.box("diff", -DIFF_REACH, p.c0y, p.qb_c + half + tech.rule("licon.5a"), p.c1y)
    canvas.box("diff", -DIFF_REACH, p.d1 - w["PD2"], p.jog_d, p.d1)
    if w["PD2"] < p.band_d:
        canvas.box("diff", p.neck_d, p.d0, p.jog_d, p.d1)
    canvas.box("diff", p.jog_d, p.d0, W + DIFF_REACH, p.d0 + w["AR"])

    # Write word line and its contact on the bottom side
    canvas.box("poly", p.g1, 0, p.g1 + l["AW"], p.a1 + ENDCAP)
    canvas.box("poly", p.wwl_x - pad / 2, -pad_high / 2, p.wwl_x + pad / 2, pad_high / 2)

    # QB gate: PD1 and PU1, with the cross-coupling contact below the n-well
    pd1 = p.gate_end - l["PD1"]
    pu1 = p.gate_end - l["PU1"]
    tie_top = p.qb_tie + pad_high / 2
    canvas.box("poly", pd1, p.a1 - w["PD1"] - ENDCAP, p.gate_end, p.a1 + ENDCAP)
    # The column up from PD1 keeps within the narrower gate, and the pad
    # around the contact stays clear of the write diffusion
    canvas.box("poly", p.gate_end - min(l["PD1"], l["PU1"]), p.a1, p.gate_end, p.qb_tie)
    canvas.box("poly", min(pu1, p.qb - pad / 2), p.qb_tie - pad_high / 2, max(p.gate_end, p.qb + pad / 2), tie_top)
    canvas.box("poly", pu1, tie_top - ENDCAP, p.gate_end, p.b1 + ENDCAP)

    # Q gate: PU2 and PD2, with the cross-coupling contact above the n-well
    tie_bottom = p.q_tie - pad_high / 2
    canvas.box("poly", p.g1, p.c0y - ENDCAP, p.g1 + l["PU2"], p.c1y + ENDCAP)
    # The column down from PU2 fills the pad's width where PU2 is long enough,
    # so that no notch is left between the two
    pad_right = max(p.g1 + l["PD2"], p.q + pad / 2)
    canvas.box("poly", p.g1, p.c1y, min(p.g1 + l["PU2"], pad_right), p.q_tie)
    canvas.box("poly", min(p.g1, p.q - pad / 2), tie_bottom, pad_right, p.q_tie + pad_high / 2)
    canvas.box("poly", p.g1, tie_bottom, p.g1 + l["PD2"], p.d1 + ENDCAP)

    # Read word line and its contact on the top side
    ar = p.gate_end - l["AR"]
    canvas.box("poly", ar, p.d0 - ENDCAP, p.gate_end, H)
    canvas.box("poly", p.rwl_x - pad / 2, H - pad_high / 2, p.rwl_x + pad / 2, H + pad_high / 2)

    # Poly contacts and their npc
    for x, y in ((p.wwl_x, 0), (p.rwl_x, H), (p.q, p.q_tie), (p.qb, p.qb_tie)):
        canvas.licon(x, y)
        canvas.box("npc", x - half - npc, y - half - npc, x + half + npc, y + half + npc)

    # Diffusion contacts: (x, y, net, through to met2)
    contacts = [
        (0, p.y_wbl, "WBL", True), (p.q, p.y_q, "Q", False), (W, p.y_q, "VSS", True),
        (p.q, p.y_b, "Q", False), (W, p.y_b, "VDD", True),
        (0, p.y_c, "VDD", True), (p.qb_c, p.y_c, "QB", False),
        (p.qb, p.y_rbl, "QB", False), (W, p.y_rbl, "RBL", True), (0, p.y_vssd, "VSS", True),
    ]
    for x, y, net, through in contacts:
        canvas.licon(x, y)
        canvas.box("li1", x - half, y - half - li_over, x + half, y + half + li_over)
        if through:
            canvas.mcon(x, y)
            canvas.box("met1", x - PAD_X, y - PAD_Y, x + PAD_X, y + PAD_Y, net)
            canvas.via(x, y)

    # Storage node straps on li1, side by side from write band to read band
    canvas.box("li1", p.q - half, p.y_q - half - li_over, p.q + half, p.q_tie + half + li_over)
    canvas.box("li1", p.qb - half, p.qb_tie - half - li_over, p.qb + half, p.y_rbl + half + li_over)
    canvas.box("li1", p.qb - half, p.y_c - half - li_over, p.qb_c + half, p.y_c + half + li_over)
    canvas.label("li1", "Q", p.q, (p.b1 + p.c0y) / 2)
    canvas.label("li1", "QB", p.qb, (p.b1 + p.c0y) / 2)

    # Word lines on met1, side to side in y
    for x, y, net in ((p.wwl_x, 0, "WWL"), (p.rwl_x, H, "RWL")):
        canvas.box("li1", x - half - li_over, y - PAD_Y + tech.rule("m1.4"), x + half + li_over, y + PAD_Y - tech.rule("m1.4"))
        canvas.mcon(x, y)
        line = half + tech.rule("m1.4")
        reach = half + tech.rule("m1.5")
        canvas.box("met1", x - line, -reach, x + line, H + reach, net)
        canvas.pin("met1", net, x - line, 0, x + line, H)

    # Bitlines and rails on met2, reaching past both sides over the shared vias
    for net, low, high in (("WBL", p.y_wbl, p.y_wbl), ("VSS", p.y_q, p.y_q), ("VDD", p.y_b, p.y_c),
                           ("RBL", p.y_rbl, p.y_rbl), ("VSS", p.y_vssd, p.y_vssd)):
        canvas.box("met2", -REACH, low - TRACK, W + REACH, high + TRACK, net)
        canvas.pin("met2", net, 0, low - TRACK, W, high + TRACK)

    canvas.box("boundary", 0, 0, W, H)
    canvas.size = (W, H)
    canvas.plan = p
    return canvas
