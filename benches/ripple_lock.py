# ---------------------------------------------------------------------------
# ripple_lock.py   converter supply sensitivity and locked-loop ripple run
# ---------------------------------------------------------------------------
import argparse
import math
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import sim, tdc  # noqa: E402
from model import blocks, logic  # noqa: E402
from model import loop as model_loop  # noqa: E402

ROOT = sim.ROOT
DECK = ROOT / "benches/tdc_supply.sp"
KIT_CELLS = ("sg13g2_dlygate4sd1_1", "sg13g2_buf_4")

# ---------------------------------------------------------------- settings
CORNERS        = ("tt", "ss_hot", "ff_cold")
FREQUENCIES    = (400, 533)
SUPPLY_STEP    = 20e-3
RING_LAPS      = 20             # rises 3 to 23 of the deck's period measures
STEP_WINDOW    = (8e-12, 11e-12)
RIPPLE         = 20e-3          # peak, at the converter's supply
RIPPLE_HZ      = 20e6
TRANSISTOR     = ("tt", 4)      # corner and count of full N_ref conversions on the transistor converter
PHASES         = 16             # ripple phases against the clock, one run each
N_REF_READS    = 40             # full N_ref conversions a run, one every 16th locked slot
SLOT_EDGES     = 16
LOCK_EDGES     = 3000

# Trim that calibration's search selects, and the fitted floor offset at that trim (tdc bench,
# CI sign-off run, schematic).
TRIMS          = {"tt": 8, "ss_hot": 12, "ff_cold": 8}
OFFSETS        = {"tt": 11.114, "ss_hot": 15.657, "ff_cold": 10.870}

# Segment as shortest delay, longest delay and fine span in coarse steps (segment bench, CI
# sign-off run, 533 MHz, schematic). The model's table is linear between them.
SEGMENTS       = {"tt": (166.4e-12, 1029e-12, 1.446), "ss_hot": (239.3e-12, 1449e-12, 1.280),
                  "ff_cold": (121.0e-12, 752.6e-12, 1.651)}

# Slave code that the ripple bench held at each corner and frequency in the CI sign-off run of its
# MASTER_RIPPLE figures, from its earlier table of codes. The master's fixed delay is set so that
# the loop locks there with both segments at that code.
LOCK_CODES     = {("tt", 400): (2, 12), ("tt", 533): (1, 8), ("ss_hot", 400): (1, 5),
                  ("ss_hot", 533): (0, 4), ("ff_cold", 400): (5, 8), ("ff_cold", 533): (3, 6)}

# Peak-to-peak CLK to CLK90 delay under the ripple (ripple bench, CI sign-off run, schematic),
# taken as the master line's peak because the master carries two filtered segments.
MASTER_RIPPLE  = {("tt", 400): 23.8e-12, ("ss_hot", 400): 23.0e-12, ("ff_cold", 400): 20.5e-12,
                  ("tt", 533): 18.0e-12, ("ss_hot", 533): 16.9e-12, ("ff_cold", 533): 16.0e-12}

# R8's cases, as N_ref moves: the clock stepped from 533 to 400 MHz, and every delay, rings too,
# 7.5 % longer in HOLD.
DRIFT          = 0.075

# Filter options on the converter's supply: rppd ohms and MOS capacitor farads. The MOS capacitor
# density is that of the segment's filter, 5 pF on 80 by 5 um.
FILTERS        = ((50.0, 400e-12), (100.0, 200e-12), (100.0, 400e-12), (200.0, 200e-12))
CAP_DENSITY    = 5e-12 / (80e-6 * 5e-6)


class RippleError(RuntimeError):
    pass


# ---------------------------------------------------------------- supply deck

def deck_text(template, dv, trim):
    """The supply deck with its dv and trim lines set."""
    text = template
    for name, value in (("dv", f"{dv:.6g}"), ("trim", str(int(trim)))):
        text, found = re.subn(rf"^\.param {name}\s*=.*$", f".param {name:<6} = {value}", text, flags=re.M)
        if found != 1:
            raise RippleError(f"the supply deck has no single .param {name} line")
    return text


