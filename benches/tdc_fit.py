# ---------------------------------------------------------------------------
# tdc_fit.py   fitted converter figures for the loop's settling run
# ---------------------------------------------------------------------------
import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import sim, tdc  # noqa: E402

ROOT = sim.ROOT
FITTED = ROOT / "behav/tdc_fitted.spice"

# converter
CODES            = 16
TOP              = 1023
STEP_TARGET      = 10.2e-12   # free-running steps run 2 to 4 % above the converter's own
STEP_WINDOW      = (9e-12, 10.8e-12)
DONE_DELAY       = 1e-9

# offset deck
FIT_INTERVAL     = 0.4e-9
FIT_POINTS       = 3        # conversions a third of a step apart pin the offset to a third of a count
FIT_WINDOW       = 1        # offset from window conversions, the ones that TRACK makes
SHORT_COUNTS     = 16       # a window this many steps inside D is converted too
INSITU_RISES     = (4, 24)   # inside the shortest fit conversion, 39 laps at ff_cold with trim 7
DELAY_LAPS       = 2.0      # room for D in window slots, in slow laps; the window check deck gave 1.34 to 1.39
STEPS_PER_PERIOD = 60
STEP_MARGIN      = 0.98

# ring deck
RING_TMAX        = 4.2e-12
RING_TSTOP       = 5e-9
RING_RISES       = (3, 11)
RING_SETTLE      = 1.5e-9
PERIOD_RANGE     = (50e-12, 2e-9)
TAP_INVERTER     = ("sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u",
                    "sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u")


class FitError(ValueError):
    pass


class ShortRun(FitError):
    pass


class NoCalibration(FitError):
    """The rings were measured, and no trim gives a step that calibration accepts."""


# ---------------------------------------------------------------- helpers

def _run(deck, folder, name, allow_failed=()):
    """Run one deck and return its log and CPU seconds, printed for the record."""
    log, seconds = sim.run_timed(deck, folder, name, allow_failed)
    print(f"tdc fit: deck {name} took {seconds:.1f} s of CPU", file=sys.stderr)
    return log, seconds


def _vdd(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M)
    if not match:
        raise FitError(f"{header} sets no vdd")
    return float(match.group(1))


def _step_table(steps):
    """The 16 steps, from a ring_steps result or a plain sequence; garbled tables fail."""
    if isinstance(steps, dict):
        if "steps" not in steps:
            raise FitError("ring figures carry no steps")
        steps = steps["steps"]
    try:
        table = np.asarray(steps, dtype=float)
    except (TypeError, ValueError):
        raise FitError("steps must be numbers") from None
    if table.shape != (CODES,):
        raise FitError(f"a step table needs {CODES} steps, not {table.size}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise FitError("steps must be finite and positive")
    return table


def _trim(trim):
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not 0 <= trim < CODES:
        raise FitError(f"trim code {trim!r} is not one of 0 to {CODES - 1}")
    return int(trim)


# ---------------------------------------------------------------- ring steps

def ring_names(trims=range(CODES)):
    return ["slow"] + [f"fast{code}" for code in trims]


def ring_deck(header, netlist, tmax, tstop, trims=range(CODES)):
    """Free-running slow ring and one fast ring for each trim code listed, each with its tap load."""
    lines = ["* tdc ring periods at every trim code", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "ven en 0 pwl(0 0 0.2n 0 0.24n {vdd})",
             "xslow en slow vdd vdd vdd vdd vdd vdd 0 tdc_ring"]
    names = ring_names(trims)
    for code in trims:
        levels = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(4))
        lines.append(f"xfast{code} en fast{code} {levels} 0 vdd 0 tdc_ring")

    # tap load as in the arbiter, and the wire
    for name in names:
        lines += [f"xtp{name} tap{name} {name} vdd vdd {TAP_INVERTER[0]}",
                  f"xtn{name} tap{name} {name} 0 0 {TAP_INVERTER[1]}",
                  f"xw{name} {name} 0 cparasitic c=2f"]
    first, last = RING_RISES
    for name in names:
        lines += [f".meas tran p{name} trig v({name}) val='vdd/2' rise={first}"
                  f" targ v({name}) val='vdd/2' rise={last}",
                  f".meas tran hi{name} max v({name}) from={RING_SETTLE:.4g} to={tstop:.4g}",
                  f".meas tran lo{name} min v({name}) from={RING_SETTLE:.4g} to={tstop:.4g}"]
    lines += [".save " + " ".join(f"v({name})" for name in names),
              ".option method=trap", f".tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}", ".end"]
    return "\n".join(lines) + "\n"


