# ---------------------------------------------------------------------------
# noise.py   random jitter estimate of the 90-degree path
# ---------------------------------------------------------------------------
import argparse
import os
import re
import resource
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import sim, waves  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/noise.sp"
LEAVES = ("clk_rx", "rx_stage", "dl_segment", "out_drv")
BENCH_CELLS = ("sg13g2_buf_1", "sg13g2_buf_8", "sg13g2_buf_16", "sg13g2_tielo")

LAUNCH = 1e-9
STEPS_PER_CYCLE = 200
SEARCH_CYCLES = 5
BIAS_CYCLES = 4
CODES = 128

# Kicks: a 2 ps triangle of 0.5 fC moves a 20 fF node by 25 mV, small against
# the swing and still well above the run's numerical floor.
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 2e-12
KICK_BUDGET = 44
KICKS_PER_REFERENCE = 4
SETTLE_CYCLES = 6

# Jitter band and the .noise sweep; beyond the sweep the density is held flat
BAND_LOW = 1e6
BAND_HIGH = 266e6
NOISE_START = 1e5
NOISE_STOP = 1e11
NOISE_PER_DECADE = 10
FREQUENCY_STOP = 5e12
GRID_STEP = 0.1e-12

# Nodes that float in the hold deck, so that the noise of a series device
# reaches the output node it drives; and nodes that sources already drive. The
# kit's MIM capacitor has an inner node behind a 55 milliohm series resistor: held
# with the plate's node, that resistor would put 4kT/R of noise current between
# two sources, a current no real node sees, so the inner node floats too.
FLOATING = re.compile(r"^xslave\.(ne\d|nr\d|nt\d|k\d+|xk\d+\.1)$")
DRIVEN = {"0", "vdd_ip", "vdd_b", "src", "c0_src", "c1_src", "c2_src", "f0_src", "f1_src",
          "f2_src", "f3_src", "we_src", "rst_src"}

BLOCKS = {"slv": "clk_rx", "clk90": "out_drv"}


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------- path nodes

def path_nodes(code):
    """Timed nodes of the 90-degree path at a code, in order, with the direction of each one's
    edge when CLK rises."""
    coarse = code // 16
    nodes = [("slv", "fall"), (f"xslave.e{coarse}", "rise")]
    for cell in range(coarse, 0, -1):
        nodes += [(f"xslave.r{cell}", "fall"), (f"xslave.t{cell}", "rise")]
    nodes += [("sout", "fall"), ("clk90", "rise")]
    return nodes


def block_of(node):
    return BLOCKS.get(node, "segment")


# ---------------------------------------------------------------- edges

def cycle_delays(time, clock, output, level, period):
    """CLK rises and the delay of the CLK90 rise that follows each; every delay must lie
    inside one period, and the last CLK rise, with no cycle after it, is dropped."""
    starts = waves.crossings(time, clock, level, "rise")
    stops = waves.crossings(time, output, level, "rise")
    if starts.size < 2 or stops.size < 1:
        raise MeasureError("fewer than two CLK rises or no CLK90 rise")
    starts = starts[:-1]
    delays = waves.delays(starts, stops)
    if not np.all(np.isfinite(delays)) or np.any(delays >= period) or np.any(delays <= 0):
        raise MeasureError("a CLK90 rise is missing or later than one period")
    return starts, delays


def bisect_code(delay_of, target, codes=CODES):
    """Code whose delay is nearest the target, by bisection between codes whose delays lie
    below and above it. delay_of(code) runs one transient. Every delay that bisection leans
    on is measured, the ends included, so a target outside the range fails."""
    measured = {}

    def delay(code):
        if code not in measured:
            measured[code] = delay_of(code)
        return measured[code]

    low, high = 0, codes - 1
    while high - low > 1:
        middle = (low + high) // 2
        if delay(middle) < target:
            low = middle
        else:
            high = middle
    if delay(low) >= target or delay(high) < target:
        raise MeasureError(f"a quarter period of {target * 1e12:.1f} ps lies outside the delays "
                           f"{delay(low) * 1e12:.1f} to {delay(high) * 1e12:.1f} ps at codes {low} and {high}")
    best = min((low, high), key=lambda code: abs(delay(code) - target))
    return best, measured