def read_supply(log, vdd):
    """Ring periods and current, window delay and front-end delays of one supply deck."""
    values = sim.measures(log)
    names = ("pslow", "pfast", "hislow", "loslow", "hifast", "lofast", "iring", "tfull", "twin", "tstart")
    missing = [name for name in names if name not in values]
    if missing:
        raise RippleError(f"measure {missing[0]} not printed")
    for ring in ("slow", "fast"):
        if values[f"hi{ring}"] - values[f"lo{ring}"] < 0.8 * vdd:
            raise RippleError(f"the {ring} ring does not oscillate")
    slow, fast = values["pslow"] / RING_LAPS, values["pfast"] / RING_LAPS
    if not 0 < fast < slow:
        raise RippleError(f"fast ring {fast * 1e12:.2f} ps is not faster than the slow ring {slow * 1e12:.2f} ps")
    window = values["twin"] - values["tfull"]
    if not 0 < window < 1e-9:
        raise RippleError(f"window delay {window * 1e12:.1f} ps is not a window delay")
    return {"slow": slow, "fast": fast, "step": slow - fast, "current": -values["iring"],
            "window_delay": window, "skew_full": values["tfull"] - values["tstart"],
            "skew_window": values["twin"] - values["tstart"]}


def sensitivities(low, nominal, high, step):
    """Per-volt figures from the deck at nominal less and plus step: relative for the slow ring
    and the step, seconds for the intervals."""
    if not step > 0:
        raise RippleError("the supply step must be positive")
    span = 2 * step
    return {"slow_per_volt": (high["slow"] - low["slow"]) / span / nominal["slow"],
            "step_per_volt": (high["step"] - low["step"]) / span / nominal["step"],
            "skew_per_volt": (high["skew_full"] - low["skew_full"]) / span,
            "window_per_volt": (high["skew_window"] - low["skew_window"]) / span,
            "delay_per_volt": (high["window_delay"] - low["window_delay"]) / span}


