# ---------------------------------------------------------------------------
# test_power.py   power bench measurements
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from benches import power
from benches.power import PowerError

CASES = Path(__file__).resolve().parent / "cases"
BENCHES = Path(__file__).resolve().parent.parent / "benches"
VDD = 1.2
PERIOD = 1e-6 / 533


def ripple_current(mean, stop=20 * PERIOD, points=4001):
    """Supply current of mean amps delivered, with a large ripple at the clock period."""
    time = np.sort(np.concatenate(([0.0, stop], np.random.default_rng(3).uniform(0, stop, points))))
    current = -mean * (1 + 0.9 * np.sin(2 * np.pi * time / PERIOD))
    return time, current


# ---------------------------------------------------------------- average power

def test_average_power_over_whole_periods():
    time, current = ripple_current(100e-6)
    assert power.average_power(time, current, VDD, 3 * PERIOD, 11 * PERIOD) == pytest.approx(120e-6, rel=2e-3)


def test_average_power_sign_follows_the_current():
    time, current = ripple_current(100e-6)
    assert power.average_power(time, -current, VDD, 3 * PERIOD, 11 * PERIOD) == pytest.approx(-120e-6, rel=2e-3)


def test_average_power_scales_with_supply():
    time, current = ripple_current(50e-6)
    low = power.average_power(time, current, 0.6, 2 * PERIOD, 6 * PERIOD)
    high = power.average_power(time, current, 1.2, 2 * PERIOD, 6 * PERIOD)
    assert high == pytest.approx(2 * low, rel=1e-9)
    assert low == pytest.approx(30e-6, rel=2e-3)


def test_average_power_window_outside_record_fails():
    time, current = ripple_current(100e-6)
    with pytest.raises(PowerError):
        power.average_power(time, current, VDD, 15 * PERIOD, 25 * PERIOD)
    with pytest.raises(PowerError):
        power.average_power(time, current, VDD, 5 * PERIOD, 5 * PERIOD)


def test_average_power_non_finite_fails():
    time, current = ripple_current(100e-6)
    current[100] = np.nan
    with pytest.raises(PowerError):
        power.average_power(time, current, VDD, PERIOD, 4 * PERIOD)


# ---------------------------------------------------------------- segment filters

def test_filter_power_of_a_charging_node():
    time = np.linspace(0, 10e-9, 101)
    node = 1.1 + 0.01 * time / 10e-9
    # 30 pF rising 5 mV in 5 ns from a 1.2 V supply
    assert power.filter_power(time, node, 2e-9, 7e-9, VDD) == pytest.approx(VDD * 30e-12 * 5e-3 / 5e-9, rel=1e-6)
    falling = 1.2 - 0.01 * time / 10e-9
    assert power.filter_power(time, falling, 2e-9, 7e-9, VDD) < 0


def block_record(levels, filter_rise=0.0, stop=10 * PERIOD):
    time = np.linspace(0, stop, 2001)
    data = {"time": time}
    for source, (block, _) in power.SOURCES.items():
        data[f"i({source})"] = np.full(time.size, -levels.get(block, 0.0) / VDD)
    for node in power.FILTERS.values():
        data[node] = 1.1 + filter_rise * time / stop
    return data


def test_block_powers_take_the_filter_charge_out():
    levels = {"clk_rx": 180e-6, "slave": 120e-6, "master_first": 100e-6, "tdc_front": 140e-6}
    data = block_record(levels, filter_rise=0.01)
    powers, corrections = power.block_powers(data, VDD, 2 * PERIOD, 8 * PERIOD)
    taken = VDD * 30e-12 * 0.01 * 0.6 / (6 * PERIOD)
    assert powers["clk_rx"] == pytest.approx(180e-6, rel=1e-6)
    assert powers["slave"] == pytest.approx(120e-6 - taken, rel=1e-6)
    assert corrections["master_first"] == pytest.approx(taken, rel=1e-6)
    groups = power.group_powers(powers)
    assert groups["segment"] == pytest.approx(220e-6 - 3 * taken, rel=1e-6)
    assert groups["tdc"] == pytest.approx(140e-6, rel=1e-6)


def test_unsettled_filters_fail():
    powers = {"slave": 100e-6, "clk_rx": 100e-6}
    power.check_settled(powers, {"slave": 15e-6})
    power.check_settled(powers, {"slave": -15e-6})
    with pytest.raises(PowerError):
        power.check_settled(powers, {"slave": 25e-6})
    with pytest.raises(PowerError):
        power.check_settled(powers, {"slave": -25e-6})


# ---------------------------------------------------------------- converter

