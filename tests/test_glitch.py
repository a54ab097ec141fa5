# ---------------------------------------------------------------------------
# test_glitch.py   glitch bench sequences and pulse measurement
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from benches import glitch
from benches.waves import WaveError
from test_clkpath import definitions, instantiated, statements

VDD = 1.2
PERIOD = 2.0e-9
CASES = Path(__file__).resolve().parent / "cases"


def clock(edges, stop, start_high=False, step=2e-12, edge=30e-12, low=0.0, high=VDD):
    """Samples of a clock with linear edges of the given width centred on the edge times."""
    time = np.arange(0, stop, step)
    value = np.full(time.shape, high if start_high else low)
    level = start_high
    for moment in edges:
        ramp = np.clip((time - moment) / edge + 0.5, 0, 1)
        after = low + (high - low) * ((1 - ramp) if level else ramp)
        value = np.where(time >= moment - edge / 2, after, value)
        level = not level
    return time, value


def square(cycles=20, duty=0.5, delay=0.3e-9):
    return sorted([delay + k * PERIOD for k in range(cycles)] + [delay + (k + duty) * PERIOD for k in range(cycles)])


WINDOW = (1e-9, 19 * PERIOD)


# ---------------------------------------------------------------- pulses

def test_clean_clock_has_no_fault():
    time, value = clock(square(), 20 * PERIOD)
    bad, missing, shortest, longest = glitch.pulse_faults(time, value, VDD, PERIOD, WINDOW)
    assert (bad, missing) == (0, 0)
    assert shortest == pytest.approx(0.5, abs=0.002)
    assert longest == pytest.approx(0.5, abs=0.002)


def test_duty_inside_the_band_passes_and_outside_fails():
    time, value = clock(square(duty=0.45), 20 * PERIOD)
    assert glitch.pulse_faults(time, value, VDD, PERIOD, WINDOW)[:2] == (0, 0)
    time, value = clock(square(duty=0.38), 20 * PERIOD)
    bad, missing, shortest, longest = glitch.pulse_faults(time, value, VDD, PERIOD, WINDOW)
    assert bad >= 35 and missing == 0
    assert shortest == pytest.approx(0.38, abs=0.002)
    assert longest == pytest.approx(0.62, abs=0.002)


def test_one_short_pulse_makes_two_bad_phases():
    edges = square()
    edges[17] -= 0.2 * PERIOD
    time, value = clock(edges, 20 * PERIOD)
    bad, missing, shortest, longest = glitch.pulse_faults(time, value, VDD, PERIOD, WINDOW)
    assert (bad, missing) == (2, 0)
    assert shortest == pytest.approx(0.3, abs=0.002)
    assert longest == pytest.approx(0.7, abs=0.002)


@pytest.mark.parametrize("first", [7, 27])
def test_shortest_and_longest_found_in_either_order(first):
    edges = square()
    edges[first] -= 0.05 * PERIOD
    edges[34 - first] += 0.08 * PERIOD
    time, value = clock(edges, 20 * PERIOD)
    _, _, shortest, longest = glitch.pulse_faults(time, value, VDD, PERIOD, WINDOW)
    assert shortest == pytest.approx(0.42, abs=0.002)
    assert longest == pytest.approx(0.58, abs=0.002)


def test_missing_pulse_is_counted():
    edges = square()
    del edges[20:22]
    time, value = clock(edges, 20 * PERIOD)
    bad, missing, _, longest = glitch.pulse_faults(time, value, VDD, PERIOD, WINDOW)
    assert (bad, missing) == (1, 1)
    assert longest == pytest.approx(1.5, abs=0.002)


def test_clock_that_stops_counts_the_rest_as_missing():
    edges = square()[:20]
    time, value = clock(edges, 20 * PERIOD)
    bad, missing, _, _ = glitch.pulse_faults(time, value, VDD, PERIOD, WINDOW)
    assert bad == 0
    assert missing == pytest.approx((WINDOW[1] - edges[-1]) / PERIOD - 0.5, abs=1)


def test_dead_clock_is_all_missing():
    time = np.arange(0, 20 * PERIOD, 2e-12)
    bad, missing, _, _ = glitch.pulse_faults(time, np.zeros_like(time), VDD, PERIOD, WINDOW)
    assert bad == 0
    assert missing == round((WINDOW[1] - WINDOW[0]) / PERIOD)


