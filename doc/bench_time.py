"""Time per bench of a sign-off run"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def record_seconds(folder):
    """Seconds from the first file to the last that a record wrote.

    Each record runs one single-threaded simulation, so on a machine with a
    free core for each worker this is its CPU time.
    """
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder} holds fewer than two files")
    return max(times) - min(times)


def bench_times(spec):
    """Records and seconds of each bench under a run's spec folder."""
    totals = defaultdict(lambda: [0, 0.0, 0.0])
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for record in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = record_seconds(record)
            entry = totals[bench.name]
            entry[0] += 1
            entry[1] += seconds
            entry[2] = max(entry[2], seconds)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/bench_time.py")
    parser.add_argument("folder", type=Path, help="a run folder, such as build/signoff/rhotank")
    arguments = parser.parse_args(argv)
    spec = arguments.folder / "spec"
    if not spec.is_dir():
        print(f"error: {spec} is not a folder", file=sys.stderr)
        return 1

    # Add the reruns of the planted faults under their own names
    totals = bench_times(spec)
    for fault in sorted((arguments.folder / "faults").glob("*/run/spec")):
        for bench, entry in bench_times(fault).items():
            totals[f"{bench} (fault {fault.parent.parent.name})"] = entry

    # Print one row a bench, longest first
    print("| Bench | Records | Seconds | Longest record |")
    print("|---|---|---|---|")
    for name, (count, seconds, longest) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"| {name} | {count} | {seconds:,.0f} | {longest:,.0f} |")
    print(f"| all | {sum(entry[0] for entry in totals.values())} | "
          f"{sum(entry[1] for entry in totals.values()):,.0f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
