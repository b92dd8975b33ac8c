# ----------------------------------------------------------------------------
# stress.py    peak and RMS terminal voltages of every MOS
# ----------------------------------------------------------------------------

"""Command bench and datasheet table of the device voltage stress.

    python3 -m measure.stress bench DECK --top design/temvor.spice \\
        --window 40u,260u --data stress.dat --table stress.csv
    python3 -m measure.stress table tt.csv slow.csv fast.csv --output doc/stress.rst

The chain is simulated flat, with the signed-off cells expanded under the top
level, so that every device terminal is a plain top-level net for .save.
"""

import argparse
import csv
import re
import sys
import textwrap
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import MeasureError, check_finite, parse_value, run_command
from .netlist import MOS_MODEL, flatten, logical_lines, read_subcircuits, split_instance
from .spice import environment, run_deck
from .waveform import window_samples
from .wrdata import read_wrdata


# ----------------------------------------------------------------------------
# Fixed settings
# ----------------------------------------------------------------------------

TOP        = "temvor"
RATING     = 1.8                                     # V, kit rating of the 1.8 V devices
DECIMALS   = 3                                       # places in volts, 1 mV as tabulated
PASSIVE    = re.compile(r"sky130_fd_pr__(?:res|cap)_\w+")
COMMAND    = "signoff sim benches/extra/extra.toml stress"
STIMULUS   = ("The supply and the bias currents ramp up together in 10 us. From 40 us the "
              "photocurrent rises from 0 to 50 uA over 200 us and is held for 20 us, and "
              "20 ns pulses of 1, 2, 5, 10, 20, 30, 40 and 50 uA in turn ride on it every 1 us.")

RUN_COLUMNS    = ["corner", "process", "vdd_v", "temp_c", "rms_from_us", "rms_to_us"]
DEVICE_COLUMNS = ["device", "model", "drain", "gate", "source"]
STRESS_COLUMNS = ["peak_vds_v", "rms_vds_v", "peak_vgs_v", "rms_vgs_v"]
COLUMNS        = RUN_COLUMNS + DEVICE_COLUMNS + STRESS_COLUMNS

Device = namedtuple("Device", DEVICE_COLUMNS)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def check_outside(text):
    """Nothing but subcircuits, since lines between them would be lost."""
    inside = False
    for line in logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif not inside:
            raise MeasureError(f"netlist line outside any subcircuit: {line[:60]!r}")


def chain_cells(netlist, design):
    """Subcircuits of the netlist, with the top level from the design if it lacks one."""
    check_outside(netlist)
    cells = read_subcircuits(netlist)
    if TOP in cells:
        return cells, "the netlist"

    top = read_subcircuits(design)
    if TOP not in top:
        raise MeasureError(f"subcircuit {TOP} is in neither the netlist nor the design file")
    cells[TOP] = top[TOP]
    return cells, "the design file"


def flat_chain(cells):
    """The top level flattened, with its ports as nets and vss on ground."""
    ports = cells[TOP][0]
    if "vss" not in ports:
        raise MeasureError(f"{TOP} has no vss port")
    mapping = {port: "0" if port == "vss" else port for port in ports}
    return flatten(cells, TOP, mapping=mapping)


def top_instances(cells):
    return [line.split()[0].lower() for line in cells[TOP][1] if line[0].lower() == "x"]


def device_path(element, instances):
    """xcore.X14 for the flat Xxcore_X14, as the netlist names the device."""
    name = element[1:]
    owners = [instance for instance in instances if name.lower().startswith(instance + "_")]
    if not owners:
        return element
    owner = max(owners, key=len)
    return f"{owner}.{name[len(owner) + 1:]}"


