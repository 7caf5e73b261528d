import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
SCRIPT = ROOT / "doc" / "datasheet_plots.py"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_plots as plots  # noqa: E402


def make_run(tmp_path, values="values.csv"):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, run / "spec" / "values.csv")
    return run


def table_rows(text):
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in text.splitlines()[2:]}


# worst of several values

@pytest.mark.parametrize("values", [[100.0, 400.0, 7.0], [7.0, 400.0, 100.0]])
def test_worst_of_a_max_row_is_the_largest(values):
    assert plots.worst(values, {"name": "residual", "max": 488.0}) == 400.0


@pytest.mark.parametrize("values", [[6.0, 9.0, 7.0], [9.0, 7.0, 6.0]])
def test_worst_of_a_min_row_is_the_smallest(values):
    assert plots.worst(values, {"name": "gap", "min": 5.0}) == 6.0


@pytest.mark.parametrize("values", [[19.0, 20.2, 18.5], [18.5, 20.2, 19.0]])
def test_worst_of_a_window_is_nearest_either_limit(values):
    assert plots.worst(values, {"name": "code", "min": 18.0, "max": 20.0}) == 20.2


def test_worst_needs_a_limit():
    with pytest.raises(plots.DatasheetError):
        plots.worst([1.0], {"name": "bare"})


# characteristics table

def test_table_takes_worst_sample_at_each_corner(tmp_path):
    rows = table_rows(plots.characteristics(CASES / "config.toml", make_run(tmp_path)))
    assert rows["residual a cycle"] == ["", "488.3", "ppm", "300", "250", "400", "schematic"]
    assert rows["code at 0.3 Vr"][3:6] == ["19", "20", "18"]
    assert rows["smallest gap"][:2] == ["5", ""]
    assert rows["smallest gap"][3:6] == ["7", "9", "6"]


def test_table_marks_missing_rows_and_corners_outside_a_row(tmp_path):
    rows = table_rows(plots.characteristics(CASES / "config.toml", make_run(tmp_path)))
    assert rows["supply current"][3:6] == ["87.5", "", ""]
    assert rows["INL on the model"][3:] == ["not measured"] * 4


def test_table_fails_on_a_garbled_value(tmp_path):
    with pytest.raises(plots.DatasheetError, match="unreadable value"):
        plots.characteristics(CASES / "config.toml", make_run(tmp_path, "garbled_values.csv"))


def test_table_fails_without_values(tmp_path):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    with pytest.raises(plots.DatasheetError, match="no such file"):
        plots.characteristics(CASES / "config.toml", tmp_path / "run")


def test_table_fails_without_config(tmp_path):
    with pytest.raises(plots.DatasheetError, match="no such file"):
        plots.characteristics(tmp_path / "absent.toml", make_run(tmp_path))


def test_table_command_prints_markdown(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(make_run(tmp_path)), "--table",
                             str(CASES / "config.toml")], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.startswith("| Parameter | Min | Max | Unit | tt | ss_cold | ff_hot | Netlist |")


# model tables

def test_blank_cell_reads_as_missing():
    table = plots.read_csv(CASES / "transfer_1024.csv", plots.TRANSFER_1024_COLUMNS, blank=("dnl_lsb",))
    assert np.isnan(table["dnl_lsb"][-1])
    assert list(table["inl_lsb"]) == [0.05, -0.25, 0.40, -0.60]


def test_row_figures_take_the_largest_magnitude_at_each_corner(tmp_path):
    run = make_run(tmp_path)
    assert plots.row_figures(run, "residual") == {"tt": 300.0, "ss_cold": 250.0, "ff_hot": 400.0}
    assert plots.row_figures(run, "absent") == {}


def test_empty_cell_fails_outside_the_blank_columns():
    with pytest.raises(plots.DatasheetError, match="unreadable value in column dnl_lsb"):
        plots.read_csv(CASES / "transfer_1024.csv", plots.TRANSFER_1024_COLUMNS)


def test_short_row_fails():
    with pytest.raises(plots.DatasheetError, match="a row does not have 4 fields"):
        plots.read_csv(CASES / "garbled_transfer_1024.csv", plots.TRANSFER_1024_COLUMNS)


def test_text_in_a_needed_column_fails(tmp_path):
    path = tmp_path / "transfer_64.csv"
    path.write_text("vin_v,code,corner\n0.3,19,tt\n0.5,x,tt\n")
    with pytest.raises(plots.DatasheetError, match="unreadable value in column code"):
        plots.read_csv(path, plots.TRANSFER_64_COLUMNS)


def test_text_in_an_extra_column_is_left_out(tmp_path):
    path = tmp_path / "transfer_64.csv"
    path.write_text("vin_v,code,corner\n0.3,19,tt\n0.5,32,tt\n")
    table = plots.read_csv(path, plots.TRANSFER_64_COLUMNS)
    assert sorted(table) == ["code", "vin_v"]
    assert list(table["code"]) == [19.0, 32.0]


def test_missing_column_fails():
    with pytest.raises(plots.DatasheetError, match="no column transistor_code"):
        plots.read_csv(CASES / "transfer_1024.csv", ["code", "transistor_code"])


# conversion table

