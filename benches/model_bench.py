# ---------------------------------------------------------------------------
# model_bench.py   block measurements, model fit, lock and relock
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import segment, sim, tdc, tdc_fit, waves  # noqa: E402
from model import blocks, compare, fit, logic  # noqa: E402
from model import loop as model_loop  # noqa: E402

ROOT = sim.ROOT

# ---------------------------------------------------------------- settings
LOCK_PERIOD    = 2.5e-9         # lock_time and relock are figures at 400 MHz
PREDICT_PERIOD = 1e-6 / 533     # the start is also predicted at 533 MHz
DRIFT_C        = 10.0
TEMP_RANGE     = (-40.0, 125.0)
SWEEP_COARSE   = 3              # fine sweep taken whole at this coarse code
SETTLE_CYCLES  = 3
PATH_CYCLES    = 3              # clk_t cycles a code in place, the first a transition
COARSE_CYCLES  = 8              # cycles a code of COARSE's conversions is held in place at 400 MHz
COARSE_CYCLES_FAST = 12         # and at 533 MHz
DRIFT_CYCLES   = 7              # one code at the drifted temperature
SWEEP_REACH    = 4              # LSB moves each side of the expected lock code
CARRY_REACH    = 8              # LSB moves within which a carry's far side is measured too
NOMINAL_STEP   = 9.5e-12        # converter of the lock guess that picks the sweep, not a fit
NOMINAL_OFFSET = 11.0
NOMINAL_SLOW_RING = 300e-12
BUS_CHANGE     = 550e-12        # after the source's fall, about 200 ps after clk_t's rise
BUS_EDGE       = 40e-12
FILTER_TAU     = 400 * 30e-12   # segment supply filter, 400 ohm and 30 pF
FIT_RESIDUAL   = 2.5e-12        # a quarter of a converter count, as the model's one-count agreement needs
STEP_S         = 20e-12         # as the segment bench and the settling run
EXTRA_GUESS    = 300e-12        # rest of the line, to pick the first codes before it is measured
KIT_CELLS      = ["sg13g2_buf_1", "sg13g2_buf_8", "sg13g2_inv_1", "sg13g2_tielo"]

# D is a parameter until the converter's window circuit can be measured at the corner.
WINDOW_DELAY   = 0.4e-9

# Estimates, not measurements: ngspice devices are silent in transient.
NOISE = blocks.Noise(ring_jitter_per_lap=0.1e-12, reference_jitter=0.5e-12, ripple_delay=0.0, seed=1)


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- corner header

def header_temp(header):
    found = re.findall(r"^\.temp\s+([-+0-9.eE]+)", Path(header).read_text(), re.M)
    if len(found) != 1:
        raise BenchError(f"{header} sets {len(found)} .temp lines, not one")
    return float(found[0])


def drift_header(header, folder, temp):
    """A copy of the corner header at another temperature."""
    text = Path(header).read_text()
    moved, replaced = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M)
    if replaced != 1:
        raise BenchError(f"{header} sets no single .temp line")
    path = Path(folder) / f"header_{temp:g}C.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(moved)
    return path


def drift_temp(temp):
    """10 C away, inward from the end of the temperature range."""
    return temp - DRIFT_C if temp + DRIFT_C > TEMP_RANGE[1] else temp + DRIFT_C


def header_vdd(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M)
    if not match:
        raise BenchError(f"{header} sets no vdd")
    return float(match.group(1))


# ---------------------------------------------------------------- segment

def segment_schedule(codes, settle=SETTLE_CYCLES):
    """Writes one code a cycle, each read on the next falling edge, after settle cycles at coarse 0."""
    writes = [(0, 15 * (k % 2)) for k in range(settle)]
    groups = {}
    for code in codes:
        writes.append(code)
        groups[code] = [len(writes)]
    writes.append(codes[-1])
    return writes, groups


def segment_order(codes):
    """Codes in coarse order, fine ends alternating, so the filtered supply never jumps by more than a span."""
    order = []
    for coarse in range(blocks.COARSE):
        row = sorted(code for code in codes if code[0] == coarse)
        order += row if coarse % 2 == 0 else row[::-1]
    return order


def measure_segment(header, netlist, folder, period, vdd):
    codes = segment_order(fit.segment_codes(SWEEP_COARSE))
    writes, groups = segment_schedule(codes)
    text = segment.deck(header, netlist, period, writes, tmax=STEP_S)
    folder = Path(folder)
    _, cpu_s = sim.run_timed(text, folder, "model_segment")
    _, starts, delays = segment.read_waves(folder / "waves.txt", vdd)
    found = segment.read_back(starts, delays, groups, period)
    table = {code: float(values[0]) for code, values in found.items()}
    return table, cpu_s


# ---------------------------------------------------------------- master path in place

def code_levels(code):
    coarse, fine = code
    return {"c0": coarse & 1, "c1": coarse >> 1 & 1, "c2": coarse >> 2 & 1,
            "f0": fine & 1, "f1": fine >> 1 & 1, "f2": fine >> 2 & 1, "f3": fine >> 3 & 1}


def code_changes(period, codes, cycles):
    """Bus change times: code k goes on the bus about 200 ps after a clk_t rise, as code_rt moves it.
    clk_t falls half a period later, and its first fall is a transition (the new coarse code with
    the old fine code) while the rest are clean."""
    return [k * cycles * period + BUS_CHANGE for k in range(len(codes))]


