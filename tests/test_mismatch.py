# ---------------------------------------------------------------------------
# test_mismatch.py   CPU line and start state of the mismatch bench
# ---------------------------------------------------------------------------
from pathlib import Path

from benches import mismatch

ROOT = Path(__file__).resolve().parent.parent

LOG = """slave_error_ps = 4.52
Total analysis time (seconds) = 31.12
"""


def test_cpu_from_the_analysis_time(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG)
    assert mismatch.main(["--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == "cpu_s = 31.12"


def test_missing_or_garbled_log_fails(tmp_path):
    assert mismatch.main(["--folder", str(tmp_path)]) == 1
    (tmp_path / "run.log").write_text("slave_error_ps = 4.52\nTotal analysis time (seconds) = n/a\n")
    assert mismatch.main(["--folder", str(tmp_path)]) == 1


def test_two_analysis_times_fail(tmp_path):
    (tmp_path / "run.log").write_text(LOG + LOG)
    assert mismatch.main(["--folder", str(tmp_path)]) == 1


# ---------------------------------------------------------------- start state

def statements(path):
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line.split("$")[0])
    return joined


def settings(lines, card):
    values = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == card:
            for item in fields[1:]:
                node, value = item.split("=")
                values[node[2:-1]] = value
    return values


def segment_instances():
    deck = statements(ROOT / "benches" / "mismatch.sp")
    line = statements(ROOT / "analog" / "mst_line.spice")
    names = [fields.split()[0] for fields in deck if fields.split()[-1] == "dl_segment"]
    masters = [fields.split()[0] for fields in deck if fields.split()[-1] == "mst_line"]
    inner = [fields.split()[0] for fields in line if fields.split()[-1] == "dl_segment"]
    return names + [f"{master}.{name}" for master in masters for name in inner]


def segment_devices():
    devices = []
    for line in statements(ROOT / "analog" / "dl_segment.spice"):
        fields = line.split()
        if fields[0].startswith("x") and len(fields) > 5 and fields[5].startswith("sg13_lv_"):
            devices.append(fields[:6])
    return devices


def test_register_start_state_is_the_reset_state():
    devices = segment_devices()
    reset_high = {drain for _, drain, gate, source, _, model in devices
                  if model == "sg13_lv_pmos" and gate == "rst_n" and source == "vdd"}
    pull_up = {(gate, drain) for _, drain, gate, source, _, model in devices
               if model == "sg13_lv_pmos" and source == "vdd"}
    pull_down = {(gate, drain) for _, drain, gate, source, _, model in devices
                 if model == "sg13_lv_nmos" and source == "vss"}
    inverters = pull_up & pull_down
    assert len(reset_high) == 9

    nodeset = settings(statements(ROOT / "benches" / "mismatch.sp"), ".nodeset")
    segments = segment_instances()
    assert segments == ["xslave", "xmst.xseg1", "xmst.xseg2"]
    for segment in segments:
        state = {node[len(segment) + 1:]: value for node, value in nodeset.items()
                 if node.startswith(segment + ".")}
        for node in reset_high:
            assert state.get(node) == "{vdd}", f"{segment}.{node}"
        for source, output in inverters:
            if source in state and output in state:
                assert {state[source], state[output]} == {"{vdd}", "0"}, f"{segment}.{output}"
        assert state["cgen"] == state["fgen"] == "0"
        derived = reset_high | {"cgen", "fgen"}
        derived |= {output for source, output in inverters if source in state}
        assert set(state) <= derived


def test_only_div4_is_held():
    held = settings(statements(ROOT / "benches" / "mismatch.sp"), ".ic")
    assert held
    assert all(node.startswith("xdiv.") for node in held)


def test_operating_point_uses_klu():
    options = [line.split()[1:] for line in statements(ROOT / "benches" / "mismatch.sp")
               if line.split()[0].lower() == ".option"]
    assert any("klu" in [word.lower() for word in words] for words in options)
