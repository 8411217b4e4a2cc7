import os
import sys
from pathlib import Path

import model
from model import SPEEDS, blocks

STATIC_PREFIXES = ("tap_", "seg_", "offset_")


def static_names():
    """The parameters that mismatch moves: taps, fine-string segments and the output buffer's offset."""
    return [name for name in model.names() if name.startswith(STATIC_PREFIXES)]


def write_static(params, path):
    Path(path).write_text("".join(f"{name} {params[name]:.12g}\n" for name in static_names()))


def read_static(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise model.ModelError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for line_number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2:
            raise model.ModelError(f"{path}:{line_number}: expected 'NAME VALUE', found '{line}'")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise model.ModelError(f"{path}:{line_number}: '{fields[1]}' is not a number") from None
    if sorted(values) != sorted(static_names()):
        raise model.ModelError(f"{path} does not hold exactly the static parameters")
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise model.ModelError("SIGNOFF_DIR is not set")
    folder = Path(folder)

    # The output buffer's step is simulated as well, because its offset comes from the same deck.
    params, source_ohm = blocks.fine(folder / "blocks")
    for speed in SPEEDS:
        params.update(blocks.taps(folder / "blocks", speed))
        params.update(blocks.obuf(folder / "blocks", speed, source_ohm))
    write_static(params, folder / "static.txt")

    for speed in SPEEDS:
        print(f"offset_{speed}_mv = {params[f'offset_{speed}'] * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except model.ModelError as error:
        print(f"model spread: {error}", file=sys.stderr)
        sys.exit(1)
