import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402

STEP = 1e-9


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def conversion_columns(code=19, before=5, supply_ua=80.0, outside_ua=300.0):
    time = np.arange(0, 120e-6, STEP)
    start, done = 44e-6, 108e-6
    reset = np.where((time < start) | (time >= done + 30e-6), 1.0, 0.0)
    valid = np.where((time >= done) & (time < done + 1e-6), 1.0, 0.0)

    # current is higher outside the conversion, so a wrong window shows
    current = np.where((time >= start) & (time < done), supply_ua, outside_ua) * 1e-6
    charge = np.concatenate([[0.0], np.cumsum(current[:-1]) * STEP])

    # the swing outside the window is wider than inside it
    out = 0.9 + 0.2 * np.sin(2 * np.pi * time / 10e-6)
    out = np.where((time >= start) & (time < done), out, 0.9 + 0.5 * np.sin(2 * np.pi * time / 10e-6))
    clock = ((time % 1e-6) >= 0.5e-6).astype(float)
    columns = {"time": time, "clock": clock, "charge": charge, "out": out, "reset_v": reset, "valid_v": valid}
    word = np.where(time >= done, code, before)
    for bit in range(12):
        columns[f"b{bit}"] = ((word >> bit) & 1).astype(float)
    return columns, start, done


def test_conversion_reads_code_window_and_current(tmp_path):
    columns, start, done = conversion_columns()
    table = figures.read_table(write_table(tmp_path / "conversion.txt", columns),
                               figures.CONVERSION_COLUMNS)
    results = figures.conversion(table)
    assert results["code"] == 19
    assert results["supply_ua"] == pytest.approx(80.0, rel=1e-3)
    inside = (columns["time"] >= start) & (columns["time"] < done)
    assert results["out_max_v"] == pytest.approx(columns["out"][inside].max(), abs=1e-6)
    assert results["out_min_v"] == pytest.approx(columns["out"][inside].min(), abs=1e-6)


def test_conversion_code_is_msb_first_and_not_the_earlier_word(tmp_path):
    columns, _, _ = conversion_columns(code=0b100000000001, before=0b000000000110)
    table = figures.read_table(write_table(tmp_path / "conversion.txt", columns),
                               figures.CONVERSION_COLUMNS)
    assert figures.conversion(table)["code"] == 2049


def gap_spikes(columns, rising, falling, width=10e-9):
    """Spikes just after each clock edge, as the output slews while the loop is open."""
    time, clock = columns["time"], columns["clock"]
    spikes = np.zeros_like(time)
    for index, level in ((figures.edges(clock), rising), (figures.edges(clock, rising=False), falling)):
        for edge in time[index]:
            spikes[(time >= edge) & (time < edge + width)] = level
    return spikes


def conversion_phase_figures(tmp_path, slope, rising, falling):
    columns, start, _ = conversion_columns()
    inside = np.clip(columns["time"] - start, 0, None)
    columns["out"] = 0.5 + slope * inside / 1e-6 + gap_spikes(columns, rising, falling)
    table = figures.read_table(write_table(tmp_path / "conversion.txt", columns), figures.CONVERSION_COLUMNS)
    return figures.conversion(table)


def test_conversion_phase_ends_leave_out_the_gaps(tmp_path):
    # the first phase ends at the rising edge 0.5 us after reset falls, the last one at valid
    results = conversion_phase_figures(tmp_path, 0.01, 0.4, -0.4)
    assert results["out_phase_min_v"] == pytest.approx(0.5 + 0.01 * 0.495, abs=1e-6)
    assert results["out_phase_max_v"] == pytest.approx(0.5 + 0.01 * 63.995, abs=1e-6)
    assert results["out_max_v"] > 1.5
    assert results["out_min_v"] < 0.2


