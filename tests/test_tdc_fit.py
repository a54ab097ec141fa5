# ---------------------------------------------------------------------------
# test_tdc_fit.py   fitted converter: trim pick, prediction, behaviour
# ---------------------------------------------------------------------------
import math
import shutil

import numpy as np
import pytest

from benches import sim, tdc, tdc_fit

# steps of 12.8 ps falling by 0.4 ps a code
STEPS = [(12.8 - 0.4 * code) * 1e-12 for code in range(16)]
OFFSET = 12.25
TRIM = 11
VDD = 1.2


def edge_of(count, trim=TRIM, steps=STEPS, offset=OFFSET):
    """Interval at which the fitted count steps up to count."""
    return (count - offset) * steps[trim]


# ---------------------------------------------------------------- pick_trim

PICK_STEPS = [(12.9 - 0.4 * code) * 1e-12 for code in range(16)]


def test_pick_trim_nearest_step():
    assert tdc_fit.pick_trim(PICK_STEPS) == 7
    assert tdc_fit.pick_trim({"steps": PICK_STEPS}) == 7


def test_pick_trim_both_orders():
    assert tdc_fit.pick_trim(PICK_STEPS[::-1]) == 8
    rising = [8.1e-12, 9.0e-12, 9.6e-12, 10.9e-12] + [12e-12] * 12
    assert tdc_fit.pick_trim(rising) == 2
    assert tdc_fit.pick_trim(rising[:4][::-1] + [12e-12] * 12) == 1


def test_pick_trim_needs_the_window():
    near_but_outside = [7.9e-12] * 8 + [11.1e-12] * 8
    with pytest.raises(tdc_fit.FitError):
        tdc_fit.pick_trim(near_but_outside)
    only_edge = [7.9e-12] * 15 + [10.8e-12]
    assert tdc_fit.pick_trim(only_edge) == 15
    with pytest.raises(tdc_fit.NoCalibration):
        tdc_fit.pick_trim([10.9e-12] * 16)
    assert tdc_fit.pick_trim([8.9e-12] * 15 + [9.0e-12]) == 15
    with pytest.raises(tdc_fit.NoCalibration):
        tdc_fit.pick_trim([8.9e-12] * 16)


def test_pick_trim_outside_the_window_is_no_calibration():
    with pytest.raises(tdc_fit.NoCalibration):
        tdc_fit.pick_trim([12e-12] * 16)
    with pytest.raises(tdc_fit.NoCalibration):
        tdc_fit.pick_trim([7e-12] * 16)


def test_pick_trim_garbled_fails():
    for garbled in (STEPS[:15], STEPS + [9.5e-12], STEPS[:15] + [float("nan")],
                    STEPS[:15] + [-9.5e-12], ["9.5p"] * 16, {"fast": STEPS}, None):
        with pytest.raises(tdc_fit.FitError):
            tdc_fit.pick_trim(garbled)


# ---------------------------------------------------------------- ring log

SLOW = 290.8e-12
FAST = [SLOW - step for step in STEPS]


def ring_log(slow=SLOW, fast=FAST, swing=1.25, drop=()):
    laps = tdc_fit.RING_RISES[1] - tdc_fit.RING_RISES[0]
    lines = []
    for name, period in [("slow", slow)] + [(f"fast{code}", value) for code, value in enumerate(fast)]:
        for kind, value in (("p", laps * period), ("hi", swing), ("lo", -0.02)):
            if f"{kind}{name}" not in drop:
                lines.append(f"{kind}{name:<18}=  {value:.6e}")
    return "\n".join(lines) + "\n"


def test_read_rings_known_steps():
    rings = tdc_fit.read_rings(ring_log(), VDD)
    assert rings["slow"] == pytest.approx(SLOW)
    assert rings["fast"][11] == pytest.approx(FAST[11])
    assert rings["steps"] == pytest.approx(STEPS)


