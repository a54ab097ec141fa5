# ---------------------------------------------------------------------------
# test_clkpath.py   clock path bench measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import clkpath
from benches.waves import WaveError

VDD = 1.2


def ramp_clock(period=1000.0, edge=100.0, cycles=6, step=1.0, delay=0.0, invert=False):
    time = np.arange(0, period * cycles, step)
    phase = np.mod(time - delay, period)
    value = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    if invert:
        value = 1 - value
    return time, VDD * value


# ---------------------------------------------------------------- path delays

def test_path_delay_of_a_known_shift():
    time, source = ramp_clock()
    _, target = ramp_clock(delay=137.0)
    rises = clkpath.edges(time, source, VDD, "rise")
    delay = clkpath.path_delays(rises, clkpath.edges(time, target, VDD, "rise"), 1000.0, time[-1])
    assert delay == pytest.approx([137.0] * delay.size, abs=0.05)
    assert delay.size == 5


def test_path_delay_through_an_inversion_uses_the_opposite_edge():
    time, source = ramp_clock()
    _, target = ramp_clock(delay=60.0, invert=True)
    rises = clkpath.edges(time, source, VDD, "rise")
    delay = clkpath.path_delays(rises, clkpath.edges(time, target, VDD, "fall"), 1000.0, time[-1])
    assert delay == pytest.approx([60.0] * delay.size, abs=0.05)
    wrong = clkpath.path_delays(rises, clkpath.edges(time, target, VDD, "rise"), 1000.0, time[-1])
    assert wrong == pytest.approx([560.0] * wrong.size, abs=0.05)


def test_path_delay_fails_on_a_missing_target_edge():
    time, source = ramp_clock()
    _, target = ramp_clock(delay=137.0)
    target[(time > 2000) & (time < 3000)] = 0.0
    rises = clkpath.edges(time, source, VDD, "rise")
    with pytest.raises(WaveError):
        clkpath.path_delays(rises, clkpath.edges(time, target, VDD, "rise"), 1000.0, time[-1])


def test_path_delay_fails_without_source_edges():
    with pytest.raises(WaveError):
        clkpath.path_delays([], [10.0, 20.0], 1000.0, 5000.0)


# ---------------------------------------------------------------- skew

def test_skew_keeps_its_sign_in_both_orders():
    reference = np.array([100.0, 1100.0, 2100.0])
    assert clkpath.nearest_offsets(reference, reference + 3.5, 50.0) == pytest.approx([3.5] * 3)
    assert clkpath.nearest_offsets(reference, reference - 3.5, 50.0) == pytest.approx([-3.5] * 3)


def test_skew_picks_the_nearest_event():
    reference = np.array([100.0, 1100.0])
    events = np.array([40.0, 104.0, 1096.0, 1160.0])
    assert clkpath.nearest_offsets(reference, events, 50.0) == pytest.approx([4.0, -4.0])


def test_skew_fails_when_an_event_is_missing():
    reference = np.array([100.0, 1100.0, 2100.0])
    with pytest.raises(WaveError):
        clkpath.nearest_offsets(reference, np.array([102.0, 2101.0]), 50.0)
    with pytest.raises(WaveError):
        clkpath.nearest_offsets(reference, np.array([]), 50.0)


# ---------------------------------------------------------------- code settling

def test_code_settle_from_the_launching_clock_rise():
    clock = np.arange(0.0, 10000.0, 1000.0)
    changes = [3150.0, 3420.0, 3290.0]
    assert clkpath.code_settle(clock, changes, 1000.0) == pytest.approx(420.0)


def test_code_settle_fails_when_changes_spread_past_a_period():
    clock = np.arange(0.0, 10000.0, 1000.0)
    with pytest.raises(WaveError):
        clkpath.code_settle(clock, [3150.0, 4180.0], 1000.0)


def test_code_settle_fails_without_changes_or_clock():
    with pytest.raises(WaveError):
        clkpath.code_settle(np.arange(0.0, 5000.0, 1000.0), [], 1000.0)
    with pytest.raises(WaveError):
        clkpath.code_settle(np.array([5000.0]), [3150.0], 1000.0)


# ---------------------------------------------------------------- pulses and power

def test_pulse_widths_of_a_known_pulse_train():
    time, value = ramp_clock(period=1000.0, edge=10.0)
    widths = clkpath.pulse_widths(time, value, VDD / 2)
    assert widths == pytest.approx([500.0] * widths.size, abs=0.05)


def test_mean_power_of_a_known_current():
    time = np.linspace(0.0, 10e-9, 1001)
    current = -1e-3 * (1 + np.sign(np.sin(2 * np.pi * time / 2e-9))) / 2
    assert clkpath.mean_power(time, current, VDD, 1e-9, 9e-9) == pytest.approx(0.6e-3, rel=0.01)
    assert clkpath.mean_power(time, -current, VDD, 1e-9, 9e-9) == pytest.approx(-0.6e-3, rel=0.01)


def test_mean_power_fails_outside_the_run():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(WaveError):
        clkpath.mean_power(time, np.zeros_like(time), VDD, 5e-9, 12e-9)


def test_steady_mean_skips_settling_and_needs_values():
    assert clkpath.steady_mean([50.0, 20.0, 10.0, 12.0], 2) == pytest.approx(11.0)
    with pytest.raises(WaveError):
        clkpath.steady_mean([1.0, 2.0], 2)