def test_conversion_phase_ends_follow_a_falling_output(tmp_path):
    results = conversion_phase_figures(tmp_path, -0.005, -0.3, 0.3)
    assert results["out_phase_max_v"] == pytest.approx(0.5 - 0.005 * 0.495, abs=1e-6)
    assert results["out_phase_min_v"] == pytest.approx(0.5 - 0.005 * 63.995, abs=1e-6)


def test_conversion_without_a_clock_fails(tmp_path):
    columns, _, _ = conversion_columns()
    columns["clock"] = np.zeros_like(columns["time"])
    table = figures.read_table(write_table(tmp_path / "conversion.txt", columns), figures.CONVERSION_COLUMNS)
    with pytest.raises(figures.FigureError):
        figures.conversion(table)
    del columns["clock"]
    with pytest.raises(figures.FigureError):
        figures.read_table(write_table(tmp_path / "conversion.txt", columns), figures.CONVERSION_COLUMNS)


def test_conversion_without_valid_fails(tmp_path):
    columns, _, _ = conversion_columns()
    columns["valid_v"] = np.zeros_like(columns["time"])
    table = figures.read_table(write_table(tmp_path / "conversion.txt", columns),
                               figures.CONVERSION_COLUMNS)
    with pytest.raises(figures.FigureError):
        figures.conversion(table)


def test_missing_column_fails(tmp_path):
    columns, _, _ = conversion_columns()
    del columns["b7"]
    with pytest.raises(figures.FigureError):
        figures.read_table(write_table(tmp_path / "conversion.txt", columns), ["b7"])