def read_rings(log, vdd, trims=range(CODES)):
    """Slow period, and the fast periods and steps of the trims listed, from a ring deck's log.

    A ring that swings but has not made its laps before the run ends raises ShortRun.
    """
    values = sim.measures(log)
    periods = {}
    for name in ring_names(trims):
        try:
            high, low = values[f"hi{name}"], values[f"lo{name}"]
        except KeyError as missing:
            raise FitError(f"ring {name}: measure {missing} not printed") from None
        if high - low < 0.8 * vdd:
            raise FitError(f"ring {name} swings {high - low:.3f} V, it does not oscillate")
        if f"p{name}" not in values:
            raise ShortRun(f"ring {name} made too few laps in the run")
        period = values[f"p{name}"] / (RING_RISES[1] - RING_RISES[0])
        if not PERIOD_RANGE[0] < period < PERIOD_RANGE[1]:
            raise FitError(f"ring {name} period {period * 1e12:.1f} ps is not a ring's")
        periods[name] = period
    slow = periods["slow"]
    fast = [periods[f"fast{code}"] for code in trims]
    steps = [slow - period for period in fast]
    if min(steps) <= 0:
        raise NoCalibration(f"fast ring at trim {list(trims)[int(np.argmin(steps))]} is not faster than the slow ring")
    return {"slow": slow, "fast": fast, "steps": steps}


def listed_trims(trims, reference):
    """Trim codes for the ring deck, and the 16 reference fast periods that fill the others."""
    if trims is None:
        return list(range(CODES)), None
    listed = sorted({_trim(code) for code in trims})
    if not listed:
        raise FitError("the ring deck needs at least one fast ring")
    if len(listed) == CODES:
        return listed, None
    if not isinstance(reference, dict) or "fast_periods" not in reference:
        raise FitError("rings at some trims need a reference fit with its fast periods")
    fast = _step_table(reference["fast_periods"])
    return listed, fast


def ring_steps(header, netlist, folder, trims=None, reference=None):
    """Slow period, the 16 fast periods and the 16 steps (slow less fast), in seconds.

    With trims, only those fast rings run. The fast periods of the other codes are the reference
    fit's, scaled by the mean ratio of the measured ones to it, and measured lists the codes run.
    """
    vdd = _vdd(header)
    listed, reference_fast = listed_trims(trims, reference)
    tmax, tstop, seconds = RING_TMAX, RING_TSTOP, 0.0
    allowed = [f"p{name}" for name in ring_names(listed)]

    # Slow rings get a longer run, and fast ones a run at their own sixtieth.
    for attempt in range(3):
        log, more = _run(ring_deck(header, netlist, tmax, tstop, listed), folder, f"fit_rings{attempt}", allowed)
        seconds += more
        try:
            rings = read_rings(log, vdd, listed)
        except ShortRun:
            tstop *= 2
            continue
        if tmax <= min(rings["fast"]) / STEPS_PER_PERIOD:
            break
        # The rerun steps a little under the sixtieth, so that it cannot fail the test on rounding.
        tmax = STEP_MARGIN * min(rings["fast"]) / STEPS_PER_PERIOD
    else:
        raise FitError("the ring deck found no periods at its step within three runs")
    if reference_fast is not None:
        measured = dict(zip(listed, rings["fast"]))
        ratio = float(np.mean([measured[code] / reference_fast[code] for code in listed]))
        fast = [measured.get(code, reference_fast[code] * ratio) for code in range(CODES)]
        steps = [rings["slow"] - period for period in fast]
        if min(steps) <= 0:
            raise FitError("a scaled fast ring is not faster than the measured slow ring")
        rings.update(fast=fast, steps=steps)
    rings["measured"] = listed
    rings["tmax"] = tmax
    rings["tstop"] = tstop
    rings["cpu_s"] = seconds
    return rings