def test_conversion_energy_above_idle():
    time = np.linspace(0, 20 * PERIOD, 20001)
    current = np.full(time.size, -100e-6)
    busy = (time > 3 * PERIOD) & (time < 5 * PERIOD)
    current[busy] -= 1e-3
    energy, idle = power.conversion_energy({"time": time, "i(vdut)": current}, VDD, PERIOD, 2 * PERIOD, 6, 3)
    assert idle == pytest.approx(120e-6, rel=1e-3)
    assert energy == pytest.approx(VDD * 1e-3 * 2 * PERIOD, rel=2e-3)


def test_tracking_converter_power():
    activity = {"record_ns": 1000.0, "window_conversions": 16, "full_conversions": 1}
    counts = {"window_mean": 50.0, "full_mean": 150.0, "full_results": 1}
    total, rate = power.tracking_tdc_power(100e-6, 2e-12, activity, counts)
    assert rate == pytest.approx(19e6)
    assert total == pytest.approx(100e-6 + 2e-12 * 19e6)
    with pytest.raises(PowerError):
        power.tracking_tdc_power(100e-6, 2e-12, activity | {"record_ns": 0.0}, counts)


def test_decode_count():
    assert power.decode([1, 0, 0, 0, 1, 1, 0, 0, 0, 0]) == 49
    assert power.decode([0, 1, 0, 0, 1, 1, 0, 0, 0, 0]) == 50
    with pytest.raises(PowerError):
        power.decode([1, 0.5, 0, 0, 1, 1, 0, 0, 0, 0])
    with pytest.raises(PowerError):
        power.decode([1, 0, 0])


# ---------------------------------------------------------------- reports

def test_power_report_total():
    text = (CASES / "power_report_track.txt").read_text()
    assert power.parse_power_report(text) == pytest.approx(1.13e-3)


def test_garbled_power_report_fails():
    with pytest.raises(PowerError):
        power.parse_power_report((CASES / "power_report_garbled.txt").read_text())


def test_power_report_without_vcd_activity_fails():
    text = (CASES / "power_report_track.txt").read_text().replace("unannotated     0", "unannotated   120")
    with pytest.raises(PowerError):
        power.parse_power_report(text)


def test_power_report_missing_or_inconsistent_fails():
    text = (CASES / "power_report_track.txt").read_text()
    with pytest.raises(PowerError):
        power.parse_power_report("")
    with pytest.raises(PowerError):
        power.parse_power_report("\n".join(line for line in text.splitlines() if not line.startswith("Clock")))
    with pytest.raises(PowerError):
        power.parse_power_report(text.replace("2.26e-04  20.0%", "4.52e-04  20.0%"))


def test_activity_lines():
    text = (CASES / "power_activity_track.txt").read_text()
    activity, counts = power.parse_activity(text, "track")
    assert activity["window_conversions"] == 125
    assert activity["full_conversions"] == 4
    assert activity["record_ns"] == pytest.approx(7684.792)
    assert counts["full_mean"] == pytest.approx(115.0)
    with pytest.raises(PowerError):
        power.parse_activity(text, "hold")
    with pytest.raises(PowerError):
        power.parse_activity(text.replace("POWER_RUN_END", ""), "track")
    with pytest.raises(PowerError):
        power.parse_activity(text.replace("held 1", "held 0"), "track")
    with pytest.raises(PowerError):
        power.parse_activity(text.replace("full_conversions 4", "full_conversions four"), "track")


def test_activity_signature():
    text = (CASES / "power_activity_track.txt").read_text()
    activity, _ = power.parse_activity(text, "track")
    assert activity["signature"] == (1276, "fcc10f9be13dde02")
    without = "\n".join(line for line in text.splitlines() if not line.startswith("SIGNATURE"))
    with pytest.raises(PowerError):
        power.parse_activity(without, "track")
    with pytest.raises(PowerError):
        power.parse_activity(text.replace("fcc10f9be13dde02", "fcc10f9be13xde02"), "track")
    with pytest.raises(PowerError):
        power.parse_activity(text.replace("POWER_RUN_END", "SIGNATURE cycles 1276 value fcc10f9be13dde02\nPOWER_RUN_END"),
                             "track")


def test_signatures_must_match():
    gates = {"signature": (1276, "fcc10f9be13dde02")}
    power.compare_signatures(gates, {"signature": (1276, "fcc10f9be13dde02")}, "track")
    for other in ((1276, "fcc10f9be13dde03"), (1277, "fcc10f9be13dde02")):
        with pytest.raises(PowerError):
            power.compare_signatures(gates, {"signature": other}, "track")
        with pytest.raises(PowerError):
            power.compare_signatures({"signature": other}, gates, "track")


# ---------------------------------------------------------------- synthesis

