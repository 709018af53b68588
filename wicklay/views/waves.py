# ---------------------------------------------------------------------------
# waves.py  pattern bench waveforms for the datasheet
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from wicklay.measure import pattern
from wicklay.measure.wrdata import MeasureError, column, only
from wicklay.views.plot import save

SHADE = {"write": "tab:orange", "read": "tab:green"}


def below(count):
    def index(text):
        value = int(text)
        if not 0 <= value < count:
            raise argparse.ArgumentTypeError(f"{value} is not in 0..{count - 1}")
        return value
    return index


def waves(path, word, bit):
    """Columns of the figure, time in ns."""
    block = only(path)
    names = ["vdd", "vddc", "vwl", f"wwl{word}", f"rwl{word}", f"wbl{bit}", f"rbl{bit}",
             f"q_{word}_{bit}", f"qb_{word}_{bit}"]
    found = {name: column(block, name, path) for name in names}
    found["time"] = column(block, "time", path) / pattern.NS
    return found


def panels(word, bit):
    """Axis label and traces of each panel, top down."""
    return [
        ("word lines (V)", [("vwl", "VWL", "tab:orange"),
                            (f"wwl{word}", f"WWL{word}", "tab:blue"),
                            (f"rwl{word}", f"RWL{word}", "tab:purple")]),
        ("WBL (V)",        [(f"wbl{bit}", f"WBL{bit}", "tab:red")]),
        ("RBL (V)",        [(f"rbl{bit}", f"RBL{bit}", "tab:green")]),
        ("cell (V)",       [("vddc", "VDDC", "tab:orange"),
                            (f"q_{word}_{bit}", f"Q {word},{bit}", "tab:blue"),
                            (f"qb_{word}_{bit}", f"QB {word},{bit}", "tab:red")]),
    ]


def limits(found):
    """One voltage scale for all panels, overshoot included."""
    supply = max(found["vdd"].max(), 0.1)
    levels = [found[name] for name in found if name != "time"]
    top = max(max(level.max() for level in levels), supply) + 0.08 * supply
    bottom = min(min(level.min() for level in levels), 0.0) - 0.08 * supply
    return top, bottom


def draw(path, out, title, word, bit):
    found = waves(path, word, bit)
    cycles = [cycle for cycle in pattern.schedule() if cycle.word == word]

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 7))
    top, bottom = limits(found)
    for axis, (label, traces) in zip(axes, panels(word, bit)):

        # cycles of the word
        for cycle in cycles:
            axis.axvspan(cycle.on, cycle.off, color=SHADE[cycle.kind], alpha=0.15, linewidth=0)
            axis.axvline(cycle.sample, color=SHADE[cycle.kind], linestyle="--", linewidth=0.7)

        axis.plot(found["time"], found["vdd"], color="grey", linewidth=0.6, label="VDD")
        for name, legend, color in traces:
            axis.plot(found["time"], found[name], color=color, linewidth=1.0, label=legend)
        axis.set_ylabel(label, fontsize=9)
        axis.set_ylim(bottom, top)
        axis.grid(True, linewidth=0.3)

        # Keep the legend outside the axes so that it hides no pulse of word 7.
        axis.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.005, 0.5))

    # names of the shaded cycles
    for cycle in cycles:
        axes[0].annotate(f"{cycle.kind} word {word}", ((cycle.on + cycle.off) / 2, 1.0),
                         xycoords=("data", "axes fraction"), xytext=(0, 2), textcoords="offset points",
                         ha="center", va="bottom", fontsize=7, color=SHADE[cycle.kind])

    axes[-1].set_xlabel("time (ns)")
    axes[-1].set_xlim(0, max(found["time"][-1], pattern.stop()))
    save(figure, out, title)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wicklay.views.waves")
    parser.add_argument("--title", default="")
    parser.add_argument("--word", type=below(pattern.WORDS), required=True)
    parser.add_argument("--bit",  type=below(pattern.BITS),  required=True)
    parser.add_argument("out", type=Path)
    parser.add_argument("table", type=Path, help="wrdata table of the pattern bench")
    arguments = parser.parse_args(argv)

    try:
        draw(arguments.table, arguments.out, arguments.title, arguments.word, arguments.bit)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
