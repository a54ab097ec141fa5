# ---------------------------------------------------------------------------
# test_loop.py   loop bench presets, pauses and the check of one run against the other
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import loop, loopcheck, sim


def test_warm_presets_pack_the_codes():
    presets = loop.warm_presets(1876.0, 9, 112, 21, 11, -3, (1, 5), (2, 13))
    assert presets["PERIOD_REG"] == "8'd188"
    assert presets["CODE_M_REG"] == "7'h15" and presets["CODE_S_REG"] == "7'h2d"
    assert presets["NREF_REG"] == "10'd112" and presets["TRIM_REG"] == "4'd9"
    assert presets["STEP_REG"] == "8'd21" and presets["SPAN_REG"] == "4'd11" and presets["OFFSET_REG"] == "8'hfd"
    assert loop.warm_presets(2500.0, 9, 145, 22, 10, 12, (2, 12), (2, 12))["OFFSET_REG"] == "8'h0c"
    with pytest.raises(loop.LoopError):
        loop.warm_presets(2500.0, 9, 145, 22, 10, 200, (2, 12), (2, 12))
    assert presets["CTRL_REG"] == "8'h09"


def test_control_pauses_at_lock_and_at_the_code_write():
    lines = loop.control_run(1.2, 10.0, 700.0)
    assert lines[0] == "stop when v(lock) > 0.600"
    # arm falls, rises and falls twice more: the N_ref check, then the slot's two conversions
    pauses = [line.strip() for line in lines if line.strip().startswith("stop when v(arm)")]
    assert pauses == ["stop when v(arm) < 0.600", "stop when v(arm) > 0.600", "stop when v(arm) < 0.600",
                      "stop when v(arm) > 0.600", "stop when v(arm) < 0.600"]
    assert lines.index("  let run_end = last + 10.0n") > max(i for i, line in enumerate(lines) if "v(arm)" in line)
    # no resume once the run has reached its stop time
    assert lines.count("if last < 6.999900e-07") == lines.count("  resume") == 6
    for index, line in enumerate(lines):
        if line == "  resume":
            opened = max(i for i in range(index) if lines[i].startswith("if last"))
            assert "end" not in lines[opened:index]
    lines = loop.control_write(1.14, 2.0)
    assert lines[0] == "stop when v(arm) > 0.570" and "stop when v(wr_m) > 0.570" in lines
    assert lines.index("stop when v(arm) > 0.570") < lines.index("stop when v(wr_m) > 0.570")
    assert lines.index("stop when v(wr_m) > 0.570") < lines.index("let run_end = time[length(time) - 1] + 2.0n")


RUN_PLAN = {"lock_a": (2, 13), "lock": (2, 13), "fine_counts": 2.5}


def pair_errors(first, second):
    """A model whose master moves 1.25 counts an LSB of one segment at 10 LSBs a coarse step, from
    e 0 at 2/13 on both segments, except that 3/8 reads as 2/14."""
    def place(code):
        return loopcheck.code_index((2, 14) if code == (3, 8) else code, 10)
    return round(1.25 * (place(first) + place(second) - 2 * loopcheck.code_index((2, 13), 10)))


def runs(settle_codes=((2, 13), (2, 13)), predicted=150, count=149, n_ref=145):
    settle = {"ok": True, "master_a": settle_codes[0], "master": settle_codes[1], "slave": settle_codes[1],
              "n_ref": n_ref, "trim": 9, "start": (2, 15), "first": {"count": 152}}
    transistor = {"reasons": [], "lock": (2, 13), "n_ref": 145, "trim": 9, "start": (2, 15), "count": count,
                  "predicted_count": predicted}
    return settle, transistor


def test_judge_passes_runs_that_agree():
    assert loop.judge(*runs()) == []


def test_lock_point_within_one_fine_code_of_the_prediction():
    # one fine code of both segments is 2.5 counts, and one count of quantisation more is allowed
    for codes in (((2, 12), (2, 12)), ((2, 14), (2, 14)), ((2, 14), (2, 13)), ((2, 13), (2, 12))):
        assert loop.lock_point_error(runs(settle_codes=codes)[0], RUN_PLAN, pair_errors)[1]
    # 3/8 reads as 2/14, one code up by the model though five LSBs up by position
    assert loop.lock_point_error(runs(settle_codes=((3, 8), (2, 13)))[0], RUN_PLAN, pair_errors) == (1, True)
    for codes in (((2, 11), (2, 11)), ((2, 15), (2, 15)), ((3, 10), (3, 10)), ((2, 15), (2, 14))):
        assert not loop.lock_point_error(runs(settle_codes=codes)[0], RUN_PLAN, pair_errors)[1]
    assert loop.lock_point_error(runs(settle_codes=((2, 11), (2, 11)))[0], RUN_PLAN, pair_errors)[0] == -5


