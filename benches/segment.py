# ---------------------------------------------------------------------------
# segment.py   delay segment bench: range, coarse step, fine span
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import sim, waves  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SEGMENT = ROOT / "analog/dl_segment.spice"
BENCH_CELLS = ("sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_inv_4", "sg13g2_tielo")
CODE_PORTS = ("c0", "c1", "c2", "f0", "f1", "f2", "f3")
HOLD = "hold"


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------- measurement

def cycle_delays(time, vin, vout, level, edge="fall"):
    """Input edges of one direction and the delay of the output edge of the same direction
    that each one launches (the line does not invert).

    Every input period must hold exactly one such output edge, as it does while the delay
    stays under one period. Anything else is a missing or extra edge, and fails.
    """
    starts = waves.crossings(time, vin, level, edge)
    stops = waves.crossings(time, vout, level, edge)
    if starts.size < 2 or stops.size < 1:
        raise MeasureError(f"no {edge} edges to pair")
    bounds = np.append(starts, np.inf)
    counts = np.histogram(stops[stops >= starts[0]], bins=bounds)[0]
    complete = counts[:-1]
    if np.any(complete != 1):
        bad = int(np.nonzero(complete != 1)[0][0])
        raise MeasureError(f"input period {bad} holds {complete[bad]} output {edge} edges")
    result = waves.delays(starts, stops)
    return starts, result


def figures(table):
    """Range and fine span from {(coarse, fine): delay}, which must hold coarse 0 to 7 at fine
    0 and 15."""
    try:
        low = np.array([table[(c, 0)] for c in range(8)], dtype=float)
        high = np.array([table[(c, 15)] for c in range(8)], dtype=float)
    except KeyError as missing:
        raise MeasureError(f"no delay for code {missing}") from None
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("non-finite delay in the code table")
    steps = np.diff(low)
    largest = float(np.max(steps))
    if largest <= 0:
        raise MeasureError("no positive coarse step, the coarse code does not act")
    spans = high - low
    worst = int(np.argmin(spans))
    return {
        "min_delay_ps": low[0] * 1e12,
        "max_delay_ps": high[7] * 1e12,
        "fine_span_steps": spans[worst] / largest,
        "coarse_step_ps": largest * 1e12,
        "coarse_step_min_ps": float(np.min(steps)) * 1e12,
        "fine_span_min_ps": spans[worst] * 1e12,
        "fine_span_worst_coarse": worst,
    }


def edge_figures(fall, rise):
    """Rise and fall delay at fine 0 and 15 of every coarse code, and each edge's fine LSB.

    fall and rise map (coarse, fine) to the delay of that output edge. The skew is the rise
    delay less the fall delay, which moves the output's high time; lsb_skew is its change
    across the fine range in LSBs of the falling edge, the edge that the loop times.
    """
    result = {}
    spans = {"fall": [], "rise": []}
    for coarse in range(8):
        for fine in (0, 15):
            try:
                pair = float(fall[(coarse, fine)]), float(rise[(coarse, fine)])
            except KeyError as missing:
                raise MeasureError(f"no delay for code {missing}") from None
            if not np.all(np.isfinite(pair)):
                raise MeasureError(f"non-finite delay at code {(coarse, fine)}")
            result[f"fall_c{coarse}_f{fine}_ps"] = pair[0] * 1e12
            result[f"rise_c{coarse}_f{fine}_ps"] = pair[1] * 1e12
        for name, table in (("fall", fall), ("rise", rise)):
            spans[name].append(table[(coarse, 15)] - table[(coarse, 0)])
    fall_lsb = np.array(spans["fall"]) / 15
    rise_lsb = np.array(spans["rise"]) / 15
    if np.any(fall_lsb <= 0) or np.any(rise_lsb <= 0):
        raise MeasureError("a fine code range that does not delay one of the edges")
    ratio = rise_lsb / fall_lsb
    worst = int(np.argmax(np.abs(ratio - 1)))
    skew = [result[f"rise_c{c}_f{f}_ps"] - result[f"fall_c{c}_f{f}_ps"] for c in range(8) for f in (0, 15)]
    result |= {
        "fine_lsb_fall_ps": float(np.mean(fall_lsb)) * 1e12,
        "fine_lsb_rise_ps": float(np.mean(rise_lsb)) * 1e12,
        "lsb_ratio_worst": float(ratio[worst]),
        "lsb_ratio_worst_coarse": worst,
        "edge_skew_min_ps": float(np.min(skew)),
        "edge_skew_max_ps": float(np.max(skew)),
    }
    return result


