# ---------------------------------------------------------------------------
# chain.py  tapered inverter chain sized from its load
# ---------------------------------------------------------------------------

import hashlib
import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from wicklay.canvas import Canvas
from wicklay.description import DescriptionError, allow, length, require, tap_distance, whole
from wicklay.primitives import mos, route, strap
from wicklay.tech import sky130 as tech
from wicklay.views import spice

KEYS  = ["cell", "generator", "row", "tap_distance", "stages", "first", "load", "input", "pins"]
PORTS = ["IN", "OUT", "VDD", "VSS"]
NAMED = ("IN", "OUT")
NAME  = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
INNER = re.compile(r"^OUT[0-9]+$", re.I)

# Lines already printed by this process, so that a cell drawn twice, alone
# and inside its mirror block, reports once
PRINTED = set()

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

L       = tech.MIN_MODEL_L
LEAST_W = tech.MIN_MODEL_W
# Widest finger of a stage's wider device, in um
FINGER  = 2.0
SLACK   = 1e-9


@dataclass
class Stage:
    number: int
    fingers: int
    nfet: float
    pfet: float

    @property
    def widths(self):
        return round(self.fingers * self.nfet, 6), round(self.fingers * self.pfet, 6)


@dataclass
class Design:
    cell: str
    own: float
    rated: float
    parts: str
    gate: float
    ratio: float
    stages: list
    lead: Stage = None

    @property
    def load(self):
        return self.own + self.rated

    @property
    def drawn(self):
        """Every stage in the order of the signal, the input inverter first."""
        return ([self.lead] if self.lead else []) + self.stages


def say(line):
    if line not in PRINTED:
        PRINTED.add(line)
        print(line, flush=True)


def read(entry):
    where = entry.get("cell", "chain")
    allow(entry, KEYS, where)
    require(entry, ["stages", "first", "load", "tap_distance"], where)
    tap_distance(entry, where)
    stages = whole(entry["stages"], f"{where}.stages")

    first = inverter(entry, "first", where)

    load = entry["load"]
    if not isinstance(load, dict) or set(load) not in ({"rated_ff"}, {"cell", "net"}):
        raise DescriptionError(f"{where}.load: must be {{rated_ff: number}} or {{cell: name, net: name}}, "
                               f"found {load!r}")
    if "rated_ff" in load:
        rated = load["rated_ff"]
        if isinstance(rated, bool) or not isinstance(rated, (int, float)) or rated <= 0:
            raise DescriptionError(f"{where}.load.rated_ff: {rated!r} is not a capacitance in fF")
        load = {"rated_ff": float(rated)}
    elif not all(isinstance(load[key], str) and load[key] for key in ("cell", "net")):
        raise DescriptionError(f"{where}.load: cell and net must be names, found {load!r}")

    lead = inverter(entry, "input", where) if "input" in entry else None
    return {"stages": stages, "first": first, "load": load, "input": lead, "pins": names(entry)}


def inverter(entry, key, where):
    """The nfet and pfet widths that a description gives under key."""
    found = entry[key]
    if not isinstance(found, dict):
        raise DescriptionError(f"{where}.{key}: must map wn and wp to widths in um")
    allow(found, ["wn", "wp"], f"{where}.{key}")
    require(found, ["wn", "wp"], f"{where}.{key}")
    return {width: length(found[width], f"{where}.{key}.{width}", LEAST_W) for width in ("wn", "wp")}


def names(entry):
    """Port names of the cell, IN and OUT renamed by the description's pins."""
    where = f"{entry.get('cell', 'chain')}.pins"
    pins = entry.get("pins", {})
    if not isinstance(pins, dict):
        raise DescriptionError(f"{where}: must map IN and OUT to port names")
    allow(pins, NAMED, where)
    for key, value in pins.items():
        if not isinstance(value, str) or not NAME.match(value):
            raise DescriptionError(f"{where}.{key}: {value!r} is not a port name")
        if INNER.match(value):
            raise DescriptionError(f"{where}.{key}: {value} is the name of a net between stages")
    found = {**{key: key for key in PORTS}, **pins}
    chosen = [found[key] for key in PORTS]
    if len({name.upper() for name in chosen}) != len(chosen):
        raise DescriptionError(f"{where}: the ports {', '.join(chosen)} must differ")
    return found


def stage_ratio(load, gate, stages):
    """The fan-out f of every stage, (CL / Cg1)^(1/N)."""
    return (load / gate) ** (1 / stages)


