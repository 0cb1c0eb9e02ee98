import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import full_run_report  # noqa: E402

CASES = Path(__file__).parent / "cases" / "full_run"


def test_report_names_cost_and_every_failure(capsys):
    assert full_run_report.main([str(CASES / "run.out"), str(CASES / "results.csv"), "--corner", "tt"]) == 0
    text = capsys.readouterr().out
    assert "| DLLx1 | setup and hold (latch) | 30 | 30,000 | 1.5 |" in text
    assert "| all | | 40 | 50,000 | 2.0 |" in text
    assert "failed: the bracket did not close" in text
    assert "- failed run: tt DLLx1 setup" in text
    assert "- left out of the library: DLLx1_ASAP7_75t_R/tt" in text
    assert "Measured values written to the results: 1 at tt" in text


def test_garbled_log_line_fails(tmp_path):
    log = tmp_path / "run.out"
    log.write_text((CASES / "run.out").read_text() + "simulated DLLx1 pulse: many runs\n")
    with pytest.raises(full_run_report.ReportError, match="not understood"):
        full_run_report.read_log(log)


def test_log_without_its_runs_line_fails(tmp_path):
    log = tmp_path / "run.out"
    log.write_text("".join(line for line in (CASES / "run.out").read_text().splitlines(True)
                           if not line.startswith("runs:")))
    assert full_run_report.main([str(log), str(CASES / "results.csv"), "--corner", "tt"]) == 1


def test_corner_without_results_fails():
    assert full_run_report.main([str(CASES / "run.out"), str(CASES / "results.csv"), "--corner", "ss"]) == 1
