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
BLOCKS = ("clk_rx", "out_drv", "path_rep", "code_rt", "div4")
BITS = ("c0", "c1", "c2", "f0", "f1", "f2", "f3")
MASTER = [f"q{bit[0]}m{bit[1]}" for bit in BITS]
SLAVE = [f"q{bit[0]}s{bit[1]}" for bit in BITS]
SUPPLIES = ("vrx", "vdrv", "vrep", "vdig")

# Source networks that give the CLK pin edge, keyed by the 20-80 % time in ps.
# Each entry is the rppd length and the cap_cmim side, both in um.
SOURCES = {
    100: (1.2, 7.0),
}

# Write schedule in ns: the logic's data inputs step at these times.
FIRST_WRITE = 20.0
SECOND_WRITE = 34.0
STOP = 48.0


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


# ---------------------------------------------------------------- deck

def deck(corner, mhz, edge_ps):
    period = 1e3 / mhz
    length, side = SOURCES[edge_ps]
    includes = "\n".join(f".include {ROOT / 'analog' / (name + '.spice')}" for name in BLOCKS)
    logic_master = "\n".join(f"xb{bit}m {bit[0]}m{bit[1]} {'even' if index % 2 == 0 else 'odd'}q vdd_b 0 sg13g2_buf_1"
                             for index, bit in enumerate(BITS))
    logic_slave = "\n".join(f"xb{bit}s {bit[0]}s{bit[1]} {'evens' if index % 2 == 0 else 'odds'}q vdd_b 0 sg13g2_buf_1"
                            for index, bit in enumerate(BITS))
    code_loads = "\n".join(f"xwq{name} {name} 0 cparasitic c=4f" for name in MASTER + SLAVE)
    vectors = ["clk", "slv", "clk_t", "clk_c", "clk_d", "clk90", "rep", "clk_q", "we_m", "we_s"] + MASTER + SLAVE
    probes = " ".join(f"v({name})" for name in vectors) + " " + " ".join(f"i({name})" for name in SUPPLIES)
    return f"""clock path bench, {corner}, {mhz:g} MHz
{sim.header(corner)}
{includes}
.param tper={period:.6f}n

* ------------------------------------------------------------ segment input load
.subckt seg_load in vdd vss
xe0 n0 in vdd vdd vss sg13g2_nand2_1
xe1 n1 in vss vdd vss sg13g2_nand2_1
xe2 n2 in vss vdd vss sg13g2_nand2_1
xe3 n3 in vss vdd vss sg13g2_nand2_1
xe4 n4 in vss vdd vss sg13g2_nand2_1
xe5 n5 in vss vdd vss sg13g2_nand2_1
xe6 n6 in vss vdd vss sg13g2_nand2_1
xe7 n7 in vss vdd vss sg13g2_nand2_1
xck ck in vdd vss sg13g2_inv_1
xw  in vss cparasitic c=3f
.ends seg_load

* ------------------------------------------------------------ supplies
vrx   vdd_rx  0 {{vdd}}
vdrv  vdd_drv 0 {{vdd}}
vrep  vdd_rep 0 {{vdd}}
vdig  vdd_dig 0 {{vdd}}
vb    vdd_b   0 {{vdd}}

* ------------------------------------------------------------ clock source
vsrc  src 0 pulse(0 {{vdd}} 0.2n 40p 40p {{tper/2-40p}} {{tper}})
xsrc  drive src vdd_b 0 sg13g2_buf_8
xrs   drive clk 0 rppd w=0.5u l={length}u
xcs   clk 0 cap_cmim w={side}u l={side}u
xwc   clk 0 cparasitic c=3f

* ------------------------------------------------------------ receiver
xrx   clk slv clk_t clk_c clk_d vdd_rx 0 clk_rx
xls   slv vdd_b 0 seg_load
xlm   clk_t vdd_b 0 seg_load
xstart startq clk_t vdd_b vdd_b vdd_b 0 sg13g2_dfrbpq_1
xstop stopn clk_c vdd_b 0 sg13g2_inv_1
xarm  armq clk_d 0 vdd_b vdd_b 0 sg13g2_dfrbpq_1

* ------------------------------------------------------------ output
xdrv  slv clk90 vdd_drv 0 out_drv
xfo4  load clk90 vdd_b 0 sg13g2_buf_16
xwp   clk90 0 cparasitic c=5f
xcl   load 0 cparasitic c=100f

* ------------------------------------------------------------ replica
xrep  clk_t rep vdd_rep 0 path_rep
xlr   rep vdd_b 0 seg_load

* ------------------------------------------------------------ divider and retiming
xdiv  clk_d clk_q vdd_dig 0 div4
xrt   clk_d rst_n wr_m wr_s cm0 cm1 cm2 fm0 fm1 fm2 fm3 cs0 cs1 cs2 fs0 fs1 fs2 fs3
+     {' '.join(MASTER)} {' '.join(SLAVE)} we_m we_s vdd_dig 0 code_rt
{code_loads}
xwwm  we_m 0 cparasitic c=6f
xwws  we_s 0 cparasitic c=4f

* ------------------------------------------------------------ logic stand-in on clk_q
vrst  rsrc 0 pwl(0 0 3n 0 3.05n {{vdd}})
xrst  rst_n rsrc vdd_b 0 sg13g2_buf_2
vwm   dwm 0 pwl(0 0 {FIRST_WRITE}n 0 {FIRST_WRITE + 0.05}n {{vdd}})
vws   dws 0 pwl(0 0 {FIRST_WRITE}n 0 {FIRST_WRITE + 0.05}n {{vdd}} {FIRST_WRITE + 9}n {{vdd}} {FIRST_WRITE + 9.05}n 0
+           {SECOND_WRITE}n 0 {SECOND_WRITE + 0.05}n {{vdd}})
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
xdes  evensq clk_q dev rst_n vdd_b 0 sg13g2_dfrbpq_1
xdos  oddsq  clk_q dod rst_n vdd_b 0 sg13g2_dfrbpq_1
{logic_master}
{logic_slave}

.option method=trap
.tran 1p {STOP}n 0 2p
.control
run
wrdata waves.txt {probes}
.endc
.end
""", vectors


