import math
from pathlib import Path

SPEEDS = ("fast", "lp")
TAPS = 17
SEGMENTS = 16
BUFFERS = ("iso", "out")
DYNAMICS = ("sr_rise", "sr_fall", "bw")


class ModelError(Exception):
    pass


def names():
    """Every parameter of one corner, in file order. Volts, V/s and Hz."""
    found = []
    for speed in SPEEDS:
        found += [f"tap_{speed}_{index}" for index in range(TAPS)]
    found += [f"seg_{index}" for index in range(1, SEGMENTS + 1)]
    found += [f"offset_{speed}" for speed in SPEEDS]
    for buffer in BUFFERS:
        for speed in SPEEDS:
            found += [f"{buffer}_{name}_{speed}" for name in DYNAMICS]
    return found


def check(params):
    missing = [name for name in names() if name not in params]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    extra = sorted(set(params) - set(names()))
    if extra:
        raise ModelError(f"unknown parameter {', '.join(extra)}")
    for name in names():
        value = params[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} is not a finite number: {value!r}")
        if name.split("_")[1] in ("sr", "bw") and not value > 0:
            raise ModelError(f"{name} must be positive: {value!r}")
    segments = [params[f"seg_{index}"] for index in range(1, SEGMENTS + 1)]
    if min(segments) < 0 or abs(sum(segments) - 1) > 1e-6:
        raise ModelError("the fine-string segment fractions must be non-negative and add up to 1")
    return params


def write(params, path):
    check(params)
    Path(path).write_text("".join(f"{name} {params[name]:.12g}\n" for name in names()))


def read(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    params = {}
    for line_number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{line_number}: expected 'NAME VALUE', found '{line}'")
        name, text = fields
        if name in params:
            raise ModelError(f"{path}:{line_number}: {name} is given twice")
        try:
            params[name] = float(text)
        except ValueError:
            raise ModelError(f"{path}:{line_number}: '{text}' is not a number") from None
    try:
        return check(params)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None