def test_judge_holds_the_count_within_one_of_the_fitted_converter():
    assert loop.judge(*runs(predicted=150, count=151)) == []
    for predicted, count in ((150, 152), (152, 150)):
        assert any("more than one count" in reason for reason in loop.judge(*runs(predicted=predicted,
                                                                                   count=count)))


def test_go_interval_of_each_conversion():
    go_slow = [100.0, 500.0]
    go_fast = [90.0, 430.0, 910.0]
    assert loop.go_interval(go_slow, go_fast, 0) == 330.0
    assert loop.go_interval(go_slow, go_fast, 1) == 410.0
    with pytest.raises(loop.LoopError):
        loop.go_interval(go_slow, go_fast, 2)
    # a go_fast rise that belongs to the next conversion is not taken
    with pytest.raises(loop.LoopError):
        loop.go_interval([100.0, 300.0], [350.0], 0)


def test_judge_finds_different_presets():
    assert any("presets differ" in reason for reason in loop.judge(*runs(n_ref=146)))


def prediction_at(master, span=10, zone=2):
    return {"master": master, "master_a": master, "n_ref": 144, "step": 21, "span": span, "zone": zone,
            "offset": 12, "fine_counts": 3.0}


def linear_errors(lock, span, counts_per_lsb, table=None):
    """Window e of a model whose master moves counts_per_lsb counts an LSB of both segments, or as table gives."""
    def error_at(code):
        if table and code in table:
            return table[code]
        return round(counts_per_lsb * (loopcheck.code_index(code, span) - loopcheck.code_index(lock, span)))
    return error_at


def test_plan_starts_long_at_400_and_short_at_533():
    errors = linear_errors((2, 12), 10, 3.0)
    long = loop.plan(prediction_at((2, 12)), 2500.0, errors)
    short = loop.plan(prediction_at((2, 12)), 1876.2, errors)
    # long: e of +15 at five moves (three to fine 15, a carry to fine 6 and one more) is 14 outside
    assert long["start"] == (3, 7)
    # short: e of -12 at four moves lies 12 below a zone of 0 and +1
    assert short["start"] == (2, 8)
    assert long["lock"] == (2, 12) and long["n_ref"] == 144 and long["step"] == 21 and long["span"] == 10
    assert long["offset"] == 12


def test_plan_takes_the_zone_from_the_prediction():
    # a zone of three counts reaches down to -1, so a short start needs e of -13
    assert loop.plan(prediction_at((2, 12), zone=3), 1876.2, linear_errors((2, 12), 10, 3.0))["start"] == (2, 7)


def test_plan_reads_the_model_at_every_code():
    # a carry that moves the model's master by no count: (3, 6) reads as (2, 15), so one more move
    table = {(3, 6): 9, (3, 7): 12, (3, 8): 15}
    errors = linear_errors((2, 12), 10, 3.0, table)
    assert loop.plan(prediction_at((2, 12)), 2500.0, errors)["start"] == (3, 8)


def test_plan_moves_across_a_borrow():
    # at 12 LSBs a coarse step a borrow from (1, 0) goes to (0, 11)
    assert loop.plan(prediction_at((1, 2), span=12), 1876.2, linear_errors((1, 2), 12, 3.0))["start"] == (0, 10)


def test_plan_needs_room_a_zone_and_a_model_that_moves():
    with pytest.raises(loop.LoopError):
        loop.plan(prediction_at((0, 1)), 1876.2, linear_errors((0, 1), 10, 1.0))
    with pytest.raises(loop.LoopError):
        loop.plan(prediction_at((2, 12), zone=4), 2500.0, linear_errors((2, 12), 10, 3.0))
    with pytest.raises(loop.LoopError):
        loop.plan(prediction_at((2, 2)), 2500.0, lambda code: 0)
    # an error of the wrong sign never serves as a start
    with pytest.raises(loop.LoopError):
        loop.plan(prediction_at((2, 2)), 2500.0, lambda code: -20)


def test_outside_zone_by_its_width():
    assert [loop.outside_zone(error, 2) for error in (-3, -1, 0, 1, 2, 5)] == [3, 1, 0, 0, 1, 4]
    assert [loop.outside_zone(error, 3) for error in (-3, -1, 0, 1, 2)] == [2, 0, 0, 0, 1]


