# ---------------------------------------------------------------------------
# test_segment.py   delay segment bench measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import segment, sim

PERIOD = 1.876e-9
VDD = 1.2


def square(time, edges, start_high):
    """A waveform with 20 ps linear edges at the given times, alternating from start_high."""
    value = np.full(time.shape, VDD if start_high else 0.0)
    level = start_high
    for edge in edges:
        ramp = np.clip((time - edge) / 20e-12 + 0.5, 0, 1)
        value = np.where(time >= edge - 10e-12, (1 - ramp) * VDD if level else ramp * VDD, value)
        level = not level
    return value


def line(count=6, fall_delay=300e-12, rise_delay=180e-12, skip=None, extra=None, high=0.4):
    """Input with a high phase of the given share, output late by fall_delay on falling and
    rise_delay on rising."""
    time = np.arange(0, (count + 1) * PERIOD, 1e-12)
    rises = 0.5e-9 + PERIOD * np.arange(count)
    falls = rises + high * PERIOD
    in_edges = np.sort(np.concatenate([rises, falls]))
    out_edges = np.sort(np.concatenate([rises + rise_delay, falls + fall_delay]))
    if skip is not None:
        out_edges = np.delete(out_edges, [2 * skip, 2 * skip + 1])
    if extra is not None:
        out_edges = np.sort(np.concatenate([out_edges, [extra, extra + 40e-12]]))
    return time, square(time, in_edges, False), square(time, out_edges, False), falls


# ---------------------------------------------------------------- edge pairing

def test_delay_is_falling_to_falling():
    time, vin, vout, falls = line()
    starts, delays = segment.cycle_delays(time, vin, vout, VDD / 2)
    assert np.allclose(starts, falls, atol=0.5e-12)
    assert np.allclose(delays, 300e-12, atol=0.5e-12)


def test_inverted_output_is_not_taken_for_the_delay():
    time, vin, vout, _ = line()
    _, delays = segment.cycle_delays(time, vin, VDD - vout, VDD / 2)
    assert not np.allclose(delays, 300e-12, atol=20e-12)


def test_swapped_input_and_output_fail_or_differ():
    time, vin, vout, _ = line()
    try:
        _, delays = segment.cycle_delays(time, vout, vin, VDD / 2)
    except segment.MeasureError:
        return
    assert not np.allclose(delays, 300e-12, atol=20e-12)


def test_missing_output_edge_fails():
    time, vin, vout, _ = line(skip=3)
    with pytest.raises(segment.MeasureError):
        segment.cycle_delays(time, vin, vout, VDD / 2)


def test_extra_output_pulse_fails():
    falls = line()[3]
    time, vin, vout, _ = line(extra=falls[2] + 600e-12)
    with pytest.raises(segment.MeasureError):
        segment.cycle_delays(time, vin, vout, VDD / 2)


def test_rising_delay_is_rising_to_rising():
    time, vin, vout, falls = line()
    starts, delays = segment.cycle_delays(time, vin, vout, VDD / 2, "rise")
    assert np.allclose(starts, falls - 0.4 * PERIOD, atol=0.5e-12)
    assert np.allclose(delays, 180e-12, atol=0.5e-12)


def test_missing_rising_edge_fails():
    time, vin, vout, _ = line(skip=2)
    with pytest.raises(segment.MeasureError):
        segment.cycle_delays(time, vin, vout, VDD / 2, "rise")


def test_flat_output_fails():
    time, vin, _, _ = line()
    with pytest.raises(segment.MeasureError):
        segment.cycle_delays(time, vin, np.zeros_like(vin), VDD / 2)


# ---------------------------------------------------------------- figures

def table(steps, spans, first=150.0):
    low = first + np.concatenate([[0.0], np.cumsum(steps)])
    codes = {}
    for coarse in range(8):
        codes[(coarse, 0)] = low[coarse] * 1e-12
        codes[(coarse, 15)] = (low[coarse] + spans[coarse]) * 1e-12
    return codes


