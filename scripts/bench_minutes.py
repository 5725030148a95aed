#!/usr/bin/env python3
"""CPU minutes of each bench in a sign-off run folder."""

import os
import sys


# start and end stamps of a deck's run and of a command bench's run
STAMPS = (("run.sp", "run.log"), ("command.log.cmd", "command.log"))


def bench_minutes(root):
    """Sum start-to-log time over every run folder below root."""
    totals = {}
    for folder, _, files in os.walk(root):
        stamps = [pair for pair in STAMPS if pair[0] in files and pair[1] in files]
        if not stamps:
            continue
        first, last = stamps[0]
        parts = os.path.relpath(folder, root).split(os.sep)
        if "spec" not in parts or parts.index("spec") + 1 >= len(parts):
            continue
        config = parts[0]
        bench = parts[parts.index("spec") + 1]
        started = os.path.getmtime(os.path.join(folder, first))
        ended = os.path.getmtime(os.path.join(folder, last))
        runs, seconds = totals.get((config, bench), (0, 0.0))
        totals[(config, bench)] = (runs + 1, seconds + max(ended - started, 0.0))
    return totals


def main(argv):
    root = argv[1] if len(argv) > 1 else "build/signoff"
    if not os.path.isdir(root):
        print(f"bench_minutes: no folder {root}", file=sys.stderr)
        return 1
    totals = bench_minutes(root)
    if not totals:
        print(f"bench_minutes: no bench runs below {root}", file=sys.stderr)
        return 1
    print(f"{'configuration':24} {'bench':14} {'runs':>5} {'CPU minutes':>12}")
    for (config, bench), (runs, seconds) in sorted(totals.items()):
        print(f"{config:24} {bench:14} {runs:5d} {seconds / 60:12.1f}")
    print(f"{'all':24} {'':14} {sum(r for r, _ in totals.values()):5d} "
          f"{sum(s for _, s in totals.values()) / 60:12.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
