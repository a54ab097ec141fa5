# ---------------------------------------------------------------------------
# tdc.py   vernier TDC bench: calibrated step, monotonicity, range
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TDC = ROOT / "analog/tdc.spice"
LEAVES = ("tdc_front", "tdc_ring", "tdc_arb", "tdc_cnt")
BENCH_CELLS = ("sg13g2_buf_4", "sg13g2_inv_4", "sg13g2_buf_1")

PERIOD = 2.5e-9
HALF = PERIOD / 2
STEP_WINDOW = (9e-12, 10.8e-12)   # calibration's window, 10 % clear of the 8 ps minimum
SWEEP_BOTTOM = 0.4e-9
SWEEP_TOP = 2.5e-9
RIPPLE_LAPS = 7          # slow laps before the first fast edge for the longest lap-count ripple
STEP_MARGIN = 0.98       # time step under T_fast/60, so that rounding cannot fail its check
READY = 4 * 1.876e-9     # earliest next arm after arm falls, one clk_q cycle at 533 MHz


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------- measurement

def decode(bits):
    """Count from the sampled q0..q9 voltages as fractions of the supply.

    A bit between 20 and 80 % of the supply is neither level and fails.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.shape != (10,) or not np.all(np.isfinite(bits)):
        raise MeasureError("a count needs ten finite bit levels")
    if np.any((bits > 0.2) & (bits < 0.8)):
        raise MeasureError(f"bit levels {np.round(bits, 2).tolist()} are not logic levels")
    return int(sum(1 << index for index, level in enumerate(bits) if level >= 0.8))


def reversals(counts):
    """Number of places where the count falls as the interval grows."""
    counts = np.asarray(counts, dtype=float)
    if counts.size < 2 or not np.all(np.isfinite(counts)):
        raise MeasureError("reversals need two or more finite counts")
    return int(np.sum(np.diff(counts) < 0))


def slope_fit(intervals, counts):
    """Step (seconds per count) and offset of a straight line through count against interval."""
    intervals = np.asarray(intervals, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if intervals.size != counts.size or intervals.size < 2:
        raise MeasureError("a slope fit needs two or more equal-length points")
    if np.ptp(intervals) <= 0 or np.ptp(counts) <= 0:
        raise MeasureError("a slope fit needs a spread in interval and count")
    slope, offset = np.polyfit(intervals, counts, 1)
    if slope <= 0:
        raise MeasureError("count falls with interval")
    return 1.0 / slope, offset


def largest_good(intervals, counts, step, offset, overflow, tolerance=3.0):
    """Largest interval up to which every conversion lands within tolerance counts of the line.

    The sweep must be in interval order. A conversion with its overflow flag set, or more than
    tolerance counts off the fitted line, ends the good range.
    """
    intervals = np.asarray(intervals, dtype=float)
    counts = np.asarray(counts, dtype=float)
    overflow = np.asarray(overflow, dtype=bool)
    if not (intervals.size == counts.size == overflow.size) or intervals.size == 0:
        raise MeasureError("range needs equal, non-empty sweeps")
    if np.any(np.diff(intervals) <= 0):
        raise MeasureError("range needs intervals in rising order")
    error = counts - (intervals / step + offset)
    bad = overflow | (np.abs(error) > tolerance)
    if bad[0]:
        raise MeasureError("the first interval of the sweep is already out of range")
    last = int(np.argmax(bad)) - 1 if np.any(bad) else intervals.size - 1
    return float(intervals[last])


# ---------------------------------------------------------------- deck

DECK = ROOT / "benches/tdc.sp"
EDGE = 40e-12
SELECT = {"reference": (0, 0), "master": (1, 0)}
WINDOW_DELAY_MAX = 0.8e-9     # longest window delay D that a slot leaves room for
FORCE_LEAD = 0.6e-9           # small steps start this long before a conversion's first edge


def subckt_names(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def slots(intervals, seconds_per_count, step, win=0, delay=WINDOW_DELAY_MAX):
    """Arm, start and stop times for a batch of conversions.

    A full conversion starts at a clk_t fall. A window conversion starts at the clk_c fall that
    comes with the clk_d rise that retimes arm, half a period before that clk_t fall, and its stop
    is the master source's fall through the window delay, which a window slot leaves room for up
    to delay. The master source falls interval after the start. Arm falls at the slot's end, and
    the next slot arms one clk_q cycle at 533 MHz later at the earliest, as the logic does.
    """
    if not 0 < delay <= WINDOW_DELAY_MAX:
        raise MeasureError(f"a window slot leaves room for a delay of up to {WINDOW_DELAY_MAX * 1e9:.1f} ns")
    times = []
    cycle = 2
    for interval in intervals:
        reach = interval + (delay if win else 0.0)
        if reach <= 0:
            raise MeasureError(f"interval {interval * 1e12:.0f} ps ends before the conversion starts")
        counts = 1.1 * reach / step + 15
        length = counts * seconds_per_count + 4e-9
        arm_cycle = cycle
        start = (arm_cycle + 2) * PERIOD - (HALF if win else 0.0)
        end = start + max(interval, 0.0) + length
        times.append({"arm": arm_cycle * PERIOD + HALF + 0.25e-9, "start": start, "stop": start + interval,
                      "sample": end - 1e-9, "end": end, "win": win})
        cycle = math.ceil((end + READY) / PERIOD)
    return times, cycle * PERIOD + PERIOD


def pwl(events, initial, digits=6):
    points = [(0.0, initial)]
    for when, level in events:
        points.append((when, points[-1][1]))
        points.append((when + EDGE, level))
    return " ".join(f"{t:.{digits}g} {'{vdd}' if v else '0'}" for t, v in points)


def deck(header, netlist, trim, intervals, seconds_per_count, step, tstep, sel="master", win=0,
         force_period=None, raw=None, klu=False, precise=False, delay=WINDOW_DELAY_MAX):
    """Bench deck for one batch of conversions and the schedule it follows.

    sel names the stop source of every conversion, or gives one for each interval. With
    force_period the step is forced small from arm to done and tstep holds elsewhere, and raw
    names the file that keeps go_slow for the step check. klu solves with KLU. precise writes the
    source times to nine digits and measures each interval as well as its ends, since ngspice
    prints a measure to six digits, which is 1 ps from 100 ns on. delay is the longest window
    delay that a window slot leaves room for.
    """
    digits = 9 if precise else 6
    sels = [sel] * len(intervals) if isinstance(sel, str) else list(sel)
    if len(sels) != len(intervals) or any(name not in SELECT for name in sels) or win not in (0, 1):
        raise MeasureError(f"no stop source {sel!r} with win {win!r}")
    for name, interval in zip(sels, intervals):
        if name == "reference" and (win or abs(interval - HALF) > 1e-15):
            raise MeasureError("the reference stop gives only a full conversion of the half period")
    schedule, tstop = slots(intervals, seconds_per_count, step, win, delay)
    for slot, name in zip(schedule, sels):
        slot["sel"] = name
    text_netlist = Path(netlist).read_text()
    missing = [name for name in LEAVES if name not in subckt_names(text_netlist)]
    if missing:
        raise sim.SimError(f"netlist lacks {', '.join(missing)}")
    kit = sim.kit_cells(BENCH_CELLS, netlist)
    bits = " ".join(f"t{index}={(trim >> index) & 1}" for index in range(4))
    inputs = ["* generated by benches/tdc.py", f".include {header}", f".include {netlist}", f".include {TDC}", kit,
              f".param period={PERIOD:.6g} edge={EDGE:.3g} win={win}",
              f".param {bits} tforce={force_period or 1.0:.6g}"]
    if klu:
        inputs.append(".option klu")

    # arm changes shortly after a clk_d rising edge; the master source falls once per slot
    arm_events, stop_events = [], []
    for slot in schedule:
        arm_events += [(slot["arm"], 1), (slot["end"], 0)]
        if slot["sel"] == "master":
            stop_events += [(slot["stop"] - EDGE / 2, 0), (slot["end"] - 1e-9, 1)]
    # the stop select changes as arm falls, so that it is steady from one arm to the next done
    select_events = [[], []]
    for before, after in zip(schedule, schedule[1:]):
        for line in (0, 1):
            if SELECT[after["sel"]][line] != SELECT[before["sel"]][line]:
                select_events[line].append((before["end"], SELECT[after["sel"]][line]))
    # small steps from just before the first edge of a conversion until its end
    gate_events = []
    for slot in schedule:
        gate_events += [(min(slot["start"], slot["stop"]) - FORCE_LEAD, 1), (slot["end"], 0)]
    first = SELECT[schedule[0]["sel"]]
    batch = ["* generated by benches/tdc.py", f"varm  arm_src 0 pwl({pwl(arm_events, 0, digits)})",
             f"vmst  mst_src 0 pwl({pwl(stop_events, 1, digits)})",
             f"vfgate fgate 0 pwl({pwl(gate_events, 0, digits)})",
             f"vsel0 sel0 0 pwl({pwl(select_events[0], first[0], digits)})",
             f"vsel1 sel1 0 pwl({pwl(select_events[1], first[1], digits)})"]
    start_node = "clk_c" if win else "clk_t"
    for index, slot in enumerate(schedule):
        stop_node = "mst" if slot["sel"] == "master" else "clk_c"
        batch += [f".meas tran ts{index} when v({start_node})='vdd/2' fall=1 td={slot['start'] - 0.3e-9:.6g}",
                  f".meas tran tp{index} when v({stop_node})='vdd/2' fall=1 td={slot['stop'] - 0.3e-9:.6g}",
                  f".meas tran tar{index} when v(arm)='vdd/2' rise=1 td={slot['arm'] - 0.2e-9:.6g}",
                  f".meas tran td{index} when v(done)='vdd/2' rise=1 td={slot['arm']:.6g}",
                  f".meas tran th{index} when v(xdut.halt)='vdd/2' rise=1 td={slot['arm']:.6g}"]
        if precise:
            batch.append(f".meas tran ti{index} trig v({start_node}) val='vdd/2' fall=1 td={slot['start'] - 0.3e-9:.6g}"
                         f" targ v({stop_node}) val='vdd/2' fall=1 td={slot['stop'] - 0.3e-9:.6g}")
        batch += [f".meas tran q{bit}s{index} find v(q{bit}) at={slot['sample']:.6g}" for bit in range(10)]
        batch += [f".meas tran ovs{index} find v(ovf) at={slot['sample']:.6g}",
                  f".meas tran taf{index} when v(arm)='vdd/2' fall=1 td={slot['end'] - 0.2e-9:.6g}",
                  f".meas tran tdf{index} when v(done)='vdd/2' fall=1 td={slot['arm']:.6g}",
                  f".meas tran dls{index} find v(done) at={slot['end'] + READY:.6g}"]
    saved = ["clk_t", "clk_c", "mst", "arm", "done", "ovf", "xdut.go_slow", "xdut.halt"] + [f"q{bit}" for bit in range(10)]
    batch += [".save " + " ".join(f"v({name})" for name in saved), f".tran {tstep:.4g} {tstop:.6g} 0 {tstep:.4g}"]
    if raw:
        batch += [".control", "set filetype=binary", "run", f"write {raw} v(xdut.go_slow)", "quit", ".endc"]
    text = DECK.read_text()
    for name, lines in (("tdc_inputs.spice", inputs), ("tdc_slots.spice", batch)):
        line = f".include {name}"
        if text.count(line) != 1:
            raise sim.SimError(f"{DECK} lacks its line {line}")
        text = text.replace(line, "\n".join(lines))
    return text, schedule


def done_measures(schedule):
    """Measures of done that a deck may leave failed, read as a conversion that never ended or a
    converter that stays busy."""
    return [f"{name}{index}" for index in range(len(schedule)) for name in ("td", "th", "tdf")]


def read_batch(log, schedule, vdd):
    """Interval, count, overflow, conversion times and done's fall after arm's for every slot.

    The interval is the one at the converter's pins, from its own measure where the deck has one.
    done must be low before the earliest next arm, one clk_q cycle at 533 MHz after arm falls.
    """
    values = sim.measures(log)
    results = []
    for index, slot in enumerate(schedule):
        if f"td{index}" not in values:
            raise MeasureError(f"slot {index}: the conversion never ended (done did not rise)")
        try:
            start, stop, done, arm_fall = (values[f"{name}{index}"] for name in ("ts", "tp", "td", "taf"))
            levels = [values[f"q{bit}s{index}"] / vdd for bit in range(10)]
            overflow = values[f"ovs{index}"] / vdd
            reset = values[f"dls{index}"] / vdd
        except KeyError as missing:
            raise MeasureError(f"slot {index}: measure {missing} not printed") from None
        arm_rise = values.get(f"tar{index}")
        if slot.get("win"):
            if not (start < done and stop < done):
                raise MeasureError(f"slot {index}: done before the start or the stop")
        elif not start < stop < done:
            raise MeasureError(f"slot {index}: start, stop and done out of order")
        if arm_rise is not None and not arm_rise < start:
            raise MeasureError(f"slot {index}: the start came before arm rose")
        if done > slot["sample"]:
            raise MeasureError(f"slot {index}: conversion did not end before the sample time")
        done_fall = values.get(f"tdf{index}")
        if done_fall is None or done_fall > arm_fall + READY or reset > 0.2:
            raise MeasureError(f"slot {index}: done still high {READY * 1e9:.2f} ns after arm fell")
        if done_fall <= arm_fall:
            raise MeasureError(f"slot {index}: done fell before arm did")
        if 0.2 < overflow < 0.8:
            raise MeasureError(f"slot {index}: overflow flag at {overflow:.2f} of the supply")
        interval = values.get(f"ti{index}", stop - start)
        result = {"interval": interval, "count": decode(levels), "overflow": overflow >= 0.8,
                  "conv": done - start, "done_fall": done_fall - arm_fall, "win": int(bool(slot.get("win")))}
        if arm_rise is not None:
            result["arm_to_done"] = done - arm_rise
        halt = values.get(f"th{index}")
        if halt is not None and halt < done:
            result["halt_to_done"] = done - halt
        results.append(result)
    return results


def largest_ring_step(time, go_slow, vdd):
    """Largest time step of a run while go_slow is high, the rings running."""
    time = np.asarray(time, dtype=float)
    go_slow = np.asarray(go_slow, dtype=float)
    if time.size < 2 or time.size != go_slow.size or not np.all(np.isfinite(go_slow)):
        raise MeasureError("a step check needs time and go_slow of one run")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the run's time does not rise")
    running = go_slow > vdd / 2
    inside = running[1:] | running[:-1]
    if not np.any(inside):
        raise MeasureError("the rings never ran")
    return float(np.max(np.diff(time)[inside]))


# ---------------------------------------------------------------- counter alone

COUNTER_DECK = ROOT / "benches/tdc_cnt.sp"
COUNTER_TOP = 1024
COUNTER_HALTS = (1, 7, 8, 15, 16, 127, 128, 255, 256, 511, 512, 1023, 1024, 1025)
HALT_PERIODS = 8
COUNTER_STEPS = 20        # steps a clock period; the counter alone has no vernier to resolve


def counter_plan(period, halts=COUNTER_HALTS, first=2.5e-9):
    """Halt windows and read times for a counter clocked every period from first.

    The driver inverts the source, so the clock is high for the first half of each period from
    first + period / 2 on. Halt rises a quarter into the low phase after the pulse that brings the
    count to n and falls HALT_PERIODS later, so it moves only while the clock is low; the count is
    read just before it falls.
    """
    if period <= 0 or not halts or list(halts) != sorted(set(halts)) or halts[0] < 1:
        raise MeasureError("a counter plan needs a period and rising halt counts")
    windows = []
    delivered, edge = 0, 0
    for count in halts:
        last = edge + count - delivered - 1
        rise = first + (last + 1.25) * period
        fall = rise + HALT_PERIODS * period
        windows.append({"count": count, "rise": rise, "fall": fall, "read": fall - 0.1 * period})
        delivered, edge = count, last + HALT_PERIODS + 1
    return windows


def counter_deck(header, netlist, period, tmax=None):
    """The counter deck's generated include for a clock period, and its halt windows."""
    windows = counter_plan(period)
    tmax = tmax or period / COUNTER_STEPS
    edge = 40e-12
    points = [(0.0, 0)]
    for window in windows:
        points += [(window["rise"], 0), (window["rise"] + edge, 1), (window["fall"], 1), (window["fall"] + edge, 0)]
    halt = " ".join(f"{when:.6g} {'{vdd}' if level else '0'}" for when, level in points)
    lines = ["* generated by benches/tdc.py", f".include {header}", f".include {netlist}",
             sim.kit_cells(("sg13g2_buf_1", "sg13g2_inv_2"), netlist),
             f".param tclk={period:.6g} tfirst=2.5e-9 tmax={tmax:.4g} tstop={windows[-1]['fall'] + 1e-9:.6g}",
             f"vhalt halt_src 0 pwl({halt})"]
    for index, window in enumerate(windows):
        lines += [f".meas tran q{bit}c{index} find v(q{bit}) at={window['read']:.6g}" for bit in range(10)]
        lines.append(f".meas tran ovc{index} find v(ovf) at={window['read']:.6g}")
    include = "\n".join(lines) + "\n"
    text = COUNTER_DECK.read_text().replace(".include tdc_cnt_inputs.spice", include)
    return text, windows


