# ---------------------------------------------------------------------------
# loop.py   closed loop on transistors with the logic in d_cosim
# ---------------------------------------------------------------------------
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loopcheck, sim, waves  # noqa: E402

ROOT = sim.ROOT

# ---------------------------------------------------------------- run plan
# Preset coarse code, one coarse step below the lock point that the segment
# bench gives at each corner and frequency, so that the coarse jump acts.
PRESET_COARSE = {("tt", 400): 2, ("tt", 533): 0, ("ss_hot", 400): 1, ("ss_hot", 533): 0,
                 ("ff_cold", 400): 3, ("ff_cold", 533): 1}
STOP_US = {400: 1.9, 533: 1.5}
HOLD_SLOTS_NS = {400: 320.0, 533: 240.0}
STEP_PS = 50

# logic boundary, most significant bit first as in loop_logic.sv
LOGIC_IN = ["rst_n", "clk_q", "done", "ovf"] + [f"q{bit}" for bit in range(9, -1, -1)]
LOGIC_OUT = (["arm", "sel1", "sel0", "t3", "t2", "t1", "t0", "wr_m", "wr_s"]
             + [f"cm{bit}" for bit in (2, 1, 0)] + [f"fm{bit}" for bit in (3, 2, 1, 0)]
             + [f"cs{bit}" for bit in (2, 1, 0)] + [f"fs{bit}" for bit in (3, 2, 1, 0)]
             + ["lock", "lol", "pass"])
CORE_PORTS = ("clk clk90 clk_q rst_n arm sel0 sel1 t0 t1 t2 t3 wr_m wr_s cm0 cm1 cm2 fm0 fm1 fm2 fm3 "
              "cs0 cs1 cs2 fs0 fs1 fs2 fs3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf done vdd 0")
SAVED = ["clk", "clk90", "lock", "lol", "arm", "done"] + [f"cm{b}" for b in range(3)] + \
    [f"fm{b}" for b in range(4)] + [f"cs{b}" for b in range(3)] + [f"fs{b}" for b in range(4)]


class LoopError(RuntimeError):
    pass


# ---------------------------------------------------------------- logic build

