# ---------------------------------------------------------------------------
# test_views.py  array pins alike in GDS, LEF, netlist and Verilog
# ---------------------------------------------------------------------------

import re
from collections import Counter

import pytest
import yaml

from support import labels, open_gds
from wicklay.views import verilog

ARRAYS = ["array_8x8", "array_8x16", "column_16"]
MODULE = re.compile(r"^module\s+(\w+)\s*\((.*?)\);", re.M | re.S)
DECLARATION = re.compile(r"^\s*(input|output|inout)\s+(?:wire\s+)?(\w+)\s*$")


def verilog_ports(text):
    """(module name, port names in order) of the one module in a Verilog text."""
    found = MODULE.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one module, found {len(found)}")
    name, body = found[0]
    ports = []
    for part in body.split(","):
        match = DECLARATION.match(part.strip())
        if not match:
            raise ValueError(f"unread port declaration {part.strip()!r}")
        ports.append(match.group(2))
    return name, ports


def lef_pins(text):
    return [line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")]


def subckt_ports(text):
    (head,) = [line.split() for line in text.splitlines() if line.startswith(".subckt")]
    return head[2:]


def kinds(names):
    return Counter(re.sub(r"\d+$", "", name) for name in names)


# Each array is built alone, so that a fault which only one array shows is
# not hidden by another that the faulty tiler refuses to draw
@pytest.fixture(scope="module", params=ARRAYS)
def views(request, repo, tmp_path_factory):
    from wicklay.__main__ import main
    name = request.param
    out = tmp_path_factory.mktemp(f"views_{name}")
    assert main(["--root", str(repo), "--out", str(out), "build", name]) == 0
    assert main(["--root", str(repo), "--out", str(out), "netlist", name]) == 0
    built = out
    entry = yaml.safe_load((repo / "cells" / f"{name}.yaml").read_text())
    return {
        "name": name,
        "entry": entry,
        "verilog": verilog_ports(verilog.module(entry))[1],
        "lef": lef_pins((built / "lef" / f"{name}.lef").read_text()),
        "gds": list(labels(open_gds(built / "gds" / f"{name}.gds"))),
        "netlist": subckt_ports((out / "spice" / f"{name}.spice").read_text()),
    }


@pytest.mark.parametrize("view", ["lef", "gds", "netlist"])
def test_kinds_agree_with_verilog(views, view):
    assert kinds(views[view]) == kinds(views["verilog"]), f"views of {views['name']} disagree by kind"


@pytest.mark.parametrize("view", ["lef", "gds", "netlist"])
def test_names_agree_with_verilog(views, view):
    assert sorted(views[view]) == sorted(views["verilog"]), f"views of {views['name']} disagree by name"


def test_counts_follow_the_description(views):
    words, bits = views["entry"]["rows"], views["entry"]["columns"]
    assert kinds(views["verilog"]) == {"WWL": words, "RWL": words, "WBL": bits, "RBL": bits, "VDDC": 1, "VSS": 1}

# ---------------------------------------------------------------------------
# Port reader
# ---------------------------------------------------------------------------


def test_reader_takes_scalar_ports():
    assert verilog_ports("module m (\n    input wire A,\n    inout wire B\n);\nendmodule\n") == ("m", ["A", "B"])


@pytest.mark.parametrize("text", ["", "module m (input [3:0] A);\nendmodule\n",
                                  "module m (input A);\nmodule n (input B);\n"])
def test_reader_refuses_what_it_cannot_read(text):
    with pytest.raises(ValueError):
        verilog_ports(text)
