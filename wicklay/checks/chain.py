# ---------------------------------------------------------------------------
# chain.py  stage ratio of tapered inverter chains
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import tempfile
from collections import defaultdict, namedtuple
from pathlib import Path

from wicklay.checks import failed
from wicklay.checks.pins import described, guarded

NFET   = "sky130_fd_pr__nfet_01v8"
PFET   = "sky130_fd_pr__pfet_01v8"
KIT    = "sky130_fd_pr__"
PORTS  = ("IN", "OUT", "VDD", "VSS")
RAILS  = {NFET: "VSS", PFET: "VDD"}
PORT   = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# Limits, as fractions
RATIO      = 0.10
AGREEMENT  = 0.10
FIRST      = 0.10

# Least modelled width in um, and the length of every stage
CLAMP  = 0.42
LENGTH = 0.15

SUPPLY  = 1.8
CORNER  = "tt"
TEMP    = 27
FF      = 1e-15

# Swing of the measuring runs, in ns
HOLD    = 0.5
RAMP    = 1.0
STOP    = 3.0
STEP    = 0.001

# ngspice is looked up at run time, so that a test can swap it
NGSPICE    = "ngspice"
TIME_LIMIT = 120

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
MARKER    = "swing_charge"

Device = namedtuple("Device", "name model nets width text")
Stage  = namedtuple("Stage", "input output nfet pfet")

# ---------------------------------------------------------------------------
# Extracted netlists
# ---------------------------------------------------------------------------

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)


def number(text, where):
    """A SPICE number with an optional scale suffix (1.5f, 2e-15)."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{where}: {text!r} is not a number")
    value = float(match[1]) * SCALES[match[2].lower()] if match[2] else float(match[1])
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not a finite number")
    return value


class Netlist:
    """The ports, devices and capacitors of one flat .subckt."""

    def __init__(self, path, name, ports, devices, capacitors):
        self.path = path
        self.name = name
        self.ports = ports
        self.devices = devices
        self.capacitors = capacitors

    def on(self, net):
        """Sum in farads of the capacitors with one end on the net."""
        return sum(value for _, one, other, value in self.capacitors if (one == net) != (other == net))


def statements(text, path):
    """(line number, words) of each statement, continuation lines joined."""
    found = []
    for position, line in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s*=\s*", "=", line.strip())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise ValueError(f"{path} line {position}: a continuation with nothing to continue")
            found[-1][1].extend(line[1:].split())
            continue
        found.append((position, line.split()))
    return found


def device(words, where, own):
    """A device of an X line. The chain's own netlist may hold only the two 1.8 V fets."""
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if any("=" not in word for word in words[split:]):
        raise ValueError(f"{where}: a bare word after the parameters")
    nets, model = words[1:split - 1], words[split - 1] if split > 1 else ""
    if own and model not in RAILS:
        raise ValueError(f"{where}: {model or 'no model'} is not {NFET} or {PFET}")
    if not own and not model.startswith(KIT):
        raise ValueError(f"{where}: {model or 'no model'} is not a device of the kit")
    if model in RAILS and len(nets) != 4:
        raise ValueError(f"{where}: a fet has 4 terminals, found {len(nets)}")
    if not nets:
        raise ValueError(f"{where}: no terminals")

    # The width of a fet is its whole width over its nf fingers, as in BSIM4,
    # times its multiplier
    width = None
    if model in RAILS:
        values = {}
        for word in words[split:]:
            key, _, value = word.partition("=")
            values[key.lower()] = value
        for key in ("w", "l"):
            if key not in values:
                raise ValueError(f"{where}: {key}= is missing")
        width = number(values["w"], f"{where}: w")
        for key in ("m", "mult"):
            if key in values:
                width *= number(values[key], f"{where}: {key}")
        if width <= 0 or number(values["l"], f"{where}: l") <= 0:
            raise ValueError(f"{where}: w, l and m must be above 0")
        # A width below 1 nm can only be in metres, as some extractors write it
        if width < 1e-3:
            width *= 1e6
    return Device(words[0], model, tuple(nets), width, " ".join(words))


