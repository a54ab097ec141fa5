# ---------------------------------------------------------------------------
# test_noise.py   random jitter estimate measurements
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from benches import noise

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 2.5e-9
VDD = 1.2


# ---------------------------------------------------------------- band

def test_band_of_flicker_below_half_the_clock():
    # S = K/f up to half the clock, nothing folds: rms^2 = K ln(266 / 1)
    frequency = np.geomspace(1e5, 266.5e6, 200)
    k = 1e-24
    rms = noise.band_rms(frequency, k / frequency, clock=533e6)
    assert rms == pytest.approx(np.sqrt(k * np.log(266.0)), rel=1e-3)


def test_band_of_white_noise_folds_and_stops_at_half_the_clock():
    # 400 MHz: the band ends at 200 MHz, and 0.2 to 10 GHz folds into it, 199/200 of it in band
    frequency = np.geomspace(1e5, 10e9, 300)
    density = 1e-36
    rms = noise.band_rms(frequency, np.full(frequency.size, density), clock=400e6)
    expected = density * (199e6 + (10e9 - 200e6) * 199 / 200)
    assert rms == pytest.approx(np.sqrt(expected), rel=1e-3)


def test_band_fails_on_a_density_that_misses_the_band():
    frequency = np.geomspace(2e6, 1e9, 50)
    with pytest.raises(noise.MeasureError, match="band"):
        noise.band_rms(frequency, np.ones(50) * 1e-36, clock=533e6)


def test_band_fails_on_a_negative_or_unordered_density():
    frequency = np.geomspace(1e5, 1e10, 50)
    density = np.full(50, 1e-36)
    density[10] = -1e-36
    with pytest.raises(noise.MeasureError, match="negative"):
        noise.band_rms(frequency, density, clock=533e6)
    with pytest.raises(noise.MeasureError, match="rising"):
        noise.band_rms(frequency[::-1], np.abs(density), clock=533e6)


# ---------------------------------------------------------------- window

def flat_window(count=9, flat=40e-12, ramp=5e-12):
    times = np.linspace(ramp, ramp + flat, count)
    return times, (0.0, flat + 2 * ramp)


def test_window_response_at_low_frequency_is_the_area_times_the_density():
    # h = 2 ps/fC over a 40 ps top with 5 ps ramps: area 2e3 s/C * 45 ps
    times, (start, end) = flat_window()
    frequency = np.array([1e6, 1e7])
    psd = np.full((times.size, 2), 4e-22)
    response = noise.window_response(times, np.full(times.size, 2e3), psd, frequency, start, end)
    assert np.abs(response) == pytest.approx(2e3 * 45e-12 * 2e-11, rel=1e-3)


def test_window_response_keeps_the_sign_of_the_sensitivity():
    times, (start, end) = flat_window(count=10)
    sensitivity = np.where(np.arange(10) < 5, 2e3, -2e3)
    psd = np.full((10, 1), 4e-22)
    same = noise.window_response(times, np.abs(sensitivity), psd, np.array([1e6]), start, end)
    mixed = noise.window_response(times, sensitivity, psd, np.array([1e6]), start, end)
    assert abs(mixed[0]) < 0.01 * abs(same[0])


def test_window_response_fails_on_a_table_of_the_wrong_shape():
    times, (start, end) = flat_window()
    with pytest.raises(noise.MeasureError, match="shape"):
        noise.window_response(times, np.ones(times.size), np.ones((times.size - 1, 3)),
                              np.array([1e6, 1e7, 1e8]), start, end)


def test_estimate_of_white_noise_is_half_the_density_times_the_square_integral():
    # one-sided density A over h(t): sigma^2 = A/2 * integral h^2 dt (Parseval), of which
    # 265/266.5 falls in the band at 533 MHz
    times, (start, end) = flat_window()
    samples = [("slv", time) for time in times]
    frequency = np.geomspace(1e5, 1e11, 61)
    density = 1e-23
    psd = np.full((times.size, frequency.size), density)
    rms, shares = noise.estimate(samples, {"slv": (start, end)}, np.full(times.size, 2e3), frequency, psd,
                                 clock=533e6)
    square = 2e3 ** 2 * (40e-12 + 2 * 5e-12 / 3)
    assert rms == pytest.approx(np.sqrt(density / 2 * square * 265 / 266.5), rel=0.02)
    assert shares == {"clk_rx": pytest.approx(rms)}