def test_read_rings_slow_and_fast_swapped_fails():
    with pytest.raises(tdc_fit.NoCalibration):
        tdc_fit.read_rings(ring_log(slow=FAST[0] - 1e-12, fast=[SLOW] * 16), VDD)


def test_read_rings_garbled_fails():
    with pytest.raises(tdc_fit.FitError):
        tdc_fit.read_rings(ring_log(swing=0.5), VDD)
    with pytest.raises(tdc_fit.FitError):
        tdc_fit.read_rings(ring_log(drop=("hifast3",)), VDD)
    with pytest.raises(tdc_fit.FitError):
        tdc_fit.read_rings(ring_log(slow=20e-9), VDD)
    with pytest.raises(tdc_fit.ShortRun):
        tdc_fit.read_rings(ring_log(drop=("pfast3",)), VDD)


# ---------------------------------------------------------------- offset log

def offset_log(counts=(54, 54, 55), intervals=(398.07e-12, 401.2e-12, 404.33e-12), slow=290.5e-12,
               fast=281.14e-12, overflow=False, drop=(), short=False):
    win = 1 if short else 0
    schedule, _ = tdc.slots(tdc_fit.fit_intervals(9.5e-12, win, short), 295e-12, 9.5e-12, win)
    laps = tdc_fit.INSITU_RISES[1] - tdc_fit.INSITU_RISES[0]
    values = {"pslow": laps * slow, "pfast": laps * fast}
    for index, slot in enumerate(schedule):
        values |= {f"ts{index}": slot["start"], f"tp{index}": slot["start"] + 0.399e-9,
                   f"td{index}": slot["start"] + 17.8e-9, f"ovs{index}": VDD if overflow else 0.0,
                   f"dls{index}": 0.0, f"tgo{index}": intervals[index],
                   f"taf{index}": slot["end"], f"tdf{index}": slot["end"] + 3.07e-9 - 0.01e-9 * index}
        values |= {f"q{bit}s{index}": VDD * ((counts[index] >> bit) & 1) for bit in range(10)}
    text = "\n".join(f"{name:<20}=  {value:.9e}" for name, value in values.items() if name not in drop)
    return text + "\n", schedule


def test_fit_intervals_span_one_step():
    intervals = tdc_fit.fit_intervals(9e-12)
    assert len(intervals) == tdc_fit.FIT_POINTS == 3
    assert intervals[0] == tdc_fit.FIT_INTERVAL and intervals[-1] == pytest.approx(0.4e-9 + 6e-12)
    with pytest.raises(tdc_fit.FitError):
        tdc_fit.fit_intervals(0.0)


def test_fit_intervals_short_window_follows():
    intervals = tdc_fit.fit_intervals(9e-12, 1, short=True)
    assert intervals[:3] == pytest.approx([0.0, 3e-12, 6e-12])
    assert intervals[3] == pytest.approx(-tdc_fit.SHORT_COUNTS * 9e-12)
    with pytest.raises(tdc_fit.FitError):
        tdc_fit.fit_intervals(9e-12, 0, short=True)


def test_read_offset_short_window_in_and_out_of_law():
    # 9.36 ps inside the converter and the offset of the known answer, 11.49 counts: 246.07 ps
    # reads floor(26.29 + 11.49) = 37, and 40 is three counts off that law
    intervals = (398.07e-12, 401.2e-12, 404.33e-12, 246.07e-12)
    log, schedule = offset_log(counts=(54, 54, 55, 37), intervals=intervals, short=True)
    found = tdc_fit.read_offset(log, schedule, VDD, 9.6e-12, short=True)
    step = 290.5e-12 - 281.14e-12
    assert found["offset"] == pytest.approx(tdc_fit.bin_offset([54, 54, 55], intervals[:3], step))
    assert found["short_interval"] == pytest.approx(246.07e-12)
    log, schedule = offset_log(counts=(54, 54, 55, 40), intervals=intervals, short=True)
    with pytest.raises(tdc_fit.FitError):
        tdc_fit.read_offset(log, schedule, VDD, 9.6e-12, short=True)


