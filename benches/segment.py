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
BENCH_CELLS = ("sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_inv_4")
CODE_PORTS = ("c0", "c1", "c2", "f0", "f1", "f2", "f3")


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------- measurement

def cycle_delays(time, vin, vout, level):
    """Falling input edges and the delay of the falling output edge that each one launches.

    Every input period must hold exactly one output falling edge, which is true while the
    delay stays under one period; anything else is a missing or extra edge and fails.
    """
    starts = waves.crossings(time, vin, level, "fall")
    stops = waves.crossings(time, vout, level, "fall")
    if starts.size < 2 or stops.size < 1:
        raise MeasureError("no falling edges to pair")
    bounds = np.append(starts, np.inf)
    counts = np.histogram(stops[stops >= starts[0]], bins=bounds)[0]
    complete = counts[:-1]
    if np.any(complete != 1):
        bad = int(np.nonzero(complete != 1)[0][0])
        raise MeasureError(f"input period {bad} holds {complete[bad]} output falling edges")
    result = waves.delays(starts, stops)
    return starts, result


def hold_delay(starts, delays, window):
    """Mean delay of the input edges inside window (start, stop), with its spread."""
    low, high = window
    picked = delays[(starts >= low) & (starts < high)]
    if picked.size < 2 or np.any(~np.isfinite(picked)):
        raise MeasureError(f"fewer than two complete cycles in {low:.4g} to {high:.4g} s")
    return float(np.mean(picked)), float(np.ptp(picked))


def figures(table):
    """Range and fine span from {(coarse, fine): delay}; coarse 0..7 at fine 0 and 15 are needed."""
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