def mos_devices(flat, instances):
    devices = []
    for line in flat:
        fields = line.split()
        if fields[0][0].lower() != "x":
            continue

        nodes, model, _ = split_instance(fields)
        if MOS_MODEL.fullmatch(model):
            if len(nodes) != 4:
                raise MeasureError(f"{fields[0]} has {len(nodes)} nodes, a kit MOS has 4")
            devices.append(Device(device_path(fields[0], instances), model, *nodes[:3]))
        elif not PASSIVE.fullmatch(model):
            raise MeasureError(f"{fields[0]}: {model} is neither a kit MOS nor a kit passive")

    if not devices:
        raise MeasureError("no MOS device in the netlist")
    paths = [device.device for device in devices]
    if len(set(paths)) != len(paths):
        raise MeasureError("two MOS devices flatten to the same name")
    return devices


def terminal_nets(devices):
    nets = {net for device in devices for net in (device.drain, device.gate, device.source)}
    return sorted(nets - {"0"})


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def window_rms(time, values, start, stop):
    """RMS over [start, stop] of a trace that is linear between samples."""
    t, v = window_samples(time, values, start, stop)

    # exact square of each linear piece, where the trapezoid would read high
    square = np.sum(np.diff(t) * (v[:-1] ** 2 + v[:-1] * v[1:] + v[1:] ** 2) / 3)
    return np.sqrt(square / (stop - start))


def terminal(voltages, net, length):
    if net == "0":
        return np.zeros(length)
    if net not in voltages:
        raise MeasureError(f"net {net} has no saved voltage")
    return voltages[net]


def device_stress(time, voltages, device, window):
    drain, gate, source = (terminal(voltages, net, len(time)) for net in (device.drain, device.gate, device.source))
    vds = np.abs(drain - source)

    # The channel's source is its lower end in an NMOS and its higher end in
    # a PMOS at each instant, so a device drawn the other way round, as the
    # extraction often does, reads the same.
    if "pfet" in device.model:
        vgs = np.abs(gate - np.maximum(drain, source))
    else:
        vgs = np.abs(gate - np.minimum(drain, source))

    return {
        "peak_vds_v": float(np.max(vds)),
        "rms_vds_v":  float(window_rms(time, vds, *window)),
        "peak_vgs_v": float(np.max(vgs)),
        "rms_vgs_v":  float(window_rms(time, vgs, *window)),
    }


def above_rating(row):
    """Compared as tabulated, so a device held across exactly the 1.8 V supply
    at tt is not listed for microvolts of solver residue."""
    return max(round(row["peak_vds_v"], DECIMALS), round(row["peak_vgs_v"], DECIMALS)) > RATING


def stress_figures(rows):
    return {
        "devices":     len(rows),
        "peak_vds_v":  max(row["peak_vds_v"] for row in rows),
        "peak_vgs_v":  max(row["peak_vgs_v"] for row in rows),
        "rms_vds_v":   max(row["rms_vds_v"] for row in rows),
        "rms_vgs_v":   max(row["rms_vgs_v"] for row in rows),
        "over_rating": sum(above_rating(row) for row in rows),
    }


def worst_notes(rows):
    notes = []
    for column in ("peak_vds_v", "peak_vgs_v"):
        worst = max(rows, key=lambda row: row[column])
        notes.append(f"highest {column} {worst[column]:.3f} V on {worst['device']} ({worst['model']})")
    for row in rows:
        if above_rating(row):
            notes.append(f"above {RATING:g} V: {row['device']}, peak Vds {row['peak_vds_v']:.3f} V, peak Vgs {row['peak_vgs_v']:.3f} V")
    return notes


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def write_netlist(folder, header, flat, nets):
    saves = [f".save v({net})" for net in nets]
    vectors = " ".join(f"v({net})" for net in nets)
    text = "\n".join(
        [header, "* whole chain, flattened"] + flat + saves
        + [".control", f"set stress_vectors = ( {vectors} )", ".endc", ""]
    )
    (folder / "netlist.spice").write_text(text)


