import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402
from test_figures import write_table  # noqa: E402

STEP = 2e-9
PERIOD = 1e-6


def two_conversion_columns(codes=(63, 19), supplies_ua=(70.0, 90.0), swings=(0.4, 0.1), finished=2):
    """Two 64-cycle conversions after 32 reset cycles each, as the controller runs them back to back.

    The current and the output swing differ between the conversions and are higher in reset, so a
    window taken from the wrong conversion shows.
    """
    time = np.arange(0, 206e-6, STEP)
    starts = (44e-6, 140e-6)
    dones = (108e-6, 204e-6)[:finished]
    reset = np.ones_like(time)
    valid = np.zeros_like(time)
    current = np.full_like(time, 300e-6)
    out = 0.9 + 0.6 * np.sin(2 * np.pi * time / 10e-6)
    word = np.full(len(time), 5)
    for start, done, code, supply, swing in zip(starts, dones, codes, supplies_ua, swings):
        inside = (time >= start) & (time < done)
        reset[inside] = 0.0
        valid[(time >= done) & (time < done + PERIOD)] = 1.0
        current[inside] = supply * 1e-6
        out[inside] = 0.9 + swing * np.sin(2 * np.pi * time[inside] / 10e-6)
        word[time >= done] = code
    if finished < 2:
        reset[time >= starts[1]] = 0.0
    charge = np.concatenate([[0.0], np.cumsum(current[:-1]) * STEP])
    clock = ((time % PERIOD) >= 0.5 * PERIOD).astype(float)
    columns = {"time": time, "clock": clock, "charge": charge, "out": out, "reset_v": reset, "valid_v": valid}
    for bit in range(12):
        columns[f"b{bit}"] = ((word >> bit) & 1).astype(float)
    return columns


def two_conversion_figures(tmp_path, **options):
    path = write_table(tmp_path / "overrange.txt", two_conversion_columns(**options))
    return figures.two_conversions(figures.read_table(path, figures.CONVERSION_COLUMNS))


@pytest.mark.parametrize("codes", [(63, 19), (19, 63)])
def test_each_conversion_has_its_own_code(tmp_path, codes):
    results = two_conversion_figures(tmp_path, codes=codes)
    assert (results["first_code"], results["second_code"]) == codes


@pytest.mark.parametrize("supplies", [(70.0, 90.0), (90.0, 70.0)])
def test_each_conversion_has_its_own_current_and_swing(tmp_path, supplies):
    results = two_conversion_figures(tmp_path, supplies_ua=supplies, swings=(0.4, 0.1))
    assert results["first_supply_ua"] == pytest.approx(supplies[0], rel=1e-3)
    assert results["second_supply_ua"] == pytest.approx(supplies[1], rel=1e-3)
    assert results["first_out_max_v"] == pytest.approx(1.3, abs=1e-3)
    assert results["second_out_max_v"] == pytest.approx(1.0, abs=1e-3)
    assert results["second_out_min_v"] == pytest.approx(0.8, abs=1e-3)


def test_second_code_is_msb_first(tmp_path):
    results = two_conversion_figures(tmp_path, codes=(0b000000000110, 0b100000000001))
    assert results["second_code"] == 2049
    assert results["first_code"] == 6


def test_one_finished_conversion_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        two_conversion_figures(tmp_path, finished=1)


def test_command_fails_without_a_table(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "figures.py"), "overrange"],
                          capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin"})
    assert done.returncode != 0
    assert "code =" not in done.stdout


def test_command_prints_both_codes(tmp_path):
    write_table(tmp_path / "overrange.txt", two_conversion_columns(codes=(63, 19)))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "figures.py"), "overrange"],
                          capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin"})
    assert done.returncode == 0, done.stderr
    assert "first_code = 63" in done.stdout.splitlines()
    assert "second_code = 19" in done.stdout.splitlines()