def sizes(first, load, gate, stages, where="chain"):
    """(f, [Stage]) sized from the load backwards: stage k drives
    CL / f^(N-k) and its gate takes 1/f of that."""
    ratio = stage_ratio(load, gate, stages)
    found = []
    for number in range(1, stages + 1):
        driven = load / ratio ** (stages - number)
        scale = driven / ratio / gate
        widths = {}
        for key, kind in (("wn", "nfet"), ("wp", "pfet")):
            width = first[key] * scale
            if width < LEAST_W - SLACK:
                say(f"{where}: stage {number} {kind} {width:.4f} um is clamped to {LEAST_W} um")
                width = LEAST_W
            widths[kind] = width
        found.append(split(number, widths["nfet"], widths["pfet"]))
    return ratio, found


def split(number, nfet, pfet):
    """One stage in equal fingers of both devices, none wider than FINGER
    on the wider device and none narrower than the kit's least width."""
    fingers = max(1, math.ceil(max(nfet, pfet) / FINGER - SLACK))
    fingers = min(fingers, max(1, math.floor(min(nfet, pfet) / LEAST_W + SLACK)))
    return Stage(number, fingers, tech.snap(nfet / fingers), tech.snap(pfet / fingers))

# ---------------------------------------------------------------------------
# Extracted netlists
# ---------------------------------------------------------------------------

SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE  = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*$", re.I)


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a value")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALES.get(suffix, 1.0)


def subckt(path, name):
    """(ports, lines inside .subckt NAME) of a netlist, continuation lines joined."""
    if not path.is_file():
        raise DescriptionError(f"{path}: no such extracted netlist; "
                               f"run signoff extract signoff/sram.toml {name} (make all does)")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise DescriptionError(f"{path}: not a text netlist") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    blocks, inside = [], None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            inside = (words[2:], [])
        elif keyword == ".ends" and inside:
            blocks.append(inside)
            inside = None
        elif inside:
            inside[1].append(line)
    if inside or not blocks:
        raise DescriptionError(f"{path}: no complete .subckt {name} ... .ends")
    if len(blocks) > 1:
        raise DescriptionError(f"{path}: .subckt {name} is defined {len(blocks)} times")
    return blocks[0]


def wiring(path, name, net):
    """The sum in fF of the capacitors on one net of an extracted netlist."""
    ports, lines = subckt(path, name)
    nets, total = set(ports), 0.0
    for line in lines:
        words = line.split()
        if words[0][0].upper() != "C":
            nets.update(word for word in words[1:] if "=" not in word)
            continue
        if len(words) < 4:
            raise DescriptionError(f"{path}: unread capacitor {line!r}")
        try:
            value = farads(words[3])
        except ValueError:
            raise DescriptionError(f"{path}: unread capacitor {line!r}") from None
        nets.update(words[1:3])
        if (words[1] == net) != (words[2] == net):
            total += value
    if net not in nets:
        raise DescriptionError(f"{path}: no net {net} in .subckt {name}")
    return total * 1e15

# ---------------------------------------------------------------------------
# Charge runs
# ---------------------------------------------------------------------------
# tt at 27 C, with a 1 ns ramp over the full swing

SUPPLY      = 1.8
CORNER      = "tt"
TEMPERATURE = 27
SPICEINIT   = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
CHARGE      = re.compile(r"^\s*charge\s*=\s*(\S+)", re.M)


def models():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise DescriptionError(f"no sky130A model library at {library}")
    return library


def deck(title, text, name, nodes):
    """Ramp the node 'drive' of one instance over the swing and integrate
    the charge that its source gives."""
    return "\n".join([
        f"* {title}",
        f".lib {models()} {CORNER}",
        f".temp {TEMPERATURE}",
        text,
        f"X0 {' '.join(nodes)} {name}",
        f"Vsupply vdd 0 {SUPPLY}",
        f"Vdrive drive 0 pwl(0 0 1n 0 2n {SUPPLY} 3n {SUPPLY})",
        ".tran 5p 3n",
        ".meas tran charge integ i(Vdrive) from=0.5n to=3n",
        ".end", ""])


