# ---------------------------------------------------------------------------
# bitcell.py  asymmetric 6T bitcell tile
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from wicklay.canvas import Canvas
from wicklay.description import DescriptionError, allow, device
from wicklay.tech import sky130 as tech

ROLES = {"PU1": "pfet", "PD1": "nfet", "PU2": "pfet", "PD2": "nfet", "AW": "nfet", "AR": "nfet"}

CONTACT = tech.rule("licon.1")
GATE_SPACE = tech.rule("licon.11")
POLY_CONTACT_SPACE = tech.rule("licon.14")
EXTENSION = tech.rule("poly.7")
ENDCAP = tech.rule("poly.8")
POLY_SPACE = tech.rule("poly.2")
POLY_TO_DIFF = tech.rule("poly.4")
NWELL_TO_NDIFF = tech.rule("difftap.9")
NWELL_OVER_PDIFF = tech.rule("difftap.8")
# Magic's licon.9 + psdm.5a: a poly contact in the p-implant keeps this from p-diffusion
POLY_CONTACT_TO_PDIFF = tech.rule("licon.9") + tech.rule("nsd.5a")

# Edge contact columns: contact centre from the cell side. Diffusion, li1,
# met1 and met2 of these nets are shared with the mirrored neighbour.
EDGE = 0.18
# Word-line poly contact centre from the top and bottom sides
WORD_EDGE = 0.185
# Met2 half width over a via
TRACK = tech.rule("via.1a") / 2 + tech.rule("m2.4")
# Met1 pad half sizes over a via: across and along the met2 track
PAD_X = tech.rule("via.1a") / 2 + tech.rule("via.4a")
PAD_Y = tech.rule("via.1a") / 2 + tech.rule("via.5a")


@dataclass
class Plan:
    """Every coordinate of the tile, in um. x runs along the bitlines."""
    width: float = 0.0
    height: float = 0.0


def read(entry, where="bitcell"):
    allow(entry, ["cell", "generator", "row", "devices", "site"], where)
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


def plan(sizes):
    s = tech.snap
    w = {name: size["w"] for name, size in sizes.items()}
    l = {name: size["l"] for name, size in sizes.items()}
    p = Plan()
    half = CONTACT / 2

    # Columns along x
    p.c0 = EDGE
    p.g1 = s(p.c0 + half + GATE_SPACE)
    p.q = s(p.g1 + l["AW"] + GATE_SPACE + half)
    read_gate = max(l["PU2"], l["PD2"])
    p.qb = s(p.g1 + read_gate + GATE_SPACE + half)
    p.jog_a = s(p.g1 + l["AW"] + EXTENSION)
    p.jog_d = s(p.g1 + l["PD2"] + EXTENSION)
    gate_end = max(p.jog_a + POLY_TO_DIFF + l["PD1"], p.q + half + GATE_SPACE + l["PD1"],
                   p.qb + half + GATE_SPACE + l["AR"], p.jog_d + POLY_TO_DIFF + l["AR"],
                   p.q + half + GATE_SPACE + l["PU1"])
    p.c3 = s(gate_end + GATE_SPACE + half)
    p.width = s(p.c3 + EDGE)
    p.gate_end = s(gate_end)

    # Bands along y: write n, write p, read p, read n
    p.wwl = WORD_EDGE
    p.a0 = s(p.wwl + half + POLY_CONTACT_SPACE)
    p.a1 = s(p.a0 + w["AW"])
    p.nwell0 = s(p.a1 + NWELL_TO_NDIFF)
    p.b0 = s(p.nwell0 + NWELL_OVER_PDIFF)
    p.b1 = s(p.b0 + w["PU1"])
    p.cross = s(p.b1 + POLY_CONTACT_TO_PDIFF + half)
    p.c0y = s(p.cross + half + POLY_CONTACT_TO_PDIFF)
    p.c1y = s(p.c0y + w["PU2"])
    p.nwell1 = s(p.c1y + NWELL_OVER_PDIFF)
    p.d0 = s(p.nwell1 + NWELL_TO_NDIFF)
    p.d1 = s(p.d0 + w["PD2"])
    p.height = s(p.d1 + POLY_CONTACT_SPACE + half + WORD_EDGE)
    p.rwl = s(p.height - WORD_EDGE)

    # Contact rows
    p.y_wbl = s(p.a0 + tech.rule("licon.5c") + half)
    p.y_q = s(p.a1 - tech.rule("licon.5c") - half)
    p.y_b = s((p.b0 + p.b1) / 2)
    p.y_c = s((p.c0y + p.c1y) / 2)
    p.y_rbl = s(p.d0 + w["AR"] / 2)
    p.y_vssd = s(p.d1 - tech.rule("licon.5c") - half)

    p.w, p.l = w, l
    check(p)
    return p


