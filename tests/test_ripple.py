# ---------------------------------------------------------------------------
# test_ripple.py   ripple bench measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import ripple
from benches.waves import WaveError

VDD = 1.2
PERIOD = 2.5e-9
EDGE = 100e-12


def pulses(rises, width=PERIOD / 2, stop=None, step=2e-12):
    """Trapezoid pulses of EDGE ramps rising at the given times, sampled every step."""
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise, 0.0), (rise + EDGE, VDD), (rise + width, VDD), (rise + width + EDGE, 0.0)]
    stop = stop or rises[-1] + 2 * PERIOD
    time = np.arange(0.0, stop, step)
    points = np.array(corners)
    return time, np.interp(time, points[:, 0], points[:, 1])


def record(delays, period=PERIOD, start=1e-9, filter_ripple=0.0, filter_level=1.16):
    """A record with one CLK90 rise a cycle, delays[k] after the k-th CLK rise."""
    delays = np.asarray(delays, dtype=float)
    clock_rises = start + period * np.arange(delays.size + 1)
    stop = clock_rises[-1] + period
    time, clock = pulses(clock_rises, width=period / 2, stop=stop)
    _, output = pulses(clock_rises[:-1] + delays, width=period / 2, stop=stop)
    vddf = filter_level + filter_ripple * np.sin(2 * np.pi * 20e6 * time)
    return {"time": time, "clk": clock, "clk90": output, "vddf": vddf}


def sine_delays(count, mean=625e-12, amplitude=10e-12, period=PERIOD):
    phase = 2 * np.pi * 20e6 * period * np.arange(count)
    return mean + amplitude * np.sin(phase)


# ---------------------------------------------------------------- cycle delays

def test_cycle_delays_of_a_known_modulation():
    delays = sine_delays(45)
    data = record(delays)
    starts, found = ripple.cycle_delays(data["time"], data["clk"], data["clk90"], VDD / 2)
    assert found == pytest.approx(delays, abs=0.05e-12)
    assert starts.size == 45
    assert starts[1] - starts[0] == pytest.approx(PERIOD, abs=1e-15)


def test_cycle_delays_fail_on_a_missing_output_edge():
    data = record(sine_delays(20))
    gap = (data["time"] > 20e-9) & (data["time"] < 23.2e-9)
    data["clk90"][gap] = 0.0
    with pytest.raises(WaveError, match="0 CLK90 rises"):
        ripple.cycle_delays(data["time"], data["clk"], data["clk90"], VDD / 2)


def test_cycle_delays_fail_on_an_extra_output_edge():
    data = record(sine_delays(20))
    runt = (data["time"] > 13.2e-9) & (data["time"] < 13.3e-9)
    data["clk90"][runt] = VDD
    with pytest.raises(WaveError, match="2 CLK90 rises"):
        ripple.cycle_delays(data["time"], data["clk"], data["clk90"], VDD / 2)


def test_cycle_delays_fail_without_a_clock():
    data = record(sine_delays(20))
    with pytest.raises(WaveError):
        ripple.cycle_delays(data["time"], np.zeros_like(data["time"]), data["clk90"], VDD / 2)


# ---------------------------------------------------------------- peak to peak

def test_peak_to_peak_in_both_orders():
    starts = np.arange(45) * PERIOD
    rising = np.linspace(600e-12, 630e-12, 45)
    assert ripple.peak_to_peak(rising, starts, 100e-9) == pytest.approx(30e-12)
    assert ripple.peak_to_peak(rising[::-1], starts, 100e-9) == pytest.approx(30e-12)


def test_peak_to_peak_of_a_sine_is_twice_its_amplitude():
    delays = sine_delays(45, amplitude=12e-12)
    assert ripple.peak_to_peak(delays, np.arange(45) * PERIOD, 100e-9) == pytest.approx(24e-12, rel=0.02)


def test_peak_to_peak_fails_on_a_short_record():
    with pytest.raises(WaveError, match="span"):
        ripple.peak_to_peak(sine_delays(30), np.arange(30) * PERIOD, 100e-9)


