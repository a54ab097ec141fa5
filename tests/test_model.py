# ---------------------------------------------------------------------------
# test_model.py   phase-domain model, its fit and the loop comparison
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from benches import model_bench, tdc_fit
from model import blocks, compare, fit, logic
from model import loop as model_loop

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


# ---------------------------------------------------------------- an ideal loop
# Segment 200 ps + 100 ps a coarse code + 10 ps a fine code, a flat 10 ps converter step, a
# ceiling offset of 11 and a window delay D of 405 ps. With 255 ps of replicas and 5 ps of
# reference skew, clk_c falls 1,255 ps after clk_t. A full reference reads ceil(125.5 + 11) = 137,
# and the master at 2/14 (1,335 ps) reads ceil(133.5 + 11) = 145. A window reference reads
# ceil(40.5 + 11) = 52, and a window master at 2/14 ceil((1335 + 405 - 1255)/10 + 11) = 60, so
# e = +8 either way. COARSE reads STEP 20 and F 14, so SPAN is 10, a segment LSB is one count and
# the dead zone {0, +1}. Each update moves one segment one LSB, one count: e runs 8, 7, ... 1.

WINDOW = 405 * PS


def ideal_plant(period=2.5e-9, laps=False):
    delays = [[(200 + 100 * coarse + 10 * fine) * PS for fine in range(16)] for coarse in range(8)]
    converter = blocks.Converter([10 * PS] * 16, 11.0, 300 * PS, laps=laps, window_delay=WINDOW)
    path = blocks.Path(master_extra=255 * PS, ref_skew=5 * PS)
    return blocks.Plant(period, converter, blocks.Segment(delays), path)


def ideal_presets(start=(2, 14), slave=None):
    return logic.Presets(period=250, trim=9, n_ref=137, step=20, span=10, master=start,
                         slave=start if slave is None else slave)


def kinds(records):
    return [(r["sel"], r["win"]) for r in records]


WINDOW_REF, WINDOW_MASTER = (logic.SEL_REF, 1), (logic.SEL_MASTER, 1)
FULL_REF, FULL_LEAD = (logic.SEL_REF, 0), (logic.SEL_LEAD, 0)
FULL_MASTER = (logic.SEL_MASTER, 0)


def pairs(records):
    return [(r["master_a"], r["master"]) for r in records]


def test_ideal_loop_settles_in_the_updates_worked_by_hand():
    # One segment moves a update, so e falls by one count where both segments once moved two. The
    # second segment moves first from level codes when the master gets shorter, then the first.
    # e = +1 at 2/11 and 2/10 lies in the two-count zone.
    run = model_loop.simulate(ideal_plant(), presets=ideal_presets(), max_edges=200)
    masters = [r for r in run.records if r["sel"] == logic.SEL_MASTER]
    assert [r["e"] for r in masters[:11]] == [8, 7, 6, 5, 4, 3, 2, 1, 1, 1, 1]
    assert [r["count"] for r in masters[:5]] == [60, 59, 58, 57, 56]
    assert pairs(masters[:5]) == [((2, 14), (2, 14)), ((2, 14), (2, 13)), ((2, 13), (2, 13)),
                                  ((2, 13), (2, 12)), ((2, 12), (2, 12))]
    assert pairs(masters[7:8]) == [((2, 11), (2, 10))]
    assert [r["zone"] for r in masters[:8]] == [0] * 7 + [1]
    assert run.lock_time is not None and not run.lol
    assert run.records[-1]["slave"] == (2, 10)


def test_window_reference_on_entry_and_every_fourth_update_before_lock():
    # A warm start enters TRACK: window reference, four window masters, window reference, four
    # more (the last quiet), window reference and three more quiet ones, then the warm start's full
    # checks on the lead source and N_ref. One segment a update takes eight updates to the zone where
    # both took four. The lead source is the first segment at 2/11, ceil((510 + 127.5)/10 + 11) = 75,
    # and the N_ref check reads 137; the slave is at 2/10 already, so LOCK opens a slot of a window
    # reference and a window master.
    run = model_loop.simulate(ideal_plant(), presets=ideal_presets(), max_edges=200)
    assert kinds(run.records[:18]) == ([WINDOW_REF] + [WINDOW_MASTER] * 4 + [WINDOW_REF] + [WINDOW_MASTER] * 4
                                       + [WINDOW_REF] + [WINDOW_MASTER] * 3
                                       + [FULL_LEAD, FULL_REF, WINDOW_REF, WINDOW_MASTER])
    assert [r["count"] for r in [run.records[k] for k in (0, 5, 10, 14, 15)]] == [52, 52, 52, 75, 137]
    assert [r["lock"] for r in run.records[15:18]] == [0, 1, 1]


def test_locked_slots_hold_a_window_pair_and_a_full_reference_every_sixteenth():
    # The N_ref check opens slot 0; slots 1 to 15 hold a window pair and slot 16 a full N_ref first.
    run = model_loop.simulate(ideal_plant(), presets=ideal_presets(), max_edges=600, locked_slots=18)
    locked = run.records[15:]
    assert kinds(locked[:3]) == [FULL_REF, WINDOW_REF, WINDOW_MASTER]
    slots = kinds(locked[3:3 + 2 * 15])
    assert slots == [WINDOW_REF, WINDOW_MASTER] * 15
    assert kinds(locked[33:36]) == [FULL_REF, WINDOW_REF, WINDOW_MASTER]
    assert locked[33]["count"] == 137 and all(r["lock"] for r in locked[1:36])


def test_ideal_loop_update_timing_follows_the_logic():
    # The warm start is taken on the first clk_q edge after the reset release and the window
    # reference is armed on the second. With a converter that answers within a cycle its done is
    # taken on the fifth edge. A conversion then takes four cycles from done to done, and five
    # when the stop select or window bit changes, because arm waits a cycle for the select.
    run = model_loop.simulate(ideal_plant(), presets=ideal_presets(), max_edges=60)
    times = [r["t"] for r in run.records[:7]]
    clk_q = 4 * 2.5e-9
    assert times[0] == pytest.approx(5 * clk_q)
    assert np.diff(times) == pytest.approx(np.array([5, 4, 4, 4, 5, 5]) * clk_q)


def test_window_conversion_starts_on_clk_c_and_stops_behind_d():
    plant = ideal_plant(laps=True)
    count, overflow, done = plant.conversion(logic.SEL_REF, None, 9, 0.0, window=True)
    assert (count, overflow) == (52, False)
    assert done == pytest.approx(1255 * PS + 40.5 * 300 * PS + 1e-9)
    codes = ((2, 14), (2, 14))
    assert plant.conversion(logic.SEL_MASTER, codes, 9, 0.0, window=True)[0] == 60
    assert plant.conversion(logic.SEL_MASTER, codes, 9, 0.0)[0] == 145
    with pytest.raises(blocks.ModelError):
        plant.conversion(logic.SEL_LEAD, codes, 9, 0.0, window=True)


def test_window_master_earlier_than_the_shortest_interval_misses_its_stop():
    # At 2/0 the master is 2 x 400 + 255 = 1,055 ps, so its stop comes 1055 + 405 - 1255 = 205 ps
    # after clk_c, just over the 200 ps the front end needs: ceil(20.5 + 11) = 32. At 1/9 it is
    # 1,035 ps and 185 ps, under it, so the next edge a period later stops it: ceil(268.5 + 11) = 280.
    plant = ideal_plant()
    assert plant.conversion(logic.SEL_MASTER, ((2, 0), (2, 0)), 9, 0.0, window=True)[0] == 32
    assert plant.conversion(logic.SEL_MASTER, ((1, 9), (1, 9)), 9, 0.0, window=True)[0] == 280


def test_missed_stop_sets_lol_and_restarts_coarse():
    # Locked at 2/11 and 2/10 (1,265 ps), the master line loses 200 ps: 1065 + 405 - 1255 = 215 ps
    # still converts (33, e = -19), but 220 ps less gives 195 ps, a missed stop read as
    # ceil(0.2 + 2.495 ns / 10 ps + 11) = 281, above N_ref less the offset (137), which is a failed
    # conversion: LOL and COARSE, whose refresh converts N_ref and then the master at 0/8, 1/8 and
    # 1/15, all full conversions.
    plant = ideal_plant()
    before = model_loop.simulate(plant, presets=ideal_presets(), max_edges=600, locked_slots=2)
    early = ideal_plant()
    early.path.master_extra -= 220 * PS
    run = model_loop.simulate(plant, presets=ideal_presets(), max_edges=before.edges + 40,
                              locked_slots=99, drift=(before.edges, early))
    after = [r for r in run.records if r["t"] > run.drift_time]
    missed = [r for r in after if r["sel"] == logic.SEL_MASTER][0]
    assert missed["count"] == 281 and missed["lock"] == 1
    assert run.lol
    following = after[after.index(missed) + 1:]
    assert all(r["state"] == logic.S_COARSE for r in following[:4])
    assert kinds(following[:4]) == [FULL_REF] + [FULL_MASTER] * 3


