"""Tests of the figure lines taken from the logic testbenches."""
import pytest

from measure import MeasurementError, logic
from measure.logic import figure_line

OUTPUT = """search with random detectors
total_failures = 9
failures = 3
unknown_outputs = 0
"""


def test_figure_line_reads_its_own_name():
    assert figure_line(OUTPUT, "failures") == 3
    assert figure_line(OUTPUT, "unknown_outputs") == 0


@pytest.mark.parametrize("text", ["", "search with random detectors\n", "failures_a = 2\n"])
def test_missing_figure_fails(text):
    with pytest.raises(MeasurementError):
        figure_line(text, "failures")


@pytest.mark.parametrize("value", ["x", "1.5", "-1", "", "3 4"])
def test_garbled_figure_fails(value):
    with pytest.raises(MeasurementError):
        figure_line(f"failures = {value}\n", "failures")


def test_repeated_figure_fails():
    with pytest.raises(MeasurementError):
        figure_line("failures = 0\nfailures = 0\n", "failures")


def test_failed_compile_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "IVERILOG", "false")
    assert logic.main(["reset_test", "--run-dir", str(tmp_path)]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out


def test_run_without_figure_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "IVERILOG", "true")
    monkeypatch.setattr(logic, "VVP", "echo")
    assert logic.main(["reset_test", "--run-dir", str(tmp_path)]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out


def test_unknown_testbench_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        logic.main(["nobench", "--run-dir", str(tmp_path)])
