# ---------------------------------------------------------------------------
# waves.py   edge times and delays from sampled waveforms
# ---------------------------------------------------------------------------
import numpy as np


class WaveError(ValueError):
    pass


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated; edge is rise, fall or both."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be equal arrays of two samples or more")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise WaveError("waveform holds non-finite values or time runs backwards")
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    elif edge != "both":
        raise WaveError(f"edge must be rise, fall or both, not {edge!r}")
    first, second = value[change], value[change + 1]
    share = (level - first) / (second - first)
    return time[change] + share * (time[change + 1] - time[change])


def following(reference, events):
    """For each reference time, the first event at or after it; nan where there is none."""
    reference = np.asarray(reference, dtype=float)
    events = np.sort(np.asarray(events, dtype=float))
    index = np.searchsorted(events, reference, side="left")
    result = np.full(reference.shape, np.nan)
    found = index < events.size
    result[found] = events[index[found]]
    return result


def delays(reference, events):
    """Delay from each reference edge to the first event after it."""
    return following(reference, events) - np.asarray(reference, dtype=float)


def edge_rate(time, value, low, high, edge="rise"):
    """Transition times between two levels (e.g. 20 and 80 % of the supply) for each edge."""
    if edge == "rise":
        start, stop = crossings(time, value, low, "rise"), crossings(time, value, high, "rise")
    elif edge == "fall":
        start, stop = crossings(time, value, high, "fall"), crossings(time, value, low, "fall")
    else:
        raise WaveError(f"edge must be rise or fall, not {edge!r}")
    count = min(start.size, stop.size)
    if count == 0:
        raise WaveError("no complete edge between the levels")
    if stop[0] < start[0]:
        stop = stop[1:]
        count = min(start.size, stop.size)
    return stop[:count] - start[:count]