def path_deck(header, netlist, period, codes, cycles=PATH_CYCLES):
    """Receiver, master line stepped through codes (cycles clk_t cycles each), and the stop and start
    inputs of the converter as loads."""
    half = period / 2
    stop = (len(codes) * cycles + 1) * period
    lines = ["* master path in place", f".include {header}", f".include {netlist}",
             sim.kit_cells(KIT_CELLS, netlist), f".include {ROOT}/analog/mst_line.spice",
             "vdd    vdd   0 {vdd}", "",
             "* clock source, kit buffer through an rppd and cap_cmim network as in the loop deck",
             f"vck    ck0   0 pulse(0 {{vdd}} {half * 1e12:.1f}p 40p 40p {half * 1e12 - 40:.1f}p {period * 1e12:.1f}p)",
             "xckbuf ck1   ck0 vdd 0 sg13g2_buf_8",
             "xckr   ck1   clk 0 rppd w=0.5u l=0.4u",
             "xckc   clk   0 cap_cmim w=7u l=7u",
             "xckw   clk   0 cparasitic c=3f",
             "xrx    clk   slv clk_t clk_c clk_d vdd 0 clk_rx", "",
             "* next stages as in the core: the slave segment's input stage (parked), clk_c's parked entry stage and",
             "* the converter's front end, idle with arm low",
             "xls    slv   sinb  0 0 0 0 0 0 0 0 se0 se1 se2 se3 se4 se5 se6 se7 vdd vdd 0 dl_entry",
             "xlc    clk_c cinb  0 0 0 0 0 0 0 0 ce0 ce1 ce2 ce3 ce4 ce5 ce6 ce7 vdd vdd 0 dl_entry",
             "xfront clk_d clk_t clk_c mst lead arm sel0 sel1 win halt go_slow go_fast rst_b vdd 0 tdc_front",
             "xarm   arm   vdd 0 sg13g2_tielo", "xsel0  sel0  vdd 0 sg13g2_tielo", "xsel1  sel1  vdd 0 sg13g2_tielo",
             "xwin   win   vdd 0 sg13g2_tielo", "xhalt  halt  vdd 0 sg13g2_tielo",
             "xwgs   go_slow 0 cparasitic c=4f", "xwgf   go_fast 0 cparasitic c=4f", "",
             "* code bus with we high, so every cycle stores the word on it",
             "vrst   rst0  0 pwl(0 0 0.3n 0 0.35n {vdd})",
             "xbrst  rst_n rst0 vdd 0 sg13g2_buf_1",
             "vwe    we_s  0 {vdd}",
             "xbwe   we    we_s vdd 0 sg13g2_buf_1"]
    changes = code_changes(period, codes, cycles)
    for name in ("c0", "c1", "c2", "f0", "f1", "f2", "f3"):
        points, level = [], None
        for when, code in zip(changes, codes):
            value = code_levels(code)[name]
            if level is None:
                points.append(f"0 {'{vdd}' if value else '0'}")
            elif value != level:
                points += [f"{when * 1e9:.4f}n {'{vdd}' if level else '0'}",
                           f"{(when + BUS_EDGE) * 1e9:.4f}n {'{vdd}' if value else '0'}"]
            level = value
        lines += [f"v{name:<5} {name}_s 0 pwl({' '.join(points)})",
                  f"xb{name:<5} {name} {name}_s vdd 0 sg13g2_buf_1"]
    # both master segments take the same code from one bus
    lines += ["xhold  hold  vdd 0 sg13g2_tielo",
              "xmst   clk_t lead mst c0 c1 c2 f0 f1 f2 f3 c0 c1 c2 f0 f1 f2 f3 we rst_n hold vdd 0 mst_line", "",
              ".option method=trap klu rshunt=1e12",
              f".tran {STEP_S * 1e12:.0f}p {stop * 1e9:.3f}n",
              ".control", "run",
              "wrdata path.txt v(clk_t) v(xmst.seg1) v(lead) v(mst) v(clk_c)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def settled(values, period, tau=FILTER_TAU):
    """Final value of delays still settling with the segment filter: d_k = d_end - A exp(-k T / tau),
    fitted over the cycles given. The filter starts from the operating point, where the line draws
    nothing, and settling it by simulation would take about five time constants, 60 ns."""
    values = np.asarray(values, dtype=float)
    final, residual = settled_codes(values, np.zeros(values.size, dtype=int), np.arange(values.size) * period, tau)
    return float(final[0]), residual


def settled_codes(values, groups, times, tau=FILTER_TAU, tails=None):
    """Settled delay of each group (a code) under the filter's tails: d_k = d(group_k) - sum of
    A_j exp(-(t_k - s_j) / tau) over the tails that start at s_j before t_k. One tail starts at the
    first time unless tails gives their starts. Returns the settled delays by group and the rms
    residual."""
    values = np.asarray(values, dtype=float)
    groups = np.asarray(groups, dtype=int)
    times = np.asarray(times, dtype=float)
    if values.size == 0 or values.size != groups.size or values.size != times.size:
        raise BenchError("the settling fit needs one group and one time for each delay")
    starts = np.asarray([times[0]] if tails is None else tails, dtype=float)
    count = int(groups.max()) + 1
    if values.size < count + starts.size + 1:
        raise BenchError(f"{values.size} timed cycles cannot fit {count} settled delays and the filter's tails")
    if np.any(np.bincount(groups, minlength=count) == 0):
        raise BenchError("a code has no clean cycle to time it")
    matrix = np.zeros((values.size, count + starts.size))
    matrix[np.arange(values.size), groups] = 1.0
    for index, start in enumerate(starts):
        after = times >= start
        matrix[after, count + index] = -np.exp(-(times[after] - start) / tau)
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ solution
    return solution[:count], float(np.sqrt(np.mean(residual ** 2)))


def read_path(data, period, vdd, codes=((0, 0),), cycles=PATH_CYCLES, tail_each_code=False):
    """Settled delays after clk_t falls: the first segment, the replica behind it, the whole master
    line and clk_c's next fall. The run's first fall and the first fall after each bus change are
    left out. A code may come twice, and its cycles are then fitted as one. The figures are those of
    the first code, and master_by_code holds the master line at every code. With tail_each_code
    every code change starts a filter tail of its own, as a change of the line's current does."""
    level = vdd / 2
    falls = {name: waves.crossings(data["time"], data[name], level, "fall")
             for name in ("clk_t", "seg1", "lead", "mst", "clk_c")}
    codes = [tuple(code) for code in codes]
    changes = np.array(code_changes(period, codes, cycles))
    starts = falls["clk_t"]
    expected = len(codes) * cycles
    if starts.size < expected:
        raise BenchError(f"clk_t fell {starts.size} times, too few to time {len(codes)} codes of {cycles} cycles")
    starts = starts[:expected]
    positions = np.searchsorted(changes, starts) - 1
    first = np.concatenate([[True], positions[1:] != positions[:-1]])
    keep = ~first & (positions >= 0)
    keep[0] = False
    starts, positions = starts[keep], positions[keep]
    if not np.array_equal(np.unique(positions), np.arange(len(codes))):
        raise BenchError("the clk_t falls do not line up with the code changes")
    unique = list(dict.fromkeys(codes))
    groups = np.array([unique.index(codes[position]) for position in positions])
    seg1 = waves.following(starts, falls["seg1"])
    lead = waves.following(seg1, falls["lead"])
    master = waves.following(lead, falls["mst"])
    reference = waves.following(starts, falls["clk_c"])
    figures = {"segment": seg1 - starts, "replica": lead - seg1, "master": master - starts,
               "reference": reference - starts}
    result = {}
    for name, values in figures.items():
        if not np.all(np.isfinite(values)) or np.any(values <= 0) or np.any(values >= period):
            raise BenchError(f"the {name} delay was not found in every timed cycle")
        # the fine code loads the first segment's output, so the replica's delay moves with it too
        by_code = np.zeros(groups.size, dtype=int) if name == "reference" else groups
        tails = [starts[0]] + list(changes[1:]) if tail_each_code and name != "reference" else None
        final, residual = settled_codes(values, by_code, starts, tails=tails)
        if residual > FIT_RESIDUAL:
            raise BenchError(f"the {name} delay does not settle as the filter does ({residual * 1e12:.1f} ps rms)")
        result[name] = float(final[0])
        result[f"{name}_last"] = float(values[groups == 0][-1])
        if name == "master":
            result["master_by_code"] = {code: float(value) for code, value in zip(unique, final)}
    return result


def measure_path(header, netlist, folder, period, codes, vdd, cycles=PATH_CYCLES, tail_each_code=False):
    folder = Path(folder)
    codes = [tuple(code) for code in codes]
    _, cpu_s = sim.run_timed(path_deck(header, netlist, period, codes, cycles), folder, "model_path")
    data = sim.read_wrdata(folder / "path.txt", ["clk_t", "seg1", "lead", "mst", "clk_c"])
    return read_path(data, period, vdd, codes, cycles, tail_each_code), cpu_s


def nominal_lock(segment_model, path_model, period):
    """The second segment's code where the model locks from reset with a nominal converter, or where
    its last master conversion left it when it never locks, and the span that COARSE read. COARSE
    picks the row, so this and not the code nearest clk_c in the whole table is where the loop will
    rest."""
    converter = blocks.Converter([NOMINAL_STEP] * blocks.TRIM_CODES, NOMINAL_OFFSET, NOMINAL_SLOW_RING,
                                 laps=False, window_delay=WINDOW_DELAY)
    _, run = model_loop.lock_time(blocks.Plant(period, converter, segment_model, path_model))
    masters = run.masters()
    if not masters:
        raise BenchError(f"the model with a nominal converter made no master conversion at {period * 1e12:.0f} ps")
    return tuple(masters[-1]["master"]), masters[-1]["span"]


def nominal_fit(trim=8):
    """A converter fit of the nominal converter, for a prediction made without the converter's decks:
    one step at every trim, D as WINDOW_DELAY and the ceiling offset NOMINAL_OFFSET."""
    return {"steps": [NOMINAL_STEP] * blocks.TRIM_CODES, "offset": NOMINAL_OFFSET + 1.0,
            "slow_period": NOMINAL_SLOW_RING, "interval": WINDOW_DELAY, "trim": trim}


def no_lock(run):
    """Why a model run from reset did not lock: its last master codes and errors."""
    masters = run.masters()[-4:]
    if run.cal_fail or not masters:
        return f"the model did not lock from reset (cal_fail {int(run.cal_fail)})"
    codes = [f"{code_name(first)} and {code_name(second)}"
             for first, second in sorted({(record["master_a"], record["master"]) for record in masters})]
    errors = sorted({record["e"] for record in masters})
    return (f"the model did not lock from reset: its last master conversions left the two segments "
            f"at {', '.join(codes)} with e {', '.join(f'{e:+d}' for e in errors)}")


def code_walk(centre, below, above, span):
    """Codes reached from centre by single LSB moves with span LSBs a coarse step, in order of delay."""
    down, up = [], []
    for direction, found, count in ((-1, down, below), (+1, up, above)):
        code = tuple(centre)
        for _ in range(count):
            code = logic.step_code(code, direction, span)
            if code is None:
                break
            found.append(code)
    return down[::-1] + [tuple(centre)] + up


def sweep_codes(centre, span, reach=SWEEP_REACH):
    """The walk within reach LSB moves of centre, and the codes to measure: every second code of it,
    centre first and again last. The filter's tail is small by the second visit, which pins the
    settled delay at the centre."""
    walk = code_walk(centre, reach, reach, span)
    middle = walk.index(tuple(centre))
    chosen = [walk[k] for k in range(len(walk)) if (k - middle) % 2 == 0]
    chosen = sorted(chosen, key=lambda code: abs(walk.index(code) - middle))
    return walk, chosen + [tuple(centre)]


def start_direction(period):
    """The side of the lock point at which the loop bench starts its master: above it (+1) at
    400 MHz and below it (-1) at 533 MHz."""
    return -1 if period < 2.15e-9 else 1


def carry_codes(centre, span, reach=CARRY_REACH, directions=(1, -1)):
    """The far side of the first carry or borrow within reach LSB moves of centre, each way given.

    A run that comes back from beyond a carry stays in the far row until that row's own borrow
    (or carry), so it passes codes that the walk from centre never meets. Each side found gives
    the codes on both sides of it and the codes of the way back, from the far side past the
    centre by two moves. Returns those codes in order, and the ones to measure: both sides
    of each carry and every second code of the way back.
    """
    found, measured = [], []
    for direction in directions:
        code = tuple(centre)
        for moves in range(1, reach + 1):
            following = logic.step_code(code, direction, span)
            if following is None:
                break
            if following[0] != code[0]:
                back, step = [], following
                for _ in range(moves + 2):
                    step = logic.step_code(step, -direction, span)
                    if step is None:
                        break
                    back.append(step)
                found += [code, following] + back
                measured += [code, following] + back[1::2]
                break
            code = following
    return list(dict.fromkeys(found)), list(dict.fromkeys(measured))


# ---------------------------------------------------------------- lines and path

def coarse_codes():
    """Codes that COARSE converts for STEP and SPAN, both segments at each."""
    return [(0, logic.FINE_MID), (1, logic.FINE_MID), (1, logic.FINE_TOP)]


def coarse_cycles(period):
    """Cycles a COARSE code is held in the coarse deck. The fit of each code's filter tail needs about
    20 ns of it: at 533 MHz eight cycles (15 ns) read 1/15 1.5 ps short at tt and moved STEP and SPAN
    by one count, while at 400 MHz they read within 0.32 ps of twelve."""
    return COARSE_CYCLES if period > 2.15e-9 else COARSE_CYCLES_FAST


def measure_coarse(header, netlist, folder, period, vdd):
    """The master line in place at COARSE's codes, and the line less its two segments at the first.
    These rows lie far from the lock point at most corners, and the bench table's load there gave a
    SPAN of 13 where the line in place reads 8 (ss_hot, 533 MHz)."""
    figures, cpu_s = measure_path(header, netlist, folder, period, coarse_codes(), vdd, coarse_cycles(period),
                                  tail_each_code=True)
    extra = figures["master"] - 2 * figures["segment"]
    return figures["master_by_code"], blocks.Path(master_extra=extra, ref_skew=figures["reference"] - period / 2), cpu_s


def measure_lines(header, netlist, folder, period, segment_fit=None, directions=(1, -1)):
    """Segment table and the master path in place at one clock period, with their CPU seconds.

    The segment is measured on its bench deck at the same period unless segment_fit, a former result
    of this function, is given, whose bench table is then used. The rows of COARSE's codes are moved
    onto the master line measured in place there, so that STEP and SPAN are the line's own. The
    master line is then stepped in
    place through every second code within SWEEP_REACH LSB moves of the code at which the model locks
    with a nominal converter, and the segment table takes those codes' in-place delays, so that the
    master's step near lock is the line's own. Where a carry or borrow lies within CARRY_REACH
    moves in one of the directions given, both its sides and the far row's codes back past the
    centre are measured as well, because a run that starts beyond the carry settles in that row. A second sweep is made when
    the lock code on the corrected table lies near the end of the first or off it. Where the lock code
    on the rest of the line that the coarse deck measured already lies that far from the first
    sweep's centre, the first sweep leaves out the far row, and is made again with it if it is kept.
    """
    vdd = header_vdd(header)
    cpu = 0.0
    if segment_fit is None:
        table, cpu = measure_segment(header, netlist, Path(folder) / "segment", period, vdd)
        segment_model, figures = fit.fit_segment(table, SWEEP_COARSE)
    else:
        segment_model, figures = segment_fit["segment_bench"], segment_fit["segment_figures"]
    coarse_masters, coarse_path, cpu_coarse = measure_coarse(header, netlist, Path(folder) / "coarse", period, vdd)
    cpu += cpu_coarse
    anchored = fit.anchor_rows(segment_model, coarse_path, coarse_masters)
    centre, span = nominal_lock(anchored, blocks.Path(master_extra=EXTRA_GUESS, ref_skew=0.0), period)
    estimate, _ = nominal_lock(anchored, coarse_path, period)
    sweep, far_row = 1, True
    while True:
        walk, codes = sweep_codes(centre, span)
        beyond, carried = carry_codes(centre, span, directions=directions)
        # A first sweep whose centre lies far from the lock code on the rest of the line that the
        # coarse deck measured is most often followed by a second, so its far row waits until the
        # sweep is kept. A kept sweep is then measured again with it, as the codes' order matters.
        probe = (sweep == 1 and far_row and bool(carried)
                 and abs(logic.position(estimate, span) - logic.position(centre, span)) > SWEEP_REACH - 2)
        if probe:
            beyond, carried = [], []
        reached = walk + [code for code in beyond if code not in walk]
        # The far row goes first, so that the walk's codes follow one another as in a sweep
        # without a carry: a code's delay moves by a few ps with the code before it.
        codes = codes[:1] + [code for code in carried if code not in codes] + codes[1:]
        walk_span = span
        name = f"path{sweep}_walk" if probe else f"path{sweep}"
        path_figures, cpu_path = measure_path(header, netlist, Path(folder) / name, period, codes, vdd)
        cpu += cpu_path
        corrected, path_model = fit.path_in_place(anchored, reached, path_figures, period)
        nearest, next_span = nominal_lock(corrected, path_model, period)
        moved = abs(logic.position(nearest, span) - logic.position(centre, span))
        kept = nearest in reached and moved <= SWEEP_REACH - 2
        if kept and probe:
            far_row = False
            continue
        if kept or sweep == 2:
            break
        centre, span = nearest, next_span
        sweep += 1
    return {"segment": corrected, "segment_bench": segment_model, "segment_figures": figures,
            "path": path_model, "path_code": codes[0], "path_codes": codes, "path_span": walk_span, "sweeps": sweep,
            "path_walk": reached, "path_carries": len(carried) > 0, "path_figures": path_figures, "cpu_s": cpu}


def window_delay(converter_fit):
    """D at the corner. The fit's window conversions start the master with clk_c, so their go rises
    lie D apart; the front end's own skew of a few ps goes into D with it."""
    if not tdc_fit.FIT_WINDOW:
        return WINDOW_DELAY
    delay = converter_fit.get("interval")
    if not isinstance(delay, (int, float)) or not 0 < delay < tdc.WINDOW_DELAY_MAX:
        raise BenchError(f"the fit's window conversions give no window delay ({delay!r})")
    return float(delay)


def plant(converter_fit, lines, period, laps=True, noise=None):
    # With D taken from the fit, full conversions see no front-end skew.
    if tdc_fit.FIT_WINDOW:
        delay = window_delay(converter_fit)
        converter = fit.converter(converter_fit, delay, delay, laps=laps)
    else:
        converter = fit.converter(converter_fit, tdc_fit.FIT_INTERVAL, WINDOW_DELAY, laps=laps)
    return blocks.Plant(period, converter, lines["segment"], lines["path"], noise=noise or blocks.Noise())


# ---------------------------------------------------------------- predicted start

def window_error(converter_fit, lines, period, code, trim=None, second=None):
    """Window error e that the model reads, without noise, with the first master segment at code and
    the second at second, or at code too."""
    trim = converter_fit["trim"] if trim is None else trim
    model_plant = plant(converter_fit, lines, period, laps=False)
    code = logic.check_code(code)
    second = code if second is None else logic.check_code(second)
    master, overflow, _ = model_plant.conversion(logic.SEL_MASTER, (code, second), trim, 0.0, window=True)
    reference, overflow_ref, _ = model_plant.conversion(logic.SEL_REF, None, trim, 0.0, window=True)
    if overflow or overflow_ref:
        raise blocks.ModelError(f"the model's window conversion overflows at code {code}")
    return master - reference


def predict_start(converter_fit, lines, period, trim=None):
    """The lock point and warm-start presets that the model predicts at this corner and period.

    converter_fit is the converter fit of benches/tdc_fit.py at the corner, and lines a result of
    measure_lines at the same period. trim is the warm start's trim, the fit's own unless given.
    The counts are those of the fitted converter at that trim, without noise. Returns a dict:

      master_a       first segment's code at the lock point (coarse, fine)
      master         second segment's code there, the code the slave copies; slave is the same
      n_ref          full reference conversion, the N_ref that the logic reads
      n_wr           window reference conversion, N_wr
      step           coarse step in counts as COARSE reads it (STEP): |N(1/8) - N(0/8)|
      span           LSBs per coarse step as COARSE reads it from N(1/15) (SPAN)
      zone           dead zone width in counts that the logic sets from STEP and SPAN
      offset         2 N_ref - N_T as CAL reads it (OFFSET)
      trim           the trim above, and cal_trim the one that CAL settles on from reset
      error          window e at the lock point
      fine_counts    counts that one LSB of both segments moves the master near the lock point
      lsb_counts     counts that one LSB of one segment moves it
      cold_master    second segment's code where the model locked from reset

    The lock point is the pair of codes inside the dead zone, the first segment level with the
    second or one LSB ahead, whose master line comes nearest clk_c within three LSB moves of the
    code at which the model locked from reset, so that a run that approaches it from either side
    rests within one fine code of it.
    """
    trim = converter_fit["trim"] if trim is None else trim
    model_plant = plant(converter_fit, lines, period, laps=False)

    def convert(sel, codes=((0, 0), (0, 0)), window=False):
        value, overflow, _ = model_plant.conversion(sel, codes, trim, 0.0, window=window)
        if overflow:
            raise blocks.ModelError(f"the model's converter overflows on source {sel} at codes {codes}")
        return value

    def level(code):
        return (code, code)

    n_ref = convert(logic.SEL_REF)
    offset = 2 * n_ref - convert(logic.SEL_LAG)
    first = convert(logic.SEL_MASTER, level((1, logic.FINE_MID)))
    step = min(abs(first - convert(logic.SEL_MASTER, level((0, logic.FINE_MID)))), 255)
    span = logic.span_of(step, convert(logic.SEL_MASTER, level((1, logic.FINE_TOP))) - first)
    zone = logic.zone_width(step, span)
    n_wr = convert(logic.SEL_REF, window=True)

    cold, run = model_loop.lock_time(plant(converter_fit, lines, period, laps=True))
    if cold is None:
        raise blocks.ModelError(f"the model did not lock from reset (cal_fail {int(run.cal_fail)})")
    cold_master = run.records[-1]["master"]
    clk_c = model_plant.source_delay(logic.SEL_REF, None)
    candidates = []
    for second in code_walk(cold_master, 3, 3, span):
        ahead = logic.step_code(second, 1, span)
        for codes in [level(second)] + ([(ahead, second)] if ahead else []):
            error = convert(logic.SEL_MASTER, codes, window=True) - n_wr
            if logic.in_zone(error, zone):
                candidates.append((abs(model_plant.master_delay(codes) - clk_c), codes, error))
    if not candidates:
        raise blocks.ModelError(f"no pair of codes within three LSBs of {cold_master} lies in the dead zone")
    _, (master_a, master), error = min(candidates)
    walk = code_walk(master, 1, 1, span)
    lsb = (model_plant.segment.delay(walk[-1]) - model_plant.segment.delay(walk[0])) / (len(walk) - 1)
    lsb_counts = lsb / model_plant.converter.steps[trim]
    return {"master_a": master_a, "master": master, "slave": master, "n_ref": n_ref, "n_wr": n_wr,
            "step": step, "span": span, "zone": zone, "offset": offset, "trim": trim,
            "cal_trim": run.records[-1]["trim"], "error": error, "fine_counts": 2 * lsb_counts,
            "lsb_counts": lsb_counts, "cold_master": cold_master}


# ---------------------------------------------------------------- drift

def drifted(header, netlist, folder, converter_fit, lines, period):
    """The blocks at 10 C away: the slow ring and the selected trim's fast ring, with the other trims
    scaled from the fit, and the master path in place at the same code, whose first segment scales
    the segment table."""
    temp = drift_temp(header_temp(header))
    moved = drift_header(header, folder, temp)
    rings = tdc_fit.ring_steps(moved, netlist, Path(folder) / "rings", [converter_fit["trim"]], converter_fit)
    trim = converter_fit["trim"]
    shift = converter_fit["converter_step"] - converter_fit["ring_steps"][trim]
    moved_fit = dict(converter_fit, steps=[step + shift for step in rings["steps"]], slow_period=rings["slow"])
    vdd = header_vdd(header)
    code = lines["path_code"]
    figures, cpu_path = measure_path(moved, netlist, Path(folder) / "path", period, [code], vdd, DRIFT_CYCLES)
    segment_model = fit.scale_segment(lines["segment"], lines["path_figures"]["segment"], figures["segment"])
    path_model = fit.path(segment_model, code, figures, period)
    moved_lines = dict(lines, segment=segment_model, path=path_model, path_figures=figures)
    return temp, moved_fit, moved_lines, rings["cpu_s"] + cpu_path


# ---------------------------------------------------------------- agreement with the loop

def warm_presets(period, trim, n_ref, step_counts, start, span=logic.SPAN_RESET, slave=None, offset=0):
    """Presets of a warm start with both master segments at start and the slave at slave, or at start."""
    return logic.Presets(period=round(period / 10e-12), trim=trim, n_ref=n_ref, step=step_counts, span=span,
                         offset=offset, master=tuple(start), slave=tuple(start if slave is None else slave))


def model_errors(converter_fit, lines, period, presets, updates):
    """Model run of the settling run's warm start with the fitted converter, enough edges for its updates."""
    model_plant = plant(converter_fit, lines, period, laps=False)
    run = model_loop.simulate(model_plant, presets=presets, max_edges=16 + 8 * updates, locked_slots=updates + 1)
    return run.records


def master_errors_ps(model_plant, records):
    """The master's error in ps at each master update of a model run: its line less clk_c, at the
    codes that the conversion saw."""
    clk_c = model_plant.source_delay(logic.SEL_REF, None)
    return [(model_plant.master_delay((record["master_a"], record["master"])) - clk_c) * 1e12
            for record in records if record["sel"] == logic.SEL_MASTER]


def agreement(converter_fit, lines, period, presets, settle_records, transistor=None, run_ps=None):
    """model_error_pct and its parts: the settling run update by update and the transistor run's first
    correction. settle_records are the settling run's update records (sel and e at least), and run_ps
    the master's error in ps read from its waveforms at each master update. With run_ps the
    settling run is compared in ps, so that the converter's quantisation does not count against the
    model, and the comparison in counts is kept as settle_count_error_pct."""
    run_errors = compare.master_errors(settle_records)
    records = model_errors(converter_fit, lines, period, presets, len(run_errors))
    count_pct = compare.trace_error_pct(compare.master_errors(records), run_errors)
    result = {"model_errors": compare.master_errors(records), "run_errors": run_errors,
              "settle_count_error_pct": count_pct, "settle_error_pct": count_pct}
    if run_ps is not None:
        if len(run_ps) != len(run_errors):
            raise BenchError(f"{len(run_ps)} master errors in ps against {len(run_errors)} master updates")
        model_ps = master_errors_ps(plant(converter_fit, lines, period, laps=False), records)
        result.update(model_ps=model_ps, run_ps=list(run_ps),
                      settle_error_pct=compare.trace_error_pct(model_ps, list(run_ps)))
    result["model_error_pct"] = result["settle_error_pct"]
    if transistor is not None:
        pct, same_way = compare.first_correction(records, transistor)
        result.update(transistor_error_pct=pct, transistor_same_way=int(same_way))
        result["model_error_pct"] = max(result["model_error_pct"], pct if same_way else float("inf"))
    return result


def print_agreement(lines, converter_fit, settle, transistor, period, step_counts, span=logic.SPAN_RESET):
    """The loop bench's last lines: model_error_pct from the model fitted to lines, the result of
    measure_lines that the loop bench made before its runs. span is the SPAN that the settling run
    preset, its reset value when the run wrote none.

    A failure is printed and leaves out the figure; the loop's own figures and exit stand.
    """
    try:
        presets = warm_presets(period, settle["trim"], settle["n_ref"], step_counts, settle["start"], span,
                               settle.get("slave_start"), settle.get("offset", 0))
        result = agreement(converter_fit, lines, period, presets, settle["records"], transistor,
                           settle.get("master_ps"))
    except (sim.SimError, waves.WaveError, segment.MeasureError, blocks.ModelError, logic.LogicError,
            BenchError, OSError, KeyError) as error:
        print(f"model comparison failed: {error}; model_error_pct is not given")
        return None
    print(f"model updates: e {result['model_errors']} against the settling run's {result['run_errors']}")
    if "run_ps" in result:
        print("model updates in ps: " + " ".join(f"{value:+.1f}" for value in result["model_ps"])
              + " against the settling run's " + " ".join(f"{value:+.1f}" for value in result["run_ps"]))
    for name in ("settle_error_pct", "settle_count_error_pct", "transistor_error_pct", "transistor_same_way"):
        if name in result:
            print(f"model_{name} = {result[name]:.6g}")
    print(f"model_cpu_s = {lines['cpu_s']:.6g}")
    print(f"model_error_pct = {result['model_error_pct']:.6g}")
    print("note: model_error_pct is the model fitted to this corner's decks (converter fit of this bench, "
          "segment and master path measured before the runs) against the settling run update by update, "
          + ("as the master's error in ps (mst less clk_c, read from the run's waveforms over each master "
             "conversion), " if "run_ps" in result else "in counts, ")
          + "and against the transistor run's first correction in counts.")
    return result


# ---------------------------------------------------------------- main

def code_name(code):
    return f"{code[0]}/{code[1]}"


def inplace_lsb(lines):
    """Mean step of one segment between the outermost codes of the in-place sweep, seconds."""
    walk = code_walk(lines["path_code"], SWEEP_REACH, SWEEP_REACH, lines["path_span"])
    measured = {code: value for code, value in lines["path_figures"]["master_by_code"].items() if code in walk}
    ends = sorted(measured, key=walk.index)
    moves = walk.index(ends[-1]) - walk.index(ends[0])
    if moves <= 0:
        raise BenchError("the in-place sweep holds one code")
    return (measured[ends[-1]] - measured[ends[0]]) / moves / 2


def run_bench(header, netlist, folder):
    folder = Path(folder)
    period = LOCK_PERIOD
    cpu = {}
    # Calibration that no trim can pass is a result of the model, not a failed measurement: CAL sets
    # CAL_FAIL and LOCK never rises, so the lock time is infinite and no other deck is run.
    try:
        rings = tdc_fit.ring_steps(header, netlist, folder / "fit")
        trim = tdc_fit.pick_trim(rings)
    except tdc_fit.NoCalibration as error:
        return {"lock_time_us": math.inf, "relock_updates": math.inf, "cal_fail": 1,
                "cpu_s": time.process_time() + children_cpu()}, no_calibration_note(error)
    converter_fit = tdc_fit.fit_converter(header, netlist, folder / "fit", rings, trim)
    cpu["converter"] = converter_fit["cpu_s"]
    lines = measure_lines(header, netlist, folder / "lines", period, directions=(start_direction(period),))
    cpu["lines"] = lines["cpu_s"]
    lines_533 = measure_lines(header, netlist, folder / "lines_533", PREDICT_PERIOD, segment_fit=lines,
                              directions=(start_direction(PREDICT_PERIOD),))
    cpu["lines_533"] = lines_533["cpu_s"]
    temp, moved_fit, moved_lines, cpu["drift"] = drifted(header, netlist, folder / "drift", converter_fit, lines,
                                                         period)

    figures = {"trim": trim, "step_ps": converter_fit["steps"][trim] * 1e12,
               "offset_counts": converter_fit["offset"],
               "min_delay_ps": lines["segment_figures"]["min_delay"] * 1e12,
               "coarse_step_ps": lines["segment_figures"]["coarse_step"] * 1e12,
               "fine_lsb_ps": lines["segment_figures"]["fine_lsb"] * 1e12,
               "replica_ps": lines["path_figures"]["replica"] * 1e12,
               "master_extra_ps": lines["path"].master_extra * 1e12,
               "reference_skew_ps": lines["path"].ref_skew * 1e12,
               "path_code": code_name(lines["path_code"]),
               "path_sweeps": lines["sweeps"],
               "inplace_fine_lsb_ps": inplace_lsb(lines) * 1e12,
               "window_delay_ps": window_delay(converter_fit) * 1e12,
               "short_window_ps": converter_fit["short_interval"] * 1e12,
               "drift_temp_c": temp, "drift_step_ps": moved_fit["steps"][trim] * 1e12,
               "drift_segment_ratio": moved_lines["path_figures"]["segment"] / lines["path_figures"]["segment"]}

    nominal = plant(converter_fit, lines, period, noise=NOISE)
    moved = plant(moved_fit, moved_lines, period, noise=NOISE)
    lock, run = model_loop.lock_time(nominal)
    if lock is None:
        raise BenchError(f"{no_lock(run)}; in place the master moved {inplace_lsb(lines) * 1e12:.1f} ps "
                         "a segment LSB")
    updates, _ = model_loop.relock(nominal, moved)
    final = run.records[-1]
    masters = run.masters()
    to_zone = next((index for index, record in enumerate(masters) if record["zone"]), len(masters))
    figures.update(lock_code=code_name(final["master"]), lock_code_a=code_name(final["master_a"]),
                   lock_span=final["span"], lock_conversions=len(run.records), lock_updates=len(masters),
                   lock_updates_to_zone=to_zone)
    figures["lock_time_us"] = lock * 1e6
    if updates is None:
        raise BenchError("the model did not relock after the drift within its run")
    figures["relock_updates"] = updates
    for name, (run_period, run_lines) in {"400": (period, lines), "533": (PREDICT_PERIOD, lines_533)}.items():
        start = predict_start(converter_fit, run_lines, run_period)
        figures.update({f"start_{name}_master_a": code_name(start["master_a"]),
                        f"start_{name}_master": code_name(start["master"]),
                        f"start_{name}_slave": code_name(start["slave"]),
                        f"start_{name}_n_ref": start["n_ref"], f"start_{name}_n_wr": start["n_wr"],
                        f"start_{name}_step": start["step"], f"start_{name}_span": start["span"],
                        f"start_{name}_zone": start["zone"], f"start_{name}_error": start["error"],
                        f"start_{name}_fine_counts": start["fine_counts"],
                        f"start_{name}_lsb_counts": start["lsb_counts"],
                        f"start_{name}_cold_master": code_name(start["cold_master"]),
                        f"start_{name}_cal_trim": start["cal_trim"]})
    figures.update({f"cpu_{name}_s": seconds for name, seconds in cpu.items()})
    figures["cpu_s"] = sum(cpu.values()) + time.process_time()
    return figures, None


def children_cpu():
    """CPU of the ngspice processes run so far, all reaped."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def no_calibration_note(error):
    return (f"note: {error}, so the model's calibration sets CAL_FAIL and LOCK never rises; lock_time_us "
            "and relock_updates are infinite. Only the ring deck was run (schematic), and no converter, "
            "segment or line deck.")


LEAVES = ("clk_rx", "rx_stage", "dl_entry", "dl_segment", "path_rep", "out_drv") + tdc.LEAVES
LEAF_KIT_CELLS = ("sg13g2_inv_1", "sg13g2_lgcp_1", "sg13g2_dfrbp_1", "sg13g2_nor4_1", "sg13g2_buf_4",
                  "sg13g2_inv_4", "sg13g2_buf_1", "sg13g2_buf_8")


def hand_inputs(corner, folder):
    """Header and netlist for a run by hand, as signoff would hand them to the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(line for line in sim.header(corner).splitlines()
                                 if not line.startswith(".include")) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / f"analog/{name}.spice").read_text() for name in LEAVES)
                       + sim.kit_cells(set(tdc.kit_names()) | set(LEAF_KIT_CELLS), None))
    return header, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench: block measurements, fit, lock and relock")
    parser.add_argument("--corner", help="run by hand at this corner instead of under signoff")
    args = parser.parse_args(argv)
    corner = args.corner or os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        if args.corner:
            folder = sim.work_dir(f"build/model/{corner}")
            header, netlist = hand_inputs(corner, folder)
        else:
            header, netlist = sim.signoff_inputs()
            folder = sim.work_dir(f"build/model/{corner}")
        figures, failed_note = run_bench(header, netlist, folder)
    except (sim.SimError, waves.WaveError, segment.MeasureError, tdc.MeasureError, tdc_fit.FitError,
            blocks.ModelError, logic.LogicError, BenchError, OSError) as error:
        print(f"model bench failed at corner {corner}: {error}")
        print(f"model bench failed at corner {corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if failed_note:
        print(f"{failed_note} Corner {corner}.")
        return 0
    print(f"note: corner {corner}, model fitted to this corner's schematic decks (ring periods at every trim, "
          "three transistor window conversions for the offset and one 16 steps inside D for the shortest "
          "convertible interval (short_window_ps), the segment at both fine ends of every coarse "
          "code and a "
          f"fine sweep at coarse {SWEEP_COARSE}, the master line in place at every second code within "
          f"{SWEEP_REACH} LSBs of the expected lock code, on both sides of a carry within {CARRY_REACH} LSBs "
          "of it on the side where the loop bench starts its master and along the far row back past that "
          "code, and at COARSE's three codes at 400 and at 533 MHz, "
          "both segments at one code), "
          f"lock from reset with the slave's climb from its reset code and relock after a {DRIFT_C:g} C drift "
          "at 400 MHz, one master segment an update with the dead zone and carries from STEP and SPAN, and "
          "the predicted start (lock point of both segments, N_ref, N_wr, STEP, SPAN and the zone at the "
          "fit's trim) at 400 and 533 MHz. TRACK uses window conversions with D taken from the fit's window "
          "conversions at the corner (window_delay_ps), and full conversions then see no front-end skew; "
          "ring and reference jitter are estimates, not measurements.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
