"""What the model and agreement benches share: the signoff environment, ngspice, and the model's testbench."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_charge

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"
SPICE_FAILURES = re.compile(r"timestep too small|aborted|interrupted|^\s*error|no such vector", re.IGNORECASE)


class BenchError(Exception):
    pass


def environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST"}
    values = {}
    for key, name in names.items():
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
        values[key] = Path(os.environ[name])
    for key in ("header", "netlist"):
        if not values[key].is_file():
            raise BenchError(f"{values[key]}: no such file")
    values["dir"].mkdir(parents=True, exist_ok=True)
    values["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    return values


def measure_parameters(setting):
    """Runs the channel deck and writes charge_table.csv and model_params.txt in the run folder."""
    folder, header, netlist, corner = setting["dir"], setting["header"], setting["netlist"], setting["corner"]
    template = (BENCHES / "model_channel.sp").read_text()
    cycles = model_charge.schedule()
    deck = Path(folder) / "model_channel.sp"
    deck.write_text(model_charge.deck(template, header, netlist, cycles))
    spice_init(folder)
    cpu = ngspice(deck, Path(folder) / "model_channel.txt", Path(folder) / "model_channel.log")

    rows = model_charge.measure(model_charge.read_channel(Path(folder) / "model_channel.txt"), cycles)
    values = model_charge.parameters(rows)
    model_charge.write_charge_table(Path(folder) / "charge_table.csv", rows)
    parameters = Path(folder) / "model_params.txt"
    model_charge.write_parameters(parameters, values, f"measured on the channel at {corner}")
    return parameters, values, rows, cpu


def spice_init(folder):
    """The kit's compiled device models, loaded as signoff loads them for its own decks."""
    models = sorted((Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise BenchError("no compiled device models under $PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {model}" for model in models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(deck_path, table_path, log_path):
    """Runs one deck in batch mode, one thread, and fails unless it ran clean and wrote its table."""
    if Path(table_path).exists():
        Path(table_path).unlink()
    started = cpu_seconds()
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=Path(deck_path).parent, stdout=log,
                              stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
    cpu = cpu_seconds() - started
    text = Path(log_path).read_text(errors="replace")
    lines = [line for line in text.splitlines() if SPICE_FAILURES.search(line)]
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}, see {log_path}")
    if lines:
        raise BenchError(f"ngspice reported '{lines[0].strip()}', see {log_path}")
    if not Path(table_path).is_file():
        raise BenchError(f"ngspice wrote no {Path(table_path).name}, see {log_path}")
    return cpu


def cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def build_testbench(folder):
    """The model and the controller in the transfer testbench, built by Verilator."""
    objects = Path(folder) / "verilator"
    sources = [MODEL / "adc_model.sv", ROOT / "rtl" / "adc_ctrl.sv", MODEL / "transfer_tb.sv"]
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--Mdir", str(objects),
               "-o", "transfer_tb", "--top-module", "transfer_tb", *map(str, sources)]
    with open(Path(folder) / "verilator.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    binary = objects / "transfer_tb"
    if done.returncode != 0 or not binary.is_file():
        raise BenchError(f"verilator failed, see {Path(folder) / 'verilator.log'}")
    return binary


def convert(binary, folder, name, cycles, start, step, points, parameters=None):
    """Codes of a sweep of inputs from the model's testbench, as (vin, code) arrays."""
    out = Path(folder) / f"{name}.txt"
    if out.exists():
        out.unlink()
    command = [str(binary), f"+cycles={cycles}", f"+start={start:.12e}", f"+step={step:.12e}",
               f"+points={points}", f"+out={out}"]
    if parameters is not None:
        command.append(f"+model_params={parameters}")
    with open(Path(folder) / f"{name}.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    if done.returncode != 0:
        raise BenchError(f"model testbench failed, see {Path(folder) / (name + '.log')}")
    return read_codes(out, points)


def read_codes(path, points):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable ({error})") from None
    if data.shape != (points, 2):
        raise BenchError(f"{path}: {data.shape[0]} codes where {points} were asked for")
    return data[:, 0], data[:, 1].astype(int)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def fail(error):
    sys.exit(f"{Path(sys.argv[0]).stem}: {error}")
