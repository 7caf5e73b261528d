"""The island_charge bench: its measurement on known drifts of out, and the order of its phases."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "island_charge.sp"
US = 1e-6
C2 = 4e-12


def control():
    match = re.search(r"^\.control$.*?^\.endc$", BENCH.read_text(), re.MULTILINE | re.DOTALL)
    assert match, "island_charge.sp has no control block"
    return match.group(0)


def figures(points, folder):
    """Runs the bench's own control block with out driven through the given points."""
    source = "vout out 0 pwl(" + " ".join(f"{time:.12g} {value:.12g}" for time, value in points) + ")"
    deck = f"island_charge measurement on known waveforms\n{source}\n{control()}\n.end\n"
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", "-n", str(path)], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", done.stdout, re.MULTILINE)}
    return values, done.stdout + done.stderr


def drifting_out(step, start=0.0, level=0.95, first=None):
    """out settles from level + start in the first two cycles, then moves by step in the middle of
    each P1 (by first in the first of them, if given)."""
    points = [(0.0, level + start), (1.0 * US, level + start / 4), (1.9 * US, level)]
    value = level
    for cycle in range(2, 9):
        time = (cycle + 0.5) * US
        change = first if first is not None and cycle == 2 else step
        points += [(time, value), (time + 1e-9, value + change)]
        value += change
    return points + [(8.4 * US, value)]


@pytest.mark.parametrize("step", [-42.5e-6, 10e-6, 1e-3])
def test_charge_is_the_drift_a_cycle_times_c2(tmp_path, step):
    values, output = figures(drifting_out(step), tmp_path)
    expected = abs(step) * C2 * 1e15
    for name in ("charge_fc", "cycle_3_fc", "cycle_8_fc"):
        assert values[name] == pytest.approx(expected, rel=1e-6), output[-1500:]


def test_the_start_before_cycle_2_is_not_counted(tmp_path):
    values, _ = figures(drifting_out(-25e-6, start=0.2), tmp_path)
    assert values["charge_fc"] == pytest.approx(0.1, rel=1e-6)


def test_a_start_still_moving_shows_in_the_first_cycle(tmp_path):
    values, _ = figures(drifting_out(-25e-6, first=-100e-6), tmp_path)
    assert values["cycle_3_fc"] == pytest.approx(0.4, rel=1e-6)
    assert values["cycle_8_fc"] == pytest.approx(0.1, rel=1e-6)
    assert values["charge_fc"] == pytest.approx((0.4 + 5 * 0.1) / 6, rel=1e-6)


def edges():
    """Midpoints of the rising and falling edges of every phase source, within the first cycle."""
    found = {}
    for name, node, args in re.findall(r"^(v\w+) (\w+) 0 pulse\(([^)]*)\)", BENCH.read_text(), re.MULTILINE):
        values = [float(field.replace("n", "e-9").replace("u", "e-6")) if field[0] != "{" else 3.3
                  for field in args.split()]
        initial, pulsed, delay, first, second, width, _ = values
        middle_first = delay + first / 2
        middle_second = delay + first + width + second / 2
        rising, falling = (middle_first, middle_second) if pulsed > initial else (middle_second, middle_first)
        found[node] = (rising, falling)
    return found


def test_phases_follow_the_architecture_order():
    found = edges()
    rising_edge = 0.3 * US
    falling_edge = 0.8 * US

    # rising clock edge: s2x and s3c open, the dummy turns on, then s3x closes
    assert rising_edge < found["phi2_x"][1] < found["phi2_x_b"][0] < found["sample"][0]
    assert found["integrate"][1] == pytest.approx(found["phi2_x"][1], abs=0.1e-9)

    # falling clock edge: s3x opens, then s2x and s3c close, then the dummy turns off
    assert falling_edge < found["sample"][1] < found["phi2_x"][0] < found["phi2_x_b"][1]
    assert found["integrate"][0] == pytest.approx(found["phi2_x"][0], abs=0.1e-9)