def test_bin_offset_known_answer():
    # 10 ps steps: 52 at 40.0 steps allows [12, 13), 52 at 40.33 allows [11.67, 12.67) and 53 at
    # 40.66 allows [12.34, 13.34), so the common range is [12.34, 12.67) and its middle 12.505
    step = 10e-12
    counts, intervals = [52, 52, 53], [400e-12, 403.3e-12, 406.6e-12]
    assert tdc_fit.bin_offset(counts, intervals, step) == pytest.approx(12.505)
    assert tdc_fit.bin_offset(counts[::-1], intervals[::-1], step) == pytest.approx(12.505)
    # one conversion alone leaves its whole bin, centred
    assert tdc_fit.bin_offset([52], [400e-12], step) == pytest.approx(12.5)


def test_bin_offset_inconsistent_counts_take_the_mean_centre():
    step = 10e-12
    counts, intervals = [52, 54], [400e-12, 401e-12]
    expected = ((52 - 40 + 0.5) + (54 - 40.1 + 0.5)) / 2
    assert tdc_fit.bin_offset(counts, intervals, step) == pytest.approx(expected)


def test_bin_offset_garbled_fails():
    with pytest.raises(tdc_fit.FitError):
        tdc_fit.bin_offset([], [], 10e-12)
    with pytest.raises(tdc_fit.FitError):
        tdc_fit.bin_offset([52, 53], [400e-12], 10e-12)
    with pytest.raises(tdc_fit.FitError):
        tdc_fit.bin_offset([52], [float("nan")], 10e-12)
    with pytest.raises(tdc_fit.FitError):
        tdc_fit.bin_offset([52], [400e-12], 0.0)


def test_read_offset_known_answer():
    log, schedule = offset_log()
    found = tdc_fit.read_offset(log, schedule, VDD, 9.6e-12)
    step = 290.5e-12 - 281.14e-12
    assert found["step"] == pytest.approx(step)
    assert found["count"] == 54 and found["counts"] == [54, 54, 55]
    assert found["interval"] == pytest.approx(398.07e-12)
    assert found["offset"] == pytest.approx(tdc_fit.bin_offset([54, 54, 55],
                                                                [398.07e-12, 401.2e-12, 404.33e-12], step))
    # every count lands in its bin at the fitted offset
    for count, interval in zip(found["counts"], found["intervals"]):
        assert math.floor(interval / step + found["offset"]) == count
    assert found["done_fall"] == pytest.approx(3.07e-9)


def test_read_offset_rings_swapped_fails():
    log, schedule = offset_log(slow=281.14e-12, fast=290.5e-12)
    with pytest.raises(tdc_fit.FitError):
        tdc_fit.read_offset(log, schedule, VDD, 9.6e-12)


def test_read_offset_garbled_fails():
    for kwargs in ({"overflow": True}, {"drop": ("tgo1",)}, {"drop": ("pfast",)},
                   {"intervals": (398e-12, 2e-9, 404e-12)}, {"slow": 300e-12}):
        log, schedule = offset_log(**kwargs)
        with pytest.raises((tdc_fit.FitError, tdc.MeasureError)):
            tdc_fit.read_offset(log, schedule, VDD, 9.6e-12)
    for name in ("tdf0", "taf2"):
        log, schedule = offset_log(drop=(name,))
        with pytest.raises(tdc.MeasureError):
            tdc_fit.read_offset(log, schedule, VDD, 9.6e-12)
    log, schedule = offset_log(drop=("td1",))
    with pytest.raises(tdc.MeasureError):
        tdc_fit.read_offset(log, schedule, VDD, 9.6e-12)


# ---------------------------------------------------------------- offset deck step

