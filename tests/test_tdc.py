# ---------------------------------------------------------------------------
# test_tdc.py   TDC bench measurements on known inputs
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import tdc


# ---------------------------------------------------------------- decode

def test_decode_known_count():
    levels = [1.0 if (613 >> bit) & 1 else 0.0 for bit in range(10)]
    assert tdc.decode(levels) == 613


def test_decode_bit_order():
    assert tdc.decode([1.0] + [0.0] * 9) == 1
    assert tdc.decode([0.0] * 9 + [1.0]) == 512


def test_decode_mid_level_fails():
    with pytest.raises(tdc.MeasureError):
        tdc.decode([0.5] + [0.0] * 9)


def test_decode_missing_bit_fails():
    with pytest.raises(tdc.MeasureError):
        tdc.decode([1.0] * 9)
    with pytest.raises(tdc.MeasureError):
        tdc.decode([1.0] * 9 + [float("nan")])


# ---------------------------------------------------------------- reversals

def test_reversals_none_on_rising_counts():
    assert tdc.reversals([0, 1, 1, 2, 5, 9]) == 0


def test_reversals_in_both_orders():
    assert tdc.reversals([3, 5, 4, 6]) == 1
    assert tdc.reversals([3, 4, 5, 4]) == 1
    assert tdc.reversals([5, 4, 6, 7]) == 1
    assert tdc.reversals([9, 8, 7]) == 2


def test_reversals_garbled_fails():
    with pytest.raises(tdc.MeasureError):
        tdc.reversals([4])
    with pytest.raises(tdc.MeasureError):
        tdc.reversals([1, float("nan"), 3])


# ---------------------------------------------------------------- slope

def test_slope_fit_recovers_step():
    intervals = np.linspace(0.2e-9, 2.5e-9, 40)
    counts = np.ceil(intervals / 9.5e-12) + 2
    step, offset = tdc.slope_fit(intervals, counts)
    assert step == pytest.approx(9.5e-12, rel=0.01)
    assert offset == pytest.approx(2.5, abs=0.6)


def test_slope_fit_falling_or_flat_fails():
    with pytest.raises(tdc.MeasureError):
        tdc.slope_fit([1e-9, 2e-9], [200, 100])
    with pytest.raises(tdc.MeasureError):
        tdc.slope_fit([1e-9, 2e-9], [100, 100])
    with pytest.raises(tdc.MeasureError):
        tdc.slope_fit([1e-9], [100])


# ---------------------------------------------------------------- range

def test_largest_good_stops_at_whole_period_error():
    intervals = np.linspace(0.2e-9, 2.5e-9, 24)
    counts = np.round(intervals / 10e-12)
    counts[15] += 30
    found = tdc.largest_good(intervals, counts, 10e-12, 0.0, np.zeros(24, bool))
    assert found == pytest.approx(intervals[14])


def test_largest_good_stops_at_overflow():
    intervals = np.linspace(0.2e-9, 2.5e-9, 24)
    counts = np.round(intervals / 10e-12)
    overflow = np.zeros(24, bool)
    overflow[20:] = True
    found = tdc.largest_good(intervals, counts, 10e-12, 0.0, overflow)
    assert found == pytest.approx(intervals[19])


def test_largest_good_whole_sweep():
    intervals = np.linspace(0.2e-9, 2.5e-9, 24)
    counts = np.round(intervals / 10e-12)
    assert tdc.largest_good(intervals, counts, 10e-12, 0.0, np.zeros(24, bool)) == pytest.approx(2.5e-9)


def test_largest_good_unsorted_fails():
    with pytest.raises(tdc.MeasureError):
        tdc.largest_good([2e-9, 1e-9], [200, 100], 10e-12, 0.0, [False, False])


# ---------------------------------------------------------------- batch read-back

