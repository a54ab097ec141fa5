# ---------------------------------------------------------------------------
# segment_capture.py   code change swept across the segment capture edges
# ---------------------------------------------------------------------------
import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import segment, sim, waves  # noqa: E402

SWEEPS = {"coarse": ((3, 7), (4, 7), "cclk", np.arange(-300, 41, 5) * 1e-12),
          "fine": ((3, 7), (3, 8), "fclk", np.arange(-120, 41, 5) * 1e-12)}
CLOSE_WORDS = ((7, 15), (7, 14))


# ---------------------------------------------------------------- measurement

def pulse_faults(time, vin, vout, vdd, period, window):
    """Runt and missing output pulses for the input periods that start inside window.

    A phase of the output is a runt when it lasts less than 40 % or more than 60 % of the
    period, or when it fails to pass 20 % or 80 % of the supply. An input period without
    exactly one falling output edge counts as missing pulses.
    """
    starts = waves.crossings(time, vin, vdd / 2, "fall")
    starts = starts[(starts >= window[0]) & (starts < window[1])]
    if starts.size < 2:
        raise segment.MeasureError("fewer than two input periods in the window")
    falls = waves.crossings(time, vout, vdd / 2, "fall")
    counts = np.histogram(falls, bins=starts)[0]
    missing = int(np.sum(np.maximum(0, 1 - counts)))

    edges = waves.crossings(time, vout, vdd / 2, "both")
    edges = edges[(edges >= starts[0]) & (edges < starts[-1])]
    runts = 0
    for first, second in zip(edges[:-1], edges[1:]):
        width = second - first
        inside = (time > first) & (time < second)
        swing = vout[inside]
        high = swing.size and swing.mean() > vdd / 2
        reached = swing.size and (swing.max() > 0.8 * vdd if high else swing.min() < 0.2 * vdd)
        if not 0.4 * period <= width <= 0.6 * period or not reached:
            runts += 1
    return runts, missing


def edge_after(reference, events, period):
    """Delay from each reference time to the next event, which must come within a period."""
    delay = waves.delays(reference, events)
    if np.any(~np.isfinite(delay)) or np.any(delay > period):
        raise segment.MeasureError("a capture clock edge is missing")
    return delay


def classify(delays, old, new):
    """For each delay, 1 where it is the new word's, 0 where the old word's, -1 otherwise."""
    delays = np.asarray(delays, dtype=float)
    tolerance = abs(new - old) / 3
    if tolerance == 0:
        raise segment.MeasureError("the two words have equal delays")
    labels = np.full(delays.shape, -1)
    labels[np.abs(delays - old) < tolerance] = 0
    labels[np.abs(delays - new) < tolerance] = 1
    return labels


def close_times(time, edge, clock, vdd, limit):
    """Delay from each falling capture edge to the rise of the gated clock that it launches.

    Edges with no clock rise within limit are gated cycles and are left out; every edge of
    the record must not be gated, so at least one delay must be found.
    """
    edges = waves.crossings(time, edge, vdd / 2, "fall")
    rises = waves.crossings(time, clock, vdd / 2, "rise")
    if edges.size == 0 or rises.size == 0:
        raise segment.MeasureError("no capture edge or no gated clock edge")
    delay = waves.delays(edges, rises)
    delay = delay[np.isfinite(delay) & (delay <= limit)]
    if delay.size == 0:
        raise segment.MeasureError("no gated clock edge follows a capture edge")
    return delay


# ---------------------------------------------------------------- runs

def closing(header, folder, vdd, period, cycles=12):
    """Closing time of both registers at the longest code, written on every cycle."""
    writes = [CLOSE_WORDS[k % 2] for k in range(cycles)]
    probes = ["v(xdut.cclk)", "v(xdut.fclk)"]
    text = segment.deck(header, segment.SEGMENT, period, writes, probes=probes)
    sim.run(text, folder, name="closing")
    data = sim.read_wrdata(Path(folder) / "waves.txt", ["in", "out", "idut", "cclk", "fclk"])
    keep = data["time"] >= segment.input_fall(2, period) - period / 4
    time = data["time"][keep]
    coarse = close_times(time, data["in"][keep], data["cclk"][keep], vdd, period / 2)
    fine = close_times(time, data["out"][keep], data["fclk"][keep], vdd, period / 2)
    starts, delays = segment.cycle_delays(data["time"], data["in"], data["out"], vdd / 2)
    return {"coarse_close_ps": float(np.max(coarse)) * 1e12,
            "fine_close_ps": float(np.max(fine)) * 1e12,
            "close_cycles": int(min(coarse.size, fine.size)),
            "input_to_fine_edge_ps": float(np.nanmax(delays[starts >= time[0]])) * 1e12}