def fake_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} a b\n.ends\n" for name in tdc.LEAVES))
    return netlist


def write_raw(path, time, go_slow):
    head = ("Title: step check\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
            f"No. Points: {len(time)}\nVariables:\n\t0\ttime\ttime\n\t1\tv(xdut.go_slow)\tvoltage\nBinary:\n")
    data = np.column_stack([np.asarray(time, dtype="<f8"), np.asarray(go_slow, dtype="<f8")])
    path.write_bytes(head.encode("latin-1") + data.tobytes())


def test_offset_deck_forces_the_step_only_while_converting(tmp_path):
    rings = {"steps": STEPS, "fast": FAST, "slow": SLOW}
    text, schedule = tdc_fit.offset_deck(tmp_path / "h.spice", fake_netlist(tmp_path), TRIM, rings, short=True,
                                         raw="fit_offset.raw")
    stop = schedule[-1]["end"] + tdc.READY + 0.3e-9
    assert f".tran 5e-11 {stop:.6g} 0 5e-11" in text.splitlines()
    assert f"tforce={FAST[TRIM] / tdc.FORCE_DIVISOR:.6g}" in text
    assert ".option klu" in text and "write fit_offset.raw v(xdut.go_slow)" in text
    assert len(schedule) == 4 and "tgo3 trig v(xdut.go_slow)" in text and "pfast trig v(xdut.fast)" in text
    # the measures sit before the analysis, and the control block after it
    lines = text.splitlines()
    tran = lines.index(f".tran 5e-11 {stop:.6g} 0 5e-11")
    assert all(lines.index(line) < tran for line in lines if line.startswith(".meas"))
    assert lines.index(".control") > tran


def test_window_slots_leave_room_for_two_slow_laps():
    # 290.8 ps slow laps give 581.6 ps of room, and the slot of the master falling with clk_c ends
    # 1.1 times that many steps of 9.5 ps, 15 counts more and 4 ns later than its start
    assert tdc_fit.window_room({"slow": SLOW}) == pytest.approx(581.6e-12)
    assert tdc_fit.window_room({"slow": 500e-12}) == tdc.WINDOW_DELAY_MAX
    rings = {"steps": STEPS, "fast": FAST, "slow": SLOW}
    schedule, _ = tdc.slots([0.0], 295e-12, 9.5e-12, 1, tdc_fit.window_room(rings))
    counts = 1.1 * 581.6e-12 / 9.5e-12 + 15
    assert schedule[0]["end"] - schedule[0]["start"] == pytest.approx(counts * 295e-12 + 4e-9)
    for garbled in ({}, {"slow": float("nan")}, {"slow": 20e-9}, None):
        with pytest.raises(tdc_fit.FitError):
            tdc_fit.window_room(garbled)


def test_largest_step_known_answer(tmp_path):
    # 4 ps while go_slow is high and 50 ps elsewhere; fast rings of 281 ps allow 4.68 ps
    time = np.array([0, 50, 100, 104, 108, 112, 116, 166]) * 1e-12
    write_raw(tmp_path / "ok.raw", time, [0, 0, 0, 1.2, 1.2, 1.2, 0, 0])
    assert tdc_fit.largest_step(tmp_path / "ok.raw", 1.2, 281e-12) == pytest.approx(4e-12)
    # the same steps with the rings still running into the 50 ps step fail
    write_raw(tmp_path / "late.raw", time, [0, 0, 0, 1.2, 1.2, 1.2, 1.2, 0])
    with pytest.raises(tdc_fit.FitError):
        tdc_fit.largest_step(tmp_path / "late.raw", 1.2, 281e-12)
    # 4 ps is over the sixtieth of a 230 ps ring
    with pytest.raises(tdc_fit.FitError):
        tdc_fit.largest_step(tmp_path / "ok.raw", 1.2, 230e-12)