def test_garbled_and_missing_tables_fail(tmp_path):
    garbled = ROOT / "tests" / "cases" / "garbled_table.txt"
    with pytest.raises(figures.FigureError):
        figures.read_table(garbled, ["out"])
    with pytest.raises(figures.FigureError):
        figures.read_table(tmp_path / "absent.txt", ["out"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(figures.FigureError):
        figures.read_table(tmp_path / "empty.txt", ["out"])


def test_command_fails_without_a_table(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "figures.py"), "conversion"],
                          capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin"})
    assert done.returncode != 0
    assert "code =" not in done.stdout


def residual_columns(zero_drift, full_drift, alternating_drift, step=0.25, cycles=12, settling=0.0, decay=2.0,
                     n2=((0.55, 0.65), (0.5, 0.7)), y=((0.4, 0.8), (0.45, 0.75))):
    """Outputs sampled against a clock: P2 of cycle k ends at the k-th rising edge after release.

    settling adds a one-time error that decays by e to the power decay each cycle, as the release of
    reset leaves.
    """
    period = 1e-6
    time = np.arange(0, (cycles + 4) * period, STEP)
    clock = ((time % period) >= 0.5 * period).astype(float)
    release = 2.5e-6
    reset = (time < release - 0.4e-6).astype(float)

    # each state moves at the falling edge that starts P2 of its cycle
    started = np.clip(np.floor((time - release - 0.5 * period) / period) + 1, 0, None)
    transient = np.where(started > 0, settling * (1 - np.exp(-decay * started)), 0.0)
    zero = 0.9 + zero_drift * started + transient
    full = 0.9 + step * np.minimum(started, 1) + full_drift * np.clip(started - 1, 0, None) + transient
    half = np.where(started % 2 == 1, step / 2, 0.0)
    alternating = 0.9 + half + alternating_drift * started + transient
    vcm_x = 0.6 + 1e-5 * np.sin(2 * np.pi * time / period)

    # floating nodes swing between their bounds once a cycle
    swing = 0.5 - 0.5 * np.cos(2 * np.pi * time / period)
    nodes = {}
    for name, bounds in (("n2", n2), ("y", y)):
        for channel, (low, high) in zip(("zero", "full"), bounds):
            nodes[f"{name}_{channel}"] = low + (high - low) * swing
    return {"time": time, "clock": clock, "reset": reset, "out_zero": zero, "out_full": full,
            "out_alternating": alternating, "vcm_x": vcm_x} | nodes


RESIDUAL_COLUMNS = figures.RESIDUAL_COLUMNS


def residual_figures(tmp_path, *drifts, **options):
    columns = residual_columns(*drifts, **options)
    path = write_table(tmp_path / "residual.txt", columns)
    results = figures.residual(figures.read_table(path, RESIDUAL_COLUMNS))
    return results | figures.alternating(figures.read_table(path, ["clock", "reset", "out_alternating"]))


def test_residual_floating_nodes_take_the_worst_channel(tmp_path):
    results = residual_figures(tmp_path, 0.0, 0.0, 0.0)
    assert (results["n2_min_v"], results["n2_max_v"]) == pytest.approx((0.5, 0.7), abs=1e-9)
    assert (results["y_min_v"], results["y_max_v"]) == pytest.approx((0.4, 0.8), abs=1e-9)
    swapped = residual_figures(tmp_path, 0.0, 0.0, 0.0, n2=((0.5, 0.7), (0.55, 0.65)),
                               y=((0.45, 0.75), (0.4, 0.8)))
    assert (swapped["n2_min_v"], swapped["n2_max_v"]) == pytest.approx((0.5, 0.7), abs=1e-9)
    assert (swapped["y_min_v"], swapped["y_max_v"]) == pytest.approx((0.4, 0.8), abs=1e-9)
    split = residual_figures(tmp_path, 0.0, 0.0, 0.0, n2=((0.2, 0.65), (0.5, 1.9)), y=((0.4, 2.1), (-0.1, 0.75)))
    assert (split["n2_min_v"], split["n2_max_v"]) == pytest.approx((0.2, 1.9), abs=1e-9)
    assert (split["y_min_v"], split["y_max_v"]) == pytest.approx((-0.1, 2.1), abs=1e-9)


def test_residual_floating_nodes_leave_out_the_supply_ramp(tmp_path):
    columns = residual_columns(0.0, 0.0, 0.0)
    ramp = columns["time"] < 1e-6
    columns["n2_zero"][ramp] = -0.5
    columns["y_full"][ramp] = 2.5
    results = figures.residual(figures.read_table(write_table(tmp_path / "residual.txt", columns),
                                                  RESIDUAL_COLUMNS))
    assert (results["n2_min_v"], results["y_max_v"]) == pytest.approx((0.5, 0.8), abs=1e-9)


def test_residual_phase_ends_cover_both_channels_and_leave_out_the_gaps(tmp_path):
    # over 12 cycles the zero channel falls 0.12 V, the full one rises a step and 0.055 V
    columns = residual_columns(-0.01, 0.005, 0.0)
    columns["out_zero"] = columns["out_zero"] + gap_spikes(columns, 0.5, -0.5)
    columns["out_full"] = columns["out_full"] + gap_spikes(columns, -0.5, 0.5)
    results = figures.residual(figures.read_table(write_table(tmp_path / "residual.txt", columns),
                                                  RESIDUAL_COLUMNS))
    assert results["out_phase_min_v"] == pytest.approx(0.9 - 0.01 * 12, abs=1e-9)
    assert results["out_phase_max_v"] == pytest.approx(0.9 + 0.25 + 0.005 * 11, abs=1e-9)

    # the same outputs with the channels swapped, the step now taken from the lower one
    columns["out_zero"], columns["out_full"] = columns["out_full"], columns["out_zero"] + 0.3
    results = figures.residual(figures.read_table(write_table(tmp_path / "residual.txt", columns),
                                                  RESIDUAL_COLUMNS))
    assert results["out_phase_min_v"] == pytest.approx(0.9, abs=1e-9)
    assert results["out_phase_max_v"] == pytest.approx(0.9 + 0.25 + 0.005 * 11, abs=1e-9)


def test_residual_command_fails_without_the_floating_nodes(tmp_path):
    columns = residual_columns(0.0, 0.0, 0.0)
    del columns["n2_full"]
    write_table(tmp_path / "residual.txt", columns)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "figures.py"), "residual"],
                          capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin"})
    assert done.returncode != 0
    assert "zero_ppm =" not in done.stdout