def read(path, name, own=True):
    """The flat .subckt NAME of an extracted netlist, or ValueError for anything unread."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text netlist") from None

    ports, devices, capacitors = None, [], []
    inside = closed = False
    for line, words in statements(text, path):
        where = f"{path} line {line}"
        head = words[0].lower()
        if not inside:
            if head == ".end" and len(words) == 1:
                continue
            if head != ".subckt" or len(words) < 2:
                raise ValueError(f"{where}: {' '.join(words)!r} is outside a .subckt")
            if words[1] != name or closed:
                raise ValueError(f"{where}: .subckt {words[1]} where a flat .subckt {name} alone is read")
            ports = words[2:]
            inside = True
        elif head == ".ends":
            inside, closed = False, True
        elif head.startswith("x"):
            devices.append(device(words, where, own))
        elif head.startswith("c"):
            if len(words) != 4:
                raise ValueError(f"{where}: a capacitor line has a name, two nets and a value")
            value = number(words[3], where)
            if value < 0:
                raise ValueError(f"{where}: negative capacitance {words[3]}")
            capacitors.append((words[0], words[1], words[2], value))
        else:
            raise ValueError(f"{where}: {' '.join(words)!r} is neither a device nor a capacitor")
    if ports is None:
        raise ValueError(f"{path}: no .subckt {name}")
    if inside:
        raise ValueError(f"{path}: .subckt {name} has no .ends")
    if not devices:
        raise ValueError(f"{path}: .subckt {name} holds no device")
    if len(set(ports)) != len(ports):
        raise ValueError(f"{path}: .subckt {name} lists a port twice")
    return Netlist(path, name, ports, devices, capacitors)

# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------


def traced(netlist, pins=None):
    """The stages from IN to OUT, in order, whatever the order of the lines.

    Every fet gated by a stage's input with one terminal on its own rail
    (VSS for an nfet, VDD for a pfet) is a finger of that stage, and its other
    terminal is the stage's output. A device left over fails the chain. pins
    gives the names that the cell's ports carry in place of IN and OUT.
    """
    pins = pins or {port: port for port in PORTS}
    start, end = pins["IN"], pins["OUT"]
    missing = [pins[port] for port in PORTS if pins[port] not in netlist.ports]
    if missing:
        raise ValueError(f"{netlist.path}: .subckt {netlist.name} has no port {', '.join(missing)}")
    gated = defaultdict(list)
    for found in netlist.devices:
        gated[found.nets[1]].append(found)

    stages, seen, net = [], {start}, start
    while net != end:
        position = len(stages) + 1
        fingers = gated.pop(net, [])
        if not fingers:
            raise ValueError(f"no device has its gate on {net}, so the chain ends there after "
                             f"{len(stages)} stages, short of {end}")
        outputs, widths = set(), {NFET: 0.0, PFET: 0.0}
        for finger in fingers:
            drain, _, source, _ = finger.nets
            rail = RAILS[finger.model]
            if rail not in (drain, source):
                raise ValueError(f"{finger.name} is gated by {net} but has no terminal on {rail}")
            outputs.add(source if drain == rail else drain)
            widths[finger.model] += finger.width
        if len(outputs) != 1:
            raise ValueError(f"stage {position} on {net} drives {', '.join(sorted(outputs))}, not one net")
        output = outputs.pop()
        for model, kind in ((NFET, "nfet"), (PFET, "pfet")):
            if not widths[model]:
                raise ValueError(f"stage {position} on {net} has no {kind}")
        if output in seen or output in ("VDD", "VSS"):
            raise ValueError(f"stage {position} on {net} drives {output}, not a new net")
        stages.append(Stage(net, output, widths[NFET], widths[PFET]))
        seen.add(output)
        net = output

    left = sorted(found.name for fingers in gated.values() for found in fingers)
    if left:
        more = f" and {len(left) - 3} more" if len(left) > 3 else ""
        raise ValueError(f"devices outside the chain from {start} to {end}: {', '.join(left[:3])}{more}")
    return stages

# ---------------------------------------------------------------------------
# Capacitance by charge over swing
# ---------------------------------------------------------------------------


def models():
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise ValueError(f"no sky130A model library at {library}")
    return f".lib {library} {CORNER}"


def swing():
    return f"pwl(0 0 {HOLD}n 0 {HOLD + RAMP}n {SUPPLY})"


def charge(title, body):
    """Charge in coulombs that source vswing delivers while it swings its net from 0 to SUPPLY."""
    program = shutil.which(NGSPICE)
    if not program:
        raise ValueError(f"{NGSPICE} is not on PATH, so {title} cannot be measured")
    deck = "\n".join([f"* {title}", models(), f".temp {TEMP}", *body, "",
                      ".control",
                      f"tran {STEP}n {STOP}n",
                      f"meas tran swing integ i(vswing) from=0 to={STOP}n",
                      f'echo "{MARKER} $&swing"',
                      ".endc", ".end", ""])
    with tempfile.TemporaryDirectory(prefix="chain_") as folder:
        (Path(folder) / ".spiceinit").write_text(SPICEINIT)
        (Path(folder) / "swing.sp").write_text(deck)
        try:
            done = subprocess.run([program, "-b", "swing.sp"], cwd=folder, capture_output=True, text=True,
                                  env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            raise ValueError(f"ngspice ran past its {TIME_LIMIT} s on {title}") from None
    log = (done.stdout + done.stderr).splitlines()
    if done.returncode != 0:
        errors = [line.strip() for line in log if "error" in line.lower()] or log[-1:] or ["no output"]
        raise ValueError(f"ngspice failed on {title} (exit {done.returncode}: {errors[0]})")

    # The marker is printed even when the measure fails, then with no value
    values = [line.split()[1:] for line in log if line.split()[:1] == [MARKER]]
    if len(values) != 1 or len(values[0]) != 1:
        raise ValueError(f"ngspice printed no charge for {title}")
    try:
        delivered = -float(values[0][0])
    except ValueError:
        raise ValueError(f"ngspice printed {values[0][0]!r} as the charge for {title}") from None
    if not math.isfinite(delivered) or delivered <= 0:
        raise ValueError(f"ngspice gave a charge of {delivered:g} C for {title}")
    return delivered


def gate_capacitance(wn, wp):
    """Input capacitance in farads of one inverter, its output loaded only by itself."""
    title = f"input of an inverter, wn {wn:g} wp {wp:g} um, {CORNER} {TEMP} C"
    body = [f"vdd    vdd 0 {SUPPLY}",
            f"vswing in  0 {swing()}",
            f"xn out in 0   0   {NFET} w={wn:g} l={LENGTH:g}",
            f"xp out in vdd vdd {PFET} w={wp:g} l={LENGTH:g}"]
    return charge(title, body) / SUPPLY


def device_capacitance(netlist, net):
    """Capacitance in farads that the devices of a cell put on one of its ports.

    The capacitors are left out of the run, because the caller adds them.
    Every other port is held, a port named VDD* at the supply and the rest at
    0 V, so word lines are low and their access devices off.
    """
    title = f"devices on {net} of {netlist.name}"
    body = [f".subckt {netlist.name} {' '.join(netlist.ports)}",
            *(found.text for found in netlist.devices),
            ".ends", ""]
    for index, port in enumerate(netlist.ports):
        if port == net:
            body.append(f"vswing {port} 0 {swing()}")
        else:
            body.append(f"vhold{index} {port} 0 {SUPPLY if port.upper().startswith('VDD') else 0}")
    body.append(f"xload {' '.join(netlist.ports)} {netlist.name}")
    return charge(title, body) / SUPPLY

# ---------------------------------------------------------------------------
# Descriptions
# ---------------------------------------------------------------------------


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ValueError(f"{where}: must be a number above 0, found {value!r}")
    return float(value)


def widths(entry, key, where):
    """(wn, wp) of a mapping of the description."""
    found = entry[key]
    if not isinstance(found, dict) or not {"wn", "wp"} <= set(found):
        raise ValueError(f"{where}.{key}: must be a mapping with wn and wp")
    return tuple(positive(found[width], f"{where}.{key}.{width}") for width in ("wn", "wp"))


def port_names(entry, where):
    """The names that a description's pins give IN and OUT, the rest as they are."""
    pins = entry.get("pins", {})
    if not isinstance(pins, dict) or not set(pins) <= {"IN", "OUT"}:
        raise ValueError(f"{where}.pins: must map IN and OUT to port names, found {pins!r}")
    for key, value in pins.items():
        if not isinstance(value, str) or not PORT.fullmatch(value):
            raise ValueError(f"{where}.pins.{key}: {value!r} is not a port name")
    found = {**{port: port for port in PORTS}, **pins}
    if len({value.upper() for value in found.values()}) != len(PORTS):
        raise ValueError(f"{where}.pins: the ports {', '.join(found.values())} must differ")
    return found


