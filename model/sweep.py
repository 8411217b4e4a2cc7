import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

import model
from measure import LSB_V
from model import ModelError, icarus

BAND_V = LSB_V / 2
CODES = 256
GRID_NS = 10
GRID_POINTS = 256           # periods up to 2.56 us, found in 8 bisections
TAIL_S = 40e-6              # after FAST falls, twice the low-power settling limit
SAMPLE_NS = 5
ROOT = Path(__file__).resolve().parent.parent


def schedule(period_ns, speed_change=False):
    entries = [(code * period_ns * 1e-9, code, 1, 1) for code in range(CODES)]
    stop = CODES * period_ns * 1e-9
    if speed_change:
        entries.append((stop, CODES - 1, 0, 1))
        stop += TAIL_S
    return entries, stop


def code_errors(result, period_ns, settled):
    """Error of each code as the next one comes, against its own static value."""
    boundaries = np.arange(1, CODES + 1) * period_ns * 1e-9
    index = np.searchsorted(result["time"], boundaries - 1e-13)
    if index[-1] >= len(result["time"]) or not np.allclose(result["time"][index], boundaries, rtol=0, atol=1e-13):
        raise ModelError(f"the run at {period_ns} ns has no sample at the end of every code")
    return result["vout"][index] - settled


def search(params, settled, folder, points):
    """Shortest period on the grid at which every code settles, by bisection.

    Returns the period in ns and the errors at it and at the period one grid step shorter (None at the first
    grid point), or None when even the longest period fails.
    """
    iterations = points.bit_length() - 1
    if points != 1 << iterations:
        raise ValueError("the grid must have a power of 2 points")
    found = {}

    def errors(point):
        if point not in found:
            period_ns = point * GRID_NS
            entries, stop = schedule(period_ns)
            result = icarus.transient(params, entries, stop, folder, sample_ns=period_ns)
            found[point] = code_errors(result, period_ns, settled)
        return found[point]

    def settles(point):
        return bool(np.all(np.abs(errors(point)) <= BAND_V))

    low, high = 0, points
    for _ in range(iterations):
        middle = (low + high) // 2
        if settles(middle):
            high = middle
        else:
            low = middle
    if not settles(high):
        return None
    return high * GRID_NS, errors(high), errors(low) if low else None


def speed_change(params, settled, folder, period_ns):
    """FAST falls with code 255 held after the sweep. Peak excursion and recovery against the low-power value."""
    entries, stop = schedule(period_ns, speed_change=True)
    result = icarus.transient(params, entries, stop, folder, sample_ns=SAMPLE_NS)
    fall = CODES * period_ns * 1e-9
    after = result["time"] >= fall - 1e-13
    time = result["time"][after]
    error = result["vout"][after] - settled["lp"][CODES - 1]

    outside = np.flatnonzero(np.abs(error) > BAND_V)
    if not outside.size:
        back = 0.0
    elif outside[-1] + 1 == len(time):
        back = None
    else:
        last = outside[-1]
        edge = np.copysign(BAND_V, error[last])
        fraction = (error[last] - edge) / (error[last] - error[last + 1])
        back = time[last] + fraction * (time[last + 1] - time[last]) - fall
    return {
        "step_lsb": (settled["lp"][CODES - 1] - settled["fast"][CODES - 1]) / LSB_V,
        "peak_lsb": np.max(np.abs(error)) / LSB_V,
        "back_us": None if back is None else back * 1e6,
    }


def run_corner(params, folder, points=None):
    points = points or GRID_POINTS
    folder = Path(folder)
    settled = icarus.static(params, folder)
    found = search(params, settled["fast"], folder, points)
    if found is None:
        return {"period_ns": None, "longest_ns": points * GRID_NS}
    period_ns, errors, shorter = found
    return {
        "period_ns": period_ns,
        "errors": errors,
        "shorter": shorter,
        "speed": speed_change(params, settled, folder, period_ns),
    }


# REPORT
def missed(errors):
    return [int(code) for code in np.flatnonzero(np.abs(errors) > BAND_V)]


def worst(errors):
    code = int(np.argmax(np.abs(errors)))
    return code, errors[code] / LSB_V