def test_missed_stop_limit_of_the_logic():
    # N_ref 400 less OFFSET 12 gives a limit of 388, but N_wr is a byte, so 256 is already a miss;
    # a full conversion is never judged so.
    unit = logic.Logic()
    unit.n_ref, unit.cal_offset, unit.tdc_win = 400, 12, True
    assert not unit.missed_stop(255) and unit.missed_stop(256)
    unit.n_ref = 200
    assert not unit.missed_stop(188) and unit.missed_stop(189)
    unit.tdc_win = False
    assert not unit.missed_stop(900)


def test_cold_start_converts_full_until_track_then_a_window_reference_first():
    lock, run = model_loop.lock_time(ideal_plant(laps=True))
    assert lock is not None
    first = next(index for index, r in enumerate(run.records) if r["state"] == logic.S_TRACK)
    assert all(r["win"] == 0 for r in run.records[:first])
    assert kinds(run.records[first:first + 2]) == [WINDOW_REF, WINDOW_MASTER]
    assert run.records[first]["count"] == 52


def test_cold_start_calibrates_jumps_and_locks():
    lock, run = model_loop.lock_time(ideal_plant(laps=True))
    assert lock is not None and not run.cal_fail
    assert run.records[0]["sel"] == logic.SEL_REF and run.records[0]["count"] == 137
    final = [r for r in run.records if r["sel"] == logic.SEL_MASTER][-1]
    assert abs(final["e"]) <= 1
    assert final["master"] in ((2, 10), (3, 0), (2, 9), (2, 11))


def test_conversion_time_follows_the_laps():
    plant = ideal_plant(laps=True)
    count, overflow, done = plant.conversion(logic.SEL_REF, ((0, 0), (0, 0)), 9, 0.0)
    assert (count, overflow) == (137, False)
    assert done == pytest.approx(125.5 * 300 * PS + 1e-9)


def test_master_longer_than_a_period_stops_on_an_earlier_launch():
    assert blocks.first_stop(2.9e-9, 2.5e-9) == pytest.approx(0.4e-9)
    assert blocks.first_stop(1.2e-9, 2.5e-9) == pytest.approx(1.2e-9)


# ---------------------------------------------------------------- code rules

def test_step_rule_carries_and_borrows_to_one_lsb():
    # up(c, 15) = (c + 1, 16 - K) and down(c, 0) = (c - 1, K - 1), each one LSB: c K + f moves by one.
    for span, carry, borrow in ((9, (3, 7), (1, 8)), (10, (3, 6), (1, 9)), (12, (3, 4), (1, 11))):
        assert logic.step_code((2, 15), +1, span) == carry
        assert logic.step_code((2, 0), -1, span) == borrow
        assert logic.position(carry, span) == logic.position((2, 15), span) + 1 == 2 * span + 16
        assert logic.position(borrow, span) == logic.position((2, 0), span) - 1 == 2 * span - 1
        assert logic.step_code((2, 5), +1, span) == (2, 6) and logic.step_code((2, 5), -1, span) == (2, 4)
    assert logic.step_code((0, 15), +1, 9) == (1, 7) and logic.step_code((7, 0), -1, 12) == (6, 11)


def test_step_rule_saturates_at_both_ends():
    for span in (9, 10, 12):
        assert logic.step_code((7, 15), +1, span) is None
        assert logic.step_code((0, 0), -1, span) is None
        assert logic.step_code((7, 14), +1, span) == (7, 15)
        assert logic.step_code((0, 1), -1, span) == (0, 0)


def test_span_from_step_and_the_fine_15_count():
    # K = floor((14 STEP + F) / (2 F)), round(7 STEP / F), in 1 to 15, and 15 when F < 1
    assert logic.span_of(20, 14) == 10              # 294 / 28 = 10.5, exactly 10 LSBs
    assert logic.span_of(22, 15) == 10              # 7 x 22 / 15 = 10.27
    assert logic.span_of(15, 14) == 8               # 7.5 rounds up: 224 / 28 = 8
    assert logic.span_of(21, 20) == 7               # 7.35: 314 / 40 = 7.85
    assert logic.span_of(26, 14) == 13              # 13.0: 378 / 28 = 13.5
    assert logic.span_of(40, 10) == 15              # 28, clamped
    assert logic.span_of(1, 30) == 1                # 0.23, clamped: 44 / 60 = 0
    assert logic.span_of(20, 0) == 15 and logic.span_of(20, -3) == 15


def test_zone_width_on_both_sides_of_its_limit():
    # two counts while 5 STEP <= 16 K, a segment LSB of at most 1.6 counts
    assert logic.zone_width(32, 10) == 2 and logic.zone_width(33, 10) == 3
    assert logic.zone_width(16, 5) == 2 and logic.zone_width(17, 5) == 3
    assert [logic.in_zone(e, 2) for e in (-1, 0, 1, 2)] == [False, True, True, False]
    assert [logic.in_zone(e, 3) for e in (-2, -1, 0, 1, 2)] == [False, True, True, True, False]


def test_master_update_picks_one_segment():
    # From level codes a longer master moves the first segment and a shorter one the second; with
    # the first one LSB ahead a longer master moves the second and a shorter one the first.
    level, ahead = ((2, 5), (2, 5)), ((2, 6), (2, 5))
    assert logic.master_move(level, -1, 10) == ((2, 6), (2, 5))
    assert logic.master_move(level, +2, 10) == ((2, 5), (2, 4))
    assert logic.master_move(ahead, -2, 10) == ((2, 6), (2, 6))
    assert logic.master_move(ahead, +2, 10) == ((2, 5), (2, 5))
    # Across a carry at K = 10 the first goes to 3/6 and the second follows. Shorter again from
    # 3/6 over 2/15 gives 3/5 over 2/15, level at position 35 with different codes, so the next
    # longer update moves the first segment.
    assert logic.master_move(((2, 15), (2, 15)), -1, 10) == ((3, 6), (2, 15))
    assert logic.master_move(((3, 6), (2, 15)), -1, 10) == ((3, 6), (3, 6))
    assert logic.master_move(((3, 6), (2, 15)), +2, 10) == ((3, 5), (2, 15))
    assert logic.master_move(((3, 5), (2, 15)), -1, 10) == ((3, 6), (2, 15))


def test_master_update_saturates_without_a_move():
    assert logic.master_move(((0, 0), (0, 0)), +2, 10) is None
    assert logic.master_move(((0, 1), (0, 0)), +2, 10) == ((0, 0), (0, 0))
    assert logic.master_move(((7, 15), (7, 15)), -1, 10) is None
    assert logic.master_move(((7, 15), (7, 14)), -9, 10) is None


def test_big_error_moves_both_segments_two_steps():
    # e = +9 moves both two LSBs shorter, e = +8 still one segment
    assert logic.master_move(((2, 6), (2, 5)), +9, 10) == ((2, 4), (2, 3))
    assert logic.master_move(((2, 6), (2, 5)), +8, 10) == ((2, 5), (2, 5))
    assert logic.master_move(((2, 14), (2, 14)), -9, 10) == ((3, 6), (3, 6))
    # In the ideal loop from 3/14 (1,535 ps) the window reads ceil(68.5 + 11) = 80, e +28. Four
    # LSBs of master, 40 ps, take 4 counts an update until e = 8 at 3/4 (1,335 ps).
    run = model_loop.simulate(ideal_plant(), presets=ideal_presets((3, 14)), max_edges=300)
    masters = [r for r in run.records if r["sel"] == logic.SEL_MASTER]
    assert [r["e"] for r in masters[:8]] == [28, 24, 20, 16, 12, 8, 7, 6]
    assert pairs(masters[5:7]) == [((3, 4), (3, 4)), ((3, 4), (3, 3))]


def test_slave_rule():
    assert logic.slave_move((2, 6), (2, 6), 10) is None
    # within two LSBs the slave takes the code itself, across a carry too (35 to 37 at K = 10)
    assert logic.slave_move((2, 4), (2, 6), 10) == (2, 6)
    assert logic.slave_move((2, 15), (3, 7), 10) == (3, 7)
    assert logic.slave_move((3, 7), (2, 15), 10) == (2, 15)
    # further away it takes two steps
    assert logic.slave_move((0, 0), (2, 10), 10) == (0, 2)
    assert logic.slave_move((2, 14), (2, 9), 10) == (2, 12)
    assert logic.slave_move((1, 14), (3, 0), 10) == (2, 6)
    assert logic.slave_move((2, 1), (1, 0), 12) == (1, 11)
    # 2/5 toward 3/5 at K = 10 is ten LSBs: two steps to 2/7, not the plain coarse step
    assert logic.slave_move((2, 5), (3, 5), 10) == (2, 7)
    for span in (9, 10, 12):
        codes = [(c, f) for c in range(8) for f in range(16)]
        for slave in codes[::5]:
            for target in codes[::3]:
                moved = logic.slave_move(slave, target, span)
                if moved is not None:
                    assert abs(logic.position(moved, span) - logic.position(slave, span)) <= 2