def test_estimate_adds_blocks_in_power():
    times, (start, end) = flat_window()
    frequency = np.geomspace(1e5, 1e11, 61)
    samples = [("slv", time) for time in times] + [("clk90", time + 100e-12) for time in times]
    windows = {"slv": (start, end), "clk90": (start + 100e-12, end + 100e-12)}
    sensitivity = np.concatenate([np.full(times.size, 2e3), np.full(times.size, -1e3)])
    psd = np.full((2 * times.size, frequency.size), 1e-23)
    rms, shares = noise.estimate(samples, windows, sensitivity, frequency, psd, clock=533e6)
    assert shares["clk_rx"] == pytest.approx(2 * shares["out_drv"], rel=1e-3)
    assert rms == pytest.approx(np.hypot(shares["clk_rx"], shares["out_drv"]), rel=1e-3)


# ---------------------------------------------------------------- kicks

def test_kick_carries_its_charge():
    body = noise.kick_body(None, 12.5e-12, 10e-9, [("slv", 3e-9), ("clk90", 5.5e-9)])
    for line in re.findall(r"^ik\d+ 0 \S+ pwl\((.*)\)$", body, re.M):
        values = np.array(line.split(), dtype=float).reshape(-1, 2)
        assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(noise.KICK_CHARGE, rel=1e-6)
    assert re.search(r"^ik\d+ 0 slv ", body, re.M) and re.search(r"^ik\d+ 0 clk90 ", body, re.M)


def test_kick_shifts_against_a_drifting_reference():
    cycles, references, total = noise.kick_schedule(list(range(10)), first_cycle=4)
    assert total == cycles[-1] + 2 and len(references) == 4
    index = np.arange(total)
    true = np.linspace(-3e-12, 2e-12, 10)
    for drift, tolerance in ((620e-12 + 0.3e-12 * index, 1e-16),
                             (620e-12 + 2e-12 * (1 - np.exp(-index / 10)), 0.05e-12)):
        delays = drift.copy()
        delays[cycles] += true
        shifts, floor = noise.kick_shifts(delays, cycles, references)
        assert shifts == pytest.approx(true, abs=tolerance)
    assert floor < 0.1e-12


def test_kick_floor_of_a_noisy_reference():
    references = np.arange(0, 200, 5)
    delays = np.full(200, 620e-12)
    delays[references] += 0.1e-12 * np.random.default_rng(3).standard_normal(references.size)
    _, floor = noise.kick_shifts(delays, [1, 2, 3], references)
    assert floor == pytest.approx(0.1e-12, rel=0.3)


def test_kick_shifts_fail_on_a_short_run():
    cycles, references, _ = noise.kick_schedule(list(range(10)), first_cycle=4)
    with pytest.raises(noise.MeasureError, match="fewer cycles"):
        noise.kick_shifts(np.full(10, 620e-12), cycles, references)


def test_node_window_extends_the_crossings_to_the_rails():
    shares = noise.kick_levels(5)
    assert shares == pytest.approx([0.1, 0.3, 0.5, 0.7, 0.9])
    start, end = noise.node_window(100e-12 + 50e-12 * shares, shares)
    assert (start, end) == (pytest.approx(100e-12), pytest.approx(150e-12))
    with pytest.raises(noise.MeasureError):
        noise.node_window([3e-12, 2e-12], [0.25, 0.75])


# ---------------------------------------------------------------- code search