def test_pulse_short_of_the_rail_is_a_runt():
    edges = square()
    time, full = clock(edges, 20 * PERIOD)
    _, weak = clock(edges, 20 * PERIOD, high=0.85)
    value = np.where((time > edges[16] - 0.1e-9) & (time < edges[17] + 0.1e-9), weak, full)
    bad, missing, _, _ = glitch.pulse_faults(time, value, VDD, PERIOD, WINDOW)
    assert (bad, missing) == (1, 0)


def test_clock_period_of_a_known_clock():
    time, value = clock(square(), 20 * PERIOD)
    assert glitch.clock_period(time, value, VDD, WINDOW) == pytest.approx(PERIOD, rel=1e-4)


def test_clock_period_without_edges_fails():
    time = np.arange(0, 20 * PERIOD, 2e-12)
    with pytest.raises(WaveError):
        glitch.clock_period(time, np.zeros_like(time), VDD, WINDOW)


# ---------------------------------------------------------------- stored words

def register(word, moments):
    coarse, fine = word
    levels = {f"q{bit}": coarse >> bit & 1 for bit in range(3)} | {f"g{bit}": fine >> bit & 1 for bit in range(4)}
    time = np.array(moments)
    return time, {name: np.full(time.shape, VDD * level) for name, level in levels.items()}


@pytest.mark.parametrize("word", [(0, 0), (5, 9), (2, 14), (7, 15)])
def test_stored_word_read_back(word):
    time, data = register(word, [0.0, 1e-9])
    assert glitch.stored_words(time, data, VDD, [0.5e-9]) == [word]


def run_waves(words, taken=None, fclk_mhz=533.0, cycles_short=0):
    """Waves of an ideal run: a clean CLK and CLK90 and registers that take each word a
    period after its write, or the word of taken where that is given."""
    period = 1e-6 / fclk_mhz
    first = 0.3e-9 + glitch.FIRST_WRITE * period
    stop = first + (len(words) * glitch.WRITE_PERIODS + glitch.TAIL_PERIODS - cycles_short) * period
    cycles = int(stop / period) + 2
    edges = sorted([0.3e-9 + k * period for k in range(cycles)] + [0.3e-9 + (k + 0.5) * period for k in range(cycles)])
    time, clk = clock(edges, stop, step=5e-12)
    _, clk90 = clock([edge + 0.6e-9 for edge in edges], stop, step=5e-12)
    data = {"time": time, "clk": clk, "clk90": clk90, "wr_s": 0 * time, "we_s": 0 * time}
    for name in ("q0", "q1", "q2", "g0", "g1", "g2", "g3"):
        data[name] = np.zeros_like(time)
    for index, (word, _) in enumerate(words):
        held = taken[index] if taken else word
        begin = first + (index * glitch.WRITE_PERIODS + 1) * period
        _, levels = register(held, [0.0])
        for name, level in levels.items():
            data[name] = np.where(time >= begin, level[0], data[name])
    return data


def test_judge_of_an_ideal_run():
    words = glitch.sequences()["high"]
    result = glitch.judge(run_waves(words), VDD, words, 533.0)
    assert result["runts"] == 0
    assert result["wrong_words"] == 0
    assert result["writes"] == len(words)
    assert result["duty_min_pct"] == pytest.approx(50, abs=0.5)


def test_judge_sums_runt_phases_and_missing_pulses():
    words = glitch.sequences()["high"]
    data = run_waves(words)
    time = data["time"]
    period = 1e-6 / 533.0
    gap = (time > 40 * period) & (time < 41.2 * period)
    data["clk90"] = np.where(gap, 0.0, data["clk90"])
    result = glitch.judge(data, VDD, words, 533.0)
    assert (result["bad_phases"], result["missing"]) == (1, 1)
    assert result["runts"] == 2


def test_judge_counts_wrong_words():
    words = glitch.sequences()["low"]
    taken = [word for word, _ in words]
    taken[4] = (7, 0)
    taken[9] = (0, 0)
    result = glitch.judge(run_waves(words, taken, 400.0), VDD, words, 400.0)
    assert result["wrong_words"] == 2


def test_judge_fails_when_no_word_was_taken():
    words = glitch.sequences()["low"]
    with pytest.raises(WaveError):
        glitch.judge(run_waves(words, [(0, 0)] * len(words), 400.0), VDD, words, 400.0)


