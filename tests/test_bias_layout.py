"""The drawn bias: its device table against the schematic, and its resistors through the finger joining."""

import ast
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import join_fingers  # noqa: E402

MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}


def tables():
    """The literal tables of layout/bias.py, read without drawing."""
    found = {}
    for node in ast.parse((ROOT / "layout" / "bias.py").read_text()).body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            if node.targets[0].id in ("DEVICES", "RESISTORS", "CAPACITORS"):
                found[node.targets[0].id] = ast.literal_eval(node.value)
    return found


def micrometres(text):
    return round(join_fingers.number(text) * 1e6, 6)


def schematic():
    """Instances of the bias subcircuit: name -> (model, nets, parameters in um)."""
    devices, inside = {}, False
    for line in (ROOT / "spice" / "bias.spice").read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == "bias"
            continue
        if fields[0].lower() == ".ends":
            inside = False
        if not inside or not fields[0].lower().startswith("x"):
            continue
        nets = [field for field in fields[1:] if "=" not in field]
        parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        devices[fields[0]] = (nets[-1], nets[:-1], parameters)
    return devices


def test_every_schematic_device_is_drawn_with_its_size():
    drawn = tables()
    expected = schematic()
    assert set(expected) == set(drawn["DEVICES"]) | set(drawn["RESISTORS"]) | set(drawn["CAPACITORS"])
    for name, (model, nets, parameters) in expected.items():
        if model in MODELS:
            kind, drain, gate, source, bulk, width, length, fingers = drawn["DEVICES"][name]
            assert (MODELS[model], [drain, gate, source, bulk]) == (kind, nets), name
            assert (micrometres(parameters["w"]), micrometres(parameters["l"])) == (width, length), name
            assert int(parameters.get("ng", "1")) == fingers, name
        elif model == "rppd":
            first, second, width, length = drawn["RESISTORS"][name]
            assert nets[:2] == [first, second] and nets[2] == "vssa", name
            assert (micrometres(parameters["w"]), micrometres(parameters["l"])) == (width, length), name
        else:
            assert model == "cap_cmim", name
            plate, bottom, side = drawn["CAPACITORS"][name]
            assert nets == [plate, bottom], name
            assert micrometres(parameters["w"]) == micrometres(parameters["l"]) == pytest.approx(side), name


def test_no_estimated_wire_load_is_left():
    assert "cparasitic" not in (ROOT / "spice" / "bias.spice").read_text()


def test_resistors_and_floating_bodies_pass_unchanged():
    lines = [
        ".subckt bias vdda vssa ref tap",
        "X0 ref tap vssa rppd l=0.192m w=0.5u",
        "X1 ref tap vssa rppd l=0.192m w=0.5u",
        "X2 vssa vssa vssa rppd l=0.115m w=0.5u",
        "X3 vdda tap cap_cmim l=6u w=6u",
        "Cw0 net_n18_3_4 vssa 1.4e-14",
        "Rfloat0 net_n18_3_4 0 1e15",
        ".ends bias",
    ]
    assert join_fingers.join(lines) == lines
