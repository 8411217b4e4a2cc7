import math
import os
import re
import subprocess
import time
from pathlib import Path

from model import ModelError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

# Lines of an ngspice log that void a run. A failed operating point falls back to a transient one on its own,
# and only its final failure is an error.
FAILURES = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|dc solution failed"
                      r"|checkvalid|no such vector|could not be simulated|unknown subckt", re.IGNORECASE)
SKIPPED = re.compile(r"^OSDI\(debug\)")
PRINTED = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def environment():
    found = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise ModelError(f"{name} is not set")
        if not Path(value).is_file():
            raise ModelError(f"{name} names {value}, which is not a file")
        found.append(Path(value).resolve())
    return found


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise ModelError("SIGNOFF_VDD is not set to a number") from None


def preamble(title, top=False):
    """Title, corner and cells, and the top level with its bench fixture when the whole DAC is needed."""
    header, netlist = environment()

    # KLU ran the whole DAC up to a third faster than the default solver, with the same settling times.
    lines = [title, f".include {header}", f".include {netlist}", ".option klu"]
    if top:
        lines += [f".include {ROOT / 'circuits' / 'blatap.spice'}", f".include {ROOT / 'benches' / 'fixture.inc'}"]
    return lines


def write_init(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / (name + '.osdi')}" for name in OSDI]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def first_failure(text):
    """The first line of an ngspice log that voids the run, or None."""
    for line in text.splitlines():
        if FAILURES.search(line) and not SKIPPED.match(line):
            return line.strip()
    return None


def run(folder, name, lines, outputs):
    """Runs deck NAME.sp in FOLDER, checks its log and outputs, and keeps its wall time in NAME.time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines + [".end"]) + "\n")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    start = time.perf_counter()
    try:
        finished = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                                  stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE,
                                  text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except OSError as error:
        raise ModelError(f"cannot start ngspice: {error.strerror}") from None
    seconds = time.perf_counter() - start
    (folder / f"{name}.time").write_text(f"{seconds:.3f}\n")

    if finished.returncode != 0:
        last = finished.stderr.strip().splitlines()[-1:] or ["no message"]
        raise ModelError(f"{deck}: ngspice exited with {finished.returncode} ({last[0]})")
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"cannot read {log}: {error.strerror}") from None
    failed = first_failure(text)
    if failed:
        raise ModelError(f"{log}: {failed}")
    for output in outputs:
        if not (folder / output).is_file():
            raise ModelError(f"{deck} wrote no {output}")


def printed(folder, name, names):
    """Values that deck NAME printed as 'NAME = VALUE' (ngspice's print of a scalar), in the order of NAMES."""
    log = Path(folder) / f"{name}.log"
    try:
        lines = log.read_text(errors="replace").splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {log}: {error.strerror}") from None
    found = {}
    for line in lines:
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ModelError(f"{log}: {match.group(1)} is printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{log}: '{match.group(2)}' is not a number") from None
    missing = [item for item in names if item not in found]
    if missing:
        raise ModelError(f"{log}: no value for {', '.join(missing)}")
    invalid = [item for item in names if not math.isfinite(found[item])]
    if invalid:
        raise ModelError(f"{log}: no finite value for {', '.join(invalid)}")
    return [found[item] for item in names]


def read_table(path, columns):
    """A wrdata file written with wr_vecnames and wr_singlescale, as a dict of lists, one per named column."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise ModelError(f"{path} holds no data")

    names = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name not in names]
    if missing:
        raise ModelError(f"{path}: no column for {', '.join(missing)}")
    table = {name: [] for name in columns}
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ModelError(f"{path}:{line_number}: {len(fields)} fields under {len(names)} column names")
        for name in columns:
            text = fields[names.index(name)]
            try:
                value = float(text)
            except ValueError:
                raise ModelError(f"{path}:{line_number}: '{text}' is not a number") from None
            if not math.isfinite(value):
                raise ModelError(f"{path}:{line_number}: {name} is {text}")
            table[name].append(value)
    return table
