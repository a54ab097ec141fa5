# ---------------------------------------------------------------------------
# loop.py   closed loop: settling run and transistor run
# ---------------------------------------------------------------------------
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loopcheck, sim, tdc, tdc_fit, waves  # noqa: E402

ROOT = sim.ROOT

# ---------------------------------------------------------------- run plan
# Master start codes (coarse, fine) for the warm start of the settling run: the
# lock point offset by two or three fine steps, long at 400 MHz and short at
# 533 MHz. The tt lock points come from settling runs, (2, 13) and (1, 8); the
# others are scaled from them with the segment bench's figures.
START_CODE = {("tt", 400): (2, 15), ("tt", 533): (1, 5),
              ("ss_hot", 400): (1, 7), ("ss_hot", 533): (0, 2),
              ("ff_cold", 400): (5, 12), ("ff_cold", 533): (3, 3)}

# Master coarse step in TDC counts (both segments), the warm-start STEP value.
STEP_COUNTS = {"tt": 21, "ss_hot": 31, "ff_cold": 15}

SETTLE_CYCLES = 64              # clk_q cycles of the settling run at most
AFTER_LOCK_CYCLES = 7           # clk_q cycles after LOCK: the locked slot's master conversion and its hold
RESET_NS = 10.0
DEAD_ZONE = 1                   # |e| at or under this is in the dead zone
START_OUTSIDE = 4               # counts outside the dead zone at the settling run's start
TRANSISTOR_OUTSIDE = 3          # counts outside the dead zone in the transistor run
SETTLE_STEP_PS = 20             # the front end's go interval moves by up to 16 ps at 50 ps
TRANSISTOR_STEP_PS = 50         # outside the conversion window, which has its own steps
CTRL_WARM = 0x09                # EN and WARM

SEL_NAMES = {0: "reference", 1: "master", 2: "lead", 3: "lag"}
SEL_REF, SEL_MASTER = 0, 1

# logic boundary, most significant bit first as in loop_logic.sv
LOGIC_IN = ["rst_n", "clk_q", "done", "ovf"] + [f"q{bit}" for bit in range(9, -1, -1)]
LOGIC_OUT = (["arm", "sel1", "sel0", "t3", "t2", "t1", "t0", "wr_m", "wr_s"]
             + [f"cm{bit}" for bit in (2, 1, 0)] + [f"fm{bit}" for bit in (3, 2, 1, 0)]
             + [f"cs{bit}" for bit in (2, 1, 0)] + [f"fs{bit}" for bit in (3, 2, 1, 0)]
             + ["lock", "lol", "pass"])
CORE_PORTS = ("clk clk90 clk_q rst_n arm sel0 sel1 t0 t1 t2 t3 wr_m wr_s cm0 cm1 cm2 fm0 fm1 fm2 fm3 "
              "cs0 cs1 cs2 fs0 fs1 fs2 fs3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf done vdd 0")
SAVED = ["clk", "clk90", "clk_q", "lock", "lol", "arm", "done"] + [f"cm{b}" for b in range(3)] + \
    [f"fm{b}" for b in range(4)] + [f"cs{b}" for b in range(3)] + [f"fs{b}" for b in range(4)]
