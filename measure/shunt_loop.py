# ----------------------------------------------------------------------------
# shunt_loop.py    return ratio of a shunt loop on the signed-off netlist
# ----------------------------------------------------------------------------

"""Command bench: opens a shunt loop inside the simulated netlist, runs the
deck and prints its phase margin.

    python3 -m measure.shunt_loop DECK --cell core --gate in --drain tia_out \\
        --expect sky130_fd_pr__nfet_01v8_lvt=14.4 --data shunt_loop.dat

The deck includes netlist.spice, which this command writes into the run
folder: sign-off's header, the average photocurrent as .param iavg, and the
netlist with the cell opened (see netlist.py). It instantiates the cell with
two more nodes, the opened drains and the output net, and writes the Tian
probe's vectors to the data file.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, check_finite, parse_value, print_figures
from .frequency import loop_figures, return_ratio
from .netlist import broken_cell, without_cell
from .spice import environment, run_deck
from .wrdata import read_wrdata

LOOP_VECTORS = ["v1", "i1", "v2", "i2"]


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def width(text):
    model, equals, value = text.partition("=")
    if not equals or not model:
        raise argparse.ArgumentTypeError(f"expected MODEL=WIDTH, got {text!r}")
    try:
        return model.lower(), parse_value(value)
    except MeasureError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def write_netlist(args, folder):
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    iavg = parse_value(os.environ.get("SIGNOFF_IAVG", "0"))
    selected = parse_value(os.environ.get("SIGNOFF_RANGE", "0"))

    lines, moved = broken_cell(netlist, args.cell, args.gate, args.drain, dict(args.expect))
    text = header + f"\n.param iavg={iavg:.6g}\n.param range={selected:g}\n" + without_cell(netlist, args.cell) + "\n".join(lines) + "\n"
    (folder / "netlist.spice").write_text(text)
    return moved


def main(argv=None):
    parser = Parser(prog="python3 -m measure.shunt_loop")
    parser.add_argument("deck")
    parser.add_argument("--cell", required=True, type=str.lower)
    parser.add_argument("--gate", required=True, type=str.lower)
    parser.add_argument("--drain", required=True, type=str.lower)
    parser.add_argument("--expect", required=True, type=width, action="append")
    parser.add_argument("--data", required=True)

    try:
        args = parser.parse_args(argv)
        folder = Path(environment("SIGNOFF_DIR"))
        moved = write_netlist(args, folder)
        run_deck(args.deck, folder, [args.data])
        data = folder / args.data

        freq, vectors = read_wrdata(data, "frequency", LOOP_VECTORS, complex_vectors=True)
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            figures, notes = loop_figures(freq, return_ratio(*(vectors[name] for name in LOOP_VECTORS)))
        check_finite(figures)
    except MeasureError as error:
        print(f"shunt_loop: {error}", file=sys.stderr)
        return 1

    opened = [f"opened {total:g} um of {model} drains on {args.drain}" for model, total in sorted(moved.items())]
    print_figures("shunt_loop", figures, opened + notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