def test_figures_known_answer():
    steps = [90, 92, 94, 96, 98, 100, 102]
    spans = [120, 121, 122, 123, 124, 125, 126, 127]
    result = segment.figures(table(steps, spans))
    assert result["min_delay_ps"] == pytest.approx(150.0)
    assert result["max_delay_ps"] == pytest.approx(150.0 + sum(steps) + 127)
    assert result["coarse_step_ps"] == pytest.approx(102.0)
    assert result["fine_span_steps"] == pytest.approx(120 / 102)
    assert result["fine_span_worst_coarse"] == 0


@pytest.mark.parametrize("largest, narrow", [(1, 6), (5, 2)])
def test_figures_pick_the_worst_in_either_order(largest, narrow):
    steps = [90.0] * 7
    steps[largest] = 110.0
    spans = [130.0] * 8
    spans[narrow] = 115.0
    result = segment.figures(table(steps, spans))
    assert result["coarse_step_ps"] == pytest.approx(110.0)
    assert result["coarse_step_min_ps"] == pytest.approx(90.0)
    assert result["fine_span_steps"] == pytest.approx(115.0 / 110.0)
    assert result["fine_span_worst_coarse"] == narrow


def test_figures_missing_code_fails():
    codes = table([90] * 7, [120] * 8)
    del codes[(4, 15)]
    with pytest.raises(segment.MeasureError):
        segment.figures(codes)


def test_figures_garbled_delay_fails():
    codes = table([90] * 7, [120] * 8)
    codes[(2, 0)] = float("nan")
    with pytest.raises(segment.MeasureError):
        segment.figures(codes)


def test_figures_dead_coarse_code_fails():
    with pytest.raises(segment.MeasureError):
        segment.figures(table([0] * 7, [120] * 8))


def edge_tables(fall_lsb=10.0, rise_lsb=10.0, skew=-40.0, slow_coarse=None, slow_lsb=None):
    fall, rise = {}, {}
    for coarse in range(8):
        rise_step = slow_lsb if coarse == slow_coarse else rise_lsb
        for fine in (0, 15):
            fall[(coarse, fine)] = (200.0 + 90 * coarse + fall_lsb * fine) * 1e-12
            rise[(coarse, fine)] = (200.0 + skew + 90 * coarse + rise_step * fine) * 1e-12
    return fall, rise


def test_edge_figures_known_answer():
    result = segment.edge_figures(*edge_tables(fall_lsb=10.0, rise_lsb=13.0, skew=-40.0))
    assert result["fall_c0_f0_ps"] == pytest.approx(200.0)
    assert result["rise_c0_f0_ps"] == pytest.approx(160.0)
    assert result["fall_c7_f15_ps"] == pytest.approx(200.0 + 630 + 150)
    assert result["rise_c7_f15_ps"] == pytest.approx(160.0 + 630 + 195)
    assert result["fine_lsb_fall_ps"] == pytest.approx(10.0)
    assert result["fine_lsb_rise_ps"] == pytest.approx(13.0)
    assert result["lsb_ratio_worst"] == pytest.approx(1.3)
    assert result["edge_skew_min_ps"] == pytest.approx(-40.0)
    assert result["edge_skew_max_ps"] == pytest.approx(5.0)


@pytest.mark.parametrize("coarse, lsb", [(1, 7.0), (6, 14.0), (6, 7.0), (1, 14.0)])
def test_edge_figures_pick_the_worst_ratio_in_either_order(coarse, lsb):
    other = 6 if coarse == 1 else 1
    fall, rise = edge_tables(rise_lsb=11.0, slow_coarse=coarse, slow_lsb=lsb)
    rise[(other, 15)] = rise[(other, 0)] + 15 * 11.5e-12
    result = segment.edge_figures(fall, rise)
    assert result["lsb_ratio_worst_coarse"] == coarse
    assert result["lsb_ratio_worst"] == pytest.approx(lsb / 10.0)


def test_edge_figures_swapped_edges_change_the_sign():
    fall, rise = edge_tables(skew=-40.0)
    assert segment.edge_figures(rise, fall)["edge_skew_max_ps"] == pytest.approx(40.0)


