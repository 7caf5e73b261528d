#!/usr/bin/env python3
"""Model bench: parameters from the real channel at this corner, then the model's INL."""

import time
from concurrent.futures import ThreadPoolExecutor

import model_run
import model_transfer
from figures import FigureError


def main():
    started = time.process_time()
    try:
        setting = model_run.environment()
        folder = setting["dir"]

        # the testbench builds while the channel runs, since it reads the parameters when it starts
        with ThreadPoolExecutor(1) as pool:
            build = pool.submit(model_run.build_testbench, folder)
            parameters, values, rows, spice_cpu = model_run.measure_parameters(setting)
            binary = build.result()

        sweeps = [(f"codes_{cycles}", cycles, *model_transfer.sweep(cycles)) for cycles in (1024, 4096, 64)]
        results = dict(zip((1024, 4096, 64), model_run.convert_all(binary, folder, sweeps, parameters, pieces=3)))
        figures = {}
        for cycles, name, key in ((1024, "transfer_1024", "inl_lsb"), (4096, "transfer_4096", "inl12_lsb")):
            vin, codes = results[cycles]
            result = model_transfer.linearity(vin, codes, cycles)
            model_transfer.write_transfer(folder / f"{name}.csv", result)
            figures[key] = result["inl_lsb"]
            if cycles == 1024:
                figures["dnl_lsb"] = result["dnl_lsb"]
                figures["missing_codes"] = result["missing_codes"]
            else:
                figures["dnl12_lsb"] = result["dnl_lsb"]
                figures["missing_codes12"] = result["missing_codes"]
        model_transfer.write_codes(folder / "transfer_64.csv", *results[64])
    except (model_run.BenchError, FigureError, model_transfer.TransferError, ValueError) as error:
        model_run.fail(error)

    figures |= {
        "gain": values["gain"],
        "feedthrough_ppm": abs(values["feedthrough"]) * 1e6,
        "leakage_ppm": abs(values["leakage"]) * 1e6,
        "table_error_ppm": max(abs(error) for error in values["period_errors"]) * 1e6,
        "zero_spread_ppm": values["zero_spread"] * 1e6,
    } | zero_charges(values) | {
        "spice_cpu_s": spice_cpu,
        "total_cpu_s": time.process_time() - started + model_run.cpu_seconds(),
    }
    model_run.report(figures)


def zero_charges(values):
    return {f"zero_charge_{cycle}_ppm": charge * 1e6 for cycle, charge in values["zero_charges"].items()}


if __name__ == "__main__":
    main()
