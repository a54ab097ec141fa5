# ---------------------------------------------------------------------------
# test_ripple_lock.py   converter on a rippled supply and its review script
# ---------------------------------------------------------------------------
import math

import pytest

from benches import ripple_lock
from model import blocks, logic
from model import loop as model_loop

PS = 1e-12


# ---------------------------------------------------------------- an ideal plant
# A flat 10 ps step, a ceiling offset of 10.5 and a 300 ps slow ring at 400 MHz, with every count
# away from a bin edge. The lag source is a whole period behind the start, so it reads
# ceil(2500 / 10 + 10.5) = 261 on a quiet supply, and its 250 laps last 75 ns.

def ideal_plant(noise=None):
    delays = [[(200 + 100 * coarse + 10 * fine) * PS for fine in range(16)] for coarse in range(8)]
    converter = blocks.Converter([10 * PS] * 16, 10.5, 300 * PS, laps=False, window_delay=404 * PS)
    path = blocks.Path(master_extra=255 * PS, ref_skew=4 * PS)
    return blocks.Plant(2.5e-9, converter, blocks.Segment(delays), path, noise=noise or blocks.Noise())


def steady(**sensitivities):
    """20 mV held through the conversion: a 1 Hz ripple at its crest."""
    return blocks.Noise(ripple_supply=20e-3, ripple_frequency=1.0, ripple_phase=math.pi / 2, **sensitivities)


def lag_count(noise):
    value, overflow, _ = ideal_plant(noise).conversion(logic.SEL_LAG, None, 8, 0.0)
    assert not overflow
    return value


def test_quiet_lag_count():
    assert lag_count(blocks.Noise()) == 261


def test_steady_supply_moves_the_step_by_its_sensitivity():
    # 1.5 per volt at 20 mV is a 3 % longer step: ceil(2500 / 10.3 + 10.5) = 254, and 3 % shorter
    # ceil(2500 / 9.7 + 10.5) = 269; twice the sensitivity gives ceil(2500 / 10.6 + 10.5) = 247.
    assert lag_count(steady(step_per_volt=1.5)) == 254
    assert lag_count(steady(step_per_volt=-1.5)) == 269
    assert lag_count(steady(step_per_volt=3.0)) == 247


def test_steady_supply_sees_only_the_step_when_both_rings_move():
    # On a steady supply the slow ring's own term cancels to first order: the scale is
    # (1 - 0.034)(1 + 0.064) = 1.0278, and ceil(2500 / 10.278 + 10.5) = 254 as for the step alone.
    assert lag_count(steady(slow_per_volt=-1.7, step_per_volt=1.5)) == 254


def test_slow_ring_counts_over_the_interval_and_the_ratio_over_the_laps():
    # A 200 MHz ripple from phase 0 averages 2 x 20 / pi = 12.73 mV over the 2.5 ns interval, and
    # nothing over the 75 ns of laps, 15 whole periods. With the slow ring at -1.5 per volt and the
    # step moving with it, the step scale is 1 - 0.0191: ceil(2500 / 9.809 + 10.5) = 266. The step's
    # own sensitivity, with the slow ring still, acts over the laps alone and moves nothing.
    moving = dict(ripple_supply=20e-3, ripple_frequency=200e6)
    assert lag_count(blocks.Noise(slow_per_volt=-1.5, step_per_volt=-1.5, **moving)) == 266
    assert lag_count(blocks.Noise(slow_per_volt=1.5, step_per_volt=1.5, **moving)) == 256
    assert lag_count(blocks.Noise(step_per_volt=-1.5, **moving)) == 261


def test_interval_skew_moves_full_and_window_conversions_apart():
    # -0.5 ns per volt at 20 mV takes 10 ps, one count, off a full conversion; the window figure
    # acts only on window conversions.
    assert lag_count(steady(skew_per_volt=-0.5e-9)) == 260
    assert lag_count(steady(skew_per_volt=0.5e-9)) == 262
    assert lag_count(steady(window_per_volt=-0.5e-9)) == 261
    plant = ideal_plant(steady(window_per_volt=-1.0e-9))
    quiet, _, _ = ideal_plant().conversion(logic.SEL_REF, None, 8, 0.0, window=True)
    moved, _, _ = plant.conversion(logic.SEL_REF, None, 8, 0.0, window=True)
    assert quiet - moved == 2


def test_supply_mean_by_hand():
    noise = blocks.Noise(ripple_supply=20e-3, ripple_frequency=20e6)
    assert noise.supply(0.0, 50e-9) == pytest.approx(0.0, abs=1e-12)
    assert noise.supply(0.0, 25e-9) == pytest.approx(2 * 20e-3 / math.pi)
    assert noise.supply(25e-9, 50e-9) == pytest.approx(-2 * 20e-3 / math.pi)
    assert noise.supply(12.5e-9, 12.5e-9) == pytest.approx(20e-3)


