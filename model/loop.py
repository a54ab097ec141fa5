# ---------------------------------------------------------------------------
# loop.py   sampled loop: logic, converter and lines by clk_q edge
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import numpy as np

from model.blocks import ModelError
from model.logic import SEL_MASTER, Logic

# ---------------------------------------------------------------- host timing
# From reset the synchroniser holds the logic for two edges after the pin lets go, and the
# host makes one register write an edge from then on. A warm start finds its presets loaded
# and the synchroniser released as the pin lets go, and takes the CTRL write on the first
# edge, as the loop bench's logic wrapper does.
RESET_EDGES   = 2
CLK_Q_PERIODS = 4               # CLK periods a clk_q cycle


@dataclass
class Run:
    records: list = field(default_factory=list)
    lock_time: float = None             # first rise of LOCK, seconds from the reset release
    edges: int = 0
    lol: bool = False
    cal_fail: bool = False
    passed: bool = False
    drift_time: float = None
    lock_losses: list = field(default_factory=list)    # (time, record of that edge or None)

    def masters(self, after=0.0):
        return [r for r in self.records if r["sel"] == SEL_MASTER and r["t"] >= after]


def edge_time(plant, edge):
    """clk_q edge times from the reset release; the first edge comes a whole cycle after it."""
    return (edge + 1) * CLK_Q_PERIODS * plant.period


def simulate(plant, presets=None, max_edges=400, locked_slots=1, drift=None, selftest_at=None):
    """Run the loop from the reset release, cold when presets is None and warm otherwise.

    It stops locked_slots update slots after LOCK rises, or after max_edges. drift is an optional
    (edge, plant) pair that swaps the blocks at that edge, and selftest_at an edge on which the host
    writes SELFTEST; the run then goes on past LOCK until it has locked again after the test.
    """
    logic = Logic()
    run = Run()
    period_value = round(plant.period / 10e-12)
    if not 0 < period_value < 256:
        raise ModelError(f"a period of {plant.period * 1e12:.0f} ps does not fit the PERIOD register")
    if presets is None:
        first = RESET_EDGES
        writes = {RESET_EDGES: ("period", period_value), RESET_EDGES + 1: ("enable", True)}
    else:
        if presets.period != period_value:
            raise ModelError(f"PERIOD preset {presets.period} against the clock's {period_value}")
        first = 0
        logic.load(presets)
        writes = {0: ("warm", True)}

    conversion = None                   # (done time, count, overflow)
    arm_fell = -math.inf
    count, overflow = 0, False
    quiet = 0
    random = np.random.default_rng(plant.noise.seed)
    plant.random = random
    for edge in range(max_edges):
        now = edge_time(plant, edge)
        if drift is not None and edge == drift[0]:
            plant = drift[1]
            plant.random = random
            run.drift_time = now
            quiet = 0
        if edge < first:
            continue

        # done rises at the end of a conversion and falls once arm has fallen
        if conversion is None:
            done_level = False
        elif arm_fell == -math.inf:
            done_level = conversion[0] <= now
        else:
            done_level = conversion[0] <= arm_fell and now < arm_fell + plant.converter.reset_latency
        if conversion is not None and conversion[0] <= now:
            count, overflow = conversion[1], conversion[2]

        kind, value = writes.get(edge, (None, None))
        arm_before = logic.tdc_arm
        locked_before = logic.lock
        selftest = edge == selftest_at
        if selftest:
            quiet = 0
        armed, record = logic.clock(done_level, count, overflow, warm_start=kind == "warm",
                                    enable_write=value if kind == "enable" else None,
                                    period_write=value if kind == "period" and logic.enable else None,
                                    selftest_write=selftest)
        if kind == "period" and not logic.enable:
            logic.period = value
        if arm_before and not logic.tdc_arm:
            arm_fell = now
        if armed:
            codes = tuple(logic.master)
            value, flag, done = plant.conversion(logic.tdc_sel, codes, logic.trim, now + plant.start_delay,
                                                 window=logic.tdc_win)
            conversion = (done, value, flag)
            arm_fell = -math.inf
        if logic.lock and run.lock_time is None:
            run.lock_time = now
        if locked_before and not logic.lock:
            run.lock_losses.append((now, record))
        run.lol |= logic.lol
        run.cal_fail = logic.cal_fail
        run.passed = logic.passed
        run.edges = edge + 1

        if record is not None:
            record["t"] = now
            run.records.append(record)
            if record["sel"] == SEL_MASTER and (drift is None or edge > drift[0]):
                quiet = quiet + 1 if record["lock"] and record["zone"] else 0
        if quiet >= locked_slots and logic.lock and (selftest_at is None or edge > selftest_at):
            break
    return run


# ---------------------------------------------------------------- figures

def lock_time(plant, max_edges=400):
    """Time from the reset release to LOCK, and the run; None when LOCK never rose. LOCK waits for
    the slave, which climbs from its reset code while the master settles."""
    run = simulate(plant, max_edges=max_edges)
    return run.lock_time, run


def relock(plant, drifted, settle_slots=8, max_edges=1500):
    """Master conversions after a change of blocks, made while locked, until the loop is back in
    lock for good: those before the first locked one in the dead zone that starts settle_slots
    such in a row. None when it does not come back within the run."""
    before = simulate(plant, max_edges=max_edges, locked_slots=2)
    if before.lock_time is None:
        raise ModelError("the loop did not lock before the drift")
    run = simulate(plant, max_edges=max_edges, locked_slots=settle_slots, drift=(before.edges, drifted))
    if run.drift_time is None:
        raise ModelError("the run ended before the drift")
    masters = [r for r in run.records if r["t"] > run.drift_time and r["sel"] == SEL_MASTER]
    streak = 0
    for index, record in enumerate(masters):
        streak = streak + 1 if record["lock"] and record["zone"] else 0
        if streak >= settle_slots:
            return index + 1 - settle_slots, run
    return None, run
