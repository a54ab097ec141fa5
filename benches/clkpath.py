# ---------------------------------------------------------------------------
# clkpath.py   clock receiver, output driver, replica and retiming bench
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import sim, waves
from benches.waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
BITS = ("c0", "c1", "c2", "f0", "f1", "f2", "f3")
MASTER = [f"q{bit[0]}m{bit[1]}" for bit in BITS]
SECOND = [f"q{bit[0]}n{bit[1]}" for bit in BITS]
SLAVE = [f"q{bit[0]}s{bit[1]}" for bit in BITS]

# Source networks that give the CLK pin edge, keyed by the 20-80 % time in ps.
# Each entry is the rppd width and length and the cap_cmim side, all in um.
# A write strobe spans two periods, so that it covers an idle window of every segment.
STROBE_PERIODS = 2

SOURCES = {
    100: (0.5, 0.4, 7.0),
}

# Code deck schedule in ns: reset release, the master write, the slave write and the run's end.
RESET = 1.5
FIRST_WRITE = 10.0
SECOND_WRITE = 22.5
CODE_STOP = 36.0
TIMING_STOP = 16.0


# ---------------------------------------------------------------- measurements

def edges(time, value, vdd, edge):
    """50 % crossings of one edge direction."""
    return waves.crossings(time, value, vdd / 2, edge)


def path_delays(source, target, period, stop):
    """Delay from each source edge to the first target edge after it.

    Source edges later than one period before stop are left out, since their target may fall past the
    run's end. A source edge with no target within one period means a missing edge and fails.
    """
    source = np.asarray(source, dtype=float)
    source = source[source < stop - period]
    if source.size == 0:
        raise WaveError("no source edges")
    delay = waves.delays(source, target)
    if np.any(~np.isfinite(delay)) or np.any(delay > period):
        raise WaveError("a source edge has no target edge within one period")
    return delay


def nearest_offsets(reference, events, window):
    """Signed time from each reference edge to the nearest event, which must lie within window."""
    reference = np.asarray(reference, dtype=float)
    events = np.sort(np.asarray(events, dtype=float))
    if reference.size == 0 or events.size == 0:
        raise WaveError("no reference edges or no events")
    index = np.searchsorted(events, reference)
    before = events[np.clip(index - 1, 0, events.size - 1)]
    after = events[np.clip(index, 0, events.size - 1)]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    offset = nearest - reference
    if np.any(np.abs(offset) > window):
        raise WaveError(f"a reference edge has no event within {window:g}")
    return offset


def steady_mean(values, skip):
    """Mean over the values after the first skip ones; they must exist."""
    values = np.asarray(values, dtype=float)
    if values.size <= skip:
        raise WaveError(f"only {values.size} values, {skip} of them settling")
    return float(np.mean(values[skip:]))


def code_settle(clock_rise, changes, period):
    """Time from the clock rise that launched a write to the last output change it caused.

    changes holds every output crossing of one write. They must all follow a single clock rise and
    lie within one period of it.
    """
    changes = np.sort(np.asarray(changes, dtype=float))
    clock_rise = np.sort(np.asarray(clock_rise, dtype=float))
    if changes.size == 0:
        raise WaveError("the write changed no output")
    earlier = clock_rise[clock_rise <= changes[0]]
    if earlier.size == 0:
        raise WaveError("no clock rise before the first output change")
    launch = earlier[-1]
    settle = changes[-1] - launch
    if settle >= period:
        raise WaveError(f"outputs still changed {settle:g} after the clock rise, past one period")
    return float(settle)


