# ---------------------------------------------------------------------------
# test_loopcheck.py   lock and static-error figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import loopcheck
from benches.waves import WaveError

PERIOD = 2500.0


def edges(delay, cycles=40, start=0.0):
    clk = start + PERIOD * np.arange(cycles)
    return clk, clk + delay


def test_static_error_sign_and_size():
    clk, out = edges(PERIOD / 4 + 12.0)
    assert loopcheck.static_error(clk, out, PERIOD, 16) == pytest.approx(12.0)
    clk, out = edges(PERIOD / 4 - 25.0)
    assert loopcheck.static_error(clk, out, PERIOD, 16) == pytest.approx(-25.0)


def test_static_error_uses_the_last_cycles():
    clk, out = edges(PERIOD / 4)
    out[:20] += 300.0
    assert loopcheck.static_error(clk, out, PERIOD, 16) == pytest.approx(0.0)
    assert loopcheck.static_error(clk, out, PERIOD, 40) == pytest.approx(150.0)


def test_static_error_needs_enough_edges():
    clk, out = edges(PERIOD / 4, cycles=5)
    with pytest.raises(WaveError):
        loopcheck.static_error(clk, out, PERIOD, 16)
    with pytest.raises(WaveError):
        loopcheck.static_error([], out, PERIOD, 1)


def test_missing_input_edges_fail():
    clk, out = edges(PERIOD / 4)
    with pytest.raises(WaveError):
        loopcheck.phase_delays(clk[::3], out, PERIOD)


def lock_case(lock_at, change_at=None, drift=0.0, cycles=60):
    time = np.arange(0, PERIOD * cycles, 10.0)
    lock = np.where(time >= lock_at, 1.2, 0.0)
    code = np.zeros_like(time)
    if change_at is not None:
        code[time >= change_at] = 1.2
    clk, out = edges(PERIOD / 4, cycles)
    out = out + drift * np.arange(cycles) / cycles
    return time, lock, [code], clk, out


def test_lock_held_to_the_end():
    time, lock, buses, clk, out = lock_case(40 * PERIOD)
    locked, when = loopcheck.lock_held(time, lock, buses, clk, out, PERIOD, 0.6, 4, 5.0)
    assert locked and when == pytest.approx(40 * PERIOD, abs=10)


def test_code_change_after_lock_is_no_lock():
    time, lock, buses, clk, out = lock_case(30 * PERIOD, change_at=45 * PERIOD)
    assert not loopcheck.lock_held(time, lock, buses, clk, out, PERIOD, 0.6, 4, 5.0)[0]
    time, lock, buses, clk, out = lock_case(30 * PERIOD, change_at=20 * PERIOD)
    assert loopcheck.lock_held(time, lock, buses, clk, out, PERIOD, 0.6, 4, 5.0)[0]


def test_drifting_output_is_no_lock():
    time, lock, buses, clk, out = lock_case(10 * PERIOD, drift=60.0)
    assert not loopcheck.lock_held(time, lock, buses, clk, out, PERIOD, 0.6, 4, 5.0)[0]


def test_lock_that_falls_or_never_rises():
    time, lock, buses, clk, out = lock_case(10 * PERIOD)
    lock[time > 50 * PERIOD] = 0.0
    assert loopcheck.lock_held(time, lock, buses, clk, out, PERIOD, 0.6, 4, 5.0) == (False, pytest.approx(10 * PERIOD, abs=10))
    assert loopcheck.lock_held(time, np.zeros_like(time), buses, clk, out, PERIOD, 0.6, 4, 5.0) == (False, None)


def test_lock_too_late_to_judge():
    time, lock, buses, clk, out = lock_case(58 * PERIOD)
    assert not loopcheck.lock_held(time, lock, buses, clk, out, PERIOD, 0.6, 4, 5.0)[0]


def test_missing_output_pulses_after_lock():
    time, lock, buses, clk, out = lock_case(10 * PERIOD)
    out = np.delete(out, [30, 31, 32])
    assert not loopcheck.lock_held(time, lock, buses, clk, out, PERIOD, 0.6, 4, 5.0)[0]


# ---------------------------------------------------------------- conversion records

CONV_TEXT = """ngspice noise
CONV t_ps=120000 sel=1 win=1 count=150 e=6 coarse_m1=2 fine_m1=8 coarse_m2=2 fine_m2=7 coarse_s=2 fine_s=7 lock=0 lol=0 state=3
other line
CONV t_ps=160000 sel=0 win=0 count=144 e=0 coarse_m1=2 fine_m1=6 coarse_m2=2 fine_m2=6 coarse_s=2 fine_s=7 lock=1 lol=0 state=3
"""


def test_conversions_are_read_in_order():
    records = loopcheck.conversions(CONV_TEXT)
    assert [r["count"] for r in records] == [150, 144]
    assert records[0]["e"] == 6 and records[1]["lock"] == 1 and records[0]["fine_m1"] == 8
    assert records[0]["fine_m2"] == 7


def test_garbled_conversion_line_fails():
    with pytest.raises(WaveError):
        loopcheck.conversions("CONV t_ps=1 sel=1 win=1 count=x e=0 coarse_m1=0 fine_m1=0 coarse_m2=0 fine_m2=0 "
                              "coarse_s=0 fine_s=0 lock=0 lol=0 state=3")
    with pytest.raises(WaveError):
        loopcheck.conversions("CONV t_ps=1 sel=1 win=1 count=3 e=0 coarse_m=0 fine_m=0 coarse_s=0 fine_s=0 lock=0 lol=0 state=3")
    with pytest.raises(WaveError):
        loopcheck.conversions("CONV t_ps=1 sel=1 count=3")


def test_step_sign_both_ways_and_across_a_carry():
    # positions at 10 LSBs a coarse step: (2, 15) is 35, (3, 6) is 36, (3, 0) is 30, (2, 9) is 29
    assert loopcheck.step_sign([(2, 7), (2, 7)], [(2, 7), (2, 6)], 10) == -1
    assert loopcheck.step_sign([(2, 6), (2, 6)], [(2, 7), (2, 6)], 10) == 1
    assert loopcheck.step_sign([(2, 15), (2, 15)], [(3, 6), (2, 15)], 10) == 1
    assert loopcheck.step_sign([(3, 0), (3, 0)], [(3, 0), (2, 9)], 10) == -1
    assert loopcheck.step_sign([(3, 4), (3, 4)], [(3, 4), (3, 4)], 10) == 0
    # a coarse step up with the fine code down by more than the span is shorter
    assert loopcheck.step_sign([(2, 15), (2, 15)], [(3, 2), (3, 2)], 12) == -1
    with pytest.raises(WaveError):
        loopcheck.step_sign([(8, 0)], [(2, 0)], 10)
    with pytest.raises(WaveError):
        loopcheck.step_sign([(2, 0)], [(2, 1)], 0)


def test_largest_step_inside_the_window():
    time = np.concatenate([np.arange(0, 100, 50.0), np.arange(100, 200, 4.0), np.arange(200, 400, 50.0)])
    assert loopcheck.largest_step(time, 110, 190) == pytest.approx(4.0)
    assert loopcheck.largest_step(time, 60, 190) == pytest.approx(50.0)
    with pytest.raises(WaveError):
        loopcheck.largest_step(time, 110, 500)
