from pathlib import Path

from model import SPEEDS, ModelError, spice

# Both ends, both ends of odd and even segments, and fine codes between, over 12 of the 16 segments
CODES = (0, 15, 16, 31, 37, 58, 72, 89, 99, 127, 128, 170, 185, 219, 240, 255)

# The settle bench's own analysis, over the schedule of its stimulus
SETTLE_STOP = 110e-6
SETTLE_TRAN = f"tran 5n {SETTLE_STOP:g} 0 20n"
SETTLE_COLUMNS = ["time", "v(d7)", "v(fast)", "v(vout)", "ve", "vo"]


def static(folder):
    """VOUT of the whole DAC at every code of CODES in both speeds."""
    points = [(code, speed) for code in CODES for speed in SPEEDS]
    lines = spice.preamble("blatap static output at 16 codes in both speeds", top=True)
    lines += ["VDD vdd 0 {vdd}", "VEN sen 0 {vdd}", "", "* CODE AND SPEED"]

    # A DC sweep of an index carries each solution over to the next point, where an operating point would start
    # from scratch, and a change of speed at the same code is its cheapest step. Each pin reads its level at
    # POINTS[index] from a table.
    lines.append("VINDEX index 0 0")
    levels = {"sfast": [speed == "fast" for code, speed in points]}
    for bit in range(8):
        levels[f"sd{bit}"] = [(code >> bit) & 1 for code, speed in points]
    for node, highs in levels.items():
        table = ", ".join(f"{index}, {int(high)}" for index, high in enumerate(highs))
        lines.append(f"B{node[1:].upper()} {node} 0 v = {{vdd}}*pwl(v(index), {table})")
    lines += [".control", "save v(vout)", f"dc vindex 0 {len(points) - 1} 1",
              "set wr_singlescale", "set wr_vecnames", "wrdata static.txt v(vout)", ".endc"]

    folder = Path(folder)
    spice.run(folder, "static", lines, ["static.txt"])
    table = spice.read_table(folder / "static.txt", ["v-sweep", "v(vout)"])
    if table["v-sweep"] != [float(index) for index in range(len(points))]:
        raise ModelError(f"{folder / 'static.txt'} does not hold indices 0 to {len(points) - 1} in order")
    found = {speed: {} for speed in SPEEDS}
    for (code, speed), volts in zip(points, table["v(vout)"]):
        found[speed][code] = volts
    return found


def settle(folder):
    """Full-scale steps of the whole DAC under the settle bench's stimulus, in measure.settle's record format."""
    lines = spice.preamble("blatap full-scale steps, fast then low-power", top=True)
    lines += [
        f".include {spice.ROOT / 'benches' / 'settle_stimulus.inc'}",
        "VDD vdd 0 {vdd}",
        "VEN sen 0 {vdd}",
        ".control",
        "save v(d7) v(fast) v(vout) v(xdut.ve) v(xdut.vo)",
        SETTLE_TRAN,
        "let ve = v(xdut.ve)",
        "let vo = v(xdut.vo)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata settle.txt v(d7) v(fast) v(vout) ve vo",
        ".endc",
    ]
    folder = Path(folder)
    spice.run(folder, "settle", lines, ["settle.txt"])
    spice.read_table(folder / "settle.txt", SETTLE_COLUMNS)
    return folder / "settle.txt"