def listed(codes):
    if not codes:
        return "none"
    shown = ", ".join(str(code) for code in codes[:8])
    return shown if len(codes) <= 8 else f"{shown} and {len(codes) - 8} more"


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "model"], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise ModelError("cannot read the commit from git") from None
    return f"{head} (with uncommitted changes to model/)" if changed else head


def report(results, command):
    lines = [
        "# Training sweep on the model",
        "",
        f"Generated by model/sweep.py at commit {commit()} by this command:",
        "",
        f"    {command}",
        "",
        "Every figure comes from the real-number model with parameters fitted at the corner named, not from a",
        "transistor simulation. The model has no decoder and no tree switching, so the step period below is the",
        "model's own and not a period for the DAC. The period that the datasheet quotes comes from the sweep bench",
        "on transistors.",
        "",
        "The sweep holds each code from 0 to 255 for one step period in fast mode, starting settled at code 0, and",
        "then pulls FAST low with code 255 held. A code settles when the output lies within 0.5 LSB (2.34375 mV) of",
        "its own static value as the next code comes. The step period is the shortest on a 10 ns grid up to",
        f"{GRID_POINTS * GRID_NS / 1000:g} us that every code meets, found in {GRID_POINTS.bit_length() - 1} "
        "bisections, and the period one grid step shorter is shown as well.",
        "",
        "| corner | step period, ns | sweep time, us | codes missed | worst code | its error, LSB "
        "| 10 ns shorter: codes missed | worst code | its error, LSB |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        if result["period_ns"] is None:
            lines.append(f"| {corner} | none up to {result['longest_ns']} | | | | | | | |")
            continue
        code, error = worst(result["errors"])
        row = [corner, str(result["period_ns"]), f"{CODES * result['period_ns'] / 1000:.2f}",
               listed(missed(result["errors"])), str(code), f"{error:+.3f}"]
        if result["shorter"] is None:
            row += ["no shorter grid point", "", ""]
        else:
            shorter_code, shorter_error = worst(result["shorter"])
            row += [listed(missed(result["shorter"])), str(shorter_code), f"{shorter_error:+.3f}"]
        lines.append("| " + " | ".join(row) + " |")

    lines += [
        "",
        "## FAST falling with code 255 held",
        "",
        "The model changes every parameter at once when FAST falls. The output then moves from the fast-mode",
        "static value to the low-power one at low-power speed, and the output buffer's compensation switch-over",
        "is not in the model. Excursion and recovery are taken against the low-power static value of code 255,",
        f"over {TAIL_S * 1e6:g} us.",
        "",
        "| corner | change of static value, LSB | peak excursion, LSB | back within 0.5 LSB, us |",
        "|---|---|---|---|",
    ]
    for corner, result in results.items():
        if result["period_ns"] is None:
            lines.append(f"| {corner} | not run | | |")
            continue
        speed = result["speed"]
        back = f"{speed['back_us']:.3f}" if speed["back_us"] is not None else f"not within {TAIL_S * 1e6:g}"
        lines.append(f"| {corner} | {speed['step_lsb']:+.3f} | {speed['peak_lsb']:.3f} | {back} |")
    return "\n".join(lines) + "\n"


def corner_files(texts):
    found = {}
    for text in texts:
        corner, separator, path = text.partition("=")
        if not separator or not corner or not path:
            raise ModelError(f"expected CORNER=FILE, found '{text}'")
        if corner in found:
            raise ModelError(f"corner {corner} is given twice")
        found[corner] = Path(path)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweep", description="Training sweep on the model.")
    parser.add_argument("--params", nargs="+", required=True, metavar="CORNER=FILE")
    parser.add_argument("--out", required=True, type=Path, help="markdown report")
    parser.add_argument("--command", required=True, help="command line named in the report")
    parser.add_argument("--folder", type=Path, default=Path("build/sweep"), help="run folder")
    arguments = parser.parse_args(argv)

    try:
        params = {corner: model.read(path) for corner, path in corner_files(arguments.params).items()}
        results = {corner: run_corner(values, arguments.folder / corner) for corner, values in params.items()}
        text = report(results, arguments.command)
    except ModelError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    unsettled = [corner for corner, result in results.items() if result["period_ns"] is None]
    if unsettled:
        print(f"sweep: no step period up to {GRID_POINTS * GRID_NS} ns settles at {', '.join(unsettled)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