RING_NODES = ["xcore.xtdc.go_slow", "xcore.xtdc.halt"]
KIT_CELLS = ["sg13g2_buf_1", "sg13g2_buf_8", "sg13g2_buf_16"]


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
    output = folder / f"{name}.vvp"
    defines = ["-DREPORT_CONV", *(f"-D{key}={value}" for key, value in presets.items())]
    command = [iverilog, "-g2012", "-o", str(output), *defines,
               str(ROOT / "benches/cosim/loop_logic.sv"), *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise LoopError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return output


def warm_presets(period_ps, trim, n_ref, step_counts, master, slave):
    return {"PERIOD_REG": f"8'd{round(period_ps / 10)}", "TRIM_REG": f"4'd{trim}",
            "NREF_REG": f"10'd{n_ref}", "STEP_REG": f"8'd{step_counts}",
            "CODE_M_REG": f"7'h{(master[0] << 4) | master[1]:02x}",
            "CODE_S_REG": f"7'h{(slave[0] << 4) | slave[1]:02x}",
            "CTRL_REG": f"8'h{CTRL_WARM:02x}"}


# ---------------------------------------------------------------- deck

def fitted_tdc(folder, fit):
    """The core's tdc with the fitted converter behind the transistor front end."""
    text = [f'.include "{ROOT}/behav/tdc_fitted.spice"',
            ".subckt tdc clk_d clk_t clk_c mst lead arm sel0 sel1 t0 t1 t2 t3",
            "+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf done vdd vss",
            "xfit clk_d clk_t clk_c mst lead arm sel0 sel1 t0 t1 t2 t3",
            "+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf done vdd vss tdc_fitted",
            f"+ {tdc_fit.instance_params(fit)}",
            ".ends tdc"]
    path = folder / "tdc_settle.spice"
    path.write_text("\n".join(text) + "\n")
    return path


def breakpoints(window, spacing):
    """A source tied to nothing of the core whose corners are ngspice breakpoints.

    ngspice cuts the step to a tenth of the spacing at each breakpoint and at most
    doubles it after, so a spacing of T_fast/24 keeps every step under T_fast/60.
    """
    start, stop = window
    times = np.arange(start, stop + spacing, spacing)
    points = [f"{when:.6e} {0.001 * (index % 2):g}" for index, when in enumerate(times)]
    lines = ["* fine steps while the rings run", "vbrk brk 0 pwl(0 0"]
    for index in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[index:index + 8]))
    lines += ["+ )", "rbrk brk 0 1k"]
    return lines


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
        "* XSPICE instances would cut trtol to 1; the kit models keep the default 7",
        ".option method=trap xtrtol=7",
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
        f"xcore  {CORE_PORTS} arovern_core",
        "",
        "* logic inputs through kit cells",
        *(f"xib_{name} {name}_l {name} vdd 0 sg13g2_buf_1" for name in LOGIC_IN),
        f".model adcb adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p",
        f"aadc [{inputs}] [{digital_in}] adcb",
        "",
        "* logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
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
        *control,
        f"write loop.raw {' '.join(f'v({name})' for name in [*SAVED, *saved])}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def control_run(vdd, after_lock_ns):
    """Pause at LOCK's rise and run on for after_lock_ns, or to the stop time if LOCK never rises."""
    return [f"stop when v(lock) > {vdd / 2:.3f}",
            "run",
            f"let run_end = time[length(time) - 1] + {after_lock_ns:.1f}n",
            "delete all",
            "stop when time > $&run_end",
            "resume"]


def control_write(vdd, watch_ns, after_write_ns):
    """From watch_ns on, pause at the next master code write and run on for after_write_ns."""
    return [f"stop when time > {watch_ns:.3f}n",
            "run",
            "delete all",
            f"stop when v(wr_m) > {vdd / 2:.3f}",
            "resume",
            f"let run_end = time[length(time) - 1] + {after_write_ns:.1f}n",
            "delete all",
            "stop when time > $&run_end",
            "resume"]


def simulate(text, folder, name):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = sim.run(text, folder, name)
    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    data = sim.read_raw(folder / "loop.raw")
    return log, data, cpu_s


# ---------------------------------------------------------------- waveform figures

def code_at(data, prefix, width, index, level):
    return sum(int(data[f"v({prefix}{bit})"][index] > level) << bit for bit in range(width))


def end_codes(data, level):
    end = len(data["time"]) - 1
    return ((code_at(data, "cm", 3, end, level), code_at(data, "fm", 4, end, level)),
            (code_at(data, "cs", 3, end, level), code_at(data, "fs", 4, end, level)))


def buses(data):
    return [data[f"v({prefix}{bit})"] for prefix, width in (("cm", 3), ("fm", 4), ("cs", 3), ("fs", 4))
            for bit in range(width)]


def print_updates(records, label):
    for index, record in enumerate(records, 1):
        print(f"{label} update {index}: {record['t_ps'] / 1000:.1f} ns, {SEL_NAMES.get(record['sel'], record['sel'])}, "
              f"count {record['count']}, e {record['e']:+d}, master {record['coarse_m']}/{record['fine_m']}, "
              f"slave {record['coarse_s']}/{record['fine_s']}, lock {record['lock']}, lol {record['lol']}")


# ---------------------------------------------------------------- settling run