def line_delay(code):
    """Segment-like delays: 90 ps coarse steps, 8 ps fine steps, so each carry steps back."""
    return 300e-12 + 90e-12 * (code // 16) + 8e-12 * (code % 16)


@pytest.mark.parametrize("offset, expected", [(-3e-12, 44), (3e-12, 45)])
def test_bisection_takes_the_nearer_of_the_two_codes(offset, expected):
    target = (line_delay(44) + line_delay(45)) / 2 + offset
    code, measured = noise.bisect_code(line_delay, target)
    assert code == expected
    assert len(measured) <= 9


def test_bisection_fails_outside_the_range():
    with pytest.raises(noise.MeasureError, match="outside"):
        noise.bisect_code(line_delay, 250e-12)
    with pytest.raises(noise.MeasureError, match="outside"):
        noise.bisect_code(line_delay, 1.2e-9)


def test_settled_level_of_a_geometric_approach():
    values = 1.164 + 0.03 * 0.8 ** np.arange(6)
    assert noise.settled_level(values) == pytest.approx(1.164, abs=1e-9)
    with pytest.raises(noise.MeasureError):
        noise.settled_level([1.2, np.nan, 1.1])


# ---------------------------------------------------------------- edges

def clock_pair(delays, missing=None):
    time = np.arange(0, (len(delays) + 1.5) * PERIOD, 1e-12)
    rises = 1e-9 + PERIOD * np.arange(len(delays) + 1)

    def wave(edges):
        value = np.zeros(time.shape)
        for edge in edges:
            value = np.where((time >= edge) & (time < edge + PERIOD / 2), VDD, value)
        return value

    outputs = [rise + delay for index, (rise, delay) in enumerate(zip(rises, delays)) if index != missing]
    return time, wave(rises), wave(outputs)


def test_cycle_delays_of_known_edges():
    delays = [610e-12, 625e-12, 640e-12]
    time, clock, output = clock_pair(delays)
    starts, found = noise.cycle_delays(time, clock, output, VDD / 2, PERIOD)
    assert found == pytest.approx(delays, abs=1.5e-12)


def test_cycle_delays_fail_on_a_missing_clk90_rise():
    time, clock, output = clock_pair([610e-12, 625e-12, 640e-12], missing=1)
    with pytest.raises(noise.MeasureError, match="missing"):
        noise.cycle_delays(time, clock, output, VDD / 2, PERIOD)


# ---------------------------------------------------------------- noise tables

def test_spectrum_of_the_bench():
    frequency, density = noise.read_spectrum(CASES / "noise_spectrum.txt")
    assert frequency[0] == pytest.approx(1e5) and frequency[-1] == pytest.approx(1e11)
    assert frequency.size == 61
    # flicker at the low end, white above 100 MHz
    assert density[0] > 5 * density[30]


def test_spectrum_fails_on_a_garbled_or_missing_table(tmp_path):
    with pytest.raises(noise.MeasureError, match="unreadable"):
        noise.read_spectrum(CASES / "noise_spectrum_garbled.txt")
    with pytest.raises(noise.MeasureError, match="no noise file"):
        noise.read_spectrum(tmp_path / "noise0.txt")
    bad = tmp_path / "nan.txt"
    bad.write_text("".join(f"{10 ** (5 + k / 10):.6e} {'nan' if k == 7 else '1e-12'}\n" for k in range(20)))
    with pytest.raises(noise.MeasureError, match="finite"):
        noise.read_spectrum(bad)


# ---------------------------------------------------------------- slave instance

def cell_file(tmp_path, ports):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt clk_rx clk slv clk_t clk_c clk_d vdd vss\n.ends\n"
                    f".subckt rx_stage in out vdd vss\n.ends\n"
                    f".subckt dl_segment {ports}\n.ends\n.subckt out_drv in out vdd vss\n.ends\n")
    return path


def test_slave_is_wired_by_port_name(tmp_path):
    plain = noise.slave_text(cell_file(tmp_path, "in out c0 c1 c2 f0 f1 f2 f3 we rst_n vdd vss"))
    assert plain == "xslave slv sout c0 c1 c2 f0 f1 f2 f3 we rst_n vdd_ip 0 dl_segment\n"
    held = noise.slave_text(cell_file(tmp_path, "in out c0 c1 c2 f0 f1 f2 f3 we rst_n hold vdd vss"))
    assert held.splitlines() == ["xslave slv sout c0 c1 c2 f0 f1 f2 f3 we rst_n hold vdd_ip 0 dl_segment",
                                 "xhold  hold vdd_ip 0 sg13g2_tielo"]


def test_slave_fails_on_an_unknown_port_or_a_missing_block(tmp_path):
    with pytest.raises(noise.sim.SimError, match="trim"):
        noise.slave_text(cell_file(tmp_path, "in out c0 c1 c2 f0 f1 f2 f3 we rst_n trim vdd vss"))
    path = tmp_path / "cells.spice"
    path.write_text(".subckt clk_rx clk slv clk_t clk_c clk_d vdd vss\n.ends\n")
    with pytest.raises(noise.sim.SimError, match="dl_segment, out_drv"):
        noise.slave_text(path)
