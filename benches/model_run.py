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


class Run:
    """One ngspice deck with the table it writes, its log and, for a channel run, its cycles."""

    def __init__(self, deck, table, log, cycles=None, yields=False):
        self.deck, self.table, self.log, self.cycles = Path(deck), Path(table), Path(log), cycles
        self.yields = yields
        self.cpu = 0.0


def channel_decks(setting, groups=model_charge.RUNS):
    """A deck for each group of table inputs, each in a folder of its own."""
    template = (BENCHES / "model_channel.sp").read_text()
    decks = []
    for index, cycles in enumerate(model_charge.runs(groups)):
        folder = Path(setting["dir"]) / f"channel_{index}"
        folder.mkdir(exist_ok=True)
        spice_init(folder)
        deck = folder / "model_channel.sp"
        deck.write_text(model_charge.deck(template, setting["header"], setting["netlist"], cycles))
        # the channel runs yield to longer runs on a loaded machine, such as the agreement's conversion
        decks.append(Run(deck, folder / "model_channel.txt", folder / "model_channel.log", cycles, yields=True))
    return decks


def parameters_from(setting, decks, inputs=model_charge.INPUTS):
    """Writes charge_table.csv and model_params.txt in the run folder from the finished channel runs."""
    folder, corner = Path(setting["dir"]), setting["corner"]
    rows = []
    for run in decks:
        rows += model_charge.measure(model_charge.read_channel(run.table), run.cycles)
    values = model_charge.parameters(rows, inputs)
    model_charge.write_charge_table(folder / "charge_table.csv", rows)
    parameters = folder / "model_params.txt"
    model_charge.write_parameters(parameters, values, f"measured on the channel at {corner}")
    return parameters, values, rows


def measure_parameters(setting):
    """Runs the channel decks side by side and returns the parameter file, values, rows and CPU time."""
    decks = channel_decks(setting)
    ngspice_all(decks)
    return (*parameters_from(setting, decks), sum(run.cpu for run in decks))


def spice_init(folder):
    """The kit's compiled device models, loaded as signoff loads them for its own decks."""
    models = sorted((Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise BenchError("no compiled device models under $PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {model}" for model in models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice_all(runs):
    """Runs the decks side by side, one ngspice process and one thread each, and fails unless every
    one ran clean and wrote its table. Each run's CPU time is kept in run.cpu."""
    started = []
    for run in runs:
        if run.table.exists():
            run.table.unlink()
        log = open(run.log, "w")
        command = (["nice", "-n", "10"] if run.yields else []) + ["ngspice", "-b", str(run.deck)]
        process = subprocess.Popen(command, cwd=run.deck.parent, stdout=log,
                                   stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
        started.append((run, process, log))

    # os.wait4 gives each child's own CPU time, which os.times only gives summed
    for run, process, log in started:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        run.cpu = usage.ru_utime + usage.ru_stime
    for run, process, _ in started:
        check(run, process.returncode)


def check(run, returncode):
    text = run.log.read_text(errors="replace")
    lines = [line for line in text.splitlines() if SPICE_FAILURES.search(line)]
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode}, see {run.log}")
    if lines:
        raise BenchError(f"ngspice reported '{lines[0].strip()}', see {run.log}")
    if not run.table.is_file():
        raise BenchError(f"ngspice wrote no {run.table.name}, see {run.log}")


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


def convert_all(binary, folder, sweeps, parameters=None, pieces=1):
    """Codes of several sweeps (name, cycles, start, step, points), each cut into pieces, all side by side.

    A sweep's points are shared among its pieces in order, so joining the pieces gives the sweep."""
    jobs = []
    for name, cycles, start, step, points in sweeps:
        shares = [points // pieces + (1 if index < points % pieces else 0) for index in range(pieces)]
        offset = 0
        for index, share in enumerate(shares):
            if share == 0:
                continue
            piece = name if pieces == 1 else f"{name}_{index}"
            out = Path(folder) / f"{piece}.txt"
            if out.exists():
                out.unlink()
            command = [str(binary), f"+cycles={cycles}", f"+start={start + step * offset:.12e}", f"+step={step:.12e}",
                       f"+points={share}", f"+out={out}"]
            if parameters is not None:
                command.append(f"+model_params={parameters}")
            log = open(Path(folder) / f"{piece}.log", "w")
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder)
            jobs.append((name, piece, out, share, process, log))
            offset += share

    for *_, process, log in jobs:
        process.wait()
        log.close()
    results = {}
    for name, piece, out, share, process, _ in jobs:
        if process.returncode != 0:
            raise BenchError(f"model testbench failed, see {Path(folder) / (piece + '.log')}")
        vin, codes = read_codes(out, share)
        before = results.get(name, (np.empty(0), np.empty(0, dtype=int)))
        results[name] = (np.concatenate([before[0], vin]), np.concatenate([before[1], codes]))
    return [results[name] for name, *_ in sweeps]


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