def test_slave_follows_the_second_segment_on_every_other_cycle():
    # Warm start with the slave at 1/0 and the master at 2/14 on both segments. The slave moves two
    # LSBs on every other clk_q edge that arms nothing, from the warm start's own edge on, so it
    # passes the master's settling and reaches B's code (2/12, position 32) at the window reference
    # after the fourth update. From then on it takes B's code one cycle after each move of B.
    run = model_loop.simulate(ideal_plant(), presets=ideal_presets((2, 14), slave=(1, 0)), max_edges=300)
    masters = [r for r in run.records if r["sel"] == logic.SEL_MASTER]
    assert [r["slave"] for r in masters[:4]] == [(1, 6), (1, 10), (1, 14), (2, 8)]
    assert run.records[5]["sel"] == logic.SEL_REF and run.records[5]["slave"] == run.records[5]["master"] == (2, 12)
    assert all(r["slave"] == r["master"] for r in masters[4:10])
    assert run.lock_time is not None and run.records[-1]["slave"] == run.records[-1]["master"]


class StrobeLogic(logic.Logic):
    """The logic with its slave strobe and arm rise kept for every edge."""

    def reset(self):
        super().reset()
        self.strobes = []

    def clock(self, *args, **kwargs):
        armed, record = super().clock(*args, **kwargs)
        self.strobes.append((self.code_wr_s, armed, self.state))
        return armed, record


def test_slave_writes_leave_a_cycle_between_them_and_skip_arming_edges(monkeypatch):
    # code_rt opens once for a request that stays high, so the slave is never written on two edges
    # in a row, nor on an edge that arms the converter.
    kept = []
    monkeypatch.setattr(model_loop, "Logic", lambda: kept.append(StrobeLogic()) or kept[-1])
    run = model_loop.simulate(ideal_plant(), presets=ideal_presets((2, 14), slave=(0, 0)), max_edges=200)
    strobes = kept[0].strobes
    writes = [write for write, _, state in strobes if state == logic.S_TRACK]
    assert run.lock_time is not None and sum(writes) >= 12
    assert not any(first[0] and second[0] for first, second in zip(strobes, strobes[1:]))
    assert not any(write and armed for write, armed, _ in strobes)


def test_one_count_beyond_either_edge_of_the_zone():
    assert logic.beyond_edge(-1, 2) and logic.beyond_edge(2, 2)
    assert not any(logic.beyond_edge(error, 2) for error in (-2, 0, 1, 3))
    assert logic.beyond_edge(-2, 3) and logic.beyond_edge(2, 3)
    assert not any(logic.beyond_edge(error, 3) for error in (-3, -1, 0, 1, 3))


def dithered_plant(offsets, fine_ps=15):
    """The ideal loop with fine codes of fine_ps, whose window references read offsets in turn."""
    plant = ideal_plant()
    plant.segment = blocks.Segment([[(200 + 100 * coarse + fine_ps * fine) * PS for fine in range(16)]
                                    for coarse in range(8)])
    original = plant.conversion
    references = []

    def conversion(sel, codes, trim, start, window=False):
        value, overflow, done = original(sel, codes, trim, start, window)
        if sel == logic.SEL_REF and window:
            value += offsets[len(references) % len(offsets)]
            references.append(value)
        return value, overflow, done

    plant.conversion = conversion
    return plant


def wide_presets(start):
    # 15 ps fine codes: 100 / 15 gives K = 7, a segment LSB of 1.5 counts and, with 5 x 20 against
    # 16 x 7, the zone {0, +1}
    return logic.Presets(period=250, trim=9, n_ref=137, step=20, span=7, master=start, slave=start)


def test_lock_survives_a_window_reference_that_reads_one_count_less_in_turn():
    # A segment LSB of 1.5 counts and N_wr reading 52 and 51 in turn. From 2/8 the master reaches
    # the zone at its fourth update (e 0, 0, 0 against 52), then the reference reads 51 and e = +2
    # lies one count beyond the zone: the master moves once and the quiet count goes on, so LOCK
    # rises after the next quiet update. A move on every such reading kept LOCK low for good.
    run = model_loop.simulate(dithered_plant((0, -1)), presets=wide_presets((2, 8)), max_edges=400)
    masters = [r for r in run.records if r["sel"] == logic.SEL_MASTER and not r["lock"]]
    errors = [r["e"] for r in masters]
    assert errors == [4, 2, 1, 1, 2, 0, 0]
    first = next(index for index, record in enumerate(masters) if record["zone"])
    assert run.lock_time is not None and len(masters) - first <= 8
    assert all(r["zone"] == (0 <= r["e"] <= 1) for r in masters)
    moves = [(a, b) for a, b in zip(pairs(masters), pairs(masters)[1:]) if a != b]
    assert len(moves) == sum(1 for r in masters[:-1] if not r["zone"])


def scripted_plant(errors):
    """The ideal loop whose window master conversions read N_wr (52) plus errors in turn, whatever
    the codes, and 0 once the list has run out."""
    plant = ideal_plant()
    original = plant.conversion
    taken = []

    def conversion(sel, codes, trim, start, window=False):
        value, overflow, done = original(sel, codes, trim, start, window)
        if sel == logic.SEL_MASTER and window:
            value = 52 + (errors[len(taken)] if len(taken) < len(errors) else 0)
            taken.append(value)
        return value, overflow, done

    plant.conversion = conversion
    return plant


def unlocked_errors(errors):
    run = model_loop.simulate(scripted_plant(errors), presets=ideal_presets((2, 10)), max_edges=300)
    assert run.lock_time is not None
    return [r["e"] for r in run.records if r["sel"] == logic.SEL_MASTER and not r["lock"]]


def test_the_move_beyond_the_edge_is_allowed_once_inside_the_quiet_count():
    # Zone {0, +1}. With e = 0, 0, +2, 0, 0 the move at +2 keeps the count at two, and the fifth
    # update is the fourth quiet one. A second move at +2 starts the count over, so four more quiet
    # updates follow it; a move at +3 is no edge move at all.
    assert unlocked_errors([0, 0, 2, 0, 0]) == [0, 0, 2, 0, 0]
    assert unlocked_errors([0, 0, 2, 0, 2]) == [0, 0, 2, 0, 2, 0, 0, 0, 0]
    assert unlocked_errors([0, 0, 3, 0, 0]) == [0, 0, 3, 0, 0, 0, 0]
    assert unlocked_errors([0, 0, -1, 1, 1]) == [0, 0, -1, 1, 1]
    assert unlocked_errors([0, 0, -2, 1, 1]) == [0, 0, -2, 1, 1, 0, 0]


def test_the_move_beyond_the_edge_never_counts_as_quiet():
    # A move at the fourth update leaves the count at three, so the fifth update is the fourth
    # quiet one and LOCK never rises on the edge that follows a move.
    assert unlocked_errors([0, 0, 0, 2, 0]) == [0, 0, 0, 2, 0]


def test_coarse_converts_the_master_three_times():
    # From reset CAL leaves N_ref, so COARSE converts 0/8 (815 ps, 93), 1/8 (1,015 ps, 113) and
    # 1/15 (1,155 ps, 127), all full: STEP 20, F 14, K 10.
    lock, run = model_loop.lock_time(ideal_plant(laps=True))
    coarse = [r for r in run.records if r["state"] == logic.S_COARSE]
    assert kinds(coarse) == [FULL_MASTER] * 3
    assert [r["count"] for r in coarse] == [93, 113, 127]
    assert [r["master"] for r in coarse] == [(0, 8), (1, 8), (1, 15)]
    assert [r["master_a"] for r in coarse] == [(0, 8), (1, 8), (1, 15)]
    track = [r for r in run.records if r["state"] == logic.S_TRACK]
    assert track[0]["span"] == 10 and track[0]["master"] == (2, 8)


def test_coarse_sets_a_three_count_zone_for_a_wide_lsb():
    # Fine codes of 16 ps a segment: 0/8 (911 ps) reads ceil(91.1 + 11) = 103, 1/8 (1,111 ps) 123 and
    # 1/15 (1,335 ps) 145, so STEP 20, F 22 and K = floor(302 / 44) = 6. A segment LSB is then
    # 20 / 12 = 1.67 counts, and 5 x 20 over 16 x 6 gives the zone {-1, 0, +1}.
    plant = ideal_plant(laps=True)
    plant.segment = blocks.Segment([[(200 + 100 * coarse + 16 * fine) * PS for fine in range(16)]
                                    for coarse in range(8)])
    lock, run = model_loop.lock_time(plant)
    assert [r["count"] for r in run.records if r["state"] == logic.S_COARSE] == [103, 123, 145]
    track = [r for r in run.records if r["state"] == logic.S_TRACK and r["sel"] == logic.SEL_MASTER]
    assert {r["span"] for r in track} == {6} and logic.zone_width(20, 6) == 3
    assert all(r["zone"] == (-1 <= r["e"] <= 1) for r in track)
    assert lock is not None and track[-1]["slave"] == track[-1]["master"]