def write_table(path, run, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            values = [run[name] for name in RUN_COLUMNS] + [row[name] for name in DEVICE_COLUMNS]
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in values]
                            + [f"{row[name]:.6g}" for name in STRESS_COLUMNS])


def run_bench(args):
    folder = Path(environment("SIGNOFF_DIR"))
    table = folder / args.table
    if table.exists():
        table.unlink()

    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    run = {
        "corner":      environment("SIGNOFF_CORNER"),
        "process":     environment("SIGNOFF_PROCESS"),
        "vdd_v":       parse_value(environment("SIGNOFF_VDD")),
        "temp_c":      parse_value(environment("SIGNOFF_TEMP")),
        "rms_from_us": args.window[0] / 1e-6,
        "rms_to_us":   args.window[1] / 1e-6,
    }

    cells, origin = chain_cells(netlist, Path(args.top).read_text())
    flat = flat_chain(cells)
    devices = mos_devices(flat, top_instances(cells))
    nets = terminal_nets(devices)
    write_netlist(folder, header, flat, nets)

    run_deck(args.deck, folder, [args.data])
    data = folder / args.data
    time, vectors = read_wrdata(data, "time", [f"v({net})" for net in nets], complex_vectors=False)
    voltages = {net: vectors[f"v({net})"] for net in nets}

    rows = [device._asdict() | device_stress(time, voltages, device, args.window) for device in devices]
    figures = stress_figures(rows)
    check_finite(figures)
    write_table(table, run, rows)

    notes = [f"{TOP} from {origin}, {len(devices)} MOS devices on {len(nets)} nets"] + worst_notes(rows)
    return figures, notes


# ----------------------------------------------------------------------------
# Datasheet table
# ----------------------------------------------------------------------------

def read_corner(name):
    with open(name, newline="") as handle:
        records = list(csv.reader(handle))
    if not records or records[0] != COLUMNS:
        raise MeasureError(f"{name}: header is not {','.join(COLUMNS)}")
    if len(records) < 2:
        raise MeasureError(f"{name}: no device rows")

    rows = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(COLUMNS):
            raise MeasureError(f"{name}: line {number} has {len(record)} fields, expected {len(COLUMNS)}")
        row = dict(zip(COLUMNS, record))
        for column in RUN_COLUMNS[2:] + STRESS_COLUMNS:
            try:
                row[column] = float(row[column])
            except ValueError:
                raise MeasureError(f"{name}: line {number}: not a number {row[column]!r}") from None
            if not np.isfinite(row[column]):
                raise MeasureError(f"{name}: line {number}: non-finite {column}")
        rows.append(row)

    run = {column: rows[0][column] for column in RUN_COLUMNS}
    if any(row[column] != run[column] for row in rows for column in RUN_COLUMNS):
        raise MeasureError(f"{name}: rows of more than one run")
    return run, rows