def pick_trim(steps):
    """Trim code whose step is nearest 10.2 ps, within calibration's window of 9 to 10.8 ps."""
    table = _step_table(steps)
    inside = np.nonzero((table >= STEP_WINDOW[0]) & (table <= STEP_WINDOW[1]))[0]
    if inside.size == 0:
        listed = np.round(table * 1e12, 2).tolist()
        raise NoCalibration(f"no trim code gives a step of 9 to 10.8 ps (steps {listed} ps)")
    return int(inside[np.argmin(np.abs(table[inside] - STEP_TARGET))])


# ---------------------------------------------------------------- offset

def fit_intervals(step, win=0, short=False):
    """Source intervals of the offset conversions, FIT_POINTS of them across one step: from
    FIT_INTERVAL in full conversions, and from the master falling with clk_c in window
    conversions, whose go rises then lie the window delay apart. With short, a window conversion
    of a master SHORT_COUNTS steps early follows."""
    if not step > 0:
        raise FitError("the fit needs a positive step")
    if short and not win:
        raise FitError("a short window needs window conversions")
    first = 0.0 if win else FIT_INTERVAL
    intervals = [first + index * step / FIT_POINTS for index in range(FIT_POINTS)]
    return intervals + ([-SHORT_COUNTS * step] if short else [])


def window_room(rings):
    """Longest window delay that the fit's window slots leave room for, from the slow ring. A
    longer D ends its conversion after the sample time, and the batch read fails."""
    slow = rings.get("slow") if isinstance(rings, dict) else None
    if not isinstance(slow, (int, float)) or not PERIOD_RANGE[0] < slow < PERIOD_RANGE[1]:
        raise FitError("the window slots need the slow ring's period")
    return min(DELAY_LAPS * slow, tdc.WINDOW_DELAY_MAX)


def offset_deck(header, netlist, trim, rings, win=FIT_WINDOW, short=False, raw=None):
    """The tdc bench's conversion deck at the fit intervals, timing the go rises of every
    conversion and the ring periods inside the tdc in the first. As on the tdc bench, the step is
    forced under T_fast/60 from just before each conversion until done rises, and raw names the
    file that keeps go_slow for the step check."""
    table = _step_table(rings)
    fast = rings["fast"][trim]
    text, schedule = tdc.deck(header, netlist, trim, fit_intervals(table[trim], win, short), fast * 1.05,
                              table[trim], tdc.OUTSIDE_STEP, win=win, force_period=fast / tdc.FORCE_DIVISOR,
                              raw=raw, klu=True, delay=window_room(rings))
    first, last = INSITU_RISES
    extra = [f".meas tran tgo{index} trig v(xdut.go_slow) val='vdd/2' rise=1 td={slot['arm']:.6g}"
             f" targ v(xdut.go_fast) val='vdd/2' rise=1 td={slot['arm']:.6g}"
             for index, slot in enumerate(schedule)]
    for ring in ("slow", "fast"):
        extra.append(f".meas tran p{ring} trig v(xdut.{ring}) val='vdd/2' rise={first} td={schedule[0]['arm']:.6g}"
                     f" targ v(xdut.{ring}) val='vdd/2' rise={last} td={schedule[0]['arm']:.6g}")
    lines = text.splitlines()
    tran = [index for index, line in enumerate(lines) if line.startswith(".tran ")]
    if len(tran) != 1:
        raise FitError("the conversion deck has no single .tran line")
    # The run ends just after the bench's last measure, done's level one clk_q cycle after arm falls.
    stop = schedule[-1]["end"] + tdc.READY + 0.3e-9
    lines[tran[0]] = f".tran {tdc.OUTSIDE_STEP:.4g} {stop:.6g} 0 {tdc.OUTSIDE_STEP:.4g}"
    lines[tran[0]:tran[0]] = extra + [".save v(xdut.go_fast) v(xdut.slow) v(xdut.fast)"]
    return "\n".join(lines) + "\n", schedule


def bin_offset(counts, intervals, step):
    """Offset o for which floor(interval / step + o) gives every count, taken at the middle of the
    range that all the conversions allow. Conversions that allow no common value give the mean of
    each one's centred offset."""
    counts = np.asarray(counts, dtype=float)
    intervals = np.asarray(intervals, dtype=float)
    if counts.size == 0 or counts.size != intervals.size or not step > 0:
        raise FitError("the offset needs one interval for each count and a positive step")
    if not (np.all(np.isfinite(counts)) and np.all(np.isfinite(intervals))):
        raise FitError("the offset needs finite counts and intervals")
    low = np.max(counts - intervals / step)
    high = np.min(counts + 1 - intervals / step)
    if low < high:
        return float((low + high) / 2)
    return float(np.mean(counts - intervals / step + 0.5))


