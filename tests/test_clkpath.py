# ---------------------------------------------------------------------------
# test_clkpath.py   clock path bench measurements
# ---------------------------------------------------------------------------
import os
import re
from pathlib import Path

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


# ---------------------------------------------------------------- included blocks

def statements(text):
    """Words of each statement, continuation lines joined and comments dropped."""
    for line in re.sub(r"\n\s*\+", " ", text).splitlines():
        words = re.sub(r"\s\$\s.*", "", line).split()
        if words and not words[0].startswith("*"):
            yield words


def defined_cells(path, section=None):
    """Subcircuits that a file, or one section of a library file, defines with all it includes."""
    path = Path(path)
    text = path.read_text(errors="replace")
    if section is not None:
        match = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text)
        assert match, f"{path} has no section {section}"
        text = match.group(1)
    return definitions(text, path.parent)


def definitions(text, folder):
    names = set()
    for words in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            names.add(words[1].lower())
        elif keyword in (".include", ".inc"):
            names |= defined_cells(folder / os.path.expandvars(words[1].strip("'\"")))
        elif keyword == ".lib" and len(words) >= 3:
            names |= defined_cells(folder / os.path.expandvars(words[1].strip("'\"")), words[2])
    return names


def instantiated(text):
    return {next(word for word in reversed(words) if "=" not in word).lower()
            for words in statements(text) if words[0][0] in "xX"}


def test_definitions_follow_library_sections_and_miss_an_undefined_cell(tmp_path):
    (tmp_path / "devices.lib").write_text(".lib typ\n.include cells.spice\n.endl typ\n"
                                          ".lib fast\n.subckt dev_fast a b\n.ends\n.endl fast\n")
    (tmp_path / "cells.spice").write_text(".SUBCKT Dev_Typ a b\n.ends\n")
    deck = ".lib devices.lib typ\nx1 a b dev_typ w=1u\nx2 a\n+ b dev_fast\n"
    assert definitions(deck, tmp_path) == {"dev_typ"}
    assert instantiated(deck) - definitions(deck, tmp_path) == {"dev_fast"}


@pytest.mark.parametrize("build", [clkpath.timing_deck, clkpath.code_deck])
def test_decks_define_every_subcircuit_they_instantiate(build):
    deck, _ = build("ss_hot", 533.0, 100)
    analog = clkpath.ROOT / "analog"
    files = [Path(words[1]) for words in statements(deck)
             if words[0].lower() == ".include" and Path(words[1]).parent == analog]
    unknown = instantiated(deck)
    for path in files:
        unknown |= instantiated(path.read_text())
    unknown -= definitions(deck, clkpath.ROOT)
    assert not unknown, f"no included file defines {sorted(unknown)}"
    assert len(files) == len(set(files))


def test_blocks_follow_instances_into_the_blocks():
    netlist = "xline in lead out c0 c1 c2 f0 f1 f2 f3 cn0 cn1 cn2 fn0 fn1 fn2 fn3\n+ we rst_n hold vdd 0 mst_line\n"
    found = clkpath.blocks(netlist)
    assert found[0] == "mst_line"
    assert sorted(found) == ["dl_entry", "dl_segment", "mst_line", "out_drv", "path_rep", "rx_stage"]


def test_blocks_leave_out_kit_cells_and_comments():
    netlist = ("* xold in out vdd 0 tdc_front\n"
               "xw    in 0 cparasitic c=2f\n"
               "xbuf  out in vdd 0 sg13g2_buf_1   $ a div4 stands here later\n"
               "xdiv  in\n+ out vdd 0 div4\n")
    assert clkpath.blocks(netlist) == ["div4"]
    assert clkpath.blocks("") == []


# ---------------------------------------------------------------- code option

def test_code_word_reads_coarse_and_fine():
    assert clkpath.code_word("0/0") == (0, 0)
    assert clkpath.code_word("7/15") == (7, 15)
    assert clkpath.code_word("5/3") == (5, 3)
    assert clkpath.code_word("3/5") == (3, 5)


@pytest.mark.parametrize("text", ["8/0", "0/16", "-1/2", "3", "3/x", "1/2/3", ""])
def test_code_word_fails_outside_the_segment_codes(text):
    with pytest.raises(clkpath.argparse.ArgumentTypeError):
        clkpath.code_word(text)


@pytest.mark.parametrize("code, levels", [((0, 0), "lo lo lo lo lo lo lo"),
                                          ((5, 9), "hi lo hi hi lo lo hi"),
                                          ((3, 8), "hi hi lo lo lo lo hi")])
def test_timing_deck_ties_the_code_held(code, levels):
    deck, _ = clkpath.timing_deck("tt", 533.0, 100, code)
    ties = {words[0][2:]: words[-1].removeprefix("sg13g2_tie") for words in statements(deck)
            if words[0].startswith("xt") and words[-1].startswith("sg13g2_tie")}
    assert [ties[name] for name in clkpath.BITS] == levels.split()