def check(p):
    """Spacings that the formulas above do not hold by construction."""
    faults = []
    if p.w["AW"] < 2 * TRACK + tech.rule("m2.2") + 2 * (tech.rule("licon.5c") + CONTACT / 2) - CONTACT:
        faults.append("AW is too narrow for the WBL and VSS tracks")
    if p.y_vssd - p.y_rbl < 2 * TRACK + tech.rule("m2.2"):
        faults.append("PD2 is too narrow for the RBL and VSS tracks")
    if p.y_q - p.y_wbl < 2 * TRACK + tech.rule("m2.2"):
        faults.append("AW is too narrow for the WBL and VSS tracks")
    if p.qb - p.q < CONTACT + tech.rule("li.3"):
        faults.append("the Q and QB straps are closer than the li1 spacing")
    if faults:
        raise DescriptionError("bitcell: " + "; ".join(dict.fromkeys(faults)))


def draw(entry, layout=None):
    sizes = read(entry, entry.get("cell", "bitcell"))
    p = plan(sizes)
    canvas = Canvas(entry["cell"], layout)
    half = CONTACT / 2
    W, H, w, l = p.width, p.height, p.w, p.l

    # Wells and implants
    canvas.box("nwell", 0, p.nwell0, W, p.nwell1)
    canvas.box("nsdm", 0, 0, W, p.nwell0)
    canvas.box("nsdm", 0, p.nwell1, W, H)
    canvas.box("psdm", 0, p.nwell0, W, p.nwell1)

    # Diffusion
    canvas.box("diff", 0, p.a0, p.jog_a, p.a1)
    canvas.box("diff", p.jog_a, p.a1 - w["PD1"], W, p.a1)
    canvas.box("diff", p.q - half - tech.rule("licon.5a"), p.b0, W, p.b1)
    canvas.box("diff", 0, p.c0y, p.qb + half + tech.rule("licon.5a"), p.c1y)
    canvas.box("diff", 0, p.d0, p.jog_d, p.d1)
    canvas.box("diff", p.jog_d, p.d0, W, p.d0 + w["AR"])

    # Poly: write word line, QB gate, Q gate, read word line
    pad = CONTACT + 2 * tech.rule("licon.8")
    wwl_x = tech.snap(EDGE + PAD_X + tech.rule("m1.2") + tech.rule("m1.4") + half)
    canvas.box("poly", p.g1, 0, p.g1 + l["AW"], p.a1 + ENDCAP)
    canvas.box("poly", wwl_x - pad / 2, 0, wwl_x + pad / 2, p.wwl + half + tech.rule("licon.8a"))

    pd1 = p.gate_end - l["PD1"]
    pu1 = p.gate_end - l["PU1"]
    canvas.box("poly", pd1, p.a1 - w["PD1"] - ENDCAP, p.gate_end, p.a1 + ENDCAP)
    canvas.box("poly", pu1, p.a1, p.gate_end, p.cross + half + tech.rule("licon.8a"))
    qb_pad = max(p.g1 + l["PU2"] + POLY_SPACE, p.gate_end - pad)
    canvas.box("poly", qb_pad, p.cross - half - tech.rule("licon.8a"), qb_pad + pad, p.cross + half + tech.rule("licon.8a"))

    q_pad = tech.snap(p.g1 - 0.04)
    canvas.box("poly", p.g1, p.c0y - ENDCAP, p.g1 + l["PU2"], p.c1y + ENDCAP)
    canvas.box("poly", p.g1, p.c1y, p.g1 + l["PD2"], p.d1 + ENDCAP)
    canvas.box("poly", q_pad, p.cross - half - tech.rule("licon.8a"), q_pad + pad, p.cross + half + tech.rule("licon.8a"))
    canvas.box("poly", p.g1, p.cross, min(q_pad + pad, p.g1 + l["PU2"]), p.c0y)

    ar = p.gate_end - l["AR"]
    rwl_x = tech.snap(p.c3 - PAD_X - tech.rule("m1.2") - tech.rule("m1.4") - half)
    canvas.box("poly", ar, p.d0 - ENDCAP, p.gate_end, H)
    canvas.box("poly", rwl_x - pad / 2, p.rwl - half - tech.rule("licon.8a"), rwl_x + pad / 2, H)

    # Poly contacts and their npc
    npc = tech.rule("licon.15")
    q_contact = tech.snap(q_pad + pad / 2)
    qb_contact = tech.snap(qb_pad + pad / 2)
    for x, y in ((wwl_x, p.wwl), (rwl_x, p.rwl), (q_contact, p.cross), (qb_contact, p.cross)):
        canvas.licon(x, y)
    canvas.box("npc", wwl_x - half - npc, 0, wwl_x + half + npc, p.wwl + half + npc)
    canvas.box("npc", rwl_x - half - npc, p.rwl - half - npc, rwl_x + half + npc, H)
    canvas.box("npc", q_contact - half - npc, p.cross - half - npc, qb_contact + half + npc, p.cross + half + npc)

    # Diffusion contacts: (x, y, net, through to met2)
    contacts = [
        (p.c0, p.y_wbl, "WBL", True), (p.q, p.y_q, "Q", False), (p.c3, p.y_q, "VSS", True),
        (p.q, p.y_b, "Q", False), (p.c3, p.y_b, "VDD", True),
        (p.c0, p.y_c, "VDD", True), (p.qb, p.y_c, "QB", False),
        (p.qb, p.y_rbl, "QB", False), (p.c3, p.y_rbl, "RBL", True), (p.c0, p.y_vssd, "VSS", True),
    ]
    li_over = tech.rule("li.5")
    for x, y, net, through in contacts:
        canvas.licon(x, y)
        canvas.box("li1", x - half, y - half - li_over, x + half, y + half + li_over)
        if through:
            canvas.mcon(x, y)
            side = 0 if x < W / 2 else W
            inner = x + PAD_X if side == 0 else x - PAD_X
            canvas.box("met1", side, y - PAD_Y, inner, y + PAD_Y, net)
            canvas.via(x, y)

    # Storage node straps on li1
    canvas.box("li1", p.q - half, p.y_q - half - li_over, p.q + half, p.cross + half)
    canvas.box("li1", q_contact - half - li_over, p.cross - half, p.q + half, p.cross + half)
    canvas.box("li1", p.qb - half, p.cross - half, p.qb + half, p.y_rbl + half + li_over)
    canvas.box("li1", p.qb - half, p.cross - half, qb_contact + half + li_over, p.cross + half)
    canvas.label("li1", "Q", p.q, (p.a1 + p.b0) / 2)
    canvas.label("li1", "QB", p.qb, (p.c1y + p.d0) / 2)

    # Word lines on met1, top to bottom. Each li1 pad grows inwards to reach li.6.
    grow = 0.03
    for x, y, net in ((wwl_x, p.wwl, "WWL"), (rwl_x, p.rwl, "RWL")):
        if y < H / 2:
            canvas.box("li1", x - half - li_over, y - half, x + half + li_over, y + half + grow)
        else:
            canvas.box("li1", x - half - li_over, y - half - grow, x + half + li_over, y + half)
        canvas.mcon(x, y)
        line = half + tech.rule("m1.4")
        canvas.pin("met1", net, x - line, 0, x + line, H)

    # Bitlines and rails on met2
    canvas.pin("met2", "WBL", 0, p.y_wbl - TRACK, W, p.y_wbl + TRACK)
    canvas.pin("met2", "VSS", 0, p.y_q - TRACK, W, p.y_q + TRACK)
    canvas.pin("met2", "VDD", 0, p.y_b - TRACK, W, p.y_c + TRACK)
    canvas.pin("met2", "RBL", 0, p.y_rbl - TRACK, W, p.y_rbl + TRACK)
    canvas.pin("met2", "VSS", 0, p.y_vssd - TRACK, W, p.y_vssd + TRACK)

    canvas.box("boundary", 0, 0, W, H)
    canvas.size = (W, H)
    canvas.plan = p
    return canvas
