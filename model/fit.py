# ---------------------------------------------------------------------------
# fit.py   model parameters from the block measurements
# ---------------------------------------------------------------------------
import math

import numpy as np

from model.blocks import COARSE, FINE, MIN_INTERVAL, Converter, ModelError, Path, Segment

FINE_TOP = FINE - 1


def _delay(table, code):
    try:
        value = float(table[code])
    except KeyError:
        raise ModelError(f"no delay measured at code {code}") from None
    except (TypeError, ValueError):
        raise ModelError(f"delay at code {code} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"delay at code {code} is not a finite positive time")
    return value


# ---------------------------------------------------------------- segment

def segment_codes(sweep_coarse):
    """The codes a segment measurement must hold: both fine ends at every coarse code and the whole
    fine sweep at one."""
    codes = [(coarse, fine) for coarse in range(COARSE) for fine in (0, FINE_TOP)]
    return codes + [(sweep_coarse, fine) for fine in range(1, FINE_TOP)]


def fit_segment(table, sweep_coarse):
    """Segment table from the fine ends at every coarse code and one whole fine sweep.

    Every row is its two ends joined by the sweep's shape: d(c, f) = d(c, 0) + span(c) shape(f),
    with shape running from 0 to 1. Returns the Segment and the figures of the fit.
    """
    if not 0 <= sweep_coarse < COARSE:
        raise ModelError(f"sweep coarse code {sweep_coarse} is outside the segment")
    low = np.array([_delay(table, (coarse, 0)) for coarse in range(COARSE)])
    high = np.array([_delay(table, (coarse, FINE_TOP)) for coarse in range(COARSE)])
    sweep = np.array([_delay(table, (sweep_coarse, fine)) for fine in range(FINE)])
    span = high - low
    if np.any(span <= 0):
        raise ModelError(f"the fine code does not lengthen the segment at coarse {int(np.argmin(span))}")
    shape = (sweep - sweep[0]) / (sweep[-1] - sweep[0])
    delays = low[:, None] + span[:, None] * shape[None, :]
    steps = np.diff(low)
    return Segment(delays), {
        "min_delay": float(low[0]), "max_delay": float(high[-1]),
        "coarse_step": float(np.mean(steps)), "coarse_step_min": float(np.min(steps)),
        "fine_lsb": float(np.mean(span) / FINE_TOP),
        "fine_lsb_min": float(np.min(np.diff(sweep))), "fine_reversals": int(np.sum(np.diff(sweep) <= 0)),
        "fine_span_steps": float(np.min(span[:-1] / steps)),
    }


def scale_segment(segment, measured, drifted):
    """A segment table moved to another temperature by the ratio of a delay measured at both."""
    if not (math.isfinite(measured) and math.isfinite(drifted) and measured > 0 and drifted > 0):
        raise ModelError("the scaling delays must be finite and positive")
    return Segment(segment.delays * drifted / measured)


# ---------------------------------------------------------------- converter

def converter(fit, fit_interval, window_delay, laps=True, done_latency=1e-9):
    """Converter from the ring and offset fit: its ceiling offset is the fitted floor offset less one,
    and the front end's skew is the go interval less the pin interval of the offset conversion.
    window_delay is D, the delay behind both stops of a window conversion. The shortest convertible
    interval is MIN_INTERVAL, or the fit's short window where that was converted and is shorter."""
    for name in ("steps", "offset", "slow_period", "interval"):
        if name not in fit:
            raise ModelError(f"the converter fit carries no {name}")
    interval = float(fit["interval"])
    if not math.isfinite(interval) or interval <= 0:
        raise ModelError("the converter fit's interval is not a positive time")
    try:
        window_delay = float(window_delay)
    except (TypeError, ValueError):
        raise ModelError(f"window delay {window_delay!r} is not a number") from None
    shortest = MIN_INTERVAL
    if "short_interval" in fit:
        short = float(fit["short_interval"])
        if not (math.isfinite(short) and 0 < short):
            raise ModelError("the converter fit's short window is not a positive time")
        shortest = min(shortest, short)
    return Converter(fit["steps"], float(fit["offset"]) - 1.0, float(fit["slow_period"]),
                     front_skew=interval - fit_interval, done_latency=done_latency, laps=laps,
                     window_delay=window_delay, min_interval=shortest)


def anchor_rows(segment, path, measured):
    """Segment table with rows moved onto master delays measured in place at a few codes.

    measured maps codes to the whole master line with both segments at that code, and a segment
    there is half of it less the path's extra delay. A row with one measured code is shifted onto
    it, and a row with two or more is mapped through its lowest and highest.
    """
    rows = {}
    for code, value in measured.items():
        code = tuple(code)
        value = float(value)
        if not math.isfinite(value) or value <= path.master_extra:
            raise ModelError(f"master delay at code {code} is not longer than the path's extra delay")
        rows.setdefault(code[0], {})[code[1]] = (value - path.master_extra) / 2
    delays = segment.delays.copy()
    for coarse, targets in rows.items():
        row = segment.delays[coarse]
        low, high = min(targets), max(targets)
        ratio = 1.0
        if high != low:
            ratio = (targets[high] - targets[low]) / (row[high] - row[low])
            if not ratio > 0:
                raise ModelError(f"the master line in place does not lengthen with the fine code at coarse {coarse}")
        delays[coarse] = targets[low] + (row - row[low]) * ratio
    return Segment(delays)


# ---------------------------------------------------------------- master path

def path(segment, code, figures, period):
    """Master line less its two segments and the reference skew, from one in-place measurement at
    code: clk_t fall to the master's fall, to clk_c's next fall, and the replica."""
    for name in ("master", "reference", "replica"):
        if name not in figures or not math.isfinite(figures[name]) or figures[name] <= 0:
            raise ModelError(f"the path measurement carries no positive {name} delay")
    extra = figures["master"] - 2 * segment.delay(code)
    if not 0 < extra < period:
        raise ModelError(f"the master line less its segments is {extra * 1e12:.1f} ps, not a path's delay")
    return Path(master_extra=extra, ref_skew=figures["reference"] - period / 2, replica=figures["replica"])


def path_in_place(segment, walk, figures, period):
    """Segment table and master path from the master line measured in place along a walk of codes.

    figures carries master_by_code (the whole line at the codes measured, the first of them the
    centre), reference and replica. The rest of the line is taken at the centre against the bench
    table, and every code of the walk then gets half of its in-place line less that rest. Within a
    coarse row a code between measured ones is interpolated, and one beyond them takes the in-place
    step per fine code. A walk crosses a carry, where the line need not lengthen, so a row without a
    measured code takes the bench table's difference from the walk's nearest measured code. Codes of
    the walk's rows outside it keep their bench delay moved by the change at the walk's nearest code
    in the row. Returns the Segment and the Path.
    """
    measured = figures.get("master_by_code")
    if not measured:
        raise ModelError("the path measurement carries no master delay by code")
    for name in ("reference", "replica"):
        if name not in figures or not math.isfinite(figures[name]) or figures[name] <= 0:
            raise ModelError(f"the path measurement carries no positive {name} delay")
    walk = [tuple(code) for code in walk]
    centre = next(iter(measured))
    values = {}
    for code, value in measured.items():
        if code not in walk:
            raise ModelError(f"measured code {code} lies off the walk")
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"master delay at code {code} is not a number") from None
        if not (math.isfinite(value) and 0 < value < period):
            raise ModelError(f"master delay at code {code} is not a time within the period")
        values[code] = value
    extra = values[centre] - 2 * segment.delay(centre)
    if not 0 < extra < period:
        raise ModelError(f"the master line less its segments is {extra * 1e12:.1f} ps, not a path's delay")

    # measured codes by row, and the in-place step per fine code
    rows = {}
    for code in values:
        rows.setdefault(code[0], []).append(code[1])
    steps = []
    for coarse, fines in rows.items():
        fines.sort()
        line = [values[(coarse, fine)] for fine in fines]
        if np.any(np.diff(line) <= 0):
            raise ModelError(f"the master line in place does not lengthen with the fine code at coarse {coarse}")
        steps += list(np.diff(line) / np.diff(fines))
    lsb = float(np.mean(steps)) if steps else None

    line = {}
    for index, code in enumerate(walk):
        coarse, fine = code
        fines = rows.get(coarse)
        if code in values:
            line[code] = values[code]
        elif fines and fines[0] < fine < fines[-1]:
            line[code] = float(np.interp(fine, fines, [values[(coarse, f)] for f in fines]))
        elif fines:
            near = min(fines, key=lambda f: abs(f - fine))
            change = (fine - near) * lsb if lsb else 2 * (segment.delay(code) - segment.delay((coarse, near)))
            line[code] = values[(coarse, near)] + change
        else:
            near = min(values, key=lambda c: abs(walk.index(c) - index))
            line[code] = values[near] + 2 * (segment.delay(code) - segment.delay(near))

    delays = segment.delays.copy()
    for code in walk:
        delays[code] = (line[code] - extra) / 2
    for coarse in {code[0] for code in walk}:
        fines = sorted(fine for c, fine in walk if c == coarse)
        low, high = fines[0], fines[-1]
        below = delays[coarse, low] - segment.delays[coarse, low]
        above = delays[coarse, high] - segment.delays[coarse, high]
        delays[coarse, :low] = segment.delays[coarse, :low] + below
        delays[coarse, high + 1:] = segment.delays[coarse, high + 1:] + above
    return Segment(delays), Path(master_extra=extra, ref_skew=figures["reference"] - period / 2,
                                 replica=figures["replica"])
