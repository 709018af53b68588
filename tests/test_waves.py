# ---------------------------------------------------------------------------
# test_waves.py  datasheet waveforms of the pattern bench
# ---------------------------------------------------------------------------

import struct

import numpy as np
import pytest

from wicklay.measure import pattern
from wicklay.views import waves

VDD   = 1.8
ROWS  = 400
WORD  = 3
BIT   = 5
MAGIC = b"\x89PNG\r\n\x1a\n"

# ---------------------------------------------------------------------------
# Synthetic table
# ---------------------------------------------------------------------------


def columns():
    """Word lines pulse in their cycles and every cell takes its written word."""
    time = np.linspace(0.0, pattern.stop(), ROWS)
    found = {"time": time * pattern.NS, "vdd": np.full_like(time, VDD), "vddc": np.full_like(time, VDD),
             "vwl": np.full_like(time, VDD)}
    for word in range(pattern.WORDS):
        found[f"wwl{word}"] = np.zeros_like(time)
        found[f"rwl{word}"] = np.zeros_like(time)
    for index in range(pattern.BITS):
        found[f"wbl{index}"] = np.zeros_like(time)
        found[f"rbl{index}"] = np.full_like(time, VDD)

    for cycle in pattern.schedule():
        on = (time >= cycle.on) & (time <= cycle.off)
        line = "wwl" if cycle.kind == "write" else "rwl"
        found[f"{line}{cycle.word}"][on] = VDD
        for index in range(pattern.BITS):
            value = pattern.bit(pattern.DATA[cycle.word], index)
            if cycle.kind == "write":
                found[f"wbl{index}"][time >= cycle.start] = (1 - value) * VDD
            elif not value:
                found[f"rbl{index}"][on] = 0.0

    for (word, index), preset in pattern.preset().items():
        written = time >= pattern.schedule()[word].on
        qb = np.where(written, 1 - preset, preset) * VDD
        found[f"q_{word}_{index}"] = VDD - qb
        found[f"qb_{word}_{index}"] = qb
    return found


def write(path, found, garble=None):
    names = list(found)
    lines = [" ".join(names)]
    for row in range(ROWS):
        lines.append(" ".join(f"{found[name][row]:.6e}" for name in names))
    if garble is not None:
        lines[garble] = lines[garble].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, table, *extra):
    out = tmp_path / "pattern.png"
    code = waves.main(["--title", "synthetic", str(out), str(table),
                       "--word", str(WORD), "--bit", str(BIT), *extra])
    return code, out


# ---------------------------------------------------------------------------
# Figure
# ---------------------------------------------------------------------------


def test_figure_is_written(tmp_path):
    code, out = run(tmp_path, write(tmp_path / "pattern.txt", columns()))
    assert code == 0
    data = out.read_bytes()
    assert data[:8] == MAGIC

    # 8 x 7 inches at 110 dpi
    assert struct.unpack(">II", data[16:24]) == (880, 770)


# ---------------------------------------------------------------------------
# Refused tables and indices
# ---------------------------------------------------------------------------


def test_missing_table_fails(tmp_path, capsys):
    code, out = run(tmp_path, tmp_path / "none.txt")
    assert code == 1
    assert capsys.readouterr().err.startswith("error: ")
    assert not out.exists()


def test_garbled_table_fails(tmp_path, capsys):
    code, out = run(tmp_path, write(tmp_path / "pattern.txt", columns(), garble=ROWS // 2))
    assert code == 1
    assert "among the values" in capsys.readouterr().err
    assert not out.exists()


def test_missing_cell_column_fails(tmp_path, capsys):
    found = columns()
    del found[f"q_{WORD}_{BIT}"]
    code, out = run(tmp_path, write(tmp_path / "pattern.txt", found))
    assert code == 1
    assert f"no column q_{WORD}_{BIT}" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("option", ["--word=8", "--word=-1", "--bit=8", "--bit=-1"])
def test_index_outside_array_is_refused(tmp_path, option):
    table = write(tmp_path / "pattern.txt", columns())
    with pytest.raises(SystemExit) as refused:
        run(tmp_path, table, option)
    assert refused.value.code == 2
    assert not (tmp_path / "pattern.png").exists()