def limits(entry, name):
    """(stages, (wn, wp), load, input (wn, wp) or None, port names) of a chain's description."""
    where = f"cells/{name}.yaml"
    missing = [key for key in ("stages", "first", "load") if key not in entry]
    if missing:
        raise ValueError(f"{where}: missing {', '.join(missing)}")
    count = entry["stages"]
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"{where}.stages: must be a whole number of at least 1, found {count!r}")

    first = widths(entry, "first", where)
    lead = widths(entry, "input", where) if "input" in entry else None

    load = entry["load"]
    if not isinstance(load, dict) or set(load) not in ({"rated_ff"}, {"cell", "net"}):
        raise ValueError(f"{where}.load: must be {{rated_ff}} or {{cell, net}}, found {load!r}")
    if "rated_ff" in load:
        rated = load["rated_ff"]
        if isinstance(rated, bool) or not isinstance(rated, (int, float)) or rated < 0:
            raise ValueError(f"{where}.load.rated_ff: must be a number of at least 0, found {rated!r}")
    elif not all(isinstance(load[key], str) and load[key] for key in ("cell", "net")):
        raise ValueError(f"{where}.load: cell and net must be names")
    return count, first, load, lead, port_names(entry, where)

# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------


def measured(cache, key, function, *args):
    """A run's figure, measured once for every chain that needs it."""
    if key not in cache:
        try:
            cache[key] = (function(*args), None)
        except ValueError as error:
            cache[key] = (None, str(error))
    value, error = cache[key]
    if error:
        raise ValueError(error)
    return value


