from pathlib import Path

import pytest

from measure import seqsim
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"


def test_counts_from_a_failed_run():
    values = seqsim.read_log((CASES / "seqsim_failed.log").read_text())
    assert values == {"failures": 3, "unknown_outputs": 2}


def test_log_without_summary_is_no_zero():
    with pytest.raises(MeasureError, match="summary"):
        seqsim.read_log((CASES / "seqsim_cut.log").read_text())


def test_figures_must_come_before_the_summary():
    with pytest.raises(MeasureError, match="unknown_outputs"):
        seqsim.read_log("failures = 0\nsummary: 306 checks\nunknown_outputs = 0\n")


def test_garbled_and_repeated_figures_fail():
    with pytest.raises(MeasureError, match="not a count"):
        seqsim.read_log("failures = x\nunknown_outputs = 0\nsummary: 306 checks\n")
    with pytest.raises(MeasureError, match="not a count"):
        seqsim.read_log("failures = -1\nunknown_outputs = 0\nsummary: 306 checks\n")
    with pytest.raises(MeasureError, match="twice"):
        seqsim.read_log("failures = 0\nfailures = 0\nunknown_outputs = 0\nsummary: 306 checks\n")


def test_a_bench_with_no_checks_fails():
    with pytest.raises(MeasureError, match="no check"):
        seqsim.read_log("failures = 0\nunknown_outputs = 0\nsummary: 0 checks\n")


def run_bench(tmp_path, monkeypatch, sources):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(seqsim, "SOURCES", [str(path) for path in sources])
    seqsim.main()


def test_compile_error_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="iverilog"):
        run_bench(tmp_path, monkeypatch, [tmp_path / "missing.sv"])


def test_simulation_stopped_by_fatal_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="vvp exited"):
        run_bench(tmp_path, monkeypatch, [CASES / "seqsim_fatal.sv"])


def test_simulation_without_summary_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError, match="summary"):
        run_bench(tmp_path, monkeypatch, [CASES / "seqsim_silent.sv"])
    assert "failures" not in capsys.readouterr().out
