# ---------------------------------------------------------------------------
# ripple.py   CLK90 jitter figures from the ripple deck's records
# ---------------------------------------------------------------------------
import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model_bench, segment, sim, waves
from benches.waves import WaveError
from model import blocks, logic

DECK = sim.ROOT / "benches/ripple.sp"
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_buf_8", "sg13g2_buf_16", "sg13g2_tielo")

RIPPLE_MHZ = 20.0
RIPPLE_PERIODS = 2
VECTORS = ["clk", "clk90", "vddf"]

# The quiet record's filter ripple must stay under this share of the rippled one's,
# or one of the two records did not get the supply it was meant to.
QUIET_SHARE = 0.2

# A record's clock period may differ from 1/fclk_mhz by this share at most.
PERIOD_TOLERANCE = 1e-3


# ---------------------------------------------------------------- measurements

def cycle_delays(time, clock, output, level):
    """CLK rises and the delay from each to the CLK90 rise that follows it.

    Every clock cycle from one CLK rise to the next must hold exactly one CLK90 rise, so a
    missing or extra CLK90 edge fails. The last CLK rise closes the last cycle and is not
    measured itself.
    """
    starts = waves.crossings(time, clock, level, "rise")
    stops = waves.crossings(time, output, level, "rise")
    if starts.size < 2:
        raise WaveError("fewer than two CLK rises in the record")
    counts = np.histogram(stops, bins=starts)[0]
    if np.any(counts != 1):
        bad = int(np.nonzero(counts != 1)[0][0])
        raise WaveError(f"the clock cycle from {starts[bad] * 1e9:.3f} ns holds {counts[bad]} CLK90 rises")
    starts = starts[:-1]
    return starts, waves.delays(starts, stops)