def measure(corner, folder):
    """Supply deck at the corner's supply and a step either side, at the trim calibration selects."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = sim.header(corner)
    vdd = float(re.search(r"^\.param vdd=([0-9.]+)", header, re.M).group(1))
    (folder / "header.spice").write_text("\n".join(line for line in header.splitlines()
                                                   if not line.startswith(".include")) + "\n")
    (folder / "cells.spice").write_text("\n".join((ROOT / f"analog/{name}.spice").read_text()
                                                  for name in ("tdc_ring", "tdc_front")) + sim.kit_cells(KIT_CELLS))
    template = DECK.read_text()
    trim = TRIMS[corner]
    found, cpu = {}, 0.0
    for name, dv in (("low", -SUPPLY_STEP), ("nominal", 0.0), ("high", SUPPLY_STEP)):
        log, seconds = sim.run_timed(deck_text(template, dv, trim), folder, name)
        cpu += seconds
        found[name] = read_supply(log, vdd)
        print(f"{corner}: supply deck {name} ({dv * 1e3:+.0f} mV) took {seconds:.1f} s of CPU", file=sys.stderr)
    step = found["nominal"]["step"]
    if not STEP_WINDOW[0] <= step <= STEP_WINDOW[1]:
        raise RippleError(f"step {step * 1e12:.2f} ps at trim {trim} lies outside calibration's 8 to 11 ps")
    return dict(found, trim=trim, vdd=vdd, cpu_s=cpu,
                **sensitivities(found["low"], found["nominal"], found["high"], SUPPLY_STEP))


# ---------------------------------------------------------------- N_ref on transistors

SUPPLY_LINE = "vdut   vdd_dut 0 pwl(0 0 1n {vdd})"


def rippled_deck(text, phase):
    """The tdc bench's deck with the ripple in series with the converter's own supply."""
    if text.count(SUPPLY_LINE) != 1:
        raise RippleError("the tdc deck has no single converter supply line")
    degrees = math.degrees(phase) % 360
    return text.replace(SUPPLY_LINE, "vdut   vdd_raw 0 pwl(0 0 1n {vdd})\n"
                        f"vripple vdd_dut vdd_raw sin(0 {RIPPLE:.6g} {RIPPLE_HZ:.6g} 0 0 {degrees:.4f})")


def predicted_move(rings, interval, start, phase):
    """Counts that the model moves a conversion of interval starting at start, real-valued."""
    nominal = rings["nominal"]
    noise = blocks.Noise(ripple_supply=RIPPLE, ripple_frequency=RIPPLE_HZ, ripple_phase=phase,
                         slow_per_volt=rings["slow_per_volt"], step_per_volt=rings["step_per_volt"],
                         skew_per_volt=rings["skew_per_volt"])
    converter = blocks.Converter([nominal["step"]] * blocks.TRIM_CODES, 0.0, nominal["slow"])
    plant = blocks.Plant(2.5e-9, converter, segment_table(*SEGMENTS["tt"]), blocks.Path(0.3e-9, 0.0), noise=noise)
    moved, scale = plant.supply_moved(interval, 0, start, False)
    return moved / (nominal["step"] * scale) - interval / nominal["step"]


def transistor_reads(corner, folder, rings, conversions):
    """Full N_ref conversions on the transistor converter, one deck without ripple and one with it,
    the ripple at its crest over the first conversion's interval."""
    folder = Path(folder).resolve()
    netlist = folder / "tdc_cells.spice"
    netlist.write_text("\n".join((ROOT / f"analog/{name}.spice").read_text() for name in tdc.LEAVES)
                       + sim.kit_cells(tdc.kit_names(), None))
    nominal = rings["nominal"]
    tstep = 0.98 * nominal["fast"] / 60
    found, cpu = {}, 0.0
    for name, count in (("quiet", 1), ("rippled", conversions)):
        text, schedule = tdc.deck(folder / "header.spice", netlist, rings["trim"], [tdc.HALF] * count,
                                  nominal["fast"] * 1.05, nominal["step"], tstep, sel="reference")
        phase = math.pi / 2 - 2 * math.pi * RIPPLE_HZ * schedule[0]["start"]
        if name == "rippled":
            text = rippled_deck(text, phase)
        log, seconds = sim.run_timed(text, folder, f"n_ref_{name}", tdc.done_measures(schedule))
        cpu += seconds
        print(f"{corner}: N_ref deck {name} took {seconds:.1f} s of CPU", file=sys.stderr)
        results = tdc.read_batch(log, schedule, rings["vdd"])
        if any(result["overflow"] for result in results):
            raise RippleError(f"an N_ref conversion overflowed in the {name} deck")
        found[name] = [dict(result, start=slot["start"], phase=phase) for result, slot in zip(results, schedule)]
    quiet = found["quiet"][0]["count"]
    for result in found["rippled"]:
        result["move"] = result["count"] - quiet
        result["predicted"] = predicted_move(rings, result["interval"], result["start"], result["phase"])
    return {"quiet": quiet, "reads": found["rippled"], "cpu_s": cpu}


# ---------------------------------------------------------------- model

def segment_table(shortest, longest, fine_span):
    coarse = (longest - shortest) / (logic.COARSE_TOP + fine_span)
    lsb = coarse * fine_span / logic.FINE_TOP
    return blocks.Segment([[shortest + c * coarse + f * lsb for f in range(blocks.FINE)] for c in range(blocks.COARSE)])


def plant(corner, mhz, rings, noise=None):
    """The loop at one corner and frequency: a flat step table at the measured step, the measured
    slow ring and D, the tdc bench's offset, and a master whose fixed delay puts lock at the ripple
    bench's code."""
    period = 1e-6 / mhz
    segment = segment_table(*SEGMENTS[corner])
    code = LOCK_CODES[(corner, mhz)]
    extra = period / 2 - 2 * segment.delay(code)
    if not 0 < extra < period / 2:
        raise RippleError(f"no fixed delay puts lock at {code} at {corner} and {mhz} MHz")
    nominal = rings["nominal"]
    converter = blocks.Converter([nominal["step"]] * blocks.TRIM_CODES, OFFSETS[corner] - 1.0, nominal["slow"],
                                 window_delay=nominal["window_delay"])
    return blocks.Plant(period, converter, segment, blocks.Path(master_extra=extra, ref_skew=0.0),
                        noise=noise or blocks.Noise())