def read_counter(log, windows, vdd):
    """Count and overflow read in every halt window against the pulses delivered before it."""
    values = sim.measures(log)
    readings = []
    for index, window in enumerate(windows):
        try:
            levels = [values[f"q{bit}c{index}"] / vdd for bit in range(10)]
            overflow = values[f"ovc{index}"] / vdd
        except KeyError as missing:
            raise MeasureError(f"halt {index}: measure {missing} not printed") from None
        # A bit or flag between the logic levels is a wrong reading, kept with its levels.
        if 0.2 < overflow < 0.8 or np.any((np.array(levels) > 0.2) & (np.array(levels) < 0.8)):
            readings.append({"expected": window["count"], "count": None,
                             "levels": [round(level, 2) for level in levels + [overflow]]})
            continue
        readings.append({"expected": window["count"], "count": decode(levels) + COUNTER_TOP * (overflow >= 0.8)})
    return readings


def in_range(errors, top):
    """Counter errors at counts that a conversion of up to a full period reaches (top and below).

    Only these can reverse a full-period sweep; the others still count as counter_errors.
    """
    return [error for error in errors if error["expected"] <= top]


def counter_errors(readings):
    """Halt windows whose count is not the number of pulses delivered."""
    if not readings:
        raise MeasureError("the counter deck has no readings")
    return [r for r in readings if r["count"] != r["expected"]]


