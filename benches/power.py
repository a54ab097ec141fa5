#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# power.py   tracking and hold power at 533 MHz
# ---------------------------------------------------------------------------
"""Power of the DLL while tracking and in HOLD.

The analog share comes from two transistor runs. benches/power.sp runs every block on its own supply
with the converter idle, first with the master line running and then with its hold input high.
benches/power_tdc.sp runs one window conversion of the converter, whose energy above the idle
converter is spread over the conversions that the logic makes in TRACK once locked. The logic's
share is OpenSTA's report_power on the yosys netlist, clock gates included, with the activity of a
gate-level Icarus run of that netlist in the behavioural loop, locked in TRACK or held in HOLD. The
RTL runs the same bench, and its outputs must match the netlist's at every clk_q cycle.
"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import sim
from benches.segment import subckt_names

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/power.sp"
TDC_DECK = ROOT / "benches/power_tdc.sp"
TDC = ROOT / "analog/tdc.spice"
LEAVES = ("clk_rx", "rx_stage", "dl_segment", "path_rep", "out_drv", "code_rt", "div4",
          "tdc_front", "tdc_ring", "tdc_arb", "tdc_cnt")
BENCH_CELLS = ("sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_buf_16", "sg13g2_tielo")

KIT_CELLS = sim.KIT / "libs.ref/sg13g2_stdcell"
LIBERTY = KIT_CELLS / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = KIT_CELLS / "verilog/sg13g2_stdcell.v"
CELL_PRIMITIVES = KIT_CELLS / "verilog/sg13g2_udp.v"
CLOCK_GATE = "sg13g2_lgcp_1"

FCLK_MHZ = 533.0

# Lock point of the loop's settling run at tt and 533 MHz (coarse 1, fine 8), held in all three
# segments, and the trim that calibration selects at tt (8).
CODE = (1, 8)
TRIM = 8

# Supply sources of the block run, by block, and the budget line each one belongs to.
SOURCES = {
    "vrx": ("clk_rx", "clk_rx"),
    "vslave": ("slave", "segment"),
    "vseg1": ("master_first", "segment"),
    "vrep1": ("path_rep_first", "driver"),
    "vseg2": ("master_second", "segment"),
    "vrep2": ("path_rep_second", "driver"),
    "vdrv": ("out_drv", "driver"),
    "vrt": ("code_rt", "divider"),
    "vdiv": ("div4", "divider"),
    "vfront": ("tdc_front", "tdc"),
    "vslow": ("tdc_ring_slow", "tdc"),
    "vfast": ("tdc_ring_fast", "tdc"),
    "varb": ("tdc_arb", "tdc"),
    "vcnt": ("tdc_cnt", "tdc"),
}
FILTERS = {"vslave": "xslave.vddf", "vseg1": "xseg1.vddf", "vseg2": "xseg2.vddf"}
VECTORS = ["clk", "clk90", "mst", "clk_q", *FILTERS.values(),
           *[f"i({name})" for name in SOURCES]]
TDC_VECTORS = ["clk_c", "arm", "done", "ovf", *[f"q{bit}" for bit in range(10)], "i(vdut)"]

# Segment filter, 400 ohm into 30 pF: the records start after a settling time and the charge that
# its capacitors still take is taken out of the block's supply charge. A record is one clk_q cycle,
# four CLK periods, so it holds whole cycles of div4 and of everything clocked by CLK; no code is
# written after the start. With these settling times the filters' charge is 6 to 8 % of a
# record's analog power at tt, under the share that check_settled allows.
FILTER_F = 30e-12
SETTLE = 25e-9
HOLD_SETTLE = 20e-9
RECORD_PERIODS = 4

# Most steps of the block run sit at its maximum step, which sets its CPU. At 40 ps every block
# stays within 1.5 uW of a run at 20 ps that settled for 50 and 30 ns.
TMAX = 40e-12

# The filters' charge may be at most this share of a record's analog power, or it has not settled.
CORRECTION_SHARE = 0.1

# Converter run: its time step stays under a sixtieth of the fast ring's period (about 285 ps at tt).
# The idle converter settles within two periods of the supply ramp, and its power in one period
# after the conversion matches that of the next two within 0.2 %. The busy record starts just
# before arm rises.
TDC_TMAX = 4.5e-12
TDC_EDGE = 40e-12
TDC_ARM_CYCLE = 2
TDC_BEFORE_ARM = 0.2e-9
TDC_CONVERSION = 22e-9
TDC_IDLE_PERIODS = 1

BUDGET_MW = {"clk_rx": 0.12, "segment": 0.60, "driver": 0.20, "divider": 0.08, "tdc": 0.15, "logic": 0.45}

SIM_LIMIT_S = 1200


class PowerError(RuntimeError):
    pass


# ---------------------------------------------------------------- measurements

def average_power(time, current, vdd, start, stop):
    """Mean power delivered by a supply source of vdd between start and stop.

    ngspice gives a source's current flowing into its positive node, so a supply that delivers
    power shows a negative current.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size != current.size or time.size < 2:
        raise PowerError("time and current differ in length or hold under two points")
    if not np.all(np.isfinite(current)) or np.any(np.diff(time) < 0):
        raise PowerError("the record holds a non-finite current or runs backwards in time")
    if not (time[0] <= start < stop <= time[-1]):
        raise PowerError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(-vdd * np.trapezoid(values, grid) / (stop - start))


