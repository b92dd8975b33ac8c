# ----------------------------------------------------------------------------
# spice.py    ngspice runs and netlists for command benches
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

from . import MeasureError
from .netlist import read_subcircuits


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def top_level(path, name):
    """The named subcircuit of a design file, without its .include lines."""
    cells = read_subcircuits(Path(path).read_text())
    if name not in cells:
        raise MeasureError(f"{path}: no subcircuit {name}")
    ports, body = cells[name]
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]) + "\n"


def run_deck(source, folder, outputs, log="run.log"):
    """Copy a deck into the run folder, run it and check that it wrote its files."""
    deck = folder / Path(source).name
    deck.write_text(Path(source).read_text())
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    with open(folder / log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {folder / log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered:
            raise MeasureError(f"ngspice: {line.strip()}, see {folder / log}")
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasureError(f"{name} was not written, see {folder / log}")
