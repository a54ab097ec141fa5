# ---------------------------------------------------------------------------
# test_loop.py   loop bench presets and fine-step window
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from benches import loop


def corners(lines):
    text = " ".join(line.lstrip("+ ") for line in lines if not line.startswith(("*", "rbrk")))
    values = [float(item) for item in re.findall(r"[-+0-9.e]+", text.split("pwl(", 1)[1])]
    return np.array(values[0::2]), np.array(values[1::2])


def test_breakpoints_cover_the_window_at_their_spacing():
    times, levels = corners(loop.breakpoints((10e-9, 12e-9), 12e-12))
    inside = times[times >= 10e-9]
    assert inside[0] == pytest.approx(10e-9) and inside[-1] >= 12e-9
    assert np.allclose(np.diff(inside), 12e-12, rtol=1e-3)
    assert np.all(np.diff(levels[1:]) != 0)


def test_breakpoints_follow_the_spacing_asked():
    narrow, _ = corners(loop.breakpoints((0.0, 1e-9), 5e-12))
    wide, _ = corners(loop.breakpoints((0.0, 1e-9), 10e-12))
    assert narrow.size == pytest.approx(2 * wide.size, abs=3)


def test_warm_presets_pack_the_codes():
    presets = loop.warm_presets(1876.0, 9, 112, 21, (1, 5), (2, 13))
    assert presets["PERIOD_REG"] == "8'd188"
    assert presets["CODE_M_REG"] == "7'h15" and presets["CODE_S_REG"] == "7'h2d"
    assert presets["NREF_REG"] == "10'd112" and presets["TRIM_REG"] == "4'd9"
    assert presets["CTRL_REG"] == "8'h09"


def test_control_pauses_at_lock_and_at_the_code_write():
    lines = loop.control_run(1.2, 52.5)
    assert lines[0] == "stop when v(lock) > 0.600" and "52.5n" in lines[2] and lines[-1] == "resume"
    lines = loop.control_write(1.14, 130.0, 2.0)
    assert lines[0] == "stop when time > 130.000n" and "stop when v(wr_m) > 0.570" in lines
    assert lines.index("stop when v(wr_m) > 0.570") < lines.index("let run_end = time[length(time) - 1] + 2.0n")