def test_residual_normalises_by_the_measured_step(tmp_path):
    results = residual_figures(tmp_path, 25e-6, -50e-6, 0.0)
    assert results["step_mv"] == pytest.approx(250.0, rel=1e-6)
    assert results["zero_ppm"] == pytest.approx(100.0, rel=1e-6)
    assert results["full_ppm"] == pytest.approx(200.0, rel=1e-6)
    assert results["alternating_ppm"] == pytest.approx(0.0, abs=1e-6)
    assert results["vcm_x_ripple_uv"] == pytest.approx(20.0, rel=1e-3)


def test_residual_alternating_drift(tmp_path):
    results = residual_figures(tmp_path, 0.0, 0.0, -10e-6)
    assert results["alternating_ppm"] == pytest.approx(40.0, rel=1e-3)


def test_residual_is_a_magnitude_for_both_signs(tmp_path):
    negative = residual_figures(tmp_path, -500e-6, 50e-6, 10e-6)
    positive = residual_figures(tmp_path, 500e-6, -50e-6, -10e-6)
    assert negative["zero_ppm"] == pytest.approx(2000.0, rel=1e-6)
    assert positive["zero_ppm"] == pytest.approx(2000.0, rel=1e-6)
    assert negative["full_ppm"] == pytest.approx(200.0, rel=1e-6)
    assert positive["full_ppm"] == pytest.approx(200.0, rel=1e-6)
    assert negative["alternating_ppm"] == pytest.approx(positive["alternating_ppm"], rel=1e-3)


def test_residual_keeps_rows_apart(tmp_path):
    first = residual_figures(tmp_path, 25e-6, 75e-6, 0.0)
    second = residual_figures(tmp_path, 75e-6, 25e-6, 0.0)
    assert (first["zero_ppm"], first["full_ppm"]) == pytest.approx((100.0, 300.0), rel=1e-6)
    assert (second["zero_ppm"], second["full_ppm"]) == pytest.approx((300.0, 100.0), rel=1e-6)


def test_residual_step_scales(tmp_path):
    results = residual_figures(tmp_path, 25e-6, 0.0, 0.0, step=0.125)
    assert results["zero_ppm"] == pytest.approx(200.0, rel=1e-6)


def test_residual_needs_cycles(tmp_path):
    with pytest.raises(figures.FigureError):
        residual_figures(tmp_path, 0.0, 0.0, 0.0, cycles=6)


def test_residual_leaves_out_the_settling_after_release(tmp_path):
    results = residual_figures(tmp_path, -20e-6, 25e-6, 0.0, settling=2e-3)
    assert results["zero_ppm"] == pytest.approx(80.0, rel=0.02)
    assert results["full_ppm"] == pytest.approx(100.0, rel=0.02)


def test_residual_prints_every_cycle_drift(tmp_path):
    results = residual_figures(tmp_path, 25e-6, -50e-6, 0.0)
    assert [name for name in results if name.startswith("zero_drift_")] == \
        [f"zero_drift_{k}_ppm" for k in range(1, 13)]
    assert [name for name in results if name.startswith("full_drift_")] == \
        [f"full_drift_{k}_ppm" for k in range(2, 13)]
    assert results["zero_drift_5_ppm"] == pytest.approx(100.0, rel=1e-6)
    assert results["full_drift_11_ppm"] == pytest.approx(-200.0, rel=1e-6)


def test_residual_fails_while_the_start_dies_out(tmp_path):
    # 2 mV that decays by 0.7 a cycle still moves the last fitted cycles by about 20 ppm
    columns = residual_columns(0.0, 0.0, 0.0, settling=2e-3, decay=0.35)
    table = figures.read_table(write_table(tmp_path / "residual.txt", columns), RESIDUAL_COLUMNS)
    with pytest.raises(figures.Unsettled, match="zero drift") as failure:
        figures.residual(table)
    assert failure.value.results["zero_drift_12_ppm"] > 0


