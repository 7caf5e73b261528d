#!/usr/bin/env python3
"""Join the parallel MOS fingers of Magic's extracted netlist into one instance each."""

import sys
from collections import defaultdict
from pathlib import Path

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
GEOMETRY = ("ad", "as", "pd", "ps")
# the kit's diffusion extension, as its MOS subcircuits take it when as is left at 0
Z1 = 0.34e-6
WMIN = 0.15e-6
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class JoinError(Exception):
    pass


def number(text):
    lower = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[:-len(suffix)]) * SUFFIXES[suffix]
    return float(lower)


def parse_device(fields):
    """Nets, model and parameters of one X line of a MOS finger."""
    if len(fields) < 6:
        raise JoinError(f"short instance line: {' '.join(fields)}")
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise JoinError(f"{name}: unexpected field {field}")
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l", *GEOMETRY):
        if key not in parameters:
            raise JoinError(f"{name}: no {key}")
        number(parameters[key])
    if parameters.get("ng", "1") != "1" or parameters.get("m", "1") != "1":
        raise JoinError(f"{name}: a finger with ng or m other than 1")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
            "parameters": parameters}


def geometry(device, swap):
    """Drain and source areas and perimeters of a finger, seen from the group's first and second net.

    A finger that Magic gives as = 0 is simulated with the kit's own single-finger values, so those
    values go into the sum.
    """
    values = {key: number(device["parameters"][key]) for key in GEOMETRY}
    if values["as"] <= 1e-50:
        width = max(number(device["parameters"]["w"]), WMIN)
        values = {"ad": width * Z1, "as": width * Z1, "pd": 2 * (width + Z1), "ps": 2 * (width + Z1)}
    if swap:
        values = {"ad": values["as"], "as": values["ad"], "pd": values["ps"], "ps": values["pd"]}
    return values


def join(lines):
    """The netlist with each group of parallel fingers as one instance, every other line kept."""
    groups = defaultdict(list)
    body = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and len(fields) > 5 and fields[5] in MODELS:
            device = parse_device(fields)
            first, second = sorted((device["drain"], device["source"]))
            others = tuple(sorted((key, value) for key, value in device["parameters"].items()
                                  if key not in ("w", "ng", "m", *GEOMETRY)))
            key = (device["model"], device["gate"], device["bulk"], first, second, others)
            if key not in groups:
                body.append(key)
            groups[key].append(device)
        elif line.startswith("+"):
            raise JoinError("continuation lines are not expected in Magic's netlist")
        else:
            body.append(line)

    out = []
    for item in body:
        if isinstance(item, str):
            out.append(item)
            continue
        fingers = groups[item]
        if len(fingers) == 1:
            device = fingers[0]
            out.append(" ".join([device["name"], device["drain"], device["gate"], device["source"], device["bulk"],
                                 device["model"]] + [f"{key}={value}" for key, value in device["parameters"].items()]))
            continue
        model, gate, bulk, first, second, others = item
        totals = dict.fromkeys(GEOMETRY, 0.0)
        width = 0.0
        for device in fingers:
            for key, value in geometry(device, device["drain"] != first).items():
                totals[key] += value
            width += number(device["parameters"]["w"])
        fields = [fingers[0]["name"], first, gate, second, bulk, model,
                  f"w={width:.6g}", f"ng={len(fingers)}"]
        fields += [f"{key}={totals[key]:.6g}" for key in GEOMETRY]
        fields += [f"{key}={value}" for key, value in others]
        out.append(" ".join(fields))
    return out


def mos_count(lines):
    return sum(1 for line in lines if len(line.split()) > 5 and line.split()[5] in MODELS)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: join_fingers.py EXTRACTED OUTPUT")
    source = Path(argv[1])
    if not source.is_file():
        sys.exit(f"join_fingers: {source}: no such file")
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"join_fingers: {source}: no subcircuit")
    try:
        joined = join(lines)
    except (JoinError, ValueError) as error:
        sys.exit(f"join_fingers: {source}: {error}")
    if lines and lines[0].startswith("*"):
        joined[0] = lines[0] + ", parallel fingers joined by layout/join_fingers.py"
    Path(argv[2]).write_text("\n".join(joined) + "\n")
    print(f"{source.name}: {mos_count(lines)} MOS instances joined into {mos_count(joined)}")


if __name__ == "__main__":
    main(sys.argv)