def schedule(hold):
    """Code words in the order loaded: coarse steps at fine 0 and 15, a fine sweep, and a
    power window. Neighbouring words differ little in current, so the filter settles fast."""
    words = []
    for coarse in range(8):
        words.append((coarse, 0, hold))
        words.append((coarse, 15, hold))
    for fine in range(16):
        words.append((3, fine, hold // 2 + 1))
    words.append((3, 8, 2 * hold))
    return words


def deck(header, netlist, period, hold=8, settle=24):
    """The bench deck and the windows (start, stop, code) to read back."""
    half = period / 2
    edge = 50e-12
    launch = 1e-9
    words = schedule(hold)

    # input clock: drive falls at launch + n period, so the segment input rises then
    # and falls half a period later
    fall_of = lambda n: launch + n * period + half
    cycle = settle
    writes, windows = [], []
    for coarse, fine, cycles in words:
        writes.append((cycle, coarse, fine))
        windows.append((fall_of(cycle + cycles - 3) - period / 4, fall_of(cycle + cycles) - period / 4,
                        coarse, fine))
        cycle += cycles
    stop = fall_of(cycle) + period

    # code bus and write enable change 300 ps after the input rise, as from the retiming register
    def pwl(values, start_value):
        points = [(0.0, start_value)]
        for when, value in values:
            time = launch + when * period + 300e-12
            points.append((time, points[-1][1]))
            points.append((time + edge, value))
        return " ".join(f"{t:.6g} {'{vdd}' if v else '0'}" for t, v in points)

    lines = [f"* segment bench, {1e-6 / period:.0f} MHz", f".include {header}", f".include {netlist}",
             kit_cells(sorted(set(BENCH_CELLS) - subckt_names(Path(header).read_text())
                              - subckt_names(Path(netlist).read_text()))), ""]
    lines += ["* supplies",
              "vdut  vdd_dut 0 {vdd}",
              "vbench vdd 0 {vdd}", ""]

    lines += ["* input drive through a real source impedance",
              f"vclk  clk 0 pulse(0 {{vdd}} {launch:.6g} 60p 60p {half - 60e-12:.6g} {period:.6g})",
              "xsrc  src clk vdd 0 sg13g2_buf_4",
              "xrs   src drive 0 rppd w=1u l=1.6u",
              "xcs   drive 0 cap_cmim w=7u l=7u",
              "xdrv  in drive vdd 0 sg13g2_inv_4",
              "xwin  in 0 cparasitic c=4f", ""]

    bits = {name: [] for name in CODE_PORTS}
    enable = []
    for index, (cycle_index, coarse, fine) in enumerate(writes):
        word = {"c0": coarse & 1, "c1": coarse >> 1 & 1, "c2": coarse >> 2 & 1,
                "f0": fine & 1, "f1": fine >> 1 & 1, "f2": fine >> 2 & 1, "f3": fine >> 3 & 1}
        for name in CODE_PORTS:
            bits[name].append((cycle_index, word[name]))
            bits[name].append((cycle_index + 1, 1 - word[name]))
        enable.append((cycle_index, 1))
        enable.append((cycle_index + 1, 0))

    lines.append("* code bus and write enable through kit buffers, inverted bus outside the write cycle")
    for name in CODE_PORTS:
        lines.append(f"v{name}   {name}_src 0 pwl({pwl(bits[name], 0)})")
        lines.append(f"xb{name}  {name} {name}_src vdd 0 sg13g2_buf_1")
    lines.append(f"vwe   we_src 0 pwl({pwl(enable, 0)})")
    lines.append("xbwe  we we_src vdd 0 sg13g2_buf_1")
    lines.append(f"vrst  rst_src 0 pwl(0 0 {launch / 2:.6g} 0 {launch / 2 + edge:.6g} {{vdd}})")
    lines.append("xbrst rst_n rst_src vdd 0 sg13g2_buf_1")
    lines.append("")

    lines += ["* segment and its next stage",
              "xdut  in out c0 c1 c2 f0 f1 f2 f3 we rst_n vdd_dut 0 dl_segment",
              "xload outl out vdd 0 sg13g2_inv_4",
              "xwout out 0 cparasitic c=4f",
              "xwl   outl 0 cparasitic c=25f", ""]

    power_start, power_stop = windows[-1][0] - (2 * hold - 4) * period, windows[-1][1]
    lines += [".option method=trap",
              f".tran 2p {stop:.6g} 0 10p",
              f".meas tran idut avg i(vdut) from={power_start:.6g} to={power_stop:.6g}",
              ".meas tran drive_fall trig v(drive) val='0.2*vdd' rise=3 targ v(drive) val='0.8*vdd' rise=3",
              ".control",
              "run",
              "wrdata waves.txt v(in) v(out)",
              ".endc",
              ".end", ""]
    return "\n".join(lines), windows, (power_start, power_stop)


# ---------------------------------------------------------------- main

def measure(folder, windows, vdd):
    data = sim.read_wrdata(Path(folder) / "waves.txt", ["in", "out"])
    starts, delays = cycle_delays(data["time"], data["in"], data["out"], vdd / 2)
    result = {}
    spreads = []
    for low, high, coarse, fine in windows:
        mean, spread = hold_delay(starts, delays, (low, high))
        result.setdefault((coarse, fine), []).append(mean)
        spreads.append(spread)
    return {code: values[-1] for code, values in result.items()}, result, max(spreads)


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
            vdd = float(os.environ.get("SIGNOFF_VDD") or re.search(
                r"^\.param\s+vdd\s*=\s*([0-9.]+)", header.read_text(), re.M).group(1))
        fclk = float(os.environ.get("SIGNOFF_FCLK_MHZ", 533))
        period = 1e-6 / fclk

        text, windows, _ = deck(header, netlist, period)
        log = sim.run(text, folder, name="segment")
        values = sim.measures(log)
        table, every, spread = measure(folder, windows, vdd)
        result = figures(table)
        result |= fine_sweep([every[(3, f)][-1] for f in range(16)])
        result["settle_spread_ps"] = spread * 1e12
        result["power_uw"] = -values["idut"] * vdd * 1e6
        result["drive_edge_ps"] = values["drive_fall"] * 1e12
    except (sim.SimError, waves.WaveError, MeasureError, OSError, KeyError, AttributeError) as error:
        print(f"segment: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