def calibrate(header, folder, vdd, period, first, second, clock):
    """Capture clock edge after the nominal input fall, and the delays of both words."""
    writes = [first if k % 2 == 0 else second for k in range(10)]
    text = segment.deck(header, segment.SEGMENT, period, writes, probes=[f"v(xdut.{clock})"])
    sim.run(text, folder, name=f"calibrate_{clock}")
    data = sim.read_wrdata(Path(folder) / "waves.txt", ["in", "out", "idut", clock])
    starts, delays = segment.cycle_delays(data["time"], data["in"], data["out"], vdd / 2)
    clock_rise = waves.crossings(data["time"], data[clock], vdd / 2, "rise")
    nominal = np.array([segment.input_fall(k, period) for k in range(4, 10)])
    lag = edge_after(nominal, clock_rise, period)
    found = segment.read_back(starts, delays, {"first": [5, 7, 9], "second": [6, 8, 10]}, period)
    return float(np.median(lag)), float(np.mean(found["first"])), float(np.mean(found["second"]))


def sweep(header, folder, vdd, period, name):
    first, second, clock, offsets = SWEEPS[name]
    lag, delay_first, delay_second = calibrate(header, folder, vdd, period, first, second, clock)

    # Each sweep cycle changes the bus once, offset from that cycle's capture clock edge at
    # the bus source. The kit buffer in front of the pin delays it by some 40 ps, so the
    # offsets lean early. The word written in cycle k is captured in cycle k or k + 1.
    settle = 6
    writes = [first if k % 2 == 0 else second for k in range(settle + offsets.size + 3)]
    normal = 300e-12
    sweep_delay = period / 2 + lag
    delays = [normal] * settle + [sweep_delay + offset for offset in offsets] + [normal] * 3
    text = segment.deck(header, segment.SEGMENT, period, writes, bus_delay=delays)
    sim.run(text, folder, name=f"sweep_{name}")
    data = sim.read_wrdata(Path(folder) / "waves.txt", ["in", "out", "idut"])

    window = (segment.input_fall(settle - 1, period) - period / 4,
              segment.input_fall(len(writes), period) - period / 4)
    runts, missing = pulse_faults(data["time"], data["in"], data["out"], vdd, period, window)
    # A cut or extra pulse leaves no delay to classify, but its runts still count.
    try:
        starts, cycle = segment.cycle_delays(data["time"], data["in"], data["out"], vdd / 2)
        edges = {k: [settle + k + 1] for k in range(offsets.size)}
        found = segment.read_back(starts, cycle, edges, period)
    except segment.MeasureError as error:
        captured = str(error)
    else:
        captured = []
        for k in range(offsets.size):
            word_new = writes[settle + k]
            old, new = (delay_second, delay_first) if word_new == first else (delay_first, delay_second)
            captured.append(classify(found[k], old, new)[0])
    return {"runts": runts, "missing": missing, "captured": captured,
            "clock_lag_ps": lag * 1e12, "offsets": offsets}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk-mhz", type=float, default=533)
    parser.add_argument("--sweep", choices=sorted(SWEEPS), action="append")
    parser.add_argument("--close", action="store_true",
                        help="only the registers' closing time at the longest code")
    args = parser.parse_args(argv)

    period = 1e-6 / args.fclk_mhz
    vdd = float(sim.corners()[args.corner]["vdd"])
    folder = Path(tempfile.mkdtemp(prefix=f"segment_capture_{args.corner}_"))
    header = folder / "header.spice"
    header.write_text(sim.header(args.corner))
    total = unread = 0
    try:
        if args.close:
            for name, value in closing(header, folder, vdd, period).items():
                print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
            return 0
        for name in args.sweep or SWEEPS:
            result = sweep(header, folder, vdd, period, name)
            if isinstance(result["captured"], str):
                labels = f"unreadable, {result['captured']}"
                unread += 1
            else:
                labels = "".join({1: "n", 0: "o", -1: "?"}[label] for label in result["captured"])
            print(f"{name}_runts = {result['runts']}")
            print(f"{name}_missing = {result['missing']}")
            print(f"{name}_clock_lag_ps = {result['clock_lag_ps']:.1f}")
            print(f"{name}_captured = {labels}   (offsets {result['offsets'][0] * 1e12:.0f} to "
                  f"{result['offsets'][-1] * 1e12:.0f} ps, n new word, o old word, ? another word)")
            total += result["runts"] + result["missing"]
    except (sim.SimError, waves.WaveError, segment.MeasureError, OSError) as error:
        print(f"segment_capture: {error}", file=sys.stderr)
        return 1
    print(f"runts = {total}")
    return 0 if total == 0 and unread == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
