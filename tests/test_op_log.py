import op_log
from helpers import call

SOLVED = "Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1\n"


def test_clean_log_passes(tmp_path):
    (tmp_path / "run.log").write_text(SOLVED)
    outcome = call(op_log, tmp_path)
    assert outcome.code == 0 and outcome.stdout == ""


def test_fallback_fails(tmp_path):
    (tmp_path / "run.log").write_text(SOLVED + "Transient op started\nTransient op finished successfully\n")
    outcome = call(op_log, tmp_path)
    assert outcome.code == 1 and "fell back" in outcome.stderr


def test_missing_or_empty_log_fails(tmp_path):
    assert call(op_log, tmp_path).code == 1
    (tmp_path / "run.log").write_text("")
    assert call(op_log, tmp_path).code == 1