def spoken(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def simple_table(header, body):
    widths = [max(len(line[index]) for line in [header] + body) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(cells) for cells in body] + [rule]


def stress_document(corners):
    """The generated fragment, one table row a device and corner."""
    names = [run["corner"] for run, _ in corners]
    if len(set(names)) != len(names):
        raise MeasureError(f"corner given twice: {', '.join(names)}")
    windows = {(run["rms_from_us"], run["rms_to_us"]) for run, _ in corners}
    if len(windows) != 1:
        raise MeasureError("the corners' RMS windows differ")
    start, stop = windows.pop()

    order = [row["device"] for row in corners[0][1]]
    by_corner = []
    for run, rows in corners:
        found = {row["device"]: row for row in rows}
        if len(found) != len(rows) or sorted(found) != sorted(order):
            raise MeasureError(f"corner {run['corner']} holds other devices than corner {names[0]}")
        by_corner.append((run, found))

    body = []
    over = []
    for device in order:
        for run, found in by_corner:
            row = found[device]
            if row["model"] != by_corner[0][1][device]["model"]:
                raise MeasureError(f"{device} changes model between corners")
            body.append([device, row["model"], run["corner"]]
                        + [f"{row[column]:.{DECIMALS}f}" for column in STRESS_COLUMNS])
            if above_rating(row):
                over.append((device, row, run))

    conditions = []
    for run, _ in corners:
        process = "" if run["process"] == run["corner"] else f"{run['process']}, "
        conditions.append(f"{run['corner']} ({process}{run['vdd_v']:g} V, {run['temp_c']:g} C)")
    options = [f"``--corner {name}``" for name in names]
    paragraphs = [
        f"Every MOS device of the chain was simulated in the stress testbench at {spoken(conditions)}, "
        "with the core extracted and the restoration loop and the followers from their schematics. "
        f"{STIMULUS} The figures come from ``{COMMAND}`` with {spoken(options)}.",

        "The peak covers the whole run, the supply ramp included. The RMS value covers "
        f"{start:g} us to {stop:g} us, after the supply ramp and start-up. The source of a device "
        "is taken at every instant as the lower of its two channel terminals in an NMOS and the "
        "higher in a PMOS. Device names are those of the simulated netlist, so the extracted "
        "core's devices carry the extraction's generated names.",

        "The next table gives the peak and RMS magnitudes of Vds and Vgs in volts. The kit rates "
        f"these devices at {RATING:g} V, and a device counts as above the rating when a peak, "
        "rounded to the table's 1 mV, exceeds it.",
    ]
    lines = [".. Generated by make stress with the module measure.stress, from the stress bench's sign-off runs.", ""]
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, width=100, break_long_words=False, break_on_hyphens=False) + [""]
    header = ["device", "model", "corner", "peak \\|Vds\\|", "RMS \\|Vds\\|", "peak \\|Vgs\\|", "RMS \\|Vgs\\|"]
    lines += simple_table(header, body) + [""]

    if over:
        lines += [f"The following devices exceed the rating of {RATING:g} V.", ""]
        for device, row, run in over:
            lines.append(f"- {device} ({row['model']}) at {run['corner']}, peak \\|Vds\\| "
                         f"{row['peak_vds_v']:.{DECIMALS}f} V, peak \\|Vgs\\| {row['peak_vgs_v']:.{DECIMALS}f} V")
        lines.append("")
    else:
        lines += [f"No device exceeds the rating of {RATING:g} V at any corner.", ""]

    figures = stress_figures([row for _, rows in corners for row in rows])
    figures["devices"] = len(order)
    return "\n".join(lines), figures


def run_table(args):
    text, figures = stress_document([read_corner(name) for name in args.files])
    Path(args.output).write_text(text)
    return figures, [f"wrote {args.output}"]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def window(text):
    fields = text.split(",")
    if len(fields) != 2:
        raise argparse.ArgumentTypeError(f"expected START,STOP, got {text!r}")
    try:
        start, stop = (parse_value(field) for field in fields)
    except MeasureError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    if start < 0 or stop <= start:
        raise argparse.ArgumentTypeError(f"window {text!r} is not rising and positive")
    return start, stop


def build_parser():
    parser = Parser(prog="python3 -m measure.stress")
    commands = parser.add_subparsers(dest="command", required=True)

    bench = commands.add_parser("bench", help="simulate the chain and tabulate every MOS")
    bench.add_argument("deck")
    bench.add_argument("--top", required=True, help=f"design file holding {TOP}, if the netlist lacks it")
    bench.add_argument("--window", type=window, required=True)
    bench.add_argument("--data", required=True)
    bench.add_argument("--table", required=True)
    bench.set_defaults(run=run_bench)

    table = commands.add_parser("table", help="datasheet fragment from the corners' tables")
    table.add_argument("files", nargs="+")
    table.add_argument("--output", required=True)
    table.set_defaults(run=run_table)
    return parser


def main(argv=None):
    return run_command("stress", build_parser, argv)


if __name__ == "__main__":
    sys.exit(main())