def test_lock_from_reset_with_the_slave_climbing_between_updates():
    # COARSE writes 2/8 and the master reaches the zone at its fifth update. The slave climbs from
    # 0/0 two LSBs on every other cycle from TRACK's first edge and reaches 2/10, position 30, by
    # that update, so LOCK rises 10 ns after the eighth, the fourth quiet one, at 1.04 us, against
    # 1.53 us when the slave moved only on updates.
    lock, run = model_loop.lock_time(ideal_plant(laps=True))
    track = [r for r in run.records if r["state"] == logic.S_TRACK and r["sel"] == logic.SEL_MASTER]
    assert [r["e"] for r in track[:5]] == [-4, -3, -2, -1, 0]
    assert [logic.position(r["slave"], 10) for r in track[:6]] == [10, 14, 18, 22, 30, 30]
    assert [r["lock"] for r in track] == [0] * 8 + [1]
    assert lock == pytest.approx(track[7]["t"] + 10e-9) and lock == pytest.approx(1.04e-6)


def test_selftest_moves_the_master_up_then_down_and_passes():
    # From lock the test centres both segments at 2/8, and the lead source (480 + 127.5 ps) reads
    # ceil(60.75 + 11) = 72, e -65, so both segments take two steps up to 2/10. The lag source reads
    # 261, e +124, and both step back to 2/8. PASS rises, the slave keeps 2/10, and COARSE then
    # converts N_ref first.
    before = model_loop.simulate(ideal_plant(), presets=ideal_presets(), max_edges=600, locked_slots=2)
    run = model_loop.simulate(ideal_plant(), presets=ideal_presets(), max_edges=800, locked_slots=2,
                              selftest_at=before.edges)
    test = [r for r in run.records if r["state"] == logic.S_SELFTEST]
    assert kinds(test) == [FULL_LEAD, (logic.SEL_LAG, 0)]
    assert [r["count"] for r in test] == [72, 261]
    assert pairs(test) == [((2, 8), (2, 8)), ((2, 10), (2, 10))]
    assert all(r["slave"] == (2, 10) and not r["lock"] for r in test)
    following = run.records[run.records.index(test[-1]) + 1]
    assert following["state"] == logic.S_COARSE and following["sel"] == logic.SEL_REF
    assert run.passed and not run.lol and run.records[-1]["lock"]


# ---------------------------------------------------------------- ceiling law

def test_ceiling_law_at_a_bin_edge_from_both_sides():
    step, offset = 10 * PS, 11.25
    edge = (140 - offset) * step
    assert blocks.count(edge - 0.01 * PS, step, offset) == 140
    assert blocks.count(edge + 0.01 * PS, step, offset) == 141
    assert blocks.count(edge - 9.9 * PS, step, offset) == 140
    assert blocks.count(edge - 10.1 * PS, step, offset) == 139


def test_ceiling_law_matches_the_fitted_converter():
    steps = [10 * PS] * 16
    fitted = {"steps": steps, "offset": 12.25}
    for delta in np.linspace(400 * PS, 1400 * PS, 37):
        assert blocks.count(delta, steps[9], 11.25) == tdc_fit.predict(fitted, 9, float(delta))


def test_count_garbled_fails():
    for args in ((float("nan"), 10 * PS, 11), (1e-9, 0.0, 11), (1e-9, 10 * PS, float("inf"))):
        with pytest.raises(blocks.ModelError):
            blocks.count(*args)


# ---------------------------------------------------------------- fit

def synthetic_table(sweep_coarse=3):
    low = np.array([(180 + 95 * c + 2 * c * c) * PS for c in range(8)])
    span = np.array([(130 + 4 * c) * PS for c in range(8)])
    shape = np.array([f / 15 + 0.02 * math.sin(math.pi * f / 15) for f in range(16)])
    delays = low[:, None] + span[:, None] * shape[None, :]
    table = {code: delays[code] for code in fit.segment_codes(sweep_coarse)}
    return table, delays, low, span


def test_segment_fit_recovers_a_synthetic_table():
    table, delays, low, span = synthetic_table()
    segment, figures = fit.fit_segment(table, 3)
    assert np.allclose(segment.delays, delays, rtol=0, atol=1e-16)
    assert figures["min_delay"] == pytest.approx(180 * PS)
    assert figures["coarse_step"] == pytest.approx(np.mean(np.diff(low)))
    assert figures["fine_lsb"] == pytest.approx(np.mean(span) / 15)
    assert figures["fine_reversals"] == 0


def test_segment_fit_garbled_or_missing_fails():
    table, *_ = synthetic_table()
    for damage in ("drop", "nan", "text", "reverse"):
        broken = dict(table)
        if damage == "drop":
            del broken[(5, 15)]
        elif damage == "nan":
            broken[(2, 0)] = float("nan")
        elif damage == "text":
            broken[(3, 7)] = "87p"
        else:
            broken[(6, 0)], broken[(6, 15)] = broken[(6, 15)], broken[(6, 0)]
        with pytest.raises(blocks.ModelError):
            fit.fit_segment(broken, 3)


def test_converter_from_the_ring_and_offset_fit():
    fitted = {"steps": [(16 - 0.8 * k) * PS for k in range(16)], "offset": 11.97, "slow_period": 290.8 * PS,
              "interval": 0.406e-9}
    converter = fit.converter(fitted, tdc_fit.FIT_INTERVAL, 0.4e-9)
    assert converter.offset == pytest.approx(10.97)
    assert converter.front_skew == pytest.approx(6 * PS)
    assert converter.window_delay == pytest.approx(0.4e-9)
    for window in (0.15e-9, float("nan"), "0.4n"):
        with pytest.raises(blocks.ModelError):
            fit.converter(fitted, tdc_fit.FIT_INTERVAL, window)
    assert converter.min_interval == blocks.MIN_INTERVAL
    # a short window converted at 134 ps lowers the shortest interval, and one of 250 ps leaves it
    assert fit.converter(fitted | {"short_interval": 134 * PS}, 0.4e-9, 0.4e-9).min_interval == pytest.approx(134 * PS)
    assert fit.converter(fitted | {"short_interval": 250 * PS}, 0.4e-9, 0.4e-9).min_interval == blocks.MIN_INTERVAL
    with pytest.raises(blocks.ModelError):
        fit.converter(fitted | {"short_interval": -1.0}, 0.4e-9, 0.4e-9)
    del fitted["interval"]
    with pytest.raises(blocks.ModelError):
        fit.converter(fitted, tdc_fit.FIT_INTERVAL, 0.4e-9)


def test_path_fit_and_its_bounds():
    table, *_ = synthetic_table()
    segment, _ = fit.fit_segment(table, 3)
    code = (2, 8)
    figures = {"master": 2 * segment.delay(code) + 260 * PS, "reference": 1.256e-9, "replica": 128 * PS}
    path = fit.path(segment, code, figures, 2.5e-9)
    assert path.master_extra == pytest.approx(260 * PS)
    assert path.ref_skew == pytest.approx(6 * PS)
    for broken in ({**figures, "master": 2 * segment.delay(code) - PS}, {**figures, "replica": float("nan")},
                   {"master": figures["master"], "reference": figures["reference"]}):
        with pytest.raises(blocks.ModelError):
            fit.path(segment, code, broken, 2.5e-9)


# ---------------------------------------------------------------- bench measurements

def square(time, falls, period):
    """1.2 V except for half a period after each fall."""
    falls = np.sort(np.asarray(falls))
    index = np.searchsorted(falls, time, side="right") - 1
    low = (index >= 0) & (time < falls[np.maximum(index, 0)] + period / 2)
    return np.where(low, 0.0, 1.2)


def path_waves(masters, period=2.5e-9, cycles=3, segment=500 * PS, replica=125 * PS, reference=1.255e-9,
               tail=20 * PS, lost=None, order=None):
    """clk_t falling 340 ps after the source's rise, as in the deck, and each stage behind it; the
    line's code changes with the bus schedule of the bench, and every delay is still settling by
    tail exp(-t/12 ns)."""
    codes = list(masters) if order is None else order
    time = np.arange(0, (len(codes) * cycles + 1) * period, 0.1 * PS)
    starts = (np.arange(len(codes) * cycles) + 0.5) * period + 340 * PS
    changes = np.array(model_bench.code_changes(period, codes, cycles))
    groups = np.searchsorted(changes, starts) - 1
    settle = tail * np.exp(-starts / model_bench.FILTER_TAU)
    master = np.array([masters[codes[g]] for g in groups]) - settle
    seg1 = starts + segment - settle / 2
    data = {"time": time, "clk_t": square(time, starts, period), "seg1": square(time, seg1, period),
            "lead": square(time, seg1 + replica, period), "mst": square(time, starts + master, period),
            "clk_c": square(time, starts + reference - settle / 4, period)}
    if lost:
        data[lost] = np.full(time.shape, 1.2)
    return data


SWEEP = {(2, 12): 1265 * PS, (2, 10): 1243 * PS, (2, 14): 1290 * PS}


