#!/usr/bin/env python3
"""Tabulates the figures that benches printed in a signoff sim folder, one column per corner."""

import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot_low", "ss_cold_high", "ss_bcs", "ff_wcs", "sf", "fs"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def order(run):
    corner = next((name for name in sorted(CORNERS, key=len, reverse=True) if run.startswith(name)), run)
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), run)


def table(folder, bench):
    runs = sorted((log.parent.name for log in (folder / bench).glob("*/run.log")), key=order)
    columns = {}
    for run in runs:
        columns[run] = figures(folder / bench / run / "run.log")
        if (folder / bench / run / "post.log").exists():
            columns[run].update(figures(folder / bench / run / "post.log"))
    if not columns:
        sys.exit(f"run_table: no run of {bench} in {folder}")
    names = list(next(iter(columns.values())))
    lines = [f"| {bench} | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for name in names:
        cells = [f"{columns[corner][name]:.4g}" if name in columns[corner] else "no value" for corner in columns]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    folder = Path(sys.argv[1])
    print("\n\n".join(table(folder, bench) for bench in sys.argv[2:]))


if __name__ == "__main__":
    main()
