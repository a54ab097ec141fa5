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
    "hold", "hold_drift", "hold_gate", "selftest_lock", "selftest_top",
    "warm_lock", "warm_rest_plus_one", "warm_other_frequency", "warm_period_long", "warm_outside_window",
    "warm_without_n_wr", "warm_stale_n_wr", "missed_stop", "reference_cadence",
    "carry_128", "borrow_128", "carry_165", "borrow_165", "lsb_counts_1", "lsb_counts_2", "limit_cycle",
    "slave_climb", "slave_bounded", "reference_dither",
    "uneven_carry_126", "uneven_borrow_126", "uneven_carry_162", "uneven_borrow_162",
}


@pytest.fixture(scope="module")
def bench_text():
    return logic.run()


def test_whole_bench_runs(bench_text):
    figures = logic.parse(bench_text)
    assert figures["cases"] >= 8
    assert figures["reset_unknowns"] == 0


def test_main_prints_its_cpu_line(capsys):
    assert logic.main() == 0
    lines = capsys.readouterr().out.splitlines()
    cpu = [line for line in lines if line.startswith("cpu_s = ")]
    assert len(cpu) == 1
    assert float(cpu[0].split("=")[1]) > 0.0


def test_every_mode_has_its_case(bench_text):
    names = {line.split()[1] for line in bench_text.splitlines() if line.startswith("CASE ")}
    assert REQUIRED_CASES <= names


# ---------------------------------------------------------------- co-simulation presets

PRESET_DEFINES = ["-DPERIOD_REG=8'd250", "-DTRIM_REG=4'd9", "-DNREF_REG=10'd130", "-DSTEP_REG=8'd21",
                  "-DSPAN_REG=4'd11", "-DCODE_M_REG=7'h2f", "-DCODE_S_REG=7'h2c", "-DCTRL_REG=8'h09"]


def run_preset_bench(tmp_path, name, defines, sources):
    iverilog, vvp = logic.shutil.which("iverilog"), logic.shutil.which("vvp")
    assert iverilog and vvp, "iverilog or vvp not found on PATH"
    image = tmp_path / f"{name}.vvp"
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    compiled = logic.subprocess.run([iverilog, "-g2012", "-s", "tb_preset", "-o", str(image), *defines,
                                     str(ROOT / "tests/logic/preset/tb_preset.sv"), *sources, *rtl],
                                    capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    simulated = logic.subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    lines = simulated.stdout.splitlines()
    edges = [line for line in lines if line.startswith("EDGES")]
    assert len(edges) == 1, simulated.stdout[-2000:]
    return [line for line in lines if line.startswith("TRACE")], edges[0]


def test_cosim_presets_match_register_writes(tmp_path):
    preset, preset_edges = run_preset_bench(tmp_path, "preset", ["-DPRESET_PATH", *PRESET_DEFINES],
                                            [str(ROOT / "benches/cosim/loop_logic.sv")])
    written, written_edges = run_preset_bench(tmp_path, "written", [], [])
    assert len(preset) == len(written) == 160
    assert preset == written
    assert any(" lock 1 " in line for line in preset)
    # warm start, code writes and the first arm on the first and second clk_q edges after the release
    assert preset_edges == "EDGES warm 1 first_write 1 first_arm 2"
    assert written_edges == "EDGES warm 11 first_write 11 first_arm 12"


# ---------------------------------------------------------------- the model's logic against the RTL

def model_trace(dither):
    """The trace of tb_preset, made by the model's logic around the same stand-in converter."""
    from model import logic as model_logic

    unit = model_logic.Logic()
    unit.load(model_logic.Presets(period=250, trim=9, n_ref=130, step=21, span=11, offset=0,
                                  master=(2, 15), slave=(2, 12)))
    done, count, waited, references, lines = False, 0, -1, 0, []
    for edge in range(160):
        unit.clock(done, count, False, warm_start=edge == 0)
        (coarse_a, fine_a), (coarse_b, fine_b) = unit.master
        if not unit.tdc_arm:
            done, waited = False, -1
        elif waited < 0:
            waited = 0
        elif waited < 2:
            waited += 1
            if waited == 2:
                position = 11 * (coarse_a + coarse_b) + fine_a + fine_b
                if unit.tdc_sel == model_logic.SEL_REF:
                    if unit.tdc_win:
                        references += 1
                        count = 45 + (references % 2 if dither else 0)
                    else:
                        count = 130
                elif unit.tdc_sel == model_logic.SEL_MASTER:
                    count = 45 + position - 70
                elif unit.tdc_sel == model_logic.SEL_LEAD:
                    count = 65
                else:
                    count = 260
                done = True
        lines.append(f"TRACE {edge} arm {int(unit.tdc_arm)} sel {unit.tdc_sel} win {int(unit.tdc_win)} "
                     f"trim {unit.trim} wr {int(unit.code_wr_m)}{int(unit.code_wr_s)} "
                     f"master {coarse_a}/{fine_a} {coarse_b}/{fine_b} slave {unit.slave[0]}/{unit.slave[1]} "
                     f"lock {int(unit.lock)} lol {int(unit.lol)} pass {int(unit.passed)}")
    return lines


@pytest.mark.parametrize("dither", [False, True])
def test_model_logic_follows_the_rtl_edge_by_edge(tmp_path, dither):
    # The stand-in converter of tb_preset: both master segments three LSBs long from 2/15 at
    # SPAN 11, the slave at 2/12, and with dither N_wr reading 46 and 45 in turn, which moves the
    # master once from e = +2 inside its quiet count.
    defines = ["-DREFERENCE_DITHER"] if dither else []
    written, _ = run_preset_bench(tmp_path, "trace", defines, [])
    modelled = model_trace(dither)
    assert any(" lock 1 " in line for line in written)
    mismatched = [(rtl, model) for rtl, model in zip(written, modelled) if rtl != model]
    assert not mismatched, mismatched[:3]


def test_cosim_wrapper_without_presets_builds(tmp_path):
    iverilog = logic.shutil.which("iverilog")
    assert iverilog, "iverilog not found on PATH"
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    compiled = logic.subprocess.run([iverilog, "-g2012", "-Wall", "-o", str(tmp_path / "cold.vvp"),
                                     str(ROOT / "benches/cosim/loop_logic.sv"), *rtl],
                                    capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