# ---------------------------------------------------------------- figures

def figures(data, vdd, mhz):
    period = 1e3 / mhz * 1e-9
    time = data["time"]
    stop = time[-1]
    settled = 6e-9

    def after(values):
        return values[values > settled]

    clk_rise = after(edges(time, data["clk"], vdd, "rise"))
    clk_fall = after(edges(time, data["clk"], vdd, "fall"))
    out = {}

    # fixed path and replica
    fixed = path_delays(clk_rise, edges(time, data["clk90"], vdd, "rise"), period, stop)
    out["fixed_path_ps"] = np.mean(fixed) * 1e12
    start = after(edges(time, data["clk_t"], vdd, "fall"))
    replica = path_delays(start, edges(time, data["rep"], vdd, "fall"), period, stop)
    out["rep_delay_ps"] = np.mean(replica) * 1e12
    out["rep_offset_ps"] = out["rep_delay_ps"] - out["fixed_path_ps"]

    # master branch
    clkt_rise = after(edges(time, data["clk_t"], vdd, "rise"))
    skew = nearest_offsets(clkt_rise, edges(time, data["clk_c"], vdd, "fall"), period / 4)
    out["clkc_skew_ps"] = np.mean(skew) * 1e12
    half = path_delays(start, edges(time, data["clk_c"], vdd, "fall"), period, stop)
    pin_half = path_delays(clk_rise, clk_fall, period, stop)
    count = min(half.size, pin_half.size)
    out["master_duty_ps"] = np.mean(half[:count] - pin_half[:count]) * 1e12

    # edges
    out["edge_at_pin_ps"] = steady_mean(waves.edge_rate(time, data["clk"], 0.2 * vdd, 0.8 * vdd, "rise"), 3) * 1e12
    out["slv_fall_ps"] = steady_mean(waves.edge_rate(time, data["slv"], 0.2 * vdd, 0.8 * vdd, "fall"), 3) * 1e12
    out["clkt_fall_ps"] = steady_mean(waves.edge_rate(time, data["clk_t"], 0.2 * vdd, 0.8 * vdd, "fall"), 3) * 1e12
    out["rep_fall_ps"] = steady_mean(waves.edge_rate(time, data["rep"], 0.2 * vdd, 0.8 * vdd, "fall"), 3) * 1e12

    # writes
    clockd = edges(time, data["clk_d"], vdd, "rise")
    window = (time > FIRST_WRITE * 1e-9) & (time < SECOND_WRITE * 1e-9)
    changes = []
    for name in MASTER + SLAVE:
        changes.extend(waves.crossings(time[window], data[name][window], vdd / 2, "both"))
    for name in ("we_m", "we_s"):
        changes.extend(waves.crossings(time[window], data[name][window], vdd / 2, "rise"))
    out["code_settle_ps"] = code_settle(clockd, changes, period) * 1e12
    check_codes(data, vdd, period)

    # power over whole clk_q cycles before the first write
    begin = 5e-9
    finish = begin + 8 * period
    for name, label in zip(SUPPLIES, ("rx", "drv", "rep", "dig")):
        out[f"{label}_power_mw"] = mean_power(time, data[f"i({name})"], vdd, begin, finish) * 1e3
    return out


def check_codes(data, vdd, period):
    """Register values after each write, and one write-enable pulse per write."""
    time = data["time"]

    def level_at(name, moment):
        return bool(np.interp(moment * 1e-9, time, data[name]) > vdd / 2)

    expected = {SECOND_WRITE - 0.5: ([1] * 7, [1] * 7), STOP - 0.2: ([1] * 7, [0, 1, 0, 1, 0, 1, 0])}
    for moment, (master, slave) in expected.items():
        got_master = [int(level_at(name, moment)) for name in MASTER]
        got_slave = [int(level_at(name, moment)) for name in SLAVE]
        if got_master != master or got_slave != slave:
            raise WaveError(f"codes at {moment} ns are {got_master} {got_slave}, not {master} {slave}")
    for name, count in (("we_m", 1), ("we_s", 2)):
        widths = pulse_widths(time, data[name], vdd / 2)
        if widths.size != count or np.any(np.abs(widths - period) > 0.1 * period):
            raise WaveError(f"{name} gave pulses of {np.round(widths * 1e12)} ps, not {count} of one period")


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description="clock path bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--mhz", type=float, default=533.0)
    parser.add_argument("--edge", type=int, default=100, choices=sorted(SOURCES))
    args = parser.parse_args(argv)
    folder = sim.work_dir(f"/tmp/arovern_clkpath/{args.corner}_{args.mhz:g}_{args.edge}")
    try:
        vdd = float(sim.corners()[args.corner]["vdd"])
        text, vectors = deck(args.corner, args.mhz, args.edge)
        sim.run(text, folder, name="clkpath")
        data = sim.read_wrdata(folder / "waves.txt", vectors + [f"i({name})" for name in SUPPLIES])
        result = figures(data, vdd, args.mhz)
    except (sim.SimError, WaveError, KeyError) as error:
        print(f"clkpath: {error}", file=sys.stderr)
        return 1
    print(f"# clkpath, schematic, corner {args.corner}, {args.mhz:g} MHz, CLK pin edge target {args.edge} ps")
    for name, value in result.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