def test_residual_command_prints_the_drifts_of_an_unsettled_start(tmp_path):
    write_table(tmp_path / "residual.txt", residual_columns(0.0, 0.0, 0.0, settling=2e-3, decay=0.35))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "figures.py"), "residual"],
                          capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin"})
    assert done.returncode != 0
    assert "zero_drift_11_ppm =" in done.stdout
    assert "has not died out" in done.stderr


def test_alternating_fails_while_the_start_dies_out(tmp_path):
    columns = residual_columns(0.0, 0.0, 0.0, settling=2e-3, decay=0.35)
    table = figures.read_table(write_table(tmp_path / "residual.txt", columns), ["clock", "reset", "out_alternating"])
    with pytest.raises(figures.Unsettled, match="pair drift"):
        figures.alternating(table)


def test_residual_without_reset_release_fails(tmp_path):
    columns = residual_columns(0.0, 0.0, 0.0)
    columns["reset"] = np.ones_like(columns["time"])
    table = figures.read_table(write_table(tmp_path / "residual.txt", columns), RESIDUAL_COLUMNS)
    with pytest.raises(figures.FigureError):
        figures.residual(table)


def test_residual_without_a_step_fails(tmp_path):
    columns = residual_columns(0.0, 0.0, 0.0, step=0.0)
    table = figures.read_table(write_table(tmp_path / "residual.txt", columns), RESIDUAL_COLUMNS)
    with pytest.raises(figures.FigureError):
        figures.residual(table)


def charge_columns(error, step=0.25, cycles=20, release=0.0, tail=0.0, decisions=None, decay=2.0):
    """Output of a conversion at 0.1 vref from reset, each cycle's step moved by error packets.

    release adds a one-time error that decays by e to the power decay each cycle. tail moves the cycle after
    each D = 1 cycle up and the one after that down by the same amount, as a settling tail does.
    """
    decisions = decisions or figures.LOW_INPUT_DECISIONS
    period = 1e-6
    time = np.arange(0, (cycles + 4) * period, STEP)
    clock = ((time % period) >= 0.5 * period).astype(float)
    reset = (time < 2.1e-6).astype(float)
    packets = [0.0]
    for cycle in range(cycles + 2):
        decision = decisions[cycle % len(decisions)]
        previous = decisions[(cycle - 1) % len(decisions)] if cycle > 0 else 0
        before = decisions[(cycle - 2) % len(decisions)] if cycle > 1 else 0
        packets.append(figures.LOW_INPUT - decision + error + tail * (previous - before))
    state = 0.9 + step * np.cumsum(packets)

    # cycle k integrates in the low clock phase from 2 + k us, and ends at the rising edge after it
    started = np.clip(np.floor((time - 3e-6) / period) + 1, 0, cycles + 2).astype(int)
    transient = np.where(started > 0, release * step * (1 - np.exp(-decay * started)), 0.0)
    return {"time": time, "clock": clock, "reset": reset, "out": state[started] + transient}


def charge_figures(tmp_path, *arguments, **options):
    path = write_table(tmp_path / "charge.txt", charge_columns(*arguments, **options))
    return figures.low_input(figures.read_table(path, ["clock", "reset", "out"]))


def test_low_input_reads_the_error_of_a_period(tmp_path):
    results = charge_figures(tmp_path, 100e-6)
    assert results["low_input_ppm"] == pytest.approx(100.0, rel=1e-3)
    assert results["step_mv"] == pytest.approx(250.0, rel=1e-3)


def test_low_input_is_a_magnitude_for_both_signs(tmp_path):
    assert charge_figures(tmp_path, -300e-6)["low_input_ppm"] == pytest.approx(300.0, rel=1e-3)
    assert charge_figures(tmp_path, 300e-6)["low_input_ppm"] == pytest.approx(300.0, rel=1e-3)