# ---------------------------------------------------------------- run

RANGE_INTERVAL = 2.6e-9      # at the source; at least 2.5 ns must reach the converter
RANGE_MARGIN = 2.52e-9       # shortest range conversion at the converter that shows 2.5 ns
WINDOW_CENTRE = 0.4e-9       # D, the fixed window delay (architecture, section 4)
WINDOW_ENDS = (0.25e-9, 0.6e-9)
HALF_COUNTS = 1              # half-count points either side of D
HALF_COUNT = 0.45            # sweep spacing in ring steps, under half a converter count
OUTSIDE_STEP = 50e-12        # time step while the rings are stopped
FORCE_DIVISOR = 9.3          # step-forcing sine period in fast-ring periods, steps near T_fast/62
RIPPLE_LAPS = 7              # slow laps before the first fast edge for the slow-lap count's 7 to 8
BATCH = 8                    # conversions a deck in the full sweep
WINDOW_CONVERSION = False    # the window set converted as window conversions (win = 1)


def window_intervals(step):
    """Window-length intervals: the window's ends and a half-count sweep around D."""
    sweep = [WINDOW_CENTRE + index * HALF_COUNT * step for index in range(-HALF_COUNTS, HALF_COUNTS + 1)]
    return sorted(set(WINDOW_ENDS) | set(sweep))


