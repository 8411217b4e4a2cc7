import numpy as np

from measure import MeasureError, number, read_lines

# Each loop is opened at one wire, x on the amplifier's inverting input and y on its output. The deck runs two AC
# analyses per case: a series voltage source from y to x gives vx and vy, and a shunt current source into x gives
# ix and iy, the currents that leave the injection point into the x and the y side. The loop gain then follows
# from Middlebrook's double injection, exact with the impedances of both sides in place.
COLUMNS = ("frequency", "loop", "code", "vx", "vx", "vy", "vy", "ix", "ix", "iy", "iy")
LOOPS = {1: "e", 2: "o", 3: "out"}
ISOLATION = ("e", "o")
DC_PHASE_DEG = 90           # largest phase at the lowest frequency of a negative-feedback loop


def read_cases(path):
    cases = {}
    rows = None
    for line_number, line in read_lines(path):
        where = f"{path}:{line_number}"
        fields = line.split()
        if fields and fields[0] == "frequency":
            if tuple(fields) != COLUMNS:
                raise MeasureError(f"{where}: expected the columns '{' '.join(COLUMNS)}', found '{line}'")
            if rows == []:
                raise MeasureError(f"{where}: a column header with no data after the one above it")
            rows = []
            continue
        if rows is None:
            raise MeasureError(f"{where}: data before the first column header")
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{where}: {len(fields)} fields under {len(COLUMNS)} columns")
        values = [number(field, where) for field in fields]
        if not rows:
            loop, code = values[1], values[2]
            if loop not in LOOPS or code != int(code) or not 0 <= code <= 255:
                raise MeasureError(f"{where}: no loop {loop:g} at code {code:g}")
            key = (LOOPS[int(loop)], int(code))
            if key in cases:
                raise MeasureError(f"{where}: loop {key[0]} at code {key[1]} is written twice")
            cases[key] = rows
        elif (values[1], values[2]) != tuple(rows[0][1:3]):
            raise MeasureError(f"{where}: loop or code changes inside one case")
        rows.append(values)

    if not cases or rows == []:
        raise MeasureError(f"{path}: a column header with no data")
    return {key: case_arrays(key, rows, path) for key, rows in cases.items()}


def case_arrays(key, rows, path):
    table = np.array(rows)
    if len(table) < 2:
        raise MeasureError(f"{path}: loop {key[0]} at code {key[1]} has fewer than two frequencies")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequencies of loop {key[0]} at code {key[1]} do not increase from above 0")
    vx, vy, ix, iy = (table[:, k] + 1j * table[:, k + 1] for k in (3, 5, 7, 9))
    return frequency, vx, vy, ix, iy


def loop_gain(vx, vy, ix, iy):
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -vy / vx
        current_ratio = iy / ix
        return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossings(frequency, gain):
    """Frequency and phase margin at every crossing of 0 dB, in order of frequency."""
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("the loop gain is not finite and nonzero at every frequency")
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase_deg[0]) > DC_PHASE_DEG:
        raise MeasureError(f"the loop gain's phase is {phase_deg[0]:.4g} deg at {frequency[0]:.4g} Hz, "
                           "so the loop is not negative feedback there")
    if magnitude_db[0] <= 0:
        raise MeasureError(f"the loop gain is {magnitude_db[0]:.4g} dB at the lowest frequency")
    if magnitude_db[-1] >= 0:
        raise MeasureError(f"the loop gain is still {magnitude_db[-1]:.4g} dB at the highest frequency")

    log_frequency = np.log10(frequency)
    above = magnitude_db > 0
    found = []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        where = 10 ** (log_frequency[k] + fraction * (log_frequency[k + 1] - log_frequency[k]))
        phase = phase_deg[k] + fraction * (phase_deg[k + 1] - phase_deg[k])
        found.append((where, 180 + phase))
    return found


def measure(path):
    figures = {}
    worst = {}
    for (loop, code), (frequency, vx, vy, ix, iy) in sorted(read_cases(path).items()):
        try:
            found = crossings(frequency, loop_gain(vx, vy, ix, iy))
        except MeasureError as error:
            raise MeasureError(f"loop {loop} at code {code}: {error}") from None
        where, margin = min(found, key=lambda crossing: crossing[1])
        figures[f"pm_{loop}_code{code}"] = margin
        figures[f"f_{loop}_code{code}_mhz"] = where / 1e6
        figures[f"crossings_{loop}_code{code}"] = len(found)
        group = "iso" if loop in ISOLATION else "out"
        worst[group] = min(worst.get(group, margin), margin)

    for group in ("iso", "out"):
        if group not in worst:
            raise MeasureError(f"{path}: no case of the {group} loops")
        figures[f"{group}_pm_deg"] = worst[group]
    return figures
