#!/usr/bin/env python3
"""Tabulates the sweep bench's one-code steps from a signoff sim folder, by step, corner and skew."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^step(\d)(\d)_(end|peak)_lsb = ([-+0-9.eE]+)\s*$", re.M)
RUN = re.compile(r"^(?P<corner>.+?)_period_(?P<period>[^_]+)_skew_(?P<skew>[^_]+)_skewed_(?P<skewed>[^_]+)"
                 r"_window_(?P<window>[^_]+)$")
PINS = {1: "D0", 2: "D1", 4: "D2", 8: "D3", 15: "D0..D3", 16: "D4", 32: "D5", 64: "D6", 128: "D7"}


def steps(folder):
    """Every step as a dict: corner, skew, skewed, old, new, end, peak."""
    found = []
    for log in sorted(folder.glob("*/run.log")):
        match = RUN.match(log.parent.name)
        if not match:
            continue
        window = int(float(match["window"]))
        figures = {}
        for old, new, kind, value in FIGURE.findall(log.read_text()):
            figures.setdefault((int(old), int(new)), {})[kind] = float(value)
        if not figures:
            sys.exit(f"sweep_table: {log} holds no step figures")
        for (old, new), values in figures.items():
            if set(values) != {"end", "peak"}:
                sys.exit(f"sweep_table: {log} lacks a figure of step {old} to {new}")
            found.append({"corner": match["corner"], "skew": float(match["skew"]),
                          "skewed": int(float(match["skewed"])), "old": window + old, "new": window + new,
                          "end": values["end"], "peak": values["peak"], "period": float(match["period"])})
    return found


def skew_name(skewed, skew):
    if skewed == 0 or skew == 0:
        return "aligned"
    pins = PINS.get(skewed, f"mask {skewed}")
    return f"{pins} {'late' if skew > 0 else 'early'} {abs(skew) * 1e9:g} ns"


def step_table(found, corners, limit_end, limit_peak):
    """One line per step with the worst over the skews given, end and peak in each corner."""
    lines = ["| step | " + " | ".join(f"{corner} end | {corner} peak" for corner in corners) + " |",
             "|---" * (1 + 2 * len(corners)) + "|"]
    keys = sorted({(step["old"], step["new"]) for step in found}, key=lambda key: (min(key), key[1] < key[0]))
    for old, new in keys:
        cells = []
        for corner in corners:
            mine = [step for step in found if step["corner"] == corner and (step["old"], step["new"]) == (old, new)]
            if not mine:
                cells += ["no run", "no run"]
                continue
            end = max(step["end"] for step in mine)
            peak = max(step["peak"] for step in mine)
            cells += [f"**{end:.2f}**" if end > limit_end else f"{end:.2f}",
                      f"**{peak:.2f}**" if peak > limit_peak else f"{peak:.2f}"]
        lines.append(f"| {old} to {new} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def skew_table(found, corners):
    """Worst peak and end of each skewed case, over the steps where the skewed pins move with others."""
    cases = sorted({(step["skewed"], step["skew"]) for step in found}, key=lambda case: (case[0], case[1]))
    lines = ["| skew | steps | " + " | ".join(f"{corner} end | {corner} peak" for corner in corners) + " |",
             "|---" * (2 + 2 * len(corners)) + "|"]
    for skewed, skew in cases:
        mine = [step for step in found if (step["skewed"], step["skew"]) == (skewed, skew)]
        moved = sorted({(step["old"], step["new"]) for step in mine if moves(step, skewed)})
        cells = []
        for corner in corners:
            here = [step for step in mine if step["corner"] == corner and (step["old"], step["new"]) in moved]
            if not here:
                cells += ["no run", "no run"]
                continue
            cells += [f"{max(step['end'] for step in here):.2f}", f"{max(step['peak'] for step in here):.2f}"]
        names = ", ".join(f"{old} to {new}" for old, new in moved)
        lines.append(f"| {skew_name(skewed, skew)} | {names} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def moves(step, skewed):
    """True where a skewed pin and an unskewed pin both change."""
    changed = step["old"] ^ step["new"]
    return skewed == 0 or (changed & skewed and changed & ~skewed & 0xFF)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the sweep bench's folder, spec/sweep under --out")
    parser.add_argument("--skews", action="store_true", help="one line per skew case instead of per step")
    parser.add_argument("--end", type=float, default=0.5, help="end-of-period limit, LSB, for bold")
    parser.add_argument("--peak", type=float, default=1.0, help="peak excursion limit, LSB, for bold")
    args = parser.parse_args(argv)

    found = steps(args.folder)
    if not found:
        sys.exit(f"sweep_table: no sweep run in {args.folder}")
    order = ["tt", "ss_cold", "ss_hot", "ff_cold"]
    corners = sorted({step["corner"] for step in found}, key=lambda name: (order + [name]).index(name))
    if args.skews:
        print(skew_table(found, corners))
    else:
        print(step_table(found, corners, args.end, args.peak))


if __name__ == "__main__":
    main()
