#!/usr/bin/env python3
"""Prints the datasheet's tables of rows and area from a signoff run folder and the schematics."""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "blatap.toml"
CIRCUITS = ROOT / "circuits"
TOP = "blatap"
DRAWN = "blatap_core"
WHERE = re.compile(r"^(?P<corner>\S+)(?: speed=(?P<speed>[01]))?(?: sample (?P<sample>\d+))?(?: \w+=\S+)*$")  # rows with at
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}

# ROWS OF EACH SPEED
# Each entry is (label, fast row and speed, low-power row and speed). A speed of None marks a row of one speed.
PAIRED = [
    ("\\|DNL\\| over all 256 codes", ("dnl", 1), ("dnl", 0)),
    ("\\|INL\\| after an endpoint fit", ("inl", 1), ("inl", 0)),
    ("\\|INL\\| after an endpoint fit, stretch", ("inl_stretch", 1), ("inl_stretch", 0)),
    ("smallest step between adjacent codes", ("monotonic", 1), ("monotonic", 0)),
    ("\\|VOUT(0) - 0.3 V\\|", ("zero_code", 1), ("zero_code", 0)),
    ("settling of 0-255-0 steps to 0.5 LSB", ("settle_fast", None), ("settle_lp", None)),
    ("current, reference and bias included, code 255", ("current_fast", None), ("current_lp", None)),
    ("phase margin, isolation buffers", ("pm_iso", 1), ("pm_iso", 0)),
    ("phase margin, output buffer", ("pm_out", 1), ("pm_out", 0)),
    ("recovery to 0.5 LSB after a change into this speed", ("speed_to_fast", None), ("speed_to_lp", None)),
]

# ROWS WITH ONE FIGURE
# Each entry is (label, row, speeds that the bench runs).
SINGLE = [
    ("supply rejection at 10 kHz, code 128", "psrr_10k", "fast"),
    ("supply rejection at 1 MHz, code 128", "psrr_1m", "fast"),
    ("disturbance, 50 mV 10 MHz on VDD, stretch", "disturb", "fast"),
    ("whole-circuit error, tt row", "function_tt", "both"),
    ("whole-circuit error", "function", "both"),
    ("peak excursion at a speed change", "speed_peak", "both"),
    ("overshoot after EN rises, codes 0, 128 and 255", "enable_over", "both"),
    ("tail-to-well forward voltage, 1 us supply ramp", "well_forward", "both"),
    ("one-code step error at the end of 200 ns", "sweep_end", "fast"),
    ("one-code step excursion outside the two levels", "sweep_peak", "fast"),
    ("settling 5 us after FAST rises", "fast_wait", "fast"),
    ("model settling against the transistors'", "model_settle", "both"),
    ("model static output against the transistors'", "model_static", "both"),
    ("INL of the fitted model, all 256 codes", "model_inl", "both"),
]


class TableError(Exception):
    pass


def limits():
    configuration = tomllib.loads(CONFIGURATION.read_text())
    rows = list(configuration.get("spec", []))
    included = configuration.get("include")
    if included:
        rows += tomllib.loads((ROOT / included).read_text()).get("spec", [])
    return {row["name"]: row for row in rows}


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as source:
            for line, entry in enumerate(csv.DictReader(source), start=2):
                match = WHERE.match(entry.get("where") or "")
                if not match:
                    raise TableError(f"{path}:{line}: cannot read the place '{entry.get('where')}'")
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}:{line}: '{entry.get('value')}' is not a number") from None
                speed = match.group("speed")
                values.setdefault(entry["row"], []).append(
                    (match.group("corner"), None if speed is None else int(speed), value, entry["unit"]))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    return values


# Volts read better in millivolts at these sizes.
def shown(value, unit):
    if unit == "V":
        return value * 1e3, "mV"
    return value, unit


def number(value):
    return "0" if value == 0 else f"{value:.3g}"


def limit_text(row):
    value, unit = shown(row["max"] if "max" in row else row["min"], row["unit"])
    return f"{'<=' if 'max' in row else '>='} {number(value)} {unit}"


def spread(values, name, speed):
    """Least, mean at tt and greatest of a row in one speed, as text."""
    found = [(corner, value, unit) for corner, at, value, unit in values.get(name, []) if at == speed]
    if not found:
        return ["not measured"] * 3
    unit = found[0][2]
    if any(other != unit for _, _, other in found):
        raise TableError(f"{name} is given in more than one unit")
    numbers = [shown(value, unit)[0] for _, value, _ in found]
    typical = [shown(value, unit)[0] for corner, value, _ in found if corner == "tt"]
    return [number(min(numbers)), number(sum(typical) / len(typical)) if typical else "not run",
            number(max(numbers))]


