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
                     r"timestep too small|no such vector|unknown parameter|not found", re.IGNORECASE)
STEPS = 100_000_000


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
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}\n{result.stderr[-2000:]}\n{text[-2000:]}")
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise SimulationError(f"{deck}: ngspice reported: " + "; ".join(trouble[:5]))
    if done not in text:
        raise SimulationError(f"{deck}: the control script stopped before its end ({done!r} not printed)")
    return text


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
