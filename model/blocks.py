from pathlib import Path

from model import SEGMENTS, SPEEDS, ModelError, fit as fitting, spice

FINE_LOW_V = 0.8625
FINE_HIGH_V = 0.9375
SOURCE_CODE = 8             # fine code at which the fine tree's source resistance is read
PROBE_A = 100e-9            # test current drawn from the fine tree's output
OFFSET_IN_V = 0.9
SMALL_STEP_V = 16 * fitting.LSB_V
EDGE = 1e-9
FIRST_EDGE = 0.2e-6

# Each full-scale step is held long enough for the tail of the slowest corner to flatten, and each small step
# for half as long.
HOLDS = {"fast": 2.5e-6, "lp": 12e-6}
MAX_STEPS = {"fast": 2e-9, "lp": 10e-9}


def mode_pins(speed):
    """FS, FSB, ON and ONB as the decoder drives them, through 500 Ohm."""
    fast = speed == "fast"
    lines = []
    for pin, value in (("fs", fast), ("fsb", not fast), ("on", True), ("onb", False)):
        value = "{vdd}" if value else "0"
        lines += [f"V{pin.upper()} s{pin} 0 {value}", f"R{pin.upper()} s{pin} {pin} 500"]
    return lines


def fine_code(code):
    """G3..G0 and their complements at a fixed fine code, with K0 low."""
    lines = []
    for bit in range(4):
        high = (code >> bit) & 1
        lines += [f"VG{bit} g{bit} 0 {'{vdd}' if high else 0}", f"VG{bit}B g{bit}b 0 {0 if high else '{vdd}'}"]
    return lines


def pwl(levels, times):
    """LEVELS[0] from t = 0, then each next level from each of TIMES on, with 1 ns edges."""
    points = [f"0 {levels[0]}"]
    for time, old, new in zip(times, levels, levels[1:]):
        points += [f"{time:.9g} {old}", f"{time + EDGE:.9g} {new}"]
    return f"pwl({' '.join(points)})"


def reading(name, node):
    return [f"let {name} = v({node})", f"print {name}"]


# FINE STRING AND TREE
def fine(folder):
    """Segment fractions of the fine string, and the fine tree's source resistance at a mid fine code."""
    taps = ["ve"] + [f"f{index}" for index in range(1, SEGMENTS)] + ["vo"]
    lines = spice.preamble("blatap_fstring taps and the fine tree's source resistance")
    lines += [
        f"XFSTR {' '.join(taps)} 0 blatap_fstring",
        f"XFTREE {' '.join(taps)} g0 g0b g1 g1b g2 g2b g3 g3b k0 k0b fi vdd 0 blatap_ftree",
        "VDD vdd 0 {vdd}",
        f"VE se 0 {FINE_LOW_V}", "RE se ve 10",
        f"VO so 0 {FINE_HIGH_V}", "RO so vo 10",
        "VK0 k0 0 0", "VK0B k0b 0 {vdd}",
        *fine_code(SOURCE_CODE),
        "IPROBE fi 0 0",
        ".control",
        "op",
    ]
    for index, node in enumerate(taps):
        lines += reading(f"tap_{index}", node)
    lines += [*reading("open", "fi"), f"alter @iprobe[dc] = {PROBE_A}", "op", *reading("loaded", "fi"), ".endc"]

    spice.run(folder, "fine", lines, [])
    volts = spice.printed(folder, "fine", [f"tap_{index}" for index in range(SEGMENTS + 1)])
    open_v, loaded_v = spice.printed(folder, "fine", ["open", "loaded"])
    source_ohm = (open_v - loaded_v) / PROBE_A
    if not source_ohm > 0:
        raise ModelError(f"the fine tree's source resistance reads {source_ohm:.6g} Ohm")
    segments = fitting.fractions(volts)
    params = {f"seg_{index}": value for index, value in enumerate(segments, start=1)}
    return params, source_ohm


