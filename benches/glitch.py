# ---------------------------------------------------------------------------
# glitch.py   runt and missing CLK90 pulses under slave code writes
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import sim, waves
from benches.ripple import analysis_seconds
from benches.waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
WORDS_FILE = ROOT / "benches/glitch_words.sp"
WAVES = "glitch.txt"
VECTORS = ["clk", "clk90", "wr_s", "we_s", "q0", "q1", "q2", "g0", "g1", "g2", "g3"]

# Write timing in CLK periods: a write every clk_q cycle, wr_s high for its first half.
# code_rt opens the slave latches for two periods on a request that follows two periods
# low, the same strobe as from the logic's request of a whole clk_q cycle.
WRITE_PERIODS = 4
REQUEST_PERIODS = 2
FIRST_WRITE = 6
TAIL_PERIODS = 4
EDGE_PS = 40
DUTY = (0.40, 0.60)
RAIL = (0.20, 0.80)

# LSBs per coarse step, the logic's K, from the segment bench's fine span of 1.45 steps at tt.
# It sets the fine code of every carry and borrow, and the loop measures its own at each corner.
LSBS_PER_STEP = 10
TOP = (7, 15)
BOTTOM = (0, 0)

# The slave's targets in turn. A climb to the top and back costs 86 writes, about 11 minutes of
# CPU, so the two frequencies of a corner share the boundaries. Runs at or above SPLIT_MHZ climb
# through every carry to the top and come back through the borrows 7/6, 6/5 and 5/4. The others
# climb to 4/6 and come back through the borrows 4/3 to 1/0.
SPLIT_MHZ = 466
TARGETS = {"high": (TOP, (4, 9)), "low": ((4, 6), BOTTOM)}


# ---------------------------------------------------------------- word sequence

def position(word, lsbs=LSBS_PER_STEP):
    coarse, fine = word
    return coarse * lsbs + fine


def up(word, lsbs=LSBS_PER_STEP):
    coarse, fine = word
    if fine < 15:
        return coarse, fine + 1
    if coarse < 7:
        return coarse + 1, 16 - lsbs
    raise ValueError(f"no code above {coarse}/{fine}")


def down(word, lsbs=LSBS_PER_STEP):
    coarse, fine = word
    if fine > 0:
        return coarse, fine - 1
    if coarse > 0:
        return coarse - 1, lsbs - 1
    raise ValueError(f"no code below {coarse}/{fine}")


def slave_move(slave, target, lsbs=LSBS_PER_STEP):
    """The slave's next code on its way to target, as the logic moves it at each update."""
    distance = position(target, lsbs) - position(slave, lsbs)
    if abs(distance) <= 2:
        return target
    step = up if distance > 0 else down
    return step(step(slave, lsbs), lsbs)


def crossing(old, new):
    if old[0] < new[0]:
        return f"carry {old[0]}/{old[1]} to {new[0]}/{new[1]}"
    if old[0] > new[0]:
        return f"borrow {old[0]}/{old[1]} to {new[0]}/{new[1]}"
    return f"fine {old[1]} to {new[1]}"


def sequence(targets, lsbs=LSBS_PER_STEP):
    """Words written to the slave after reset, in order, each with the boundary that it crosses.

    The slave starts at the reset code and follows each target in turn as the logic moves it.
    """
    words = []
    slave = BOTTOM
    for target in targets:
        while slave != target:
            word = slave_move(slave, target, lsbs)
            words.append((word, crossing(slave, word)))
            slave = word
    return words


def sequences():
    return {name: sequence(targets) for name, targets in TARGETS.items()}


def sequence_for(fclk_mhz):
    return "low" if fclk_mhz < SPLIT_MHZ else "high"


# ---------------------------------------------------------------- words file

def bits(word):
    coarse, fine = word
    return {"cs0": coarse & 1, "cs1": coarse >> 1 & 1, "cs2": coarse >> 2 & 1,
            "fs0": fine & 1, "fs1": fine >> 1 & 1, "fs2": fine >> 2 & 1, "fs3": fine >> 3 & 1}


