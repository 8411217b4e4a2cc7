import math
import os
import sys
from pathlib import Path

from measure import MeasureError, core, linearity, settle, stability

BENCHES = {"core": core, "linearity": linearity, "settle": settle, "stability": stability}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = arguments[0]

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = BENCHES[bench].measure(Path(folder) / f"{bench}.txt")
        invalid = [name for name, value in figures.items() if not math.isfinite(value)]
        if invalid:
            raise MeasureError(f"no finite value for {', '.join(invalid)}")
    except MeasureError as error:
        print(f"measure {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
