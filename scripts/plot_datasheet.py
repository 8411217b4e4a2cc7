#!/usr/bin/env python3
"""Draws the datasheet's plots from the data files of signoff runs."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import LSB_V, MeasureError, linearity, number, read_lines, settle  # noqa: E402
from datasheet_table import limits  # noqa: E402
PLOTS = ("transfer", "settle", "psrr", "speed_step", "yield")
SIZE_IN = (8, 5)
DPI = 100                   # 800 x 500 pixels
FAST_SPAN_US = 1.5
LP_SPAN_US = 8.0
ZOOM_LSB = 3.0
CODE_PERIOD_US = 35.0       # speed_step holds each code this long
FAST_FALLS_US = 5.0
FAST_RISES_US = 30.0
BEFORE_US = 2.0            # fast-mode hold shown before FAST falls
DRAW_COLUMNS = ("draw", "dnl_lsb", "inl_lsb", "min_step_lsb", "zero_err_v")


class PlotError(Exception):
    pass


# LIMITS
def bound(row):
    return row["max"] if "max" in row else row["min"]


# SOURCES
def find(folders, relative):
    for folder in folders:
        path = folder / relative
        if path.is_file():
            return path
    raise PlotError(f"no run folder holds {relative}")


def read_columns(path, names):
    """Columns of a wrdata file with vector names, by name."""
    try:
        lines = read_lines(path)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    header = [settle.column_name(name) for name in lines[0][1].split()]
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path}: no column for {', '.join(missing)}")

    rows = []
    for line_number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise PlotError(f"{path}:{line_number}: {len(fields)} fields under {len(header)} column names")
        try:
            rows.append([number(field, f"{path}:{line_number}") for field in fields])
        except MeasureError as error:
            raise PlotError(str(error)) from None
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    table = np.array(rows)
    return [table[:, header.index(name)] for name in names]


def figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, layout="constrained", **options)


def save(fig, target):
    fig.savefig(target, dpi=DPI)
    plt.close(fig)


# TRANSFER, INL AND DNL
def plot_transfer(folders, target, sample, rows):
    path = find(folders, f"spec/linearity/tt_speed_1_sample_{sample}/linearity.txt")
    try:
        volts = linearity.read_sweep(path)
        found = linearity.figures(volts)
        integral = linearity.inl(volts)
        differential = linearity.dnl(volts)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    codes = np.arange(len(volts))

    fig, (transfer, inl_axes, dnl_axes) = figure(3, 1, sharex=True, height_ratios=[2, 1, 1])
    transfer.plot(codes, volts, color="C0")
    transfer.set_ylabel("VOUT (V)")
    transfer.set_title(f"tt, fast mode, mismatch sample {sample}: |DNL| {found['dnl_lsb']:.3f} LSB, "
                       f"|INL| {found['inl_lsb']:.3f} LSB (limits {bound(rows['dnl']):g} and "
                       f"{bound(rows['inl']):g} LSB)", fontsize=10)
    inl_axes.step(codes, integral, where="mid", color="C1")
    inl_axes.set_ylabel("INL (LSB)")
    dnl_axes.step(codes[1:], differential, where="mid", color="C2")
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.set_xlabel("code")
    dnl_axes.set_xlim(0, 255)
    for axes in (transfer, inl_axes, dnl_axes):
        axes.grid(alpha=0.3)
    save(fig, target)
    return [path]


# SETTLING
def settling_traces(path):
    """Per (fast, rising): time after the edge in us, error from the final value in LSB, settling time in us."""
    try:
        record = settle.read_record(path)
        edges = settle.windows(record)
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None

    time, vout = record["time"], record["vout"]
    traces = {}
    for start, end, rising, fast in edges:
        inside = (time > start) & (time < end)
        tail = inside & (time >= end - settle.TAIL * (end - start))
        final = vout[tail].mean()
        try:
            settled = settle.settling_time(time, vout, start, end)
        except MeasureError as error:
            raise PlotError(f"{path}: edge at {start * 1e6:.6g} us: {error}") from None
        shown = (time >= start - 0.05 * (end - start)) & (time < end)
        traces[(fast, rising)] = ((time[shown] - start) * 1e6, (vout[shown] - final) / LSB_V, settled * 1e6)
    for fast in (True, False):
        for rising in (True, False):
            if (fast, rising) not in traces:
                raise PlotError(f"{path}: no {'rising' if rising else 'falling'} step in "
                                f"{'fast' if fast else 'low-power'} mode")
    return traces


def plot_settle(folders, target, rows):
    corners = ("tt", "ss_hot")
    paths = [find(folders, f"spec/settle/{corner}/settle.txt") for corner in corners]
    traces = {corner: settling_traces(path) for corner, path in zip(corners, paths)}

    fig, axes = figure(2, 2, sharey=True)
    for column, (fast, span, row) in enumerate(((True, FAST_SPAN_US, "settle_fast"),
                                                (False, LP_SPAN_US, "settle_lp"))):
        for line, rising in enumerate((True, False)):
            panel = axes[line][column]
            panel.axhspan(-0.5, 0.5, color="0.85")
            for index, corner in enumerate(corners):
                elapsed, error, settled = traces[corner][(fast, rising)]
                panel.plot(elapsed, error, color=f"C{index}", label=f"{corner}, {settled:.2f} us")
            panel.set_xlim(-0.05 * span, span)
            panel.set_ylim(-ZOOM_LSB, ZOOM_LSB)
            panel.grid(alpha=0.3)
            panel.legend(loc="upper right", fontsize=8)
            speed = "fast" if fast else "low-power"
            step = "0 to 255" if rising else "255 to 0"
            panel.set_title(f"{speed}, code {step} (limit {bound(rows[row]):g} us)", fontsize=10)
            if column == 0:
                panel.set_ylabel("VOUT - final (LSB)")
            if line == 1:
                panel.set_xlabel("time after the code edge (us)")
    save(fig, target)
    return paths


# SUPPLY REJECTION
def plot_psrr(folders, target, rows):
    path = find(folders, "spec/psrr/tt/psrr.txt")
    frequency, gain_db = read_columns(path, ("frequency", "gain_db"))
    rejection = -gain_db

    fig, axes = figure()
    axes.semilogx(frequency, rejection, color="C0", label="VDD to VOUT, tt")
    for name, at, offset in (("psrr_10k", 1e4, (8, -24)), ("psrr_1m", 1e6, (8, 4))):
        limit = bound(rows[name])
        reached = np.interp(np.log10(at), np.log10(frequency), rejection)
        axes.plot([at], [limit], "v", color="C3")
        axes.annotate(f"limit {limit:g} dB\ntt {reached:.1f} dB", (at, limit), textcoords="offset points",
                      xytext=offset, fontsize=9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title("code 128, fast mode", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="upper right", fontsize=9)
    save(fig, target)
    return [path]


# SPEED CHANGE
def plot_speed_step(folders, target, rows):
    path = find(folders, "spec/speed_step/tt/speed_step.txt")
    time, fast, vout = read_columns(path, ("time", "fast", "vout"))
    time_us = time * 1e6
    if time_us[-1] < 3 * CODE_PERIOD_US:
        raise PlotError(f"{path}: ends at {time_us[-1]:.4g} us, before the third code's hold")

    fig, axes = figure()
    for period, code in enumerate((0, 128, 255)):
        start = period * CODE_PERIOD_US
        held = np.interp(start + FAST_FALLS_US - 0.01, time_us, vout)
        shown = (time_us >= start + FAST_FALLS_US - BEFORE_US) & (time_us <= start + CODE_PERIOD_US)
        axes.plot(time_us[shown] - start, (vout[shown] - held) / LSB_V, color=f"C{period}", label=f"code {code}")
    axes.axvspan(FAST_FALLS_US - BEFORE_US, FAST_FALLS_US, color="0.9")
    axes.axvspan(FAST_RISES_US, CODE_PERIOD_US, color="0.9")
    axes.text(FAST_FALLS_US - BEFORE_US + 0.2, 0.85, "fast", fontsize=9)
    axes.text(FAST_FALLS_US + 0.5, 0.85, "low-power", fontsize=9)
    axes.text(FAST_RISES_US + 0.5, 0.85, "fast", fontsize=9)
    axes.set_xlim(FAST_FALLS_US - BEFORE_US, CODE_PERIOD_US)
    axes.set_ylim(-1, 1)
    axes.set_xlabel("time after the code was set (us)")
    axes.set_ylabel("VOUT - value before FAST falls (LSB)")
    axes.set_title(f"FAST falls at {FAST_FALLS_US:g} us and rises at {FAST_RISES_US:g} us, tt "
                   f"(excursion limit {bound(rows['speed_peak']):g} LSB)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=9)
    save(fig, target)
    return [path]


# YIELD
def read_draws(path):
    try:
        with open(path, newline="") as source:
            reader = csv.DictReader(source)
            missing = [name for name in DRAW_COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise PlotError(f"{path}: no column for {', '.join(missing)}")
            table = {name: [] for name in DRAW_COLUMNS}
            for line, entry in enumerate(reader, start=2):
                for name in DRAW_COLUMNS:
                    if entry[name] is None:
                        raise PlotError(f"{path}:{line}: no field for {name}")
                    try:
                        table[name].append(number(entry[name], f"{path}:{line}, {name}"))
                    except MeasureError as error:
                        raise PlotError(str(error)) from None
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not table["draw"]:
        raise PlotError(f"{path} holds no draw")
    if len(set(table["draw"])) != len(table["draw"]):
        raise PlotError(f"{path}: a draw is listed twice")
    return {name: np.array(values) for name, values in table.items()}


def plot_yield(folders, target, rows):
    path = find(folders, "draws.csv")
    draws = read_draws(path)
    panels = (("dnl_lsb", "dnl", "|DNL| (LSB)", 1.0),
              ("inl_lsb", "inl", "|INL|, endpoint fit (LSB)", 1.0),
              ("min_step_lsb", "monotonic", "smallest step (LSB)", 1.0),
              ("zero_err_v", "zero_code", "|VOUT(0) - 0.3 V| (mV)", 1e3))

    passing = np.ones(len(draws["draw"]), dtype=bool)
    fig, axes = figure(2, 2)
    for panel, (column, name, label, scale) in zip(axes.flat, panels):
        row = rows[name]
        values = draws[column]
        passing &= values <= row["max"] if "max" in row else values >= row["min"]
        panel.hist(values * scale, bins=30, color="C0")
        panel.axvline(bound(row) * scale, color="C3", linestyle="--", label=f"limit {bound(row) * scale:g}")
        if name == "inl":
            stretch = bound(rows["inl_stretch"])
            panel.axvline(stretch, color="C1", linestyle=":", label=f"stretch {stretch:g}")
        panel.set_xlabel(label)
        panel.legend(fontsize=8)
        panel.grid(alpha=0.3)
    axes[0][0].set_ylabel("draws")
    axes[1][0].set_ylabel("draws")
    fig.suptitle(f"{len(passing)} draws, {np.count_nonzero(passing)} within every limit "
                 f"({100 * np.count_nonzero(passing) / len(passing):.1f} %)", fontsize=10)
    save(fig, target)
    return [path]


def main(arguments):
    parser = argparse.ArgumentParser(description="Draws the datasheet's plots from signoff run folders.")
    parser.add_argument("folders", nargs="+", type=Path,
                        help="run folders (signoff run or sim output, or the yield folder), searched in order")
    parser.add_argument("--plot", action="append", choices=PLOTS, help="plot to draw (default: every plot)")
    parser.add_argument("--sample", type=int, default=1, help="mismatch sample of the transfer plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img")
    options = parser.parse_args(arguments)

    drawers = {"transfer": lambda target, rows: plot_transfer(options.folders, target, options.sample, rows),
               "settle": lambda target, rows: plot_settle(options.folders, target, rows),
               "psrr": lambda target, rows: plot_psrr(options.folders, target, rows),
               "speed_step": lambda target, rows: plot_speed_step(options.folders, target, rows),
               "yield": lambda target, rows: plot_yield(options.folders, target, rows)}
    rows = limits()
    options.out.mkdir(parents=True, exist_ok=True)

    failed = False
    for name in options.plot or PLOTS:
        target = options.out / f"datasheet_{name}.png"
        try:
            sources = drawers[name](target, rows)
        except PlotError as error:
            print(f"plot_datasheet: {name} not drawn: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{target} from {', '.join(str(source) for source in sources)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
