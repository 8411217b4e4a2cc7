import math
from pathlib import Path

LSB_V = 4.6875e-3


class MeasureError(Exception):
    pass


def read_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None

    lines = list(enumerate(text.splitlines(), start=1))
    while lines and lines[0][1].startswith("#"):
        lines.pop(0)
    if not lines:
        raise MeasureError(f"{path} holds no data")
    return lines


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: '{text}' is not a finite number")
    return value
