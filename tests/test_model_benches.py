"""The charge extraction and linearity arithmetic of the model benches, and the model's own known answers."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_charge  # noqa: E402
import model_run  # noqa: E402
import model_transfer  # noqa: E402
from figures import FigureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# transfer arithmetic

def codes_from(edges, vin):
    """Code of each input for a converter whose code reaches k at edges[k - 1]."""
    return np.searchsorted(np.asarray(edges), vin, side="left")


def ideal_edges(cycles):
    return np.arange(cycles - 1) * model_transfer.lsb(cycles)


def sweep_inputs(cycles):
    start, step, points = model_transfer.sweep(cycles)
    return start + step * np.arange(points)


@pytest.mark.parametrize("cycles", [64, 1024])
def test_ideal_transfer_has_no_inl(cycles):
    vin = sweep_inputs(cycles)
    codes = model_transfer.ideal_code(vin, cycles)
    result = model_transfer.linearity(vin, codes, cycles)
    assert result["inl_lsb"] < 1e-9
    assert result["dnl_lsb"] < 1e-9
    assert result["missing_codes"] == 0
    assert result["transitions"][0] == pytest.approx(0, abs=0.03 * model_transfer.lsb(cycles))


def test_ideal_code_is_the_loop_count():
    assert model_transfer.ideal_code(0.3, 64) == 19
    assert model_transfer.ideal_code(1.0, 64) == 63
    assert model_transfer.ideal_code(0.0, 64) == 0


@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_one_transition_moved_by_half_an_lsb(shift):
    cycles = 64
    edges = ideal_edges(cycles)
    edges[20] += shift * model_transfer.lsb(cycles)
    vin = sweep_inputs(cycles)
    result = model_transfer.linearity(vin, codes_from(edges, vin), cycles)
    assert result["inl_lsb"] == pytest.approx(0.5, abs=0.03)
    assert result["inl"][20] == pytest.approx(shift, abs=0.03)
    assert result["dnl_lsb"] == pytest.approx(0.5, abs=0.03)
    assert result["missing_codes"] == 0


def test_gain_and_offset_leave_no_inl():
    cycles = 1024
    edges = 0.3 * model_transfer.lsb(cycles) + 1.002 * ideal_edges(cycles)
    vin = sweep_inputs(cycles)
    result = model_transfer.linearity(vin, codes_from(edges, vin), cycles)
    assert result["inl_lsb"] < 0.03
    assert result["dnl_lsb"] < 0.06


def test_wide_first_code_leaves_inl_alone(tmp_path):
    # a state left above the threshold by the release of reset holds code 1 below vin = 0
    cycles = 1024
    edges = ideal_edges(cycles)
    edges[0] -= 10 * model_transfer.lsb(cycles)
    vin = sweep_inputs(cycles)
    result = model_transfer.linearity(vin, codes_from(edges, vin), cycles)
    assert result["inl_lsb"] < 1e-9
    assert result["dnl_lsb"] < 1e-9
    assert result["dnl"][0] == pytest.approx(10, abs=0.06)
    start = -5 * model_transfer.lsb(cycles)
    inside = vin > start
    result = model_transfer.linearity(vin[inside], codes_from(edges, vin[inside]), cycles)
    assert np.isnan(result["transitions"][0])
    assert result["inl_lsb"] < 1e-9
    model_transfer.write_transfer(tmp_path / "transfer.csv", result)
    assert (tmp_path / "transfer.csv").read_text().splitlines()[1] == "1,,,"


def test_missing_code_is_counted():
    cycles = 64
    edges = ideal_edges(cycles)
    edges[30] = edges[31]
    vin = sweep_inputs(cycles)
    codes = codes_from(edges, vin)
    assert 31 not in codes
    result = model_transfer.linearity(vin, codes, cycles)
    assert result["missing_codes"] == 1
    assert result["dnl"][30] == pytest.approx(-1, abs=0.06)


@pytest.mark.parametrize("first, second", [(0.3, -0.7), (-0.7, 0.3)])
def test_worst_inl_in_either_order(first, second):
    cycles = 64
    edges = ideal_edges(cycles)
    edges[10] += first * model_transfer.lsb(cycles)
    edges[40] += second * model_transfer.lsb(cycles)
    vin = sweep_inputs(cycles)
    result = model_transfer.linearity(vin, codes_from(edges, vin), cycles)
    assert result["inl_lsb"] == pytest.approx(0.7, abs=0.03)


def test_sweep_order_does_not_matter():
    cycles = 64
    edges = ideal_edges(cycles)
    edges[12] += 0.4 * model_transfer.lsb(cycles)
    vin = sweep_inputs(cycles)
    codes = codes_from(edges, vin)
    order = np.random.default_rng(1).permutation(len(vin))
    forward = model_transfer.linearity(vin, codes, cycles)
    shuffled = model_transfer.linearity(vin[order], codes[order], cycles)
    assert shuffled["inl_lsb"] == forward["inl_lsb"]
    assert shuffled["inl_lsb"] == pytest.approx(0.4, abs=0.03)


def test_sweep_that_misses_the_ends_fails():
    cycles = 64
    vin = sweep_inputs(cycles)
    codes = np.minimum(model_transfer.ideal_code(vin, cycles), cycles - 2)
    with pytest.raises(model_transfer.TransferError):
        model_transfer.linearity(vin, codes, cycles)
    with pytest.raises(model_transfer.TransferError):
        model_transfer.linearity(vin, np.maximum(model_transfer.ideal_code(vin, cycles), 2), cycles)
    with pytest.raises(model_transfer.TransferError):
        model_transfer.linearity(vin, model_transfer.ideal_code(vin, cycles) + 1, cycles)


def test_code_files_missing_garbled_or_short_fail(tmp_path):
    with pytest.raises(model_run.BenchError):
        model_run.read_codes(tmp_path / "none.txt", 3)
    with pytest.raises(model_run.BenchError):
        model_run.read_codes(CASES / "model_codes_garbled.txt", 3)
    short = tmp_path / "short.txt"
    short.write_text("0.1 6\n0.2 13\n")
    with pytest.raises(model_run.BenchError):
        model_run.read_codes(short, 3)


# charge extraction

GAIN = 0.998
FEEDTHROUGH = 120e-6
LEAKAGE = 30e-6
RELEASE = 0.01
# charge for each Vr of the step that C1's bottom plate takes in the sample phase
HISTORY = -0.009


def error_of(vin, decision):
    return 400e-6 * vin * (1 - vin) if decision == 0 else -300e-6 * vin * vin + 50e-6 * vin


def cycle_charge(cycles, k):
    cycle = cycles[k]
    previous = cycles[k - 1].decision if k > 0 else 0
    return (GAIN * (cycle.vin - cycle.decision) + FEEDTHROUGH + LEAKAGE + error_of(cycle.vin, cycle.decision)
            + HISTORY * (cycle.vin - previous))


def channel_table(cycles, sign=1.0, reset_falls=True):
    """Clock, reset and output of a channel whose charges follow the constants above."""
    rising, falling, release = model_charge.timing(cycles)
    time = np.arange(0, rising[-1] + 50e-9, 1e-9)
    clock = np.zeros_like(time)
    for up, down in zip(rising, falling):
        clock[(time >= up) & (time < down)] = 1.2
    reset = np.where(time < falling[release - 1] + 50e-9, 1.2, 0.0) if reset_falls else np.full_like(time, 1.2)

    # the output takes each cycle's step in the middle of its integrate phase
    out = np.full_like(time, 0.95)
    for k, cycle in enumerate(cycles):
        charge = cycle_charge(cycles, k)
        if cycle.role == "release":
            charge += RELEASE
        if cycle.role == "stretched":
            charge += LEAKAGE * model_charge.STRETCH / model_charge.PERIOD
        if cycle.role in ("reference", "stretched"):
            charge += LEAKAGE * model_charge.SETTLE / model_charge.PERIOD
        middle = falling[release + k] + 0.25e-6
        out = np.where(time >= middle, out + sign * model_charge.UNIT_V * charge, out)
    return {"time": time, "clock": clock, "reset": reset, "out": out}


def write_channel(path, table):
    lines = ["time clock reset out"] + [f"{t:.10e} {c:.6e} {r:.6e} {o:.12e}" for t, c, r, o in
                                        zip(table["time"], table["clock"], table["reset"], table["out"])]
    path.write_text("\n".join(lines) + "\n")
    return path


def check_parameters(values, cycles):
    # the error of a period, the mean of its cycles' charges beyond the packets
    table = [k for k, cycle in enumerate(cycles) if cycle.role == "table"]
    assert values["gain"] == pytest.approx(GAIN, abs=5e-3)
    assert values["leakage"] == pytest.approx(LEAKAGE, abs=1e-8)
    assert values["feedthrough"] == pytest.approx(FEEDTHROUGH, abs=1e-8)
    assert values["release_charge"] == pytest.approx(RELEASE, abs=1e-8)
    for index, vin in enumerate(model_charge.INPUTS):
        period = [k for k in table if cycles[k].vin == vin]
        expected = np.mean([cycle_charge(cycles, k) - GAIN * (vin - cycles[k].decision) for k in period]) \
            - FEEDTHROUGH - LEAKAGE
        assert values["period_errors"][index] == pytest.approx(expected, abs=1e-8)
        for decision in (0, 1):
            chosen = [k for k in period if cycles[k].decision == decision]
            if chosen:
                mean = np.mean([cycle_charge(cycles, k) - values["gain"] * (vin - decision) for k in chosen])
                assert values["errors"][decision][index] == pytest.approx(mean - FEEDTHROUGH - LEAKAGE, abs=1e-8)


def test_charges_of_a_known_channel(tmp_path):
    cycles = model_charge.schedule()
    table = model_charge.read_channel(write_channel(tmp_path / "model_channel.txt", channel_table(cycles)))
    values = model_charge.parameters(model_charge.measure(table, cycles))
    check_parameters(values, cycles)
    # the sample steps of a period add up to zero, so its history leaves only the decisions' errors
    quarter = model_charge.INPUTS.index(0.25)
    assert values["period_errors"][quarter] == pytest.approx(0.75 * error_of(0.25, 0) + 0.25 * error_of(0.25, 1),
                                                             abs=1e-8)
    assert values["period_errors"][quarter] != pytest.approx(0.0, abs=1e-5)


def test_periods_in_another_order(tmp_path):
    cycles = model_charge.schedule()
    start = len(model_charge.opening(True, model_charge.LEVELS))
    body = cycles[start:-4]
    half = len(body) // 2
    while body[half].vin == body[half - 1].vin:
        half += 1
    cycles = cycles[:start] + body[half:] + body[:half] + cycles[-4:]
    table = model_charge.read_channel(write_channel(tmp_path / "model_channel.txt", channel_table(cycles)))
    check_parameters(model_charge.parameters(model_charge.measure(table, cycles)), cycles)


def test_charges_of_known_channel_runs(tmp_path):
    rows = []
    groups = [model_charge.LEVELS[0:3], model_charge.LEVELS[3:7], model_charge.LEVELS[7:9]]
    for index, cycles in enumerate(model_charge.runs(groups)):
        path = write_channel(tmp_path / f"channel_{index}.txt", channel_table(cycles))
        rows += model_charge.measure(model_charge.read_channel(path), cycles)
    values = model_charge.parameters(rows)
    check_parameters(values, model_charge.schedule())


def test_run_holds_the_whole_schedule():
    (cycles,) = model_charge.runs()
    assert [(cycle.vin, cycle.decision, cycle.role) for cycle in cycles] == \
        [(cycle.vin, cycle.decision, cycle.role) for cycle in model_charge.schedule()]


def test_zero_follows_the_release():
    for cycles in (model_charge.schedule(), model_charge.runs([model_charge.levels_for(0.3)])[0]):
        assert [(cycle.vin, cycle.decision) for cycle in cycles[:5]] == [(0.0, 0)] * 5
        assert [cycle.role for cycle in cycles[:5]] == ["release", "settle", "settle", "table", "table"]
        assert [cycle.vin for cycle in cycles[5:7]] == [0.5, 0.5]
        assert all(cycle.vin != 0 for cycle in cycles[5:])


def test_unsettled_zero_shows_in_its_spread(tmp_path):
    cycles = model_charge.schedule()
    rows = model_charge.measure(model_charge.read_channel(
        write_channel(tmp_path / "model_channel.txt", channel_table(cycles))), cycles)
    assert model_charge.parameters(rows)["zero_spread"] < 1e-9
    last = [row for row in rows if row["vin_v"] == 0 and row["role"] == "table"][-1]
    last["charge"] += 10e-6
    assert model_charge.parameters(rows)["zero_spread"] == pytest.approx(10e-6, rel=1e-3)


def test_runs_hold_every_input_once():
    runs = model_charge.runs([model_charge.LEVELS[0:3], model_charge.LEVELS[3:7], model_charge.LEVELS[7:9]])
    assert len(runs) == 3
    tables = [sorted({cycle.vin for cycle in cycles if cycle.role == "table"}) for cycles in runs]
    assert sorted(vin for inputs in tables for vin in inputs) == model_charge.INPUTS
    roles = [cycle.role for cycles in runs for cycle in cycles]
    assert roles.count("release") == 1 and runs[0][0].role == "release"
    assert roles.count("stretched") == 1 and runs[-1][-1].role == "stretched"
    for cycles in runs:
        state = np.cumsum([cycle.step() for cycle in cycles])
        assert np.abs(state).max() <= 1 + 1e-9
    # the runs share the start, so each is far shorter than the whole schedule
    lengths = [model_charge.timing(cycles)[0][-1] for cycles in runs]
    assert max(lengths) < 0.75 * model_charge.timing(model_charge.schedule())[0][-1]


@pytest.mark.parametrize("vin, expected", [(0.3, ["0", "1/4", "1/3"]), (0.05, ["0", "1/5"]), (0.0, ["0", "1/5"]),
                                           (0.5, ["0", "1/2"]), (1.0, ["0", "4/5", "1"]), (0.81, ["0", "4/5", "1"])])
def test_agreement_levels_follow_the_input(vin, expected):
    assert model_charge.levels_for(vin) == [model_charge.Fraction(level) for level in expected]


@pytest.mark.parametrize("vin", [-0.01, 1.01])
def test_agreement_levels_outside_the_range_fail(vin):
    with pytest.raises(ValueError):
        model_charge.levels_for(vin)


@pytest.mark.parametrize("vin", [0.3, 0.05, 1.0])
def test_subset_gives_the_whole_table_there(tmp_path, vin):
    whole = model_charge.schedule()
    values = model_charge.parameters(model_charge.measure(model_charge.read_channel(
        write_channel(tmp_path / "whole.txt", channel_table(whole))), whole))
    levels = model_charge.levels_for(vin)
    (cycles,) = model_charge.runs([levels])
    assert [cycle.role for cycle in cycles].count("release") == 1 and cycles[-1].role == "stretched"
    subset = model_charge.parameters(model_charge.measure(model_charge.read_channel(
        write_channel(tmp_path / "subset.txt", channel_table(cycles))), cycles), levels)
    assert subset["inputs"] == [float(level) for level in levels]
    for name in ("feedthrough", "leakage", "release_charge"):
        assert subset[name] == pytest.approx(values[name], abs=1e-8)
    assert subset["gain"] == pytest.approx(GAIN, abs=5e-3)
    for index, level in enumerate(subset["inputs"]):
        whole_index = model_charge.INPUTS.index(level)
        assert subset["period_errors"][index] == pytest.approx(values["period_errors"][whole_index], abs=1e-8)


def test_subset_without_zero_fails(tmp_path):
    (cycles,) = model_charge.runs([[model_charge.Fraction(1, 4), model_charge.Fraction(1, 3)]])
    rows = model_charge.measure(model_charge.read_channel(write_channel(tmp_path / "subset.txt",
                                                                        channel_table(cycles))), cycles)
    with pytest.raises(FigureError):
        model_charge.parameters(rows, [0.25, 1 / 3])


def test_subset_missing_an_input_fails(tmp_path):
    (cycles,) = model_charge.runs([model_charge.levels_for(0.05)])
    opening = [cycle for cycle in cycles if cycle.role in ("release", "lead")]
    cycles = opening + model_charge.periods([model_charge.Fraction(0)]) + model_charge.stretch()
    rows = model_charge.measure(model_charge.read_channel(write_channel(tmp_path / "subset.txt",
                                                                        channel_table(cycles))), cycles)
    with pytest.raises(FigureError):
        model_charge.parameters(rows, model_charge.levels_for(0.05))


def test_period_that_does_not_balance_fails(tmp_path):
    cycles = model_charge.schedule()
    rows = model_charge.measure(model_charge.read_channel(
        write_channel(tmp_path / "model_channel.txt", channel_table(cycles))), cycles)
    for row in rows:
        if row["role"] == "table" and row["vin_v"] == 0.25:
            row["decision"] = 0
    with pytest.raises(FigureError):
        model_charge.parameters(rows)


def test_periods_balance_and_stay_in_range():
    for level in model_charge.LEVELS:
        decisions = model_charge.pattern(level)
        assert sum(decisions) == level * len(decisions)
    cycles = model_charge.schedule()
    state = np.cumsum([cycle.step() for cycle in cycles])
    assert np.abs(state).max() <= 1 + 1e-9
    assert cycles[0].decision == 0
    assert sorted({c.vin for c in cycles if c.role == "table"}) == model_charge.INPUTS
    assert model_charge.pattern(model_charge.Fraction(1, 4)) == [0, 1, 0, 0]


def test_falling_output_fails(tmp_path):
    cycles = model_charge.schedule()
    table = model_charge.read_channel(write_channel(tmp_path / "model_channel.txt", channel_table(cycles, sign=-1)))
    with pytest.raises(FigureError):
        model_charge.parameters(model_charge.measure(table, cycles))


def test_reset_that_never_falls_fails(tmp_path):
    cycles = model_charge.schedule()
    path = write_channel(tmp_path / "model_channel.txt", channel_table(cycles, reset_falls=False))
    with pytest.raises(FigureError):
        model_charge.measure(model_charge.read_channel(path), cycles)


def test_channel_table_missing_garbled_or_short_fails(tmp_path):
    cycles = model_charge.schedule()
    with pytest.raises(FigureError):
        model_charge.read_channel(tmp_path / "none.txt")
    with pytest.raises(FigureError):
        model_charge.read_channel(CASES / "model_channel_garbled.txt")
    table = channel_table(cycles)
    keep = table["time"] < table["time"][-1] - 2e-6
    short = {name: values[keep] for name, values in table.items()}
    path = write_channel(tmp_path / "short.txt", short)
    with pytest.raises(FigureError):
        model_charge.measure(model_charge.read_channel(path), cycles)


def test_deck_places_the_schedule(tmp_path):
    template = (ROOT / "benches" / "model_channel.sp").read_text()
    text = model_charge.deck(template, "header.spice", "cells.spice", model_charge.schedule())
    assert "@" not in text
    assert text.splitlines()[1] == ".include header.spice"
    assert "shunt" not in text.lower() and "rshunt" not in text.lower()
    with pytest.raises(ValueError):
        model_charge.deck(template.replace("@TIE@", "0 0"), "h", "n", model_charge.schedule())


def test_deck_places_breakpoints_around_every_edge():
    template = (ROOT / "benches" / "model_channel.sp").read_text()
    cycles = model_charge.runs()[-1]
    text = model_charge.deck(template, "header.spice", "cells.spice", cycles)
    source = text[text.index("vedge_grid"):]
    corners = source[source.index("(") + 1:source.index(")")].replace("+", " ").split()
    times = np.array([float(value) for value in corners[0::2]])
    assert np.all(np.diff(times) > 0)
    rising, falling, _ = model_charge.timing(cycles)
    for edge in np.concatenate([rising, falling]):
        near = times[(times >= edge - 11e-9) & (times <= edge + 61e-9)]
        assert near[0] <= edge - 9.9e-9 and near[-1] >= edge + 58e-9
        assert np.diff(near).max() <= 2.001e-9
        fine = times[(times >= edge - 1e-12) & (times <= edge + 3.001e-9)]
        assert fine[0] <= edge + 1e-12 and fine[-1] >= edge + 2.999e-9
        assert np.diff(fine).max() <= 0.501e-9
    assert [line.split()[-1] for line in text.splitlines() if line.startswith("tran ")] == ["20n"]


# the model with the controller, in Icarus

@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    binary = folder / "transfer_tb.vvp"
    sources = [ROOT / "model" / "adc_model.sv", ROOT / "rtl" / "adc_ctrl.sv", ROOT / "model" / "transfer_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-Ptransfer_tb.LANES=4", "-o", str(binary), *map(str, sources)],
                   check=True)
    return binary


def model_codes(binary, folder, inputs, parameters=None, cycles=64):
    out = folder / "codes.txt"
    command = ["vvp", "-n", str(binary), f"+cycles={cycles}", f"+start={inputs[0]}",
               f"+step={(inputs[-1] - inputs[0]) / max(len(inputs) - 1, 1)}", f"+points={len(inputs)}", f"+out={out}"]
    if parameters:
        command.append(f"+model_params={parameters}")
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if done.returncode != 0:
        return None
    return [int(line.split()[1]) for line in out.read_text().splitlines()]


def test_ideal_model_gives_the_ideal_codes(icarus, tmp_path):
    assert model_codes(icarus, tmp_path, [0.0, 0.3, 0.6, 0.9]) == [0, 19, 38, 57]
    assert model_codes(icarus, tmp_path, [1.0]) == [63]


def test_model_takes_its_feedthrough(icarus, tmp_path):
    parameters = tmp_path / "params.txt"
    parameters.write_text("# 0.02 of a packet a cycle\nfeedthrough 0.02\n")
    assert model_codes(icarus, tmp_path, [0.3], parameters) == [21]
    parameters.write_text("feedthrough -0.02\n")
    assert model_codes(icarus, tmp_path, [0.3], parameters) == [18]


def test_model_takes_its_table(icarus, tmp_path):
    # an error of +0.02 with D = 0 and -0.02 with D = 1 only at 0.3 Vr moves that code alone
    parameters = tmp_path / "params.txt"
    lines = ["points 5"]
    for index, vin in enumerate([0.0, 0.2, 0.3, 0.4, 1.0]):
        bump = 0.02 if vin == 0.3 else 0.0
        lines += [f"input_{index} {vin}", f"error0_{index} {bump}", f"error1_{index} {bump}"]
    parameters.write_text("\n".join(lines) + "\n")
    assert model_codes(icarus, tmp_path, [0.3], parameters) == [21]
    assert model_codes(icarus, tmp_path, [0.6], parameters) == [38]


@pytest.mark.parametrize("text", ["gain 1 2\n", "gain one\n", "widget 3\n", "points 3\ninput_0 0\n",
                                  "points 2\ninput_0 1\nerror0_0 0\nerror1_0 0\ninput_1 0\nerror0_1 0\nerror1_1 0\n"])
def test_model_stops_on_a_bad_parameter_file(icarus, tmp_path, text):
    parameters = tmp_path / "params.txt"
    parameters.write_text(text)
    assert model_codes(icarus, tmp_path, [0.3], parameters) is None


def test_model_stops_without_its_parameter_file(icarus, tmp_path):
    assert model_codes(icarus, tmp_path, [0.3], tmp_path / "none.txt") is None


def test_written_parameters_read_back(icarus, tmp_path):
    cycles = model_charge.schedule()
    table = model_charge.read_channel(write_channel(tmp_path / "model_channel.txt", channel_table(cycles)))
    values = model_charge.parameters(model_charge.measure(table, cycles))
    parameters = tmp_path / "model_params.txt"
    model_charge.write_parameters(parameters, values, "test channel")
    assert model_codes(icarus, tmp_path, [0.3, 1.0], parameters) == [19, 63]


# side-by-side ngspice runs, on a stand-in ngspice that a test writes

STAND_IN = """#!/bin/sh
deck="$2"
case "$(head -n 1 "$deck")" in
  clean*) echo "time out" > "$(dirname "$deck")/table.txt" ;;
  stalls*) echo "doAnalyses: TRAN:  Timestep too small; time = 1e-06"; echo "time out" > table.txt ;;
  quiet*) ;;
  crashes*) exit 3 ;;