def full_sweep_intervals(step, slow_period):
    """Half-count sweep from the bottom of the range to a full period and past the 7-to-8 ripple."""
    top = max(RANGE_INTERVAL, (RIPPLE_LAPS + 0.5) * slow_period)
    return list(np.arange(SWEEP_BOTTOM, top + 1e-15, HALF_COUNT * step))


def worst(results, key, pick=max):
    values = [r[key] for r in results if key in r]
    if not values:
        raise MeasureError(f"no conversion carries {key}")
    return pick(values)


class Bench:
    """Conversions of one corner, one ngspice at a time, with their CPU seconds."""

    def __init__(self, header, netlist, folder, vdd, rings, trim):
        self.header, self.netlist, self.folder, self.vdd = header, netlist, folder, vdd
        self.rings, self.trim = rings, trim
        self.cpu_s = 0.0
        self.largest_step = 0.0

    @property
    def fast_period(self):
        return self.rings["fast"][self.trim]

    @property
    def step(self):
        return self.rings["steps"][self.trim]

    def batch(self, name, intervals, sel="master", win=0, trim=None):
        """Conversions at trim, each slot sized from that trim's own ring step."""
        trim = self.trim if trim is None else trim
        fast, step = self.rings["fast"][trim], self.rings["steps"][trim]
        # KLU took the same time points as ngspice's default solver on this deck in 8 % less CPU.
        text, schedule = deck(self.header, self.netlist, trim, intervals, fast * 1.05, step,
                              OUTSIDE_STEP, sel=sel, win=win, force_period=fast / FORCE_DIVISOR,
                              raw=f"{name}.raw", klu=True, precise=True)
        log, seconds = sim.run_timed(text, self.folder, name, done_measures(schedule))
        self.cpu_s += seconds
        data = sim.read_raw(Path(self.folder) / f"{name}.raw")
        largest = largest_ring_step(data["time"], data["v(xdut.go_slow)"], self.vdd)
        if largest > fast / 60:
            raise MeasureError(f"deck {name}: a step of {largest * 1e12:.2f} ps while the rings ran is over "
                               f"T_fast/60 = {fast / 60 * 1e12:.2f} ps")
        self.largest_step = max(self.largest_step, largest)
        results = read_batch(log, schedule, self.vdd)
        for result in results:
            result["trim"] = trim
        print(f"deck {name}: {seconds:.0f} s of CPU, largest ring step {largest * 1e12:.2f} ps", file=sys.stderr)
        for result in results:
            print(f"  {result['interval'] * 1e12:8.1f} ps: N = {result['count']:4d}"
                  f"{' ovf' if result['overflow'] else ''}, arm to done {result['arm_to_done'] * 1e9:.2f} ns, "
                  f"done fell {result['done_fall'] * 1e9:.2f} ns after arm, "
                  f"halt to done {result.get('halt_to_done', float('nan')) * 1e9:.2f} ns", file=sys.stderr)
        return results


