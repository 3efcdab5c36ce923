# ------------------------------------------------------------------
#  ngspice.py : batch sessions, one thread, one run folder
# ------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from ..errors import CellError

MODELS = "libs.tech/combined/sky130.lib.spice"
KIT = "sky130A"

# The kit's own initialisation, written into every run folder
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

TROUBLE = re.compile(r"^\s*error\b|failed!|singular matrix|ignored!|could not find|fatal|"
                     r"timestep too small|no such vector|unknown parameter|undefined parameter|not found", re.IGNORECASE)
STEPS = 100_000_000
# Printed by a session's control script before each run, with the cell and the run's label
MARK = "RUN"


class SimulationError(CellError):
    """An ngspice run that failed, stopped early or printed an error."""


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the device models can't be found")
    path = Path(root) / KIT / MODELS
    if not path.is_file():
        raise SimulationError(f"no device models at {path}")
    return path


def corner_lines(corner):
    """Models and temperature of a corner."""
    return [f".lib {models()} {corner['process']}", f".temp {corner['temp']:g}"]


def header(corner, title, models=None):
    """Title, models, temperature and supplies of a deck at a corner. `models` is a file
    of model and temperature lines to include in place of the corner's own."""
    lines = [f".include {Path(models).resolve()}"] if models else corner_lines(corner)
    return [title, *lines, f"Vvpwr vpwr 0 {corner['vdd']:g}", "Vvgnd vgnd 0 0"]


def run(deck_text, folder, name="session", done="SESSION DONE"):
    """Runs one deck in its own folder and returns the log. Any error, or a run that
    stops before its control script prints `done`, raises naming the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.cir"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    where = f"{deck}{last_run(text)}"
    if result.returncode != 0:
        raise SimulationError(f"{where}: ngspice exit {result.returncode}\n{result.stderr[-2000:]}\n{text[-2000:]}")
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise SimulationError(f"{where}: ngspice reported: " + "; ".join(trouble[:5]))
    if done not in text:
        raise SimulationError(f"{where}: the control script stopped before its end ({done!r} not printed)")
    return text


def last_run(text, mark=MARK):
    """', in CELL LABEL' for the last run that a session's control script announced, or ''."""
    found = re.findall(rf"^{mark} (\S+) (\S+)\s*$", text, re.MULTILINE)
    return f", in {found[-1][0]} {found[-1][1]}" if found else ""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path}: empty waveform file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise SimulationError(f"{path}: no header line naming the vectors")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise SimulationError(f"{path}, line {number}: {len(fields)} values for {len(names)} vectors")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SimulationError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise SimulationError(f"{path}: fewer than two time points")
    return columns


def read_values(text, names):
    """{name: value} of `name = number` lines that a control script printed. A name missing
    or not followed by a number raises."""
    printed = dict(re.findall(r"^\s*([\w.()\[\]:]+)\s*=\s*(\S+)", text, re.MULTILINE))
    values, failed = {}, []
    for name in names:
        try:
            values[name] = float(printed[name])
        except (KeyError, ValueError):
            failed.append(f"{name} ({printed.get(name, 'not printed')})")
    if failed:
        raise SimulationError("values missing or garbled: " + ", ".join(failed))
    return values


def run_times(text, mark=MARK):
    """(seconds before the first run, [(cell, label, seconds)]) of a session's log, from the
    elapsed time that its control script prints before its first run and after each one."""
    load, runs, current, last = None, [], None, None
    for line in text.splitlines():
        announced = re.match(rf"^{mark} (\S+) (\S+)\s*$", line)
        if announced:
            current = announced.groups()
            continue
        elapsed = re.match(r"^\s*Total elapsed time \(seconds\) = (\S+)", line)
        if not elapsed:
            continue
        try:
            seconds = float(elapsed.group(1))
        except ValueError:
            raise SimulationError(f"elapsed time {elapsed.group(1)!r} is not a number") from None
        if load is None:
            load = seconds
        elif current is None:
            raise SimulationError("an elapsed time follows no announced run")
        else:
            runs.append((*current, seconds - last))
            current = None
        last = seconds
    if load is None:
        raise SimulationError("the session printed no elapsed time")
    return load, runs