def request(words):
    """The write request, one pulse a word, so that no request follows the last word."""
    lines = ["vwr wr_src 0 pwl(0 0"]
    for index in range(len(words)):
        start = f"tfirst+{index}*twrite"
        end = f"{start}+{REQUEST_PERIODS}*tper"
        lines.append(f"+ {{{start}}} 0 {{{start}+{EDGE_PS}p}} {{vdd}} {{{end}}} {{vdd}} {{{end}+{EDGE_PS}p}} 0")
    lines.append("+ )")
    return lines


def sources(words):
    """One PWL source a code bit, starting from the reset word, with a point pair a change."""
    previous = bits(BOTTOM)
    changes = {name: [] for name in previous}
    for index, (word, _) in enumerate(words):
        for name, value in bits(word).items():
            if value != previous[name]:
                changes[name].append((index, previous[name], value))
        previous = bits(word)
    lines = []
    for name, points in changes.items():
        if not points:
            lines.append(f"v{name} {name}_src 0 0")
            continue
        lines.append(f"v{name} {name}_src 0 pwl(0 0")
        for index, old, new in points:
            lines.append(f"+ {{tfirst+{index}*twrite}} {'{vdd}' if old else '0'} "
                         f"{{tfirst+{index}*twrite+{EDGE_PS}p}} {'{vdd}' if new else '0'}")
        lines.append("+ )")
    return lines


