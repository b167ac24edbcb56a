"""ngspice runs of the command benches, inside a signoff run folder."""

import os
import subprocess
from pathlib import Path

from tubsteer.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent.parent
CELL_INCLUDE = ".include cells/"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"${name} is not set; the command bench runs under signoff")
    return value


def absolute_includes(text):
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".include "):
            target = line.split(None, 1)[1].strip().strip('"')
            if not os.path.isabs(target):
                line = f".include {ROOT / target}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(title_and_body, header, cells, extra=""):
    # the run's models and cells go right under the title line
    title, body = title_and_body.split("\n", 1)
    return f"{title}\n.include {header}\n.include {cells}\n{extra}{absolute_includes(body)}"


def without_cells(text):
    # the sign-off's netlist holds the cells, so a circuit's own copies are left out
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(CELL_INCLUDE)) + "\n"


def run(folder, name, text):
    """Runs a deck in folder and returns its printed output; any error fails."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log = Path(folder) / f"{name}.log"
    notes = Path(folder) / f"{name}.err"
    with open(log, "w") as out, open(notes, "w") as err:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err).returncode
    output = log.read_text()
    if status != 0:
        raise MeasurementError(f"ngspice {name} ended with status {status} (see {log} and {notes})")
    for marker in ("Error", "error:", "simulation(s) aborted", "Timestep too small"):
        if marker in output or marker in notes.read_text():
            raise MeasurementError(f"ngspice {name}: '{marker}' in {log} or {notes}")
    return output