def test_read_path_finds_each_code_under_the_filter_tail():
    found = model_bench.read_path(path_waves(SWEEP), 2.5e-9, 1.2, list(SWEEP), 3)
    assert found["segment"] == pytest.approx(500 * PS, abs=1.1 * PS)
    assert found["replica"] == pytest.approx(125 * PS, abs=1.1 * PS)
    assert found["reference"] == pytest.approx(1255 * PS, abs=1.1 * PS)
    assert found["master"] == pytest.approx(1265 * PS, abs=1.1 * PS)
    for code, value in SWEEP.items():
        assert found["master_by_code"][code] == pytest.approx(value, abs=1.1 * PS)
    # the last cycle alone still reads short by the tail
    assert found["master_last"] < 1265 * PS - 2 * PS

    # a code measured twice is fitted as one
    order = list(SWEEP) + [(2, 12)]
    found = model_bench.read_path(path_waves(SWEEP, order=order), 2.5e-9, 1.2, order, 3)
    assert list(found["master_by_code"]) == list(SWEEP)
    assert found["master_by_code"][(2, 14)] == pytest.approx(1290 * PS, abs=0.5 * PS)


def test_read_path_missing_edges_or_cycles_fail():
    for name in ("mst", "clk_c", "seg1"):
        with pytest.raises(model_bench.BenchError):
            model_bench.read_path(path_waves(SWEEP, lost=name), 2.5e-9, 1.2, list(SWEEP), 3)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_path(path_waves(SWEEP), 2.5e-9, 1.2, list(SWEEP) + [(3, 0)], 3)


def test_settled_codes_by_hand_in_both_orders():
    times = np.arange(6) * 2.5e-9
    tail = 10 * PS * np.exp(-times / model_bench.FILTER_TAU)
    for first, second in ((100 * PS, 130 * PS), (130 * PS, 100 * PS)):
        values = np.array([first, first, first, second, second, second]) - tail
        found, residual = model_bench.settled_codes(values, [0, 0, 0, 1, 1, 1], times)
        assert found == pytest.approx([first, second], abs=0.01 * PS) and residual < 0.01 * PS
    with pytest.raises(model_bench.BenchError):
        model_bench.settled_codes(values, [0, 0, 0, 2, 2, 2], times)
    with pytest.raises(model_bench.BenchError):
        model_bench.settled_codes(values[:2], [0, 1], times[:2])


def test_settled_codes_with_a_tail_at_each_code_change():
    # Each code draws its own current, so the filter starts a new tail at the change: 12 ps from
    # the start and 8 ps more from the change at 15 ns, read back to 0.01 ps.
    times = np.arange(12) * 2.5e-9
    change = 15e-9
    values = np.where(times < change, 100 * PS, 130 * PS) - 12 * PS * np.exp(-times / model_bench.FILTER_TAU)
    after = times >= change
    values[after] -= 8 * PS * np.exp(-(times[after] - change) / model_bench.FILTER_TAU)
    groups = np.where(after, 1, 0)
    found, residual = model_bench.settled_codes(values, groups, times, tails=[0.0, change])
    assert found == pytest.approx([100 * PS, 130 * PS], abs=0.01 * PS) and residual < 0.01 * PS
    # one tail leaves the second code 8 ps short at its change and misses by more than the residual
    _, one_tail = model_bench.settled_codes(values, groups, times)
    assert one_tail > 1 * PS


def test_coarse_codes_settle_within_their_held_cycles():
    # COARSE's three codes held as in the coarse deck, the first fall after each change left out,
    # under a 12 ps tail from the start and 9 and -6 ps more from the two changes: each settled
    # delay comes back to 0.01 ps, in either order of the codes' delays.
    period = 2.5e-9
    cycles = model_bench.coarse_cycles(period)
    changes = np.array(model_bench.code_changes(period, [(0, 8), (1, 8), (1, 15)], cycles))
    starts = (np.arange(3 * cycles) + 0.5) * period + 340 * PS
    groups = np.searchsorted(changes, starts) - 1
    keep = np.concatenate([[False], groups[1:] == groups[:-1]])
    times, groups = starts[keep], groups[keep]
    tails = [times[0]] + list(changes[1:])
    for levels in ((680 * PS, 875 * PS, 1105 * PS), (1105 * PS, 875 * PS, 680 * PS)):
        values = np.array(levels)[groups] - 12 * PS * np.exp(-(times - times[0]) / model_bench.FILTER_TAU)
        for change, size in zip(changes[1:], (9 * PS, -6 * PS)):
            after = times >= change
            values[after] -= size * np.exp(-(times[after] - change) / model_bench.FILTER_TAU)
        found, residual = model_bench.settled_codes(values, groups, times, tails=tails)
        assert found == pytest.approx(levels, abs=0.01 * PS) and residual < 0.01 * PS


def test_coarse_codes_are_held_longer_at_533_mhz():
    assert model_bench.coarse_cycles(2.5e-9) == 8
    assert model_bench.coarse_cycles(model_bench.PREDICT_PERIOD) == 12


def test_segment_deck_ends_with_its_control_block(tmp_path, monkeypatch):
    # A .meas line makes ngspice run the deck a second time after its control block unless it quits.
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    seen = []

    def run_timed(text, folder, name="deck", *args, **keywords):
        seen.append(text)
        raise model_bench.sim.SimError("stopped after the deck was written")

    monkeypatch.setattr(model_bench.sim, "run_timed", run_timed)
    with pytest.raises(model_bench.sim.SimError):
        model_bench.measure_segment(header, netlist, tmp_path, 2.5e-9, 1.2)
    lines = seen[0].lower().splitlines()
    assert any(line.startswith(".meas") for line in lines)
    assert lines[lines.index(".endc") - 1] == "quit"
    assert sum(line.startswith(".tran") for line in lines) == 1 and any(line.startswith("wrdata") for line in lines)


def test_anchor_rows_by_hand():
    # Rows 0 and 1 of 100 + 80 c + 5 f ps. In place the master is 2 seg + 200 ps and reads 1,140 ps
    # at 0/8 (seg 470 against 140) and 1,430 and 1,640 ps at 1/8 and 1/15 (seg 615 and 720, 15 ps
    # a fine code against 5). Row 0 moves by 330 ps, row 1 is mapped through both, row 2 stays.
    segment = blocks.Segment([[(100 + 80 * coarse + 5 * fine) * PS for fine in range(16)] for coarse in range(8)])
    path = blocks.Path(master_extra=200 * PS, ref_skew=0.0)
    measured = {(0, 8): 1140 * PS, (1, 8): 1430 * PS, (1, 15): 1640 * PS}
    anchored = fit.anchor_rows(segment, path, measured)
    assert anchored.delay((0, 0)) == pytest.approx(430 * PS) and anchored.delay((0, 8)) == pytest.approx(470 * PS)
    assert anchored.delay((1, 8)) == pytest.approx(615 * PS) and anchored.delay((1, 15)) == pytest.approx(720 * PS)
    assert anchored.delay((1, 0)) == pytest.approx(495 * PS)
    assert anchored.delay((2, 3)) == pytest.approx(275 * PS)
    with pytest.raises(blocks.ModelError):
        fit.anchor_rows(segment, path, {(1, 8): 1430 * PS, (1, 15): 1400 * PS})
    with pytest.raises(blocks.ModelError):
        fit.anchor_rows(segment, path, {(0, 8): 150 * PS})


def test_sweep_codes_walk_the_logics_carry():
    # A borrow from 3/0 goes to fine K - 1: 2/8 at K = 9 and 2/9 at K = 10.
    walk, codes = model_bench.sweep_codes((3, 1), 9, reach=4)
    assert walk == [(2, 6), (2, 7), (2, 8), (3, 0), (3, 1), (3, 2), (3, 3), (3, 4), (3, 5)]
    assert codes == [(3, 1), (2, 8), (3, 3), (2, 6), (3, 5), (3, 1)]
    walk, codes = model_bench.sweep_codes((3, 1), 10, reach=4)
    assert walk[:3] == [(2, 7), (2, 8), (2, 9)] and codes[1] == (2, 9)
    # a carry from 2/15 goes to fine 16 - K, 3/6 at K = 10
    walk, _ = model_bench.sweep_codes((2, 14), 10, reach=2)
    assert walk == [(2, 12), (2, 13), (2, 14), (2, 15), (3, 6)]
    walk, codes = model_bench.sweep_codes((0, 1), 10, reach=4)
    assert walk[0] == (0, 0) and codes == [(0, 1), (0, 3), (0, 5), (0, 1)]


def test_carry_codes_take_both_sides_and_the_far_row_back_past_the_centre():
    # From 2/11 at K = 7 the fifth move up carries from 2/15 to 3/9, and the way back stays in
    # row 3 for seven moves, past 3/4 (the centre's place) to 3/2.
    beyond, measured = model_bench.carry_codes((2, 11), 7)
    assert beyond == [(2, 15), (3, 9), (3, 8), (3, 7), (3, 6), (3, 5), (3, 4), (3, 3), (3, 2)]
    assert measured == [(2, 15), (3, 9), (3, 7), (3, 5), (3, 3)]
    measured_up = measured
    # a borrow from 3/0 to 2/8 at K = 9, the way back up row 2
    beyond, measured = model_bench.carry_codes((3, 1), 9)
    assert beyond == [(3, 0), (2, 8), (2, 9), (2, 10), (2, 11), (2, 12)]
    assert measured == [(3, 0), (2, 8), (2, 10), (2, 12)]
    # one way only: the carry lies above 2/11, so the way down finds none
    assert model_bench.carry_codes((2, 11), 7, directions=(1,))[1] == measured_up
    assert model_bench.carry_codes((2, 11), 7, directions=(-1,)) == ([], [])
    assert model_bench.carry_codes((2, 11), 7, directions=()) == ([], [])
    assert [model_bench.start_direction(period) for period in (2.5e-9, 1e-6 / 533)] == [1, -1]
    # no carry within reach, and none past the line's ends
    assert model_bench.carry_codes((1, 7), 7, reach=7) == ([], [])
    assert model_bench.carry_codes((0, 1), 10, reach=1) == ([], [])
    assert model_bench.carry_codes((2, 11), 7, reach=4) == ([], [])