def filter_power(time, node, start, stop, vdd, capacitance=FILTER_F):
    """Power that a segment filter's capacitors took from the supply between start and stop."""
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise PowerError("the filter window lies outside the record")
    rise = float(np.interp(stop, time, node) - np.interp(start, time, node))
    return vdd * capacitance * rise / (stop - start)


def block_powers(data, vdd, start, stop):
    """Power of every block between start and stop, filter charge taken out, and the corrections."""
    powers, corrections = {}, {}
    for source, (block, _) in SOURCES.items():
        power = average_power(data["time"], data[f"i({source})"], vdd, start, stop)
        if source in FILTERS:
            correction = filter_power(data["time"], data[FILTERS[source]], start, stop, vdd)
            power -= correction
            corrections[block] = correction
        powers[block] = power
    return powers, corrections


def check_settled(powers, corrections, share=CORRECTION_SHARE):
    """The filters' charge may be at most share of the record's analog power, or it has not settled."""
    total = sum(powers.values())
    taken = sum(abs(value) for value in corrections.values())
    if total <= 0 or taken > share * total:
        raise PowerError(f"the segment filters still take {taken * 1e6:.1f} uW against {total * 1e6:.1f} uW "
                         "of the record, which has not settled")


def group_powers(powers):
    groups = {}
    for source, (block, group) in SOURCES.items():
        groups[group] = groups.get(group, 0.0) + powers[block]
    return groups