def capacitance(root, text):
    """Charge over swing in fF of a deck, run once and kept under build/charge."""
    key = hashlib.sha256(text.encode()).hexdigest()[:20]
    kept = Path(root) / "build" / "charge" / f"{key}.log"
    if kept.is_file():
        log = kept.read_text()
    else:
        program = shutil.which("ngspice")
        if not program:
            raise DescriptionError("ngspice is not on PATH, and the chain's capacitances need it")
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / ".spiceinit").write_text(SPICEINIT)
            (Path(folder) / "charge.sp").write_text(text)
            done = subprocess.run([program, "-b", "charge.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
        log = done.stdout + done.stderr
        if done.returncode != 0 or not CHARGE.search(log):
            tail = "\n".join(log.splitlines()[-8:])
            raise DescriptionError(f"ngspice gave no charge for {text.splitlines()[0][2:]}:\n{tail}")
        kept.parent.mkdir(parents=True, exist_ok=True)
        kept.write_text(log)
    return -float(CHARGE.search(log).group(1)) / SUPPLY * 1e15


def first_stage(first, name="stage_1"):
    """The schematic of stage 1 alone."""
    stage = split(1, first["wn"], first["wp"])
    return "\n".join([f".subckt {name} {' '.join(PORTS)}", *devices(stage, "IN", "OUT"), ".ends"])


def input_capacitance(root, first):
    """Cg1 in fF: stage 1 driven at its input with its output free."""
    text = deck("input of stage 1", first_stage(first), "stage_1", ["drive", "out", "vdd", "0"])
    return capacitance(root, text)


def device_capacitance(root, path, name, net):
    """The device part in fF of a net of an extracted cell: its wiring
    capacitors are left out, supplies are held at VDD and every other port
    at 0 V."""
    ports, lines = subckt(path, name)
    if net not in ports:
        raise DescriptionError(f"{path}: {net} is not a port of .subckt {name}")
    kept = [line for line in lines if line.split()[0][0].upper() != "C"]
    text = "\n".join([f".subckt {name} {' '.join(ports)}", *kept, f".ends {name}"])
    nodes = ["drive" if port == net else "vdd" if port.startswith("VDD") else "0" for port in ports]
    return capacitance(root, deck(f"{name} {net} devices", text, name, nodes))

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------


def title(stage):
    return "input" if stage.number == 0 else f"stage {stage.number}"


def extracted(root, name):
    return Path(root) / "build" / "extracted" / f"{name}.spice"


def design(entry, root):
    """Loads, stage ratio and stage sizes of a chain. The chain's own output
    wiring comes from its last extraction, and is taken as none before the
    first."""
    size = read(entry)
    where = entry["cell"]
    load = size["load"]
    if "rated_ff" in load:
        rated, parts = load["rated_ff"], f"rated {load['rated_ff']:.2f}"
    else:
        path = extracted(root, load["cell"])
        wire_part = wiring(path, load["cell"], load["net"])
        device_part = device_capacitance(root, path, load["cell"], load["net"])
        rated = wire_part + device_part
        parts = f"{load['cell']} {load['net']} wiring {wire_part:.2f} + devices {device_part:.2f}"

    own_path = extracted(root, where)
    own = wiring(own_path, where, size["pins"]["OUT"]) if own_path.is_file() else 0.0
    gate = input_capacitance(root, size["first"])
    ratio, stages = sizes(size["first"], own + rated, gate, size["stages"], where)
    lead = split(0, size["input"]["wn"], size["input"]["wp"]) if size["input"] else None
    made = Design(where, own, rated, parts, gate, ratio, stages, lead)

    widths = ", ".join(f"{title(stage)} nfet {stage.widths[0]:.3f} pfet {stage.widths[1]:.3f}"
                       f" ({stage.fingers} finger{'s' if stage.fingers > 1 else ''})" for stage in made.drawn)
    out = size["pins"]["OUT"]
    own_text = f"{out} wiring {own:.2f}" if own_path.is_file() else f"{out} wiring 0 (not extracted yet)"
    say(f"{where}: CL {made.load:.2f} fF ({own_text} + {parts}), Cg1 {gate:.3f} fF, "
        f"F {made.load / gate:.2f}, f {ratio:.4f}, {widths} um")
    return made

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------


def net(number, stages, pins=None):
    return (pins or {}).get("OUT", "OUT") if number == stages else f"OUT{number}"


def devices(stage, gate, drain):
    nfet = {"type": "nfet", "w": stage.nfet, "l": L, "fingers": stage.fingers}
    pfet = {"type": "pfet", "w": stage.pfet, "l": L, "fingers": stage.fingers}
    return (spice.fingers(f"N{stage.number}", drain, gate, "VSS", "VSS", nfet)
            + spice.fingers(f"P{stage.number}", drain, gate, "VDD", "VDD", pfet))


def ports(entry):
    found = names(entry)
    return [found[key] for key in PORTS]


def netlist(entry, root):
    made = design(entry, root)
    pins = names(entry)
    count = len(made.stages)
    lines = [f"* CL {made.load:.3f} fF, Cg1 {made.gate:.4f} fF, f {made.ratio:.4f}"]
    gate = pins["IN"]
    for stage in made.drawn:
        drain = net(stage.number, count, pins)
        lines += devices(stage, gate, drain)
        gate = drain
    return spice.subckt(entry, "wicklay.primitives.chain", ports(entry), lines)

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# Each stage is an nfet below a pfet with the same fingers, so that every
# gate runs through both. The gate contact sits in the gap over the first
# source column, on the IN track, and the drains are joined by met1 strips
# across the gap. Sources run to a p-tap rail below and an n-tap rail above.

CONTACT      = tech.rule("licon.1")
HALF         = CONTACT / 2
GATE_TO_NFET = tech.snap(tech.rule("licon.14") + HALF)
GATE_TO_PFET = tech.snap(HALF + tech.rule("licon.9") + tech.rule("nsd.5a"))
POLY_PAD     = CONTACT + 2 * tech.rule("licon.8")
POLY_HIGH    = CONTACT + 2 * tech.rule("licon.8a")
LI_PAD       = HALF + tech.rule("li.5")
NPC          = HALF + tech.rule("licon.15")
IMPLANT      = tech.rule("nsd.5a")
RAIL_HALF    = strap.WIDTH / 2
# Rail centre to the nearest diffusion, and to the outline past it
RAIL_SPACE   = tech.snap(RAIL_HALF + tech.rule("difftap.3"))
RAIL_EDGE    = tech.snap(RAIL_HALF + route.PLAIN.shapes)
RAIL_TRACK   = 1
RAIL_CONTACT = route.PITCH
STAGE_SPACE  = tech.rule("difftap.3")


def mcons(shape):
    return route.mcon_rows(shape.contact_rows[0] - HALF, shape.contact_rows[-1] + HALF)


def strip(canvas, x, bottom, top):
    canvas.box("met1", x - route.STRIP, bottom, x + route.STRIP, top)


def draw_stage(canvas, stage, x, gate_y):
    """The two devices, joined gates and gate contact of one stage.
    Returns (nfet, pfet)."""
    nfet_top = tech.snap(gate_y - GATE_TO_NFET)
    pfet_bottom = tech.snap(gate_y + GATE_TO_PFET)
    nfet = mos.draw(canvas, {"type": "nfet", "w": stage.nfet, "l": L, "fingers": stage.fingers,
                             "gate_contact": "none"}, x, tech.snap(nfet_top - stage.nfet), implant=False)
    pfet = mos.draw(canvas, {"type": "pfet", "w": stage.pfet, "l": L, "fingers": stage.fingers,
                             "gate_contact": "none"}, x, pfet_bottom, implant=False)
    for left, right in nfet.gates:
        canvas.box("poly", left, nfet_top, right, pfet_bottom)

    # Gate contact over the first source column, whose strips keep out of the gap
    centre = nfet.columns[0]
    canvas.box("poly", centre - POLY_PAD / 2, gate_y - POLY_HIGH / 2, nfet.gates[-1][1], gate_y + POLY_HIGH / 2)
    canvas.licon(centre, gate_y)
    canvas.box("npc", centre - NPC, gate_y - NPC, centre + NPC, gate_y + NPC)
    canvas.box("li1", centre - LI_PAD, gate_y - HALF, centre + LI_PAD, gate_y + HALF)
    canvas.mcon(centre, gate_y)
    canvas.box("met1", centre - route.STRIP, gate_y - route.VIA_REACH, centre + route.STRIP, gate_y + route.VIA_REACH)
    return nfet, pfet


def place(stages):
    """Diffusion left edge of each stage, from 0."""
    found, x = [], 0.0
    for stage in stages:
        found.append(x)
        x = tech.snap(x + mos.length({"fingers": stage.fingers, "l": L}) + STAGE_SPACE)
    return found


def rail(canvas, kind, y, left, right):
    run = tech.snap(right - left)
    return strap.draw(canvas, {"type": kind, "length": run, "contact_pitch": RAIL_CONTACT}, left,
                      tech.snap(y - RAIL_HALF), implant=False)


def cell(entry, root=None, layout=None):
    made = design(entry, root)
    stages = made.drawn
    where = entry["cell"]
    pins = names(entry)

    # Tracks: VSS rail, OUT, IN at the gate contacts, VDD rail
    widest_n = max(stage.nfet for stage in stages)
    widest_p = max(stage.pfet for stage in stages)
    vss_y = route.track(RAIL_TRACK)
    in_track = route.first_track(vss_y + RAIL_SPACE + widest_n + GATE_TO_NFET)
    in_y, out_y = route.track(in_track), route.track(in_track - 1)
    pfet_bottom = tech.snap(in_y + GATE_TO_PFET)
    vdd_y = route.track(route.first_track(pfet_bottom + widest_p + RAIL_SPACE))
    height = route.on_pitch(vdd_y + RAIL_EDGE)

    # Stages along x, shifted so that every device shape keeps the frame
    lefts = place(stages)
    trial = Canvas("trial")
    for stage, x in zip(stages, lefts):
        draw_stage(trial, stage, x, in_y)
    low, _, high, _ = route.extent(trial)
    shift = tech.snap(route.PLAIN.shapes - low, up=True)
    width = route.on_pitch(high + shift + route.PLAIN.shapes)

    canvas = Canvas(where, layout)
    drawn = [draw_stage(canvas, stage, tech.snap(x + shift), in_y) for stage, x in zip(stages, lefts)]
    edge = route.PLAIN.shapes
    rail(canvas, "ptap", vss_y, edge, width - edge)
    rail(canvas, "ntap", vdd_y, edge, width - edge)

    # Implants, abutting between rails and devices, and the n-well
    nfet_top = tech.snap(in_y - GATE_TO_NFET)
    canvas.box("psdm", 0, 0, width, vss_y + 2 * RAIL_HALF)
    canvas.box("nsdm", 0, vss_y + 2 * RAIL_HALF, width, nfet_top + IMPLANT)
    canvas.box("psdm", 0, pfet_bottom - IMPLANT, width, vdd_y - 2 * RAIL_HALF)
    canvas.box("nsdm", 0, vdd_y - 2 * RAIL_HALF, width, height)
    canvas.box("nwell", 0, pfet_bottom - tech.rule("difftap.8"), width, height)

    # Columns: sources to the rails, drains across the gap
    for number, (nfet, pfet) in enumerate(drawn, start=1):
        last = number == len(drawn)
        lows, highs = mcons(nfet), mcons(pfet)
        drains = []
        for index, x in enumerate(nfet.columns):
            for y in lows:
                canvas.mcon(x, y)
            for y in highs:
                canvas.mcon(x, y)
            if index % 2 == 0:
                strip(canvas, x, vss_y - route.VIA_REACH, lows[-1] + HALF + route.END)
                strip(canvas, x, highs[0] - HALF - route.END, vdd_y + route.VIA_REACH)
                canvas.via(x, vss_y)
                canvas.via(x, vdd_y)
                continue
            bottom = lows[0] - HALF - route.END
            if last:
                bottom = min(bottom, out_y - route.VIA_REACH)
                canvas.via(x, out_y)
            strip(canvas, x, bottom, highs[-1] + HALF + route.END)
            drains.append(x)

        # A bar in the gap joins the drains to the next stage's gate
        reach = drawn[number][0].columns[0] if not last else drains[-1]
        canvas.box("met1", drains[0] - route.STRIP, in_y - route.VIA_REACH,
                   reach + route.STRIP, in_y + route.VIA_REACH)
    canvas.via(drawn[0][0].columns[0], in_y)

    # Buses and pins
    rows = {"VSS": vss_y, pins["OUT"]: out_y, pins["IN"]: in_y, "VDD": vdd_y}
    first = route.track(0)
    for name, y in rows.items():
        canvas.box("met2", 0, y - route.BUS, width, y + route.BUS, name)
        canvas.pin("met2", name, first - route.BUS, y - route.BUS, first + route.BUS, y + route.BUS)
    canvas.box("boundary", 0, 0, width, height)
    canvas.size = (width, height)

    # The abstract's pins are the bus ends on the left edge
    canvas.obstruction = (route.PITCH, 0, width, height)
    canvas.directions = {pins["IN"]: "INPUT", pins["OUT"]: "OUTPUT"}
    return canvas
