# ---------------------------------------------------------------------------
# blocks.py   converter, segment and master line in phase terms
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass, field, replace

import numpy as np

from model.logic import SEL_LAG, SEL_LEAD, SEL_MASTER, SEL_REF

TRIM_CODES   = 16
COARSE       = 8
FINE         = 16
TOP          = 1023
MIN_INTERVAL = 0.2e-9           # shortest interval the front end converts


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------- count law

def count(delta, step, offset):
    """Converter count for an interval: N = ceil(delta/step + offset), never below zero.

    The fitted converter reads floor(delta/step + offset_fit), so offset = offset_fit - 1 here.
    """
    if not (math.isfinite(delta) and math.isfinite(step) and step > 0 and math.isfinite(offset)):
        raise ModelError(f"count needs a finite interval, a positive step and a finite offset")
    return max(math.ceil(delta / step + offset), 0)


def first_stop(delay, period):
    """Interval from a start edge to the first stop edge of a source delay behind it, as the lap
    pairing sees it: a source delayed by more than a period stops on an earlier launch."""
    return delay - period * math.floor(delay / period)


# ---------------------------------------------------------------- blocks

@dataclass
class Converter:
    steps: np.ndarray                   # step at each trim, seconds
    offset: float                       # ceiling-law offset, counts
    slow_period: float                  # slow ring period inside the converter
    front_skew: float = 0.0             # go interval less pin interval
    done_latency: float = 1e-9          # done after the last lap, or after the stop when fitted
    reset_latency: float = 1e-9         # done low after arm falls
    laps: bool = True                   # the transistor converter ends after its laps
    window_delay: float = 0.4e-9        # D, behind both stops of a window conversion
    min_interval: float = MIN_INTERVAL
    top: int = TOP

    def __post_init__(self):
        self.steps = np.asarray(self.steps, dtype=float)
        if self.steps.shape != (TRIM_CODES,) or not np.all(np.isfinite(self.steps)) or np.any(self.steps <= 0):
            raise ModelError(f"the converter needs {TRIM_CODES} finite positive steps")
        if not (math.isfinite(self.offset) and math.isfinite(self.slow_period) and self.slow_period > 0):
            raise ModelError("the converter needs a finite offset and a positive slow period")
        if not (math.isfinite(self.window_delay) and math.isfinite(self.min_interval)
                and 0 < self.min_interval < self.window_delay):
            raise ModelError("the window delay must exceed the shortest convertible interval")

    def convert(self, delta, trim, scale=1.0):
        """Count, overflow flag and conversion time from the start edge; time is inf when the
        transistor converter never ends. scale moves the step, as the supply does."""
        step = self.steps[trim] * scale
        value = count(delta, step, self.offset)
        if value > self.top:
            if self.laps:
                return 0, False, math.inf
            return 0, True, (self.top - self.offset) * step + self.done_latency
        if self.laps:
            return value, False, max(delta, 0.0) / step * self.slow_period + self.done_latency
        return value, False, delta + self.done_latency


@dataclass
class Segment:
    delays: np.ndarray                  # [coarse, fine], seconds

    def __post_init__(self):
        self.delays = np.asarray(self.delays, dtype=float)
        if self.delays.shape != (COARSE, FINE) or not np.all(np.isfinite(self.delays)):
            raise ModelError(f"the segment table needs {COARSE} by {FINE} finite delays")

    def delay(self, code):
        return float(self.delays[code[0], code[1]])


@dataclass
class Path:
    master_extra: float                 # master line less its two segments, in place
    ref_skew: float                     # clk_c fall after clk_t fall, less T/2
    replica: float = 0.0                # one replica, for the record


@dataclass
class Noise:
    ring_jitter_per_lap: float = 0.0    # rms, accumulated over a conversion's laps
    reference_jitter: float = 0.0       # rms on each start and stop edge of the clock
    ripple_delay: float = 0.0           # peak delay modulation of the master line
    ripple_frequency: float = 20e6
    ripple_phase: float = 0.0           # radians at time 0
    seed: int = 1

    # converter on the rippled supply, sensitivities per volt
    ripple_supply: float = 0.0          # peak supply ripple at the converter, volts
    slow_per_volt: float = 0.0          # slow ring period, relative
    step_per_volt: float = 0.0          # step at the trim, relative
    skew_per_volt: float = 0.0          # interval at the rings in a full conversion, seconds
    window_per_volt: float = 0.0        # the same in a window conversion, D included

    def supply(self, begin, end):
        """Mean supply ripple over begin to end, volts."""
        omega = 2 * math.pi * self.ripple_frequency
        if end - begin < 1e-15:
            return self.ripple_supply * math.sin(omega * begin + self.ripple_phase)
        return self.ripple_supply * (math.cos(omega * begin + self.ripple_phase)
                                     - math.cos(omega * end + self.ripple_phase)) / (omega * (end - begin))


