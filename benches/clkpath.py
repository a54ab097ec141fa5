# ---------------------------------------------------------------------------
# clkpath.py   clock receiver, output driver, replica and retiming bench
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from functools import partial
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


def instance_cells(text):
    """Subcircuit of each instance in a netlist, in order."""
    text = re.sub(r"\n\s*\+", " ", text)
    cells = []
    for line in text.splitlines():
        words = re.sub(r"\s\$\s.*", "", line).split()
        if words and words[0][0] in "xX":
            cells.append(next(word for word in reversed(words) if "=" not in word).lower())
    return cells


def blocks(text):
    """The project's blocks that a netlist instantiates, with the blocks inside them, each once."""
    found = []
    pending = instance_cells(text)
    while pending:
        name = pending.pop(0)
        path = ROOT / "analog" / f"{name}.spice"
        if name not in found and path.is_file():
            found.append(name)
            pending += instance_cells(path.read_text())
    return found


def preamble(title, corner, mhz, netlist):
    """Title, corner, the files of every block that netlist instantiates, and the supplies."""
    includes = "\n".join(f".include {ROOT / 'analog' / (name + '.spice')}" for name in blocks(netlist))
    return f"""{title}, {corner}, {mhz:g} MHz
{sim.header(corner)}
{includes}
.param tper={1e3 / mhz:.6f}n
vrx   vdd_rx  0 {{vdd}}
vdrv  vdd_drv 0 {{vdd}}
vmst  vdd_mst 0 {{vdd}}
vdig  vdd_dig 0 {{vdd}}
vb    vdd_b   0 {{vdd}}
"""


def closing(stop, step, probes, options=""):
    return f"""
.option method=trap{options}
.tran 1p {stop}n 0 {step}
.control
run
wrdata waves.txt {probes}
.endc
.end
"""


# Stop settings of the converter's front end, in the order the timing deck steps through them:
# label, sel0, sel1, win. Each is held for SETTING_PERIODS periods and timed in all but the first.
SETTINGS = (("clkc_window", 0, 0, 1), ("mst_window", 1, 0, 1), ("clkc_full", 0, 0, 0),
            ("lead_full", 0, 1, 0), ("lag_full", 1, 1, 0))
SOURCES_OF = {"clkc": "clk_c", "mst": "mst", "lead": "lead", "lag": "clk_t"}
SETTLE_PERIODS = 3
SETTING_PERIODS = 3
CODE = (3, 8)

# code_rt's TSPC nodes have no DC path, so both decks set a 1 Tohm shunt on every node, and
# with the sized segment the ff_cold timing deck found its operating point only with KLU.
SHUNT = " klu rshunt=1e12"


