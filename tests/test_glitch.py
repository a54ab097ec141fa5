# ---------------------------------------------------------------------------
# test_glitch.py   glitch bench sequences and pulse measurement
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from benches import glitch
from benches.waves import WaveError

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
    stop = first + (len(words) * glitch.WRITE_PERIODS - cycles_short) * period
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
    words = glitch.sequences()["coarse"]
    result = glitch.judge(run_waves(words), VDD, words, 533.0)
    assert result["runts"] == 0
    assert result["wrong_words"] == 0
    assert result["writes"] == len(words)
    assert result["duty_min_pct"] == pytest.approx(50, abs=0.5)


def test_judge_sums_runt_phases_and_missing_pulses():
    words = glitch.sequences()["coarse"]
    data = run_waves(words)
    time = data["time"]
    period = 1e-6 / 533.0
    gap = (time > 40 * period) & (time < 41.2 * period)
    data["clk90"] = np.where(gap, 0.0, data["clk90"])
    result = glitch.judge(data, VDD, words, 533.0)
    assert (result["bad_phases"], result["missing"]) == (1, 1)
    assert result["runts"] == 2


def test_judge_counts_wrong_words():
    words = glitch.sequences()["fine"]
    taken = [word for word, _ in words]
    taken[4] = (7, 0)
    taken[9] = (0, 0)
    result = glitch.judge(run_waves(words, taken, 400.0), VDD, words, 400.0)
    assert result["wrong_words"] == 2


def test_judge_fails_when_no_word_was_taken():
    words = glitch.sequences()["fine"]
    with pytest.raises(WaveError):
        glitch.judge(run_waves(words, [(0, 0)] * len(words), 400.0), VDD, words, 400.0)


def test_judge_fails_on_a_short_run():
    words = glitch.sequences()["coarse"]
    with pytest.raises(WaveError):
        glitch.judge(run_waves(words, cycles_short=12), VDD, words, 533.0)


def test_judge_fails_at_the_wrong_frequency():
    words = glitch.sequences()["coarse"]
    with pytest.raises(WaveError):
        glitch.judge(run_waves(words, fclk_mhz=533.0), VDD, words, 520.0)


# ---------------------------------------------------------------- sequences and words file

def test_coarse_sequence_crosses_every_coarse_boundary_both_ways():
    words = [word for word, _ in glitch.sequences()["coarse"]]
    moves = set(zip([(0, 0)] + words[:-1], words))
    for code in range(7):
        assert ((code, 15), (code + 1, 8)) in moves
        assert ((code + 1, 8), (code, 15)) in moves
    for code in (4, 5, 6):
        assert ((code, 8), (code + 1, 8)) in moves
        assert ((code + 1, 8), (code, 8)) in moves


def test_fine_sequence_crosses_every_fine_boundary():
    words = [word for word, _ in glitch.sequences()["fine"]]
    moves = set(zip([(0, 0)] + words[:-1], words))
    for code in range(15):
        assert any(((coarse, code), (coarse, code + 1)) in moves for coarse in range(8))


@pytest.mark.parametrize("name", ["fine", "coarse"])
def test_slave_moves_one_coarse_step_a_copy(name):
    words = [word for word, _ in glitch.sequences()[name]]
    coarse = np.array([0] + [word[0] for word in words])
    assert np.all(np.abs(np.diff(coarse)) <= 1)


def test_sequence_follows_the_frequency():
    assert glitch.sequence_for(400) == "fine"
    assert glitch.sequence_for(533) == "coarse"


def test_words_file_matches_the_sequences():
    assert glitch.WORDS_FILE.read_text() == glitch.words_text()


def test_words_file_holds_each_change_once():
    fine, coarse = glitch.words_text().split(".else")
    # fine 3 to 4 at coarse 2 flips fine bits 0, 1 and 2
    assert fine.count("{tfirst+5*twrite}") == 3
    # 1/8 to 0/15 flips coarse bit 0 and fine bits 0, 1 and 2
    assert coarse.count("{tfirst+2*twrite}") == 4


# ---------------------------------------------------------------- post script input

def test_missing_waves_file_fails(tmp_path, capsys):
    assert glitch.main(["--folder", str(tmp_path), "--fclk", "533"]) == 1
    assert "no wrdata file" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["glitch_garbled.txt", "glitch_columns.txt"])
def test_garbled_waves_fail(tmp_path, case):
    (tmp_path / glitch.WAVES).write_text((CASES / case).read_text())
    assert glitch.main(["--folder", str(tmp_path), "--fclk", "533"]) == 1


def test_post_script_prints_the_figure(tmp_path, capsys):
    words = glitch.sequences()["coarse"]
    data = run_waves(words)
    columns = []
    for name in glitch.VECTORS:
        columns += [data["time"], data[name]]
    np.savetxt(tmp_path / glitch.WAVES, np.column_stack(columns)[::4])
    assert glitch.main(["--folder", str(tmp_path), "--fclk", "533"]) == 0
    out = capsys.readouterr().out
    assert "runts = 0" in out.splitlines()
    assert f"writes = {len(words)}" in out.splitlines()
