"""Joining Magic's parallel fingers: sums that keep every finger's geometry, and inputs that must fail."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import join_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def instances(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[5] in join_fingers.MODELS:
            found[fields[0]] = (fields[1:6], dict(field.split("=", 1) for field in fields[6:]))
    return found


def value(parameters, key):
    return join_fingers.number(parameters[key])


def test_parallel_fingers_become_one_instance():
    joined = instances(join_fingers.join(CASE.read_text().splitlines()))
    assert sorted(joined) == ["X1", "X3", "X4", "X6"]
    nets, parameters = joined["X1"]
    assert nets == ["a", "g", "vssa", "vssa", "sg13_hv_nmos"]
    assert value(parameters, "w") == pytest.approx(12e-6)
    assert parameters["ng"] == "2" and parameters["l"] == "2u"
    # X2 has its drain on vssa, so its source side adds to the drain side of the joined device
    assert value(parameters, "ad") == pytest.approx(2e-12 + 4e-12)
    assert value(parameters, "as") == pytest.approx(1e-12 + 3e-12)
    assert value(parameters, "pd") == pytest.approx(10e-6 + 14e-6)
    assert value(parameters, "ps") == pytest.approx(5e-6 + 12e-6)


def test_other_length_or_net_stays_apart():
    joined = instances(join_fingers.join(CASE.read_text().splitlines()))
    assert value(joined["X3"][1], "w") == pytest.approx(4e-6) and "ng" not in joined["X3"][1]
    assert joined["X6"][0][0] == "c"


def test_finger_without_areas_takes_the_kit_values():
    nets, parameters = instances(join_fingers.join(CASE.read_text().splitlines()))["X4"]
    assert nets[0] == "b" and nets[2] == "vdda"
    kit = 2e-6 * join_fingers.Z1
    assert value(parameters, "ad") == pytest.approx(kit + 1e-12)
    assert value(parameters, "as") == pytest.approx(kit + 1e-12)
    assert value(parameters, "pd") == pytest.approx(2 * (2e-6 + join_fingers.Z1) + 6e-6)


def test_capacitors_and_lines_are_kept():
    lines = join_fingers.join(CASE.read_text().splitlines())
    for line in ("X0 a c cap_cmim l=10u w=10u", "Cw0 a b 1.5e-15", "Cw1 a vssa 2e-15", ".ends"):
        assert line in lines


@pytest.mark.parametrize("broken", [
    "X7 a g vssa vssa sg13_hv_nmos w=1u l=1u",
    "X7 a g vssa vssa sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u ng=2",
    "X7 a g vssa vssa sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=wide l=1u",
    "X7 a g vssa vssa sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u 3",
    "+ w=1u",
])
def test_garbled_finger_fails(tmp_path, broken):
    text = CASE.read_text().replace(".ends", broken + "\n.ends")
    source = tmp_path / "core.spice"
    source.write_text(text)
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "join_fingers.py"), str(source),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "out.spice").exists()


def test_missing_or_empty_input_fails(tmp_path):
    script = str(ROOT / "layout" / "join_fingers.py")
    (tmp_path / "empty.spice").write_text("* nothing here\n")
    for source in (tmp_path / "none.spice", tmp_path / "empty.spice"):
        done = subprocess.run([sys.executable, script, str(source), str(tmp_path / "out.spice")],
                              capture_output=True, text=True)
        assert done.returncode != 0 and not (tmp_path / "out.spice").exists()


def test_script_writes_the_joined_netlist(tmp_path):
    out = tmp_path / "joined.spice"
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "join_fingers.py"), str(CASE), str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and "6 MOS instances joined into 4" in done.stdout
    assert out.read_text().splitlines()[0].endswith("parallel fingers joined by layout/join_fingers.py")