def build_logic(folder, period_reg, preset_reg, behavioural_tdc=False):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise LoopError("iverilog is not on PATH")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise LoopError("no RTL in rtl/")
    output = folder / "loop_logic.vvp"
    if behavioural_tdc:
        sources += [str(ROOT / "behav/tdc_behav.sv")]
    command = [iverilog, "-g2012", "-o", str(output), f"-DPERIOD_REG=8'd{period_reg}",
               *(["-DBEHAVIOURAL_TDC"] if behavioural_tdc else []),
               f"-DPRESET_REG=8'h{preset_reg:02x}", "-DCTRL_REG=8'h03",
               str(ROOT / "benches/cosim/loop_logic.sv"), *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise LoopError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return output


# ---------------------------------------------------------------- deck

def behavioural_tdc(folder):
    """A tdc subcircuit that carries the timing nodes out on the count pins, for bring-up runs
    in which the behavioural converter runs inside the logic's co-simulation."""
    text = [
        ".subckt tdc clk_d clk_t clk_c mst lead arm sel0 sel1 t0 t1 t2 t3",
        "+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf done vdd vss",
        *(f"xout{index} q{index} {pin} vdd vss sg13g2_buf_1"
          for index, pin in enumerate("clk_d clk_t clk_c mst lead".split())),
        *(f"xtie{index} q{index} vdd vss sg13g2_tielo" for index in range(5, 10)),
        "xtieo ovf vdd vss sg13g2_tielo",
        "xtied done vdd vss sg13g2_tielo",
        *(f"xload_{pin} {pin}_nc {pin} vdd vss sg13g2_buf_1" for pin in "arm sel0 sel1 t0 t1 t2 t3".split()),
        ".ends tdc",
    ]
    (folder / "tdc_behav.spice").write_text("\n".join(text) + "\n")
    return folder / "tdc_behav.spice"


def deck(header, netlist, vvp, period_ps, vdd, stop_ns, tdc_file):
    half = period_ps / 2
    inputs = " ".join(f"{name}_l" for name in LOGIC_IN)
    digital_in = " ".join(f"d_{name}" for name in LOGIC_IN)
    digital_out = " ".join(f"o_{name}" for name in LOGIC_OUT)
    analog_out = " ".join(f"{name}_a" for name in LOGIC_OUT)
    lines = [
        "* Arovern closed loop on transistors",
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
        "vrst   rst0  0 pwl(0 0 20n 0 20.1n {vdd})",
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
        f".tran {STEP_PS}p {stop_ns:.1f}n",
        ".control",
        "set filetype=binary",
        "run",
        f"write loop.raw {' '.join(f'v({name})' for name in SAVED)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- figures

def bus(data, prefix, width):
    return [data[f"v({prefix}{bit})"] for bit in range(width)]


def code_at(data, prefix, width, index, level):
    return sum(int(data[f"v({prefix}{bit})"][index] > level) << bit for bit in range(width))


def figures(data, period_ps, vdd):
    time_ps = data["time"] * 1e12
    level = vdd / 2
    clk_rise = waves.crossings(time_ps, data["v(clk)"], level, "rise")
    out_rise = waves.crossings(time_ps, data["v(clk90)"], level, "rise")
    buses = bus(data, "cm", 3) + bus(data, "fm", 4) + bus(data, "cs", 3) + bus(data, "fs", 4)
    locked, lock_ps = loopcheck.lock_held(time_ps, data["v(lock)"], buses, clk_rise, out_rise,
                                          period_ps, level, settle_cycles=8, drift_limit=10.0)
    result = {"locked": int(locked)}
    if lock_ps is not None:
        result["lock_time_ns"] = lock_ps / 1000
    result["static_error_ps"] = loopcheck.static_error(clk_rise, out_rise, period_ps, cycles=16)
    end = len(time_ps) - 1
    result["coarse_m"] = code_at(data, "cm", 3, end, level)
    result["fine_m"] = code_at(data, "fm", 4, end, level)
    result["coarse_s"] = code_at(data, "cs", 3, end, level)
    result["fine_s"] = code_at(data, "fs", 4, end, level)
    result["lol_end"] = int(data["v(lol)"][end] > level)
    return result


# ---------------------------------------------------------------- main

def main():
    header, netlist = sim.signoff_inputs()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    fclk = float(os.environ.get("SIGNOFF_FCLK_MHZ", "400"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    frequency = 533 if fclk > 466 else 400
    period_ps = 1e6 / fclk
    stop_ns = float(os.environ.get("LOOP_STOP_US", STOP_US[frequency])) * 1000
    folder = sim.work_dir(f"build/loop/{corner}_{frequency}")

    coarse = PRESET_COARSE.get((corner, frequency), 0)
    bring_up = os.environ.get("LOOP_BEHAVIOURAL_TDC") == "1"
    vvp = build_logic(folder, round(period_ps / 10), (coarse << 4) | 8, bring_up)
    kit = ["sg13g2_buf_1", "sg13g2_buf_8", "sg13g2_buf_16"] + (["sg13g2_tielo"] if bring_up else [])
    (folder / "kitcells.spice").write_text(sim.kit_cells(kit, netlist))

    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    tdc_file = behavioural_tdc(folder) if bring_up else ROOT / "analog/tdc.spice"
    sim.run(deck(header, netlist, vvp, period_ps, vdd, stop_ns, tdc_file), folder, "loop")
    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    data = sim.read_raw(folder / "loop.raw")
    result = figures(data, period_ps, vdd)
    result["cpu_s"] = cpu_s
    result["wall_s"] = time.time() - started
    result["simulated_us"] = stop_ns / 1000
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    blocks = "every analog block as transistors" if tdc_file.parent.name == "analog" else "behavioural TDC, other blocks as transistors"
    print(f"note: corner {corner}, {fclk:g} MHz, {blocks} (schematic), logic as RTL in d_cosim")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, waves.WaveError, LoopError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