# ---------------------------------------------------------------- lock losses

def ideal_presets():
    return logic.Presets(period=250, trim=9, n_ref=136, step=20, span=10, master=(2, 14), slave=(2, 14))


def test_n_ref_moved_by_the_supply_loses_lock_on_the_full_reference():
    # The full reference reads ceil(1254 / 10 + 10.5) = 136. Both rings 3 % slower on a 1 Hz crest
    # give ceil(1254 / 10.3 + 10.5) = 133, past the one-count rule, so the next full N_ref sets LOL.
    # The quiet run keeps LOCK through the same slots.
    plant = ideal_plant()
    plant.converter.laps = True
    before = model_loop.simulate(plant, presets=ideal_presets(), max_edges=400, locked_slots=2)
    assert before.lock_time is not None and not before.lock_losses
    edges = before.edges + 20 * 16 * 16
    quiet = model_loop.simulate(plant, presets=ideal_presets(), max_edges=edges, locked_slots=10 ** 9)
    assert quiet.lock_losses == []
    rippled = plant.with_blocks(noise=steady(slow_per_volt=1.5, step_per_volt=1.5))
    run = model_loop.simulate(plant, presets=ideal_presets(), max_edges=edges, locked_slots=10 ** 9,
                              drift=(before.edges, rippled))
    losses = [record for when, record in run.lock_losses if when > run.drift_time]
    assert losses and ripple_lock.lol_cause(losses[0]) == "n_ref"
    assert losses[0]["count"] == 133


def test_lol_cause_of_each_conversion():
    def record(sel, win):
        return {"sel": sel, "win": win, "e": 0}
    assert ripple_lock.lol_cause(record(logic.SEL_REF, 0)) == "n_ref"
    assert ripple_lock.lol_cause(record(logic.SEL_REF, 1)) == "window_ref"
    assert ripple_lock.lol_cause(record(logic.SEL_MASTER, 1)) == "master"
    assert ripple_lock.lol_cause(None) == "timeout"


# ---------------------------------------------------------------- supply deck figures

def supply_log(slow=300, fast=290, current=300e-6, full=400, window=800, start=395, swing=1.2):
    lines = [f"pslow = {slow * 20 * PS:e}", f"pfast = {fast * 20 * PS:e}", f"hislow = {swing}", "loslow = 0",
             f"hifast = {swing}", "lofast = 0", f"iring = {-current:e}", f"tfull = {full * PS:e}",
             f"twin = {window * PS:e}", f"tstart = {start * PS:e}"]
    return "\n".join(lines) + "\n"


def test_read_supply_by_hand():
    found = ripple_lock.read_supply(supply_log(), 1.2)
    assert found["slow"] == pytest.approx(300 * PS)
    assert found["step"] == pytest.approx(10 * PS)
    assert found["current"] == pytest.approx(300e-6)
    assert found["window_delay"] == pytest.approx(400 * PS)
    assert found["skew_full"] == pytest.approx(5 * PS)
    assert found["skew_window"] == pytest.approx(405 * PS)


def test_read_supply_missing_or_garbled_fails():
    with pytest.raises(ripple_lock.RippleError):
        ripple_lock.read_supply(supply_log().replace("twin", "twix"), 1.2)
    with pytest.raises(ripple_lock.RippleError):
        ripple_lock.read_supply(supply_log(swing=0.3), 1.2)
    with pytest.raises(ripple_lock.RippleError):
        ripple_lock.read_supply(supply_log(slow=290, fast=300), 1.2)
    with pytest.raises(ripple_lock.RippleError):
        ripple_lock.read_supply("", 1.2)


def test_sensitivities_by_hand_in_both_orders():
    low = ripple_lock.read_supply(supply_log(slow=310, fast=299, window=820), 1.2)
    nominal = ripple_lock.read_supply(supply_log(), 1.2)
    high = ripple_lock.read_supply(supply_log(slow=290, fast=281, window=780), 1.2)
    found = ripple_lock.sensitivities(low, nominal, high, 20e-3)
    # slow: -20 ps over 40 mV on 300 ps; step 9 ps against 11 ps on 10 ps; window -40 ps over 40 mV
    assert found["slow_per_volt"] == pytest.approx(-20 / 0.04 / 300)
    assert found["step_per_volt"] == pytest.approx(-2 / 0.04 / 10)
    assert found["window_per_volt"] == pytest.approx(-40 * PS / 0.04)
    assert found["skew_per_volt"] == pytest.approx(0.0, abs=1e-18)
    swapped = ripple_lock.sensitivities(high, nominal, low, 20e-3)
    assert swapped["slow_per_volt"] == pytest.approx(-found["slow_per_volt"])
    with pytest.raises(ripple_lock.RippleError):
        ripple_lock.sensitivities(low, nominal, high, 0.0)


