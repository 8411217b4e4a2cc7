import numpy as np

from measure import MeasureError, number, read_lines

SEGMENTS = 16
TAPS = SEGMENTS + 1
CODES_PER_SEGMENT = 16


def read_taps(path):
    """Rows 'K VE VO' for segment codes 0 to 15, each read at the end of its hold."""
    rows = []
    for line_number, line in read_lines(path):
        where = f"{path}:{line_number}"
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"{where}: expected 'K VE VO', found '{line}'")
        if number(fields[0], where) != len(rows):
            raise MeasureError(f"{where}: segment {fields[0]} where segment {len(rows)} was due")
        rows.append((number(fields[1], where), number(fields[2], where)))

    if len(rows) != SEGMENTS:
        raise MeasureError(f"{path}: {len(rows)} segments where {SEGMENTS} were due")
    return np.array(rows)


def readings(rows):
    """(tap, volts) for every buffered tap: VE holds T(k) on even k and T(k+1) on odd k, VO the other end."""
    found = []
    for k, (ve, vo) in enumerate(rows):
        even, odd = (k, k + 1) if k % 2 == 0 else (k + 1, k)
        found += [(even, ve), (odd, vo)]
    return found


def figures(rows):
    taps = readings(rows)
    first = taps[0][1]                      # T0 at VE, segment 0
    last = taps[-2][1]                      # T16 at VE, segment 15
    lsb = (last - first) / (SEGMENTS * CODES_PER_SEGMENT)
    if not lsb > 0:
        raise MeasureError("T16 is not above T0, so there is no LSB")

    # Each inner tap is read twice (once for each segment that it bounds), and both readings count.
    errors = [((volts - first) / lsb - CODES_PER_SEGMENT * tap, tap) for tap, volts in taps]
    worst, tap = max(errors, key=lambda entry: abs(entry[0]))
    return {
        "tap_inl_lsb": abs(worst),
        "tap_inl_signed_lsb": worst,
        "tap_inl_tap": tap,
        "lsb_mv": lsb * 1e3,
    }


def measure(path):
    return figures(read_taps(path))