def ripple_noise(rings, corner, mhz, phase, supply=RIPPLE, master=True):
    return blocks.Noise(ripple_supply=supply, ripple_frequency=RIPPLE_HZ, ripple_phase=phase,
                        ripple_delay=MASTER_RIPPLE[(corner, mhz)] if master else 0.0,
                        slow_per_volt=rings["slow_per_volt"], step_per_volt=rings["step_per_volt"],
                        skew_per_volt=rings["skew_per_volt"], window_per_volt=rings["window_per_volt"])


def lol_cause(record):
    """Which conversion lost lock: the full N_ref, a window master or a window reference."""
    if record is None:
        return "timeout"
    if record["sel"] == logic.SEL_REF:
        return "window_ref" if record["win"] else "n_ref"
    return "master"


def locked_run(corner, mhz, rings, supply=RIPPLE, master=True, phases=PHASES, reads=N_REF_READS):
    """Lock without ripple, then the ripple from that edge on, at each phase. Returns N_ref at lock,
    the locked N_ref reads, window references and window errors after the ripple starts, and the
    losses of lock by the conversion that caused them."""
    quiet = plant(corner, mhz, rings)
    before = model_loop.simulate(quiet, max_edges=LOCK_EDGES, locked_slots=2)
    if before.lock_time is None:
        raise RippleError(f"the model did not lock without ripple at {corner} and {mhz} MHz")
    full = [r["count"] for r in before.records if r["sel"] == logic.SEL_REF and not r["win"]]
    found = {"n_ref": full[-1], "n_refs": [], "errors": [], "n_wrs": [], "causes": {}, "runs": phases}
    edges = before.edges + reads * (logic.FULL_SLOT + 1) * SLOT_EDGES
    for index in range(phases):
        noise = ripple_noise(rings, corner, mhz, 2 * math.pi * index / phases, supply, master)
        run = model_loop.simulate(quiet, max_edges=edges, locked_slots=10 ** 9,
                                  drift=(before.edges, quiet.with_blocks(noise=noise)))
        after = [r for r in run.records if r["t"] > run.drift_time and r["lock"]]
        found["n_refs"] += [r["count"] for r in after if r["sel"] == logic.SEL_REF and not r["win"]]
        found["n_wrs"] += [r["count"] for r in after if r["sel"] == logic.SEL_REF and r["win"]]
        found["errors"] += [r["e"] for r in after if r["sel"] == logic.SEL_MASTER and r["win"]]
        for when, record in run.lock_losses:
            if when > run.drift_time:
                cause = lol_cause(record)
                found["causes"][cause] = found["causes"].get(cause, 0) + 1
    return found


def spread(values):
    return (max(values) - min(values)) if values else None


# ---------------------------------------------------------------- mends

def filter_option(resistance, capacitance, rings):
    """Ripple left at 20 MHz, the resistor's drop at the rings' current and the step it gives."""
    corner_hz = 1 / (2 * math.pi * resistance * capacitance)
    nominal = rings["nominal"]
    drop = nominal["current"] * resistance
    return {"corner_mhz": corner_hz * 1e-6, "left": 1 / math.hypot(1, RIPPLE_HZ / corner_hz),
            "drop": drop, "step": nominal["step"] * (1 - rings["step_per_volt"] * drop),
            "area_um2": capacitance / CAP_DENSITY * 1e12}


def r8_moves(n_ref):
    """N_ref's moves in R8's two cases from N_ref at lock: the clock stepped from 533 to 400 MHz,
    and every delay, rings too, 7.5 % longer."""
    if not n_ref > 0:
        raise RippleError("N_ref must be positive")
    return {"frequency": n_ref * (533 / 400 - 1), "drift": n_ref * (1 - 1 / (1 + DRIFT))}


# ---------------------------------------------------------------- report