def test_measured_lines_hold_the_far_row_of_a_carry(tmp_path, monkeypatch):
    # In place each segment is 200 + 84 c + 13 f ps and the rest of the line 250 ps, while the
    # bench table says 200 + 100 c + 10 f. clk_c falls 1,255 ps after clk_t, so the line locks near
    # 2/10, five moves under the carry from 2/15. A run from above comes back down row 3, where the
    # bench table's fine step is 3 ps short; measured in place, the model must hold the line's own
    # delays there, within a tenth of a ps between measured codes.
    def line(code):
        return (200 + 84 * code[0] + 13 * code[1]) * PS

    lines, _ = far_row_lines(tmp_path, monkeypatch, 250, directions=(1, -1))
    assert lines["path_carries"]
    far = [code for code in lines["path_walk"] if code[0] == lines["path_code"][0] + 1]
    assert len(far) >= 6 and (lines["path_code"][0], 15) in lines["path_walk"]
    measured = lines["path_figures"]["master_by_code"]
    assert sum(code in measured for code in far) >= 3
    for code in far:
        model = 2 * lines["segment"].delay(code) + lines["path"].master_extra
        assert model == pytest.approx(2 * line(code) + 250 * PS, abs=0.1 * PS)


def far_row_lines(tmp_path, monkeypatch, rest, directions=(1,)):
    """measure_lines on a line of 200 + 84 c + 13 f ps a segment in place and rest ps besides, with a
    bench table of 200 + 100 c + 10 f ps, and the folders and codes of its path decks."""
    def line(code):
        return (200 + 84 * code[0] + 13 * code[1]) * PS

    bench = {code: (200 + 100 * code[0] + 10 * code[1]) * PS
             for code in fit.segment_codes(model_bench.SWEEP_COARSE)}
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    seen = []

    def measure_path(header, netlist, folder, period, codes, vdd, cycles=model_bench.PATH_CYCLES,
                     tail_each_code=False):
        seen.append((Path(folder).name, [tuple(code) for code in codes]))
        masters = {tuple(code): 2 * line(code) + rest * PS for code in codes}
        return {"master_by_code": masters, "master": masters[tuple(codes[0])], "segment": line(codes[0]),
                "replica": 125 * PS, "reference": period / 2 + 5 * PS}, 1.0

    monkeypatch.setattr(model_bench, "measure_segment", lambda *args: (bench, 1.0))
    monkeypatch.setattr(model_bench, "measure_path", measure_path)
    lines = model_bench.measure_lines(header, tmp_path / "cells.spice", tmp_path, 2.5e-9, directions=directions)
    return lines, seen


def test_a_first_sweep_far_from_the_coarse_decks_lock_code_waits_for_its_far_row(tmp_path, monkeypatch):
    # With 450 ps besides the segments the coarse deck's rest of the line puts the lock code in
    # row 1, while the guessed 300 ps put the first sweep round 2/8, with the carry from 2/15 above
    # it. That sweep is made without its far row, and the second, round 1/10, with its own.
    lines, seen = far_row_lines(tmp_path, monkeypatch, 450)
    assert [name for name, _ in seen] == ["coarse", "path1_walk", "path2"]
    assert seen[1][1] == [(2, 8), (2, 6), (2, 10), (2, 4), (2, 12), (2, 8)]
    assert seen[2][1][:3] == [(1, 10), (1, 15), (2, 9)]
    assert lines["sweeps"] == 2 and lines["path_carries"]
    # with 250 ps the lock code lies near 2/8 and the first sweep holds its far row at once
    lines, seen = far_row_lines(tmp_path, monkeypatch, 250)
    assert [name for name, _ in seen] == ["coarse", "path1"]
    assert seen[1][1][1:3] == [(2, 15), (3, 9)] and lines["sweeps"] == 1


def test_a_first_sweep_kept_without_its_far_row_is_measured_again_with_it(tmp_path, monkeypatch):
    # The coarse deck's lock code is made to lie three rows up, but the sweep round 2/8 keeps the
    # lock code, so 2/8 is measured again with the far row of the carry from 2/15.
    found = iter([((2, 8), 10), ((5, 8), 10)])
    monkeypatch.setattr(model_bench, "nominal_lock", lambda *args: next(found, ((2, 8), 10)))
    lines, seen = far_row_lines(tmp_path, monkeypatch, 250)
    assert [name for name, _ in seen] == ["coarse", "path1_walk", "path1"]
    assert (2, 15) not in seen[1][1] and seen[2][1][1:3] == [(2, 15), (3, 6)]
    assert lines["sweeps"] == 1 and lines["path_carries"]


def test_path_in_place_replaces_the_walk_and_moves_its_rows():
    # Bench table 200 + 100 c + 10 f ps; in place the master steps 24 ps a code (12 a segment)
    # around 2/12, where the line less its segments is 1,265 - 2 x 520 = 225 ps. 2/13 lies between
    # measured codes, (1289 - 225)/2 = 532 ps; 2/15 beyond them takes the in-place step from 2/14,
    # (1313 + 24 - 225)/2 = 556 ps; 2/7 the bench's 470 ps less the 8 ps change at 2/8.
    table = [[(200 + 100 * coarse + 10 * fine) * PS for fine in range(16)] for coarse in range(8)]
    segment = blocks.Segment(table)
    walk = [(2, f) for f in range(8, 16)]
    measured = {(2, 12): 1265 * PS, (2, 10): 1217 * PS, (2, 14): 1313 * PS, (2, 8): 1169 * PS}
    figures = {"master_by_code": measured, "reference": 1.256e-9, "replica": 128 * PS}
    corrected, path = fit.path_in_place(segment, walk, figures, 2.5e-9)
    assert path.master_extra == pytest.approx(225 * PS)
    assert path.ref_skew == pytest.approx(6 * PS)
    assert corrected.delay((2, 13)) == pytest.approx(532 * PS)
    assert corrected.delay((2, 15)) == pytest.approx(556 * PS)
    assert corrected.delay((2, 7)) == pytest.approx(462 * PS)
    assert corrected.delay((3, 0)) == pytest.approx(500 * PS)
    shuffled = {(2, 12): measured[(2, 12)], (2, 10): measured[(2, 14)], (2, 14): measured[(2, 10)]}
    for broken in ({**figures, "master_by_code": shuffled}, {**figures, "master_by_code": {(5, 0): 1.2e-9}},
                   {**figures, "master_by_code": {}}, {k: v for k, v in figures.items() if k != "replica"}):
        with pytest.raises(blocks.ModelError):
            fit.path_in_place(segment, walk, broken, 2.5e-9)


def test_path_in_place_across_a_borrow_that_lengthens_the_line():
    # The master line in place at tt (path deck by hand, schematic): 2/7 is longer than 3/0, so the
    # borrow from 3/0 to 2/8 lengthens the line. Row 3 steps 27.45, 25.7 and 29.3 ps a fine code,
    # 27.48 ps on average, which 2/8 takes from 2/7: 1,110.9 + 27.48 = 1,138.38 ps. That sweep
    # borrowed to fine 8, which the logic does at K = 9.
    table = [[(200 + 100 * coarse + 10 * fine) * PS for fine in range(16)] for coarse in range(8)]
    segment = blocks.Segment(table)
    walk, _ = model_bench.sweep_codes((3, 2), 9)
    measured = {(3, 2): 1158.8 * PS, (3, 0): 1103.9 * PS, (3, 4): 1210.2 * PS, (2, 7): 1110.9 * PS,
                (3, 6): 1268.8 * PS}
    figures = {"master_by_code": measured, "reference": 1.2496e-9, "replica": 134 * PS}
    corrected, path = fit.path_in_place(segment, walk, figures, 2.5e-9)
    extra = 1158.8 * PS - 2 * 520 * PS
    assert path.master_extra == pytest.approx(extra)
    assert 2 * corrected.delay((2, 8)) + extra == pytest.approx(1138.38 * PS, abs=0.01 * PS)
    assert 2 * corrected.delay((3, 1)) + extra == pytest.approx((1103.9 + 1158.8) / 2 * PS)


def ideal_fit_and_lines():
    plant = ideal_plant()
    # The fit's window conversions start the master with clk_c, so their go rises lie D apart.
    converter_fit = {"steps": [10 * PS] * 16, "offset": 12.0, "slow_period": 300 * PS, "trim": 9,
                     "interval": WINDOW}
    return converter_fit, {"segment": plant.segment, "path": plant.path}


