import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import conversion  # noqa: E402
import model_run  # noqa: E402

UNITS = {"n": 1e-9, "u": 1e-6}
DECKS = ["conversion.sp", "overrange.sp"]


def seconds(text):
    return float(text[:-1]) * UNITS[text[-1]] if text[-1] in UNITS else float(text)


def source_text(deck, name):
    """One source's line with its continuation lines joined."""
    lines = deck.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(name + " "))
    joined = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        joined += " " + line[1:]
    return joined


def edge_corners(deck, stop):
    """Corner times of the edge-window source, repeated as ngspice repeats it."""
    text = source_text(deck, "vedge_grid")
    corners = text[text.index("(") + 1:text.index(")")].split()
    times = np.array([seconds(value) for value in corners[0::2]])
    delay = seconds(re.search(r"td=(\S+)", text).group(1))
    assert re.search(r"\br=0\b", text)
    period = times[-1]
    repeats = int(stop / period) + 1
    return np.concatenate([delay + times[:-1] + period * index for index in range(repeats)])


def clock_edges(deck, stop):
    fields = source_text(deck, "vclock").split("(")[1].rstrip(")").split()
    delay, rise, high, period = (seconds(fields[index]) for index in (2, 3, 5, 6))
    rising = np.arange(delay, stop, period)
    return np.sort(np.concatenate([rising, rising + rise + high]))


@pytest.mark.parametrize("name", DECKS)
def test_deck_windows_every_clock_edge(name):
    deck = (ROOT / "benches" / name).read_text()
    tran = [line.split() for line in deck.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1 and tran[0][3] == "0" and tran[0][4] == "20n"
    stop = seconds(tran[0][2])
    corners = edge_corners(deck, stop)
    edges = clock_edges(deck, stop)
    assert len(edges) > 2 * stop / 1e-6 - 2
    for edge in edges:
        near = corners[(corners >= edge - 11e-9) & (corners <= edge + 61e-9)]
        assert near[0] <= edge - 9.9e-9 and near[-1] >= edge + 58e-9
        assert np.diff(near).max() <= 2.001e-9
        fine = corners[(corners >= edge - 1e-12) & (corners <= edge + 3.001e-9)]
        assert fine[0] <= edge + 1e-12 and fine[-1] >= edge + 2.999e-9
        assert np.diff(fine).max() <= 0.501e-9


@pytest.mark.parametrize("name", DECKS)
def test_deck_windows_the_whole_ramp(name):
    deck = (ROOT / "benches" / name).read_text()
    ramp = seconds(re.search(r"vsupply vdda_source 0 pwl\(0 0 (\S+) \{vdd\}\)", deck).group(1))
    fields = source_text(deck, "vramp_grid").split("(")[1].rstrip(")").split()
    delay, rise, fall, width, period, count = (seconds(value) for value in fields[2:8])
    assert delay == 0 and max(rise, fall, width, period - rise - fall - width) <= 5.001e-9
    assert count * period >= ramp


def test_deck_takes_the_input_header_and_cells(monkeypatch):
    text = conversion.conversion_deck("/run/header.spice", "/run/cells.spice", 0.05)
    lines = text.splitlines()
    assert lines[0] == (ROOT / "benches" / "conversion.sp").read_text().splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param vref_v=1.0 vin_v=0.05" in lines
    assert "$ROOT" not in text and 'sim_args=["adc_ctrl.vvp"]' in text
    assert str(ROOT / "spice" / "adc.spice") in text


def test_deck_that_sets_the_input_otherwise_fails(tmp_path, monkeypatch):
    original = (ROOT / "benches" / "conversion.sp").read_text()
    (tmp_path / "conversion.sp").write_text(original.replace("vin_v={0.3*vref_v}", "vin_v=0.3"))
    monkeypatch.setattr(model_run, "BENCHES", tmp_path)
    with pytest.raises(model_run.BenchError):
        conversion.conversion_deck("h", "n", 0.3)


@pytest.mark.parametrize("text, value", [(None, 0.3), ("0.05", 0.05), ("1.0", 1.0), ("0", 0.0)])
def test_input_comes_from_the_override(monkeypatch, text, value):
    if text is None:
        monkeypatch.delenv("SIGNOFF_VIN_V", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VIN_V", text)
    assert conversion.input_voltage() == value


@pytest.mark.parametrize("text", ["half", "", "1.05", "-0.1"])
def test_input_garbled_or_out_of_range_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VIN_V", text)
    with pytest.raises(model_run.BenchError):
        conversion.input_voltage()


def test_bench_without_its_environment_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "conversion.py")], capture_output=True,
                          text=True, cwd=tmp_path, env={"PATH": "/usr/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr and "code" not in done.stdout