def main(argv=None):
    parser = argparse.ArgumentParser(description="converter supply sensitivity and the locked loop under ripple")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--folder", default=str(ROOT / "build/review-s1"))
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    started = time.process_time()
    folder = Path(args.folder)
    cpu = 0.0
    status = 0
    try:
        measured = {}
        for corner in corners:
            measured[corner] = measure(corner, folder / corner)
            cpu += measured[corner]["cpu_s"]
    except (sim.SimError, RippleError, OSError) as error:
        print(f"review-s1 failed: {error}", file=sys.stderr)
        return 1

    print("== converter on a stepped supply (supply deck, schematic, free-running rings and front end)")
    print(f"{'corner':8} {'trim':>4} {'dv_mV':>6} {'slow_ps':>9} {'fast_ps':>9} {'step_ps':>8} "
          f"{'d_ps':>8} {'full_ps':>8} {'win_ps':>8} {'iring_uA':>9}")
    for corner, rings in measured.items():
        for name, dv in (("low", -SUPPLY_STEP), ("nominal", 0.0), ("high", SUPPLY_STEP)):
            value = rings[name]
            print(f"{corner:8} {rings['trim']:4d} {dv * 1e3:+6.0f} {value['slow'] * 1e12:9.3f} "
                  f"{value['fast'] * 1e12:9.3f} {value['step'] * 1e12:8.3f} {value['window_delay'] * 1e12:8.2f} "
                  f"{value['skew_full'] * 1e12:8.2f} {value['skew_window'] * 1e12:8.2f} {value['current'] * 1e6:9.1f}")
    print()
    print("Sensitivities, per 20 mV: slow ring and step relative, intervals in ps")
    print(f"{'corner':8} {'slow_%':>8} {'step_%':>8} {'full_ps':>8} {'window_ps':>10} {'d_ps':>8} {'n_ref_counts':>13}")
    for corner, rings in measured.items():
        half = 0.5e-6 / 400 / rings["nominal"]["step"]
        print(f"{corner:8} {rings['slow_per_volt'] * SUPPLY_STEP * 100:+8.3f} "
              f"{rings['step_per_volt'] * SUPPLY_STEP * 100:+8.3f} {rings['skew_per_volt'] * SUPPLY_STEP * 1e12:+8.2f} "
              f"{rings['window_per_volt'] * SUPPLY_STEP * 1e12:+10.2f} {rings['delay_per_volt'] * SUPPLY_STEP * 1e12:+8.2f} "
              f"{-rings['step_per_volt'] * SUPPLY_STEP * half:+13.2f}")
    print("n_ref_counts: N_ref's move at 400 MHz on a steady supply 20 mV up")

    reads = None
    if TRANSISTOR[0] in measured:
        try:
            reads = transistor_reads(TRANSISTOR[0], folder / TRANSISTOR[0], measured[TRANSISTOR[0]], TRANSISTOR[1])
        except (sim.SimError, tdc.MeasureError, RippleError, OSError) as error:
            print(f"review-s1 failed: {error}", file=sys.stderr)
            return 1
        cpu += reads["cpu_s"]
        print()
        print(f"== full N_ref conversions on the transistor converter ({TRANSISTOR[0]}, schematic, tdc bench's deck, "
              f"trim {measured[TRANSISTOR[0]]['trim']}), {RIPPLE * 1e3:.0f} mV peak at {RIPPLE_HZ * 1e-6:.0f} MHz "
              "in series with its supply, at its crest over the first interval")
        print(f"quiet deck: N_ref = {reads['quiet']}")
        print(f"{'start_ns':>9} {'ripple_mV':>10} {'n_ref':>6} {'move':>5} {'model_move':>11}")
        for result in reads["reads"]:
            noise = blocks.Noise(ripple_supply=RIPPLE, ripple_frequency=RIPPLE_HZ, ripple_phase=result["phase"])
            level = noise.supply(result["start"], result["start"] + result["interval"])
            print(f"{result['start'] * 1e9:9.2f} {level * 1e3:+10.1f} {result['count']:6d} {result['move']:+5d} "
                  f"{result['predicted']:+11.2f}")

    print()
    print(f"== locked loop under {RIPPLE * 1e3:.0f} mV peak at {RIPPLE_HZ * 1e-6:.0f} MHz (model, {PHASES} ripple "
          f"phases a point, {N_REF_READS} full N_ref reads a phase)")
    print("inputs: the sensitivities above, step, slow ring and D from the nominal supply deck; trim and offset")
    print("from the tdc bench and the segment from the segment bench (CI sign-off run, schematic); master line")
    print("ripple from the ripple bench's CLK90 peak to peak (CI sign-off run, schematic)")
    print("master: the master line's own ripple is on (1) or off (0); ranges are against N_ref at lock")
    print(f"{'corner':8} {'MHz':>4} {'master':>6} {'n_ref':>6} {'reads':>6} {'n_ref_range':>12} {'spread':>7} "
          f"{'e_range':>8} {'e_spread':>9} {'n_wr_spread':>12} {'lol':>5}  causes")
    results = {}
    for corner in corners:
        for mhz in FREQUENCIES:
            for master in (False, True):
                found = locked_run(corner, mhz, measured[corner], master=master)
                if master:
                    results[(corner, mhz)] = found
                n_refs, errors = found["n_refs"], found["errors"]
                lol = sum(found["causes"].values())
                causes = ", ".join(f"{name} {count}" for name, count in sorted(found["causes"].items())) or "none"
                print(f"{corner:8} {mhz:4d} {int(master):6d} {found['n_ref']:6d} {len(n_refs):6d} "
                      f"{min(n_refs) - found['n_ref']:+6d}..{max(n_refs) - found['n_ref']:+d} {spread(n_refs):7d} "
                      f"{min(errors):+4d}..{max(errors):+d} {spread(errors):9d} {spread(found['n_wrs']):12d} "
                      f"{lol:5d}  {causes}")
                if lol:
                    status = 1

    print()
    print("== mend (a): rppd and MOS capacitor on the converter's supply (model, master ripple on, every point)")
    print("drop: the resistor's drop at the rings' current measured at the corner; step: at the trim, after it")
    print(f"{'ohm':>5} {'pF':>5} {'f_MHz':>6} {'left':>6} {'cap_um2':>8}  {'corner':8} {'drop_mV':>8} {'step_ps':>8} "
          f"{'spread_400':>11} {'spread_533':>11} {'lol':>5}")
    for resistance, capacitance in FILTERS:
        for corner in corners:
            option = filter_option(resistance, capacitance, measured[corner])
            runs = [locked_run(corner, mhz, measured[corner], supply=RIPPLE * option["left"]) for mhz in FREQUENCIES]
            lol = sum(sum(found["causes"].values()) for found in runs)
            print(f"{resistance:5.0f} {capacitance * 1e12:5.0f} {option['corner_mhz']:6.2f} {option['left']:6.3f} "
                  f"{option['area_um2']:8.0f}  {corner:8} {option['drop'] * 1e3:8.1f} {option['step'] * 1e12:8.3f} "
                  f"{spread(runs[0]['n_refs']):11d} {spread(runs[1]['n_refs']):11d} {lol:5d}")

    print()
    print("== mend (b): an N_ref tolerance against R8's moves, counts")
    print("ripple: largest |N_ref - N_ref at lock| above; frequency: 533 to 400 MHz; drift: every delay 7.5 %")
    print("longer; a tolerance k separates them on every read only if ripple <= k < drift - ripple")
    print(f"{'corner':8} {'MHz':>4} {'ripple':>7} {'frequency':>10} {'drift':>6} {'separable':>10}")
    for (corner, mhz), found in results.items():
        moves = r8_moves(found["n_ref"])
        widest = max(abs(n - found["n_ref"]) for n in found["n_refs"])
        frequency = f"{moves['frequency']:.1f}" if mhz == 533 else "-"
        print(f"{corner:8} {mhz:4d} {widest:7d} {frequency:>10} {moves['drift']:6.1f} "
              f"{'yes' if 2 * widest < moves['drift'] else 'no':>10}")

    cpu += time.process_time() - started
    print()
    print(f"cpu_s = {cpu:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