def read_offset(log, schedule, vdd, ring_step, short=False):
    """Counts, intervals between the go rises, ring periods and step inside the converter, and the
    offset that puts every conversion in its bin at that step. With short, the last conversion is
    the short window, which must read within a count of that law and is kept out of the offset."""
    results = tdc.read_batch(log, schedule, vdd)
    values = sim.measures(log)
    names = [f"tgo{index}" for index in range(len(schedule))] + ["pslow", "pfast"]
    for name in names:
        if name not in values:
            raise FitError(f"measure {name} not printed")
    if any(result["overflow"] for result in results):
        raise FitError("a fit conversion overflowed")
    intervals = [values[f"tgo{index}"] for index in range(len(schedule))]
    for interval in intervals:
        if not 0 < interval < 3 * FIT_INTERVAL:
            raise FitError(f"go rises {interval * 1e12:.1f} ps apart for a {FIT_INTERVAL * 1e12:.0f} ps interval")
    laps = INSITU_RISES[1] - INSITU_RISES[0]
    slow, fast = values["pslow"] / laps, values["pfast"] / laps
    step = slow - fast
    if not 0.8 * ring_step < step < 1.2 * ring_step:
        raise FitError(f"step in the converter {step * 1e12:.2f} ps against {ring_step * 1e12:.2f} ps "
                       "free-running")
    counts = [result["count"] for result in results]
    points = len(counts) - 1 if short else len(counts)
    offset = bin_offset(counts[:points], intervals[:points], step)
    found = {"offset": offset, "count": counts[0], "interval": intervals[0],
             "counts": counts, "intervals": intervals, "slow": slow, "fast": fast, "step": step,
             "done_fall": max(result["done_fall"] for result in results)}
    if short:
        expected = math.floor(intervals[-1] / step + offset)
        if abs(counts[-1] - expected) > 1:
            raise FitError(f"the window {intervals[-1] * 1e12:.1f} ps long read {counts[-1]} against {expected}")
        found["short_interval"] = intervals[-1]
    return found


def fit_offset(header, netlist, folder, trim, steps, win=FIT_WINDOW, short=False):
    """Offset in counts from transistor conversions at 0.4 ns and a third and two thirds of a step
    more, with the first one's count and interval and the step of the rings inside the converter."""
    trim = _trim(trim)
    if not isinstance(steps, dict) or "fast" not in steps:
        raise FitError("fit_offset needs the ring figures with the fast periods")
    table = _step_table(steps)
    text, schedule = offset_deck(header, netlist, trim, steps, win, short, raw="fit_offset.raw")
    log, seconds = _run(text, folder, "fit_offset", tdc.done_measures(schedule))
    vdd = _vdd(header)
    tmax = largest_step(Path(folder) / "fit_offset.raw", vdd, steps["fast"][trim])
    found = read_offset(log, schedule, vdd, table[trim], short)
    print(f"tdc fit: done fell {found['done_fall'] * 1e9:.3f} ns after arm, "
          f"{tdc.READY * 1e9:.2f} ns allowed; largest step {tmax * 1e12:.2f} ps while the rings ran", file=sys.stderr)
    found["tmax"] = tmax
    found["cpu_s"] = seconds
    return found


def largest_step(raw, vdd, fast):
    """Largest step of the offset deck while its rings ran, which must be T_fast/60 or less."""
    try:
        data = sim.read_raw(raw)
        largest = tdc.largest_ring_step(data["time"], data["v(xdut.go_slow)"], vdd)
    except (KeyError, tdc.MeasureError) as error:
        raise FitError(f"the offset deck's step check has no go_slow: {error}") from None
    if largest > fast / STEPS_PER_PERIOD:
        raise FitError(f"a step of {largest * 1e12:.2f} ps while the rings ran is over "
                       f"T_fast/60 = {fast / STEPS_PER_PERIOD * 1e12:.2f} ps")
    return largest


# ---------------------------------------------------------------- fitted converter