def conversion_table(code=19, before=6):
    time = np.arange(0, 120e-6, 1e-9)
    done = 108e-6
    table = {
        "time": time,
        "clock": ((time % 1e-6) >= 0.5e-6) * 1.2,
        "out": np.full_like(time, 0.9),
        "reset_v": (time < 44e-6).astype(float),
        "valid_v": ((time >= done) & (time < done + 1e-6)).astype(float),
    }
    word = np.where(time >= done, code, before)
    for bit in range(12):
        table[f"b{bit}"] = ((word >> bit) & 1).astype(float)
    return table


def test_code_is_msb_first_after_valid():
    code, done = plots.conversion_code(conversion_table(code=0b100000000011, before=0b110000000001))
    assert code == 0b100000000011
    assert done == pytest.approx(108e-6)


def test_code_without_valid_fails():
    table = conversion_table()
    table["valid_v"] = np.zeros_like(table["time"])
    with pytest.raises(plots.DatasheetError, match="valid never rose"):
        plots.conversion_code(table)


def test_phase_ends_precede_their_edges():
    ends = plots.phase_ends(conversion_table())
    # clock rises at k + 0.5 us, which ends P2, and falls at k us, which ends P1
    assert ends["P2"][0] == pytest.approx(0.5e-6 - 5e-9)
    assert ends["P1"][0] == pytest.approx(1e-6 - 5e-9)


def test_wrdata_without_a_column_fails(tmp_path):
    path = tmp_path / "conversion.txt"
    path.write_text(" time clock out\n 0 0 0\n 1e-9 0 0\n")
    with pytest.raises(plots.DatasheetError, match="no column"):
        plots.read_wrdata(path, plots.CONVERSION_COLUMNS)


def test_netlist_source_names_extracted_cells(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench conversion\n* integrator_core, extracted by Magic\n")
    assert "integrator_core extracted" in plots.netlist_source(tmp_path)
    (tmp_path / "cells.spice").write_text("* The cells of bench conversion\n* bias\n")
    assert plots.netlist_source(tmp_path) == "transistor schematic"


# no plot without its inputs

def test_missing_model_files_fail_and_draw_nothing(tmp_path):
    run = make_run(tmp_path)
    out = tmp_path / "png"
    out.mkdir()
    result = subprocess.run([sys.executable, str(SCRIPT), str(run), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "transfer_1024.csv: no such file" in result.stderr
    assert "not drawn: inl, transfer, conversion, phase_output" in result.stderr
    assert list(out.iterdir()) == []


def test_missing_run_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such run folder" in result.stderr


def test_inl_plot_is_drawn_from_the_model_table(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "model" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "transfer_1024.csv", run / "spec" / "model" / "tt" / "transfer_1024.csv")
    result = subprocess.run([sys.executable, str(SCRIPT), str(run), "--out", str(tmp_path), "--only", "inl",
                             "--corners", "tt"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "datasheet_inl.png").stat().st_size > 10000


def test_table_names_the_extracted_block_and_the_model(tmp_path):
    run = make_run(tmp_path)
    folder = run / "spec" / "bench" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench bench\n* integrator_core, extracted by Magic\n")
    found = [{"netlist": "schematic"}]
    assert plots.netlist_of(run, {"figure": "bench.code"}, found) == "integrator_core extracted"
    assert plots.netlist_of(run, {"figure": "other.code"}, found) == "schematic"
    assert plots.netlist_of(run, {"figure": "model.inl_lsb"}, found) == "model"
    assert plots.netlist_of(run, {"figure": "other.code_diff"}, found) == "schematic"
    assert plots.netlist_of(run, {"figure": "conversion.code_diff"}, found) == "model against transistors, schematic"


def model_run(tmp_path, charge="charge_table.csv"):
    run = make_run(tmp_path)
    model = run / "spec" / "model" / "tt"
    agreement = run / "spec" / "conversion" / "tt"
    model.mkdir(parents=True)
    agreement.mkdir(parents=True)
    shutil.copy(CASES / "transfer_64.csv", model / "transfer_64.csv")
    shutil.copy(CASES / charge, model / "charge_table.csv")
    shutil.copy(CASES / "agreement.csv", agreement / "agreement.csv")
    return run


@pytest.mark.parametrize("name", ["transfer", "phase_output"])
def test_model_plots_are_drawn(tmp_path, name):
    run = model_run(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), str(run), "--out", str(tmp_path), "--only", name,
                             "--corners", "tt"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / f"datasheet_{name}.png").stat().st_size > 10000


def test_charge_table_without_output_fails(tmp_path):
    run = model_run(tmp_path, "charge_table_no_output.csv")
    result = subprocess.run([sys.executable, str(SCRIPT), str(run), "--out", str(tmp_path), "--only",
                             "phase_output", "--corners", "tt"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no output column" in result.stderr
    assert not (tmp_path / "datasheet_phase_output.png").exists()


def test_transfer_needs_the_conversion_code_at_every_corner(tmp_path):
    run = model_run(tmp_path)
    with pytest.raises(plots.DatasheetError, match="no conversion code at ss_cold"):
        plots.conversion_codes(run, ["tt", "ss_cold"])


def test_inl_plot_takes_a_first_transition_below_the_sweep(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "model" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "transfer_1024_below_sweep.csv", run / "spec" / "model" / "tt" / "transfer_1024.csv")
    result = subprocess.run([sys.executable, str(SCRIPT), str(run), "--out", str(tmp_path), "--only", "inl",
                             "--corners", "tt"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "datasheet_inl.png").is_file()