def rows_tables(values, rows):
    for name, entries in values.items():
        if name in rows and any(unit != rows[name]["unit"] for _, _, _, unit in entries):
            raise TableError(f"{name}: the run's unit differs from the configuration's {rows[name]['unit']}")

    listed = {name for _, fast, slow in PAIRED for name in (fast[0], slow[0])} | {name for _, name, _ in SINGLE}
    missing = sorted(set(rows) - listed)
    unknown = sorted(listed - set(rows))
    if missing or unknown:
        raise TableError(f"rows not tabled: {', '.join(missing) or 'none'}; "
                         f"rows tabled but not configured: {', '.join(unknown) or 'none'}")

    lines = ["| figure | row | fast limit | fast min | fast tt | fast max "
             "| low-power limit | low-power min | low-power tt | low-power max |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for label, (fast_row, fast_speed), (slow_row, slow_speed) in PAIRED:
        names = fast_row if fast_row == slow_row else f"{fast_row}, {slow_row}"
        cells = ([limit_text(rows[fast_row])] + spread(values, fast_row, fast_speed)
                 + [limit_text(rows[slow_row])] + spread(values, slow_row, slow_speed))
        lines.append(f"| {label} | `{names}` | " + " | ".join(cells) + " |")

    lines += ["", "| figure | row | speed | limit | min | tt | max |", "|---|---|---|---|---|---|---|"]
    for label, name, speeds in SINGLE:
        cells = [speeds, limit_text(rows[name])] + spread(values, name, None)
        lines.append(f"| {label} | `{name}` | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# AREA
def scaled(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)[a-zA-Z]*", text)
    if not match:
        raise TableError(f"cannot read the size '{text}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1)


def subcircuits():
    found = {}
    for path in sorted(CIRCUITS.glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            text = re.split(r"[;$]", raw)[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        current = None
        for text in lines:
            fields = text.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".subckt":
                current = fields[1]
                found[current] = []
            elif fields[0].lower() == ".ends":
                current = None
            elif current and fields[0].upper().startswith("X"):
                found[current].append(fields)
    return found


def device_area_um2(name, circuits):
    total = 0.0
    for fields in circuits[name]:
        model = [field for field in fields if "=" not in field][-1]
        if model in circuits:
            total += device_area_um2(model, circuits)
            continue
        if model not in DEVICES:
            raise TableError(f"{name}: unknown device {model} in {fields[0]}")
        sizes = {key.lower(): value for key, _, value in (field.partition("=") for field in fields if "=" in field)}
        total += scaled(sizes["w"]) * scaled(sizes["l"]) * 1e12
    return total


def area_table(core_report):
    try:
        report = json.loads(core_report.read_text())
        drawn = float(report["figures"][f"{DRAWN}.area_um2"])
    except (OSError, ValueError, KeyError, TypeError):
        raise TableError(f"{core_report}: no {DRAWN}.area_um2 figure") from None

    circuits = subcircuits()
    blocks = [[field for field in fields if "=" not in field][-1] for fields in circuits[TOP]]
    factor = drawn / device_area_um2(DRAWN, circuits)
    lines = ["| block | device area (um2) | area (um2) | source |", "|---|---|---|---|"]
    total = 0.0
    for block in blocks:
        devices = device_area_um2(block, circuits)
        area = drawn if block == DRAWN else devices * factor
        source = "drawn" if block == DRAWN else "estimate"
        total += area
        lines.append(f"| `{block}` | {devices:.0f} | {area:.0f} | {source} |")
    lines.append(f"| `{TOP}` | {sum(device_area_um2(block, circuits) for block in blocks):.0f} | {total:.0f} "
                 f"| estimate |")
    lines.append("")
    lines.append(f"Area over device area of the drawn core: {factor:.2f}")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        print("usage: datasheet_table.py SIGNOFF_FOLDER (holding blatap/ and blatap_core/)", file=sys.stderr)
        return 2
    folder = Path(arguments[0])
    try:
        values = read_values(folder / TOP / "spec" / "values.csv")
        text = rows_tables(values, limits()) + "\n\n" + area_table(folder / DRAWN / "report.json")
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