def test_low_input_normalises_by_the_measured_step(tmp_path):
    results = charge_figures(tmp_path, 100e-6, step=0.125)
    assert results["low_input_ppm"] == pytest.approx(100.0, rel=1e-3)
    assert results["step_mv"] == pytest.approx(125.0, rel=1e-3)


def test_low_input_leaves_out_the_release_and_the_tails(tmp_path):
    results = charge_figures(tmp_path, 50e-6, release=0.04, tail=2e-3)
    assert results["low_input_ppm"] == pytest.approx(50.0, rel=1e-2)
    assert results["release_period_ppm"] > 3000.0


def test_low_input_fails_while_the_release_dies_out(tmp_path):
    with pytest.raises(figures.Unsettled, match="period drift"):
        charge_figures(tmp_path, 50e-6, release=0.04, decay=0.5)


def test_low_input_needs_two_periods(tmp_path):
    with pytest.raises(figures.FigureError):
        charge_figures(tmp_path, 0.0, cycles=16)


def test_low_input_fails_when_the_decisions_are_shifted(tmp_path):
    with pytest.raises(figures.FigureError):
        charge_figures(tmp_path, 0.0, decisions=[0, 0, 1, 0, 0, 0, 0, 0, 0, 0])


def test_low_input_without_reset_release_fails(tmp_path):
    columns = charge_columns(0.0)
    columns["reset"] = np.ones_like(columns["time"])
    table = figures.read_table(write_table(tmp_path / "charge.txt", columns), ["clock", "reset", "out"])
    with pytest.raises(figures.FigureError):
        figures.low_input(table)


def test_low_input_command_fails_without_a_table(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "figures.py"), "charge"],
                          capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin"})
    assert done.returncode != 0
    assert "low_input_ppm =" not in done.stdout


def test_ramp_minimum_is_the_lowest_output_of_the_ramp(tmp_path):
    columns, _, _ = conversion_columns()
    time = columns["time"]

    # a dip in the ramp and a deeper one after it, which must not count
    columns["out"] = np.where((time > 5.2e-6) & (time < 5.3e-6), -0.44, 0.3)
    columns["out"] = np.where((time > 20e-6) & (time < 20.1e-6), -0.9, columns["out"])
    table = figures.read_table(write_table(tmp_path / "conversion.txt", columns), figures.CONVERSION_COLUMNS)
    assert figures.ramp_minimum(table) == pytest.approx(-0.44)
    assert figures.ramp_minimum(table, ramp=30e-6) == pytest.approx(-0.9)


def test_ramp_minimum_keeps_the_sign(tmp_path):
    columns, _, _ = conversion_columns()
    columns["out"] = np.full_like(columns["time"], 0.22)
    table = figures.read_table(write_table(tmp_path / "conversion.txt", columns), figures.CONVERSION_COLUMNS)
    assert figures.ramp_minimum(table) == pytest.approx(0.22)


def test_ramp_minimum_without_the_ramp_fails(tmp_path):
    columns, _, _ = conversion_columns()
    late = columns["time"] > 3e-6
    short = {name: column[late] for name, column in columns.items()}
    table = figures.read_table(write_table(tmp_path / "conversion.txt", short), figures.CONVERSION_COLUMNS)
    with pytest.raises(figures.FigureError):
        figures.ramp_minimum(table)
    early = {name: column[columns["time"] < 8e-6] for name, column in columns.items()}
    table = figures.read_table(write_table(tmp_path / "conversion.txt", early), figures.CONVERSION_COLUMNS)
    with pytest.raises(figures.FigureError):
        figures.ramp_minimum(table)


def test_command_prints_the_ramp_minimum(tmp_path):
    columns, _, _ = conversion_columns()
    columns["out"] = np.where(columns["time"] < 2e-6, -0.31, columns["out"])
    write_table(tmp_path / "conversion.txt", columns)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "figures.py"), "conversion"],
                          capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin"})
    assert done.returncode == 0, done.stderr
    assert "out_ramp_min_v = -0.31\n" in done.stdout
    assert "code = 19\n" in done.stdout
