# ---------------------------------------------------------------------------
# description.py  reading and checking YAML cell descriptions
# ---------------------------------------------------------------------------

from pathlib import Path

import yaml

from wicklay.tech import sky130 as tech


class DescriptionError(ValueError):
    """A cell description that cannot be drawn."""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DescriptionError(f"{path}: no such description")
    try:
        entry = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise DescriptionError(f"{path}: not valid YAML ({error})") from None
    if not isinstance(entry, dict):
        raise DescriptionError(f"{path}: a description is a mapping of keys")
    if entry.get("cell") != path.stem:
        raise DescriptionError(f"{path}: 'cell' must be {path.stem!r}, found {entry.get('cell')!r}")
    if "generator" not in entry:
        raise DescriptionError(f"{path}: 'generator' is missing")
    return entry


def require(entry, keys, where):
    """The keys must all be there."""
    missing = [key for key in keys if key not in entry]
    if missing:
        raise DescriptionError(f"{where}: missing {', '.join(missing)}")


def allow(entry, keys, where):
    unknown = sorted(set(entry) - set(keys))
    if unknown:
        raise DescriptionError(f"{where}: unknown key {', '.join(unknown)}")


def length(value, where, least):
    """A length in um: a number on the 5 nm grid, at least `least`."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DescriptionError(f"{where}: {value!r} is not a length in um")
    if value < least - 1e-9:
        raise DescriptionError(f"{where}: {value} um is below the least of {least} um")
    if abs(tech.snap(value) - value) > 1e-9:
        raise DescriptionError(f"{where}: {value} um is off the {tech.GRID} um grid")
    return float(value)


def device(entry, where, kind=None, extra=()):
    """A MOS device entry: type, w and l, with the kit's least modelled sizes."""
    if not isinstance(entry, dict):
        raise DescriptionError(f"{where}: a device is a mapping of keys")
    require(entry, ["type", "w", "l"], where)
    allow(entry, ["type", "w", "l", *extra], where)
    if entry["type"] not in tech.DEVICES:
        raise DescriptionError(f"{where}.type: unknown device type {entry['type']!r} (known: {', '.join(tech.DEVICES)})")
    if kind and entry["type"] != kind:
        raise DescriptionError(f"{where}: must be a {kind}, found {entry['type']}")
    return {
        "type": entry["type"],
        "w": length(entry["w"], f"{where}.w", tech.MIN_MODEL_W),
        "l": length(entry["l"], f"{where}.l", tech.MIN_MODEL_L),
    }


def whole(value, where, least=1):
    """A whole number of at least `least`; booleans are refused."""
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise DescriptionError(f"{where}: must be a whole number of at least {least}, found {value!r}")
    return value


def tap_distance(entry, where):
    """A block's set tap distance: more than 0, at most the kit's latch-up rule."""
    if "tap_distance" not in entry:
        raise DescriptionError(f"{where}: tap_distance is missing")
    value = entry["tap_distance"]
    limit = tech.rule("latchup")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DescriptionError(f"{where}.tap_distance: {value!r} is not a distance in um")
    if not 0 < value <= limit:
        raise DescriptionError(f"{where}.tap_distance: {value} um is not within 0 and the kit's {limit} um")
    return float(value)
