# ---------------------------------------------------------------------------
# __main__.py  command line: build, netlist, verilog and check
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from wicklay import description
from wicklay.checks import chain, outline, pins, rings, taps
from wicklay.description import DescriptionError
from wicklay.generators import generate, typed
from wicklay.views import lef, verilog

ROOT = Path.cwd()
CHECKS = {"outline": outline, "pins": pins, "taps": taps, "rings": rings, "chain": chain}


def build(name, root, out):
    """Draw one cell and write its views. Nothing is written for a bad description."""
    # Views of an earlier build go first, so that a refused description never
    # leaves them behind for sign-off to judge as if they were new.
    (out / "gds" / f"{name}.gds").unlink(missing_ok=True)
    (out / "lef" / f"{name}.lef").unlink(missing_ok=True)
    entry, canvas = generate(name, root)
    canvas.write(out / "gds" / f"{name}.gds")
    if entry.get("row"):
        lef_folder = out / "lef"
        lef_folder.mkdir(parents=True, exist_ok=True)
        (lef_folder / f"{name}.lef").write_text(lef.macro(canvas))
        (lef_folder / f"{lef.SITE}.lef").write_text(lef.site(canvas.size[1]))
    elif entry["generator"] in ("array", "assist", "chain", "precharge"):
        lef_folder = out / "lef"
        lef_folder.mkdir(parents=True, exist_ok=True)
        (lef_folder / f"{name}.lef").write_text(lef.block(canvas, canvas.obstruction))
    return canvas


def netlist(name, root, out):
    """Type one cell's netlist. A cell with a hand-drawn schematic keeps the
    netlist that xschem writes, so it is refused here."""
    drawn = root / "xschem" / f"{name}.sch"
    if drawn.is_file():
        raise DescriptionError(f"{name}: its schematic is hand-drawn in {drawn}, so xschem netlists it (make spice)")
    path = out / "spice" / f"{name}.spice"
    path.unlink(missing_ok=True)
    text = typed(name, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def behaviour(name, root, out):
    path = out / "verilog" / f"{name}.v"
    path.unlink(missing_ok=True)
    text = verilog.module(description.load(root / "cells" / f"{name}.yaml"))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def names(root):
    return sorted(path.stem for path in (root / "cells").glob("*.yaml"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wicklay")
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--out", type=Path, default=None)
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("build")
    making.add_argument("cells", nargs="*")
    making.add_argument("--all", action="store_true")
    typing = commands.add_parser("netlist")
    typing.add_argument("cells", nargs="+")
    modelling = commands.add_parser("verilog")
    modelling.add_argument("cells", nargs="+")
    judging = commands.add_parser("check")
    judging.add_argument("checks", nargs="*", metavar="{" + ",".join(CHECKS) + "}")
    args = parser.parse_args(argv)
    out = args.out or args.root / "build"

    # A refused cell does not stop the others, and the run still exits 2
    if args.command in ("build", "netlist", "verilog"):
        chosen = names(args.root) if args.command == "build" and args.all else args.cells
        if not chosen:
            parser.error("name a cell or give --all")
        refused = 0
        for name in chosen:
            try:
                if args.command == "build":
                    canvas = build(name, args.root, out)
                    print(f"built {name}: {canvas.size[0]:.3f} x {canvas.size[1]:.3f} um")
                elif args.command == "netlist":
                    netlist(name, args.root, out)
                    print(f"typed {name}")
                else:
                    behaviour(name, args.root, out)
                    print(f"modelled {name}")
            except DescriptionError as error:
                print(f"error: {error}", file=sys.stderr)
                refused += 1
        return 2 if refused else 0

    # Checked by hand, because argparse rejects an empty list against choices
    unknown = [name for name in args.checks if name not in CHECKS]
    if unknown:
        parser.error(f"unknown check {', '.join(unknown)} (known: {', '.join(CHECKS)})")
    chosen = [name for name in CHECKS if name in args.checks or not args.checks]
    try:
        lines = [line for name in chosen for line in CHECKS[name].run(args.root, out)]
    except DescriptionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    return 1 if any(line.startswith("FAIL") for line in lines) else 0

if __name__ == "__main__":
    sys.exit(main())