def test_edge_figures_missing_or_garbled_fails():
    fall, rise = edge_tables()
    del rise[(3, 15)]
    with pytest.raises(segment.MeasureError):
        segment.edge_figures(fall, rise)
    fall, rise = edge_tables()
    fall[(5, 0)] = float("nan")
    with pytest.raises(segment.MeasureError):
        segment.edge_figures(fall, rise)
    fall, rise = edge_tables(rise_lsb=0.0)
    with pytest.raises(segment.MeasureError):
        segment.edge_figures(fall, rise)


def test_fine_sweep_lsb_and_reversals():
    delays = (300.0 + 8.0 * np.arange(16)) * 1e-12
    result = segment.fine_sweep(delays)
    assert result["fine_lsb_ps"] == pytest.approx(8.0)
    assert result["fine_reversals"] == 0
    delays[9] = delays[7]
    result = segment.fine_sweep(delays)
    assert result["fine_reversals"] == 1
    assert result["fine_lsb_min_ps"] == pytest.approx(-8.0)


def test_fine_sweep_garbled_fails():
    with pytest.raises(segment.MeasureError):
        segment.fine_sweep([300e-12, float("nan"), 310e-12])
    with pytest.raises(segment.MeasureError):
        segment.fine_sweep([300e-12])


# ---------------------------------------------------------------- inputs

def test_garbled_wave_file_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.0 0.0 0.0 0.0\n1e-10 0.6 1e-10\n2e-10 1.2 2e-10 garbage\n")
    with pytest.raises(sim.SimError):
        segment.read_waves(garbled, VDD)
    with pytest.raises(sim.SimError):
        segment.read_waves(tmp_path / "waves.txt", VDD)