def fake_log(count, start=10e-9, stop=11.25e-9, done=45e-9, overflow=0.0, reset=0.0, drop=None,
             arm_fall=52e-9, done_fall=54.97e-9, arm_rise=5.75e-9):
    lines = [f"ts0 = {start:.6e}", f"tp0 = {stop:.6e}", f"td0 = {done:.6e}", f"tar0 = {arm_rise:.6e}",
             f"ovs0 = {overflow:.4f}", f"dls0 = {reset:.4f}", f"taf0 = {arm_fall:.6e}",
             f"tdf0 = {done_fall:.6e}"]
    lines += [f"q{bit}s0 = {1.2 if (count >> bit) & 1 else 0.0:.4f}" for bit in range(10)]
    return "\n".join(line for line in lines if not (drop and line.startswith(drop))) + "\n"


SCHEDULE = [{"sample": 50e-9}]


def test_read_batch_known_conversion():
    result = tdc.read_batch(fake_log(131), SCHEDULE, 1.2)[0]
    assert result["count"] == 131
    assert result["interval"] == pytest.approx(1.25e-9)
    assert result["conv"] == pytest.approx(35e-9)
    assert result["done_fall"] == pytest.approx(2.97e-9)
    assert result["arm_to_done"] == pytest.approx(39.25e-9)
    assert result["win"] == 0
    assert not result["overflow"]


def test_read_batch_missing_measure_fails():
    with pytest.raises(tdc.MeasureError):
        tdc.read_batch(fake_log(131, drop="q4s0"), SCHEDULE, 1.2)


def test_read_batch_late_or_swapped_edges_fail():
    with pytest.raises(tdc.MeasureError):
        tdc.read_batch(fake_log(131, done=55e-9), SCHEDULE, 1.2)
    with pytest.raises(tdc.MeasureError):
        tdc.read_batch(fake_log(131, start=12e-9), SCHEDULE, 1.2)


def test_read_batch_flags():
    with pytest.raises(tdc.MeasureError):
        tdc.read_batch(fake_log(131, reset=1.2), SCHEDULE, 1.2)
    with pytest.raises(tdc.MeasureError):
        tdc.read_batch(fake_log(131, overflow=0.6), SCHEDULE, 1.2)
    assert tdc.read_batch(fake_log(131, overflow=1.2), SCHEDULE, 1.2)[0]["overflow"]


# ---------------------------------------------------------------- readiness

def test_slots_arm_again_one_clk_q_cycle_after_arm_falls():
    schedule, tstop = tdc.slots([0.4e-9, 2.5e-9, 1.25e-9], 300e-12, 9.5e-12)
    for before, after in zip(schedule, schedule[1:]):
        assert after["arm"] - before["end"] >= tdc.READY
        assert after["arm"] - before["end"] < tdc.READY + 2 * tdc.PERIOD
    assert tstop > schedule[-1]["end"] + tdc.READY


def test_read_batch_done_fall_at_the_edge_of_readiness():
    inside = tdc.read_batch(fake_log(131, done_fall=52e-9 + 7.4e-9), SCHEDULE, 1.2)[0]
    assert inside["done_fall"] == pytest.approx(7.4e-9)
    with pytest.raises(tdc.MeasureError):
        tdc.read_batch(fake_log(131, done_fall=52e-9 + 7.6e-9), SCHEDULE, 1.2)


def test_read_batch_done_fall_missing_or_swapped_fails():
    with pytest.raises(tdc.MeasureError):
        tdc.read_batch(fake_log(131, drop="tdf0"), SCHEDULE, 1.2)
    with pytest.raises(tdc.MeasureError):
        tdc.read_batch(fake_log(131, drop="taf0"), SCHEDULE, 1.2)
    with pytest.raises(tdc.MeasureError):
        tdc.read_batch(fake_log(131, arm_fall=54.97e-9, done_fall=52e-9), SCHEDULE, 1.2)


def test_done_fall_measures_may_fail():
    schedule, _ = tdc.slots([0.4e-9, 1.25e-9], 300e-12, 9.5e-12)
    assert tdc.done_measures(schedule) == ["td0", "th0", "tdf0", "td1", "th1", "tdf1"]