def test_judge_fails_on_a_short_run():
    words = glitch.sequences()["high"]
    with pytest.raises(WaveError):
        glitch.judge(run_waves(words, cycles_short=12), VDD, words, 533.0)


def test_judge_fails_at_the_wrong_frequency():
    words = glitch.sequences()["high"]
    with pytest.raises(WaveError):
        glitch.judge(run_waves(words, fclk_mhz=533.0), VDD, words, 520.0)


# ---------------------------------------------------------------- step rule

def test_carry_and_borrow_move_one_lsb():
    assert glitch.up((3, 15)) == (4, 16 - glitch.LSBS_PER_STEP)
    assert glitch.down((3, 0)) == (2, glitch.LSBS_PER_STEP - 1)
    assert glitch.up((3, 9)) == (3, 10)
    assert glitch.down((3, 9)) == (3, 8)
    for word in [(coarse, fine) for coarse in range(8) for fine in range(16)]:
        if word != glitch.TOP:
            assert glitch.position(glitch.up(word)) == glitch.position(word) + 1
        if word != glitch.BOTTOM:
            assert glitch.position(glitch.down(word)) == glitch.position(word) - 1


@pytest.mark.parametrize("lsbs", [9, 12])
def test_carry_and_borrow_follow_the_lsbs_per_step(lsbs):
    assert glitch.up((2, 15), lsbs) == (3, 16 - lsbs)
    assert glitch.down((2, 0), lsbs) == (1, lsbs - 1)


def test_codes_saturate_at_the_ends():
    with pytest.raises(ValueError):
        glitch.up(glitch.TOP)
    with pytest.raises(ValueError):
        glitch.down(glitch.BOTTOM)


def test_slave_copies_a_target_within_two_lsbs():
    assert glitch.slave_move((2, 14), (3, 6)) == (3, 6)
    assert glitch.slave_move((2, 14), (3, 7)) == (3, 6)
    assert glitch.slave_move((3, 1), (2, 9)) == (2, 9)
    assert glitch.slave_move((3, 1), (2, 8)) == (2, 9)
    assert glitch.slave_move((3, 8), (3, 8)) == (3, 8)


# ---------------------------------------------------------------- sequences and words file

def moves(name):
    words = [word for word, _ in glitch.sequences()[name]]
    return list(zip([glitch.BOTTOM] + words[:-1], words))


def passed(name):
    """Every code that a sequence passes, one LSB at a time, from the reset code."""
    codes = [glitch.BOTTOM]
    for old, new in moves(name):
        codes += unit_steps(old, new)[1:]
    return codes


def unit_steps(old, new):
    """The codes that a move passes, one LSB at a time, from old to new."""
    step = glitch.up if glitch.position(new) > glitch.position(old) else glitch.down
    codes = [old]
    while codes[-1] != new:
        codes.append(step(codes[-1]))
        assert len(codes) <= 3, f"{old} to {new} is not a move of at most two LSBs"
    return codes


@pytest.mark.parametrize("name", ["low", "high"])
def test_every_write_moves_at_most_two_lsbs_by_the_step_rule(name):
    for old, new in moves(name):
        assert 1 <= len(unit_steps(old, new)) - 1 <= 2


@pytest.mark.parametrize("name", ["low", "high"])
def test_slave_never_takes_a_plain_coarse_step(name):
    for old, new in moves(name):
        if old[0] != new[0]:
            assert abs(glitch.position(new) - glitch.position(old)) <= 2


def test_high_sequence_climbs_through_every_carry_to_the_top():
    codes = passed("high")
    assert glitch.TOP in codes
    for coarse in range(7):
        assert ((coarse, 15), (coarse + 1, 16 - glitch.LSBS_PER_STEP)) in zip(codes, codes[1:])


def test_the_two_sequences_borrow_across_every_coarse_boundary():
    borrows = set()
    for name in ("low", "high"):
        codes = passed(name)
        borrows |= {old[0] for old, new in zip(codes, codes[1:]) if new[0] == old[0] - 1}
        assert all(new[1] == glitch.LSBS_PER_STEP - 1 for old, new in zip(codes, codes[1:]) if new[0] < old[0])
    assert borrows == set(range(1, 8))


def test_every_fine_boundary_is_crossed():
    crossed = set()
    for name in ("low", "high"):
        codes = passed(name)
        crossed |= {min(old[1], new[1]) for old, new in zip(codes, codes[1:]) if old[0] == new[0]}
    assert crossed == set(range(15))