def test_synthesis_gates_the_register_block_with_the_kit_cell(tmp_path):
    netlist, census = power.synthesise(tmp_path)
    text = netlist.read_text()
    assert census["flops"] >= 100
    assert census["clock_gates"] >= 4
    assert not re.search(r"^\s*sg13g2_dl\w*\s", text, re.M), "a clock gate was built from a latch"
    ungated = set()
    for body in re.findall(r"^\s*sg13g2_df\w+\s+\S+\s*\((.*?)\);", text, re.M | re.S):
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", body))
        if pins["CLK"].strip() == "clk_q":
            ungated.add(re.sub(r"\[\d+\]$", "", pins["Q"].strip().lstrip("\\")).strip())
    assert ungated
    for name in ("reg_rdata", "enable", "hold", "period", "regs.warm", "reset_sync.meta", "regs.rst_n"):
        assert name not in ungated, f"{name} takes every clk_q cycle"


# ---------------------------------------------------------------- decks

def wrdata_vectors(deck):
    line = next(line for line in deck.read_text().splitlines() if line.startswith("wrdata"))
    names = [re.sub(r"^v\((.*)\)$", r"\1", item) for item in line.split()[2:]]
    return names


def test_block_deck_columns_and_sources():
    deck = BENCHES / "power.sp"
    assert wrdata_vectors(deck) == power.VECTORS
    sources = set(re.findall(r"^(v\w+)\s+vdd_\w+\s+0\s+\{vdd\}", deck.read_text(), re.M))
    assert sources == set(power.SOURCES) | {"vbench"}


def test_converter_deck_columns():
    assert wrdata_vectors(BENCHES / "power_tdc.sp") == power.TDC_VECTORS


def stub_inputs(folder):
    """A header and netlist that define the bench's kit cells, so that no kit file is read."""
    header = folder / "header.spice"
    header.write_text("".join(f".subckt {name} a b c d\n.ends\n" for name in power.BENCH_CELLS))
    netlist = folder / "netlist.spice"
    netlist.write_text("")
    return header, netlist


def deck_params(text):
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.e]+)", text)}


def test_block_records_are_whole_logic_cycles(tmp_path):
    inputs, windows, stop = power.block_deck(*stub_inputs(tmp_path), PERIOD)
    params = deck_params(inputs)
    clock_q = 4 * PERIOD
    track, hold = windows["track"], windows["hold"]
    for start, end in (track, hold):
        assert (end - start) / clock_q == pytest.approx(round((end - start) / clock_q), abs=1e-6)
        assert end - start > 0.999 * clock_q
    assert track[0] >= 20e-9
    assert track[1] == pytest.approx(params["hold_at"], abs=1e-15)
    assert params["hold_at"] < hold[0]
    assert hold[0] - params["hold_at"] >= 15e-9
    assert hold[1] < stop
    assert stop == pytest.approx(params["stop"])


def test_conversion_schedule_brackets_the_conversion(tmp_path):
    header, netlist = stub_inputs(tmp_path)
    inputs, schedule = power.tdc_deck(header, netlist, PERIOD)
    params = deck_params(inputs)
    begin, end = schedule["begin"], schedule["begin"] + schedule["periods"] * PERIOD
    assert begin < params["arm_on"] < schedule["start"] < params["arm_off"]
    assert schedule["start"] == pytest.approx(params["stop_fall"] + power.TDC_EDGE / 2)
    assert end >= params["arm_off"] + 1.5e-9
    assert end - PERIOD < params["arm_off"] + 1.5e-9
    assert end + power.TDC_IDLE_PERIODS * PERIOD < params["stop"]
    assert params["arm_on"] > 2 * PERIOD + 1e-9


def test_rises_at_the_level():
    time = np.linspace(0, 10e-9, 1001)
    square = np.where((time % 2e-9) < 1e-9, 0.0, VDD)
    edges = power.rises(time, square, VDD / 2)
    assert edges.size == 5
    assert edges[0] == pytest.approx(1e-9, abs=1e-11)
    assert power.rises(time, square, VDD / 2, 2.5e-9, 6.5e-9).size == 2
    assert power.rises(time, VDD - square, VDD / 2)[0] == pytest.approx(2e-9, abs=1e-11)


def instance_types(text):
    """Subcircuit names of the x lines of a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    types = []
    for line in joined.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x") and "=" not in words[-1]:
            types.append(words[-1].lower())
    return types


def test_block_deck_holds_every_leaf_of_the_core():
    analog = BENCHES.parent / "analog"
    deck = instance_types((BENCHES / "power.sp").read_text())
    for level in ("mst_line", "tdc"):
        for name in set(instance_types((analog / f"{level}.spice").read_text())):
            wanted = instance_types((analog / f"{level}.spice").read_text()).count(name)
            assert deck.count(name) >= wanted, f"{level}: {name}"
    for name in ("clk_rx", "dl_segment", "out_drv", "code_rt", "div4"):
        assert name in deck