def test_deck_measures_done_fall_after_arm_fall(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} a b\n.ends\n" for name in tdc.LEAVES))
    text, schedule = tdc.deck(tmp_path / "header.spice", netlist, 9, [1.25e-9], 300e-12, 9.5e-12, 4.9e-12)
    slot = schedule[0]
    assert f"tdf0 when v(done)='vdd/2' fall=1 td={slot['arm']:.6g}" in text
    assert f"taf0 when v(arm)='vdd/2' fall=1" in text
    assert f"dls0 find v(done) at={slot['end'] + tdc.READY:.6g}" in text
    tran = [line for line in text.splitlines() if line.startswith(".tran")][0]
    assert tran.split()[1] == "4.9e-12"


def test_read_batch_start_before_arm_fails():
    with pytest.raises(tdc.MeasureError):
        tdc.read_batch(fake_log(131, arm_rise=10.5e-9), SCHEDULE, 1.2)


def test_read_batch_window_stop_may_precede_start():
    schedule = [{"sample": 50e-9, "win": 1}]
    result = tdc.read_batch(fake_log(40, start=11.25e-9, stop=11.1e-9), schedule, 1.2)[0]
    assert result["interval"] == pytest.approx(-0.15e-9)
    assert result["win"] == 1
    with pytest.raises(tdc.MeasureError):
        tdc.read_batch(fake_log(40, start=11.25e-9, stop=11.1e-9), SCHEDULE, 1.2)


# ---------------------------------------------------------------- schedule and deck

def test_window_slot_starts_on_clk_c_half_a_period_earlier():
    full, _ = tdc.slots([0.4e-9], 300e-12, 9.5e-12)
    window, _ = tdc.slots([0.4e-9], 300e-12, 9.5e-12, win=1)
    assert full[0]["start"] - window[0]["start"] == pytest.approx(tdc.HALF)
    assert window[0]["stop"] - window[0]["start"] == pytest.approx(0.4e-9)
    assert window[0]["win"] == 1 and full[0]["win"] == 0
    assert full[0]["start"] - full[0]["arm"] > 1e-9


def test_slot_before_the_start_fails():
    with pytest.raises(tdc.MeasureError):
        tdc.slots([-0.1e-9], 300e-12, 9.5e-12)
    assert tdc.slots([-0.1e-9], 300e-12, 9.5e-12, win=1)[0][0]["stop"] < tdc.slots([-0.1e-9], 300e-12, 9.5e-12, win=1)[0][0]["start"]


def test_window_slot_sized_for_its_delay():
    short, _ = tdc.slots([0.0], 300e-12, 10e-12, win=1, delay=0.4e-9)
    long, _ = tdc.slots([0.0], 300e-12, 10e-12, win=1)
    assert short[0]["end"] - short[0]["start"] == pytest.approx((1.1 * 40 + 15) * 300e-12 + 4e-9)
    assert long[0]["end"] - long[0]["start"] == pytest.approx((1.1 * 80 + 15) * 300e-12 + 4e-9)
    # a full conversion takes no room for the delay
    full, _ = tdc.slots([0.4e-9], 300e-12, 10e-12, delay=0.4e-9)
    assert full == tdc.slots([0.4e-9], 300e-12, 10e-12)[0]
    for delay in (0.0, -0.1e-9, 0.9e-9):
        with pytest.raises(tdc.MeasureError):
            tdc.slots([0.0], 300e-12, 10e-12, win=1, delay=delay)


def fake_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} a b\n.ends\n" for name in tdc.LEAVES))
    return netlist


