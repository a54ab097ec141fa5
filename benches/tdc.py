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
STEP_WINDOW = (8e-12, 11e-12)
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

def subckt_names(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def slots(intervals, seconds_per_count, step):
    """Arm, start and stop times for a batch of conversions at clk_t falling edges.

    Arm falls at the slot's end, and the next slot arms one clk_q cycle at 533 MHz later at the
    earliest, as the logic does.
    """
    times = []
    cycle = 2
    for interval in intervals:
        counts = 1.1 * interval / step + 15
        length = counts * seconds_per_count + 4e-9
        arm_cycle = cycle
        start = (arm_cycle + 1) * PERIOD + PERIOD
        end = start + interval + length
        times.append({"arm": arm_cycle * PERIOD + HALF + 0.25e-9, "start": start,
                      "stop": start + interval, "sample": end - 1e-9, "end": end})
        cycle = math.ceil((end + READY) / PERIOD)
    return times, cycle * PERIOD + PERIOD


def deck(header, netlist, trim, intervals, seconds_per_count, step, tstep):
    """Bench deck for one batch of conversions and the schedule it follows."""
    schedule, tstop = slots(intervals, seconds_per_count, step)
    text_netlist = Path(netlist).read_text()
    missing = [name for name in LEAVES if name not in subckt_names(text_netlist)]
    if missing:
        raise sim.SimError(f"netlist lacks {', '.join(missing)}")
    kit = sim.kit_cells(BENCH_CELLS, netlist)
    edge = 40e-12

    def pwl(events, initial):
        points = [(0.0, initial)]
        for when, level in events:
            points.append((when, points[-1][1]))
            points.append((when + edge, level))
        return " ".join(f"{t:.6g} {'{vdd}' if v else '0'}" for t, v in points)

    # arm changes shortly after a clk_d rising edge; the stop source falls once per slot
    arm_events, stop_events = [], []
    for slot in schedule:
        arm_events += [(slot["arm"], 1), (slot["end"], 0)]
        stop_events += [(slot["stop"] - edge / 2, 0), (slot["end"] - 1e-9, 1)]
    bits = [(trim >> index) & 1 for index in range(4)]

    lines = ["* tdc bench", f".include {header}", f".include {netlist}", f".include {TDC}", kit,
             "* supplies, ramped so that the latches start from a plain operating point",
             "vdut   vdd_dut 0 pwl(0 0 1n {vdd})",
             "vbench vdd 0 pwl(0 0 1n {vdd})", "",
             "* clocks from kit buffers through the source network",
             f"vclk  clk_src 0 pulse(0 {{vdd}} {HALF - edge / 2:.6g} {edge:.3g} {edge:.3g} "
             f"{HALF - edge:.6g} {PERIOD:.6g})",
             "xbt   bt clk_src vdd 0 sg13g2_buf_4",
             "xrt   bt clk_t 0 rppd w=1u l=1.6u",
             "xct   clk_t 0 cap_cmim w=7u l=7u",
             "xbd   bd clk_src vdd 0 sg13g2_buf_4",
             "xrd   bd clk_d 0 rppd w=1u l=1.6u",
             "xcd   clk_d 0 cap_cmim w=7u l=7u",
             f"vstop stop_src 0 pwl({pwl(stop_events, 1)})",
             "xbc   bc stop_src vdd 0 sg13g2_buf_4",
             "xrc   bc clk_c 0 rppd w=1u l=1.6u",
             "xcc   clk_c 0 cap_cmim w=7u l=7u",
             "", "* logic side",
             f"varm  arm_src 0 pwl({pwl(arm_events, 0)})",
             "xba   arm arm_src vdd 0 sg13g2_buf_1",
             "vsel0 sel0 0 0", "vsel1 sel1 0 0",
             "vmst  mst 0 {vdd}", "vlead lead 0 {vdd}"]
    lines += [f"vt{index} t{index} 0 {'{vdd}' if bit else '0'}" for index, bit in enumerate(bits)]
    lines += ["", "* device under test, loaded as by the logic's flops",
              "xdut clk_d clk_t clk_c mst lead arm sel0 sel1 t0 t1 t2 t3",
              "+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf done vdd_dut 0 tdc"]
    lines += [f"xwq{index} q{index} 0 cparasitic c=3f" for index in range(10)]
    lines += ["xwo ovf 0 cparasitic c=3f", "xwd done 0 cparasitic c=3f", ""]

    measures = []
    for index, slot in enumerate(schedule):
        measures.append(f".meas tran ts{index} when v(clk_t)='vdd/2' fall=1 td={slot['start'] - 0.3e-9:.6g}")
        measures.append(f".meas tran tp{index} when v(clk_c)='vdd/2' fall=1 td={slot['stop'] - 0.3e-9:.6g}")
        measures.append(f".meas tran td{index} when v(done)='vdd/2' rise=1 td={slot['start']:.6g}")
        for bit in range(10):
            measures.append(f".meas tran q{bit}s{index} find v(q{bit}) at={slot['sample']:.6g}")
        measures.append(f".meas tran ovs{index} find v(ovf) at={slot['sample']:.6g}")
        measures.append(f".meas tran taf{index} when v(arm)='vdd/2' fall=1 td={slot['end'] - 0.2e-9:.6g}")
        measures.append(f".meas tran tdf{index} when v(done)='vdd/2' fall=1 td={slot['start']:.6g}")
        measures.append(f".meas tran dls{index} find v(done) at={slot['end'] + READY:.6g}")
    lines += measures
    lines += ["", ".option method=trap", f".tran {tstep:.3g} {tstop:.6g}", ".end"]
    return "\n".join(lines) + "\n", schedule


def done_measures(schedule):
    """Measures of done's fall that a deck may leave failed, read as a converter that stays busy."""
    return [f"tdf{index}" for index in range(len(schedule))]


def read_batch(log, schedule, vdd):
    """Interval, count, overflow, conversion time and done's fall after arm's for every slot.

    done must be low before the earliest next arm, one clk_q cycle at 533 MHz after arm falls.
    """
    values = sim.measures(log)
    results = []
    for index in range(len(schedule)):
        try:
            start, stop, done, arm_fall = (values[f"{name}{index}"] for name in ("ts", "tp", "td", "taf"))
            levels = [values[f"q{bit}s{index}"] / vdd for bit in range(10)]
            overflow = values[f"ovs{index}"] / vdd
            reset = values[f"dls{index}"] / vdd
        except KeyError as missing:
            raise MeasureError(f"slot {index}: measure {missing} not printed") from None
        if not start < stop < done:
            raise MeasureError(f"slot {index}: start, stop and done out of order")
        if done > schedule[index]["sample"]:
            raise MeasureError(f"slot {index}: conversion did not end before the sample time")
        done_fall = values.get(f"tdf{index}")
        if done_fall is None or done_fall > arm_fall + READY or reset > 0.2:
            raise MeasureError(f"slot {index}: done still high {READY * 1e9:.2f} ns after arm fell")
        if done_fall <= arm_fall:
            raise MeasureError(f"slot {index}: done fell before arm did")
        if 0.2 < overflow < 0.8:
            raise MeasureError(f"slot {index}: overflow flag at {overflow:.2f} of the supply")
        results.append({"interval": stop - start, "count": decode(levels),
                        "overflow": overflow >= 0.8, "conv": done - start,
                        "done_fall": done_fall - arm_fall})
    return results


# ---------------------------------------------------------------- run

DENSE_SPACING = 50e-12


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run by hand at this corner instead of under signoff")
    parser.add_argument("--points", type=int, default=12)
    args = parser.parse_args(argv)
    try:
        if args.corner:
            folder = Path(tempfile.mkdtemp(prefix=f"tdc_{args.corner}_"))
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
        figures = run(header, netlist, folder, vdd, args.points)
    except (sim.SimError, MeasureError, OSError, AttributeError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def kit_names():
    text = "\n".join((ROOT / f"analog/{name}.spice").read_text() for name in LEAVES)
    return sorted(set(re.findall(r"\b(sg13g2_\w+)", text)))


def ring_deck(header, netlist):
    """Free-running slow ring and fast rings at trim 0 and 15, each loaded like its tap."""
    kit = sim.kit_cells(("sg13g2_inv_2",), netlist)
    lines = ["* tdc ring periods", f".include {header}", f".include {netlist}", kit,
             "vdd vdd 0 {vdd}", "ven en 0 pwl(0 0 0.2n 0 0.24n {vdd})",
             "xslow en slow vdd vdd vdd vdd vdd vdd 0 tdc_ring",
             "xfast0 en fast0 0 0 0 0 0 vdd 0 tdc_ring",
             "xfast15 en fast15 vdd vdd vdd vdd 0 vdd 0 tdc_ring"]
    for name in ("slow", "fast0", "fast15"):
        lines += [f"xl{name} l{name} {name} vdd 0 sg13g2_inv_2", f"xw{name} {name} 0 cparasitic c=2f"]
        lines += [f".meas tran p{name} trig v({name}) val='vdd/2' rise=5 targ v({name}) val='vdd/2' rise=15"]
    lines += [".option method=trap", ".tran 1p 7n", ".end"]
    return "\n".join(lines) + "\n"


def pick_trim(periods):
    """Trim code whose step, interpolated between codes 0 and 15, is nearest 9.5 ps."""
    slow, fast0, fast15 = (periods[name] / 10 for name in ("pslow", "pfast0", "pfast15"))
    step0, step15 = slow - fast0, slow - fast15
    if step0 <= step15:
        raise MeasureError("the fast ring does not slow down as the trim code rises")
    code = round((step0 - 9.5e-12) / (step0 - step15) * 15)
    return min(max(code, 0), 15), fast0, (step0, step15)


def run(header, netlist, folder, vdd, points):
    periods = sim.measures(sim.run(ring_deck(header, netlist), folder, "rings"))
    trim, fast_period, steps = pick_trim(periods)
    print(f"ring steps: {steps[0] * 1e12:.2f} ps at trim 0, {steps[1] * 1e12:.2f} ps at trim 15",
          file=sys.stderr)
    tstep = STEP_MARGIN * fast_period / 60
    spc = fast_period * 1.05

    def batch(name, code, intervals, step):
        text, schedule = deck(header, netlist, code, intervals, spc, step, tstep)
        return read_batch(sim.run(text, folder, name, done_measures(schedule)), schedule, vdd)

    # calibration as the logic makes it, started from the predicted code
    low, high = HALF / STEP_WINDOW[1], HALF / STEP_WINDOW[0]
    tried = {}
    while trim not in tried:
        result = batch(f"cal_trim{trim}", trim, [HALF], 9.5e-12)[0]
        if result["overflow"]:
            raise MeasureError(f"calibration conversion at trim {trim} overflowed")
        tried[trim] = result
        print(f"cal trim {trim}: N = {result['count']}", file=sys.stderr)
        if low <= result["count"] <= high:
            break
        trim = min(max(trim + (1 if result["count"] < low else -1), 0), 15)
    else:
        raise MeasureError("no trim code puts the half-period count in the window")
    half = tried[trim]
    step_guess = half["interval"] / half["count"]

    # Even sweep up to a full period. It starts above the front end's shortest interval,
    # the start flop's clock-to-output plus the stop flop's setup, below which the stop
    # edge is missed and the conversion never ends.
    grid = np.linspace(SWEEP_BOTTOM, SWEEP_TOP, points)
    results = []
    for index, part in enumerate(np.array_split(grid, max(1, points // 6))):
        results += batch(f"sweep{index}", trim, list(part), step_guess)
    # The first fast edge meets the eighth slow edge here, so the slow-lap count's longest
    # ripple (7 to 8) runs while the compare is about to be trusted.
    ripple = RIPPLE_LAPS * periods["pslow"] / 10
    results += batch("ripple", trim, [ripple], step_guess)
    results.append(half)
    intervals = np.array([r["interval"] for r in results])
    counts = np.array([r["count"] for r in results])
    overflow = np.array([r["overflow"] for r in results])
    order = np.argsort(intervals)
    intervals, counts, overflow = intervals[order], counts[order], overflow[order]
    for interval, count in zip(intervals, counts):
        print(f"sweep {interval * 1e12:8.1f} ps: N = {count}", file=sys.stderr)
    step, offset = slope_fit(intervals, counts)
    figures = {
        "step_ps": step * 1e12,
        "range_ps": largest_good(intervals, counts, step, offset, overflow) * 1e12,
        "conv_ns": half["conv"] * 1e9,
        "n_ref": half["count"],
        "trim": trim,
        "done_fall_ns": max(r["done_fall"] for r in results) * 1e9,
        "cpu_s": time.process_time() + sum(os.times()[2:4]),
    }

    # A sparse sweep can step over a whole-period error, so reversals are judged only on a
    # dense one.
    spacing = np.max(np.diff(grid)) if grid.size > 1 else np.inf
    if spacing <= DENSE_SPACING:
        figures["reversals"] = reversals(counts)
    else:
        print(f"note: reversals not judged, the sweep spacing of {spacing * 1e12:.0f} ps is over "
              f"{DENSE_SPACING * 1e12:.0f} ps")
    return figures


if __name__ == "__main__":
    sys.exit(main())