def decode(levels):
    """Count from the ten bit levels as fractions of the supply; a level between 20 and 80 % fails."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (10,) or not np.all(np.isfinite(levels)):
        raise PowerError("a count needs ten finite bit levels")
    if np.any((levels > 0.2) & (levels < 0.8)):
        raise PowerError(f"bit levels {np.round(levels, 2).tolist()} are not logic levels")
    return int(sum(1 << bit for bit, level in enumerate(levels) if level >= 0.8))


def conversion_energy(data, vdd, period, begin, periods, idle_periods):
    """Energy of one conversion above the idle converter.

    The conversion lies inside periods whole clock periods from begin, and the idle converter is
    measured over the idle_periods that follow them, so the clock's own share cancels.
    """
    end = begin + periods * period
    busy = average_power(data["time"], data["i(vdut)"], vdd, begin, end)
    idle = average_power(data["time"], data["i(vdut)"], vdd, end, end + idle_periods * period)
    return (busy - idle) * periods * period, idle


def tracking_tdc_power(idle, energy, activity, counts):
    """Mean converter power in TRACK: the idle converter plus the conversions' energy.

    A full N_ref conversion runs its rings for as many laps as its count, so its energy is taken as
    the window conversion's times the ratio of their mean counts.
    """
    seconds = activity["record_ns"] * 1e-9
    if seconds <= 0 or counts["window_mean"] <= 0:
        raise PowerError("the activity record is empty")
    ratio = counts["full_mean"] / counts["window_mean"] if counts["full_results"] else 0.0
    rate = (activity["window_conversions"] + ratio * activity["full_conversions"]) / seconds
    return idle + energy * rate, rate


# ---------------------------------------------------------------- reports

_ACTIVITY = re.compile(r"^ACTIVITY mode (track|hold) record_ns ([0-9.]+) clk_q_cycles (\d+) "
                       r"window_conversions (\d+) full_conversions (\d+) code_writes (\d+) held ([01])$")
_COUNTS = re.compile(r"^COUNTS window_results (\d+) window_mean ([0-9.]+) full_results (\d+) full_mean ([0-9.]+)$")
_SIGNATURE = re.compile(r"^SIGNATURE cycles (\d+) value ([0-9a-f]{16})$")


def parse_activity(text, mode):
    """Activity and count lines of one Icarus run; a missing, repeated or failed line raises."""
    activity = counts = signature = None
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("POWER_FAIL"):
            raise PowerError(f"activity run: {line}")
        if line.startswith("ACTIVITY"):
            match = _ACTIVITY.match(line)
            if not match or activity is not None:
                raise PowerError(f"unparsed or repeated activity line: {line!r}")
            values = match.groups()
            activity = {"mode": values[0], "record_ns": float(values[1]), "cycles": int(values[2]),
                        "window_conversions": int(values[3]), "full_conversions": int(values[4]),
                        "code_writes": int(values[5]), "held": int(values[6])}
        elif line.startswith("COUNTS"):
            match = _COUNTS.match(line)
            if not match or counts is not None:
                raise PowerError(f"unparsed or repeated count line: {line!r}")
            values = match.groups()
            counts = {"window_results": int(values[0]), "window_mean": float(values[1]),
                      "full_results": int(values[2]), "full_mean": float(values[3])}
        elif line.startswith("SIGNATURE"):
            match = _SIGNATURE.match(line)
            if not match or signature is not None:
                raise PowerError(f"unparsed or repeated signature line: {line!r}")
            signature = (int(match.group(1)), match.group(2))
        elif line == "POWER_RUN_END":
            ended = True
    if activity is None or counts is None or signature is None or not ended:
        raise PowerError("the activity run did not reach its end")
    activity["signature"] = signature
    if activity["mode"] != mode:
        raise PowerError(f"the activity run was in {activity['mode']}, not {mode}")
    # held: LOCK high and LOL low through a TRACK record, mst_hold high through a HOLD record
    if not activity["held"]:
        raise PowerError(f"the {mode} record did not hold its mode throughout")
    if mode == "track" and activity["window_conversions"] == 0:
        raise PowerError("the tracking record made no window conversion")
    if mode == "hold" and activity["window_conversions"] + activity["full_conversions"]:
        raise PowerError("the converter ran in HOLD")
    return activity, counts


_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
_NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
_ROW = re.compile(rf"^(\w+)\s+{_NUMBER}\s+{_NUMBER}\s+{_NUMBER}\s+{_NUMBER}\s+{_NUMBER}%$")
_ANNOTATION = re.compile(r"^(vcd|unannotated)\s+(\d+)$")


def parse_power_report(text):
    """Total power in watts from OpenSTA's report_activity_annotation and report_power output.

    Every group row and the total row must be there exactly once, the groups must add up to the
    total, and every pin must carry activity from the VCD.
    """
    rows, annotation = {}, {}
    header = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("Group") and "Internal" in line and "Total" in line:
            header = True
            continue
        match = _ANNOTATION.match(line)
        if match:
            annotation[match.group(1)] = int(match.group(2))
            continue
        match = _ROW.match(line)
        if match and header:
            name = match.group(1)
            if name in rows:
                raise PowerError(f"power report row {name} appears twice")
            rows[name] = [float(value) for value in match.groups()[1:5]]
    if not header:
        raise PowerError("no report_power table")
    missing = [name for name in (*_GROUPS, "Total") if name not in rows]
    if missing:
        raise PowerError(f"power report lacks {', '.join(missing)}")
    if "vcd" not in annotation or "unannotated" not in annotation:
        raise PowerError("no activity annotation summary")
    if annotation["vcd"] == 0 or annotation["unannotated"] != 0:
        raise PowerError(f"{annotation['vcd']} pins annotated from the VCD, {annotation['unannotated']} not")
    total = rows["Total"]
    for column in range(4):
        added = sum(rows[name][column] for name in _GROUPS)
        if not math.isclose(added, total[column], rel_tol=0.02, abs_tol=1e-9):
            raise PowerError(f"power report groups add to {added:.3g} W, not the total {total[column]:.3g} W")
    if total[3] <= 0 or not math.isclose(sum(total[:3]), total[3], rel_tol=0.02, abs_tol=1e-9):
        raise PowerError(f"power report total {total[3]:.3g} W disagrees with its parts")
    return total[3]


# ---------------------------------------------------------------- logic

def tool(name):
    path = shutil.which(name)
    if not path:
        raise PowerError(f"{name} not found on PATH")
    return path


def call(command, folder, log_name):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=SIM_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise PowerError(f"{Path(command[0]).name} ran longer than {SIM_LIMIT_S} s") from None
    (Path(folder) / log_name).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PowerError(f"{Path(command[0]).name} exited with {done.returncode}: {(done.stdout + done.stderr)[-1500:]}")
    return done.stdout


def synthesise(folder):
    """Yosys netlist of dll_ctrl on the kit's typical Liberty, in a form that OpenSTA reads.

    The register block and the reset synchroniser instantiate their clock gates, which become the
    kit cell under SYNTHESIS. Every other group of flops that shares a load enable gets one from
    clockgate, which drops the enable's multiplexer.
    """
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = (f"read_liberty -lib {LIBERTY}; read_verilog -sv {sources}; synth -top dll_ctrl -flatten; "
              f"clockgate -pos {CLOCK_GATE} GATE:CLK:GCLK -min_net_size 1; "
              f"dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY}; "
              f"hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; setundef -zero; "
              f"opt_clean -purge; check -assert; write_verilog -noattr -noexpr -nohex -nodec netlist.v")
    call([tool("yosys"), "-q", "-p", script], folder, "synth.log")
    netlist = Path(folder) / "netlist.v"
    if not netlist.is_file():
        raise PowerError("yosys wrote no netlist")
    # OpenSTA's reader takes no signed nets; the sign of a wire means nothing in a cell netlist.
    text = re.sub(r"^(\s*wire)\s+signed\s", r"\1 ", netlist.read_text(), flags=re.M)
    netlist.write_text(text)
    cells = re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", text, re.M)
    if not cells:
        raise PowerError("the netlist holds no kit cell")
    return netlist, {"cells": len(cells), "flops": sum(1 for name in cells if name.startswith("sg13g2_df")),
                     "clock_gates": cells.count(CLOCK_GATE)}


def cell_models(folder):
    """The kit's cell models without their timing blocks, which Icarus cannot read.

    The flops sample the delayed pins that $setuphold would drive, so those names are tied back to
    the pins themselves; every delay in these blocks is zero.
    """
    for path in (CELL_MODELS, CELL_PRIMITIVES):
        if not path.is_file():
            raise PowerError(f"no kit cell models at {path}")
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", CELL_MODELS.read_text(), flags=re.S)
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)
    models = Path(folder) / "cells.v"
    models.write_text("// generated by benches/power.py from the kit's cell models\n" + text)
    return models


def compare_signatures(gates, rtl, mode):
    """The netlist's outputs must match the RTL's cycle for cycle, through every clock gate."""
    if gates["signature"] != rtl["signature"]:
        raise PowerError(f"the {mode} run's output signature is {gates['signature']} from the netlist "
                         f"and {rtl['signature']} from the RTL")


def activity_run(folder, netlist):
    """Gate-level runs of the netlist in the behavioural loop: VCD and activity for TRACK and HOLD.

    The same bench runs on the RTL, and the two must agree on every output at every clk_q cycle.
    """
    models = cell_models(folder)
    bench = [ROOT / "tests/logic/tb_power.sv", ROOT / "tests/logic/dll_loop.sv", *sorted((ROOT / "behav").glob("*.sv"))]
    images = {"gates": [netlist, models, CELL_PRIMITIVES], "rtl": sorted((ROOT / "rtl").glob("*.sv"))}
    for name, sources in images.items():
        image = Path(folder) / f"tb_power_{name}.vvp"
        call([tool("iverilog"), "-g2012", "-I", str(ROOT / "tests/logic"), "-s", "tb_power", "-o", str(image),
              *map(str, bench + sources)], folder, f"iverilog_{name}.log")
        images[name] = image
    runs = {}
    for mode in ("track", "hold"):
        flags = ["+hold"] if mode == "hold" else []
        text = call([tool("vvp"), "-n", str(images["gates"]), f"+vcd={mode}.vcd", *flags], folder, f"activity_{mode}.log")
        runs[mode] = (*parse_activity(text, mode), Path(folder) / f"{mode}.vcd")
        text = call([tool("vvp"), "-n", str(images["rtl"]), f"+vcd=rtl_{mode}.vcd", *flags], folder, f"rtl_{mode}.log")
        compare_signatures(runs[mode][0], parse_activity(text, mode)[0], mode)
    return runs


def logic_power(folder, netlist, vcd, clock_ns):
    script = Path(folder) / f"power_{vcd.stem}.tcl"
    script.write_text("\n".join([
        f"read_liberty {LIBERTY}",
        f"read_verilog {netlist}",
        "link_design dll_ctrl",
        f"create_clock -name clk_q -period {clock_ns:.4f} [get_ports clk_q]",
        "set_input_transition 0.05 [all_inputs]",
        "set_load 0.005 [all_outputs]",
        f"read_vcd -scope tb_power/loop/dut {vcd}",
        "report_activity_annotation",
        "report_power", ""]))
    text = call([tool("sta"), "-no_splash", "-exit", str(script)], folder, f"sta_{vcd.stem}.log")
    return parse_power_report(text)


# ---------------------------------------------------------------- decks

def kit_cells(names, header, netlist):
    """Kit cells in names that neither the header, with its includes, nor the netlist defines."""
    defined = subckt_names(Path(header).read_text()) | subckt_names(Path(netlist).read_text())
    wanted = sorted({name.lower() for name in names} - defined)
    return sim.kit_cells(wanted) if wanted else ""


def netlist_text(netlist):
    text = Path(netlist).read_text()
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    missing = [name for name in LEAVES if name not in defined]
    if missing:
        raise sim.SimError(f"netlist lacks {', '.join(missing)}")
    return text


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def block_deck(header, netlist, period):
    coarse, fine = CODE
    c, f, t = bits(coarse, 3), bits(fine, 4), bits(TRIM, 4)
    hold_at = SETTLE + RECORD_PERIODS * period
    hold_start = hold_at + HOLD_SETTLE
    stop = hold_start + RECORD_PERIODS * period + 0.2e-9
    inputs = ["* generated by benches/power.py", f".include {header}", f".include {netlist}",
              kit_cells(BENCH_CELLS, header, netlist),
              f".param fclk_mhz={1e-6 / period:.6g} hold_at={hold_at:.9g} stop={stop:.9g} tmax={TMAX:.3g}",
              ".param " + " ".join(f"c{bit}={value}" for bit, value in enumerate(c)),
              ".param " + " ".join(f"f{bit}={value}" for bit, value in enumerate(f)),
              ".param " + " ".join(f"t{bit}={value}" for bit, value in enumerate(t)), ""]
    windows = {"track": (SETTLE, hold_at), "hold": (hold_start, hold_start + RECORD_PERIODS * period)}
    return "\n".join(inputs), windows, stop


def tdc_deck(header, netlist, period):
    t = bits(TRIM, 4)
    arm_on = (TDC_ARM_CYCLE + 0.5) * period + 0.25e-9
    start = (TDC_ARM_CYCLE + 1.5) * period
    arm_off = start + TDC_CONVERSION
    begin = arm_on - TDC_BEFORE_ARM
    periods = math.ceil((arm_off + 1.5e-9 - begin) / period)
    stop = begin + (periods + TDC_IDLE_PERIODS) * period + 0.1e-9
    inputs = ["* generated by benches/power.py", f".include {header}", f".include {netlist}",
              f".include {TDC}", kit_cells(("sg13g2_buf_1", "sg13g2_buf_4"), header, netlist),
              f".param period={period:.9g} edge={TDC_EDGE:.3g} tmax={TDC_TMAX:.3g} stop={stop:.9g}",
              f".param arm_on={arm_on:.9g} arm_off={arm_off:.9g} stop_fall={start - TDC_EDGE / 2:.9g}",
              ".param " + " ".join(f"t{bit}={value}" for bit, value in enumerate(t)), ""]
    schedule = {"start": start, "arm_off": arm_off, "begin": begin, "periods": periods}
    return "\n".join(inputs), schedule


def run_blocks(header, netlist, folder, vdd, period):
    inputs, windows, stop = block_deck(header, netlist, period)
    (folder / "power_inputs.spice").write_text(inputs)
    sim.run(DECK.read_text(), folder, name="power")
    data = sim.read_wrdata(folder / "power.txt", VECTORS)
    if data["time"][-1] < stop - 1e-12:
        raise PowerError(f"the block run ended at {data['time'][-1] * 1e9:.2f} ns, not {stop * 1e9:.2f} ns")
    measured = np.median(np.diff(rises(data["time"], data["clk"], vdd / 2)))
    if abs(measured - period) > 1e-3 * period:
        raise PowerError(f"the block run's clock period is {measured * 1e12:.1f} ps")
    results = {}
    for mode, (start, end) in windows.items():
        powers, corrections = block_powers(data, vdd, start, end)
        check_settled(powers, corrections)
        results[mode] = powers
    # the master line must run while tracking and stand still in HOLD
    track_edges = rises(data["time"], data["mst"], vdd / 2, *windows["track"]).size
    hold_edges = rises(data["time"], data["mst"], vdd / 2, *windows["hold"]).size
    clk90_edges = rises(data["time"], data["clk90"], vdd / 2, *windows["hold"]).size
    if track_edges < RECORD_PERIODS - 1 or hold_edges or clk90_edges < RECORD_PERIODS - 1:
        raise PowerError(f"mst rose {track_edges} times tracking and {hold_edges} in HOLD, CLK90 {clk90_edges} in HOLD")
    return results


def rises(time, value, level, start=None, stop=None):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    crossing = time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    if start is not None:
        crossing = crossing[(crossing >= start) & (crossing <= stop)]
    return crossing


def run_converter(header, netlist, folder, vdd, period):
    inputs, schedule = tdc_deck(header, netlist, period)
    (folder / "power_tdc_inputs.spice").write_text(inputs)
    sim.run(TDC_DECK.read_text(), folder, name="power_tdc")
    data = sim.read_wrdata(folder / "power_tdc.txt", TDC_VECTORS)
    done = rises(data["time"], data["done"], vdd / 2, schedule["start"], schedule["arm_off"])
    if done.size != 1:
        raise PowerError(f"done rose {done.size} times during the conversion")
    sample = schedule["arm_off"] - 0.3e-9
    levels = [np.interp(sample, data["time"], data[f"q{bit}"]) / vdd for bit in range(10)]
    if np.interp(sample, data["time"], data["ovf"]) > vdd / 2:
        raise PowerError("the window conversion overflowed")
    count = decode(levels)
    energy, idle = conversion_energy(data, vdd, period, schedule["begin"], schedule["periods"], TDC_IDLE_PERIODS)
    if energy <= 0:
        raise PowerError(f"the conversion took {energy * 1e12:.2f} pJ above the idle converter")
    return {"energy": energy, "idle": idle, "count": count, "done_ns": (done[0] - schedule["start"]) * 1e9}


# ---------------------------------------------------------------- bench

def bench(header, netlist, folder, vdd, period):
    netlist_text(netlist)
    logic_folder = folder / "logic"
    logic_folder.mkdir(parents=True, exist_ok=True)
    gates, census = synthesise(logic_folder)
    runs = activity_run(logic_folder, gates)
    clock_ns = 4e9 * period
    logic = {mode: logic_power(logic_folder, gates, runs[mode][2], clock_ns) for mode in runs}

    converter = run_converter(header, netlist, folder, vdd, period)
    blocks = run_blocks(header, netlist, folder, vdd, period)

    activity, counts = runs["track"][0], runs["track"][1]
    tdc_track, rate = tracking_tdc_power(group_powers(blocks["track"])["tdc"], converter["energy"], activity, counts)
    groups = group_powers(blocks["track"])
    groups["tdc"] = tdc_track
    groups["logic"] = logic["track"]
    hold_analog = sum(blocks["hold"].values())
    result = {"tracking_mw": sum(groups.values()) * 1e3,
              "hold_mw": (hold_analog + logic["hold"]) * 1e3}
    for group in BUDGET_MW:
        result[f"{group}_mw"] = groups[group] * 1e3
    result |= {
        "analog_mw": sum(value for key, value in groups.items() if key != "logic") * 1e3,
        "slave_mw": blocks["track"]["slave"] * 1e3,
        "master_segments_mw": (blocks["track"]["master_first"] + blocks["track"]["master_second"]) * 1e3,
        "tdc_idle_mw": group_powers(blocks["track"])["tdc"] * 1e3,
        "tdc_conversion_pj": converter["energy"] * 1e12,
        "tdc_window_count": converter["count"],
        "conversions_per_us": rate * 1e-6,
        "hold_analog_mw": hold_analog * 1e3,
        "hold_master_segments_mw": (blocks["hold"]["master_first"] + blocks["hold"]["master_second"]) * 1e3,
        "hold_logic_mw": logic["hold"] * 1e3,
        "logic_cells": census["cells"],
        "logic_flops": census["flops"],
        "logic_clock_gates": census["clock_gates"],
    }
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="power of the DLL while tracking and in HOLD")
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--at", action="append", default=[], help="fclk_mhz=VALUE")
    args = parser.parse_args(argv)

    try:
        mhz = float(os.environ.get("SIGNOFF_FCLK_MHZ") or FCLK_MHZ)
        for item in args.at:
            name, _, value = item.partition("=")
            if name != "fclk_mhz":
                raise PowerError(f"unknown setting {item!r}")
            mhz = float(value)
        # The lock code, the converter's schedule and the logic's activity run are those of 533 MHz.
        if abs(mhz - FCLK_MHZ) > 0.5:
            raise PowerError(f"the power bench runs at {FCLK_MHZ:.0f} MHz only, not {mhz:g} MHz")
        if args.corner:
            folder = Path(tempfile.mkdtemp(prefix=f"power_{args.corner}_", dir=ROOT / "build"))
            header = folder / "header.spice"
            header.write_text(sim.header(args.corner))
            netlist = folder / "netlist.spice"
            netlist.write_text("\n".join((ROOT / f"analog/{name}.spice").read_text() for name in LEAVES))
            vdd = float(sim.corners()[args.corner]["vdd"])
        else:
            header, netlist = sim.signoff_inputs()
            folder = sim.work_dir(".").resolve()
            match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", header.read_text(), re.M)
            vdd = float(os.environ.get("SIGNOFF_VDD") or (match.group(1) if match else "nan"))
            if not math.isfinite(vdd):
                raise sim.SimError("no supply voltage in $SIGNOFF_VDD or the header")
        result = bench(Path(header).resolve(), Path(netlist).resolve(), folder, vdd, 1e-6 / mhz)
    except (sim.SimError, PowerError, OSError, KeyError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    result["cpu_s"] = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
