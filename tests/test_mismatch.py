# ---------------------------------------------------------------------------
# test_mismatch.py   CPU line of the mismatch bench
# ---------------------------------------------------------------------------
from benches import mismatch

LOG = """slave_error_ps = 4.52
Total analysis time (seconds) = 31.12
"""


def test_cpu_from_the_analysis_time(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG)
    assert mismatch.main(["--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == "cpu_s = 31.12"


def test_missing_or_garbled_log_fails(tmp_path):
    assert mismatch.main(["--folder", str(tmp_path)]) == 1
    (tmp_path / "run.log").write_text("slave_error_ps = 4.52\nTotal analysis time (seconds) = n/a\n")
    assert mismatch.main(["--folder", str(tmp_path)]) == 1


def test_two_analysis_times_fail(tmp_path):
    (tmp_path / "run.log").write_text(LOG + LOG)
    assert mismatch.main(["--folder", str(tmp_path)]) == 1
