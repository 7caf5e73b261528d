#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(value)
    for name in names:
        if name not in found:
            raise BenchError(f"{name} not printed")
    return found


def simulate(name, sources, work):
    image = work / f"{name}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
        capture_output=True, text=True)
    (work / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{name} does not compile:\n{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)],
                         capture_output=True, text=True, cwd=work, timeout=600)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name} exited with {run.returncode}:\n{run.stderr}")
    if "$finish called" not in run.stdout + run.stderr:
        raise BenchError(f"{name} ended without $finish")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=ROOT / "rtl" / "adc_ctrl.sv", type=Path)
    parser.add_argument("--model", default=ROOT / "model" / "adc_model.sv", type=Path)
    parser.add_argument("--only", choices=("reset", "bench"))
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    values = {}
    try:
        if args.only != "bench":
            text = simulate("reset_tb", [ROOT / "benches" / "reset_tb.sv", args.rtl], work)
            values.update(figures(text, ["samples", "unknown_outputs"]))
            if values["samples"] == 0:
                raise BenchError("the reset test sampled nothing")
        if args.only != "reset":
            text = simulate("logic_tb", [ROOT / "benches" / "logic_tb.sv", args.rtl, args.model], work)
            values.update(figures(text, ["checks", "failures"]))
            if values["checks"] == 0:
                raise BenchError("the logic bench made no check")
            for line in text.splitlines():
                if line.startswith("FAIL"):
                    print(line, file=sys.stderr)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
