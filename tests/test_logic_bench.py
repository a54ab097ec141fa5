# ---------------------------------------------------------------------------
# test_logic_bench.py   parsing and failure paths of the logic bench
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def read(name):
    return (CASES / name).read_text()


def test_passing_output():
    assert logic.parse(read("logic_bench_pass.txt")) == {"cases": 4, "failures": 0, "reset_unknowns": 0}


def test_failures_and_unknowns_are_counted():
    assert logic.parse(read("logic_bench_fail.txt")) == {"cases": 5, "failures": 3, "reset_unknowns": 3}


@pytest.mark.parametrize("name", [
    "logic_bench_garbled.txt",
    "logic_bench_truncated.txt",
    "logic_bench_no_reset.txt",
    "logic_bench_mismatch.txt",
])
def test_bad_output_raises(name):
    with pytest.raises(logic.BenchError):
        logic.parse(read(name))


def test_empty_output_raises():
    with pytest.raises(logic.BenchError):
        logic.parse("")


def test_duplicate_case_raises():
    text = read("logic_bench_pass.txt").replace("CASE lock_533", "CASE lock_400")
    with pytest.raises(logic.BenchError):
        logic.parse(text)


def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main() != 0
    assert "not found" in capsys.readouterr().err


def test_crashing_simulation_fails(monkeypatch, tmp_path):
    fake = tmp_path / "vvp"
    fake.write_text("#!/bin/sh\necho 'CASE reset PASS'\nexit 3\n")
    fake.chmod(0o755)
    real = logic.shutil.which("iverilog")
    if real:
        (tmp_path / "iverilog").symlink_to(real)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError):
        logic.run()


# A case for every mode, every LOL rule and each finding that names one
REQUIRED_CASES = {
    "reset", "lock_400", "lock_533", "cal_fail", "cal_offset", "cal_offset_slow_ring",
    "period_write", "registers", "done_lost", "overflow", "frequency_step", "drift", "line_step", "saturation",
    "hold", "hold_drift", "selftest_lock", "selftest_top",
    "warm_lock", "warm_rest_plus_one", "warm_other_frequency", "warm_period_long", "warm_outside_window",
    "warm_without_n_wr", "warm_stale_n_wr", "missed_stop", "reference_cadence",
}


@pytest.fixture(scope="module")
def bench_text():
    return logic.run()


def test_whole_bench_runs(bench_text):
    figures = logic.parse(bench_text)
    assert figures["cases"] >= 8
    assert figures["reset_unknowns"] == 0


def test_every_mode_has_its_case(bench_text):
    names = {line.split()[1] for line in bench_text.splitlines() if line.startswith("CASE ")}
    assert REQUIRED_CASES <= names