def fine_sweep(delays):
    """LSB and reversals of a fine sweep at one coarse code, delays in fine-code order."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2 or not np.all(np.isfinite(delays)):
        raise MeasureError("a fine sweep needs two or more finite delays")
    steps = np.diff(delays)
    return {
        "fine_lsb_ps": (delays[-1] - delays[0]) / (delays.size - 1) * 1e12,
        "fine_lsb_min_ps": float(np.min(steps)) * 1e12,
        "fine_reversals": int(np.sum(steps <= 0)),
    }


# ---------------------------------------------------------------- deck

def subckt_names(text, follow=True):
    names = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I))
    if follow:
        for path in re.findall(r"^\s*\.include\s+(\S+)", text, re.M | re.I):
            path = Path(path.strip("'\""))
            if path.is_file():
                names |= subckt_names(path.read_text(errors="replace"), follow=False)
    return {name.lower() for name in names}


def kit_cells(names):
    """Kit cell definitions, in the kit's own words, for the names given."""
    text = sim.STDCELL.read_text()
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends.*?$", text, re.M | re.S | re.I)
        if not match:
            raise sim.SimError(f"kit cell {name} not found in {sim.STDCELL}")
        blocks.append(match.group(0))
    return "\n".join(blocks)


def schedule(settle=12, gated=6):
    """Words written cycle by cycle and the cycles whose falling edge is read back for each
    code. A falling edge carries the last word written before its cycle. HOLD keeps the bus
    with we low, and None puts the inverse of the last word on the bus with we low.

    Fine 0 and 15 are written in turn at each coarse code, so both see the same filtered
    supply, and the delay never jumps by more than a fine span from one cycle to the next.
    The fine code is swept at coarse 3, low and high words in turn for the same reason.
    From coarse 5 up, each word is followed by a HOLD cycle and read on the second edge,
    because at the slow corner the output falls so late that the fine register clocks
    after the next input fall. Each coarse change is held for a cycle too, because the
    decoder settles slowly at the slow corner, and the first rising edge after a new entry
    is up to 80 ps late there. The top word is written last and held with we low.
    """
    writes, groups = [], {}

    def write(word, cycles=1):
        writes.extend([word] + [HOLD] * (cycles - 1))
        return len(writes)

    for k in range(settle):
        groups[(0, 15 * (k % 2))] = [write((0, 15 * (k % 2)))]
    for coarse in range(1, 8):
        for fine in (0, 15):
            cycles = 2 if coarse >= 5 or fine == 0 else 1
            groups[(coarse, fine)] = [write((coarse, fine), cycles)]
        if coarse == 3:
            for fine in (f for pair in zip(range(8), range(15, 7, -1)) for f in pair):
                groups[("sweep", fine)] = [write((3, fine))]
    write((7, 15), 2)
    groups["gated"] = list(range(len(writes) + 1, len(writes) + gated + 1))
    writes += [None] * gated
    return writes, groups


def word_bits(word):
    coarse, fine = word
    return {"c0": coarse & 1, "c1": coarse >> 1 & 1, "c2": coarse >> 2 & 1,
            "f0": fine & 1, "f1": fine >> 1 & 1, "f2": fine >> 2 & 1, "f3": fine >> 3 & 1}


def input_fall(cycle, period, launch=1e-9):
    """Nominal falling edge of the segment input in a cycle, before the drive chain's delay."""
    return launch + cycle * period + period / 2


