"""The comparator's device table against its schematic."""

import ast
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def table():
    tree = ast.parse((ROOT / "layout" / "comparator.py").read_text())
    values = {}
    for node in tree.body:
        if isinstance(node, ast.Assign) and isinstance(node.targets[0], ast.Name):
            if node.targets[0].id in ("DEVICES", "HOLD_SIDE"):
                values[node.targets[0].id] = ast.literal_eval(node.value)
    return values["DEVICES"], values["HOLD_SIDE"]


def schematic():
    devices, capacitors = {}, {}
    for line in (ROOT / "spice" / "comparator.spice").read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].startswith("x"):
            continue
        parameters = dict(field.split("=") for field in fields if "=" in field)
        size = {key: float(re.sub("u$", "", value)) for key, value in parameters.items() if key in ("w", "l")}
        if fields[-len(parameters) - 1] == "cap_cmim":
            capacitors[fields[0][1:]] = (fields[1], fields[2], size["w"], size["l"])
        else:
            drain, gate, source, bulk, model = fields[1:6]
            devices[fields[0][1:]] = (model[-4], drain, gate, source, bulk, size["w"], size["l"],
                                      int(parameters["ng"]))
    return devices, capacitors


def test_table_equals_schematic():
    devices, side = table()
    drawn, capacitors = schematic()
    assert drawn == devices
    assert capacitors == {"hold": ("hold", "vssa", side, side)}


def test_no_estimated_wire_loads():
    assert "cparasitic" not in (ROOT / "spice" / "comparator.spice").read_text()