def test_predicted_start_of_the_ideal_loop():
    # N_ref 137 and N_T ceil(250 + 11) = 261, so OFFSET = 13. STEP is N(1/8) - N(0/8): masters of
    # 1,015 and 815 ps read 113 and 93, 20 counts. 1/15 (1,155 ps) reads 127, so F = 14 and
    # K = floor((280 + 14) / 28) = 10, and 5 x 20 <= 16 x 10 gives the two-count zone. N_wr 52. At
    # 2/10 on both segments the master is 1,255 ps, on clk_c, and reads 52 (e 0); 2/11 over 2/10
    # reads e +1, inside the zone but 10 ps off, and 2/10 over 2/9 e -1, outside it.
    converter_fit, lines = ideal_fit_and_lines()
    start = model_bench.predict_start(converter_fit, lines, 2.5e-9)
    assert (start["n_ref"], start["offset"], start["step"], start["n_wr"]) == (137, 13, 20, 52)
    assert (start["span"], start["zone"]) == (10, 2)
    assert start["master_a"] == start["master"] == start["slave"] == (2, 10) and start["error"] == 0
    assert start["fine_counts"] == pytest.approx(2.0) and start["lsb_counts"] == pytest.approx(1.0)
    assert start["trim"] == 9 and start["cal_trim"] == 8 and start["cold_master"] == (2, 10)


def test_predicted_start_follows_the_path_and_fails_without_lock():
    converter_fit, lines = ideal_fit_and_lines()
    longer = blocks.Path(master_extra=275 * PS, ref_skew=5 * PS)
    start = model_bench.predict_start(converter_fit, dict(lines, path=longer), 2.5e-9)
    assert start["master_a"] == start["master"] == (2, 9)
    # With 265 ps of path 2/10 over 2/9 (500 + 490 + 265 = 1,255 ps) sits on clk_c, e 0; 2/9 on both
    # reads e -1 and 2/10 on both e +1, 10 ps off, so the first segment rests one LSB ahead.
    between = blocks.Path(master_extra=265 * PS, ref_skew=5 * PS)
    start = model_bench.predict_start(converter_fit, dict(lines, path=between), 2.5e-9)
    assert (start["master_a"], start["master"], start["slave"], start["error"]) == ((2, 10), (2, 9), (2, 9), 0)
    # a 1 ps step reads past the counter's top on the reference
    with pytest.raises(blocks.ModelError):
        model_bench.predict_start(dict(converter_fit, steps=[1 * PS] * 16), lines, 2.5e-9)


def test_window_delay_from_the_fit():
    converter_fit, _ = ideal_fit_and_lines()
    assert model_bench.window_delay(converter_fit) == pytest.approx(WINDOW)
    assert model_bench.window_delay(dict(converter_fit, interval=565 * PS)) == pytest.approx(565 * PS)
    for bad in (None, 0.0, -1 * PS, 2e-9):
        with pytest.raises(model_bench.BenchError):
            model_bench.window_delay(dict(converter_fit, interval=bad))
    # A longer D moves the window counts by D over the step and leaves N_ref alone.
    plant = model_bench.plant(converter_fit, ideal_fit_and_lines()[1], 2.5e-9, laps=False)
    longer = model_bench.plant(dict(converter_fit, interval=WINDOW + 100 * PS), ideal_fit_and_lines()[1], 2.5e-9,
                               laps=False)
    full = [p.conversion(logic.SEL_REF, None, 9, 0.0)[0] for p in (plant, longer)]
    window = [p.conversion(logic.SEL_REF, None, 9, 0.0, window=True)[0] for p in (plant, longer)]
    assert full[0] == full[1] and window[1] - window[0] == 10


def test_window_error_of_both_segments_at_one_code():
    # 2/10 on both segments puts the master on clk_c (e 0); one LSB of both is 20 ps, two counts
    converter_fit, lines = ideal_fit_and_lines()
    assert model_bench.window_error(converter_fit, lines, 2.5e-9, (2, 10)) == 0
    assert model_bench.window_error(converter_fit, lines, 2.5e-9, (2, 11)) == 2
    assert model_bench.window_error(converter_fit, lines, 2.5e-9, (2, 8)) == -4
    assert model_bench.window_error(converter_fit, lines, 2.5e-9, (2, 11), second=(2, 10)) == 1
    assert model_bench.window_error(converter_fit, lines, 2.5e-9, (2, 10), second=(2, 9)) == -1
    with pytest.raises(logic.LogicError):
        model_bench.window_error(converter_fit, lines, 2.5e-9, (8, 0))


