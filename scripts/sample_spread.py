#!/usr/bin/env python3
"""Mean, sigma and largest value of figures over the mismatch samples of a signoff sim run, from each run's log."""

import re
import statistics
import sys
from pathlib import Path


def main(arguments):
    if len(arguments) < 3:
        print("usage: sample_spread.py RUN_FOLDER BENCH FIGURE ...", file=sys.stderr)
        return 2
    folder, bench, names = Path(arguments[0]), arguments[1], arguments[2:]

    runs = []
    for path in (folder / "spec" / bench).glob("*_sample_*"):
        match = re.fullmatch(r"(.+)_sample_(\d+)", path.name)
        if match:
            runs.append((match.group(1), int(match.group(2)), path / "run.log"))
    if not runs:
        print(f"sample_spread: no mismatch sample of {bench} under {folder}", file=sys.stderr)
        return 1

    print("| figure | where | samples | mean | sigma | largest | its sample |")
    print("|---|---|---|---|---|---|---|")
    for name in names:
        groups = {}
        for where, sample, log in sorted(runs):
            found = re.findall(rf"^{re.escape(name)} = (\S+)$", log.read_text(), re.M) if log.exists() else []
            if not found:
                print(f"sample_spread: {log} prints no {name}", file=sys.stderr)
                return 1
            groups.setdefault(where, []).append((float(found[-1]), sample))
        for where, values in groups.items():
            numbers = [value for value, _ in values]
            worst, sample = max(values)
            print(f"| {name} | {where} | {len(numbers)} | {statistics.mean(numbers):.4g} | "
                  f"{statistics.stdev(numbers):.4g} | {worst:.4g} | {sample} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