def words_text():
    """The deck's stimulus file: the write strobe and the code bits of both sequences."""
    table = sequences()
    lines = ["* ---------------------------------------------------------------------------",
             "* glitch_words.sp   slave code words of the glitch bench",
             "* ---------------------------------------------------------------------------",
             "* Generated by python3 benches/glitch.py --words. Edit the generator, not this file.",
             "* Write k starts at tfirst + k twrite, on a CLK rise, and wr_s is high for its",
             f"* first {REQUEST_PERIODS} CLK periods of {WRITE_PERIODS}. The run ends {TAIL_PERIODS} periods after the last write.",
             "* The words move the slave as the logic does, at most two fine LSBs a write,",
             f"* with carries and borrows at K = {LSBS_PER_STEP} LSBs per coarse step.",
             f"* Runs below {SPLIT_MHZ} MHz take the low sequence, the others the high sequence."]
    for name, words in table.items():
        lines += ["*", f"* {name} sequence", "*  write  coarse  fine   crossing"]
        lines += [f"*  {index:5d}  {word[0]:6d}  {word[1]:4d}   {label}" for index, (word, label) in enumerate(words)]
    lines += ["",
              f".param nlow={len(table['low'])} nhigh={len(table['high'])}",
              f".param nwrites={{fclk_mhz < {SPLIT_MHZ} ? nlow : nhigh}}",
              f".param twrite={{{WRITE_PERIODS}*tper}}",
              f".param tfirst={{0.3n+{FIRST_WRITE}*tper}}",
              f".param tstop={{tfirst+nwrites*twrite+{TAIL_PERIODS}*tper}}",
              "",
              f".if (fclk_mhz < {SPLIT_MHZ})",
              *request(table["low"]),
              *sources(table["low"]),
              ".else",
              *request(table["high"]),
              *sources(table["high"]),
              ".endif"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- measurement

def clock_period(time, clk, vdd, window):
    rises = waves.crossings(time, clk, vdd / 2, "rise")
    rises = rises[(rises >= window[0]) & (rises <= window[1])]
    if rises.size < 3:
        raise WaveError("fewer than three CLK rises in the window")
    return float(np.mean(np.diff(rises)))


def pulse_faults(time, value, vdd, period, window):
    """Bad phases and missing pulses of a clock between window[0] and window[1].

    A phase between two crossings of half the supply is bad when it lasts less than 40 % or
    more than 60 % of the period, or when it fails to pass 80 % (high) or 20 % (low) of the
    supply. A phase that lasts k periods more than half a period holds k missing pulses, and so
    does the time from the last crossing to the end of the window. Returns the bad phases, the
    missing pulses and the shortest and longest phase as shares of the period.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = waves.crossings(time, value, vdd / 2, "both")
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    span = window[1] - window[0]
    if edges.size < 2:
        missing = int(round(span / period))
        return 0, missing, float("nan"), float("nan")

    bad = 0
    shares = []
    for first, second in zip(edges[:-1], edges[1:]):
        width = second - first
        inside = value[(time > first) & (time < second)]
        high = inside.size and inside.mean() > vdd / 2
        if inside.size == 0:
            reached = False
        elif high:
            reached = inside.max() > RAIL[1] * vdd
        else:
            reached = inside.min() < RAIL[0] * vdd
        shares.append(width / period)
        if not DUTY[0] <= width / period <= DUTY[1] or not reached:
            bad += 1
    shares = np.asarray(shares)
    missing = int(np.sum(np.maximum(0, np.round(shares - 0.5))))
    missing += int(max(0, np.floor((window[1] - edges[-1]) / period - 0.5)))
    return bad, missing, float(shares.min()), float(shares.max())


def stored_words(time, data, vdd, moments):
    """Coarse and fine code held by the slave's registers at each moment."""
    result = []
    for moment in moments:
        level = {name: int(np.interp(moment, time, data[name]) > vdd / 2)
                 for name in ("q0", "q1", "q2", "g0", "g1", "g2", "g3")}
        coarse = level["q0"] + 2 * level["q1"] + 4 * level["q2"]
        fine = level["g0"] + 2 * level["g1"] + 4 * level["g2"] + 8 * level["g3"]
        result.append((coarse, fine))
    return result


def judge(data, vdd, words, fclk_mhz):
    """Figures of one run from its waves and the words that it wrote."""
    time = data["time"]
    nominal = 1e-6 / fclk_mhz
    first = 0.3e-9 + FIRST_WRITE * nominal
    stop = first + (len(words) * WRITE_PERIODS + TAIL_PERIODS) * nominal
    if time[-1] < stop - nominal:
        raise WaveError(f"the run ends at {time[-1]:.4g} s, before its last write at {stop:.4g} s")
    period = clock_period(time, data["clk"], vdd, (first, stop))
    if abs(period - nominal) > 0.01 * nominal:
        raise WaveError(f"CLK period {period:.4g} s, not {nominal:.4g} s")

    bad, missing, shortest, longest = pulse_faults(time, data["clk90"], vdd, period, (first, stop))
    ends = [first + (index + 1) * WRITE_PERIODS * period - period / 4 for index in range(len(words))]
    held = stored_words(time, data, vdd, ends)
    wrong = sum(got != word for got, (word, _) in zip(held, words))
    # A slave that never left the reset code would still match a word written back to it.
    if all(got != word for got, (word, _) in zip(held, words) if word != BOTTOM):
        raise WaveError("the slave took none of the words")
    return {"runts": bad + missing, "bad_phases": bad, "missing": missing,
            "duty_min_pct": 100 * shortest, "duty_max_pct": 100 * longest,
            "writes": len(words), "wrong_words": wrong}


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description="glitch bench post script")
    parser.add_argument("--words", action="store_true", help="write benches/glitch_words.sp and stop")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--fclk", type=float, default=float(os.environ.get("SIGNOFF_FCLK_MHZ", "533")))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    parser.add_argument("--log", default="run.log")
    args = parser.parse_args(argv)

    if args.words:
        WORDS_FILE.write_text(words_text())
        return 0
    words = sequences()[sequence_for(args.fclk)]
    folder = Path(args.folder)
    try:
        raw = sim.read_wrdata(folder / WAVES, VECTORS)
        result = judge(raw, args.vdd, words, args.fclk)
        log = folder / args.log
        if not log.is_file():
            raise WaveError(f"no log {log}")
        result["cpu_s"] = sum(analysis_seconds(log.read_text(errors="replace")))
    except (sim.SimError, WaveError, OSError) as error:
        print(f"glitch: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