def test_largest_step_garbled_fails(tmp_path):
    with pytest.raises(sim.SimError):
        tdc_fit.largest_step(tmp_path / "none.raw", 1.2, 281e-12)
    write_raw(tmp_path / "idle.raw", [0, 50e-12, 100e-12], [0, 0, 0])
    with pytest.raises(tdc_fit.FitError):
        tdc_fit.largest_step(tmp_path / "idle.raw", 1.2, 281e-12)
    (tmp_path / "cut.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 9\nFlags: real\n"
                                       b"Variables:\n\t0\ttime\ttime\n\t1\tv(xdut.go_slow)\tvoltage\nBinary:\n")
    with pytest.raises(sim.SimError):
        tdc_fit.largest_step(tmp_path / "cut.raw", 1.2, 281e-12)


# ---------------------------------------------------------------- predict

FIT = {"steps": STEPS, "offset": OFFSET}


def test_predict_known_counts():
    assert tdc_fit.predict(FIT, TRIM, edge_of(60) - 0.3e-12) == 59
    assert tdc_fit.predict(FIT, TRIM, edge_of(60) + 0.3e-12) == 60
    assert tdc_fit.predict(FIT, TRIM, 0.4e-9) == math.floor(0.4e-9 / 8.4e-12 + OFFSET)
    assert tdc_fit.predict(FIT, 0, 1.25e-9) == 109


def test_predict_step_table_in_both_orders():
    reverse = {"steps": STEPS[::-1], "offset": OFFSET}
    for interval in (0.4e-9, 1.25e-9, 2.5e-9):
        assert tdc_fit.predict(reverse, 15 - TRIM, interval) == tdc_fit.predict(FIT, TRIM, interval)
    assert tdc_fit.predict(FIT, 0, 1e-9) < tdc_fit.predict(FIT, 15, 1e-9)


def test_predict_swapped_and_overflowing_intervals():
    assert tdc_fit.predict(FIT, TRIM, -0.4e-9) == 0
    assert tdc_fit.predict(FIT, TRIM, edge_of(1023) + 1e-12) == 1023
    assert tdc_fit.predict(FIT, TRIM, edge_of(1024) + 1e-12) == 1024


def test_predict_garbled_fails():
    for fit, trim, interval in ((FIT, 16, 1e-9), (FIT, -1, 1e-9), (FIT, 9.0, 1e-9), (FIT, True, 1e-9),
                                (FIT, TRIM, float("nan")), (FIT, TRIM, "1n"),
                                ({"steps": STEPS}, TRIM, 1e-9),
                                ({"steps": STEPS[:15], "offset": 12}, TRIM, 1e-9),
                                ({"steps": STEPS, "offset": float("inf")}, TRIM, 1e-9)):
        with pytest.raises(tdc_fit.FitError):
            tdc_fit.predict(fit, trim, interval)


def test_instance_params_round_trip():
    text = tdc_fit.instance_params(FIT)
    values = dict(item.split("=") for item in text.split())
    assert len(values) == 18
    assert float(values["step11"]) == pytest.approx(8.4e-12)
    assert float(values["offset"]) == pytest.approx(OFFSET)
    assert float(values["tdone"]) == pytest.approx(1e-9)
    with pytest.raises(tdc_fit.FitError):
        tdc_fit.instance_params(FIT, done_delay=8e-9)


# ---------------------------------------------------------------- behavioural converter

EDGE = 40e-12
SLOT = 16e-9