def deck(header, netlist, period, writes, bus_delay=None, tmax=20e-12, probes=()):
    """The bench deck for a list of per-cycle writes (see schedule); bus_delay may be one
    value or one a cycle."""
    launch = 1e-9
    edge = 50e-12
    stop = input_fall(len(writes) + 1, period, launch) + period / 2

    # Bus and we change 40 ps before the nominal input fall unless told otherwise, later
    # than the retiming register would, so the fine code is still caught at the top codes of
    # the slow corner, where the output falls up to 1.5 ns after the input. The drive chain
    # delays the input fall, which leaves the coarse register over 100 ps of setup. Outside
    # a write cycle the bus carries the inverse of the last word.
    levels = {name: [] for name in [*CODE_PORTS, "we"]}
    last = (0, 0)
    if bus_delay is None:
        bus_delay = period / 2 - 40e-12
    if np.ndim(bus_delay) == 0:
        bus_delay = [bus_delay] * len(writes)
    for cycle, word in enumerate(writes):
        if word == HOLD:
            bits = word_bits(last) | {"we": 0}
        elif word is not None:
            last = word
            bits = word_bits(word) | {"we": 1}
        else:
            bits = {name: 1 - value for name, value in word_bits(last).items()} | {"we": 0}
        for name, value in bits.items():
            levels[name].append((launch + cycle * period + bus_delay[cycle], value))

    def pwl(points):
        text, previous = ["0 0"], 0
        for time, value in points:
            if value != previous:
                text.append(f"{time:.6g} {{vdd*{previous}}} {time + edge:.6g} {{vdd*{value}}}")
                previous = value
        return " ".join(text)

    cells = set(BENCH_CELLS) - subckt_names(Path(header).read_text()) - subckt_names(Path(netlist).read_text())
    lines = [f"* segment bench, {1e-6 / period:.0f} MHz", f".include {header}", f".include {netlist}",
             kit_cells(sorted(cells)), ""]

    lines += ["* supplies, the segment on its own source",
              "vdut   vdd_dut 0 {vdd}",
              "vbench vdd 0 {vdd}", ""]

    lines += ["* input drive through a real source impedance, inverted by the driver",
              f"vclk  clk 0 pulse(0 {{vdd}} {launch + period / 2:.6g} 60p 60p {period / 2 - 60e-12:.6g} {period:.6g})",
              "xsrc  src clk vdd 0 sg13g2_buf_4",
              "xrs   src drive 0 rppd w=1u l=0.8u",
              "xcs   drive 0 cap_cmim w=7u l=7u",
              "xdrv  in drive vdd 0 sg13g2_inv_4",
              "xwin  in 0 cparasitic c=4f", ""]

    lines.append("* code bus and write enable through kit buffers")
    for name in [*CODE_PORTS, "we"]:
        lines.append(f"v{name:<4} {name}_src 0 pwl({pwl(levels[name])})")
        lines.append(f"xb{name:<4} {name} {name}_src vdd 0 sg13g2_buf_1")
    lines.append(f"vrst  rst_src 0 pwl(0 0 {launch / 2:.6g} 0 {launch / 2 + edge:.6g} {{vdd}})")
    lines.append("xbrst rst_n rst_src vdd 0 sg13g2_buf_1")
    lines.append("xhold hold vdd 0 sg13g2_tielo")
    lines.append("")

    lines += ["* segment and its next stage",
              "xdut  in out c0 c1 c2 f0 f1 f2 f3 we rst_n hold vdd_dut 0 dl_segment",
              "xload outl out vdd 0 sg13g2_inv_4",
              "xwout out 0 cparasitic c=4f",
              "xwl   outl 0 cparasitic c=25f", ""]

    # KLU, because ngspice's default solver turned every node into NaN in the operating point at
    # ss, -40 C and 1.14 V, where the rppd and the MIM capacitor's 55 mohm inner node meet at drive.
    # quit ends the run with its control block: in batch mode ngspice runs a deck that holds .meas
    # lines once more after it, which doubled the bench's CPU.
    lines += [".option method=trap klu",
              f".tran {tmax:.3g} {stop:.6g}",
              ".meas tran drive_edge trig v(drive) val='0.2*vdd' rise=3 targ v(drive) val='0.8*vdd' rise=3",
              ".control",
              "run",
              "wrdata waves.txt " + " ".join(["v(in)", "v(out)", "i(vdut)", *probes]),
              "quit",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def read_back(starts, delays, groups, period, offset=0.0):
    """Delays of each group of cycles; every expected edge must be found. The edge read is
    the one nearest each cycle's input fall plus offset."""
    result = {}
    for name, cycles in groups.items():
        values = []
        for cycle in cycles:
            time = input_fall(cycle, period) + offset
            index = int(np.argmin(np.abs(starts - time))) if starts.size else -1
            if index < 0 or abs(starts[index] - time) > period / 4:
                raise MeasureError(f"no input edge near {time:.4g} s for {name}")
            values.append(delays[index])
        if not values or not np.all(np.isfinite(values)):
            raise MeasureError(f"no complete delay for {name}")
        result[name] = np.array(values)
    return result


def gated_jumps(delays, limit):
    """Cycles with we low whose delay moved by more than limit from the cycle before."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2 or not np.all(np.isfinite(delays)):
        raise MeasureError("the gated window needs two or more finite delays")
    return int(np.sum(np.abs(np.diff(delays)) > limit))


# ---------------------------------------------------------------- main

def read_waves(path, vdd, edge="fall"):
    data = sim.read_wrdata(path, ["in", "out", "idut"])
    starts, delays = cycle_delays(data["time"], data["in"], data["out"], vdd / 2, edge)
    return data, starts, delays


def bench(header, netlist, folder, vdd, period):
    writes, groups = schedule()
    folder = Path(folder)
    log, cpu_s = sim.run_timed(deck(header, netlist, period, writes), folder, name="segment")
    data, starts, delays = read_waves(folder / "waves.txt", vdd)
    found = read_back(starts, delays, groups, period)
    rise_starts, rise_delays = cycle_delays(data["time"], data["in"], data["out"], vdd / 2, "rise")
    codes = {name: cycles for name, cycles in groups.items() if isinstance(name[0], int)}
    # The rise half a period before a read fall carries the same word. The rise after it
    # would already carry the next word, which that fall captures.
    rising = read_back(rise_starts, rise_delays, codes, period, offset=-period / 2)

    table = {name: float(np.mean(values)) for name, values in found.items() if isinstance(name[0], int)}
    result = figures(table)
    result |= edge_figures(table, {name: float(np.mean(values)) for name, values in rising.items()})
    sweep = fine_sweep([found[("sweep", fine)][0] for fine in range(16)])
    sweep["fine_sweep_coarse"] = 3
    result |= sweep
    result["gated_jumps"] = gated_jumps(found["gated"], max(sweep["fine_lsb_ps"], 1.0) * 0.5e-12)
    # the hold at the end has the longest settled supply for the top word
    result["max_delay_ps"] = float(found["gated"][-1]) * 1e12

    window = (data["time"] >= input_fall(groups["gated"][0], period)) & \
             (data["time"] < input_fall(groups["gated"][-1] + 1, period))
    time, current = data["time"][window], data["idut"][window]
    if time.size < 2:
        raise MeasureError("no samples in the power window")
    result["power_uw"] = float(-np.trapezoid(current, time) / (time[-1] - time[0]) * vdd * 1e6)
    result["drive_edge_ps"] = sim.measures(log)["drive_edge"] * 1e12
    result["cpu_s"] = cpu_s
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    args = parser.parse_args(argv)

    try:
        if args.corner:
            folder = Path(tempfile.mkdtemp(prefix=f"segment_{args.corner}_"))
            header = folder / "header.spice"
            header.write_text(sim.header(args.corner))
            netlist = SEGMENT
            vdd = float(sim.corners()[args.corner]["vdd"])
        else:
            header, netlist = sim.signoff_inputs()
            folder = sim.work_dir(".")
            vdd = sim.signoff_vdd(header)
        period = 1e-6 / float(os.environ.get("SIGNOFF_FCLK_MHZ", 533))
        result = bench(header, netlist, folder, vdd, period)
    except (sim.SimError, waves.WaveError, MeasureError, OSError, KeyError) as error:
        print(f"segment: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