def test_deck_sources_and_parameters(tmp_path):
    text, schedule = tdc.deck(tmp_path / "h.spice", fake_netlist(tmp_path), 11, [0.4e-9], 300e-12, 9.5e-12,
                              20e-12, force_period=28e-12, raw="w.raw")
    assert ".param t0=1 t1=1 t2=0 t3=1 tforce=2.8e-11" in text
    assert "win=0" in text and "vsel0 sel0 0 pwl(0 {vdd})" in text and "vsel1 sel1 0 pwl(0 0)" in text
    assert ".option klu" not in text
    assert "tp0 when v(mst)='vdd/2' fall=1" in text and "ts0 when v(clk_t)='vdd/2' fall=1" in text
    assert "write w.raw v(xdut.go_slow)" in text
    assert ".include tdc_slots.spice" not in text and text.startswith("* tdc bench")
    text, _ = tdc.deck(tmp_path / "h.spice", fake_netlist(tmp_path), 11, [0.4e-9], 300e-12, 9.5e-12, 20e-12,
                       win=1)
    assert "ts0 when v(clk_c)='vdd/2' fall=1" in text and "win=1" in text and ".control" not in text
    text, _ = tdc.deck(tmp_path / "h.spice", fake_netlist(tmp_path), 11, [tdc.HALF], 300e-12, 9.5e-12, 20e-12,
                       sel="reference")
    assert "tp0 when v(clk_c)='vdd/2' fall=1" in text and "vsel0 sel0 0 pwl(0 0)" in text


def test_deck_stop_source_for_each_slot(tmp_path):
    text, schedule = tdc.deck(tmp_path / "h.spice", fake_netlist(tmp_path), 11, [tdc.HALF, 0.4e-9, 2.6e-9],
                              300e-12, 9.5e-12, 50e-12, sel=["reference", "master", "master"], klu=True)
    assert [slot["sel"] for slot in schedule] == ["reference", "master", "master"]
    assert "tp0 when v(clk_c)='vdd/2' fall=1" in text
    assert "tp1 when v(mst)='vdd/2' fall=1" in text and "tp2 when v(mst)='vdd/2' fall=1" in text
    change = schedule[0]["end"]
    assert f"vsel0 sel0 0 pwl(0 0 {change:.6g} 0 {change + tdc.EDGE:.6g} {{vdd}})" in text
    assert "vsel1 sel1 0 pwl(0 0)" in text
    assert schedule[1]["arm"] - change >= tdc.READY
    master = [line for line in text.splitlines() if line.startswith("vmst")][0]
    assert f"{schedule[0]['end']:.6g}" not in master
    assert ".option klu" in text


def test_precise_deck_measures_each_interval(tmp_path):
    intervals = [0.4e-9, 2.6e-9, 0.4037e-9]
    text, schedule = tdc.deck(tmp_path / "h.spice", fake_netlist(tmp_path), 11, intervals, 3e-9, 9.5e-12, 50e-12,
                              precise=True)
    late = schedule[-1]
    assert late["start"] > 100e-9
    assert f"{late['stop'] - tdc.EDGE / 2:.9g} {{vdd}}" in text
    assert f"ti2 trig v(clk_t) val='vdd/2' fall=1 td={late['start'] - 0.3e-9:.6g}" in text
    assert f"targ v(mst) val='vdd/2' fall=1 td={late['stop'] - 0.3e-9:.6g}" in text
    plain, _ = tdc.deck(tmp_path / "h.spice", fake_netlist(tmp_path), 11, intervals, 3e-9, 9.5e-12, 50e-12)
    assert "ti0" not in plain and f"{late['stop'] - tdc.EDGE / 2:.6g} {{vdd}}" in plain


def test_read_batch_takes_the_measured_interval():
    log = fake_log(131, start=100.166e-9, stop=101.415e-9, done=140e-9, arm_rise=96e-9, arm_fall=150e-9,
                   done_fall=152e-9)
    schedule = [{"sample": 149e-9}]
    assert tdc.read_batch(log, schedule, 1.2)[0]["interval"] == pytest.approx(1.249e-9)
    log += "ti0 = 1.248712e-09 targ= 1.014145e-07 trig= 1.001658e-07\n"
    assert tdc.read_batch(log, schedule, 1.2)[0]["interval"] == pytest.approx(1.248712e-9)