esac
"""


def stand_in_runs(tmp_path, monkeypatch, titles):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "ngspice").write_text(STAND_IN)
    (bin_folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{__import__('os').environ['PATH']}")
    runs = []
    for index, title in enumerate(titles):
        folder = tmp_path / f"run_{index}"
        folder.mkdir()
        (folder / "deck.sp").write_text(f"{title} deck\n")
        runs.append(model_run.Run(folder / "deck.sp", folder / "table.txt", folder / "deck.log"))
    return runs


def test_side_by_side_runs_that_finish(tmp_path, monkeypatch):
    runs = stand_in_runs(tmp_path, monkeypatch, ["clean", "clean", "clean"])
    runs[1].yields = True
    model_run.ngspice_all(runs)
    assert all(run.table.is_file() and run.cpu >= 0 for run in runs)


@pytest.mark.parametrize("failing", ["stalls", "quiet", "crashes"])
@pytest.mark.parametrize("position", [0, 2])
def test_one_failing_run_fails_all(tmp_path, monkeypatch, failing, position):
    titles = ["clean", "clean", "clean"]
    titles[position] = failing
    runs = stand_in_runs(tmp_path, monkeypatch, titles)
    runs[position].yields = position > 0
    with pytest.raises(model_run.BenchError):
        model_run.ngspice_all(runs)


# sweeps cut into pieces, on a stand-in testbench that gives the ideal code of each input

STAND_IN_TESTBENCH = """#!/usr/bin/env python3
import math, sys
args = dict(arg[1:].split("=", 1) for arg in sys.argv[1:])
cycles, start, step, points = int(args["cycles"]), float(args["start"]), float(args["step"]), int(args["points"])
if start > 1.5:
    sys.exit(2)
