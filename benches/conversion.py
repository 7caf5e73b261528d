#!/usr/bin/env python3
"""Conversion bench: 64 cycles on transistors, and the model's code at the same input and corner."""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import figures
import model_charge
import model_run

CYCLES = 64
VREF = 1.0
CONTROLLER = model_run.ROOT / "build" / "rtl" / "adc_ctrl.vvp"


def input_voltage():
    text = os.environ.get("SIGNOFF_VIN_V", "0.3")
    try:
        value = float(text)
    except ValueError:
        raise model_run.BenchError(f"vin_v = {text} is no number") from None
    if not 0 <= value <= VREF:
        raise model_run.BenchError(f"vin_v = {value} lies outside 0 to {VREF} V")
    return value


def model_code(folder, parameters, vin):
    """One conversion of the model with the controller, in Icarus."""
    binary = Path(folder) / "transfer_tb.vvp"
    sources = [model_run.MODEL / "adc_model.sv", model_run.ROOT / "rtl" / "adc_ctrl.sv",
               model_run.MODEL / "transfer_tb.sv"]
    with open(Path(folder) / "icarus.log", "w") as log:
        done = subprocess.run(["iverilog", "-g2012", "-Ptransfer_tb.LANES=1", "-o", str(binary), *map(str, sources)],
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise model_run.BenchError(f"iverilog failed, see {Path(folder) / 'icarus.log'}")
    out = Path(folder) / "model_code.txt"
    if out.exists():
        out.unlink()
    command = ["vvp", "-n", str(binary), f"+cycles={CYCLES}", f"+start={vin:.12e}", "+step=0", "+points=1",
               f"+out={out}", f"+model_params={parameters}"]
    with open(Path(folder) / "model_code.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    if done.returncode != 0:
        raise model_run.BenchError(f"model conversion failed, see {Path(folder) / 'model_code.log'}")
    _, codes = model_run.read_codes(out, 1)
    return int(codes[0])


def conversion_deck(header, netlist, vin):
    """The plain conversion deck on this corner's header and cells, at the given input."""
    text = (model_run.BENCHES / "conversion.sp").read_text()
    title, body = text.split("\n", 1)
    body, count = re.subn(r"vin_v=\{0\.3\*vref_v\}", f"vin_v={vin:.9g}", body)
    if count != 1:
        raise model_run.BenchError("the conversion deck sets vin_v in an unexpected way")
    # ngspice lowercases the model line, path included, so the controller is named without one
    body, count = re.subn(r'sim_args=\["\$ROOT/build/rtl/adc_ctrl\.vvp"\]', f'sim_args=["{CONTROLLER.name}"]', body)
    if count != 1:
        raise model_run.BenchError("the conversion deck loads its controller in an unexpected way")
    body = body.replace("$ROOT", str(model_run.ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def main():
    started = time.process_time()
    try:
        setting = model_run.environment()
        folder = setting["dir"]
        vin = input_voltage()

        # the table inputs that the model's conversion reads, measured beside the transistor conversion
        levels = model_charge.levels_for(vin)
        channels = model_run.channel_decks(setting, [levels])
        if not CONTROLLER.exists():
            raise model_run.BenchError(f"no controller at {CONTROLLER}, run make rtl")
        shutil.copyfile(CONTROLLER, folder / CONTROLLER.name)
        deck = folder / "conversion.sp"
        deck.write_text(conversion_deck(setting["header"], setting["netlist"], vin))
        model_run.spice_init(folder)
        conversion = model_run.Run(deck, folder / "conversion.txt", folder / "conversion.log")
        model_run.ngspice_all(channels + [conversion])

        table = figures.read_table(folder / "conversion.txt", figures.CONVERSION_COLUMNS)
        results = figures.conversion_from_power_up(table)
        parameters, _, _ = model_run.parameters_from(setting, channels, levels)
        model = model_code(folder, parameters, vin)
    except (model_run.BenchError, figures.FigureError, ValueError) as error:
        model_run.fail(error)

    transistor = results["code"]
    (folder / "agreement.csv").write_text(f"vin_v,model_code,transistor_code\n{vin:.6g},{model},{transistor}\n")
    model_run.report(results | {
        "code_diff": abs(model - transistor),
        "model_code": model,
        "transistor_code": transistor,
        "parameter_cpu_s": sum(run.cpu for run in channels),
        "conversion_cpu_s": conversion.cpu,
        "total_cpu_s": time.process_time() - started + model_run.cpu_seconds(),
    })


if __name__ == "__main__":
    main()
