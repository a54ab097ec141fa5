# ---------------------------------------------------------------------------
# loop.py   closed loop: settling run and transistor run
# ---------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np


sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loopcheck, model_bench, sim, tdc, tdc_fit, waves  # noqa: E402
from model import blocks as model_blocks  # noqa: E402
from model import logic as model_logic  # noqa: E402

ROOT = sim.ROOT

# ---------------------------------------------------------------- run plan
# The model, fitted in this bench at the corner, predicts the lock point and the warm-start
# presets (benches/model_bench.py, predict_start); no code or count is tabled here.
SETTLE_CYCLES = 96              # clk_q cycles of the settling run at most
AFTER_SLOT_CYCLES = 1           # clk_q cycles after the locked slot's master count: its write, if any
# The logic starts at the first clk_q edge after the reset pin rises, so the segments' supply
# filters (400 ohm, 30 pF) have about four time constants before the first master conversion.
RESET_NS = 50.0
ZONE_TOP = 1                    # highest e in the dead zone; its lowest is 0 or -1 by its width
START_OUTSIDE = 10              # counts outside the dead zone at the settling run's start
START_MARGIN = 2                # counts added to each run's start for the model's own error
MAX_START_MOVES = 40            # LSB moves of both segments that the start may lie from the lock point
TRANSISTOR_OUTSIDE = 3          # counts outside the dead zone in the transistor run
TRANSISTOR_CYCLES = 24          # clk_q cycles of the transistor run at most
SETTLE_STEP_PS = 20             # at 50 ps the master's first count at tt and 400 MHz read 4 high
FORCING_DIVISOR = 10            # T_fast/9 gave a largest step of 4.63 ps against 4.69 at tt, 533 MHz
TRANSISTOR_STEP_PS = 50         # outside the conversions
CTRL_WARM = 0x09                # EN and WARM

SEL_NAMES = {0: "reference", 1: "master", 2: "lead", 3: "lag"}
SEL_REF, SEL_MASTER = 0, 1

# logic boundary, most significant bit first as in loop_logic.sv
LOGIC_IN = ["rst_n", "clk_q", "done", "ovf"] + [f"q{bit}" for bit in range(9, -1, -1)]
LOGIC_OUT = (["arm", "sel1", "sel0", "win", "t3", "t2", "t1", "t0", "wr_m", "wr_s"]
             + [f"cm{bit}" for bit in (2, 1, 0)] + [f"fm{bit}" for bit in (3, 2, 1, 0)]
             + [f"cn{bit}" for bit in (2, 1, 0)] + [f"fn{bit}" for bit in (3, 2, 1, 0)]
             + [f"cs{bit}" for bit in (2, 1, 0)] + [f"fs{bit}" for bit in (3, 2, 1, 0)]
             + ["lock", "lol", "pass"])
CORE_PORTS = ("clk clk90 clk_q rst_n hold arm sel0 sel1 win t0 t1 t2 t3 wr_m wr_s cm0 cm1 cm2 fm0 fm1 fm2 fm3 "
              "cn0 cn1 cn2 fn0 fn1 fn2 fn3 cs0 cs1 cs2 fs0 fs1 fs2 fs3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf done vdd 0")
SAVED = (["clk", "clk90", "clk_q", "lock", "lol", "arm", "win", "done"]
         + [f"{prefix}{bit}" for prefix in ("cm", "cn", "cs") for bit in range(3)]
         + [f"{prefix}{bit}" for prefix in ("fm", "fn", "fs") for bit in range(4)])
WATCHED = ["wr_m"]              # read by the transistor run's pause
RING_NODES = ["xcore.xtdc.go_slow", "xcore.xtdc.go_fast", "xcore.xtdc.halt"]
MASTER_NODES = ["xcore.mst", "xcore.clk_c"]   # the master's error in ps, for the model's comparison
KIT_CELLS = ["sg13g2_buf_1", "sg13g2_buf_8", "sg13g2_buf_16", "sg13g2_tielo"]


class LoopError(RuntimeError):
    pass


# ---------------------------------------------------------------- logic build