def test_sequence_follows_the_frequency():
    assert glitch.sequence_for(400) == "low"
    assert glitch.sequence_for(533) == "high"


def test_words_file_matches_its_generator():
    text = glitch.WORDS_FILE.read_text()
    assert text == glitch.words_text()
    assert "Generated by python3 benches/glitch.py --words" in text


def code_bits(text):
    """The words file's text without its write request."""
    return text.split("vwr ")[1].split("+ )", 1)[1]


def test_words_file_holds_each_change_once():
    low, high = glitch.words_text().split(".else")
    # 4/6 to 4/4 flips fine bit 1
    assert code_bits(low).count("{tfirst+23*twrite}") == 1
    # the borrow 7/1 to 6/9 flips coarse bit 0 and fine bit 3
    assert code_bits(high).count("{tfirst+50*twrite}") == 2


@pytest.mark.parametrize("name", ["low", "high"])
def test_one_request_a_word_and_none_after_the_last(name):
    low, high = glitch.words_text().split(".else")
    request = (low if name == "low" else high).split("vwr ")[1].split("+ )")[0]
    words = len(glitch.sequences()[name])
    assert request.count("*twrite} 0 ") == words
    assert f"{{tfirst+{words - 1}*twrite}}" in request
    assert f"{{tfirst+{words}*twrite}}" not in request


def test_request_leaves_code_rt_two_periods_low():
    # code_rt's strobe opens on a request that follows two periods low
    assert glitch.REQUEST_PERIODS >= 2
    assert glitch.WRITE_PERIODS - glitch.REQUEST_PERIODS >= 2


# ---------------------------------------------------------------- post script input

def test_missing_waves_file_fails(tmp_path, capsys):
    assert glitch.main(["--folder", str(tmp_path), "--fclk", "533"]) == 1
    assert "no wrdata file" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["glitch_garbled.txt", "glitch_columns.txt"])
def test_garbled_waves_fail(tmp_path, case):
    (tmp_path / glitch.WAVES).write_text((CASES / case).read_text())
    assert glitch.main(["--folder", str(tmp_path), "--fclk", "533"]) == 1


def ideal_folder(folder):
    words = glitch.sequences()["high"]
    data = run_waves(words)
    columns = []
    for name in glitch.VECTORS:
        columns += [data["time"], data[name]]
    np.savetxt(folder / glitch.WAVES, np.column_stack(columns)[::4])
    return words


def test_post_script_prints_the_figure(tmp_path, capsys):
    words = ideal_folder(tmp_path)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 412.5\n")
    assert glitch.main(["--folder", str(tmp_path), "--fclk", "533"]) == 0
    out = capsys.readouterr().out
    assert "runts = 0" in out.splitlines()
    assert f"writes = {len(words)}" in out.splitlines()
    assert "cpu_s = 412.50" in out.splitlines()


@pytest.mark.parametrize("log", [None, "Total elapsed time (seconds) = 3.0\n"])
def test_post_script_fails_without_the_run_time(tmp_path, capsys, log):
    ideal_folder(tmp_path)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    assert glitch.main(["--folder", str(tmp_path), "--fclk", "533"]) == 1
    assert "glitch:" in capsys.readouterr().err


# ---------------------------------------------------------------- deck

def test_deck_instantiates_the_blocks_that_load_the_receiver():
    deck = (glitch.ROOT / "benches/glitch.sp").read_text()
    words = list(statements(deck))
    assert not [line for line in words if line[0].lower() == ".subckt"]
    assert not [line for line in words if len(line) > 5 and line[5].startswith("sg13_lv_")]
    cells = [next(word for word in reversed(line) if "=" not in word) for line in words if line[0][0] in "xX"]
    assert cells.count("dl_entry") == 2
    assert cells.count("tdc_front") == 1
    assert cells.count("dl_segment") == 1


def test_deck_defines_every_subcircuit_it_instantiates():
    folder = glitch.ROOT / "benches"
    deck = (folder / "glitch.sp").read_text()
    unknown = instantiated(deck)
    for line in statements(deck):
        if line[0].lower() == ".include" and "analog" in line[1]:
            unknown |= instantiated((folder / line[1]).read_text())
    unknown -= definitions(deck, folder)
    assert not unknown, f"no included file defines {sorted(unknown)}"
