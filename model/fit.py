import math

import numpy as np

from measure import LSB_V
from measure.settle import TOLERANCE_V
from model import SEGMENTS, TAPS, ModelError

BAND_LSB = (8.0, 0.5)       # error levels that bound the small-signal tail
TAIL = 0.05                 # share of a window that gives its final value
TAIL_SAMPLES = 3
FLAT_LSB = 0.1              # largest peak to peak over a window's tail


def finite(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{what} holds something that is not a number") from None
    if array.ndim != 1:
        raise ModelError(f"{what} is not a list of numbers")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{what} holds a value that is not finite")
    return array


# STATIC
def taps(even, odd):
    """Coarse taps T0..T16 from the readings of buffers E and O at segment codes 0 to 15.

    Buffer E holds T(k) on an even segment k and T(k + 1) on an odd one, and buffer O the other end, so T0 and
    T16 are read once and every other tap twice. Each tap is the mean of its readings.
    """
    even = finite(even, "the readings of buffer E")
    odd = finite(odd, "the readings of buffer O")
    if len(even) != SEGMENTS or len(odd) != SEGMENTS:
        raise ModelError(f"{len(even)} and {len(odd)} readings where {SEGMENTS} of each were due")
    readings = [[] for _ in range(TAPS)]
    for k in range(SEGMENTS):
        low, high = (k, k + 1) if k % 2 == 0 else (k + 1, k)
        readings[low].append(even[k])
        readings[high].append(odd[k])
    return [float(np.mean(values)) for values in readings]


def fractions(volts):
    """Share of the fine string across each of its 16 segments, from F0 (VE) to F16 (VO)."""
    volts = finite(volts, "the fine-string taps")
    if len(volts) != SEGMENTS + 1:
        raise ModelError(f"{len(volts)} fine-string taps where {SEGMENTS + 1} were due")
    span = volts[-1] - volts[0]
    if not span > 0:
        raise ModelError("F16 is not above F0, so the fine string carries no span")
    steps = np.diff(volts)
    if np.any(steps < 0):
        raise ModelError(f"fine tap F{int(np.argmax(steps < 0)) + 1} lies below the tap beneath it")
    return [float(step) for step in steps / span]


# STEPS
def last_exit(time, error, level):
    """Interpolated time at which ERROR last falls through LEVEL, or None if it never lies above it."""
    outside = np.flatnonzero(error > level)
    if not outside.size:
        return None
    k = outside[-1]
    if k + 1 == len(time):
        raise ModelError(f"still {level / LSB_V:.3g} LSB away at the end of the window")
    fraction = (error[k] - level) / (error[k] - error[k + 1])
    return time[k] + fraction * (time[k + 1] - time[k])


def window(time, values, start, end):
    """Samples from START to END, measured from START, with the step's swing and its error from the final value."""
    time = finite(time, "the time")
    values = finite(values, "the waveform")
    if len(time) != len(values):
        raise ModelError(f"{len(time)} times for {len(values)} values")
    if np.any(np.diff(time) <= 0):
        raise ModelError("time does not increase")
    inside = (time >= start) & (time <= end)
    time, values = time[inside] - start, values[inside]
    where = f"the step from {start * 1e6:.6g} us"
    if len(time) < 2 * TAIL_SAMPLES:
        raise ModelError(f"too few samples in {where}")

    tail = time >= (1 - TAIL) * (end - start)
    if np.count_nonzero(tail) < TAIL_SAMPLES:
        raise ModelError(f"fewer than {TAIL_SAMPLES} samples in the last {TAIL:.0%} of {where}")
    ripple = np.ptp(values[tail])
    if ripple > FLAT_LSB * LSB_V:
        raise ModelError(f"{where} moves {ripple * 1e3:.3g} mV over its last {TAIL:.0%}, so its window is too short")
    final = values[tail].mean()
    return time, final - values[0], np.abs(values - final)


def bandwidth(time, values, start, end):
    """Bandwidth of the first-order tail that takes as long as the step to fall from 8 LSB to 0.5 LSB.

    The model's settling time is what must match the transistors' within 15 %, and these two levels bound the
    linear end of it.
    """
    time, swing, error = window(time, values, start, end)
    if abs(swing) <= BAND_LSB[0] * LSB_V:
        raise ModelError(f"a step of {swing * 1e3:.3g} mV from {start * 1e6:.6g} us never reaches 8 LSB")
    outer, inner = (last_exit(time, error, level * LSB_V) for level in BAND_LSB)
    if outer is None or inner is None or not inner > outer:
        raise ModelError(f"the error of the step from {start * 1e6:.6g} us does not fall through 8 and 0.5 LSB")
    return math.log(BAND_LSB[0] / BAND_LSB[1]) / (2 * math.pi * (inner - outer))


def settling(time, values, start, end):
    """Signed swing of the step at START, and the time from START to its last exit from 0.5 LSB."""
    time, swing, error = window(time, values, start, end)
    settled = last_exit(time, error, TOLERANCE_V)
    if settled is None:
        raise ModelError(f"the step from {start * 1e6:.6g} us never leaves 0.5 LSB")
    return swing, settled


def settled_after(swing, slew, bw):
    """Settling time to 0.5 LSB of the model's step: slewing until |error| 2 pi bw falls to SLEW, then first order."""
    tau = 1 / (2 * math.pi * bw)
    handover = min(abs(swing), slew * tau)
    return (abs(swing) - handover) / slew + tau * math.log(handover / TOLERANCE_V)


def equivalent_slew(swing, settled, bw):
    """Slew rate with which the model's step of SWING at bandwidth BW settles to 0.5 LSB after SETTLED seconds."""
    tau = 1 / (2 * math.pi * bw)
    low, high = TOLERANCE_V / tau, abs(swing) / tau
    if not settled_after(swing, high, bw) < settled < settled_after(swing, low, bw):
        raise ModelError(f"a step of {swing * 1e3:.4g} mV that settles in {settled * 1e9:.4g} ns has no slew rate "
                         f"at {bw / 1e6:.4g} MHz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if settled_after(swing, middle, bw) > settled:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def dynamics(time, values, steps, end, small=()):
    """Slew rate of each direction and one bandwidth from the steps whose input edges are STEPS, ending at END.

    The bandwidth is the mean over the steps in SMALL if there are any, otherwise over STEPS. Each slew rate is
    then the one with which the model's step settles to 0.5 LSB exactly when the transistors' does, because the
    model's settling time is what must match. A slope read off the waveform leaves out the first tens of
    nanoseconds, in which the output jumps before it slews, and with it the model settled a third late after a
    fast full-scale fall.
    """
    bounds = list(steps) + list(small) + [end]
    windows = list(zip(bounds[:-1], bounds[1:]))
    full, linear = windows[:len(steps)], windows[len(steps):]
    bw = float(np.mean([bandwidth(time, values, start, stop) for start, stop in (linear or full)]))

    found = {}
    for start, stop in full:
        swing, settled = settling(time, values, start, stop)
        name = "sr_rise" if swing > 0 else "sr_fall"
        found.setdefault(name, []).append(equivalent_slew(swing, settled, bw))
    if sorted(found) != ["sr_fall", "sr_rise"]:
        raise ModelError("a rising and a falling step are both needed")
    return {"sr_rise": min(found["sr_rise"]), "sr_fall": min(found["sr_fall"]), "bw": bw}