def test_missing_signoff_inputs_exit_nonzero(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert segment.main([]) != 0


# ---------------------------------------------------------------- schedule and read-back

def test_schedule_reads_each_word_one_cycle_after_its_write():
    writes, groups = segment.schedule()
    for name, cycles in groups.items():
        for cycle in cycles:
            carried = next(word for word in reversed(writes[:cycle]) if word not in (None, segment.HOLD))
            if isinstance(name[0], int):
                assert carried == name
            elif name[0] == "sweep":
                assert carried == (3, name[1])
            else:
                assert carried == (7, 15)
    words = [word for word in writes if word not in (None, segment.HOLD)]
    assert all(abs(a[0] - b[0]) <= 1 for a, b in zip(words, words[1:]))


def test_read_back_finds_edges_and_fails_on_a_gap():
    starts = np.array([segment.input_fall(cycle, PERIOD) + 90e-12 for cycle in range(6)])
    delays = np.arange(6) * 10e-12 + 200e-12
    found = segment.read_back(starts, delays, {"a": [2, 4], "b": [5]}, PERIOD)
    assert np.allclose(found["a"], [220e-12, 240e-12])
    assert np.allclose(found["b"], [250e-12])
    with pytest.raises(segment.MeasureError):
        segment.read_back(starts, delays, {"a": [8]}, PERIOD)


def test_read_back_with_offset_takes_the_rise_before_the_fall():
    rises = np.array([segment.input_fall(cycle, PERIOD) - PERIOD / 2 + 70e-12 for cycle in range(6)])
    delays = np.arange(6) * 10e-12 + 150e-12
    found = segment.read_back(rises, delays, {"a": [3]}, PERIOD, offset=-PERIOD / 2)
    assert np.allclose(found["a"], [180e-12])
    with pytest.raises(segment.MeasureError):
        segment.read_back(rises, delays, {"a": [3]}, PERIOD)


def test_gated_jumps_counts_captures():
    steady = np.array([513.0, 513.2, 513.3, 513.3]) * 1e-12
    assert segment.gated_jumps(steady, 3e-12) == 0
    jumped = np.array([513.0, 506.0, 506.1, 620.0]) * 1e-12
    assert segment.gated_jumps(jumped, 3e-12) == 2
    with pytest.raises(segment.MeasureError):
        segment.gated_jumps([513e-12, float("nan")], 3e-12)


# ---------------------------------------------------------------- capture sweep

def test_pulse_faults_clean_line():
    from benches import segment_capture
    time, vin, vout, falls = line(count=8, high=0.5, rise_delay=300e-12)
    window = (falls[0] - 1e-10, falls[-1] + 1e-10)
    assert segment_capture.pulse_faults(time, vin, vout, VDD, PERIOD, window) == (0, 0)


def test_pulse_faults_counts_missing_and_runt():
    from benches import segment_capture
    time, vin, vout, falls = line(count=8, high=0.5, rise_delay=300e-12, skip=4)
    window = (falls[0] - 1e-10, falls[-1] + 1e-10)
    runts, missing = segment_capture.pulse_faults(time, vin, vout, VDD, PERIOD, window)
    assert missing == 1
    time, vin, vout, falls = line(count=8, high=0.5, rise_delay=300e-12, extra=falls[3] + 700e-12)
    runts, missing = segment_capture.pulse_faults(time, vin, vout, VDD, PERIOD, window)
    assert missing == 0 and runts >= 1


def test_pulse_faults_counts_a_short_swing():
    from benches import segment_capture
    time, vin, vout, falls = line(count=8, high=0.5, rise_delay=300e-12)
    high_phase = (time > falls[3] + PERIOD / 2) & (time < falls[4] + 400e-12)
    vout = np.where(high_phase, np.minimum(vout, 0.7 * VDD), vout)
    window = (falls[0] - 1e-10, falls[-1] + 1e-10)
    assert segment_capture.pulse_faults(time, vin, vout, VDD, PERIOD, window) == (1, 0)


def test_classify_and_missing_clock():
    from benches import segment_capture
    labels = segment_capture.classify([300e-12, 395e-12, 350e-12], 300e-12, 395e-12)
    assert list(labels) == [0, 1, -1]
    with pytest.raises(segment.MeasureError):
        segment_capture.classify([300e-12], 300e-12, 300e-12)
    with pytest.raises(segment.MeasureError):
        segment_capture.edge_after(np.array([1e-9, 3e-9]), np.array([1.1e-9]), PERIOD)
    lag = segment_capture.edge_after(np.array([1e-9, 3e-9]), np.array([1.1e-9, 3.2e-9]), PERIOD)
    assert np.allclose(lag, [0.1e-9, 0.2e-9])


def test_close_times_from_falling_edges_only():
    from benches import segment_capture
    time, vin, _, falls = line(count=6, high=0.5)
    rises = falls + np.array([150, 150, 240, 150, 150, 150]) * 1e-12
    clock = square(time, np.sort(np.concatenate([rises, rises + 300e-12])), False)
    delay = segment_capture.close_times(time, vin, clock, VDD, PERIOD / 2)
    assert np.allclose(delay, [150e-12, 150e-12, 240e-12, 150e-12, 150e-12, 150e-12], atol=1e-12)
    with pytest.raises(segment.MeasureError):
        segment_capture.close_times(time, VDD - vin, clock, VDD, PERIOD / 2)


@pytest.mark.parametrize("late", [1, 4])
def test_close_times_worst_in_either_order_and_gated_cycles(late):
    from benches import segment_capture
    time, vin, _, falls = line(count=6, high=0.5)
    lags = np.full(falls.size, 120e-12)
    lags[late] = 310e-12
    rises = np.delete(falls + lags, 2 if late != 2 else 3)
    clock = square(time, np.sort(np.concatenate([rises, rises + 200e-12])), False)
    delay = segment_capture.close_times(time, vin, clock, VDD, PERIOD / 2)
    assert delay.size == falls.size - 1
    assert np.max(delay) == pytest.approx(310e-12, abs=1e-12)


def test_close_times_without_clock_fails():
    from benches import segment_capture
    time, vin, _, _ = line(count=6, high=0.5)
    with pytest.raises(segment.MeasureError):
        segment_capture.close_times(time, vin, np.zeros_like(vin), VDD, PERIOD / 2)
    with pytest.raises(waves_error()):
        segment_capture.close_times(time, vin, np.full(vin.shape, np.nan), VDD, PERIOD / 2)


def waves_error():
    from benches import waves
    return waves.WaveError


def test_deck_solves_with_klu(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text(".subckt dl_segment in out\n.ends\n")
    writes, _ = segment.schedule(settle=2, gated=2)
    text = segment.deck(header, netlist, 1.876e-9, writes)
    options = [line.split()[1:] for line in text.splitlines() if line.lower().startswith(".option")]
    assert options == [["method=trap", "klu"]]