def visited_trims(steps):
    """Trims that calibration's binary search visits from code 8, judged on the ring steps.

    A trim is accepted when its step lies in the calibration window, 9 to 10.8 ps; a step under
    9 ps (count too high) clears the bit on trial.
    """
    table = np.asarray(steps, dtype=float)
    if table.shape != (16,) or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasureError("calibration needs 16 finite, positive steps")
    trim, mask = 8, 8
    visited = []
    while True:
        visited.append(trim)
        if STEP_WINDOW[0] <= table[trim] <= STEP_WINDOW[1]:
            return visited
        if mask == 1:
            raise MeasureError(f"calibration finds no trim; it ends at {trim}")
        too_high = table[trim] < STEP_WINDOW[0]
        trim = ((trim & ~mask) if too_high else trim) | (mask >> 1)
        mask >>= 1


def in_window(count, offset):
    """Calibration's acceptance of a half-period count less the offset."""
    net = count - offset
    return net > 0 and net * STEP_WINDOW[1] >= HALF and net * STEP_WINDOW[0] <= HALF


def window_side(count, offset):
    """Calibration's verdict on a half-period count less the offset: +1 for a count above the
    window (step too small), -1 for one below it (step too large), 0 inside."""
    if not (np.isfinite(count) and np.isfinite(offset)):
        raise MeasureError("a window verdict needs a finite count and offset")
    net = count - offset
    if net * STEP_WINDOW[0] > HALF:
        return 1
    if net <= 0 or net * STEP_WINDOW[1] < HALF:
        return -1
    return 0


