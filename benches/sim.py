# ---------------------------------------------------------------------------
# sim.py   ngspice runner and corner headers for the benches
# ---------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LIMITS = ROOT / "signoff/arovern.limits.toml"


class SimError(RuntimeError):
    pass


# ---------------------------------------------------------------- corners

def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def header(corner="tt"):
    """Model and corner lines for a deck run by hand, as signoff writes them."""
    try:
        entry = corners()[corner]
    except KeyError:
        raise SimError(f"unknown corner {corner!r}") from None
    process = entry["process"]
    sections = {"MOSlv": f"mos_{process}", "RES": f"res_{entry.get('res', 'typ')}",
                "CAP": f"cap_{entry.get('cap', 'typ')}"}
    lines = [f".lib {MODELS}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {STDCELL}", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    return "\n".join(lines) + "\n"


def signoff_inputs():
    """The header and netlist that signoff hands a command bench; both must exist."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise SimError(f"${name} is not set")
        if not Path(value).is_file():
            raise SimError(f"${name} names a missing file: {value}")
        paths.append(Path(value))
    return paths


def signoff_vdd(header):
    """The supply that signoff set, from $SIGNOFF_VDD or else the header's vdd parameter."""
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", Path(header).read_text(), re.M)
    vdd = float(os.environ.get("SIGNOFF_VDD") or (match.group(1) if match else "nan"))
    if not math.isfinite(vdd):
        raise SimError("no supply voltage in $SIGNOFF_VDD or the header")
    return vdd


def work_dir(default):
    folder = Path(os.environ.get("SIGNOFF_DIR", default))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ---------------------------------------------------------------- running

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"mismatched XSPICE/co-simulator|"
                    r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)
# Messages that void a run as soon as they appear near the start of its log.
_EARLY = re.compile(r"^.*(Unable to open input file|mismatched XSPICE/co-simulator \w+ counts).*$", re.M)
_EARLY_BYTES = 200_000
_POLL_S = 2.0
_PROGRESS_S = 60.0
_REFERENCE = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")
_CONV_TIME = re.compile(r"^CONV t_ps=(\d+)", re.M)
_FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed|^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!|Error: measure\s+(\w+)",
                     re.M | re.I)


def _spiceinit(folder):
    if os.environ.get("SPICE_USERINIT_DIR"):
        return {}
    init = KIT / "libs.tech/ngspice/.spiceinit"
    osdi = [f"osdi {path}" for path in sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    text = "\n".join(["set num_threads=1", "set ng_nomodcheck", *osdi]) + "\n"
    (folder / ".spiceinit").write_text(text)
    return {"SPICE_USERINIT_DIR": str(folder)} if init.exists() else {}


def run(deck, folder, name="deck", allow_failed=()):
    """Run one deck in batch mode and return its log; raise on any error or failed measure."""
    return run_timed(deck, folder, name, allow_failed)[0]


def simulated_time(text):
    """Latest simulated time in seconds that a batch log shows, from ngspice's progress lines or the
    logic's conversion reports, or None."""
    found = [float(value) for value in _REFERENCE.findall(text)]
    found += [int(value) * 1e-12 for value in _CONV_TIME.findall(text)]
    return max(found) if found else None


def run_timed(deck, folder, name="deck", allow_failed=(), stop_s=None):
    """As run, and also return the CPU seconds of this ngspice process alone.

    The process is reaped with wait4, so runs in parallel threads each get their own time. With
    stop_s, the simulated time against it is printed about once a minute.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ) | _spiceinit(folder) | {"OMP_NUM_THREADS": "1"}
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        # Line-buffered output lets a long run's log show its progress while it runs.
        command = ["ngspice", "-b", path.name]
        if stop_s and shutil.which("stdbuf"):
            command = ["stdbuf", "-oL", *command]
        process = subprocess.Popen(command, cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT, text=True)
        # A deck whose logic did not load still runs to its end, which for the loop takes hours,
        # so the log's start is watched and such a run is stopped at once.
        poll_s = 0.05
        shown = time.time()
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if stop_s and time.time() - shown >= _PROGRESS_S:
                shown = time.time()
                now = simulated_time(log_path.read_text(errors="replace")[-4000:])
                if now is not None:
                    print(f"{name}: {now * 1e9:.1f} of {stop_s * 1e9:.1f} ns simulated", flush=True)
            early = _EARLY.search(log_path.read_text(errors="replace")[:_EARLY_BYTES])
            if early:
                process.kill()
                os.wait4(process.pid, 0)
                raise SimError(f"{path}: {early.group(0).strip()}; the run was stopped")
            time.sleep(poll_s)
            poll_s = min(2 * poll_s, _POLL_S)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu_s = usage.ru_utime + usage.ru_stime
    text = log_path.read_text(errors="replace")
    measure_lines = re.compile(r"^\s*Error: measure\s", re.I)
    errors = [line.strip() for line in text.splitlines()
              if _ERROR.search(line) and not measure_lines.match(line)]
    if errors:
        raise SimError(f"{path}: {errors[0]}")
    failed = {next(group for group in match.groups() if group).lower() for match in _FAILED.finditer(text)}
    failed -= {item.lower() for item in allow_failed}
    if failed:
        raise SimError(f"{path}: measure failed: {', '.join(sorted(failed))}")
    if process.returncode != 0:
        raise SimError(f"{path}: ngspice exited with {process.returncode}")
    return text, cpu_s


def measures(text):
    """name = value lines that ngspice printed for .meas statements."""
    values = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", text, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def read_wrdata(path, names):
    """Columns of a wrdata file written for the vectors in names (time, value pairs)."""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SimError(f"no wrdata file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimError(f"{path}: unreadable wrdata ({error})") from None
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise SimError(f"{path}: {table.shape[1]} columns for {len(names)} vectors")
    data = {"time": table[:, 0]}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data


def kit_cells(names, netlist=None):
    """Definitions of the kit standard cells in names that the netlist does not already hold."""
    defined = set()
    if netlist is not None:
        defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    text = STDCELL.read_text()
    blocks = []
    for name in sorted({name.lower() for name in names} - defined):
        match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends[^\n]*", text)
        if not match:
            raise SimError(f"the kit has no standard cell {name}")
        blocks.append(match.group(0))
    return "\n\n".join(blocks) + "\n"


def read_raw(path):
    """Vectors of a binary ngspice raw file of one real analysis, by lower-case name."""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SimError(f"no raw file {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SimError(f"{path}: not a binary raw file")
    head = blob[:marker].decode("latin-1")
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
        points = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
        listing = head.split("Variables:")[-1].strip().splitlines()
    except AttributeError:
        raise SimError(f"{path}: raw header without variable or point counts") from None
    if "complex" in re.search(r"Flags:\s*(.*)", head).group(1):
        raise SimError(f"{path}: complex data is not read here")
    names = [line.split()[1].lower() for line in listing[:count]]
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size < count * points:
        raise SimError(f"{path}: {data.size} values for {points} points of {count} vectors")
    table = data[: count * points].reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}
