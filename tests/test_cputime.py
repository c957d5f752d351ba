from helpers import figures, run_measure
from test_failures import check_failure

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 17023
Total analysis time (seconds) = 1.25
Total analysis time (seconds) = 9.86846
Note: Simulation executed from .control section
"""


def test_last_analysis_time(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    result = run_measure("cputime", tmp_path)
    assert result.returncode == 0
    assert figures(result.stdout) == {"cpu_s": 9.86846}


def test_reset_starts_a_new_count(tmp_path):
    (tmp_path / "run.log").write_text(LOG + "Total analysis time (seconds) = 0.5\nTotal analysis time (seconds) = 2\n")
    result = run_measure("cputime", tmp_path)
    assert figures(result.stdout) == {"cpu_s": 9.86846 + 2}


def test_missing_log_fails(tmp_path):
    check_failure(run_measure("cputime", tmp_path), "not found")


def test_log_without_time_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG.replace("analysis", "elapsed"))
    check_failure(run_measure("cputime", tmp_path), "total analysis time")