def code_word(text):
    """A segment code written coarse/fine, as 0/0 for the minimum code."""
    try:
        coarse, fine = (int(part) for part in text.split("/"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a code coarse/fine") from None
    if not (0 <= coarse <= 7 and 0 <= fine <= 15):
        raise argparse.ArgumentTypeError(f"{text!r} lies outside 0/0 to 7/15")
    return coarse, fine


def code_ties(coarse, fine, vdd_name):
    """Kit tie cells that hold one code word on the segments' code pins."""
    bits = [(coarse >> index) & 1 for index in range(3)] + [(fine >> index) & 1 for index in range(4)]
    return "\n".join(f"xt{name}  {name} {vdd_name} 0 sg13g2_tie{'hi' if bit else 'lo'}"
                      for name, bit in zip(BITS, bits))


def core_blocks(slave=BITS, first=BITS, second=BITS, we_slave="we", we_master="we", vdd_name="vdd_b"):
    """The blocks that load clk_rx in the core, wired as in arovern_core, with the code pins of the
    slave and of both master segments on the nodes named."""
    return f"""* ------------------------------------------------------------ slave path and CLK90 load
xslave slv sout {' '.join(slave)} {we_slave} rst_n hold {vdd_name} 0 dl_segment
xdrv  sout clk90 vdd_drv 0 out_drv
xfo4  load clk90 {vdd_name} 0 sg13g2_buf_16
xpinld clk90 pinld vdd_drv 0 rx_stage
xwpl   pinld 0 cparasitic c=2f
xwp   clk90 0 cparasitic c=5f
xcl   load 0 cparasitic c=100f

* ------------------------------------------------------------ master line and clk_c's parked entry stage
xmst  clk_t lead mst {' '.join(first)} {' '.join(second)}
+     {we_master} rst_n hold vdd_mst 0 mst_line
xcload clk_c cinb 0 0 0 0 0 0 0 0 ce0 ce1 ce2 ce3 ce4 ce5 ce6 ce7 {vdd_name} {vdd_name} 0 dl_entry

* ------------------------------------------------------------ converter front end
xfront clk_d clk_t clk_c mst lead arm sel0 sel1 win halt go_slow go_fast rst_b {vdd_name} 0 tdc_front
xarm  arm  {vdd_name} 0 sg13g2_tielo
xhalt halt {vdd_name} 0 sg13g2_tielo
xhold hold {vdd_name} 0 sg13g2_tielo
xwgs  go_slow 0 cparasitic c=4f
xwgf  go_fast 0 cparasitic c=4f
"""


def setting_times(mhz):
    """Start of each front-end setting in ns, and the run's end."""
    period = 1e3 / mhz
    starts = [0.2 + (SETTLE_PERIODS + SETTING_PERIODS * index) * period for index in range(len(SETTINGS))]
    return starts, starts[-1] + SETTING_PERIODS * period


def select_sources(mhz):
    """PWL sources and kit buffers that step sel0, sel1 and win through SETTINGS."""
    starts, _ = setting_times(mhz)
    lines = []
    for column, name in ((1, "sel0"), (2, "sel1"), (3, "win")):
        points = [f"0 {'{vdd}' if SETTINGS[0][column] else '0'}"]
        for start, previous, setting in zip(starts[1:], SETTINGS, SETTINGS[1:]):
            if setting[column] != previous[column]:
                points += [f"{start:.4f}n {'{vdd}' if previous[column] else '0'}",
                           f"{start + 0.05:.4f}n {'{vdd}' if setting[column] else '0'}"]
        lines += [f"v{name}  {name}_s 0 pwl({' '.join(points)})",
                  f"xb{name} {name} {name}_s vdd_b 0 sg13g2_buf_1"]
    return "\n".join(lines) + "\n"


def timing_deck(corner, mhz, edge_ps, code=CODE):
    """Receiver, slave path, master line and converter front end, each loaded by its next stage."""
    vectors = ["clk", "slv", "sout", "clk90", "clk_t", "clk_c", "clk_d", "lead", "mst",
               "xmst.seg1", "xmst.seg2", "xfront.smk"]
    supplies = ["vrx", "vdrv"]
    probes = " ".join(f"v({name})" for name in vectors) + " " + " ".join(f"i({name})" for name in supplies)
    _, stop = setting_times(mhz)
    body = f"""
{core_blocks()}
* ------------------------------------------------------------ code bus, divider and retiming
* we stays high, so every cycle stores the same word.
vrst  rst0 0 pwl(0 0 0.3n 0 0.35n {{vdd}})
xbrst rst_n rst0 vdd_b 0 sg13g2_buf_1
xtwe  we vdd_b 0 sg13g2_tiehi
{code_ties(*code, "vdd_b")}
xdiv  clk_d clk_q vdd_dig 0 div4
xrt   clk_d rst_n 0 0 {' '.join(['0'] * 21)}
+     {' '.join('r' + name for name in MASTER + SECOND + SLAVE)} rwe_m rwe_s vdd_dig 0 code_rt

* ------------------------------------------------------------ front-end settings
{select_sources(mhz)}"""
    netlist = source(edge_ps) + body
    text = preamble("clock path timing bench", corner, mhz, netlist) + netlist + closing(stop, "4p", probes, SHUNT)
    return text, vectors + [f"i({name})" for name in supplies]


def code_deck(corner, mhz, edge_ps):
    """Receiver, divider and retiming, with kit flops on clk_q standing in for the logic."""
    vectors = ["clk", "clk_d", "clk_q", "wr_m", "wr_s", "we_m", "we_s"] + MASTER + SECOND + SLAVE
    probes = " ".join(f"v({name})" for name in vectors) + " i(vdig)"
    inputs = "\n".join(f"xb{bit}{side}  {bit[0]}{side}{bit[1]} {'even' if index % 2 == 0 else 'odd'}q vdd_b 0 sg13g2_buf_1"
                       for side in "mns" for index, bit in enumerate(BITS))
    body = f"""
{core_blocks(SLAVE, MASTER, SECOND, "we_s", "we_m")}
* ------------------------------------------------------------ divider and retiming
xdiv  clk_d clk_q vdd_dig 0 div4
xrt   clk_d rst_n wr_m wr_s cm0 cm1 cm2 fm0 fm1 fm2 fm3 cn0 cn1 cn2 fn0 fn1 fn2 fn3 cs0 cs1 cs2 fs0 fs1 fs2 fs3
+     {' '.join(MASTER)} {' '.join(SECOND)}
+     {' '.join(SLAVE)} we_m we_s vdd_dig 0 code_rt
xsel0 sel0 vdd_b 0 sg13g2_tielo
xsel1 sel1 vdd_b 0 sg13g2_tielo
xwin  win  vdd_b 0 sg13g2_tielo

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
    netlist = source(edge_ps) + body
    text = preamble("code retiming bench", corner, mhz, netlist) + netlist + closing(CODE_STOP, "5p", probes, SHUNT)
    return text, vectors + ["i(vdig)"]


# ---------------------------------------------------------------- figures

def setting_windows(mhz):
    """Time window in seconds of each setting's timed periods, keyed by its label."""
    period = 1e3 / mhz
    starts, _ = setting_times(mhz)
    return {setting[0]: ((start + period) * 1e-9, (start + SETTING_PERIODS * period) * 1e-9)
            for setting, start in zip(SETTINGS, starts)}


def leg_delay(source_falls, stop_rises, window, longest):
    """Mean delay from each source fall inside window to the next stop-clock rise.

    A stop rise that comes after the window's end belongs to the next setting, so such an edge is
    left out; at least one edge must remain, and none may take longer than longest.
    """
    begin, end = window
    source_falls = np.asarray(source_falls, dtype=float)
    chosen = source_falls[(source_falls >= begin) & (source_falls < end)]
    delay = waves.delays(chosen, stop_rises)
    inside = np.isfinite(delay) & (chosen + delay < end)
    if not np.any(inside):
        raise WaveError("no source edge whose stop clock rises inside its setting")
    delay = delay[inside]
    if np.any(delay > longest):
        raise WaveError(f"a stop leg took {np.max(delay) * 1e12:.0f} ps, over {longest * 1e12:.0f} ps")
    return float(np.mean(delay))


def timing_figures(data, vdd, mhz):
    period = 1e3 / mhz * 1e-9
    time = data["time"]
    stop = time[-1]
    settled = SETTLE_PERIODS * period

    def falls(name):
        found = edges(time, data[name], vdd, "fall")
        return found[found > settled]

    def stage(source, source_edge, target, target_edge):
        first = edges(time, data[source], vdd, source_edge)
        return float(np.mean(path_delays(first[first > settled], edges(time, data[target], vdd, target_edge),
                                         period, stop)))

    out = {}

    # whole slave path at the code held
    out["clk_to_clk90_ps"] = stage("clk", "rise", "clk90", "rise") * 1e12
    out["quarter_margin_ps"] = period / 4 * 1e12 - out["clk_to_clk90_ps"]

    # fixed path against both replicas
    receiver = stage("clk", "rise", "slv", "fall")
    driver = stage("sout", "fall", "clk90", "rise")
    out["fixed_path_ps"] = (receiver + driver) * 1e12
    out["receiver_ps"] = receiver * 1e12
    out["driver_ps"] = driver * 1e12
    for index, (begin, end) in enumerate((("xmst.seg1", "lead"), ("xmst.seg2", "mst")), start=1):
        replica = stage(begin, "fall", end, "fall")
        out[f"rep{index}_delay_ps"] = replica * 1e12
        out[f"rep{index}_error_ps"] = (replica - receiver - driver) * 1e12
    segments = {"slave": ("slv", "sout"), "master1": ("clk_t", "xmst.seg1"), "master2": ("lead", "xmst.seg2")}
    for label, (begin, end) in segments.items():
        out[f"seg_{label}_ps"] = stage(begin, "fall", end, "fall") * 1e12

    # The master can pass a period at the slow corners, so both paths are summed stage by stage.
    slave = out["fixed_path_ps"] + out["seg_slave_ps"]
    master = out["seg_master1_ps"] + out["rep1_delay_ps"] + out["seg_master2_ps"] + out["rep2_delay_ps"]
    out["slave_error_ps"] = slave - master / 2

    # clk_c's fall half a period after clk_t's
    half = path_delays(falls("clk_t"), edges(time, data["clk_c"], vdd, "fall"), period, stop)
    out["clkc_half_ps"] = (np.mean(half) - period / 2) * 1e12

    # stop legs of the converter, each from its own source's fall
    windows = setting_windows(mhz)
    stop_rises = edges(time, data["xfront.smk"], vdd, "rise")
    legs = {}
    for label, *_ in SETTINGS:
        source = SOURCES_OF[label.split("_")[0]]
        legs[label] = leg_delay(edges(time, data[source], vdd, "fall"), stop_rises, windows[label], period)
        out[f"leg_{label}_ps"] = legs[label] * 1e12
    out["stop_skew_window_ps"] = (legs["mst_window"] - legs["clkc_window"]) * 1e12
    out["lead_skew_full_ps"] = (legs["lead_full"] - legs["clkc_full"]) * 1e12
    out["lag_skew_full_ps"] = (legs["lag_full"] - legs["clkc_full"]) * 1e12

    # edges
    def rate(name, edge):
        return steady_mean(waves.edge_rate(time, data[name], 0.2 * vdd, 0.8 * vdd, edge), 3) * 1e12

    out["edge_at_pin_ps"] = rate("clk", "rise")
    for name in ("slv", "clk_t", "clk_c", "lead", "mst"):
        out[f"{name.replace('_', '')}_fall_ps"] = rate(name, "fall")

    # power over whole cycles
    begin = edges(time, data["clk"], vdd, "rise")
    begin = begin[begin > settled][0]
    for name, label in (("vrx", "rx"), ("vdrv", "drv")):
        out[f"{label}_power_mw"] = mean_power(time, data[f"i({name})"], vdd, begin, begin + 4 * period) * 1e3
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
    parser.add_argument("--code", type=code_word, default=CODE, help="every segment's code in the timing deck")
    parser.add_argument("--only", choices=("timing", "code"))
    args = parser.parse_args(argv)
    label = f"{args.corner}_{args.mhz:g}_{args.edge}_{args.code[0]}-{args.code[1]}"
    folder = sim.work_dir(str(ROOT / "build" / "clkpath" / label))
    result = {}
    cpu_s = 0.0
    try:
        vdd = float(sim.corners()[args.corner]["vdd"])
        decks = (("timing", partial(timing_deck, code=args.code), timing_figures), ("code", code_deck, code_figures))
        for name, build, judge in decks:
            if args.only and args.only != name:
                continue
            text, vectors = build(args.corner, args.mhz, args.edge)
            _, seconds = sim.run_timed(text, folder / name, name=name)
            result[f"{name}_cpu_s"] = seconds
            cpu_s += seconds
            data = sim.read_wrdata(folder / name / "waves.txt", vectors)
            result.update(judge(data, vdd, args.mhz))
    except (sim.SimError, WaveError, KeyError) as error:
        print(f"clkpath: {error}", file=sys.stderr)
        return 1
    print(f"# clkpath, schematic, corner {args.corner}, {args.mhz:g} MHz, CLK pin edge target {args.edge} ps, "
          f"timing deck at code {args.code[0]}/{args.code[1]}")
    for name, value in result.items():
        print(f"{name} = {value:.2f}")
    print(f"cpu_s = {cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
