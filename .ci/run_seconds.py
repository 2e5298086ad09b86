"""Single-core simulation seconds of a CI run, summed from the run logs that signoff leaves.

Usage: python3 .ci/run_seconds.py FOLDER [FOLDER ...], each a signoff output folder such as
build/signoff/mixer. A run is a deck's folder (run.sp beside run.log) or a command bench's
(command.log), and its time is from its command file (LOG.cmd), written as the run starts,
to the last write of its log. A fault's own run.log, which holds no simulation, is left out.
"""

import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    """Seconds of each run under folder, keyed by the run folder's path below it."""
    folder = Path(folder)
    runs = {}
    logs = [log for log in folder.rglob("run.log") if log.with_name("run.sp").is_file()]
    for log in sorted(logs + list(folder.rglob("command.log"))):
        command = log.with_name(log.name + ".cmd")
        if not command.is_file():
            raise ValueError(f"{log} has no {command.name}")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise ValueError(f"{log} is older than its command file")
        runs[str(log.parent.relative_to(folder))] = seconds
    if not runs:
        raise ValueError(f"{folder}: no run log")
    return runs


def main(argv):
    if not argv:
        print("usage: python3 .ci/run_seconds.py FOLDER [FOLDER ...]", file=sys.stderr)
        return 2
    total = 0.0
    for folder in argv:
        try:
            runs = run_seconds(folder)
        except (OSError, ValueError) as error:
            print(f"run_seconds: {error}", file=sys.stderr)
            return 1
        groups = defaultdict(lambda: [0, 0.0])
        for path, seconds in runs.items():
            parts = path.split("/")
            key = "/".join(parts[:2]) if parts[0] in ("spec", "faults") else parts[0]
            groups[key][0] += 1
            groups[key][1] += seconds
        for key, (count, seconds) in sorted(groups.items()):
            print(f"{folder}: {key}: {count} runs, {seconds:.0f} s")
        subtotal = sum(runs.values())
        print(f"{folder}: {len(runs)} runs, {subtotal:.0f} s")
        total += subtotal
    print(f"single-core simulation: {total:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
