import numpy as np

from measure import LSB_V, MeasureError, number, read_lines

TOLERANCE_V = LSB_V / 2
FLAT_V = LSB_V              # largest peak to peak over a window's tail
TAIL = 0.05                 # share of a window that gives its final value
TAIL_SAMPLES = 3            # fewest samples in a tail
SWING_V = 1.0               # smallest swing of v(d7)
DEPARTURE = 0.1             # share of the swing at which an edge has begun
COLUMNS = ("time", "d7", "fast", "vout", "ve", "vo")
OUTPUTS = ("vout", "ve", "vo")


def column_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_record(path):
    lines = read_lines(path)
    header_number, header = lines[0]
    names = [column_name(name) for name in header.split()]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:{header_number}: a column name is repeated in '{header}'")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path}:{header_number}: no column for {', '.join(missing)} in '{header}'")

    rows = []
    for line_number, line in lines[1:]:
        where = f"{path}:{line_number}"
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{where}: {len(fields)} fields under {len(names)} column names")
        rows.append([number(field, where) for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")

    table = np.array(rows)
    record = {name: table[:, names.index(name)] for name in COLUMNS}
    backwards = np.flatnonzero(np.diff(record["time"]) <= 0)
    if backwards.size:
        raise MeasureError(f"{path}:{lines[backwards[0] + 2][0]}: time does not increase")
    return record


def crossings(time, values, level):
    above = values > level
    found = []
    for k in np.flatnonzero(above[1:] != above[:-1]) + 1:
        fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
        found.append((time[k - 1] + fraction * (time[k] - time[k - 1]), bool(above[k])))
    return found


def departures(time, values, low, swing):
    """Time at which each edge (midpoint crossing) left the 10 % band around its old level."""
    rising_level = low + DEPARTURE * swing
    falling_level = low + (1 - DEPARTURE) * swing
    found = []
    for when, rising in crossings(time, values, low + swing / 2):
        level = rising_level if rising else falling_level
        starts = [start for start, up in crossings(time, values, level) if up == rising and start <= when]
        found.append(starts[-1] if starts else when)
    return found


def windows(record):
    time, d7, fast = record["time"], record["d7"], record["fast"]
    swing = np.ptp(d7)
    if swing < SWING_V:
        raise MeasureError(f"v(d7) swings {swing:.3g} V, so it has no edges")
    level = d7.min() + swing / 2
    edges = crossings(time, d7, level)

    # A window closes where the next edge leaves its old level, not at its midpoint, because the decoder moves
    # the outputs within the first nanoseconds of an edge. The deck changes FAST between steps, so a change of
    # v(fast) closes a window as an edge does.
    bounds = sorted(departures(time, d7, d7.min(), swing) + departures(time, fast, d7.min(), swing))

    found = []
    for start, rising in edges:
        end = next((when for when in bounds if when > start), time[-1])
        inside = (time > start) & (time < end)
        if not inside.any():
            raise MeasureError(f"no sample in the window from {start * 1e6:.6g} us")
        found.append((start, end, rising, bool(fast[inside][0] > level)))
    return found


def settling_time(time, values, start, end):
    inside = (time > start) & (time < end)
    time, values = time[inside], values[inside]

    # final value
    tail = time >= end - TAIL * (end - start)
    if np.count_nonzero(tail) < TAIL_SAMPLES:
        raise MeasureError(f"fewer than {TAIL_SAMPLES} samples in the last {TAIL:.0%} of the window")
    if np.ptp(values[tail]) > FLAT_V:
        raise MeasureError(f"not flat at the end of the window ({np.ptp(values[tail]) * 1e3:.3g} mV "
                           f"peak to peak over its last {TAIL:.0%}), so the window is too short")
    error = values - values[tail].mean()

    # last exit from the band
    outside = np.flatnonzero(np.abs(error) > TOLERANCE_V)
    if not outside.size:
        raise MeasureError("never outside the band, so no step was seen")
    last = outside[-1]
    if last + 1 == len(time):
        return time[last] - start
    edge = np.copysign(TOLERANCE_V, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def measure(path):
    record = read_record(path)
    groups = {(fast, rising): [] for fast in (True, False) for rising in (True, False)}
    for start, end, rising, fast in windows(record):
        times = {}
        for output in OUTPUTS:
            try:
                times[output] = settling_time(record["time"], record[output], start, end)
            except MeasureError as error:
                raise MeasureError(f"v({output}) after the edge at {start * 1e6:.6g} us: {error}") from None
        groups[(fast, rising)].append(times)

    for (fast, rising), members in groups.items():
        if not members:
            raise MeasureError(f"no {'rising' if rising else 'falling'} edge of v(d7) "
                               f"while v(fast) is {'high' if fast else 'low'}")

    def worst(output, fast, directions=(True, False)):
        return max(times[output] for rising in directions for times in groups[(fast, rising)]) * 1e6

    return {
        "fast_us": worst("vout", True),
        "lp_us": worst("vout", False),
        "ve_fast_us": worst("ve", True),
        "vo_fast_us": worst("vo", True),
        "ve_lp_us": worst("ve", False),
        "vo_lp_us": worst("vo", False),
        "fast_rise_us": worst("vout", True, [True]),
        "fast_fall_us": worst("vout", True, [False]),
        "lp_rise_us": worst("vout", False, [True]),
        "lp_fall_us": worst("vout", False, [False]),
    }