def converter_deck():
    """Four conversions on the behavioural converter alone: both sides of a bin edge, a stop
    that never comes, and the stop before the start."""
    cases = [("below", edge_of(60) - 0.3e-12), ("above", edge_of(60) + 0.3e-12),
             ("nostop", None), ("swapped", -0.4e-9)]
    reset, slow, fast = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)]
    measures = []

    def step(points, when, level):
        points += [(when, points[-1][1]), (when + EDGE, level)]

    for index, (name, interval) in enumerate(cases):
        base = index * SLOT
        start = base + 2e-9
        step(reset, base + 1e-9, 1)
        step(slow, start, 1)
        if interval is not None:
            step(fast, start + interval, 1)
        step(slow, base + 13e-9, 0)
        if interval is not None:
            step(fast, base + 13e-9, 0)
        step(reset, base + 14e-9, 0)
        sample = base + 12.5e-9
        if interval is not None:
            measures.append(f".meas tran gf_{name} when v(go_fast)=0.6 rise=1 td={base:.6g}")
        measures += [f".meas tran dn_{name} when v(done)=0.6 rise=1 td={base:.6g}",
                     f".meas tran ov_{name} find v(ovf) at={sample:.6g}",
                     f".meas tran dl_{name} find v(done) at={base + 15e-9:.6g}"]
        measures += [f".meas tran q{bit}_{name} find v(q{bit}) at={sample:.6g}" for bit in range(10)]
        measures += [f".meas tran qd{bit}_{name} find v(q{bit}) when v(done)=0.6 rise=1 td={base:.6g}"
                     for bit in range(10)]
        measures.append(f".meas tran od_{name} find v(ovf) when v(done)=0.6 rise=1 td={base:.6g}")

    def pwl(points):
        return " ".join(f"{when:.6g} {level * VDD:g}" for when, level in points)

    steps = " ".join(f"step{code}={value:.6g}" for code, value in enumerate(STEPS))
    lines = ["* behavioural converter alone", f".include {tdc_fit.FITTED}", f"vdd vdd 0 {VDD}",
             f"vrb rst_b 0 pwl({pwl(reset)})", f"vgs go_slow 0 pwl({pwl(slow)})",
             f"vgf go_fast 0 pwl({pwl(fast)})",
             *(f"vt{bit} t{bit} 0 {VDD if (TRIM >> bit) & 1 else 0}" for bit in range(4)),
             "xconv go_slow go_fast rst_b t0 t1 t2 t3 halt q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 ovf done vdd 0",
             f"+ tdc_fitted_conv {steps} offset={OFFSET} tdone=1n",
             *measures, ".option method=trap", f".tran 10p {len(cases) * SLOT:.6g} 0 50p", ".end"]
    return "\n".join(lines) + "\n", [name for name, _ in cases]


