#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py   Icarus bench of the DLL controller
# ---------------------------------------------------------------------------
"""Compile and run the controller's self-checking bench, print its figures."""

import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE_GLOBS = ("rtl/*.sv", "behav/*.sv", "tests/logic/*.sv")
TOP = "tb_logic"

# A hang guard only: the bench bounds every wait in simulated time.
RUN_LIMIT_S = 600

CASE_LINE = re.compile(r"^CASE (\S+) (PASS|FAIL)(?: (.*))?$")
UNKNOWNS_LINE = re.compile(r"^RESET_UNKNOWNS (\d+)$")
END_LINE = re.compile(r"^BENCH_END cases (\d+) failures (\d+)$")


class BenchError(Exception):
    pass


def parse(text):
    """Figures from the bench's output. Anything incomplete or malformed raises."""
    outcomes = {}
    unknowns = None
    end = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("CASE"):
            match = CASE_LINE.match(line)
            if not match:
                raise BenchError(f"unparsed case line: {line!r}")
            name, verdict = match.group(1), match.group(2)
            if name in outcomes:
                raise BenchError(f"case {name} reported twice")
            outcomes[name] = verdict == "PASS"
        elif line.startswith("RESET_UNKNOWNS"):
            match = UNKNOWNS_LINE.match(line)
            if not match or unknowns is not None:
                raise BenchError(f"bad reset line: {line!r}")
            unknowns = int(match.group(1))
        elif line.startswith("BENCH_END"):
            match = END_LINE.match(line)
            if not match or end is not None:
                raise BenchError(f"bad end line: {line!r}")
            end = (int(match.group(1)), int(match.group(2)))

    if not outcomes:
        raise BenchError("no case results")
    if unknowns is None:
        raise BenchError("no reset test result")
    if end is None:
        raise BenchError("bench did not reach its end")
    if "reset" not in outcomes:
        raise BenchError("reset case missing")

    failures = sum(1 for ok in outcomes.values() if not ok)
    if end != (len(outcomes), failures):
        raise BenchError(f"end line {end} disagrees with {len(outcomes)} cases and {failures} failures")
    return {"cases": len(outcomes), "failures": failures, "reset_unknowns": unknowns}


def run(root=ROOT):
    """Bench output text. Missing tools, compile errors and crashes raise."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not iverilog or not vvp:
        raise BenchError("iverilog or vvp not found on PATH")

    sources = [str(path) for pattern in SOURCE_GLOBS for path in sorted(root.glob(pattern))]
    if not sources:
        raise BenchError(f"no sources under {root}")

    with tempfile.TemporaryDirectory(prefix="logic_bench_") as folder:
        image = Path(folder) / "tb_logic.vvp"
        compiled = subprocess.run(
            [iverilog, "-g2012", "-I", str(root / "tests/logic"), "-s", TOP, "-o", str(image), *sources],
            capture_output=True, text=True, timeout=RUN_LIMIT_S)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed:\n{compiled.stderr}")
        try:
            simulated = subprocess.run(
                [vvp, "-n", str(image)],
                capture_output=True, text=True, timeout=RUN_LIMIT_S, cwd=folder)
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"vvp ran longer than {RUN_LIMIT_S} s") from error
        if simulated.returncode != 0:
            raise BenchError(f"vvp exited with {simulated.returncode}:\n{simulated.stdout[-2000:]}{simulated.stderr}")
        return simulated.stdout


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    before = children_cpu_s()
    try:
        text = run()
        figures = parse(text)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    # iverilog and vvp are the only processes that run() waits for
    cpu_s = children_cpu_s() - before

    for line in text.splitlines():
        if line.startswith(("CASE", "PROTOCOL")):
            print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