with open(args["out"], "w") as out:
    for index in range(points):
        vin = start + step * index
        out.write(f"{vin:.12e} {min(max(math.ceil((cycles - 1) * vin), 0), cycles - 1)}\\n")
"""


def stand_in_testbench(tmp_path):
    binary = tmp_path / "transfer_tb"
    binary.write_text(STAND_IN_TESTBENCH)
    binary.chmod(0o755)
    return binary


@pytest.mark.parametrize("pieces", [1, 3, 7])
def test_sweep_in_pieces_is_the_whole_sweep(tmp_path, pieces):
    binary = stand_in_testbench(tmp_path)
    sweeps = [("codes_64", 64, *model_transfer.sweep(64)), ("short", 64, -0.01, 0.001, 5)]
    (vin, codes), (short_vin, short_codes) = model_run.convert_all(binary, tmp_path, sweeps, pieces=pieces)
    start, step, points = model_transfer.sweep(64)
    assert len(vin) == points and np.allclose(vin, start + step * np.arange(points))
    assert np.array_equal(codes, model_transfer.ideal_code(vin, 64))
    assert len(short_vin) == 5 and short_codes[0] == 0


def test_failing_piece_fails_the_sweep(tmp_path):
    binary = stand_in_testbench(tmp_path)
    # the stand-in refuses a piece that starts above 1.5 V, which only the last of three does
    with pytest.raises(model_run.BenchError):
        model_run.convert_all(binary, tmp_path, [("steps", 64, 0.0, 1.0, 3)], pieces=3)
    model_run.convert_all(binary, tmp_path, [("steps", 64, 0.0, 1.0, 2)], pieces=3)