def test_deck_text_sets_its_params():
    template = ".param dv     = 0\n.param trim   = 8\n"
    text = ripple_lock.deck_text(template, -0.02, 12)
    assert ".param dv     = -0.02" in text and ".param trim   = 12" in text
    with pytest.raises(ripple_lock.RippleError):
        ripple_lock.deck_text(".param trim = 8\n", 0.0, 8)


def test_filter_option_by_hand():
    rings = {"nominal": {"current": 300e-6, "step": 10 * PS}, "step_per_volt": -1.1}
    option = ripple_lock.filter_option(100.0, 200e-12, rings)
    # 7.96 MHz corner, 0.370 of the ripple left at 20 MHz, 30 mV drop, step 3.3 % longer
    assert option["corner_mhz"] == pytest.approx(7.958, rel=1e-3)
    assert option["left"] == pytest.approx(0.3697, rel=1e-3)
    assert option["drop"] == pytest.approx(30e-3)
    assert option["step"] == pytest.approx(10.33 * PS)
    assert option["area_um2"] == pytest.approx(200e-12 / 12.5e-15)


def test_r8_moves_by_hand():
    # N_ref 100 at 533 MHz reads 133.25 at 400 MHz, and 100 / 1.075 = 93.02 with every delay 7.5 % longer
    moves = ripple_lock.r8_moves(100)
    assert moves["frequency"] == pytest.approx(33.25)
    assert moves["drift"] == pytest.approx(6.977, rel=1e-3)
    with pytest.raises(ripple_lock.RippleError):
        ripple_lock.r8_moves(0)


def synthetic_rings(slow_per_volt, step_per_volt):
    nominal = {"slow": 290 * PS, "fast": 280 * PS, "step": 10 * PS, "current": 300e-6, "window_delay": 400 * PS,
               "skew_full": 2 * PS, "skew_window": 402 * PS}
    return {"nominal": nominal, "slow_per_volt": slow_per_volt, "step_per_volt": step_per_volt,
            "skew_per_volt": 0.0, "window_per_volt": 0.0}


def test_locked_run_keeps_lock_on_a_converter_without_supply_sensitivity():
    found = ripple_lock.locked_run("tt", 400, synthetic_rings(0.0, 0.0), master=False, phases=2, reads=3)
    assert found["causes"] == {}
    assert set(found["n_refs"]) == {found["n_ref"]}


def test_locked_run_loses_lock_on_n_ref_with_the_measured_slow_ring():
    found = ripple_lock.locked_run("tt", 400, synthetic_rings(-1.72, -1.10), master=False, phases=2, reads=3)
    assert found["causes"].get("n_ref", 0) > 0
    assert ripple_lock.spread(found["n_refs"]) >= 4


def test_rippled_deck_puts_the_ripple_in_series_with_the_converter_supply():
    text = ripple_lock.rippled_deck("x\n" + ripple_lock.SUPPLY_LINE + "\ny\n", -math.pi / 2)
    assert "vdut   vdd_raw 0 pwl(0 0 1n {vdd})" in text
    assert "vripple vdd_dut vdd_raw sin(0 0.02 2e+07 0 0 270.0000)" in text
    with pytest.raises(ripple_lock.RippleError):
        ripple_lock.rippled_deck("vdut vdd_dut 0 1.2\n", 0.0)


def test_predicted_move_at_the_crest_by_hand():
    # Both rings at -1.5 per volt: only the interval's mean supply counts. Over 1.25 ns at the
    # crest of 20 mV at 20 MHz that mean is 20 mV sin(x)/x with x = 0.157, 19.92 mV, so the step
    # scale is 0.9701 and a 125-count interval reads 3.85 counts more.
    rings = synthetic_rings(-1.5, -1.5)
    x = 2 * math.pi * 20e6 * 1.25e-9
    expected = 125 * (1 / (1 - 1.5 * 0.02 * math.sin(x) / x) - 1)
    assert ripple_lock.predicted_move(rings, 1.25e-9, 0.0, math.pi / 2) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(3.85, abs=0.01)
    assert ripple_lock.predicted_move(rings, 1.25e-9, 0.0, -math.pi / 2) == pytest.approx(-3.63, abs=0.01)