# ---------------------------------------------------------------- code deck

def subckt_ports(name):
    text = (clkpath.ROOT / "analog" / f"{name}.spice").read_text()
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    ports = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    return ports


def instance_nodes(deck, instance):
    lines = deck.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:1] == [instance])
    words = lines[start].split()[1:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words[:-1], words[-1]


def test_code_deck_wires_every_port_of_code_rt():
    deck, vectors = clkpath.code_deck("tt", 533.0, 100)
    nodes, cell = instance_nodes(deck, "xrt")
    ports = subckt_ports("code_rt")
    assert cell == "code_rt"
    assert len(nodes) == len(ports)
    assert nodes[:-2] == ports[:-2]
    assert nodes[-2:] == ["vdd_dig", "0"]
    for name in clkpath.MASTER + clkpath.SECOND + clkpath.SLAVE:
        assert name in vectors


def written_codes(second_bus_level):
    """Register outputs and strobes of an ideal code deck run, in ns, with the second master bus
    held at second_bus_level after the master write."""
    period = 1e3 / 533.0
    time = np.arange(0.0, clkpath.CODE_STOP, 0.01)
    data = {"time": time * 1e-9}
    slave = [0, 1, 0, 1, 0, 1, 0]
    for name in clkpath.MASTER:
        data[name] = np.where(time > clkpath.FIRST_WRITE + 0.5, VDD, 0.0)
    for name in clkpath.SECOND:
        data[name] = np.where(time > clkpath.FIRST_WRITE + 0.5, VDD * second_bus_level, 0.0)
    for name, level in zip(clkpath.SLAVE, slave):
        data[name] = np.where(time > clkpath.SECOND_WRITE + 0.5, VDD * level, 0.0)
    for name, start in (("we_m", clkpath.FIRST_WRITE + 0.2), ("we_s", clkpath.SECOND_WRITE + 0.2)):
        data[name] = np.where((time > start) & (time < start + clkpath.STROBE_PERIODS * period), VDD, 0.0)
    return data, period * 1e-9


def test_check_codes_reads_both_master_buses():
    data, period = written_codes(1)
    clkpath.check_codes(data, VDD, period)
    data, period = written_codes(0)
    with pytest.raises(WaveError, match="codes at"):
        clkpath.check_codes(data, VDD, period)


# ---------------------------------------------------------------- stop legs

def test_leg_delay_of_a_known_shift():
    falls = np.array([1.0, 2.0, 3.0, 4.0])
    rises = falls + 0.45
    assert clkpath.leg_delay(falls, rises, (1.5, 4.2), 1.0) == pytest.approx(0.45)


def test_leg_delays_keep_their_order_and_sign():
    falls = np.array([1.0, 2.0, 3.0])
    early = clkpath.leg_delay(falls, falls + 0.40, (0.5, 3.5), 1.0)
    late = clkpath.leg_delay(falls, falls + 0.43, (0.5, 3.5), 1.0)
    assert late - early == pytest.approx(0.03)
    assert early - late == pytest.approx(-0.03)


def test_leg_delay_leaves_out_a_stop_past_its_setting():
    falls = np.array([1.0, 2.0, 3.0])
    rises = np.array([1.4, 2.4, 3.4])
    assert clkpath.leg_delay(falls, rises, (0.5, 3.2), 1.0) == pytest.approx(0.4)
    with pytest.raises(WaveError):
        clkpath.leg_delay(falls, rises, (2.9, 3.2), 1.0)


def test_leg_delay_fails_on_a_missing_stop_or_a_long_leg():
    falls = np.array([1.0, 2.0])
    with pytest.raises(WaveError):
        clkpath.leg_delay(falls, np.array([]), (0.5, 3.0), 1.0)
    with pytest.raises(WaveError):
        clkpath.leg_delay(falls, falls + 0.9, (0.5, 5.0), 0.5)


def test_settings_follow_each_other_without_overlap():
    starts, stop = clkpath.setting_times(533.0)
    period = 1e3 / 533.0
    assert len(starts) == len(clkpath.SETTINGS)
    assert np.diff(starts) == pytest.approx([clkpath.SETTING_PERIODS * period] * (len(starts) - 1))
    assert stop == pytest.approx(starts[-1] + clkpath.SETTING_PERIODS * period)
    windows = clkpath.setting_windows(533.0)
    for (label, *_), start in zip(clkpath.SETTINGS, starts):
        begin, end = windows[label]
        assert begin == pytest.approx((start + period) * 1e-9)
        assert end == pytest.approx((start + clkpath.SETTING_PERIODS * period) * 1e-9)


# ---------------------------------------------------------------- blocks, not copies

@pytest.mark.parametrize("build", [clkpath.timing_deck, clkpath.code_deck])
def test_decks_instantiate_the_blocks_they_load(build):
    deck, _ = build("tt", 533.0, 100)
    statements = []
    for line in deck.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += line[1:].split()
        elif line.strip() and not line.startswith("*"):
            statements.append(line.split("$")[0].split())
    assert not any(len(words) > 5 and words[5].startswith("sg13_lv_") for words in statements)
    cells = [words[-1] for words in statements if words[0].startswith("x")]
    for block in ("clk_rx", "dl_segment", "mst_line", "tdc_front", "out_drv", "rx_stage", "div4", "code_rt"):
        assert block in cells
    assert cells.count("dl_segment") == 1
    assert cells.count("dl_entry") == 1