def test_peak_to_peak_fails_on_a_missing_delay():
    delays = sine_delays(45)
    delays[3] = np.nan
    with pytest.raises(WaveError):
        ripple.peak_to_peak(delays, np.arange(45) * PERIOD, 100e-9)


# ---------------------------------------------------------------- drift and cycle means

def test_half_drift_keeps_its_sign():
    rising = np.linspace(620e-12, 630e-12, 40)
    assert ripple.half_drift(rising) == pytest.approx(5.128e-12, rel=0.01)
    assert ripple.half_drift(rising[::-1]) == pytest.approx(-5.128e-12, rel=0.01)


def test_cycle_means_of_a_known_ramp():
    time = np.linspace(0, 10e-9, 1001)
    value = time * 1e8
    means = ripple.cycle_means(time, value, [0, 2e-9, 6e-9])
    assert means == pytest.approx([0.1, 0.4])


def test_cycle_means_fail_outside_the_record():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(WaveError):
        ripple.cycle_means(time, time, [5e-9, 12e-9])


# ---------------------------------------------------------------- figures

def test_figures_of_known_records():
    rippled = record(sine_delays(45, amplitude=10e-12), filter_ripple=0.011)
    quiet = record(sine_delays(45, mean=624e-12, amplitude=0.1e-12))
    result = ripple.figures(rippled, quiet, VDD, PERIOD)
    assert result["jitter_pp_ps"] == pytest.approx(20.0, rel=0.02)
    assert result["floor_pp_ps"] == pytest.approx(0.2, rel=0.05)
    assert result["delay_ps"] == pytest.approx(624.0, abs=0.05)
    assert result["quarter_error_ps"] == pytest.approx(-1.0, abs=0.05)
    assert result["filter_ripple_mv"] == pytest.approx(22.0, rel=0.05)
    assert result["filter_drop_mv"] == pytest.approx(40.0, abs=0.1)
    assert result["cycles"] == 45


def test_figures_fail_when_the_records_are_swapped():
    rippled = record(sine_delays(45), filter_ripple=0.011)
    quiet = record(sine_delays(45, amplitude=0.1e-12))
    with pytest.raises(WaveError, match="without ripple"):
        ripple.figures(quiet, rippled, VDD, PERIOD)


def test_figures_fail_on_another_clock_period():
    fast = 1e-6 / 533
    rippled = record(sine_delays(60, period=fast), period=fast, filter_ripple=0.011)
    quiet = record(sine_delays(60, amplitude=0.1e-12, period=fast), period=fast)
    with pytest.raises(WaveError, match="clock period"):
        ripple.figures(rippled, quiet, VDD, PERIOD)


def test_analysis_seconds_are_read_and_required():
    text = "Total analysis time (seconds) = 212.5\nnoise\nTotal analysis time (seconds) = 190.25\n"
    assert ripple.analysis_seconds(text) == [212.5, 190.25]
    with pytest.raises(WaveError):
        ripple.analysis_seconds("Total elapsed time (seconds) = 3.0\n")


# ---------------------------------------------------------------- main

def write_record(path, data):
    columns = []
    for name in ripple.VECTORS:
        columns += [data["time"], data[name]]
    np.savetxt(path, np.column_stack(columns))


def test_main_prints_the_figures(tmp_path, capsys):
    write_record(tmp_path / "ripple.txt", record(sine_delays(45), filter_ripple=0.011))
    write_record(tmp_path / "quiet.txt", record(sine_delays(45, amplitude=0.1e-12)))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 100.0\nTotal analysis time (seconds) = 90.0\n")
    assert ripple.main(["--dir", str(tmp_path), "--vdd", "1.2", "--mhz", "400"]) == 0
    printed = capsys.readouterr().out
    assert "jitter_pp_ps = 20.0" in printed
    assert "cpu_s = 190.000" in printed


def test_main_fails_on_a_missing_record(tmp_path):
    write_record(tmp_path / "ripple.txt", record(sine_delays(45), filter_ripple=0.011))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 100.0\n")
    assert ripple.main(["--dir", str(tmp_path), "--vdd", "1.2", "--mhz", "400"]) == 1


