"""Time per bench of a signoff run, from the files that each run leaves.

Each run of a deck is one single-threaded ngspice process: the time from its deck
(run.sp) being written to its log (run.log, and post.log where a post script follows)
being last written is its wall time, and equals its CPU time when the machine had a
core for each run. Usage: python3 doc/cpu_per_bench.py [build/signoff/xosc/spec]
"""

import sys
from collections import defaultdict
from pathlib import Path


def main(folder="build/signoff/xosc/spec"):
    runs = defaultdict(list)
    for deck in sorted(Path(folder).glob("*/*/run.sp")):
        logs = [p for p in (deck.parent / "run.log", deck.parent / "post.log") if p.exists()]
        if not logs:
            raise SystemExit(f"no log beside {deck}")
        seconds = max(p.stat().st_mtime for p in logs) - deck.stat().st_mtime
        runs[deck.parent.parent.name].append(seconds)
    if not runs:
        raise SystemExit(f"no runs under {folder}")
    total = 0.0
    print("| Bench | Runs | Minutes a run, longest | Minutes in all |")
    print("|---|---|---|---|")
    for bench, seconds in sorted(runs.items()):
        total += sum(seconds)
        print(f"| {bench} | {len(seconds)} | {max(seconds) / 60:.1f} | {sum(seconds) / 60:.1f} |")
    print(f"| all | {sum(len(s) for s in runs.values())} | | {total / 60:.0f} |")


if __name__ == "__main__":
    main(*sys.argv[1:])