def build_logic(folder, name, presets):
    folder.mkdir(parents=True, exist_ok=True)
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise LoopError("iverilog is not on PATH")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise LoopError("no RTL in rtl/")
    output = folder / f"{name.lower()}.vvp"
    defines = ["-DREPORT_CONV", *(f"-D{key}={value}" for key, value in presets.items())]
    command = [iverilog, "-g2012", "-o", str(output), *defines,
               str(ROOT / "benches/cosim/loop_logic.sv"), *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise LoopError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return output


def warm_presets(period_ps, trim, n_ref, step_counts, span, offset, master, slave):
    if not -128 <= offset <= 127:
        raise LoopError(f"an offset of {offset} counts does not fit the signed OFFSET register")
    return {"PERIOD_REG": f"8'd{round(period_ps / 10)}", "TRIM_REG": f"4'd{trim}",
            "NREF_REG": f"10'd{n_ref}", "STEP_REG": f"8'd{step_counts}", "SPAN_REG": f"4'd{span}",
            "OFFSET_REG": f"8'h{offset & 0xFF:02x}",
            "CODE_M_REG": f"7'h{(master[0] << 4) | master[1]:02x}",
            "CODE_S_REG": f"7'h{(slave[0] << 4) | slave[1]:02x}",
            "CTRL_REG": f"8'h{CTRL_WARM:02x}"}


# ---------------------------------------------------------------- deck

def fitted_tdc(folder, fit):
    """The core's tdc with the fitted converter behind the transistor front end."""
    text = [f'.include "{ROOT}/behav/tdc_fitted.spice"',
            ".subckt tdc clk_d clk_t clk_c mst lead arm sel0 sel1 win t0 t1 t2 t3",
            "+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf done vdd vss",
            "xfit clk_d clk_t clk_c mst lead arm sel0 sel1 win t0 t1 t2 t3",
            "+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf done vdd vss tdc_fitted",
            f"+ {tdc_fit.instance_params(fit)}",
            ".ends tdc"]
    path = folder / "tdc_settle.spice"
    path.write_text("\n".join(text) + "\n")
    return path


def step_forcing(arm, done, period_ps, vdd):
    """Lines that hold the time step small from the rise of arm to the rise of done.

    Two sines in quadrature drive capacitors on nodes of their own, gated by the two levels
    through voltage-controlled sources that draw nothing from the core. Their charge's truncation
    error makes trap take steps of about a seventh of the sine period while the gate is open.
    The gate opens at arm, a clock cycle or more before the rings start, because the steps take
    about 200 ps to come down once it opens: gated by go_slow itself, the first ring laps ran at
    steps of 13 to 33 ps and a conversion at 533 MHz ended after five laps. In the test deck of
    tests/test_loop.py a period of 30 ps gives a largest step of about 4.2 ps inside the gate and
    the deck's own 50 ps outside it.
    """
    if period_ps <= 0:
        raise LoopError("the step-forcing period must be positive")
    low, span = 0.2 * vdd, 0.6 * vdd
    gate = (f"min(1, max(0, (v({arm}) - {low:.3f}) / {span:.3f}))"
            f" * min(1, max(0, ({low + span:.3f} - v({done})) / {span:.3f}))")
    return ["* small steps from arm to done: quadrature sines on nodes of their own",
            f"bfsa fsa 0 v = sin(6.283185307 * time / {period_ps:.3f}p) * {gate}",
            f"bfsb fsb 0 v = cos(6.283185307 * time / {period_ps:.3f}p) * {gate}",
            "cfsa fsa 0 1p",
            "cfsb fsb 0 1p"]


def deck(header, netlist, vvp, period_ps, vdd, stop_ns, step_ps, tdc_file, extra=(), saved=(), control=("run",)):
    half = period_ps / 2
    inputs = " ".join(f"{name}_l" for name in LOGIC_IN)
    digital_in = " ".join(f"d_{name}" for name in LOGIC_IN)
    digital_out = " ".join(f"o_{name}" for name in LOGIC_OUT)
    analog_out = " ".join(f"{name}_a" for name in LOGIC_OUT)
    lines = [
        "* Arovern closed loop",
        f'.include "{header}"',
        f'.include "{netlist}"',
        '.include "kitcells.spice"',
        f'.include "{tdc_file}"',
        f'.include "{ROOT}/analog/mst_line.spice"',
        f'.include "{ROOT}/analog/arovern_core.spice"',
        "* XSPICE instances would cut trtol to 1; the kit models keep the default 7. KLU takes the same",
        "* time points as the default solver here, in about 10 % less CPU.",
        ".option method=trap xtrtol=7 klu",
        "",
        "* supplies, ramped because the TDC's operating point fails at full supply at ss_hot",
        "vdd    vdd   0 pwl(0 0 1n {vdd})",
        "vsrc   vsrc  0 pwl(0 0 1n {vdd})",
        "vload  vload 0 pwl(0 0 1n {vdd})",
        "",
        "* clock source, kit buffer through an rppd and cap_cmim network",
        f"vck    ck0   0 pulse(0 {{vdd}} {half:.1f}p 40p 40p {half - 40:.1f}p {period_ps:.1f}p)",
        "xckbuf ck1   ck0 vsrc 0 sg13g2_buf_8",
        "xckr   ck1   clk 0 rppd w=0.5u l=0.4u",
        "xckc   clk   0 cap_cmim w=7u l=7u",
        "xckw   clk   0 cparasitic c=3f",
        "",
        "* CLK90 load, fan-out of four into 100 fF on its own supply",
        "xld    ldo   clk90 vload 0 sg13g2_buf_16",
        "xldw   clk90 0 cparasitic c=5f",
        "xldc   ldo   0 cap_cmim w=8.2u l=8.2u",
        "",
        "* reset pin",
        f"vrst   rst0  0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.1}n {{vdd}})",
        "xrstb  rst_n rst0 vdd 0 sg13g2_buf_1",
        "",
        "* HOLD is never entered in these runs, so the master's hold pin is tied low instead of",
        "* taking a third d_cosim output whose width change could hang the Icarus bridge",
        "xholdl hold  vdd 0 sg13g2_tielo",
        "",
        f"xcore  {CORE_PORTS} arovern_core",
        "",
        "* logic inputs through kit cells",
        *(f"xib_{name} {name}_l {name} vdd 0 sg13g2_buf_1" for name in LOGIC_IN),
        f".model adcb adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p",
        f"aadc [{inputs}] [{digital_in}] adcb",
        "",
        "* logic",
        # ngspice lower-cases the model line, so a path with capitals (a CI clone in /tmp/ci.hjFN)
        # named a file that is not there and the logic never ran; the run folder holds the vvp
        # under a lower-case name, and ngspice runs in that folder.
        f'.model logic d_cosim simulation="ivlng" sim_args=["{Path(vvp).name}"] delay=10p',
        f"alogic [{digital_in}] [{digital_out}] logic",
        "",
        "* logic outputs through kit cells",
        f".model dacb dac_bridge out_low=0 out_high={vdd:.4f} t_rise=30p t_fall=30p",
        f"adac [{digital_out}] [{analog_out}] dacb",
        *(f"xob_{name} {name} {name}_a vdd 0 sg13g2_buf_1" for name in LOGIC_OUT),
        "",
        *extra,
        "",
        f".tran {step_ps}p {stop_ns:.1f}n",
        ".control",
        "set filetype=binary",
        "* keep only what the bench reads and the pauses watch, not every node of the core",
        f"save {' '.join(f'v({name})' for name in [*SAVED, *saved, *WATCHED])}",
        *control,
        f"write loop.raw {' '.join(f'v({name})' for name in [*SAVED, *saved])}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def control_run(vdd, tail_ns, stop_ns):
    """Pause at LOCK's rise, then at each edge of arm until the first locked slot's two window
    conversions have been taken, and run on for tail_ns; end at the stop time if any never comes.

    LOCK rises on the clk_q edge that takes the warm start's N_ref check, which drops arm on the same
    edge. The slot's reference and master conversions then each raise arm and drop it on the edge
    that takes their count. A resume from the stop time would run d_cosim past the end of the run.
    """
    level = f"{vdd / 2:.3f}"
    guard = f"if last < {(stop_ns - 0.01) * 1e-9:.6e}"
    lines = [f"stop when v(lock) > {level}", "run", "let last = time[length(time) - 1]"]
    for condition in ("<", ">", "<", ">", "<"):
        lines += [guard, "  delete all", f"  stop when v(arm) {condition} {level}", "  resume",
                  "  let last = time[length(time) - 1]", "end"]
    lines += [guard, "  delete all", f"  let run_end = last + {tail_ns:.1f}n", "  stop when time > $&run_end",
              "  resume", "end"]
    return lines


def control_write(vdd, after_write_ns):
    """Pause at the first arm, then at the next master code write, and run on for after_write_ns.

    The warm start's own code writes come before the first arm, so the write watched for is the
    one that the first conversion's count makes.
    """
    return [f"stop when v(arm) > {vdd / 2:.3f}",
            "run",
            "delete all",
            f"stop when v(wr_m) > {vdd / 2:.3f}",
            "resume",
            f"let run_end = time[length(time) - 1] + {after_write_ns:.1f}n",
            "delete all",
            "stop when time > $&run_end",
            "resume"]


def simulate(text, folder, name, stop_ns):
    log, cpu_s = sim.run_timed(text, folder, name, stop_s=stop_ns * 1e-9)
    data = sim.read_raw(folder / "loop.raw")
    return log, data, cpu_s


# ---------------------------------------------------------------- waveform figures

def code_at(data, prefix, width, index, level):
    return sum(int(data[f"v({prefix}{bit})"][index] > level) << bit for bit in range(width))


def end_codes(data, level):
    """Codes on the logic's pins at the run's end: the two master segments and the slave."""
    end = len(data["time"]) - 1
    return tuple((code_at(data, coarse, 3, end, level), code_at(data, fine, 4, end, level))
                 for coarse, fine in (("cm", "fm"), ("cn", "fn"), ("cs", "fs")))


def buses(data):
    return [data[f"v({prefix}{bit})"] for prefix, width in
            (("cm", 3), ("fm", 4), ("cn", 3), ("fn", 4), ("cs", 3), ("fs", 4)) for bit in range(width)]


def print_updates(records, label):
    for index, record in enumerate(records, 1):
        kind = "window" if record["win"] else "full"
        print(f"{label} update {index}: {record['t_ps'] / 1000:.1f} ns, {kind} "
              f"{SEL_NAMES.get(record['sel'], record['sel'])}, "
              f"count {record['count']}, e {record['e']:+d}, master {record['coarse_m1']}/{record['fine_m1']} "
              f"and {record['coarse_m2']}/{record['fine_m2']}, "
              f"slave {record['coarse_s']}/{record['fine_s']}, lock {record['lock']}, lol {record['lol']}")


# ---------------------------------------------------------------- settling run

def frequency_of(period_ps):
    """The row's frequency, 400 or 533 MHz, that a clock period belongs to."""
    return 533 if period_ps < 2150 else 400


def zone_bottom(zone):
    """Lowest e in a dead zone two or three counts wide; the top is ZONE_TOP."""
    if zone not in (2, 3):
        raise LoopError(f"a dead zone of {zone} counts is neither two nor three wide")
    return ZONE_TOP + 1 - zone


def outside_zone(error, zone):
    """Counts by which a window error lies outside the dead zone, 0 inside it."""
    return max(error - ZONE_TOP, zone_bottom(zone) - error, 0)


def offset_code(prediction, error_at, outside, direction):
    """The master code, both segments alike, whose window error by the model lies at least outside
    counts outside the dead zone in direction, with START_MARGIN counts to spare for the model's own
    error. error_at(code) is the model's window e with both segments at code.

    The walk starts at the lower master code of the lock point and moves one LSB of both segments at
    a time by the logic's step rule. The fine stage is not linear, and a carry by SPAN can move the
    segment by less than an LSB, so the error is read from the model at every code.
    """
    zone = prediction["zone"]
    code = tuple(prediction["master"])
    for moves in range(MAX_START_MOVES + 1):
        error = error_at(code)
        wanted = error > ZONE_TOP if direction > 0 else error < zone_bottom(zone)
        if wanted and outside_zone(error, zone) >= outside + START_MARGIN:
            return code
        following = model_logic.step_code(code, direction, prediction["span"])
        if following is None:
            break
        code = following
    raise LoopError(f"no code within {moves} LSB moves of {tuple(prediction['master'])} in direction "
                    f"{direction:+d} puts e {outside + START_MARGIN} counts outside the dead zone")


def plan(prediction, period_ps, error_at):
    """Lock point, presets and the master's start code of both runs, long at 400 MHz and short at
    533 MHz. Both runs start the master at the same code, so their first master conversions measure
    the same delay; START_OUTSIDE covers the transistor run's three counts too."""
    direction = model_bench.start_direction(period_ps * 1e-12)
    return {"lock": tuple(prediction["master"]), "lock_a": tuple(prediction["master_a"]),
            "n_ref": prediction["n_ref"], "step": prediction["step"], "span": prediction["span"],
            "offset": int(round(prediction["offset"])), "zone": prediction["zone"],
            "fine_counts": prediction["fine_counts"],
            "start": offset_code(prediction, error_at, START_OUTSIDE, direction)}


def settling_run(header, netlist, folder, fit, run_plan, period_ps, vdd):
    """Warm start on every block as transistors but the fitted rings, arbiter and counter."""
    start = run_plan["start"]
    trim = fit["trim"]
    n_ref = run_plan["n_ref"]
    presets = warm_presets(period_ps, trim, n_ref, run_plan["step"], run_plan["span"], run_plan["offset"], start, run_plan["lock"])
    vvp = build_logic(folder, "settle", presets)
    stop_ns = RESET_NS + SETTLE_CYCLES * 4 * period_ps / 1000
    text = deck(header, netlist, vvp, period_ps, vdd, stop_ns, SETTLE_STEP_PS, fitted_tdc(folder, fit),
                saved=MASTER_NODES, control=control_run(vdd, AFTER_SLOT_CYCLES * 4 * period_ps / 1000, stop_ns))
    log, data, cpu_s = simulate(text, folder, "settle", stop_ns)

    records = loopcheck.conversions(log)
    level = vdd / 2
    time_ps = data["time"] * 1e12
    clk_rise = waves.crossings(time_ps, data["v(clk)"], level, "rise")
    out_rise = waves.crossings(time_ps, data["v(clk90)"], level, "rise")
    clk_fall = waves.crossings(time_ps, data["v(clk)"], level, "fall")
    out_fall = waves.crossings(time_ps, data["v(clk90)"], level, "fall")
    locked, lock_ps = loopcheck.lock_held(time_ps, data["v(lock)"], buses(data), clk_rise, out_rise,
                                          period_ps, level, settle_cycles=8, drift_limit=10.0)
    master_a, master, slave = end_codes(data, level)
    zone = run_plan["zone"]
    masters = [r for r in records if r["sel"] == SEL_MASTER]
    if not masters:
        raise LoopError("the settling run made no master conversion")
    first = masters[0]
    reasons = []
    if not locked:
        reasons.append("LOCK did not rise and hold with steady codes and CLK90")
    if master != slave:
        reasons.append(f"the slave ends at {slave}, not at the lower master code {master}")
    # The N_ref conversion that confirms the presets raises LOCK and opens the first locked slot.
    clk_q_ps = 4 * period_ps
    slot = [r for r in records if lock_ps is not None and r["t_ps"] >= lock_ps - clk_q_ps]
    if locked and not (any(r["sel"] == SEL_REF for r in slot)
                       and any(r["sel"] == SEL_MASTER and outside_zone(r["e"], zone) == 0 for r in slot)):
        reasons.append("no locked update slot (reference and master conversions in the dead zone) followed LOCK")

    try:
        master_ps = master_error_ps(data, records, period_ps, level)
    except (LoopError, KeyError, waves.WaveError) as error:
        print(f"note: the settling run gives no master error in ps ({error})")
        master_ps = None

    return {
        "ok": not reasons, "reasons": reasons, "cpu_s": cpu_s, "records": records, "master_ps": master_ps,
        "start": start, "slave_start": run_plan["lock"], "offset": run_plan["offset"], "master_a": master_a, "master": master, "slave": slave,
        "n_ref": n_ref, "trim": trim,
        "first": first, "first_outside": outside_zone(first["e"], zone), "lock_ps": lock_ps,
        "static_error_ps": loopcheck.static_error(clk_rise, out_rise, period_ps, cycles=16),
        "fall_error_ps": loopcheck.static_error(clk_fall, out_fall, period_ps, cycles=16),
        "simulated_ns": float(data["time"][-1]) * 1e9,
    }


def master_error_ps(data, records, period_ps, level):
    """The master's error in ps over each master conversion of a run: the mean of mst's fall less
    clk_c's over the cycles from arm's rise to the conversion's record, in which the codes hold."""
    time_ps = data["time"] * 1e12
    master = waves.crossings(time_ps, data["v(xcore.mst)"], level, "fall")
    clk_c = waves.crossings(time_ps, data["v(xcore.clk_c)"], level, "fall")
    arms = waves.crossings(time_ps, data["v(arm)"], level, "rise")
    errors = []
    for record in records:
        if record["sel"] != SEL_MASTER:
            continue
        earlier = arms[arms < record["t_ps"]]
        if earlier.size == 0:
            raise LoopError(f"no arm rise before the master conversion at {record['t_ps'] / 1000:.1f} ns")
        edges = clk_c[(clk_c > earlier[-1]) & (clk_c < record["t_ps"])]
        values = []
        for edge in edges:
            nearest = master[np.argmin(np.abs(master - edge))] if master.size else np.nan
            if abs(nearest - edge) < period_ps / 2:
                values.append(nearest - edge)
        if not values:
            raise LoopError(f"no master edge within half a period of clk_c in the conversion at "
                            f"{record['t_ps'] / 1000:.1f} ns")
        errors.append(float(np.mean(values)))
    return errors


# ---------------------------------------------------------------- transistor run

def first_window_reference(records):
    """Count of a run's first window reference conversion."""
    for record in records:
        if record["sel"] == SEL_REF and record["win"]:
            return record["count"]
    raise LoopError("the settling run made no window reference conversion")


def transistor_run(header, netlist, folder, fit, run_plan, period_ps, vdd, n_wr):
    """Every block as transistors, warm-started with the slave at the predicted lock point and the
    master a few counts off it, through one window master conversion and the code write.

    N_wr is preset to the settling run's first window reference count, so the run's first
    conversion is the window master conversion and the rings run once. It runs after the settling
    run; judge() then holds it against that run. step_forcing holds the step under T_fast/60 from
    arm to done, and the run measures its largest step while the rings run.
    """
    start, lock = run_plan["start"], run_plan["lock"]
    trim = fit["trim"]
    n_ref = run_plan["n_ref"]
    presets = warm_presets(period_ps, trim, n_ref, run_plan["step"], run_plan["span"], run_plan["offset"], start, lock)
    if not 0 < n_wr < 256:
        raise LoopError(f"an N_wr of {n_wr} counts does not fit its register")
    presets["NWR_REG"] = f"8'd{n_wr}"
    vvp = build_logic(folder, "transistor", presets)

    fast_ps = fit["fast_periods"][trim] * 1e12
    # The run pauses at the code write that follows the first conversion; the stop time
    # bounds a conversion that never ends.
    stop_ns = RESET_NS + TRANSISTOR_CYCLES * 4 * period_ps / 1000
    text = deck(header, netlist, vvp, period_ps, vdd, stop_ns, TRANSISTOR_STEP_PS, ROOT / "analog/tdc.spice",
                extra=step_forcing("arm", "done", fast_ps / FORCING_DIVISOR, vdd), saved=RING_NODES,
                control=control_write(vdd, 2.0))
    log, data, cpu_s = simulate(text, folder, "transistor", stop_ns)

    records = loopcheck.conversions(log)
    level = vdd / 2
    time_ps = data["time"] * 1e12
    go = data[f"v({RING_NODES[0]})"]
    ring_start = waves.crossings(time_ps, go, level, "rise")
    ring_stop = waves.crossings(time_ps, go, level, "fall")
    reasons = []
    largest = 0.0
    for begin in ring_start:
        later = ring_stop[ring_stop > begin]
        end = later[0] if later.size else time_ps[-1]
        largest = max(largest, loopcheck.largest_step(time_ps, begin, end))
    if not ring_start.size:
        reasons.append("the rings never started")
    if largest > fast_ps / 60:
        reasons.append(f"a step of {largest:.2f} ps while the rings ran is over T_fast/60 = {fast_ps / 60:.2f} ps")

    masters = [r for r in records if r["sel"] == SEL_MASTER]
    master_a, master, slave = end_codes(data, level)
    clk_rise = waves.crossings(time_ps, data["v(clk)"], level, "rise")
    out_rise = waves.crossings(time_ps, data["v(clk90)"], level, "rise")
    result = {"cpu_s": cpu_s, "largest_step_ps": largest, "fast_ps": fast_ps, "records": records,
              "start": start, "lock": lock, "n_ref": n_ref, "n_wr": n_wr, "trim": trim,
              "master_a": master_a, "master": master, "slave": slave, "simulated_ns": float(data["time"][-1]) * 1e9,
              "static_error_ps": loopcheck.static_error(clk_rise, out_rise, period_ps, cycles=8)}
    if not masters:
        reasons.append("no master conversion finished on the transistor converter")
        result.update(reasons=reasons)
        return result
    first = masters[0]
    if records[0] is not first or not first["win"]:
        reasons.append("the first conversion was not the window master conversion that the N_wr preset asks for")
    sign = loopcheck.step_sign([start, start], [master_a, master], run_plan["span"])
    expected = -1 if first["e"] > 0 else 1
    result.update(count=first["count"], error=first["e"], sign=sign)

    # The fitted converter's count for the interval that this conversion saw at the go nodes
    go_fast = waves.crossings(time_ps, data[f"v({RING_NODES[1]})"], level, "rise")
    interval_ps = go_interval(ring_start, go_fast, records.index(first))
    result.update(go_interval_ps=interval_ps,
                  predicted_count=tdc_fit.predict(fit, trim, interval_ps * 1e-12))
    if outside_zone(first["e"], run_plan["zone"]) < TRANSISTOR_OUTSIDE:
        reasons.append(f"e of {first['e']:+d} is under {TRANSISTOR_OUTSIDE} counts outside the dead zone")
    if sign != expected:
        reasons.append(f"the master code moved {sign:+d} for e = {first['e']:+d}")
    result.update(reasons=reasons)
    return result


def go_interval(go_slow_rises, go_fast_rises, index):
    """Interval in ps between the go_slow rise of the conversion with this index and the first
    go_fast rise after it."""
    go_slow_rises = np.asarray(go_slow_rises, dtype=float)
    go_fast_rises = np.asarray(go_fast_rises, dtype=float)
    if not 0 <= index < go_slow_rises.size:
        raise LoopError(f"conversion {index + 1} has no go_slow rise ({go_slow_rises.size} found)")
    begin = go_slow_rises[index]
    later = go_fast_rises[go_fast_rises > begin]
    if index + 1 < go_slow_rises.size:
        later = later[later < go_slow_rises[index + 1]]
    if not later.size:
        raise LoopError(f"conversion {index + 1} has no go_fast rise after its go_slow rise")
    return float(later[0] - begin)


def judge(settle, transistor):
    """Hold the transistor run against the settling run made before it.

    Both start with the same presets, and the transistor converter's first master count must lie
    within one count of the fitted converter's count for the interval that it saw at the go nodes.
    """
    reasons = list(transistor["reasons"])
    if (settle["n_ref"], settle["trim"], settle["start"]) != (transistor["n_ref"], transistor["trim"],
                                                              transistor["start"]):
        reasons.append("its presets differ from the settling run's")
    if "count" in transistor and abs(transistor["count"] - transistor["predicted_count"]) > 1:
        reasons.append(f"N_w of {transistor['count']} is more than one count from the fitted converter's "
                       f"{transistor['predicted_count']} for the same interval at the go nodes")
    return reasons


def lock_point_error(settle, run_plan, error_at):
    """The model's window e at the settling run's lock point less its e at the predicted one, and
    whether that lies within one fine code of both segments and one count of quantisation.

    error_at(first, second) is the model's window e with the master segments at those codes. The
    points are compared by that error, because a carry by SPAN can leave two codes some LSBs apart at
    nearly one delay. The figure tests the model, not the loop: the settling run reads its own
    error in the dead zone at LOCK whatever the model says.
    """
    settled = error_at(settle["master_a"], settle["master"])
    predicted = error_at(run_plan["lock_a"], run_plan["lock"])
    difference = settled - predicted
    return difference, abs(difference) <= run_plan["fine_counts"] + 1


# ---------------------------------------------------------------- main

def fit_figures(fit, lines):
    figures = {"trim": fit["trim"], "step_ps": fit["steps"][fit["trim"]] * 1e12, "offset_counts": fit["offset"],
               "fit_cpu_s": fit["cpu_s"], "lines_cpu_s": lines["cpu_s"],
               "min_delay_ps": lines["segment_figures"]["min_delay"] * 1e12,
               "coarse_step_ps": lines["segment_figures"]["coarse_step"] * 1e12,
               "fine_lsb_ps": lines["segment_figures"]["fine_lsb"] * 1e12,
               "replica_ps": lines["path_figures"]["replica"] * 1e12}
    if "done_fall_ns" in fit:
        figures["done_fall_ns"] = fit["done_fall_ns"]
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    header, netlist = sim.signoff_inputs()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    fclk = float(os.environ.get("SIGNOFF_FCLK_MHZ", "400"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    period_ps = 1e6 / fclk
    frequency = frequency_of(period_ps)
    folder = sim.work_dir(f"build/loop/{corner}_{frequency}")
    for run in ("settle", "transistor"):
        (folder / run).mkdir(parents=True, exist_ok=True)
        (folder / run / "kitcells.spice").write_text(sim.kit_cells(KIT_CELLS, netlist))
    started = time.time()

    # One ngspice process at a time: the fit and the model's lines first, because both runs start
    # from the model's prediction, then the settling run and the transistor run.
    rings = tdc_fit.ring_steps(header, netlist, folder / "fit")
    fit = tdc_fit.fit_converter(header, netlist, folder / "fit", rings, tdc_fit.pick_trim(rings))
    print(f"fit: trim {fit['trim']}, step {fit['steps'][fit['trim']] * 1e12:.2f} ps, "
          f"offset {fit['offset']:.2f} counts, slow ring {fit['slow_period'] * 1e12:.1f} ps"
          f", window {fit['short_interval'] * 1e12:.1f} ps converted",
          flush=True)
    try:
        lines = model_bench.measure_lines(header, netlist, folder / "model", period_ps * 1e-12,
                                          directions=(model_bench.start_direction(period_ps * 1e-12),))
        prediction = model_bench.predict_start(fit, lines, period_ps * 1e-12)
    except (model_bench.BenchError, model_blocks.ModelError, model_logic.LogicError) as error:
        raise LoopError(f"the model gives no start: {error}") from None
    def error_at(first, second=None):
        return model_bench.window_error(fit, lines, period_ps * 1e-12, first, second=second)

    run_plan = plan(prediction, period_ps, error_at)
    predicted = {"predicted_coarse": run_plan["lock"][0], "predicted_fine": run_plan["lock"][1],
                 "predicted_coarse_a": run_plan["lock_a"][0], "predicted_fine_a": run_plan["lock_a"][1],
                 "predicted_n_ref": prediction["n_ref"], "predicted_n_wr": prediction["n_wr"],
                 "predicted_step_counts": prediction["step"], "predicted_span": prediction["span"],
                 "predicted_zone": prediction["zone"],
                 "predicted_fine_counts": prediction["fine_counts"],
                 "start_coarse": run_plan["start"][0], "start_fine": run_plan["start"][1]}
    print(f"runs: master from {run_plan['start']}, predicted lock point {run_plan['lock_a']} and "
          f"{run_plan['lock']}, N_ref preset {run_plan['n_ref']}, STEP {run_plan['step']}, "
          f"{run_plan['span']} LSBs a coarse step, dead zone {run_plan['zone']} counts", flush=True)
    settle = settling_run(header, netlist, folder / "settle", fit, run_plan, period_ps, vdd)
    transistor = transistor_run(header, netlist, folder / "transistor", fit, run_plan, period_ps, vdd,
                                first_window_reference(settle["records"]))

    print_updates(settle["records"], "settling")
    print_updates(transistor["records"], "transistor")
    figures = {"settle_locked": int(settle["ok"]),
               "settle_first_error_counts": settle["first"]["e"],
               "settle_first_outside_counts": settle["first_outside"], "settle_cpu_s": settle["cpu_s"],
               "settle_simulated_us": settle["simulated_ns"] / 1000,
               "n_ref_preset": settle["n_ref"], "trim": settle["trim"],
               "n_ref_predicted": tdc_fit.predict(fit, fit["trim"], period_ps * 1e-12 / 2)}
    references = [r["count"] for r in settle["records"] if r["sel"] == SEL_REF and not r["win"]]
    if references:
        figures["n_ref_read"] = references[0]
    if settle["lock_ps"] is not None:
        figures["settle_lock_ns"] = settle["lock_ps"] / 1000
    if settle["ok"]:
        figures["static_error_ps"] = settle["static_error_ps"]
        figures["fall_error_ps"] = settle["fall_error_ps"]
    else:
        print(f"note: static_error_ps and fall_error_ps are not given because the settling run did not lock; "
              f"CLK90's rise ended {settle['static_error_ps']:+.1f} ps and its fall "
              f"{settle['fall_error_ps']:+.1f} ps from a quarter period")
    for reason in settle["reasons"]:
        print(f"settling run: {reason}")

    transistor_reasons = judge(settle, transistor)
    figures.update(transistor_cpu_s=transistor["cpu_s"], transistor_max_step_ps=transistor["largest_step_ps"],
                   transistor_static_error_ps=transistor["static_error_ps"],
                   transistor_settle_count=settle["first"]["count"],
                   transistor_simulated_us=transistor["simulated_ns"] / 1000)
    for key in ("count", "error", "sign", "predicted_count", "go_interval_ps", "n_wr"):
        if key in transistor:
            figures[f"transistor_{key}"] = transistor[key]
    for reason in transistor_reasons:
        print(f"transistor run: {reason}")

    figures["locked"] = int(settle["ok"] and not transistor_reasons)
    agreed, lock_difference = True, None
    if settle["ok"]:
        try:
            lock_difference, agreed = lock_point_error(settle, run_plan, error_at)
            figures["lock_point_error_counts"] = lock_difference
        except (model_blocks.ModelError, model_logic.LogicError) as error:
            print(f"note: the model gives no error at the settling run's lock point ({error})")
            agreed = False
    figures.update({key: value for key, value in (fit_figures(fit, lines) | predicted).items()
                    if key not in figures})
    figures["cpu_s"] = fit["cpu_s"] + lines["cpu_s"] + settle["cpu_s"] + transistor["cpu_s"]
    figures["wall_s"] = time.time() - started
    print_figures(figures)
    print(f"note: corner {corner}, {fclk:g} MHz, schematic. Settling run: every block as transistors except "
          "the TDC's rings, arbiter and counter, which are fitted to this corner's ring and converter decks and "
          "answer within 1 ns of the stop instead of after N laps; logic as RTL in d_cosim, warm start. "
          "Transistor run: every block as transistors, one window master conversion and the code write, with "
          "N_wr preset to the settling run's first window reference count (transistor_n_wr), "
          "its master count held within one count of the fitted converter's for the interval it saw at the "
          "go nodes, with the step held under T_fast/60 from arm to done; it runs after the settling run with its slave at the "
          "model's predicted lock point, and steps "
          "at most 50 ps elsewhere; the settling run steps at most 20 ps and ends one clk_q cycle after the "
          "first locked slot's master count. Both start the slave at the predicted "
          f"lock point and the master at one code, {START_OUTSIDE} counts or more outside the dead zone by the "
          "model's prediction at this corner. static_error_ps and fall_error_ps are CLK90's rising and falling edges "
          "against CLK's over the settling run's last 16 cycles. lock_point_error_counts is the model's window "
          "error at the settling run's lock point less its error at the predicted one, a test of the model.")
    # The settling run's lock point must lie within one fine code of the model's prediction by the
    # model's own reading, and one count of quantisation must stay within 10 % of the first error,
    # so a start nearer the dead zone gives no comparison. A fault in the comparison leaves out
    # model_error_pct but never voids the loop's figures.
    if not agreed:
        if lock_difference is None:
            print("note: model_error_pct is not given")
            return
        print(f"note: model_error_pct is not given because the settling run locked the master at "
              f"{settle['master_a']} and {settle['master']}, which the model reads {lock_difference} counts "
              f"from its predicted lock point {run_plan['lock_a']} and {run_plan['lock']}, more than one "
              f"fine code ({run_plan['fine_counts']:.2f} counts) and one count apart")
        return
    if settle["first_outside"] < START_OUTSIDE:
        print(f"note: model_error_pct is not given because the settling run's first error lay "
              f"{settle['first_outside']} counts outside the dead zone, under the {START_OUTSIDE} of its plan")
        return
    try:
        model_bench.print_agreement(lines, fit, settle, transistor, period_ps * 1e-12, run_plan["step"],
                                    run_plan["span"])
    except Exception as error:  # noqa: BLE001
        print(f"model comparison failed: {error!r}; model_error_pct is not given")


if __name__ == "__main__":
    if "--model" in sys.argv[1:]:
        sys.exit(model_bench.main([argument for argument in sys.argv[1:] if argument != "--model"]))
    try:
        main()
    except (sim.SimError, waves.WaveError, LoopError, tdc_fit.FitError, tdc.MeasureError,
            model_blocks.ModelError, model_logic.LogicError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