def test_main_fails_on_a_garbled_record(tmp_path):
    write_record(tmp_path / "ripple.txt", record(sine_delays(45), filter_ripple=0.011))
    (tmp_path / "quiet.txt").write_text("0 0.1 0 0.2\nnot a number\n")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 100.0\n")
    assert ripple.main(["--dir", str(tmp_path), "--vdd", "1.2", "--mhz", "400"]) == 1


def test_main_fails_without_a_frequency(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_FCLK_MHZ", raising=False)
    write_record(tmp_path / "ripple.txt", record(sine_delays(45), filter_ripple=0.011))
    write_record(tmp_path / "quiet.txt", record(sine_delays(45, amplitude=0.1e-12)))
    assert ripple.main(["--dir", str(tmp_path), "--vdd", "1.2"]) == 1


# ---------------------------------------------------------------- lock code and deck

def ideal_lines():
    # Segment 200 + 100 c + 10 f ps, 255 ps of replicas and clk_c 1,255 ps after clk_t at 400 MHz,
    # so both segments at 2/10 put the master exactly on clk_c.
    from model import blocks
    delays = [[(200 + 100 * coarse + 10 * fine) * 1e-12 for fine in range(16)] for coarse in range(8)]
    return {"segment": blocks.Segment(delays), "cpu_s": 12.5,
            "path": blocks.Path(master_extra=255e-12, ref_skew=5e-12)}


def test_lock_code_is_the_models_predicted_slave_code(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(ripple.model_bench, "measure_lines",
                        lambda header, netlist, folder, period, directions: seen.append((period, directions))
                        or ideal_lines())
    assert ripple.lock_code("header", "netlist", tmp_path, PERIOD) == ((2, 10), 12.5)
    assert seen == [(PERIOD, ())]
    # 20 ps more of replicas moves the lock one LSB of both segments down, to 2/9
    longer = dict(ideal_lines(), path=ripple.blocks.Path(master_extra=275e-12, ref_skew=5e-12))
    monkeypatch.setattr(ripple.model_bench, "measure_lines", lambda *args, **keywords: longer)
    assert ripple.lock_code("header", "netlist", tmp_path, PERIOD)[0] == (2, 9)


DECK_TEMPLATE = """ripple test deck
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../analog/clk_rx.spice
.include ../analog/rx_stage.spice
.param vdd        = 1.2
.param fclk_mhz   = 400
.param code = 44
.end
"""


def test_deck_text_takes_the_corner_and_sets_the_code(tmp_path, monkeypatch):
    monkeypatch.setattr(ripple.sim, "kit_cells", lambda names, netlist: "* kit cells\n")
    text = ripple.deck_text(DECK_TEMPLATE, "/h/header.spice", "/n/cells.spice", 1.14, 533, (3, 6))
    lines = text.splitlines()
    assert lines[0] == "ripple test deck"
    assert lines[1:4] == [".include /h/header.spice", ".include /n/cells.spice", "* kit cells"]
    assert ".lib" not in text and "stdcell" not in text and "../analog" not in text
    assert ".param vdd = 1.14" in lines and ".param fclk_mhz = 533" in lines
    # 3/6 is 3 x 16 + 6; a swapped coarse and fine would give 99
    assert ".param code = 54" in lines


def test_deck_text_fails_on_a_missing_line_or_code(monkeypatch):
    monkeypatch.setattr(ripple.sim, "kit_cells", lambda names, netlist: "")
    with pytest.raises(WaveError):
        ripple.deck_text(DECK_TEMPLATE.replace(".param code = 44\n", ""), "h", "n", 1.2, 400, (2, 12))
    with pytest.raises(WaveError):
        ripple.deck_text(DECK_TEMPLATE + ".param code = 12\n", "h", "n", 1.2, 400, (2, 12))
    with pytest.raises(ripple.logic.LogicError):
        ripple.deck_text(DECK_TEMPLATE, "h", "n", 1.2, 400, (8, 0))


def test_bench_fails_without_a_frequency(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FCLK_MHZ", raising=False)
    assert ripple.main(["--corner", "tt"]) == 1