FORCING_DECK = """* step forcing gated by a go level, as the loop deck uses it
varm arm 0 pwl(0 0 10n 0 10.03n 1.2 35n 1.2 35.03n 0)
vdone done 0 pwl(0 0 30n 0 30.03n 1.2 36n 1.2 36.03n 0)
vx x 0 pulse(0 1.2 0 100p 100p 5n 10n)
rx x y 1k
cy y 0 1p
{forcing}
.option method=trap xtrtol=7
.tran 50p 40n
.control
set filetype=binary
run
write forcing.raw v(arm)
.endc
.end
"""


def forced_steps(tmp_path, period_ps):
    deck = FORCING_DECK.format(forcing="\n".join(loop.step_forcing("arm", "done", period_ps, 1.2)))
    sim.run(deck, tmp_path, "forcing")
    time = sim.read_raw(tmp_path / "forcing.raw")["time"] * 1e12
    steps = np.diff(time)
    inside = (time[:-1] >= 10300) & (time[1:] <= 29950)
    outside = (time[1:] <= 9900) | (time[:-1] >= 30500)
    return steps[inside], steps[outside]


def test_step_forcing_holds_steps_small_only_while_the_gate_is_open(tmp_path):
    inside, outside = forced_steps(tmp_path, 30.0)
    assert inside.max() < 0.16 * 30.0 and inside.max() > 0.08 * 30.0
    assert outside.max() == pytest.approx(50.0, abs=0.5)


def test_step_forcing_scales_with_its_period(tmp_path):
    short, _ = forced_steps(tmp_path / "short", 30.0)
    long, _ = forced_steps(tmp_path / "long", 60.0)
    assert long.max() == pytest.approx(2 * short.max(), rel=0.2)


def test_step_forcing_needs_a_period():
    with pytest.raises(loop.LoopError):
        loop.step_forcing("arm", "done", 0.0, 1.2)


def square_falls(time_ps, falls, vdd=1.2, low_ps=600.0):
    """A wave at vdd that falls through vdd / 2 at each time of falls and rises low_ps later."""
    level = np.full(time_ps.size, vdd)
    for fall in falls:
        level[(time_ps >= fall) & (time_ps < fall + low_ps)] = 0.0
    edge = np.abs(np.subtract.outer(time_ps, np.asarray(falls))).min(axis=1) < 0.5
    level[edge] = vdd / 2
    return level


def test_master_error_ps_over_each_conversion():
    # clk_c falls every 2.5 ns; the master falls 30 ps after it until 25 ns and 10 ps before it from
    # then on. Arm rises at 1 and 31 ns, and the master conversions are recorded at 20 and 45 ns.
    time_ps = np.arange(0.0, 50000.0, 1.0)
    clk_c = 1250.0 + 2500.0 * np.arange(20)
    master = np.where(clk_c < 25000.0, clk_c + 30.0, clk_c - 10.0)
    arm = np.zeros(time_ps.size)
    arm[(time_ps >= 1000.0) & (time_ps < 5000.0)] = 1.2
    arm[(time_ps >= 31000.0) & (time_ps < 35000.0)] = 1.2
    data = {"time": time_ps * 1e-12, "v(xcore.clk_c)": square_falls(time_ps, clk_c),
            "v(xcore.mst)": square_falls(time_ps, master), "v(arm)": arm}
    records = [{"sel": loop.SEL_REF, "t_ps": 8000}, {"sel": loop.SEL_MASTER, "t_ps": 20000},
               {"sel": loop.SEL_MASTER, "t_ps": 45000}]
    errors = loop.master_error_ps(data, records, 2500.0, 0.6)
    assert errors == pytest.approx([30.0, -10.0], abs=0.5)
    with pytest.raises(loop.LoopError):
        loop.master_error_ps(data, [{"sel": loop.SEL_MASTER, "t_ps": 900}], 2500.0, 0.6)


def test_first_window_reference_is_the_first_reference_in_a_window():
    records = [{"sel": loop.SEL_REF, "win": 0, "count": 139}, {"sel": loop.SEL_MASTER, "win": 1, "count": 73},
               {"sel": loop.SEL_REF, "win": 1, "count": 52}, {"sel": loop.SEL_REF, "win": 1, "count": 53}]
    assert loop.first_window_reference(records) == 52
    with pytest.raises(loop.LoopError):
        loop.first_window_reference(records[:2])