def predict(fit, trim, delta_s):
    """Count of the fitted converter for an interval between the go rises; 1024 is an overflow."""
    table = _step_table(fit)
    trim = _trim(trim)
    offset = fit.get("offset") if isinstance(fit, dict) else None
    if offset is None or not math.isfinite(offset):
        raise FitError("the fit carries no finite offset")
    if not isinstance(delta_s, (int, float, np.floating)) or not math.isfinite(delta_s):
        raise FitError(f"interval {delta_s!r} is not a finite number")
    count = math.floor(delta_s / table[trim] + offset)
    return TOP + 1 if count > TOP else max(count, 0)


def fit(header, netlist, folder):
    """Ring steps, chosen trim and offset at the corner of header, with their CPU seconds."""
    folder = Path(folder)
    rings = ring_steps(header, netlist, folder)
    return fit_converter(header, netlist, folder, rings, pick_trim(rings))


def fit_converter(header, netlist, folder, rings, trim):
    """The offset and the converter's own step at trim, and the whole fit, from measured rings. It
    also carries short_interval, a window SHORT_COUNTS steps inside D, converted."""
    folder = Path(folder)
    found = fit_offset(header, netlist, folder, trim, rings, short=True)

    # Inside the converter the arbiter's second stage loads the taps as well. At tt (schematic)
    # the step there was 9.36 ps against 9.62 ps free-running at trim 9, and the free-running
    # table read 142 at 1.25 ns where the converter read 144 and the moved table reads 145. The
    # table is moved by the difference at the chosen trim, on the assumption that the trim
    # load leaves it alone.
    shift = found["step"] - rings["steps"][trim]
    return {"slow_period": rings["slow"], "fast_periods": rings["fast"], "ring_steps": rings["steps"],
            "steps": [step + shift for step in rings["steps"]], "converter_step": found["step"],
            "trim": trim, "offset": found["offset"], "count": found["count"],
            "interval": found["interval"], "done_fall": found["done_fall"], "ring_tmax": rings["tmax"], "offset_tmax": found["tmax"],
            "cpu_rings_s": rings["cpu_s"], "cpu_offset_s": found["cpu_s"],
            "cpu_s": rings["cpu_s"] + found["cpu_s"], "short_interval": found["short_interval"]}


def instance_params(fit, done_delay=DONE_DELAY):
    """Parameters of an x... tdc_fitted instance for a fit."""
    table = _step_table(fit)
    offset = fit.get("offset") if isinstance(fit, dict) else None
    if offset is None or not math.isfinite(offset):
        raise FitError("the fit carries no finite offset")
    if not 0.5e-9 <= done_delay < 7.5e-9:
        raise FitError("done must come 0.5 to 7.5 ns after the go_fast rise")
    steps = " ".join(f"step{code}={value:.6g}" for code, value in enumerate(table))
    return f"{steps} offset={offset:.6g} tdone={done_delay:.6g}"


# ---------------------------------------------------------------- run by hand

def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the behavioural converter at one corner")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        folder = Path(tempfile.mkdtemp(prefix=f"tdc_fit_{args.corner}_"))
        header = folder / "header.spice"
        header.write_text("\n".join(line for line in sim.header(args.corner).splitlines()
                                     if not line.startswith(".include")) + "\n")
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join((ROOT / f"analog/{name}.spice").read_text() for name in tdc.LEAVES)
                           + sim.kit_cells(tdc.kit_names(), None))
        found = fit(header, netlist, folder)
    except (sim.SimError, tdc.MeasureError, FitError, OSError) as error:
        print(f"tdc fit failed: {error}", file=sys.stderr)
        return 1
    print(f"slow_period_ps = {found['slow_period'] * 1e12:.3f}")
    for code in range(CODES):
        print(f"fast{code}_ps = {found['fast_periods'][code] * 1e12:.3f}  "
              f"ring_step{code}_ps = {found['ring_steps'][code] * 1e12:.3f}  "
              f"step{code}_ps = {found['steps'][code] * 1e12:.3f}")
    for name in ("trim", "count"):
        print(f"{name} = {found[name]}")
    print(f"converter_step_ps = {found['converter_step'] * 1e12:.3f}")
    print(f"interval_ps = {found['interval'] * 1e12:.3f}")
    print(f"offset = {found['offset']:.4f}")
    print(f"done_fall_ns = {found['done_fall'] * 1e9:.3f}")
    print(f"cpu_s = {found['cpu_s']:.1f}")
    print(f"params = {instance_params(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