def settling_run(header, netlist, folder, fit, corner, period_ps, vdd):
    """Warm start on every block as transistors but the fitted rings, arbiter and counter."""
    frequency = 533 if period_ps < 2150 else 400
    start = START_CODE[(corner, frequency)]
    trim = fit["trim"]
    n_ref = tdc_fit.predict(fit, trim, period_ps * 1e-12 / 2)
    presets = warm_presets(period_ps, trim, n_ref, STEP_COUNTS[corner], start, start)
    vvp = build_logic(folder, "settle", presets)
    stop_ns = RESET_NS + SETTLE_CYCLES * 4 * period_ps / 1000
    text = deck(header, netlist, vvp, period_ps, vdd, stop_ns, SETTLE_STEP_PS, fitted_tdc(folder, fit),
                control=control_run(vdd, AFTER_LOCK_CYCLES * 4 * period_ps / 1000))
    log, data, cpu_s = simulate(text, folder, "settle")

    records = loopcheck.conversions(log)
    print_updates(records, "settling")
    level = vdd / 2
    time_ps = data["time"] * 1e12
    clk_rise = waves.crossings(time_ps, data["v(clk)"], level, "rise")
    out_rise = waves.crossings(time_ps, data["v(clk90)"], level, "rise")
    locked, lock_ps = loopcheck.lock_held(time_ps, data["v(lock)"], buses(data), clk_rise, out_rise,
                                          period_ps, level, settle_cycles=8, drift_limit=10.0)
    master, slave = end_codes(data, level)
    masters = [r for r in records if r["sel"] == SEL_MASTER]
    if not masters:
        raise LoopError("the settling run made no master conversion")
    first = masters[0]
    reasons = []
    if abs(first["e"]) < DEAD_ZONE + START_OUTSIDE:
        reasons.append(f"its first error of {first['e']:+d} counts is under {START_OUTSIDE} outside the dead zone")
    if not locked:
        reasons.append("LOCK did not rise and hold with steady codes and CLK90")
    if master != slave:
        reasons.append(f"the slave ends at {slave}, not the master's {master}")
    # The N_ref conversion that confirms the presets raises LOCK and opens the first locked slot.
    clk_q_ps = 4 * period_ps
    slot = [r for r in records if lock_ps is not None and r["t_ps"] >= lock_ps - clk_q_ps]
    if locked and not (any(r["sel"] == SEL_REF for r in slot)
                       and any(r["sel"] == SEL_MASTER and abs(r["e"]) <= DEAD_ZONE for r in slot)):
        reasons.append("no locked update slot (reference and master conversions in the dead zone) followed LOCK")

    arm_rise = waves.crossings(time_ps, data["v(arm)"], level, "rise")
    clk_q_rise = waves.crossings(time_ps, data["v(clk_q)"], level, "rise")
    result = {
        "ok": not reasons, "reasons": reasons, "cpu_s": cpu_s, "records": records,
        "start": start, "master": master, "slave": slave, "n_ref": n_ref, "trim": trim,
        "first": first, "first_arm_ps": float(arm_rise[0]) if arm_rise.size else None,
        "clk_q_rise_ps": clk_q_rise, "lock_ps": lock_ps,
        "static_error_ps": loopcheck.static_error(clk_rise, out_rise, period_ps, cycles=16),
        "simulated_ns": float(data["time"][-1]) * 1e9,
    }
    return result


# ---------------------------------------------------------------- transistor run

def transistor_run(header, netlist, folder, fit, corner, period_ps, vdd, settle):
    """Every block as transistors, warm-started at the settling run's lock point with the
    master at the settling run's start code, through one conversion and its code write."""
    presets = warm_presets(period_ps, settle["trim"], settle["n_ref"], STEP_COUNTS[corner],
                           settle["start"], settle["slave"])
    vvp = build_logic(folder, "transistor", presets)

    # The logic runs exactly as in the settling run up to the first arm; from there the
    # conversion lasts about N slow-ring laps.
    predicted = settle["first"]["count"]
    slow_ps = fit["slow_period"] * 1e12
    fast_ps = fit["fast_periods"][settle["trim"]] * 1e12
    arm_ps = settle["first_arm_ps"]
    if arm_ps is None:
        raise LoopError("the settling run shows no arm edge")
    ring_ps = (predicted + 8) * slow_ps * 1.1
    window = (arm_ps - 500.0, arm_ps + 2 * period_ps + ring_ps + 3000.0)
    # The run pauses at the code write that follows the conversion, before the next arm can
    # start the rings again outside the window; the stop time bounds a conversion that never ends.
    clk_q_period = 4 * period_ps
    stop_ps = window[1] + 4 * clk_q_period
    extra = breakpoints((window[0] * 1e-12, window[1] * 1e-12), fast_ps * 1e-12 / 24)
    control = control_write(vdd, (arm_ps + clk_q_period / 2) / 1000, 2.0)
    text = deck(header, netlist, vvp, period_ps, vdd, stop_ps / 1000, TRANSISTOR_STEP_PS, ROOT / "analog/tdc.spice",
                extra=extra, saved=RING_NODES, control=control)
    log, data, cpu_s = simulate(text, folder, "transistor")

    records = loopcheck.conversions(log)
    print_updates(records, "transistor")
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
        if begin < window[0] or end > window[1]:
            reasons.append(f"the rings ran from {begin / 1000:.2f} to {end / 1000:.2f} ns, outside the fine-step window")
        largest = max(largest, loopcheck.largest_step(time_ps, begin, end))
    if not ring_start.size:
        reasons.append("the rings never started")
    if largest > fast_ps / 60:
        reasons.append(f"a step of {largest:.2f} ps while the rings ran is over T_fast/60 = {fast_ps / 60:.2f} ps")

    masters = [r for r in records if r["sel"] == SEL_MASTER]
    master, slave = end_codes(data, level)
    clk_rise = waves.crossings(time_ps, data["v(clk)"], level, "rise")
    out_rise = waves.crossings(time_ps, data["v(clk90)"], level, "rise")
    result = {"cpu_s": cpu_s, "predicted": predicted, "largest_step_ps": largest, "fast_ps": fast_ps,
              "master": master, "slave": slave, "simulated_ns": float(data["time"][-1]) * 1e9,
              "static_error_ps": loopcheck.static_error(clk_rise, out_rise, period_ps, cycles=8)}
    if not masters:
        reasons.append("no master conversion finished on the transistor converter")
        result.update(ok=False, reasons=reasons)
        return result
    first = masters[0]
    sign = loopcheck.step_sign(settle["start"], master)
    expected = -1 if first["e"] > 0 else 1
    result.update(count=first["count"], error=first["e"], sign=sign)
    if abs(first["count"] - predicted) > 1:
        reasons.append(f"N_mst of {first['count']} is more than one count from the fitted converter's {predicted}")
    if abs(first["e"]) < DEAD_ZONE + TRANSISTOR_OUTSIDE:
        reasons.append(f"e of {first['e']:+d} is under {TRANSISTOR_OUTSIDE} counts outside the dead zone")
    if sign != expected:
        reasons.append(f"the master code moved {sign:+d} for e = {first['e']:+d}")
    result.update(ok=not reasons, reasons=reasons)
    return result