def test_deck_refuses_wrong_selections(tmp_path):
    for kwargs in ({"sel": "lead"}, {"win": 2}):
        with pytest.raises(tdc.MeasureError):
            tdc.deck(tmp_path / "h.spice", fake_netlist(tmp_path), 9, [0.4e-9], 300e-12, 9.5e-12, 20e-12, **kwargs)
    with pytest.raises(tdc.MeasureError):
        tdc.deck(tmp_path / "h.spice", fake_netlist(tmp_path), 9, [0.4e-9], 300e-12, 9.5e-12, 20e-12,
                 sel="reference")
    for sel in (["reference"], ["reference", "master"], ["master", "lead"]):
        with pytest.raises(tdc.MeasureError):
            tdc.deck(tmp_path / "h.spice", fake_netlist(tmp_path), 9, [0.4e-9, tdc.HALF], 300e-12, 9.5e-12,
                     20e-12, sel=sel)


# ---------------------------------------------------------------- step check

def test_largest_ring_step_only_while_the_rings_run():
    time = np.array([0, 20, 40, 44, 48, 52, 56, 76, 96]) * 1e-12
    go = np.array([0, 0, 0, 1.2, 1.2, 1.2, 0, 0, 0])
    assert tdc.largest_ring_step(time, go, 1.2) == pytest.approx(4e-12)
    go = np.array([0, 0, 0, 1.2, 1.2, 1.2, 1.2, 0, 0])
    assert tdc.largest_ring_step(time, go, 1.2) == pytest.approx(20e-12)


def test_largest_ring_step_garbled_fails():
    with pytest.raises(tdc.MeasureError):
        tdc.largest_ring_step([0, 1e-12], [0, 0], 1.2)
    with pytest.raises(tdc.MeasureError):
        tdc.largest_ring_step([0, 1e-12, 1e-12], [1.2, 1.2, 1.2], 1.2)
    with pytest.raises(tdc.MeasureError):
        tdc.largest_ring_step([0, 1e-12], [1.2], 1.2)


# ---------------------------------------------------------------- sweeps

def test_window_sweep_under_half_a_count():
    intervals = tdc.window_intervals(9.5e-12)
    assert min(intervals) == pytest.approx(tdc.WINDOW_ENDS[0]) and max(intervals) == pytest.approx(tdc.WINDOW_ENDS[1])
    dense = [i for i in intervals if abs(i - tdc.WINDOW_CENTRE) < 20e-12]
    assert len(dense) == 2 * tdc.HALF_COUNTS + 1
    assert np.max(np.diff(dense)) < 0.5 * 9.5e-12


def test_full_sweep_reaches_the_ripple():
    intervals = tdc.full_sweep_intervals(9.5e-12, 406e-12)
    assert intervals[0] == pytest.approx(tdc.SWEEP_BOTTOM)
    assert intervals[-1] > 7 * 406e-12
    assert np.max(np.diff(intervals)) < 0.5 * 9.5e-12
    assert tdc.full_sweep_intervals(9.5e-12, 290e-12)[-1] >= tdc.RANGE_INTERVAL - 9.5e-12


def test_worst_in_both_orders():
    results = [{"done_fall": 2.9e-9}, {"done_fall": 3.1e-9}]
    assert tdc.worst(results, "done_fall") == pytest.approx(3.1e-9)
    assert tdc.worst(results[::-1], "done_fall") == pytest.approx(3.1e-9)
    with pytest.raises(tdc.MeasureError):
        tdc.worst([{}], "done_fall")


# ---------------------------------------------------------------- counter alone

