import subprocess
from pathlib import Path

import numpy as np

import model
from model import ModelError

SOURCES = [Path(__file__).parent / name for name in ("blatap.sv", "blatap_tb.sv")]
TRANSIENT_COLUMNS = ("time", "code", "fast", "en", "vout", "ve", "vo")
STATIC_COLUMNS = ("code", "vout_fast", "vout_lp")
SETTLE_COLUMNS = ("time", "d7", "fast", "vout", "ve", "vo")


def compile(folder):
    """Builds the model and its testbench into folder, or reuses a build newer than both sources."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "blatap.vvp"
    if image.exists() and image.stat().st_mtime >= max(source.stat().st_mtime for source in SOURCES):
        return image

    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    if done.returncode != 0 or not image.exists():
        image.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed:\n{(done.stdout + done.stderr).strip()}")
    return image


def simulate(folder, params_path, out_path, stimulus_path=None, step_ns=1, sample_ns=5):
    """Runs the testbench on files. Without a stimulus it writes the static table."""
    arguments = [f"+params={params_path}", f"+out={out_path}", f"+step_ns={step_ns}", f"+sample_ns={sample_ns}"]
    arguments.append(f"+stimulus={stimulus_path}" if stimulus_path else "+static")
    Path(out_path).unlink(missing_ok=True)
    try:
        done = subprocess.run(["vvp", "-n", str(compile(folder))] + arguments, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("vvp is not installed") from None

    # vvp exits with 0 after some run-time errors, so its messages are read as well.
    log = (done.stdout + done.stderr).strip()
    failed = any(line.startswith(("ERROR", "FATAL", "SORRY", "Internal error")) for line in log.splitlines())
    if done.returncode != 0 or failed:
        raise ModelError(f"the model's run failed (vvp exit code {done.returncode}):\n{log}")
    return read_table(out_path, TRANSIENT_COLUMNS if stimulus_path else STATIC_COLUMNS)


def read_table(path, columns):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"the model wrote no {path}: {error.strerror}") from None
    if not lines or lines[0].split() != list(columns):
        raise ModelError(f"{path} does not begin with the header '{' '.join(columns)}'")
    if len(lines) < 2:
        raise ModelError(f"{path} holds no rows")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(columns):
        raise ModelError(f"{path} has rows that are not {len(columns)} numbers")
    if not np.isfinite(table).all():
        raise ModelError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(columns)}


def transient(params, schedule, stop, folder, step_ns=1, sample_ns=5):
    """Runs schedule, a list of (time_s, code, fast, en) from t = 0, until stop seconds.

    The stimulus file holds one line TIME_S CODE FAST EN per entry and ends with the line 'STOP_S end'.
    The model starts settled on the first entry.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params_path, stimulus_path, out_path = folder / "params.txt", folder / "stimulus.txt", folder / "transient.txt"
    model.write(params, params_path)

    lines = [f"{float(time):.17g} {int(code)} {int(bool(fast))} {int(bool(en))}\n"
             for time, code, fast, en in schedule]
    stimulus_path.write_text("".join(lines) + f"{float(stop):.17g} end\n")

    result = simulate(folder, params_path, out_path, stimulus_path, step_ns, sample_ns)
    expected = int(np.floor(stop * 1e9 / sample_ns * (1 + 1e-12))) + 1
    if len(result["time"]) != expected:
        raise ModelError(f"{out_path} holds {len(result['time'])} samples, not {expected}")
    for name in ("code", "fast", "en"):
        result[name] = result[name].astype(int)
    return result


def static(params, folder):
    """Settled output of every code in both speeds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params_path, out_path = folder / "params.txt", folder / "static.txt"
    model.write(params, params_path)
    table = simulate(folder, params_path, out_path)
    if not np.array_equal(table["code"], np.arange(256)):
        raise ModelError(f"{out_path} does not list codes 0 to 255 in order")
    return {"fast": table["vout_fast"], "lp": table["vout_lp"]}


def settle_record(result, path, vdd):
    """Writes a transient as the settling measurement reads it, with D7 and FAST at 0 or vdd volts."""
    d7 = (result["code"] >> 7) * vdd
    fast = result["fast"] * vdd
    rows = zip(result["time"], d7, fast, result["vout"], result["ve"], result["vo"])
    lines = [" ".join(SETTLE_COLUMNS) + "\n"] + [" ".join(f"{value:.12g}" for value in row) + "\n" for row in rows]
    Path(path).write_text("".join(lines))