# ---------------------------------------------------------------- main

def main():
    header, netlist = sim.signoff_inputs()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    fclk = float(os.environ.get("SIGNOFF_FCLK_MHZ", "400"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    frequency = 533 if fclk > 466 else 400
    if (corner, frequency) not in START_CODE:
        raise LoopError(f"no start code for corner {corner} at {frequency} MHz")
    period_ps = 1e6 / fclk
    folder = sim.work_dir(f"build/loop/{corner}_{frequency}")
    for run in ("settle", "transistor"):
        (folder / run).mkdir(parents=True, exist_ok=True)
        (folder / run / "kitcells.spice").write_text(sim.kit_cells(KIT_CELLS, netlist))
    started = time.time()

    fit = tdc_fit.fit(header, netlist, folder / "fit")
    print(f"fit: trim {fit['trim']}, step {fit['steps'][fit['trim']] * 1e12:.2f} ps, "
          f"offset {fit['offset']:.2f} counts, slow ring {fit['slow_period'] * 1e12:.1f} ps")

    settle = settling_run(header, netlist, folder / "settle", fit, corner, period_ps, vdd)
    figures = {"settle_locked": int(settle["ok"]),
               "settle_first_error_counts": settle["first"]["e"], "settle_cpu_s": settle["cpu_s"],
               "settle_simulated_us": settle["simulated_ns"] / 1000,
               "n_ref_preset": settle["n_ref"], "trim": settle["trim"]}
    if settle["lock_ps"] is not None:
        figures["settle_lock_ns"] = settle["lock_ps"] / 1000
    if settle["ok"]:
        figures["static_error_ps"] = settle["static_error_ps"]
    else:
        print(f"note: static_error_ps is not given because the settling run did not lock; CLK90 ended "
              f"{settle['static_error_ps']:+.1f} ps from a quarter period")
    for reason in settle["reasons"]:
        print(f"settling run: {reason}")

    transistor = None
    if settle["ok"]:
        transistor = transistor_run(header, netlist, folder / "transistor", fit, corner, period_ps, vdd, settle)
        figures.update(transistor_cpu_s=transistor["cpu_s"], transistor_max_step_ps=transistor["largest_step_ps"],
                       transistor_static_error_ps=transistor["static_error_ps"],
                       transistor_predicted_count=transistor["predicted"])
        for key in ("count", "error", "sign"):
            if key in transistor:
                figures[f"transistor_{key}"] = transistor[key]
        for reason in transistor["reasons"]:
            print(f"transistor run: {reason}")
    else:
        print("note: the transistor run was not made because the settling run did not lock")

    figures["locked"] = int(settle["ok"] and transistor is not None and transistor["ok"])
    figures["fit_cpu_s"] = fit["cpu_s"]
    figures["cpu_s"] = fit["cpu_s"] + settle["cpu_s"] + (transistor["cpu_s"] if transistor else 0.0)
    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"note: corner {corner}, {fclk:g} MHz, schematic. Settling run: every block as transistors except "
          "the TDC's rings, arbiter and counter, which are fitted to this corner's ring and converter decks and "
          "answer within 1 ns of the stop instead of after N laps; logic as RTL in d_cosim, warm start. "
          "Transistor run: every block as transistors, one conversion and its code write.")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, waves.WaveError, LoopError, tdc_fit.FitError, tdc.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