def test_counter_plan_halts_after_the_counts():
    windows = tdc.counter_plan(300e-12, halts=(1, 8))
    # the clock rises half a period after first and falls a period after it
    assert windows[0]["rise"] == pytest.approx(2.5e-9 + 1.25 * 300e-12)
    # seven more pulses after the first halt window
    assert windows[1]["rise"] - windows[0]["fall"] == pytest.approx(0.25 * 300e-12 + 6 * 300e-12 + 0.75 * 300e-12)
    assert windows[0]["fall"] - windows[0]["rise"] == pytest.approx(tdc.HALT_PERIODS * 300e-12)
    with pytest.raises(tdc.MeasureError):
        tdc.counter_plan(300e-12, halts=(8, 1))
    with pytest.raises(tdc.MeasureError):
        tdc.counter_plan(0.0)


def counter_log(counts, overflow=None):
    lines = []
    for index, count in enumerate(counts):
        lines += [f"q{bit}c{index} = {1.2 if (count >> bit) & 1 else 0.0:.3f}" for bit in range(10)]
        flag = 1.2 if count >= 1024 else 0.0
        if overflow is not None:
            flag = overflow
        lines.append(f"ovc{index} = {flag:.3f}")
    return "\n".join(lines) + "\n"


def test_read_counter_known_counts_and_overflow():
    windows = tdc.counter_plan(300e-12, halts=(7, 8, 1024, 1025))
    readings = tdc.read_counter(counter_log([7, 8, 1024, 1025]), windows, 1.2)
    assert [r["count"] for r in readings] == [7, 8, 1024, 1025]
    assert tdc.counter_errors(readings) == []


def test_counter_errors_in_both_directions():
    windows = tdc.counter_plan(300e-12, halts=(7, 8))
    assert len(tdc.counter_errors(tdc.read_counter(counter_log([8, 8]), windows, 1.2))) == 1
    assert len(tdc.counter_errors(tdc.read_counter(counter_log([7, 7]), windows, 1.2))) == 1
    assert len(tdc.counter_errors(tdc.read_counter(counter_log([8, 7]), windows, 1.2))) == 2


def test_read_counter_garbled_fails():
    windows = tdc.counter_plan(300e-12, halts=(7, 8))
    with pytest.raises(tdc.MeasureError):
        tdc.read_counter(counter_log([7]), windows, 1.2)
    with pytest.raises(tdc.MeasureError):
        tdc.read_counter(counter_log([7, 8]).replace("q3c1", "qxc1"), windows, 1.2)
    with pytest.raises(tdc.MeasureError):
        tdc.counter_errors([])


def test_read_counter_mid_level_is_a_wrong_reading():
    windows = tdc.counter_plan(300e-12, halts=(7, 8))
    readings = tdc.read_counter(counter_log([7, 8], overflow=0.6), windows, 1.2)
    assert [r["count"] for r in readings] == [None, None]
    assert len(tdc.counter_errors(readings)) == 2
    log = counter_log([255, 256]).replace("q8c1 = 1.200", "q8c1 = 0.900")
    readings = tdc.read_counter(log, tdc.counter_plan(300e-12, halts=(255, 256)), 1.2)
    assert readings[1]["count"] is None and readings[1]["levels"][8] == pytest.approx(0.75)
    assert len(tdc.counter_errors(readings)) == 1


# ---------------------------------------------------------------- calibration replay

def test_visited_trims_stop_at_the_first_step_in_window():
    assert tdc.visited_trims([(12.8 - 0.4 * code) * 1e-12 for code in range(16)]) == [8]


def test_visited_trims_search_both_ways():
    # step too large at 8 (count low): the search keeps the bit and tries 12
    slow_corner = [(22.0 - 1.0 * code) * 1e-12 for code in range(16)]
    assert tdc.visited_trims(slow_corner) == [8, 12]
    # step too small at 8 (count high): the search clears the bit and tries 4, then 6
    fast_corner = [(15.5 - 1.0 * code) * 1e-12 for code in range(16)]
    assert tdc.visited_trims(fast_corner) == [8, 4, 6]


