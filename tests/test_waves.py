# ---------------------------------------------------------------------------
# test_waves.py   edge-time helpers
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import waves


def ramp_clock(period=1000.0, edge=100.0, cycles=4, step=1.0):
    time = np.arange(0, period * cycles, step)
    phase = np.mod(time, period)
    value = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return time, 1.2 * value


def test_rise_and_fall_times_of_a_known_clock():
    time, value = ramp_clock()
    rises = waves.crossings(time, value, 0.6, "rise")
    falls = waves.crossings(time, value, 0.6, "fall")
    assert rises == pytest.approx([50, 1050, 2050, 3050], abs=0.01)
    assert falls == pytest.approx([550, 1550, 2550, 3550], abs=0.01)


def test_delay_keeps_its_sign():
    time, value = ramp_clock()
    late = np.interp(time - 137.0, time, value, left=0)
    rises = waves.crossings(time, value, 0.6, "rise")
    later = waves.crossings(time, late, 0.6, "rise")
    assert waves.delays(rises, later)[:3] == pytest.approx([137] * 3, abs=0.05)
    assert waves.delays(later, rises)[:3] == pytest.approx([863] * 3, abs=0.05)


def test_edge_rate_of_a_ramp():
    time, value = ramp_clock(edge=100.0)
    assert waves.edge_rate(time, value, 0.24, 0.96, "rise") == pytest.approx([60] * 4, abs=0.05)
    assert waves.edge_rate(time, value, 0.24, 0.96, "fall") == pytest.approx([60] * 4, abs=0.05)


def test_garbled_waveforms_fail():
    with pytest.raises(waves.WaveError):
        waves.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(waves.WaveError):
        waves.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(waves.WaveError):
        waves.crossings([0], [0], 0.5)
    with pytest.raises(waves.WaveError):
        waves.crossings([0, 1], [0, 1], 0.5, "sideways")
    with pytest.raises(waves.WaveError):
        waves.edge_rate([0, 1, 2], [0, 0, 0], 0.2, 0.8)


def test_following_marks_missing_events():
    assert np.isnan(waves.following([5.0], [1.0, 2.0])[0])
    assert waves.following([1.5, 0.0], [1.0, 2.0]).tolist() == [2.0, 1.0]