def pulse_widths(time, value, level):
    """Width of each complete high pulse."""
    rises = waves.crossings(time, value, level, "rise")
    falls = waves.crossings(time, value, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.asarray(widths)


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply source between start and stop (ngspice current sign)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or start < time[0] or stop > time[-1] or stop <= start:
        raise WaveError("the power window lies outside the run")
    grid = np.linspace(start, stop, 4001)
    drawn = -np.interp(grid, time, current)
    return float(vdd * np.trapezoid(drawn, grid) / (stop - start))


# ---------------------------------------------------------------- decks

def segment_load():
    """Input devices of a delay segment: eight entry NANDs, one of them enabled, and its clock inverter."""
    lines = [".subckt seg_load in vdd vss"]
    for entry in range(8):
        select = "vdd" if entry == 0 else "vss"
        lines += [f"xpa{entry} e{entry} in vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u",
                  f"xpb{entry} e{entry} {select} vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u",
                  f"xna{entry} e{entry} in s{entry} vss sg13_lv_nmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u",
                  f"xnb{entry} s{entry} {select} vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u",
                  f"xwe{entry} e{entry} vss cparasitic c=1f"]
    lines += ["xinb inb in vdd vss sg13g2_inv_1", "xwin in vss cparasitic c=8f", ".ends seg_load",
              "",
              ".subckt tdc_in in vdd vss",
              "xp out in vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u",
              "xn out in vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u",
              ".ends tdc_in"]
    return "\n".join(lines) + "\n"


def source(edge_ps):
    width, length, side = SOURCES[edge_ps]
    return f"""
* ------------------------------------------------------------ clock source
vsrc  src 0 pulse(0 {{vdd}} 0.2n 40p 40p {{tper/2-40p}} {{tper}})
xsrc  drive src vdd_b 0 sg13g2_buf_8
xrs   drive clk 0 rppd w={width}u l={length}u
xcs   clk 0 cap_cmim w={side}u l={side}u
xwc   clk 0 cparasitic c=3f
xrx   clk slv clk_t clk_c clk_d vdd_rx 0 clk_rx
"""


def preamble(title, corner, mhz, blocks):
    includes = "\n".join(f".include {ROOT / 'analog' / (name + '.spice')}" for name in blocks)
    return f"""{title}, {corner}, {mhz:g} MHz
{sim.header(corner)}
{includes}
.param tper={1e3 / mhz:.6f}n
{segment_load()}
vrx   vdd_rx  0 {{vdd}}
vdrv  vdd_drv 0 {{vdd}}
vrep  vdd_rep 0 {{vdd}}
vdig  vdd_dig 0 {{vdd}}
vb    vdd_b   0 {{vdd}}
"""


def closing(stop, step, probes):
    return f"""
.option method=trap
.tran 1p {stop}n 0 {step}
.control
run
wrdata waves.txt {probes}
.endc
.end
"""


RECEIVER_LOADS = """* ------------------------------------------------------------ receiver loads
xls   slv vdd_b 0 seg_load
xlm   clk_t vdd_b 0 seg_load
xlt1  clk_t vdd_b 0 tdc_in
xlt2  clk_t vdd_b 0 tdc_in
xlc   clk_c vdd_b 0 tdc_in
xarm  armq armqn clk_d 0 vdd_b vdd_b 0 sg13g2_dfrbp_1
"""


def timing_deck(corner, mhz, edge_ps):
    """Receiver, output driver and replica, each loaded by its next stage."""
    vectors = ["clk", "slv", "clk_t", "clk_c", "clk_d", "clk90", "slv2", "xrep.pin", "rep"]
    supplies = ["vrx", "vdrv", "vrep"]
    probes = " ".join(f"v({name})" for name in vectors) + " " + " ".join(f"i({name})" for name in supplies)
    body = f"""
{RECEIVER_LOADS}xdiv  clk_d clk_q vdd_dig 0 div4
* Ten kit inverters stand in for the retiming block's free-running clock load.
* They match the earlier flip-flop design, not the present TSPC strobes.
xrt0  rt0 clk_d vdd_b 0 sg13g2_inv_1
xrt1  rt1 clk_d vdd_b 0 sg13g2_inv_1
xrt2  rt2 clk_d vdd_b 0 sg13g2_inv_1
xrt3  rt3 clk_d vdd_b 0 sg13g2_inv_1
xrt4  rt4 clk_d vdd_b 0 sg13g2_inv_1
xrt5  rt5 clk_d vdd_b 0 sg13g2_inv_1
xrt6  rt6 clk_d vdd_b 0 sg13g2_inv_1
xrt7  rt7 clk_d vdd_b 0 sg13g2_inv_1
xrt8  rt8 clk_d vdd_b 0 sg13g2_inv_1
xrt9  rt9 clk_d vdd_b 0 sg13g2_inv_1
xrt10 rt10 clk_d vdd_b 0 sg13g2_inv_1

* ------------------------------------------------------------ output
xdrv  slv clk90 vdd_drv 0 out_drv
xfo4  load clk90 vdd_b 0 sg13g2_buf_16
xwp   clk90 0 cparasitic c=5f
xcl   load 0 cparasitic c=100f

* ------------------------------------------------------------ replica
* A second receiver on the pin drives the replica, so that the replica sees the
* same edge that out_drv sees and clk_t keeps its own load.
xrx2  clk slv2 clk_t2 clk_c2 clk_d2 vdd_b 0 clk_rx
xls2  slv2 vdd_b 0 seg_load
xrep  slv2 rep vdd_rep 0 path_rep
xlr   rep vdd_b 0 seg_load
"""
    text = (preamble("clock path timing bench", corner, mhz, ("clk_rx", "out_drv", "path_rep", "div4"))
            + source(edge_ps) + body + closing(TIMING_STOP, "2p", probes))
    return text, vectors + [f"i({name})" for name in supplies]


def code_deck(corner, mhz, edge_ps):
    """Receiver, divider and retiming, with kit flops on clk_q standing in for the logic."""
    vectors = ["clk", "clk_d", "clk_q", "wr_m", "wr_s", "we_m", "we_s"] + MASTER + SECOND + SLAVE
    probes = " ".join(f"v({name})" for name in vectors) + " i(vdig)"
    inputs = "\n".join(f"xb{bit}{side}  {bit[0]}{side}{bit[1]} {'even' if index % 2 == 0 else 'odd'}q vdd_b 0 sg13g2_buf_1"
                       for side in "mns" for index, bit in enumerate(BITS))
    loads = "\n".join(f"xw{name} {name} 0 cparasitic c=4f" for name in MASTER + SECOND + SLAVE)
    body = f"""
{RECEIVER_LOADS}
* ------------------------------------------------------------ divider and retiming
xdiv  clk_d clk_q vdd_dig 0 div4
xrt   clk_d rst_n wr_m wr_s cm0 cm1 cm2 fm0 fm1 fm2 fm3 cn0 cn1 cn2 fn0 fn1 fn2 fn3 cs0 cs1 cs2 fs0 fs1 fs2 fs3
+     {' '.join(MASTER)} {' '.join(SECOND)}
+     {' '.join(SLAVE)} we_m we_s vdd_dig 0 code_rt
{loads}
xwwm  we_m 0 cparasitic c=6f
xwws  we_s 0 cparasitic c=4f

* ------------------------------------------------------------ logic stand-in on clk_q
vrst  rsrc 0 pwl(0 0 {RESET}n 0 {RESET + 0.05}n {{vdd}})
xrst  rst_n rsrc vdd_b 0 sg13g2_buf_2
vwm   dwm 0 pwl(0 0 {FIRST_WRITE}n 0 {FIRST_WRITE + 0.05}n {{vdd}})
vws   dws 0 pwl(0 0 {SECOND_WRITE}n 0 {SECOND_WRITE + 0.05}n {{vdd}})
ve    dev 0 pwl(0 0 {FIRST_WRITE}n 0 {FIRST_WRITE + 0.05}n {{vdd}} {SECOND_WRITE}n {{vdd}} {SECOND_WRITE + 0.05}n 0)
vo    dod 0 pwl(0 0 {FIRST_WRITE}n 0 {FIRST_WRITE + 0.05}n {{vdd}})
xpm1  pm1 clk_q dwm rst_n vdd_b 0 sg13g2_dfrbpq_1
xpm2  pm2 pm2n clk_q pm1 rst_n vdd_b 0 sg13g2_dfrbp_1
xwrm  wr_m pm1 pm2n vdd_b 0 sg13g2_and2_1
xps1  ps1 clk_q dws rst_n vdd_b 0 sg13g2_dfrbpq_1
xps2  ps2 ps2n clk_q ps1 rst_n vdd_b 0 sg13g2_dfrbp_1
xwrs  wr_s ps1 ps2n vdd_b 0 sg13g2_and2_1
xde   evenq clk_q dev rst_n vdd_b 0 sg13g2_dfrbpq_1
xdo   oddq  clk_q dod rst_n vdd_b 0 sg13g2_dfrbpq_1
{inputs}
"""
    text = (preamble("code retiming bench", corner, mhz, ("clk_rx", "code_rt", "div4"))
            + source(edge_ps) + body + closing(CODE_STOP, "5p", probes))
    return text, vectors + ["i(vdig)"]


# ---------------------------------------------------------------- figures

def timing_figures(data, vdd, mhz):
    period = 1e3 / mhz * 1e-9
    time = data["time"]
    stop = time[-1]
    settled = 5e-9

    def after(values):
        return values[values > settled]

    clk_rise = after(edges(time, data["clk"], vdd, "rise"))
    clk_fall = after(edges(time, data["clk"], vdd, "fall"))
    out = {}

    # fixed path and replica
    fixed = path_delays(clk_rise, edges(time, data["clk90"], vdd, "rise"), period, stop)
    out["fixed_path_ps"] = np.mean(fixed) * 1e12
    replica = path_delays(after(edges(time, data["slv2"], vdd, "fall")), edges(time, data["rep"], vdd, "fall"),
                          period, stop)
    out["rep_delay_ps"] = np.mean(replica) * 1e12
    out["rep_offset_ps"] = out["rep_delay_ps"] - out["fixed_path_ps"]

    # the offset stage by stage, replica minus slave path
    def stage(source, source_edge, target, target_edge, begin=settled):
        first = edges(time, data[source], vdd, source_edge)
        return np.mean(path_delays(first[first > begin], edges(time, data[target], vdd, target_edge), period, stop))

    out["rep_drv_extra_ps"] = (stage("slv2", "fall", "xrep.pin", "rise") - stage("slv", "fall", "clk90", "rise")) * 1e12
    out["rep_rx_extra_ps"] = (stage("xrep.pin", "rise", "rep", "fall") - stage("clk", "rise", "slv", "fall")) * 1e12

    # master branch
    start = after(edges(time, data["clk_t"], vdd, "fall"))
    clkt_rise = after(edges(time, data["clk_t"], vdd, "rise"))
    out["clkc_skew_ps"] = np.mean(nearest_offsets(clkt_rise, edges(time, data["clk_c"], vdd, "fall"),
                                                  period / 4)) * 1e12
    half = path_delays(start, edges(time, data["clk_c"], vdd, "fall"), period, stop)
    pin_half = path_delays(clk_rise, clk_fall, period, stop)
    count = min(half.size, pin_half.size)
    out["master_duty_ps"] = np.mean(half[:count] - pin_half[:count]) * 1e12

    # edges
    def rate(name, edge):
        return steady_mean(waves.edge_rate(time, data[name], 0.2 * vdd, 0.8 * vdd, edge), 3) * 1e12

    out["edge_at_pin_ps"] = rate("clk", "rise")
    out["slv_fall_ps"] = rate("slv", "fall")
    out["clkt_fall_ps"] = rate("clk_t", "fall")
    out["rep_fall_ps"] = rate("rep", "fall")
    out["rep_edge_ps"] = rate("xrep.pin", "rise")

    # power over whole cycles
    begin = clk_rise[0]
    finish = begin + 4 * period
    for name, label in (("vrx", "rx"), ("vdrv", "drv"), ("vrep", "rep")):
        out[f"{label}_power_mw"] = mean_power(time, data[f"i({name})"], vdd, begin, finish) * 1e3
    return out


def code_figures(data, vdd, mhz):
    period = 1e3 / mhz * 1e-9
    time = data["time"]
    clockd = edges(time, data["clk_d"], vdd, "rise")
    out = {}

    settles = {}
    for label, names, start, stop in (("master", MASTER + ["we_m"], FIRST_WRITE, SECOND_WRITE),
                                      ("second", SECOND + ["we_m"], FIRST_WRITE, SECOND_WRITE),
                                      ("slave", SLAVE + ["we_s"], SECOND_WRITE, CODE_STOP)):
        window = (time > start * 1e-9) & (time < stop * 1e-9)
        changes = []
        for name in names:
            edge = "rise" if name.startswith("we") else "both"
            changes.extend(waves.crossings(time[window], data[name][window], vdd / 2, edge))
        settles[label] = code_settle(clockd, changes, period)
    out["code_settle_ps"] = max(settles.values()) * 1e12
    for label, settle in settles.items():
        out[f"{label}_bus_settle_ps"] = settle * 1e12
    check_codes(data, vdd, period)

    # power over one clk_q cycle before any write
    begin = clockd[clockd > (RESET + 0.5) * 1e-9][0]
    out["dig_power_mw"] = mean_power(time, data["i(vdig)"], vdd, begin, begin + 4 * period) * 1e3
    return out


def check_codes(data, vdd, period):
    """Register values after each write, and one write strobe of two periods per write."""
    time = data["time"]

    def levels(names, moment):
        return [int(np.interp(moment * 1e-9, time, data[name]) > vdd / 2) for name in names]

    expected = {FIRST_WRITE - 0.3: ([0] * 7, [0] * 7, [0] * 7),
                SECOND_WRITE - 0.3: ([1] * 7, [1] * 7, [0] * 7),
                CODE_STOP - 0.1: ([1] * 7, [1] * 7, [0, 1, 0, 1, 0, 1, 0])}
    for moment, codes in expected.items():
        got = (levels(MASTER, moment), levels(SECOND, moment), levels(SLAVE, moment))
        if got != codes:
            raise WaveError(f"codes at {moment} ns are {got}, not {codes}")
    for name in ("we_m", "we_s"):
        widths = pulse_widths(time, data[name], vdd / 2)
        if widths.size != 1 or np.any(np.abs(widths - STROBE_PERIODS * period) > 0.1 * period):
            raise WaveError(f"{name} gave pulses of {np.round(widths * 1e12)} ps, not one of {STROBE_PERIODS} periods")


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description="clock path bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--mhz", type=float, default=533.0)
    parser.add_argument("--edge", type=int, default=100, choices=sorted(SOURCES))
    parser.add_argument("--only", choices=("timing", "code"))
    args = parser.parse_args(argv)
    folder = sim.work_dir(f"/tmp/arovern_clkpath/{args.corner}_{args.mhz:g}_{args.edge}")
    result = {}
    try:
        vdd = float(sim.corners()[args.corner]["vdd"])
        for name, build, judge in (("timing", timing_deck, timing_figures), ("code", code_deck, code_figures)):
            if args.only and args.only != name:
                continue
            text, vectors = build(args.corner, args.mhz, args.edge)
            sim.run(text, folder / name, name=name)
            data = sim.read_wrdata(folder / name / "waves.txt", vectors)
            result.update(judge(data, vdd, args.mhz))
    except (sim.SimError, WaveError, KeyError) as error:
        print(f"clkpath: {error}", file=sys.stderr)
        return 1
    print(f"# clkpath, schematic, corner {args.corner}, {args.mhz:g} MHz, CLK pin edge target {args.edge} ps")
    for name, value in result.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
