# ---------------------------------------------------------------------------
# test_assist_ones.py  highest word-line rail of the words of eight 1s
# ---------------------------------------------------------------------------

import importlib.machinery
import importlib.util
from pathlib import Path

import pytest

from wicklay.measure import pattern

RUN = Path(__file__).resolve().parents[1] / "study" / "assist" / "run"
VDD = 1.8
WORDS = (0,) * pattern.WORDS


def load():
    loader = importlib.machinery.SourceFileLoader("assist_run", str(RUN))
    spec = importlib.util.spec_from_loader("assist_run", loader)
    module = importlib.util.module_from_spec(spec)
    loader.exec_module(module)
    return module


study = load()


def table(path, peaks, unflipped=(), step=0.5):
    """A run's table in which VWL rests at VDD but for `peaks` {ns: V}, every
    word line follows VWL, and every cell holds a 1 at its write's sample
    unless it is named in `unflipped` as (word, bit)."""
    samples = [cycle.sample for cycle in pattern.schedule(WORDS) if cycle.kind == "write"]
    times = sorted({round(k * step, 3) for k in range(int(pattern.stop(WORDS) / step) + 1)}
                   | set(peaks) | set(samples))
    names = (["time", "vwl"] + [f"wwl{word}" for word in range(pattern.WORDS)]
             + [f"{node}_{word}_{bit}" for word in range(pattern.WORDS) for bit in range(pattern.BITS)
                for node in ("q", "qb")])
    lines = [" ".join(names)]
    for time in times:
        vwl = peaks.get(time, VDD)
        row = [time * 1e-9, vwl] + [vwl] * pattern.WORDS
        for word in range(pattern.WORDS):
            for bit in range(pattern.BITS):
                written = time >= samples[word] and (word, bit) not in unflipped
                row += [VDD, 0.0] if written else [0.0, VDD]
        lines.append(" ".join(f"{value:.6g}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_highest_rail_early_in_the_run(tmp_path):
    found = study.ones_table(table(tmp_path / "t.txt", {6.75: 1.96, 59.25: 1.93}))
    assert found["vwl"] == pytest.approx(1.96)
    assert found["at"] == pytest.approx(6.75)
    assert found["wwl"] == pytest.approx(1.96)
    assert (found["held"], found["cells"]) == (64, 64)


def test_highest_rail_late_in_the_run(tmp_path):
    found = study.ones_table(table(tmp_path / "t.txt", {6.75: 1.93, 59.25: 1.96}))
    assert found["vwl"] == pytest.approx(1.96)
    assert found["at"] == pytest.approx(59.25)


def test_cell_that_does_not_flip_is_counted(tmp_path):
    found = study.ones_table(table(tmp_path / "t.txt", {6.75: 1.94}, unflipped={(3, 5)}))
    assert (found["held"], found["cells"]) == (63, 64)


def test_short_row_fails(tmp_path):
    path = table(tmp_path / "t.txt", {6.75: 1.94})
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="not a whole table"):
        study.ones_table(path)


def test_header_only_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time vwl wwl0\n")
    with pytest.raises(SystemExit, match="not a whole table"):
        study.ones_table(path)


def test_missing_run_fails(tmp_path):
    table(tmp_path / "t.txt", {6.75: 1.94})
    with pytest.raises(SystemExit, match="is missing"):
        study.ones(1, tmp_path)
