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


# ---------------------------------------------------------------- trim choice

def periods(slow, fast0, fast15):
    return {"pslow": 10 * slow, "pfast0": 10 * fast0, "pfast15": 10 * fast15}


def test_pick_trim_interpolates():
    # steps of 17 ps at code 0 and 2 ps at code 15, so 1 ps a code and 9.5 ps at 7.5
    code, fast0, steps = tdc.pick_trim(periods(300e-12, 283e-12, 298e-12))
    assert code in (7, 8)
    assert fast0 == pytest.approx(283e-12)
    assert steps == pytest.approx((17e-12, 2e-12))


def test_pick_trim_clamps():
    assert tdc.pick_trim(periods(300e-12, 295e-12, 299e-12))[0] == 0
    assert tdc.pick_trim(periods(300e-12, 250e-12, 280e-12))[0] == 15


def test_pick_trim_wrong_direction_fails():
    with pytest.raises(tdc.MeasureError):
        tdc.pick_trim(periods(300e-12, 298e-12, 283e-12))


# ---------------------------------------------------------------- batch read-back

def fake_log(count, start=10e-9, stop=11.25e-9, done=45e-9, overflow=0.0, reset=0.0, drop=None,
             arm_fall=52e-9, done_fall=54.97e-9):
    lines = [f"ts0 = {start:.6e}", f"tp0 = {stop:.6e}", f"td0 = {done:.6e}",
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
    assert tdc.done_measures(schedule) == ["tdf0", "tdf1"]


def test_deck_measures_done_fall_after_arm_fall(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} a b\n.ends\n" for name in tdc.LEAVES))
    text, schedule = tdc.deck(tmp_path / "header.spice", netlist, 9, [1.25e-9], 300e-12, 9.5e-12, 4.9e-12)
    slot = schedule[0]
    assert f"tdf0 when v(done)='vdd/2' fall=1 td={slot['start']:.6g}" in text
    assert f"taf0 when v(arm)='vdd/2' fall=1" in text
    assert f"dls0 find v(done) at={slot['end'] + tdc.READY:.6g}" in text
    tran = [line for line in text.splitlines() if line.startswith(".tran")][0]
    assert tran.split()[1] == "4.9e-12"