def peak_to_peak(delays, starts, span):
    """Peak-to-peak delay over the cycles; the measured CLK rises must span at least span."""
    delays = np.asarray(delays, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if delays.size < 2 or not np.all(np.isfinite(delays)):
        raise WaveError("fewer than two finite delays")
    if starts[-1] - starts[0] < span:
        raise WaveError(f"the measured cycles span {(starts[-1] - starts[0]) * 1e9:.2f} ns, "
                        f"under {span * 1e9:.0f} ns")
    return float(np.max(delays) - np.min(delays))


def cycle_means(time, value, starts):
    """Mean of value over each cycle between successive starts."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if starts.size < 2 or starts[0] < time[0] or starts[-1] > time[-1]:
        raise WaveError("the cycles lie outside the record")
    means = []
    for begin, end in zip(starts[:-1], starts[1:]):
        grid = np.linspace(begin, end, 201)
        means.append(np.trapezoid(np.interp(grid, time, value), grid) / (end - begin))
    return np.asarray(means)


def half_drift(delays):
    """Mean delay of the second half of the record less that of the first half."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 4:
        raise WaveError("too few delays to compare the two halves")
    middle = delays.size // 2
    return float(np.mean(delays[middle:]) - np.mean(delays[:middle]))


def analysis_seconds(log_text):
    """Analysis times that the deck's rusage lines printed, one a run."""
    times = [float(value) for value in re.findall(r"^Total analysis time \(seconds\) = ([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", log_text, re.M)]
    if not times:
        raise WaveError("the log holds no analysis time")
    return times


# ---------------------------------------------------------------- figures

def record_figures(data, vdd, period):
    """Delays, their peak-to-peak and the cycle means of the filtered supply of one record."""
    level = vdd / 2
    starts, delays = cycle_delays(data["time"], data["clk"], data["clk90"], level)
    measured = np.median(np.diff(starts))
    if abs(measured - period) > PERIOD_TOLERANCE * period:
        raise WaveError(f"the record's clock period is {measured * 1e12:.1f} ps, not {period * 1e12:.1f} ps")
    span = RIPPLE_PERIODS / (RIPPLE_MHZ * 1e6)
    filtered = cycle_means(data["time"], data["vddf"], np.append(starts, starts[-1] + period))
    return {"delays": delays, "pp": peak_to_peak(delays, starts, span), "span": starts[-1] - starts[0],
            "filter_pp": float(np.ptp(filtered)), "filter_mean": float(np.mean(filtered))}


def figures(ripple, quiet, vdd, period):
    rippled = record_figures(ripple, vdd, period)
    still = record_figures(quiet, vdd, period)
    if still["filter_pp"] > QUIET_SHARE * rippled["filter_pp"]:
        raise WaveError(f"the filter node moves {still['filter_pp'] * 1e3:.2f} mV without ripple against "
                        f"{rippled['filter_pp'] * 1e3:.2f} mV with it")
    return {
        "jitter_pp_ps": rippled["pp"] * 1e12,
        "floor_pp_ps": still["pp"] * 1e12,
        "delay_ps": float(np.mean(still["delays"])) * 1e12,
        "quarter_error_ps": (float(np.mean(still["delays"])) - period / 4) * 1e12,
        "drift_ps": half_drift(still["delays"]) * 1e12,
        "filter_ripple_mv": rippled["filter_pp"] * 1e3,
        "filter_drop_mv": (vdd - still["filter_mean"]) * 1e3,
        "cycles": int(rippled["delays"].size),
        "record_ns": rippled["span"] * 1e9,
    }


# ---------------------------------------------------------------- lock code and deck

def lock_code(header, netlist, folder, period):
    """The slave's code at the lock point that the model predicts, and the CPU seconds of its decks.

    The segment and the master line are measured in place at the corner and period as in the loop
    bench, without the far side of a carry, which only a run that starts beyond it meets. A nominal
    converter stands in for the converter fit, whose decks cost more than this
    bench's whole run, and moves the predicted point by a count of quantisation at most.
    """
    lines = model_bench.measure_lines(header, netlist, Path(folder), period, directions=())
    prediction = model_bench.predict_start(model_bench.nominal_fit(), lines, period)
    return tuple(prediction["slave"]), lines["cpu_s"]


def set_param(text, name, value):
    text, found = re.subn(rf"^\.param\s+{name}\s*=.*$", f".param {name} = {value}", text, flags=re.M)
    if found != 1:
        raise WaveError(f"the ripple deck has no single .param {name} line")
    return text


def deck_text(template, header, netlist, vdd, fclk_mhz, code):
    """The ripple deck at a corner: its own model, library and cell lines give way to the corner
    header, the netlist and the kit cells that the netlist lacks, and vdd, fclk_mhz and code are set."""
    coarse, fine = logic.check_code(code)
    kept = [line for line in template.splitlines()
            if not re.match(r"^\s*\.(lib|include)\b", line, re.I)]
    if len(kept) < 2:
        raise WaveError("the ripple deck holds no circuit")
    text = "\n".join([kept[0], f".include {header}", f".include {netlist}",
                      sim.kit_cells(KIT_CELLS, netlist)] + kept[1:]) + "\n"
    text = set_param(text, "vdd", f"{vdd:g}")
    text = set_param(text, "fclk_mhz", f"{fclk_mhz:g}")
    return set_param(text, "code", str(16 * coarse + fine))


def run_bench(header, netlist, folder, vdd, fclk_mhz):
    period = 1e-6 / fclk_mhz
    folder = Path(folder)
    code, model_cpu = lock_code(header, netlist, folder / "model", period)
    text = deck_text(DECK.read_text(), header, netlist, vdd, fclk_mhz, code)
    log, deck_cpu = sim.run_timed(text, folder / "deck", "ripple")
    ripple = sim.read_wrdata(folder / "deck/ripple.txt", VECTORS)
    quiet = sim.read_wrdata(folder / "deck/quiet.txt", VECTORS)
    result = figures(ripple, quiet, vdd, period)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    result.update(code_coarse=code[0], code_fine=code[1], model_cpu_s=model_cpu, deck_cpu_s=deck_cpu,
                  cpu_s=model_cpu + deck_cpu + usage.ru_utime + usage.ru_stime)
    return result


# ---------------------------------------------------------------- main

def records_main(args):
    """Figures of records that a run of the deck by hand left in a folder."""
    if args.vdd is None or args.mhz is None:
        raise WaveError("no supply or clock frequency given ($SIGNOFF_VDD, $SIGNOFF_FCLK_MHZ)")
    folder = Path(args.dir)
    period = 1e-6 / args.mhz
    ripple = sim.read_wrdata(folder / "ripple.txt", VECTORS)
    quiet = sim.read_wrdata(folder / "quiet.txt", VECTORS)
    result = figures(ripple, quiet, args.vdd, period)
    log = folder / args.log
    if not log.is_file():
        raise WaveError(f"no log {log}")
    result["cpu_s"] = sum(analysis_seconds(log.read_text(errors="replace")))
    return result


def bench_main(args):
    """The bench: the lock code from the model at the corner, then the deck at that code."""
    if args.corner:
        folder = sim.work_dir(f"build/ripple/{args.corner}_{args.mhz:g}")
        header, netlist = model_bench.hand_inputs(args.corner, folder)
        vdd = sim.corners()[args.corner]["vdd"] if args.vdd is None else args.vdd
    else:
        header, netlist = sim.signoff_inputs()
        vdd = sim.signoff_vdd(header) if args.vdd is None else args.vdd
        folder = sim.work_dir(f"build/ripple/{os.environ.get('SIGNOFF_CORNER', 'tt')}_{args.mhz:g}")
    return run_bench(header, netlist, folder, float(vdd), args.mhz)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ripple bench: CLK90 jitter under supply ripple, code held")
    parser.add_argument("--dir", help="only read the records of a deck run by hand in this folder")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--mhz", type=float, default=os.environ.get("SIGNOFF_FCLK_MHZ"))
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--corner", help="run by hand at this corner instead of under signoff")
    args = parser.parse_args(argv)

    try:
        if args.dir:
            result = records_main(args)
        else:
            if args.mhz is None:
                raise WaveError("no clock frequency given ($SIGNOFF_FCLK_MHZ)")
            result = bench_main(args)
    except (sim.SimError, WaveError, segment.MeasureError, model_bench.BenchError, blocks.ModelError,
            logic.LogicError, OSError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    if not args.dir:
        print(f"note: slave held at {result['code_coarse']}/{result['code_fine']}, the lock point that the "
              "model predicts from the segment and the master line measured at this corner and frequency "
              "(schematic), with a nominal converter in place of the converter fit.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
