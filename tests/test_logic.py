import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
RTL = ROOT / "rtl" / "adc_ctrl.sv"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def test_figures_read():
    assert logic.figures((CASES / "reset.log").read_text(), ["samples", "unknown_outputs"]) == {
        "samples": 513, "unknown_outputs": 0}
    assert logic.figures((CASES / "bench.log").read_text(), ["checks", "failures"]) == {
        "checks": 274, "failures": 3}


@pytest.mark.parametrize("case", ["garbled.log", "twice.log", "missing.log"])
def test_bad_log_fails(case):
    with pytest.raises(logic.BenchError):
        logic.figures((CASES / case).read_text(), ["checks", "failures"])


@pytest.mark.parametrize("value", ["-1", "1.5", "3 4", ""])
def test_count_not_integer_fails(value):
    with pytest.raises(logic.BenchError):
        logic.figures(f"checks = 10\nfailures = {value}\n", ["checks", "failures"])


def reset_test(tmp_path, monkeypatch, capsys, rtl):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--only", "reset", "--rtl", str(rtl)]) == 0
    return logic.figures(capsys.readouterr().out, ["samples", "unknown_outputs"])


def test_reset_clean(tmp_path, monkeypatch, capsys):
    values = reset_test(tmp_path, monkeypatch, capsys, RTL)
    assert values["unknown_outputs"] == 0
    assert values["samples"] > 100


# a controller that leaves code, or valid alone, out of its reset
@pytest.mark.parametrize("line, unknown", [("code  <= '0;", 12), ("valid <= 1'b0;", 1)])
def test_reset_catches_unreset_output(tmp_path, monkeypatch, capsys, line, unknown):
    text = RTL.read_text()
    first = text.index(line)
    broken = tmp_path / "adc_ctrl.sv"
    broken.write_text(text[:first] + text[first + len(line):])
    assert reset_test(tmp_path, monkeypatch, capsys, broken)["unknown_outputs"] == unknown


def test_missing_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--only", "reset", "--rtl", str(tmp_path / "nothing.sv")]) == 1


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--only", "bench", "--model", str(tmp_path / "nothing.sv")]) == 1
