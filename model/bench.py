import os
import sys
import time
from pathlib import Path

import numpy as np

import model
from measure import LSB_V, MeasureError, linearity, settle
from model import blocks, dac, icarus

ROOT = Path(__file__).resolve().parent.parent
SETTLE_FIGURES = ("fast_rise_us", "fast_fall_us", "lp_rise_us", "lp_fall_us")

sys.path.insert(0, str(ROOT / "scripts"))
import gen_stimulus  # noqa: E402


def settle_schedule():
    """The settle bench's code and speed sequence, as (time, code, fast, en) from t = 0."""
    changes = {0.0: {"code": 0, "fast": 1}}
    for when, code in gen_stimulus.SETTLE_STEPS:
        changes.setdefault(when, {})["code"] = code
    changes.setdefault(gen_stimulus.SETTLE_FAST_END, {})["fast"] = 0

    schedule, state = [], {"code": 0, "fast": 1}
    for when in sorted(changes):
        state.update(changes[when])
        schedule.append((when, state["code"], state["fast"], 1))
    return schedule


def static_error(transistors, modelled):
    """Worst static difference in LSB over both speeds and every compared code, with where it lies."""
    worst = (-1.0, None, None)
    for speed, readings in transistors.items():
        for code, volts in sorted(readings.items()):
            error = abs(modelled[speed][code] - volts) / LSB_V
            if error > worst[0]:
                worst = (error, speed, code)
    if worst[1] is None:
        raise model.ModelError("no static code was compared")
    return worst


def settle_error(transistors, modelled):
    """Worst relative difference of settling time in percent, over both speeds and both directions."""
    worst = (-1.0, None)
    for name in SETTLE_FIGURES:
        if name not in transistors or name not in modelled:
            raise model.ModelError(f"no {name} to compare")
        if not transistors[name] > 0:
            raise model.ModelError(f"the transistors' {name} is {transistors[name]}, not a time")
        error = abs(modelled[name] - transistors[name]) / transistors[name] * 100
        if error > worst[0]:
            worst = (error, name)
    return worst


def model_inl(modelled):
    return max(linearity.figures(np.asarray(modelled[speed]))["inl_lsb"] for speed in model.SPEEDS)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise model.ModelError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise model.ModelError("SIGNOFF_VDD is not set")

    # FIT FROM BLOCK SIMULATIONS
    started = time.monotonic()
    params = blocks.fit(folder / "blocks")
    model.write(params, folder / "params.txt")
    log = [f"blocks fitted in {time.monotonic() - started:.0f} s"]

    # WHOLE DAC ON TRANSISTORS
    started = time.monotonic()
    transistor_static = dac.static(folder / "dac")
    transistor_settle = settle.measure(dac.settle(folder / "dac"))
    log.append(f"whole DAC simulated in {time.monotonic() - started:.0f} s")

    # MODEL IN ICARUS
    modelled_static = icarus.static(params, folder / "icarus")
    result = icarus.transient(params, settle_schedule(), dac.SETTLE_STOP, folder / "icarus")
    icarus.settle_record(result, folder / "model_settle.txt", vdd)
    modelled_settle = settle.measure(folder / "model_settle.txt")

    # COMPARISON
    static_lsb, static_speed, static_code = static_error(transistor_static, modelled_static)
    settle_pct, settle_name = settle_error(transistor_settle, modelled_settle)
    with open(folder / "compare.txt", "w") as report:
        for line in log:
            report.write(line + "\n")
        for speed, readings in transistor_static.items():
            for code, volts in sorted(readings.items()):
                report.write(f"static {speed} code {code}: transistors {volts:.6f} V, "
                             f"model {modelled_static[speed][code]:.6f} V\n")
        for name in SETTLE_FIGURES:
            report.write(f"settle {name}: transistors {transistor_settle[name]:.4f} us, "
                         f"model {modelled_settle[name]:.4f} us\n")
    print(f"worst static difference at code {static_code} in {static_speed} mode", file=sys.stderr)
    print(f"worst settling difference on {settle_name}", file=sys.stderr)

    print(f"settle_err_pct = {settle_pct:.6g}")
    print(f"static_err_lsb = {static_lsb:.6g}")
    print(f"inl_lsb = {model_inl(modelled_static):.6g}")
    for name in SETTLE_FIGURES:
        print(f"model_{name} = {modelled_settle[name]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
