# ---------------------------------------------------------------------------
# mismatch.py   CPU time of one mismatch sample from its log
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.ripple import analysis_seconds  # noqa: E402
from benches.waves import WaveError  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="print cpu_s of one mismatch sample")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--log", default="run.log")
    args = parser.parse_args(argv)
    log = Path(args.folder) / args.log
    try:
        if not log.is_file():
            raise WaveError(f"no log {log}")
        times = analysis_seconds(log.read_text(errors="replace"))
    except (WaveError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    if len(times) != 1:
        print(f"mismatch: the log holds {len(times)} analysis times, not one", file=sys.stderr)
        return 1
    print(f"cpu_s = {times[0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
