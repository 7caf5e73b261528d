import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402


def write(path, shapes, name="core"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for layer, corner, size in shapes:
        cell.add(gdstk.rectangle(corner, (corner[0] + size[0], corner[1] + size[1]),
                                 layer=layer[0], datatype=layer[1]))
    library.write_gds(str(path))
    return path


def check(tmp_path, shapes, capsys):
    gds = write(tmp_path / "case.gds", shapes)
    assert rules.main([str(gds)]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# latch-up ties

def tie_case(distance):
    """A 2 um N+ area whose far end lies the given distance from a tie."""
    n_plus = (rules.ACTIV, (0, 0), (2, 1))
    tie = [(rules.ACTIV, (distance, 0), (1, 1)), (rules.PSD, (distance - 0.1, -0.1), (1.2, 1.2))]
    return [n_plus, *tie]


def test_tie_within_reach(tmp_path, capsys):
    figures = check(tmp_path, tie_case(19.9), capsys)
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_farthest_um"] == pytest.approx(19.9, abs=0.01)


def test_tie_out_of_reach(tmp_path, capsys):
    figures = check(tmp_path, tie_case(20.1), capsys)
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_farthest_um"] == pytest.approx(20.1, abs=0.01)


def test_worst_of_two_areas_in_either_order(tmp_path, capsys):
    tie = tie_case(19.9)[1:]
    near = (rules.ACTIV, (5, 0), (2, 1))
    far = (rules.ACTIV, (-0.2, 3), (2, 1))
    for shapes in ([near, far, *tie], [far, near, *tie]):
        figures = check(tmp_path, shapes, capsys)
        assert figures["lu_b_violations"] == 1
        assert figures["lu_b_farthest_um"] > 20.1


def test_far_end_of_the_area_counts(tmp_path, capsys):
    # the near end is 18.2 um from the tie, the far end 20.2 um
    figures = check(tmp_path, tie_case(20.2), capsys)
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_farthest_um"] == pytest.approx(20.2, abs=0.01)


def test_n_plus_in_nwell_is_exempt(tmp_path, capsys):
    shapes = tie_case(20.1) + [(rules.NWELL, (-1, -1), (4, 3))]
    assert check(tmp_path, shapes, capsys)["lu_b_violations"] == 0


def test_p_plus_in_nwell_is_no_tie(tmp_path, capsys):
    shapes = tie_case(5) + [(rules.NWELL, (4, -1), (3, 3))]
    assert check(tmp_path, shapes, capsys)["lu_b_violations"] == 1


# wide metal spacing

def pair(layer, width, space, run, length=None):
    """A wide line and a narrow neighbour beside it over the given run."""
    length = length or run + 4
    wide = (layer, (0, 0), (length, width))
    neighbour = (layer, (2, width + space), (run, 0.2 if width < 5 else 2.0))
    return [wide, neighbour]


@pytest.mark.parametrize("space, run, expected", [
    (0.21, 1.1, 1), (0.22, 1.1, 0), (0.21, 0.9, 0), (0.22, 0.9, 0)])
def test_metal1_wide_line(tmp_path, capsys, space, run, expected):
    figures = check(tmp_path, pair(rules.METAL1, 0.31, space, run), capsys)
    assert figures["metal_space_violations"] == expected
    if expected:
        assert figures["metal_space_worst_um"] == pytest.approx(space)


def test_metal1_narrow_line_needs_only_the_plain_space(tmp_path, capsys):
    figures = check(tmp_path, pair(rules.METAL1, 0.3, 0.21, 1.1), capsys)
    assert figures["metal_space_violations"] == 0


@pytest.mark.parametrize("layer", [rules.METAL2, rules.METAL3, rules.METAL4, rules.METAL5])
@pytest.mark.parametrize("space, expected", [(0.23, 1), (0.24, 0)])
def test_upper_metals(tmp_path, capsys, layer, space, expected):
    figures = check(tmp_path, pair(layer, 0.4, space, 1.1), capsys)
    assert figures["metal_space_violations"] == expected


@pytest.mark.parametrize("space, expected", [(0.59, 1), (0.6, 0)])
def test_ten_micron_case(tmp_path, capsys, space, expected):
    figures = check(tmp_path, pair(rules.METAL1, 10.1, space, 10.1), capsys)
    assert figures["metal_space_violations"] == expected
    if expected:
        assert figures["metal_space_worst_um"] == pytest.approx(space)


def test_ten_micron_case_needs_the_run(tmp_path, capsys):
    figures = check(tmp_path, pair(rules.METAL2, 10.1, 0.59, 9.9), capsys)
    assert figures["metal_space_violations"] == 0


@pytest.mark.parametrize("space, run, expected", [
    (4.99, 51, 1), (5.0, 51, 0), (4.99, 49, 0), (5.0, 49, 0)])
def test_topmetal2(tmp_path, capsys, space, run, expected):
    figures = check(tmp_path, pair(rules.TOPMETAL2, 5.1, space, run), capsys)
    assert figures["metal_space_violations"] == expected


def test_metal_between_hides_the_far_pair(tmp_path, capsys):
    shapes = pair(rules.METAL1, 0.31, 0.5, 1.1) + [(rules.METAL1, (2, 0.31 + 0.25), (1.1, 0.2))]
    assert check(tmp_path, shapes, capsys)["metal_space_violations"] == 0


def test_worst_of_two_in_either_order(tmp_path, capsys):
    near = (rules.METAL1, (2, -0.21 - 0.2), (1.1, 0.2))
    far = (rules.METAL1, (2, 0.31 + 0.215), (1.1, 0.2))
    wide = (rules.METAL1, (0, 0), (6, 0.31))
    for shapes in ([wide, near, far], [wide, far, near]):
        figures = check(tmp_path, shapes, capsys)
        assert figures["metal_space_violations"] == 2
        assert figures["metal_space_worst_um"] == pytest.approx(0.21)


def test_cell_under_the_top_is_flattened(tmp_path, capsys):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    child = library.new_cell("line")
    child.add(gdstk.rectangle((0, 0), (5, 0.31), layer=8))
    top = library.new_cell("core")
    top.add(gdstk.Reference(child))
    top.add(gdstk.rectangle((2, 0.52), (3.1, 0.72), layer=8))
    library.write_gds(str(tmp_path / "nested.gds"))
    assert rules.main([str(tmp_path / "nested.gds")]) == 0
    assert "metal_space_violations = 1" in capsys.readouterr().out


# bad input

def test_missing_gds_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) != 0


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    assert rules.main([str(garbled)]) != 0


def test_missing_top_cell_fails(tmp_path):
    gds = write(tmp_path / "case.gds", tie_case(5))
    assert rules.main([str(gds), "--top", "integrator_core"]) != 0


def test_script_exits_non_zero_from_the_shell(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(tmp_path / "none.gds")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such GDS file" in done.stderr


def test_several_cells_are_prefixed_by_their_name(tmp_path, capsys):
    near = write(tmp_path / "near.gds", tie_case(19.9), name="near")
    far = write(tmp_path / "far.gds", tie_case(20.1), name="far")
    assert rules.main([str(near), str(far)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["near_lu_b_violations"] == "0"
    assert figures["far_lu_b_violations"] == "1"
    assert "lu_b_violations" not in figures


def test_a_missing_cell_among_several_fails(tmp_path, capsys):
    near = write(tmp_path / "near.gds", tie_case(19.9), name="near")
    assert rules.main([str(near), str(tmp_path / "absent.gds")]) == 2
    assert capsys.readouterr().out == ""