@pytest.fixture(scope="module")
def conversions(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text, names = converter_deck()
    log = sim.run(text, tmp_path_factory.mktemp("tdc_fitted"), "converter")
    values = sim.measures(log)
    found = {}
    for name in names:
        found[name] = {
            "count": tdc.decode([values[f"q{bit}_{name}"] / VDD for bit in range(10)]),
            "at_done": [values[f"qd{bit}_{name}"] / VDD for bit in range(10)] + [values[f"od_{name}"] / VDD],
            "ovf": values[f"ov_{name}"] / VDD,
            "done": values[f"dn_{name}"],
            "done_after_reset": values[f"dl_{name}"] / VDD,
            "stop": values.get(f"gf_{name}"),
        }
    return found


def test_bin_edge_splits_by_one(conversions):
    assert conversions["below"]["count"] == 59
    assert conversions["above"]["count"] == 60
    assert conversions["below"]["ovf"] < 0.1 and conversions["above"]["ovf"] < 0.1


def test_stop_that_never_comes_overflows(conversions):
    assert conversions["nostop"]["ovf"] > 0.9
    assert conversions["nostop"]["count"] == 0
    assert 2 * SLOT < conversions["nostop"]["done"] < 3 * SLOT


def test_done_within_its_delay(conversions):
    for name in ("below", "above", "swapped"):
        delay = conversions[name]["done"] - conversions[name]["stop"]
        assert 0.9e-9 < delay <= 1e-9, name


def test_bits_settled_before_done(conversions):
    for name, found in conversions.items():
        levels = np.array(found["at_done"])
        assert np.all((levels < 0.05) | (levels > 0.95)), name
        assert found["done_after_reset"] < 0.1, name


def test_swapped_start_and_stop_reads_small(conversions):
    assert conversions["swapped"]["count"] <= math.ceil(OFFSET)
    assert conversions["swapped"]["ovf"] < 0.1


# ---------------------------------------------------------------- ring deck step

def test_ring_rerun_steps_under_the_sixtieth(monkeypatch, tmp_path):
    # fast rings of 250 ps want 4.1667 ps, under the first run's 4.2 ps
    fast = [250e-12 + 0.4e-12 * code for code in range(16)]
    steps_taken = []

    def fake_run(deck, folder, name, allow_failed=()):
        tran = [line for line in deck.splitlines() if line.startswith(".tran")][0]
        steps_taken.append(float(tran.split()[1]))
        return ring_log(slow=262e-12, fast=fast), 1.0

    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.32\n")
    monkeypatch.setattr(tdc_fit, "_run", fake_run)
    rings = tdc_fit.ring_steps(header, tmp_path / "cells.spice", tmp_path)
    assert steps_taken[0] == pytest.approx(tdc_fit.RING_TMAX)
    assert len(steps_taken) == 2
    assert steps_taken[1] == pytest.approx(0.98 * 250e-12 / 60, rel=1e-3)
    assert rings["tmax"] <= 250e-12 / 60


def test_rings_at_listed_trims_keep_the_measured_step(monkeypatch, tmp_path):
    # drifted rings 2 % slower: the slow ring and fast ring 10 are run, and the table that the loop
    # relocks with at trim 10 is the measured step moved by the fit's own shift
    decks = []

    def fake_run(deck, folder, name, allow_failed=()):
        decks.append(deck)
        return ring_log(slow=1.02 * SLOW, fast=[1.02 * period + (0.3e-12 if code == 10 else 0.0)
                                                 for code, period in enumerate(FAST)]), 1.0

    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setattr(tdc_fit, "_run", fake_run)
    fit = {"fast_periods": FAST, "ring_steps": STEPS, "converter_step": STEPS[10] - 0.25e-12, "trim": 10}
    rings = tdc_fit.ring_steps(header, tmp_path / "cells.spice", tmp_path, [fit["trim"]], fit)
    assert "xfast10 " in decks[0] and "xfast3 " not in decks[0] and "xslow " in decks[0]
    assert rings["measured"] == [10] and len(rings["steps"]) == len(rings["fast"]) == 16
    measured = 1.02 * SLOW - (1.02 * FAST[10] + 0.3e-12)
    assert rings["steps"][10] == pytest.approx(measured)
    shift = fit["converter_step"] - fit["ring_steps"][10]
    assert rings["steps"][10] + shift == pytest.approx(measured - 0.25e-12)
    # the other codes scale with the measured ring
    ratio = (1.02 * FAST[10] + 0.3e-12) / FAST[10]
    assert rings["fast"][3] == pytest.approx(FAST[3] * ratio)
    assert rings["steps"][3] == pytest.approx(1.02 * SLOW - FAST[3] * ratio)


def test_rings_at_listed_trims_need_a_reference(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setattr(tdc_fit, "_run", lambda *args: (ring_log(), 1.0))
    for trims, reference in (([10], None), ([10], {"fast_periods": FAST[:15]}), ([], {"fast_periods": FAST}),
                             ([16], {"fast_periods": FAST}), ([True], {"fast_periods": FAST})):
        with pytest.raises(tdc_fit.FitError):
            tdc_fit.ring_steps(header, tmp_path / "cells.spice", tmp_path, trims, reference)
    # all 16 listed need no reference and measure every ring
    rings = tdc_fit.ring_steps(header, tmp_path / "cells.spice", tmp_path, range(16))
    assert rings["steps"] == pytest.approx(STEPS)
