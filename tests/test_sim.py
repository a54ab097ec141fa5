# ---------------------------------------------------------------------------
# test_sim.py   ngspice runner and waveform readers
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benches import sim, waves

RC_DECK = """* rc step
r1 a b 1k
c1 b 0 1p
v1 a 0 pwl(0 0 1n 0 1.001n 1)
.tran 1p 6n 0 2p
.control
set filetype=binary
run
meas tran tdelay when v(b)=0.5 rise=1
write rc.raw v(a) v(b)
wrdata rc.txt v(a) v(b)
.endc
.end
"""


def test_rc_step_has_its_known_delay(tmp_path):
    log = sim.run(RC_DECK, tmp_path, "rc")
    expected = 1.001e-9 + 1e-9 * math.log(2)
    assert sim.measures(log)["tdelay"] == pytest.approx(expected, rel=0.01)
    raw = sim.read_raw(tmp_path / "rc.raw")
    crossing = waves.crossings(raw["time"], raw["v(b)"], 0.5, "rise")
    assert crossing[0] == pytest.approx(expected, rel=0.01)
    table = sim.read_wrdata(tmp_path / "rc.txt", ["a", "b"])
    assert table["b"][-1] == pytest.approx(1 - math.exp(-5), abs=0.01)


def test_failed_measure_raises(tmp_path):
    deck = RC_DECK.replace("v(b)=0.5", "v(b)=2.5")
    with pytest.raises(sim.SimError, match="tdelay"):
        sim.run(deck, tmp_path, "rc")
    sim.run(deck, tmp_path, "rc", allow_failed=["tdelay"])


def test_ngspice_error_raises(tmp_path):
    with pytest.raises(sim.SimError):
        sim.run("* broken\nx1 a b nosuchcell\n.tran 1p 1n\n.end\n", tmp_path, "broken")


def test_garbled_or_missing_raw_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.read_raw(tmp_path / "none.raw")
    (tmp_path / "bad.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 5\nFlags: real\n"
                                       b"Variables:\n\t0\ttime\ttime\n\t1\tv(b)\tvoltage\nBinary:\n"
                                       + np.zeros(3).tobytes())
    with pytest.raises(sim.SimError):
        sim.read_raw(tmp_path / "bad.raw")
    (tmp_path / "bad.txt").write_text("1 2 3\n")
    with pytest.raises(sim.SimError):
        sim.read_wrdata(tmp_path / "bad.txt", ["a", "b"])


def test_corner_headers():
    assert "mos_ss" in sim.header("ss_hot") and ".temp 125" in sim.header("ss_hot")
    assert "res_bcs" in sim.header("ff_cold") and ".param vdd=1.26" in sim.header("ff_cold")
    with pytest.raises(sim.SimError):
        sim.header("nokit_corner")


def test_kit_cells_skips_defined_and_refuses_unknown(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    text = sim.kit_cells(["sg13g2_buf_1", "sg13g2_inv_1"], netlist)
    assert ".subckt sg13g2_inv_1" in text and "sg13g2_buf_1 " not in text
    with pytest.raises(sim.SimError):
        sim.kit_cells(["nokit_inv_1"])


def test_signoff_inputs_must_exist(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(sim.SimError):
        sim.signoff_inputs()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(sim.SimError):
        sim.signoff_inputs()


def test_a_cosim_model_whose_file_is_missing_stops_the_run_at_once(tmp_path):
    deck = """* d_cosim with a missing simulation file, over a long transient
v1 a 0 pulse(0 1 0 10p 10p 1n 2n)
r1 a b 1k
c1 b 0 1p
aadc [b] [d_b] adcb
.model adcb adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
alogic [d_b] [d_q] logic
.model logic d_cosim simulation="ivlng" sim_args=["nosuch.vvp"] delay=10p
.tran 1p 100u
.control
run
.endc
.end
"""
    import time
    started = time.monotonic()
    with pytest.raises(sim.SimError, match="Unable to open input file|mismatched"):
        sim.run_timed(deck, tmp_path, "cosim")
    assert time.monotonic() - started < 60


def test_simulated_time_is_the_last_reference_value():
    text = " Reference value :  4.17703e-08\r Reference value :  8.58233e-08\rdone\n"
    assert sim.simulated_time(text) == 8.58233e-08
    assert sim.simulated_time("no progress here\n") is None
    assert sim.simulated_time("CONV t_ps=120000 sel=1\nCONV t_ps=160000 sel=0\n") == 160e-9
    assert sim.simulated_time(" Reference value :  2.0e-07\rCONV t_ps=160000 sel=0\n") == 2.0e-07
