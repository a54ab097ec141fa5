# ---------------------------------------------------------------------------
# loopcheck.py   lock and static-error figures from loop waveforms
# ---------------------------------------------------------------------------
import numpy as np

from benches.waves import WaveError, crossings


def phase_delays(clk_rise, out_rise, period):
    """Delay of each output rise after the latest input rise before it, with that input edge's time."""
    clk_rise = np.sort(np.asarray(clk_rise, dtype=float))
    out_rise = np.asarray(out_rise, dtype=float)
    if clk_rise.size == 0 or out_rise.size == 0:
        raise WaveError("no clock or output edges")
    index = np.searchsorted(clk_rise, out_rise, side="right") - 1
    keep = index >= 0
    source = clk_rise[index[keep]]
    delay = out_rise[keep] - source
    if np.any(delay > period * 1.01):
        raise WaveError("an output edge lies more than a period after its input edge: missing input edges")
    return source, delay


def static_error(clk_rise, out_rise, period, cycles):
    """Mean of output delay minus a quarter period over the last given number of cycles."""
    source, delay = phase_delays(clk_rise, out_rise, period)
    if delay.size < cycles:
        raise WaveError(f"only {delay.size} output edges for a mean over {cycles} cycles")
    return float(np.mean(delay[-cycles:]) - period / 4)


def lock_held(time, lock, buses, clk_rise, out_rise, period, level, settle_cycles, drift_limit):
    """Time at which LOCK rose and then held, with codes and the output phase steady, to the run's end.

    Returns (locked, lock_time). Codes must not change after LOCK rose, every input cycle after it
    must give an output edge, and the output delay must stay within drift_limit after settle_cycles.
    """
    time = np.asarray(time, dtype=float)
    lock = np.asarray(lock, dtype=float)
    rises = crossings(time, lock, level, "rise")
    if rises.size == 0:
        return False, None
    start = rises[-1]
    if crossings(time, lock, level, "fall").size and crossings(time, lock, level, "fall")[-1] > start:
        return False, float(start)
    if rises.size > 1:
        return False, float(start)
    after = time >= start
    for bus in buses:
        bits = np.asarray(bus, dtype=float)[after] > level
        if bits.size == 0 or np.any(bits != bits[0]):
            return False, float(start)
    clk_after = np.asarray(clk_rise)[np.asarray(clk_rise) > start]
    out_after = np.asarray(out_rise)[np.asarray(out_rise) > start]
    if clk_after.size < settle_cycles + 2:
        return False, float(start)
    if out_after.size < clk_after.size - 1:
        return False, float(start)
    _, delay = phase_delays(clk_after, out_after, period)
    steady = delay[settle_cycles:]
    if steady.size < 2 or np.ptp(steady) > drift_limit:
        return False, float(start)
    return True, float(start)


# ---------------------------------------------------------------- conversion records

CONV_FIELDS = ("t_ps", "sel", "win", "count", "e", "coarse_m1", "fine_m1", "coarse_m2", "fine_m2", "coarse_s", "fine_s",
               "lock", "lol", "state")


def conversions(text):
    """Records of the CONV lines that the logic printed, in order; a garbled CONV line fails."""
    records = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped.startswith("CONV"):
            continue
        fields = dict(item.split("=", 1) for item in stripped.split()[1:] if "=" in item)
        try:
            record = {name: int(fields[name]) for name in CONV_FIELDS}
        except (KeyError, ValueError):
            raise WaveError(f"unparsed conversion line: {stripped!r}") from None
        if len(fields) != len(CONV_FIELDS):
            raise WaveError(f"unexpected fields in conversion line: {stripped!r}")
        records.append(record)
    return records


def code_index(code, span):
    """Position of a segment code in fine LSBs, coarse * span + fine, with span the LSBs per coarse step."""
    coarse, fine = code
    if not (0 <= coarse <= 7 and 0 <= fine <= 15):
        raise WaveError(f"code ({coarse}, {fine}) is outside the segment's range")
    if not 1 <= span <= 15:
        raise WaveError(f"{span} LSBs per coarse step is outside 1 to 15")
    return span * coarse + fine


def step_sign(before, after, span):
    """+1 when the codes moved to a longer delay, -1 to a shorter one, 0 when they held.

    before and after are sequences of segment codes, whose positions add.
    """
    first = sum(code_index(code, span) for code in before)
    second = sum(code_index(code, span) for code in after)
    return (second > first) - (second < first)


def largest_step(time, start, stop):
    """Largest time step of a run between start and stop; the run must cover the whole window."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not start < stop:
        raise WaveError("a step check needs a run and a window")
    if time[0] > start or time[-1] < stop:
        raise WaveError("the run does not cover the window")
    inside = (time[1:] > start) & (time[:-1] < stop)
    return float(np.max(np.diff(time)[inside]))
