"""Minutes taken by every simulation of a sign-off run, read from its run folders.

Usage: python3 -m tubsteer.runtime build/signoff/NAME [...]. Each ngspice run of
signoff has a folder with its deck (run.sp), and each run of a command bench one
with its command line (command.log.cmd); the run lasts from the first file written
there to the last. ngspice, the command benches and the model run on one thread,
so this is the run's CPU time as long as no more runs than cores share the machine.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path


def runs(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no such run folder")
    found = []
    starts = sorted({path.parent for pattern in ("run.sp", "command.log.cmd") for path in folder.rglob(pattern)})
    for run in starts:
        times = [path.stat().st_mtime for path in run.iterdir() if path.is_file()]
        found.append((run.relative_to(folder), max(times) - min(times)))
    if not found:
        raise FileNotFoundError(f"{folder}: no simulation folders")
    return found


def label(path):
    # spec/BENCH/CORNER_sample_N, or a fault's copy with the same tail
    parts = path.parts
    point = re.sub(r"_sample_\d+$", "", parts[-1])
    point = re.sub(r"_(vdd|temp)_.*$", "", point)
    origin = "fault" if any(part.startswith("fault") for part in parts[:-2]) else "sign-off"
    return origin, parts[-2], point


def table(folders):
    minutes = defaultdict(float)
    counts = defaultdict(int)
    for folder in folders:
        for path, seconds in runs(folder):
            key = (Path(folder).name, *label(path))
            minutes[key] += seconds / 60
            counts[key] += 1
    lines = ["| Configuration | Run | Bench | Corner | Runs | Minutes |", "|---|---|---|---|---|---|"]
    for key in sorted(minutes):
        lines.append(f"| {' | '.join(key)} | {counts[key]} | {minutes[key]:.1f} |")
    lines.append(f"| all | | | | {sum(counts.values())} | {sum(minutes.values()):.1f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 -m tubsteer.runtime build/signoff/NAME [...]")
    try:
        print(table(sys.argv[1:]))
    except FileNotFoundError as error:
        sys.exit(f"runtime: {error}")