def test_drift_header_moves_the_temperature_inward(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_ss\n.temp 125\n.param vdd=1.14\n")
    assert model_bench.drift_temp(125.0) == 115.0
    assert model_bench.drift_temp(-40.0) == -30.0
    assert model_bench.drift_temp(27.0) == 37.0
    moved = model_bench.drift_header(header, tmp_path, 115.0)
    assert model_bench.header_temp(moved) == 115.0 and ".param vdd=1.14" in moved.read_text()
    header.write_text(".lib models mos_ss\n.param vdd=1.14\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.drift_header(header, tmp_path, 115.0)


# ---------------------------------------------------------------- comparison

def test_trace_error_on_a_known_pair():
    assert compare.trace_error_pct([6, 4, 2, 0], [5, 5, 3, -1]) == pytest.approx(20.0)
    assert compare.trace_error_pct([5, 5, 3, -1], [6, 4, 2, 0]) == pytest.approx(100 / 6)
    assert compare.trace_error_pct([-6, -2, 1, 1, 1], [-6, -2, 1]) == 0.0
    with pytest.raises(blocks.ModelError):
        compare.trace_error_pct([6, 5], [6, 5, 2])
    with pytest.raises(blocks.ModelError):
        compare.trace_error_pct([0, 0], [0, 0])


def test_read_updates_of_the_loop_bench():
    text = (CASES / "model_loop_tt_400.txt").read_text()
    settle = compare.read_updates(text)
    assert len(settle) == 10
    assert compare.master_errors(settle) == [6, 5, 2, -1, -1, -1, -1, -1]
    assert settle[7]["sel"] == logic.SEL_LEAD and settle[8]["sel"] == logic.SEL_REF
    assert settle[0]["t"] == pytest.approx(145.6e-9) and settle[3]["master"] == (2, 12)
    transistor = compare.read_updates(text, "transistor")
    assert [r["e"] for r in transistor] == [5]
    text = (CASES / "model_loop_tt_533.txt").read_text()
    assert compare.master_errors(compare.read_updates(text)) == [-6, -2, 1, 1, 1, 1, 1]


def test_read_updates_with_two_master_codes():
    text = ("settling update 1: 95.6 ns, window master, count 70, e +14, master 3/9 and 3/9, slave 2/12, lock 0, lol 0\n"
            "settling update 2: 125.6 ns, window master, count 64, e +8, master 3/7 and 3/7, slave 3/4, lock 0, lol 0\n")
    records = compare.read_updates(text)
    assert [r["e"] for r in records] == [14, 8]
    assert records[1]["master_a"] == (3, 7) and records[1]["master"] == (3, 7) and records[1]["slave"] == (3, 4)


def test_read_updates_garbled_fails():
    text = (CASES / "model_loop_tt_400.txt").read_text()
    for broken in (text.replace("count 146", "count x46"), text.replace("settling update 3:", "settling update 4:"),
                   text.replace("e +2,", "e 2,")):
        with pytest.raises(blocks.ModelError):
            compare.read_updates(broken)


def test_first_correction_against_the_transistor_run():
    records = [{"sel": logic.SEL_MASTER, "e": 6, "zone": 0}]
    assert compare.first_correction(records, {"error": 5, "sign": -1}) == (pytest.approx(20.0), True)
    assert compare.first_correction(records, {"error": 5, "sign": 1})[1] is False
    # The zone is set from STEP and SPAN, so e = -1 moves the code in a two-count zone and not in
    # a three-count one.
    records = [{"sel": logic.SEL_MASTER, "e": -1, "zone": 0}]
    assert compare.first_correction(records, {"error": -2, "sign": 1}) == (pytest.approx(50.0), True)
    records = [{"sel": logic.SEL_MASTER, "e": -1, "zone": 1}]
    assert compare.first_correction(records, {"error": -2, "sign": 0})[1] is True
    with pytest.raises(blocks.ModelError):
        compare.first_correction(records, {"error": 5})


def test_model_reproduces_the_ideal_loop_it_is_compared_with():
    # 10 ps less path starts the model at e = +7, one update behind the run's 8, 7, 6 ... at every
    # update. A shift the other way would start it at +9, past the eight counts that move both
    # segments twice.
    plant = ideal_plant()
    run = model_loop.simulate(plant, presets=ideal_presets(), max_edges=200)
    run_errors = compare.master_errors(run.records)[:6]
    shifted = ideal_plant()
    shifted.path.master_extra -= 10 * PS
    model = model_loop.simulate(shifted, presets=ideal_presets(), max_edges=200)
    assert compare.trace_error_pct(compare.master_errors(run.records), run_errors) == 0.0
    assert compare.trace_error_pct(compare.master_errors(model.records), run_errors) == pytest.approx(100 / 8)


# ---------------------------------------------------------------- bench flow

def test_bench_flow_on_the_ideal_blocks(tmp_path, monkeypatch):
    # Every deck is replaced by the ideal loop's answer, so the flow from the fits to the figures
    # runs as under signoff: lock at 2/10 at 400 MHz, where the master is 1,255 ps.
    plant = ideal_plant()
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    rings = {"steps": [10 * PS] * 16, "slow": 300 * PS, "fast": [290 * PS] * 16, "tmax": 4 * PS, "cpu_s": 1.0}
    converter_fit = {"steps": [10 * PS] * 16, "offset": 12.0, "slow_period": 300 * PS, "trim": 9,
                     "interval": WINDOW, "converter_step": 10 * PS, "ring_steps": [10 * PS] * 16,
                     "short_interval": WINDOW - 160 * PS, "cpu_s": 2.0}
    monkeypatch.setattr(tdc_fit, "ring_steps", lambda *args: rings)
    monkeypatch.setattr(tdc_fit, "pick_trim", lambda *args: 9)
    monkeypatch.setattr(tdc_fit, "fit_converter", lambda *args: converter_fit)
    table = {code: plant.segment.delay(code) for code in fit.segment_codes(model_bench.SWEEP_COARSE)}
    monkeypatch.setattr(model_bench, "measure_segment", lambda *args: (table, 3.0))
    seen = []

    def measure_path(header, netlist, folder, period, codes, vdd, cycles=model_bench.PATH_CYCLES,
                     tail_each_code=False):
        seen.append((period, list(codes)))
        masters = {tuple(code): plant.master_delay((code, code)) for code in codes}
        return {"master_by_code": masters, "master": masters[tuple(codes[0])],
                "segment": plant.segment.delay(tuple(codes[0])), "replica": 127.5 * PS,
                "reference": period / 2 + 5 * PS}, 4.0

    monkeypatch.setattr(model_bench, "measure_path", measure_path)
    # D of 405 ps keeps the window counts half a count from a bin edge, where the estimated ring and
    # reference jitter would flip them and walk the master out of the two-count zone.
    monkeypatch.setattr(model_bench, "WINDOW_DELAY", WINDOW)
    figures, failed_note = model_bench.run_bench(header, tmp_path / "cells.spice", tmp_path)
    assert failed_note is None
    assert figures["short_window_ps"] == pytest.approx(245)
    assert figures["start_400_master"] == "2/10" and figures["start_400_master_a"] == "2/10"
    assert figures["start_400_n_wr"] == 52 and figures["start_400_n_ref"] == 137
    assert (figures["start_400_step"], figures["start_400_span"], figures["start_400_zone"]) == (20, 10, 2)
    assert figures["start_400_lsb_counts"] == pytest.approx(1.0)
    # the first sweep centres on 2/8, where the model locks with 300 ps of guessed path (5 ps from
    # clk_c), and 2/10 lies two moves from it, inside the sweep, so no second sweep is made
    assert figures["path_code"] == "2/8" and figures["path_sweeps"] == 1
    assert figures["master_extra_ps"] == pytest.approx(255)
    assert figures["inplace_fine_lsb_ps"] == pytest.approx(10)
    assert figures["lock_time_us"] < 2 and figures["relock_updates"] == 0
    assert figures["lock_code"] == "2/10" and figures["lock_span"] == 10
    # 533 MHz: clk_c at 943.1 ps. The guessed path of 300 ps puts the first sweep round 0/12, but
    # with the measured 255 ps COARSE picks coarse 1 and the model locks with the second segment at
    # 1/5, off that walk, so a second sweep is made round it. 1/5 over 1/4 (350 + 340 + 255 = 945 ps)
    # reads ceil(40.69 + 11) = 52, e 0, 1.9 ps from clk_c. 1/4 on both reads e -1, outside the
    # zone, and 1/5 on both e +1, 11.9 ps from clk_c.
    # Each period first takes COARSE's codes in place, which on the ideal line move no row.
    assert [period for period, _ in seen] == [2.5e-9, 2.5e-9, model_bench.PREDICT_PERIOD, model_bench.PREDICT_PERIOD,
                                              model_bench.PREDICT_PERIOD, 2.5e-9]
    assert seen[0][1] == seen[2][1] == [(0, 8), (1, 8), (1, 15)]
    assert seen[3][1][0] == (0, 12) and seen[4][1][0] == (1, 5)
    assert figures["start_533_cold_master"] == "1/5"
    assert (figures["start_533_master_a"], figures["start_533_master"]) == ("1/5", "1/4")
    assert figures["start_533_error"] == 0


def test_bench_with_no_calibratable_trim_reports_no_lock(tmp_path, monkeypatch):
    # Steps of 12 to 27 ps at every trim: calibration accepts none, so the lock time is infinite and
    # no deck after the rings is run.
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    rings = {"steps": [(12 + trim) * PS for trim in range(16)], "slow": 300 * PS,
             "fast": [(288 - trim) * PS for trim in range(16)], "tmax": 4 * PS, "cpu_s": 1.0}
    monkeypatch.setattr(tdc_fit, "ring_steps", lambda *args: rings)

    def no_more_decks(*args, **kwargs):
        raise AssertionError("a deck after the rings was run")

    monkeypatch.setattr(tdc_fit, "fit_converter", no_more_decks)
    monkeypatch.setattr(model_bench, "measure_lines", no_more_decks)
    figures, failed_note = model_bench.run_bench(header, tmp_path / "cells.spice", tmp_path)
    assert figures["lock_time_us"] == math.inf and figures["relock_updates"] == math.inf
    assert figures["cal_fail"] == 1
    assert "9 to 10.8 ps" in failed_note and "CAL_FAIL" in failed_note


def test_bench_with_a_failed_ring_deck_still_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")

    def broken(*args):
        raise tdc_fit.FitError("ring slow swings 0.300 V, it does not oscillate")

    monkeypatch.setattr(tdc_fit, "ring_steps", broken)
    with pytest.raises(tdc_fit.FitError):
        model_bench.run_bench(header, tmp_path / "cells.spice", tmp_path)


def test_a_fine_step_over_the_dead_zone_never_locks_and_says_where():
    # Fine codes of 40 ps a segment move the master 4 counts for one segment's LSB. COARSE reads
    # 0/8 (1,315 ps) as 143, 1/8 (1,515 ps) as 163 and 1/15 (2,075 ps) as 219, so STEP is 20, F is 56,
    # K = floor((280 + 56) / 112) = 3 and, with 5 x 20 over 16 x 3, the zone is three counts wide.
    # It jumps to coarse 0. With 275 ps of path, 0/7 on both segments (1,235 ps) reads
    # ceil((1235 + 405 - 1255)/10 + 11) = 50, e -2, and 0/8 over 0/7 (1,275 ps) 54, e +2, so the
    # master cycles between them and LOCK never rises.
    plant = ideal_plant(laps=True)
    plant.segment = blocks.Segment([[(200 + 100 * coarse + 40 * fine) * PS for fine in range(16)]
                                    for coarse in range(8)])
    plant.path = blocks.Path(master_extra=275 * PS, ref_skew=5 * PS)
    lock, run = model_loop.lock_time(plant)
    assert lock is None
    coarse = [r["count"] for r in run.records if r["state"] == logic.S_COARSE]
    assert coarse[:3] == [143, 163, 219] and run.masters()[-1]["span"] == 3
    message = model_bench.no_lock(run)
    assert "0/7 and 0/7, 0/8 and 0/7" in message and "e -2, +2" in message
    assert model_bench.nominal_lock(plant.segment, plant.path, 2.5e-9)[0] == (0, 7)


def test_agreement_in_ps_against_a_run_of_the_model_itself():
    # The ideal loop from 2/14 on both segments. Its own updates agree to 0 %, and a run whose
    # first master error in ps reads 5 ps more disagrees by 5 ps over that first error.
    plant = ideal_plant()
    converter_fit = {"steps": [10 * PS] * 16, "offset": 12.0, "slow_period": 300 * PS, "interval": WINDOW}
    lines = {"segment": plant.segment, "path": plant.path}
    presets = ideal_presets()
    records = model_bench.model_errors(converter_fit, lines, 2.5e-9, presets, 6)
    masters = [record for record in records if record["sel"] == logic.SEL_MASTER]
    run_ps = model_bench.master_errors_ps(model_bench.plant(converter_fit, lines, 2.5e-9, laps=False), records)
    assert len(run_ps) == len(masters)
    # 2/14 on both: 2 x 540 + 255 - 1,255 = 80 ps
    assert run_ps[0] == pytest.approx(80.0)
    result = model_bench.agreement(converter_fit, lines, 2.5e-9, presets, masters, run_ps=run_ps)
    assert result["settle_error_pct"] == pytest.approx(0.0) and result["model_error_pct"] == pytest.approx(0.0)
    moved = [run_ps[0] + 5.0] + run_ps[1:]
    result = model_bench.agreement(converter_fit, lines, 2.5e-9, presets, masters, run_ps=moved)
    assert result["settle_error_pct"] == pytest.approx(100 * 5.0 / 85.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.agreement(converter_fit, lines, 2.5e-9, presets, masters, run_ps=run_ps[:-1])