def rated_load(out, load, cache):
    """(farads, note) of the load that the chain is rated for."""
    if "rated_ff" in load:
        return load["rated_ff"] * FF, ""
    cell, net = load["cell"], load["net"]
    path = out / "extracted" / f"{cell}.spice"
    netlist = measured(cache, ("netlist", path), read, path, cell, False)
    if net not in netlist.ports:
        raise ValueError(f"the load {net} is not a port of {cell} in {path}")
    wires = netlist.on(net)
    devices = measured(cache, ("devices", path, net), device_capacitance, netlist, net)
    return wires + devices, (f", rated load {cell} {net} = capacitors {wires / FF:.1f} + "
                             f"devices {devices / FF:.1f} fF")


def judge(out, name, entry, cache):
    """The line of one chain: each drawn stage ratio against (CL/Cg1)^(1/N).

    CL is the capacitance on the output in the chain's extracted netlist plus its
    rated load, and Cg1 is measured on an inverter of the described first
    widths, never on the drawn first stage. A stage is clamped when its
    computed width, the smaller first width times f^(k-1) with this check's
    own f, is below 0.42 um. Stage 1 at exactly 0.42 um is not clamped. Only
    steps between two unclamped stages are judged, and a chain with fewer
    than two unclamped stages fails. The drawn first stage must match the
    described widths, and the nfet and pfet ratios of a step must agree.
    An input inverter that the description names is traced ahead of stage 1,
    held to its own widths and left out of the ratio.
    """
    count, (wn, wp), load, lead, pins = limits(entry, name)
    netlist = read(out / "extracted" / f"{name}.spice", name)
    stages = traced(netlist, pins)
    expected = count + (1 if lead else 0)
    if len(stages) != expected:
        ahead = " and an input inverter" if lead else ""
        raise ValueError(f"{len(stages)} stages traced from {pins['IN']} to {pins['OUT']} where the "
                         f"description has {count}{ahead}")
    faults = []
    if lead:
        for kind, drawn, wanted in (("nfet", stages[0].nfet, lead[0]), ("pfet", stages[0].pfet, lead[1])):
            if abs(drawn / wanted - 1) > FIRST + 1e-9:
                faults.append(f"input inverter {kind} is {drawn:.3f} um where input gives {wanted:g} um")
        stages = stages[1:]

    wiring = netlist.on(pins["OUT"])
    rated, note = rated_load(out, load, cache)
    gate = measured(cache, ("gate", wn, wp), gate_capacitance, wn, wp)
    total = wiring + rated
    computed = (total / gate) ** (1 / count)
    ahead = ", after an input inverter" if lead else ""
    figures = (f"(CL {total / FF:.1f} fF = wiring {wiring / FF:.1f} + rated {rated / FF:.1f}, "
               f"Cg1 {gate / FF:.2f} fF, N {count}{ahead}){note}")

    smallest = min(wn, wp)
    unclamped = [index for index in range(count) if smallest * computed ** index >= CLAMP * (1 - 1e-9)]
    if len(unclamped) < 2:
        return failed("chain", name, [
            f"{len(unclamped)} of {count} stages above the {CLAMP} um clamp, fewer than two, so there is "
            f"no ratio to judge (computed ratio {computed:.2f} {figures})", *faults])

    for kind, drawn, wanted in (("nfet", stages[0].nfet, wn), ("pfet", stages[0].pfet, wp)):
        if abs(drawn / wanted - 1) > FIRST + 1e-9:
            faults.append(f"stage 1 {kind} is {drawn:.3f} um where first gives {wanted:g} um")

    steps = []
    for index in unclamped:
        if index + 1 not in unclamped:
            continue
        one, two = stages[index], stages[index + 1]
        ratio = (two.nfet + two.pfet) / (one.nfet + one.pfet)
        steps.append((abs(ratio / computed - 1), index + 1, ratio))
        n_ratio, p_ratio = two.nfet / one.nfet, two.pfet / one.pfet
        if max(n_ratio, p_ratio) / min(n_ratio, p_ratio) - 1 > AGREEMENT + 1e-9:
            faults.append(f"stages {index + 1} to {index + 2}: nfet ratio {n_ratio:.2f} and pfet ratio "
                          f"{p_ratio:.2f} differ by more than {AGREEMENT * 100:g} %")
    error, step, worst = max(steps, key=lambda found: found[0])
    if error > RATIO + 1e-9:
        side = "above" if worst > computed else "below"
        faults.insert(0, f"stages {step} to {step + 1} lie {error * 100:.1f} % {side} the computed ratio, "
                         f"beyond {RATIO * 100:g} %")
    summary = f"drawn ratio {worst:.2f}, computed {computed:.2f} {figures}"
    if faults:
        return failed("chain", name, [summary, *faults])
    return f"PASS chain {name}: {summary}"


def extracted(root):
    """Cells whose extracted netlists the check reads: each chain and each cell that loads one."""
    names = set()
    for name, entry, error in described(Path(root)):
        if error or entry["generator"] != "chain":
            continue
        names.add(name)
        load = entry.get("load")
        if isinstance(load, dict) and isinstance(load.get("cell"), str):
            names.add(load["cell"])
    return sorted(names)


def run(root, out):
    lines, cache = [], {}
    for name, entry, error in described(root):
        if error:
            lines.append(f"FAIL chain {name}: {error}")
        elif entry["generator"] == "chain":
            lines.append(guarded("chain", name, judge, out, name, entry, cache))
    if not lines:
        lines.append("SKIP chain: no description has generator chain, so there is no chain to judge")
    return lines