def test_visited_trims_reject_steps_under_nine_ps():
    # 8.6 ps at trim 8 and 8.7 ps at trim 12 are inside 8 to 11 ps but under 9 ps
    fast_corner = [(14.2 - 0.7 * code) * 1e-12 for code in range(16)]
    assert tdc.visited_trims(fast_corner) == [8, 4, 6]
    slow_corner = [(20.7 - 1.0 * code) * 1e-12 for code in range(16)]
    assert tdc.visited_trims(slow_corner) == [8, 12, 10]
    # 10.9 ps at trim 8 is over the window's 10.8 ps
    assert tdc.visited_trims([(16.5 - 0.7 * code) * 1e-12 for code in range(16)]) == [8, 12, 10]


def test_visited_trims_without_a_fit_fail():
    with pytest.raises(tdc.MeasureError):
        tdc.visited_trims([30e-12] * 16)
    with pytest.raises(tdc.MeasureError):
        tdc.visited_trims([9.5e-12] * 15)


def test_in_window_known_edges():
    # half period 1250 ps: net counts 115.7 to 138.9
    assert tdc.in_window(138 + 12, 12) and not tdc.in_window(139 + 12, 12)
    assert tdc.in_window(116 + 12, 12) and not tdc.in_window(115 + 12, 12)
    assert not tdc.in_window(150 + 12, 12)
    assert not tdc.in_window(5, 12)


def test_counter_errors_in_range_only_up_to_the_top_count():
    errors = [{"expected": 256, "count": 0}, {"expected": 512, "count": 256}]
    assert tdc.in_range(errors, 320) == errors[:1]
    assert tdc.in_range(errors[::-1], 320) == errors[:1]
    assert tdc.in_range(errors, 255) == []


def test_window_side_known_answers():
    # half period 1250 ps: net counts 115.7 to 138.9 lie inside
    assert tdc.window_side(150 + 12, 12) == 1
    assert tdc.window_side(100 + 12, 12) == -1
    assert tdc.window_side(125 + 12, 12) == 0
    assert tdc.window_side(5, 12) == -1
    with pytest.raises(tdc.MeasureError):
        tdc.window_side(float("nan"), 12)


REPLAY_STEPS = [(20.7 - 1.0 * code) * 1e-12 for code in range(16)]


def replay_counts(offset=12.0):
    """Half-period counts of the trims that the replay visits on REPLAY_STEPS, 8, 12 and 10."""
    return {trim: int(tdc.HALF / REPLAY_STEPS[trim] + offset) for trim in (8, 12, 10)}


def test_replay_agrees_with_counts_on_the_same_path():
    assert tdc.visited_trims(REPLAY_STEPS) == [8, 12, 10]
    assert tdc.replay_agrees([8, 12, 10], replay_counts(), REPLAY_STEPS, 12.0)


def test_replay_disagrees_when_a_count_says_otherwise():
    # trim 12 read inside the window: calibration would have stopped there
    counts = {**replay_counts(), 12: 125 + 12}
    assert not tdc.replay_agrees([8, 12, 10], counts, REPLAY_STEPS, 12.0)
    # the selected trim read above the window
    counts = {**replay_counts(), 10: 150 + 12}
    assert not tdc.replay_agrees([8, 12, 10], counts, REPLAY_STEPS, 12.0)
    # sides swapped: trim 8 read above the window, trim 12 below it
    counts = {**replay_counts(), 8: 150 + 12, 12: 100 + 12}
    assert not tdc.replay_agrees([8, 12, 10], counts, REPLAY_STEPS, 12.0)


def test_replay_missing_or_garbled_input_fails():
    with pytest.raises(tdc.MeasureError):
        tdc.replay_agrees([8, 12, 10], {8: 110, 12: 150}, REPLAY_STEPS, 12.0)
    with pytest.raises(tdc.MeasureError):
        tdc.replay_agrees([8], {8: 130}, REPLAY_STEPS[:15], 12.0)
    with pytest.raises(tdc.MeasureError):
        tdc.replay_agrees([], {}, REPLAY_STEPS, 12.0)
