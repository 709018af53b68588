# ---------------------------------------------------------------------------
# spice.py  typed SPICE netlists of the primitive samples
# ---------------------------------------------------------------------------

from wicklay.tech import sky130 as tech


def fingers(name, drain, gate, source, body, size):
    """One instance a finger, as Magic extracts a drawn device: the kit's
    model with w and l in um."""
    model = tech.DEVICES[size["type"]]["model"]
    return [f"X{name}_{index} {drain} {gate} {source} {body} {model} w={size['w']:g} l={size['l']:g}"
            for index in range(size["fingers"])]


def subckt(entry, generator, ports, lines):
    """The whole netlist of one cell, headed by where it was typed from."""
    name = entry["cell"]
    return "\n".join([f"* {name}  typed by {generator} from cells/{name}.yaml",
                      f".subckt {name} {' '.join(ports)}", *lines, ".ends", ""])