def settled_level(values):
    """Final level of a sequence that settles geometrically, from its last three values."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("three finite values are needed to extrapolate a level")
    first, second, third = values[-3:]
    curvature = third - 2 * second + first
    if abs(curvature) < 1e-12 or (third - second) / (second - first) >= 1 or (third - second) * (second - first) <= 0:
        return float(third)
    return float(third - (third - second) ** 2 / curvature)


def edge_time(time, value, level, direction, begin, end):
    """The first crossing of level in the given direction between begin and end."""
    found = waves.crossings(time, value, level, direction)
    found = found[(found >= begin) & (found < end)]
    if found.size == 0:
        raise MeasureError(f"no {direction} crossing at {level:.3f} V between "
                           f"{begin * 1e9:.3f} and {end * 1e9:.3f} ns")
    return float(found[0])


def kick_levels(count):
    """Shares of the swing at which a node is kicked, evenly spread over its edge."""
    if count < 2:
        raise MeasureError("a node needs at least two kicks")
    return (np.arange(count) + 0.5) / count


def node_window(times, levels):
    """Start and end of a node's edge, its crossing times at the kick levels extended
    linearly to 0 and 100 % of the swing."""
    times = np.asarray(times, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise MeasureError("a node's crossing times must rise with the level")
    slope_start = (times[1] - times[0]) / (levels[1] - levels[0])
    slope_end = (times[-1] - times[-2]) / (levels[-1] - levels[-2])
    return times[0] - slope_start * levels[0], times[-1] + slope_end * (1 - levels[-1])


# ---------------------------------------------------------------- sensitivity

def kick_schedule(samples, first_cycle, per_reference=KICKS_PER_REFERENCE):
    """Cycle of each kick and the unkicked reference cycles around them: a reference
    before, between every per_reference kicks, and after."""
    cycles, references = [], []
    cycle = first_cycle
    for index in range(len(samples)):
        if index % per_reference == 0:
            references.append(cycle)
            cycle += 1
        cycles.append(cycle)
        cycle += 1
    references.append(cycle)
    return cycles, references, cycle + 1


def kick_shifts(delays, kicked, references):
    """Shift of each kicked cycle's delay against the line through the reference cycles on
    either side of it, and the numerical floor, the rms noise of one cycle's delay taken from
    each inner reference's distance to the line through its two neighbours."""
    delays = np.asarray(delays, dtype=float)
    kicked = np.asarray(kicked, dtype=int)
    references = np.asarray(references, dtype=int)
    if references.size < 3 or np.any(np.diff(references) <= 0):
        raise MeasureError("fewer than three reference cycles, or out of order")
    if max(kicked.max(initial=0), references.max()) >= delays.size:
        raise MeasureError("the run holds fewer cycles than the schedule")
    if kicked.min(initial=references[0]) < references[0] or kicked.max(initial=0) > references[-1]:
        raise MeasureError("a kicked cycle lies outside the reference cycles")
    if not np.all(np.isfinite(delays)):
        raise MeasureError("non-finite delay")
    level = delays[references]
    inner = level[1:-1] - (level[:-2] * (references[2:] - references[1:-1])
                           + level[2:] * (references[1:-1] - references[:-2])) / (references[2:] - references[:-2])
    floor = float(np.sqrt(np.mean(inner ** 2) / 1.5))
    return delays[kicked] - np.interp(kicked, references, level), floor


# ---------------------------------------------------------------- noise

def read_spectrum(path):
    """Frequency and noise density (A/sqrt(Hz)) of one .noise run's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no noise file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable noise table ({error})") from None
    if table.shape[1] != 2 or table.shape[0] < 10:
        raise MeasureError(f"{path}: expected two columns of ten rows or more, got {table.shape}")
    frequency, density = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(table)) and np.all(np.diff(frequency) > 0) and np.all(density >= 0)):
        raise MeasureError(f"{path}: frequencies must rise and densities be finite and not negative")
    return frequency, density


def extend(frequency, psd, stop=FREQUENCY_STOP, per_decade=20):
    """The density, frequency on its last axis, held at its last value from the sweep's end
    to stop."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if stop <= frequency[-1]:
        return frequency, psd
    count = max(2, int(np.ceil(np.log10(stop / frequency[-1]) * per_decade)) + 1)
    beyond = np.geomspace(frequency[-1], stop, count)[1:]
    tail = np.repeat(psd[..., -1:], beyond.size, axis=-1)
    return np.concatenate([frequency, beyond]), np.concatenate([psd, tail], axis=-1)