# CORE
def core_circuit(title, speed):
    """The drawn core with its bias block and its real loads: fine string, fine tree at fine code 8, output buffer."""
    lines = spice.preamble(title)
    return lines + [
        "XCORE vrefl vrefh k1 k1b k2 k2b k3 k3b e0 e0b e1 e1b e2 e2b e3 e3b ibe ibo ve vo ve vo vdd 0 blatap_core",
        "XBIAS ibias fs fsb on onb ibe ibo ibout vdd 0 blatap_bias",
        "",
        "* LOADS",
        "XFSTR ve f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vo 0 blatap_fstring",
        "XFTREE ve f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vo g0 g0b g1 g1b g2 g2b g3 g3b k0 k0b fi",
        "+ vdd 0 blatap_ftree",
        "XOUT fi vout vout ibout fs fsb on onb vdd 0 blatap_obuf",
        "CLOAD vout 0 5p",
        "RLOAD vout 0 1meg",
        "",
        "* SUPPLY, REFERENCES, BIAS",
        "VDD vdd 0 {vdd}",
        "VREFL srefl 0 0.3", "RREFL srefl vrefl 10",
        "VREFH srefh 0 1.5", "RREFH srefh vrefh 10",
        "VBIAS sbias 0 {vdd}", "IBIAS sbias ibias 5u",
        *mode_pins(speed),
        *fine_code(SEGMENTS // 2),
        "",
    ]


def taps(folder, speed):
    """VE and VO at every segment code, as coarse taps T0..T16."""
    lines = core_circuit(f"blatap_core taps through both isolation buffers, {speed}", speed)

    # A DC sweep carries each solution over to the next code. An operating point per code starts from scratch
    # with gmin stepping and took eight times as long.
    lines += ["* SEGMENT CODE", "VSEGMENT word 0 0"]
    for bit in range(4):
        value = f"(floor((v(word)+0.5)/{2 ** bit}) - 2*floor((v(word)+0.5)/{2 ** (bit + 1)}))"
        lines += [f"BK{bit} sk{bit} 0 v = {{vdd}}*{value}", f"BK{bit}B sk{bit}b 0 v = {{vdd}}*(1 - {value})",
                  f"RK{bit} sk{bit} k{bit} 500", f"RK{bit}B sk{bit}b k{bit}b 500"]

    # even-tap index e = floor(k/2) + k0, E2..E0 as min(e, 7) and E3 at e = 8
    segment = "floor(v(word)+0.5)"
    index = f"(floor({segment}/2) + {segment} - 2*floor({segment}/2))"
    capped = f"({index} - floor({index}/8))"
    for bit in range(3):
        value = f"(floor({capped}/{2 ** bit}) - 2*floor({capped}/{2 ** (bit + 1)}))"
        lines += [f"BE{bit} se{bit} 0 v = {{vdd}}*{value}", f"BE{bit}B se{bit}b 0 v = {{vdd}}*(1 - {value})"]
    value = f"floor({index}/8)"
    lines += [f"BE3 se3 0 v = {{vdd}}*{value}", f"BE3B se3b 0 v = {{vdd}}*(1 - {value})"]
    for bit in range(4):
        lines += [f"RE{bit} se{bit} e{bit} 500", f"RE{bit}B se{bit}b e{bit}b 500"]
    lines += [".control", "save v(ve) v(vo)", f"dc vsegment 0 {SEGMENTS - 1} 1",
              "set wr_singlescale", "set wr_vecnames", f"wrdata taps_{speed}.txt v(ve) v(vo)", ".endc"]

    spice.run(folder, f"taps_{speed}", lines, [f"taps_{speed}.txt"])
    table = spice.read_table(Path(folder) / f"taps_{speed}.txt", ["v-sweep", "v(ve)", "v(vo)"])
    if table["v-sweep"] != [float(code) for code in range(SEGMENTS)]:
        raise ModelError(f"taps_{speed}.txt does not hold segment codes 0 to {SEGMENTS - 1} in order")
    return {f"tap_{speed}_{index}": value for index, value in enumerate(fitting.taps(table["v(ve)"], table["v(vo)"]))}


def iso(folder, speed):
    """Full-scale steps of buffer E (T0 to T16 and back) with every K pin switching at once."""
    edges = [FIRST_EDGE, FIRST_EDGE + HOLDS[speed]]
    stop = FIRST_EDGE + 2 * HOLDS[speed]
    lines = core_circuit(f"blatap_core steps of buffer E, {speed}", speed)
    lines += ["* SEGMENT CODE 0, 15, 0", "* e goes from 0 to 8 and back, so E3..E0 switch as K3..K0 do."]
    for line in ("k", "e"):
        for bit in range(4):
            lines += [f"V{line.upper()}{bit} s{line}{bit} 0 {pwl([0, '{vdd}', 0], edges)}",
                      f"V{line.upper()}{bit}B s{line}{bit}b 0 {pwl(['{vdd}', 0, '{vdd}'], edges)}",
                      f"R{line.upper()}{bit} s{line}{bit} {line}{bit} 500",
                      f"R{line.upper()}{bit}B s{line}{bit}b {line}{bit}b 500"]
    lines += [".control", "save v(ve)", f"tran {MAX_STEPS[speed]:.3g} {stop:.9g} 0 {MAX_STEPS[speed]:.3g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata iso_{speed}.txt v(ve)", ".endc"]

    spice.run(folder, f"iso_{speed}", lines, [f"iso_{speed}.txt"])
    wave = spice.read_table(Path(folder) / f"iso_{speed}.txt", ["time", "v(ve)"])
    found = fitting.dynamics(wave["time"], wave["v(ve)"], edges, stop)
    return {f"iso_{name}_{speed}": value for name, value in found.items()}


# OUTPUT BUFFER
def obuf(folder, speed, source_ohm):
    """Offset at mid-scale, then full-scale steps and a small step from a source behind the fine tree's resistance."""
    hold = HOLDS[speed]
    edges = [FIRST_EDGE, FIRST_EDGE + hold]
    small = [FIRST_EDGE + 2 * hold, FIRST_EDGE + 2.5 * hold]
    stop = FIRST_EDGE + 3 * hold
    levels = [0.3, 1.5, 0.3, 0.3 + SMALL_STEP_V, 0.3]
    lines = spice.preamble(f"blatap_obuf offset and steps, {speed}")
    lines += [
        "XBIAS ibias fs fsb on onb vdd vdd ibout vdd 0 blatap_bias",
        "XOUT in out out ibout fs fsb on onb vdd 0 blatap_obuf",
        "CLOAD out 0 5p",
        "RLOAD out 0 1meg",
        "VDD vdd 0 {vdd}",
        "VBIAS sbias 0 {vdd}", "IBIAS sbias ibias 5u",
        *mode_pins(speed),
        "",
        "* INPUT",
        "* The DC value serves the offset. The transient steps 0.3 to 1.5 V and back, then 16 LSB and back.",
        f"VIN src 0 dc {OFFSET_IN_V} {pwl(levels, edges + small)}",
        f"RSRC src in {source_ohm:.6g}",
        ".control",
        "save v(in) v(out)",
        "op",
        *reading("level_in", "in"),
        *reading("level_out", "out"),
        "destroy all",
        f"tran {MAX_STEPS[speed]:.3g} {stop:.9g} 0 {MAX_STEPS[speed]:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata obuf_{speed}.txt v(out)",
        ".endc",
    ]

    spice.run(folder, f"obuf_{speed}", lines, [f"obuf_{speed}.txt"])
    level_in, level_out = spice.printed(folder, f"obuf_{speed}", ["level_in", "level_out"])
    wave = spice.read_table(Path(folder) / f"obuf_{speed}.txt", ["time", "v(out)"])

    # The output buffer follows the fine tap while the isolation buffers slew, so its bandwidth is read from the
    # small step. The tail of a full-scale step is slower (2.6 against 3.2 MHz at tt), and with it the model
    # settled about 16 % late after a fast full-scale fall.
    found = fitting.dynamics(wave["time"], wave["v(out)"], edges, stop, small)
    params = {f"out_{name}_{speed}": value for name, value in found.items()}
    params[f"offset_{speed}"] = level_out - level_in
    return params


def fit(folder):
    folder = Path(folder)
    params, source_ohm = fine(folder)
    (folder / "source.txt").write_text(f"{source_ohm:.6g}\n")
    for speed in SPEEDS:
        params.update(taps(folder, speed))
        params.update(iso(folder, speed))
        params.update(obuf(folder, speed, source_ohm))
    return params