def replay_agrees(visited, counts, steps, offset):
    """Whether calibration, judging the count that each visited trim converted, takes the path that
    the replay on the ring steps took.

    Calibration takes its offset at trim 8 and the line fit gives it at the trim selected, so the
    offset at every other trim is tried both as the same count and as the same time (scaled by the
    ring steps); both must give the replay's verdict.
    """
    table = np.asarray(steps, dtype=float)
    if table.shape != (16,) or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasureError("the replay check needs 16 finite, positive steps")
    if not visited or any(trim not in counts for trim in visited):
        raise MeasureError("every visited trim needs its half-period count")
    final = visited[-1]
    for trim in visited:
        if trim == final:
            expected = 0
        else:
            expected = 1 if table[trim] < STEP_WINDOW[0] else -1
        for moved in (offset, offset * table[final] / table[trim]):
            if window_side(counts[trim], moved) != expected:
                return False
    return True


def calibration(trim, result):
    """A half-period conversion of calibration, which must not overflow."""
    if result["overflow"]:
        raise MeasureError(f"calibration conversion at trim {trim} overflowed")
    return result


def calibrate(bench, trims):
    """Half-period conversions at the trims given, each in a deck of its own."""
    return {trim: calibration(trim, bench.batch(f"cal_trim{trim}", [HALF], sel="reference", trim=trim)[0])
            for trim in trims}