@dataclass
class Plant:
    period: float
    converter: Converter
    segment: Segment
    path: Path
    start_delay: float = None           # arm edge to the start edge; one CLK period unless given
    noise: Noise = field(default_factory=Noise)

    def __post_init__(self):
        if not (math.isfinite(self.period) and self.period > 0):
            raise ModelError("the clock period must be positive")
        if self.start_delay is None:
            self.start_delay = self.period
        self.random = np.random.default_rng(self.noise.seed)

    def with_blocks(self, **changes):
        plant = replace(self, **changes)
        plant.random = self.random
        return plant

    # ------------------------------------------------------------ delays

    def master_delay(self, codes):
        return self.segment.delay(codes[0]) + self.segment.delay(codes[1]) + self.path.master_extra

    def source_delay(self, sel, codes):
        if sel == SEL_REF:
            return self.period / 2 + self.path.ref_skew
        if sel == SEL_MASTER:
            return self.master_delay(codes)
        if sel == SEL_LEAD:
            return self.segment.delay(codes[0]) + self.path.master_extra / 2
        if sel == SEL_LAG:
            return self.period
        raise ModelError(f"unknown stop source {sel}")

    # ------------------------------------------------------------ conversion

    def window_interval(self, sel, delay):
        """Pin interval of a window conversion: from clk_c's fall to the source's fall behind D.

        A stop that comes sooner than the shortest convertible interval after the start is missed,
        and the source's next edge, a period later, ends the conversion.
        """
        if sel not in (SEL_REF, SEL_MASTER):
            raise ModelError(f"a window conversion stops on the reference or the master, not source {sel}")
        converter = self.converter
        interval = delay + converter.window_delay - self.source_delay(SEL_REF, None)
        shortest = converter.min_interval
        return shortest + first_stop(interval - shortest, self.period)

    def conversion(self, sel, codes, trim, start, window=False):
        """Count, overflow and the time of done for a conversion whose arm edge sets start.

        A full conversion starts on clk_t's fall at start; a window conversion on clk_c's fall,
        half a period and the reference skew later.
        """
        noise = self.noise
        delay = self.source_delay(sel, codes)
        if sel == SEL_MASTER and noise.ripple_delay:
            delay += noise.ripple_delay * math.sin(2 * math.pi * noise.ripple_frequency * start + noise.ripple_phase)
        if window:
            interval = self.window_interval(sel, delay)
            start += self.source_delay(SEL_REF, None)
        elif sel == SEL_LAG:
            # the lag source is the next clk_t edge itself, a whole period behind the start
            interval = delay
        else:
            interval = first_stop(delay, self.period)
        delta = interval + self.converter.front_skew
        if noise.reference_jitter:
            delta += noise.reference_jitter * math.sqrt(2) * self.random.standard_normal()
        if noise.ring_jitter_per_lap:
            laps = max(delta, 0.0) / self.converter.steps[trim]
            delta += noise.ring_jitter_per_lap * math.sqrt(laps) * self.random.standard_normal()
        scale = 1.0
        if noise.ripple_supply:
            delta, scale = self.supply_moved(delta, trim, start, window)
        value, overflow, duration = self.converter.convert(delta, trim, scale)
        return value, overflow, start + duration

    def supply_moved(self, delta, trim, start, window):
        """Interval and step scale of a conversion on the rippled supply.

        The slow ring runs alone for the interval, so its period there sets the phase to be caught
        up, and each lap after that gains the step less the slow ring's own change. Both rings'
        periods follow the supply's mean over those two spans. Returns the moved interval and the
        factor on the step: (1 + a v_interval)(1 + (b - a) v_laps) for slow-ring sensitivity a and
        step sensitivity b, which is 1 + b v on a steady supply.
        """
        noise = self.noise
        converter = self.converter
        interval = max(delta, 0.0)
        moved = delta + (noise.window_per_volt if window else noise.skew_per_volt) * noise.supply(start, start + interval)
        laps = max(moved, 0.0) / converter.steps[trim] * converter.slow_period
        at_start = noise.supply(start, start + interval)
        in_laps = noise.supply(start + interval, start + interval + laps)
        scale = (1 + noise.slow_per_volt * at_start) * (1 + (noise.step_per_volt - noise.slow_per_volt) * in_laps)
        return moved, scale