def window_response(times, sensitivity, psd, frequency, start, end, step=GRID_STEP):
    """Spectrum of a node's timing error, G(f) = integral of h(t) sqrt(S(f, t)) exp(-j2 pi f t) dt.

    times, sensitivity: kick times and h (s/C) there; psd: one-sided current noise density
    (A^2/Hz) at each kick time and frequency, shape (times, frequency). h goes linearly to zero
    at start and end, and the density is held at the nearest sample outside the kicks.
    """
    times = np.asarray(times, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    psd = np.asarray(psd, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if psd.shape != (times.size, frequency.size):
        raise MeasureError(f"noise table of shape {psd.shape} for {times.size} times and "
                           f"{frequency.size} frequencies")
    if not (start < times[0] and end > times[-1]) or np.any(np.diff(times) <= 0):
        raise MeasureError("kick times must rise and lie inside the node's window")
    if not (np.all(np.isfinite(sensitivity)) and np.all(np.isfinite(psd)) and np.all(psd >= 0)):
        raise MeasureError("non-finite sensitivity or noise density")
    grid = np.arange(start, end + step / 2, step)
    weight = np.interp(grid, np.concatenate([[start], times, [end]]),
                       np.concatenate([[0.0], sensitivity, [0.0]]))
    amplitude = np.sqrt(psd)
    root = np.empty((grid.size, frequency.size))
    for column in range(frequency.size):
        root[:, column] = np.interp(grid, times, amplitude[:, column])
    phase = np.exp(-2j * np.pi * np.outer(grid - grid[0], frequency))
    return np.trapezoid((weight[:, None] * root) * phase, grid, axis=0)


def band_rms(frequency, psd, clock, low=BAND_LOW, high=BAND_HIGH):
    """rms of an edge's timing error over the band, from its one-sided density (s^2/Hz).

    The error is seen once a cycle, so everything above half the clock folds into the band
    below it. The folded power is spread evenly over 0 to half the clock, and the band's
    share of it is counted. The band ends at half the clock if that is lower.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(psd)):
        raise MeasureError("the density needs rising frequencies and finite values")
    if np.any(psd < 0):
        raise MeasureError("negative density")
    nyquist = clock / 2
    top = min(high, nyquist)
    if not (frequency[0] <= low < top <= frequency[-1]):
        raise MeasureError(f"the density spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                           f"not the band {low:.3g} to {top:.3g} Hz")

    def power(begin, end):
        grid = np.geomspace(begin, end, 400)
        return float(np.trapezoid(np.exp(np.interp(np.log(grid), np.log(frequency),
                                                   np.log(np.maximum(psd, 1e-300)))), grid))

    inside = power(low, top)
    folded = power(nyquist, frequency[-1]) * (top - low) / nyquist
    return float(np.sqrt(inside + folded))


# ---------------------------------------------------------------- decks

def setup_text(header, netlist, vdd, fclk_mhz, code):
    cells = set(BENCH_CELLS) - subckt_names(Path(header)) - subckt_names(Path(netlist))
    lines = [f".include {header}", f".include {netlist}"]
    if cells:
        lines.append(sim.kit_cells(sorted(cells)))
    lines += [f".param vdd      = {vdd}", f".param fclk_mhz = {fclk_mhz}", f".param code     = {code}"]
    return "\n".join(lines) + "\n"


def subckt_names(path):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"))}


SLAVE_NETS = {"in": "slv", "out": "sout", "c0": "c0", "c1": "c1", "c2": "c2", "f0": "f0", "f1": "f1",
              "f2": "f2", "f3": "f3", "we": "we", "rst_n": "rst_n", "hold": "hold", "vdd": "vdd_ip", "vss": "0"}


def slave_text(netlist):
    """The slave instance, wired by the segment's port names; a hold input is tied low."""
    names = subckt_names(Path(netlist))
    missing = [name for name in LEAVES if name not in names]
    if missing:
        raise sim.SimError(f"the netlist holds no {', '.join(missing)}")
    ports = re.search(r"(?im)^\s*\.subckt\s+dl_segment\s+([^\n]*)", Path(netlist).read_text()).group(1).split()
    unknown = [port for port in ports if port.lower() not in SLAVE_NETS]
    if unknown:
        raise sim.SimError(f"dl_segment has ports {' '.join(unknown)} that the deck does not wire")
    lines = [f"xslave {' '.join(SLAVE_NETS[port.lower()] for port in ports)} dl_segment"]
    if "hold" in (port.lower() for port in ports):
        lines.append("xhold  hold vdd_ip 0 sg13g2_tielo")
    return "\n".join(lines) + "\n"


def run_deck(folder, name, setup, body, slave):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise_setup.spice").write_text(setup)
    (folder / "noise_slave.spice").write_text(slave)
    (folder / "noise_run.spice").write_text(body)
    return sim.run_timed(DECK.read_text(), folder, name=name)


def initial_filter(vddf):
    return "" if vddf is None else f".ic v(xslave.vddf)={vddf:.6g}\n"


def stop_time(cycles, period):
    return LAUNCH + cycles * period + 0.3 * period


def search_body(vddf, tmax, stop):
    return (initial_filter(vddf) + ".option method=trap\n.save v(clk) v(clk90) v(xslave.vddf)\n"
            f".control\ntran {tmax:.6g} {stop:.6g}\nwrdata search.txt v(clk) v(clk90) v(xslave.vddf)\n"
            ".endc\n")


def bias_body(vddf, tmax, stop, start):
    return (initial_filter(vddf) + ".option method=trap\n.control\nset filetype=binary\n"
            f"tran {tmax:.6g} {stop:.6g} {start:.6g}\nwrite bias.raw\n.endc\n")


def kick_body(vddf, tmax, stop, kicks):
    """kicks: (node, time) pairs, each a triangle of KICK_CHARGE into the node."""
    lines = [initial_filter(vddf).rstrip(), "* kicks"]
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    by_node = {}
    for node, time in kicks:
        by_node.setdefault(node, []).append(time)
    for index, (node, times) in enumerate(by_node.items()):
        points = ["0 0"]
        for time in sorted(times):
            points.append(f"{time - KICK_WIDTH / 2:.9g} 0 {time:.9g} {peak:.6g} {time + KICK_WIDTH / 2:.9g} 0")
        lines.append(f"ik{index} 0 {node} pwl({' '.join(points)})")
    lines += [".option method=trap", ".save v(clk) v(clk90)", ".control", f"tran {tmax:.6g} {stop:.6g}",
              "wrdata kick.txt v(clk) v(clk90)", ".endc"]
    return "\n".join(line for line in lines if line) + "\n"


def hold_body(holds, samples):
    """Every node held at its value at each sample's bias point in turn, and .noise of the
    current that the sample's node takes from its hold.

    holds: node names; samples: (node, {node: volts}) pairs.
    """
    names = {node: f"vh{index}" for index, node in enumerate(holds)}
    sensed = sorted({node for node, _ in samples})
    first = samples[0][1]
    lines = ["* holds"]
    for node in holds:
        ac = " ac 1" if node in sensed else ""
        lines.append(f"{names[node]} {node} 0 dc {first[node]:.6g}{ac}")
    for index, node in enumerate(sensed):
        lines.append(f"hs{index} sense{index} 0 {names[node]} 1")
    # KLU breaks .noise, so the sparse solver is named.
    lines += [".option sparse", ".control"]
    previous = {}
    for number, (node, values) in enumerate(samples):
        for held in holds:
            if previous.get(held) is None or abs(values[held] - previous[held]) > 1e-6:
                lines.append(f"alter {names[held]} dc = {values[held]:.6g}")
        previous = dict(values)
        lines += [f"noise v(sense{sensed.index(node)}) {names[node]} dec {NOISE_PER_DECADE} "
                  f"{NOISE_START:.3g} {NOISE_STOP:.3g}",
                  "setplot noise1", f"wrdata noise{number}.txt onoise_spectrum", "destroy all"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- bench

class Bench:
    def __init__(self, header, netlist, folder, vdd, fclk_mhz, steps=STEPS_PER_CYCLE):
        self.header, self.netlist = Path(header).resolve(), Path(netlist).resolve()
        self.folder = Path(folder)
        self.vdd, self.fclk_mhz = vdd, fclk_mhz
        self.period = 1e-6 / fclk_mhz
        self.tmax = self.period / steps
        self.cpu_s = 0.0
        self.vddf = None
        self.slave = slave_text(self.netlist)

    def run(self, name, code, body):
        setup = setup_text(self.header, self.netlist, self.vdd, self.fclk_mhz, code)
        log, cpu_s = run_deck(self.folder / name, name, setup, body, self.slave)
        self.cpu_s += cpu_s
        return log

    def search_delay(self, code):
        name = f"search{code}"
        cycles = SEARCH_CYCLES if self.vddf is not None else 3 * SEARCH_CYCLES
        self.run(name, code, search_body(self.vddf, self.tmax, stop_time(cycles, self.period)))
        data = sim.read_wrdata(self.folder / name / "search.txt", ["clk", "clk90", "vddf"])
        starts, delays = cycle_delays(data["time"], data["clk"], data["clk90"], self.vdd / 2, self.period)
        # The filter settles over many cycles, so its level at the next deck's start is moved by
        # the gap between its extrapolated final level and where this deck's first cycle found it.
        filter_level = np.interp(starts, data["time"], data["vddf"])
        start = self.vddf if self.vddf is not None else filter_level[0]
        self.vddf = float(start + settled_level(filter_level) - filter_level[0])
        return float(delays[-1])

    def bias(self, code):
        start = LAUNCH + (BIAS_CYCLES - 1) * self.period - 0.05 * self.period
        self.run("bias", code,
                 bias_body(self.vddf, self.tmax, stop_time(BIAS_CYCLES, self.period), start))
        data = sim.read_raw(self.folder / "bias" / "bias.raw")
        return {re.sub(r"^v\((.*)\)$", r"\1", name): values for name, values in data.items()}

    def samples(self, code, data):
        """Kick times (from the CLK rise) of every path node, with the bias at each."""
        time = data["time"]
        level = self.vdd / 2
        clock = edge_time(time, data["clk"], level, "rise", time[0], time[-1])
        nodes = path_nodes(code)
        count = int(np.clip(KICK_BUDGET // len(nodes), 2, 5))
        shares = kick_levels(count)
        result, windows = [], {}
        for node, direction in nodes:
            if node not in data:
                raise MeasureError(f"the bias run saved no node {node}")
            trace = data[node]
            levels = shares if direction == "rise" else 1 - shares
            times = [edge_time(time, trace, share * self.vdd, direction, clock, clock + self.period)
                     for share in levels]
            start, end = node_window(times, shares)
            windows[node] = (start - clock, end - clock)
            result += [(node, at - clock) for at in times]
        return clock, result, windows

    def holds(self, data, clock, samples):
        time = data["time"]
        names = [name for name in data if name != "time" and "#" not in name and not name.startswith("i(")
                 and name not in DRIVEN and not FLOATING.match(name)]
        path = [node for node, _ in samples]
        missing = [node for node in path if node not in names]
        if missing:
            raise MeasureError(f"path nodes {missing} are not held")
        table = [(node, {name: float(np.interp(clock + at, time, data[name])) for name in names})
                 for node, at in samples]
        return names, table

    def kicks(self, code, clock, samples):
        cycles, references, total = kick_schedule(samples, first_cycle=SETTLE_CYCLES)
        # the bias run's CLK rise sits in its last cycle; the source repeats every period
        origin = clock - (BIAS_CYCLES - 1) * self.period
        kicks = [(node, origin + cycle * self.period + at) for (node, at), cycle in zip(samples, cycles)]
        self.run("kick", code, kick_body(self.vddf, self.tmax, stop_time(total, self.period), kicks))
        data = sim.read_wrdata(self.folder / "kick" / "kick.txt", ["clk", "clk90"])
        starts, delays = cycle_delays(data["time"], data["clk"], data["clk90"], self.vdd / 2, self.period)
        shifts, floor = kick_shifts(delays, cycles, references)
        reference = float(np.mean(delays[references]))
        return shifts / KICK_CHARGE, floor, reference

    def noise(self, code, holds, table):
        self.run("hold", code, hold_body(holds, table))
        spectra = [read_spectrum(self.folder / "hold" / f"noise{number}.txt") for number in range(len(table))]
        frequency = spectra[0][0]
        if any(item[0].size != frequency.size or np.any(item[0] != frequency) for item in spectra):
            raise MeasureError("the .noise runs differ in their frequencies")
        return frequency, np.array([item[1] ** 2 for item in spectra])


def estimate(samples, windows, sensitivity, frequency, psd, clock):
    """rms jitter over the band from each node's kicks and noise, in total and by block."""
    frequency, psd = extend(frequency, psd)
    totals = {}
    nodes = []
    for node, _ in samples:
        if node not in nodes:
            nodes.append(node)
    for node in nodes:
        index = [number for number, (name, _) in enumerate(samples) if name == node]
        times = np.array([samples[number][1] for number in index])
        start, end = windows[node]
        response = window_response(times, sensitivity[index], psd[index], frequency, start, end)
        block = block_of(node)
        totals[block] = totals.get(block, 0.0) + np.abs(response) ** 2
    total = sum(totals.values())
    shares = {block: band_rms(frequency, value, clock) for block, value in totals.items()}
    return band_rms(frequency, total, clock), shares


def bench(header, netlist, folder, vdd, fclk_mhz, steps=STEPS_PER_CYCLE):
    run = Bench(header, netlist, folder, vdd, fclk_mhz, steps)
    code, searched = bisect_code(run.search_delay, run.period / 4)
    data = run.bias(code)
    clock, samples, windows = run.samples(code, data)
    holds, table = run.holds(data, clock, samples)
    sensitivity, floor, reference = run.kicks(code, clock, samples)
    frequency, psd = run.noise(code, holds, table)
    rj, shares = estimate(samples, windows, sensitivity, frequency, psd, fclk_mhz * 1e6)

    result = {"rj_rms_ps": rj * 1e12}
    for block in ("clk_rx", "segment", "out_drv"):
        result[f"rj_{block}_ps"] = shares.get(block, 0.0) * 1e12
    result |= {
        "code": code,
        "coarse": code // 16,
        "fine": code % 16,
        "quarter_error_ps": (reference - run.period / 4) * 1e12,
        "search_runs": len(searched),
        "kicks": len(samples),
        "nodes": len(windows),
        "kick_floor_ps": floor * 1e12,
        "sensitivity_peak_ps_per_fc": float(np.max(np.abs(sensitivity))) * 1e-3,
        "steps_per_cycle": steps,
        "ngspice_cpu_s": run.cpu_s,
    }
    return result


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description="random jitter estimate of the 90-degree path")
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--steps", type=int, default=STEPS_PER_CYCLE,
                        help="time steps a cycle; twice the default checks the sensitivity")
    args = parser.parse_args(argv)

    try:
        fclk_mhz = float(os.environ.get("SIGNOFF_FCLK_MHZ", 400))
        if args.corner:
            folder = Path(tempfile.mkdtemp(prefix=f"noise_{args.corner}_", dir=ROOT / "build"))
            header = folder / "header.spice"
            header.write_text(sim.header(args.corner))
            netlist = folder / "cells.spice"
            netlist.write_text("\n".join((ROOT / "analog" / f"{name}.spice").read_text() for name in LEAVES))
            vdd = float(sim.corners()[args.corner]["vdd"])
        else:
            header, netlist = sim.signoff_inputs()
            folder = sim.work_dir(".")
            vdd = sim.signoff_vdd(header)
        result = bench(header, netlist, folder, vdd, fclk_mhz, args.steps)
    except (sim.SimError, waves.WaveError, MeasureError, OSError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    own = resource.getrusage(resource.RUSAGE_SELF)
    result["cpu_s"] = result["ngspice_cpu_s"] + own.ru_utime + own.ru_stime
    print("note: rj_rms_ps is an estimate, not a noise simulation: ngspice has no periodic noise analysis "
          "and its devices are silent in transient, so kicked transients give the CLK90 rise's sensitivity "
          "and .noise at frozen bias points gives the device noise of each timed node; the clock source, "
          "the load buffer and the static nodes (supply filter, idle entries, code registers) are left out")
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