def run(header, netlist, folder, vdd, sweep="window"):
    from benches import tdc_fit

    wall = time.monotonic()
    rings = tdc_fit.ring_steps(header, netlist, Path(folder) / "rings")
    steps = rings["steps"]
    bench = Bench(header, netlist, folder, vdd, rings, 8)
    bench.cpu_s += rings["cpu_s"]

    trims = visited_trims(steps)
    trim = bench.trim = trims[-1]
    window = []
    judged = []
    if sweep == "window" and not WINDOW_CONVERSION:
        # Full conversions of the window's intervals, D plus the master's offset from clk_c, until
        # the bench's window slots are checked against the front end's timing. One deck at the trim
        # selected holds them with its half-period and range conversions, so that they share one
        # start-up.
        tried = calibrate(bench, trims[:-1])
        intervals = window_intervals(bench.step)
        converted = bench.batch(f"trim{trim}", [HALF] + intervals + [RANGE_INTERVAL],
                                sel=["reference"] + ["master"] * (len(intervals) + 1))
        tried[trim] = calibration(trim, converted[0])
        window = converted[1:-1]
        results = converted
        judged.append(f"half-count sweep of {2 * HALF_COUNTS + 1} window-length conversions around "
                      f"{WINDOW_CENTRE * 1e9:.2f} ns")
    elif sweep == "window":
        tried = calibrate(bench, trims)
        window = bench.batch("window", [i - WINDOW_CENTRE for i in window_intervals(bench.step)], win=1)
        results = [tried[trim]] + window + bench.batch("range", [RANGE_INTERVAL])
        judged.append(f"half-count sweep of {2 * HALF_COUNTS + 1} window-length conversions around "
                      f"{WINDOW_CENTRE * 1e9:.2f} ns")
    else:
        tried = calibrate(bench, trims)
        results = [tried[trim]]
        intervals = full_sweep_intervals(bench.step, rings["slow"])
        for index in range(0, len(intervals), BATCH):
            results += bench.batch(f"sweep{index // BATCH}", intervals[index:index + BATCH])
        judged.append(f"half-count sweep of {len(intervals)} conversions from {intervals[0] * 1e9:.2f} to "
                      f"{intervals[-1] * 1e9:.2f} ns")

    half = tried[trim]

    counter_folder = Path(folder) / "counter"
    text, windows = counter_deck(header, netlist, bench.fast_period)
    log, seconds = sim.run_timed(text, counter_folder, "counter")
    bench.cpu_s += seconds
    readings = read_counter(log, windows, vdd)
    wrong = counter_errors(readings)
    print(f"deck counter: {seconds:.0f} s of CPU, {len(wrong)} of {len(readings)} halt readings wrong", file=sys.stderr)
    for reading in readings:
        read = reading["count"] if reading["count"] is not None else f"levels {reading['levels']}"
        print(f"  after {reading['expected']:4d} pulses: {read}", file=sys.stderr)

    full = sorted((r for r in results if not r["win"]), key=lambda r: r["interval"])
    intervals = np.array([r["interval"] for r in full])
    counts = np.array([r["count"] for r in full])
    overflow = np.array([r["overflow"] for r in full])
    step, offset = slope_fit(intervals, counts)
    longest = largest_good(intervals, counts, step, offset, overflow)
    found = reversals(counts)
    windowed = sorted((r for r in results if r["win"]), key=lambda r: r["interval"])
    if windowed:
        found += reversals([r["count"] for r in windowed])
    if longest < RANGE_MARGIN:
        print(f"note: the longest good conversion reached the converter at {longest * 1e12:.1f} ps",
              file=sys.stderr)
    figures = {
        "step_ps": step * 1e12,
        "trim": trim,
        "trims_visited": len(tried),
        "cal_in_window": int(in_window(half["count"], offset)),
        "cal_replay_agrees": int(replay_agrees(trims, {t: r["count"] for t, r in tried.items()}, steps, offset)),
        "n_ref": half["count"],
        "offset": offset,
        "range_ps": longest * 1e12,
        "reversals": found + len(in_range(wrong, counts.max())),
        "counter_errors": len(wrong),
        "done_fall_ns": worst(results + list(tried.values()), "done_fall") * 1e9,
        "conv_half_ns": half["arm_to_done"] * 1e9,
        "halt_to_done_ns": worst(results, "halt_to_done", min) * 1e9,
        "largest_step_ps": bench.largest_step * 1e12,
        "t_fast_60_ps": bench.fast_period / 60 * 1e12,
    }
    if window:
        centre = min(window, key=lambda r: abs(r["interval"] - (0.0 if WINDOW_CONVERSION else WINDOW_CENTRE)))
        figures.update(conv_window_ns=centre["arm_to_done"] * 1e9, window_conversions=int(WINDOW_CONVERSION),
                       window_points=len(window))
    figures.update(cpu_s=bench.cpu_s, wall_s=time.monotonic() - wall)
    print("note: reversals judged on " + "; ".join(judged) + ", on every other conversion in interval order, "
          "and on the counter alone through its whole range (halt readings at the long ripples, those above "
          "the largest full-period count printed as counter_errors only); the window-length "
          "conversions are full conversions of the same intervals, not window conversions (win = 1); "
          "the slow-lap count's 7-to-8 ripple is swept at half a count only by the full sweep "
          "(make review-r1)" if sweep == "window" else
          "note: reversals judged on " + "; ".join(judged) + " and on the counter alone")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="vernier TDC bench")
    parser.add_argument("--corner", help="run by hand at this corner instead of under signoff")
    parser.add_argument("--sweep", choices=("window", "full"), default="window",
                        help="window: the sign-off set; full: the half-count sweep over a full period")
    args = parser.parse_args(argv)
    try:
        if args.corner:
            folder = Path(tempfile.mkdtemp(prefix=f"tdc_{args.corner}_", dir=os.environ.get("TDC_RUN_DIR")))
            header = folder / "header.spice"
            header.write_text("\n".join(line for line in sim.header(args.corner).splitlines()
                                         if not line.startswith(".include")) + "\n")
            netlist = folder / "cells.spice"
            netlist.write_text("\n".join((ROOT / f"analog/{name}.spice").read_text() for name in LEAVES)
                               + sim.kit_cells(kit_names(), None))
        else:
            header, netlist = sim.signoff_inputs()
            folder = sim.work_dir(Path(tempfile.gettempdir()) / "tdc_bench")
        vdd = float(re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", header.read_text(), re.M).group(1))
        figures = run(header, netlist, folder, vdd, args.sweep)
    except (sim.SimError, MeasureError, OSError, AttributeError, ValueError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def kit_names():
    text = "\n".join((ROOT / f"analog/{name}.spice").read_text() for name in LEAVES)
    return sorted(set(re.findall(r"\b(sg13g2_\w+)", text)))


if __name__ == "__main__":
    sys.exit(main())
