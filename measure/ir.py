# ----------------------------------------------------------------------------
# ir.py    supply drop of the drawn core at its inverter fingers
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

from . import MeasureError, check_finite, parse_value, print_figures
from .netlist import flatten, read_subcircuits, split_instance
from .spice import environment, run_deck
from .wrdata import read_table


# ----------------------------------------------------------------------------
# Fixed settings
# ----------------------------------------------------------------------------

TOP           = "temvor"
FINGER_MODELS = {                                    # finger model and the rail of its source
    "sky130_fd_pr__nfet_01v8_lvt": "vss",
    "sky130_fd_pr__pfet_01v8_lvt": "vdd",
}
PIN_NETS      = {"vdd": "core_vdd", "vss": "core_vss"}
BENCH_NETS    = {"in", "outp", "outn", "vdd", "vss", "ib_tail", "ib_ota", "ib_buf", "lo"}
MAGIC_RC      = "sky130A/libs.tech/magic/sky130A.magicrc"
MAGIC_SECONDS = 600
DECK          = "ir.sp"
DROP_TABLE    = "ir_drop.dat"
PIN_TABLE     = "ir_pins.dat"
DROP_COLUMNS  = ["source", "drop_v"]
PIN_COLUMNS   = ["vdd_a", "vss_a"]

# Magic names the pieces of a resistive net NET.n0, NET.n1 and so on, and
# the device terminals on it NET.t0, NET.t1
SUBNODE = re.compile(r"\.[nt]\d+$")

Extraction = namedtuple("Extraction", ["name", "ports", "resistors", "devices"])
Device     = namedtuple("Device", ["name", "nodes", "model"])
Finger     = namedtuple("Finger", ["device", "model", "gate", "source", "supply"])


# ----------------------------------------------------------------------------
# Resistive extraction
# ----------------------------------------------------------------------------

def magic_script(gds, cell, flat):
    # extresist runs on a flattened copy, so that rails drawn in the subcells
    # form one network with the top cell's straps
    return "\n".join([
        "crashbackups stop",
        "drc off",
        "gds readonly true",
        f"gds read {gds}",
        f"if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{",
        f"    puts stderr \"no cell {cell} in {gds}\"",
        "    exit 2",
        "}",
        f"load {cell}",
        "select top cell",
        f"flatten {flat}",
        f"load {flat}",
        "select top cell",
        "",
        "# devices and connectivity, no capacitance",
        "extract style ngspice()",
        "extract do local",
        "extract no capacitance",
        "extract no coupling",
        "extract all",
        "",
        "# every net, with no network reduction",
        "extresist simplify off",
        "extresist all",
        "",
        "ext2spice lvs",
        "ext2spice cthresh infinite",
        "ext2spice extresist on",
        f"ext2spice -o {flat}.spice",
        "quit -noprompt",
        "",
    ])


def extract(gds, cell, folder):
    """Run Magic in a folder of its own and return the R-extracted netlist."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise MeasureError(f"{gds}: layout not found")

    work = folder / "extract"
    work.mkdir(parents=True, exist_ok=True)
    for stale in work.iterdir():
        if stale.is_file():
            stale.unlink()

    flat = f"{cell}_flat"
    (work / "extract.tcl").write_text(magic_script(gds, cell, flat))
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MAGIC_RC
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"]
    log = work / "magic.log"

    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=MAGIC_SECONDS)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"Magic ran over {MAGIC_SECONDS} s, see {log}") from None
    if result.returncode != 0:
        raise MeasureError(f"Magic exited with {result.returncode}, see {log}")

    netlist = work / f"{flat}.spice"
    if not netlist.is_file():
        raise MeasureError(f"{netlist.name} was not written, see {log}")
    return netlist


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

def read_extraction(text):
    """The one subcircuit of an R-extracted netlist, as wiring and devices."""
    cells = read_subcircuits(text)
    if len(cells) != 1:
        raise MeasureError(f"expected one subcircuit in the extracted netlist, found {len(cells)}")
    name, (ports, body) = next(iter(cells.items()))

    resistors = []
    devices = []
    for line in body:
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "r":
            if len(fields) < 4:
                raise MeasureError(f"resistor {fields[0]} has no value")
            if parse_value(fields[3]) < 0:
                raise MeasureError(f"resistor {fields[0]} is negative")
            resistors.append((fields[1].lower(), fields[2].lower()))
        elif kind == "x":
            nodes, model, _ = split_instance(fields)
            devices.append(Device(fields[0], nodes, model))
        elif kind != "c":
            raise MeasureError(f"element {fields[0]} in {name} is of no kind handled here")
    return Extraction(name, ports, resistors, devices)


def wiring_groups(extraction):
    """Map of every node to its group, the nodes joined by extracted wiring.

    A group is one net of the layout. Kit resistors are subcircuits, so they
    never join two nets here.
    """
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    nodes = set(extraction.ports)
    for a, b in extraction.resistors:
        parent[root(a)] = root(b)
        nodes.update((a, b))
    for device in extraction.devices:
        nodes.update(device.nodes)
    return {node: root(node) for node in nodes}


def is_named(node, net):
    """True for a piece of the net or of a flattened copy of it (core_rin_0.rin.t3 for rin)."""
    name = SUBNODE.sub("", node)
    return name == net or name.endswith("." + net) or name.endswith("/" + net)


def find_fingers(extraction, gates):
    """Every finger, with its source node on the supply rail.

    A finger is a MOS of a finger model whose gate is on one of the named
    nets. A device with a diffusion on its own gate net, such as the input
    clamp, is left out. The source is the diffusion that is wired to the
    supply pin, and exactly one of the two must be.
    """
    groups = wiring_groups(extraction)

    # Magic skips nets named like a supply unless they are ports, and a rail
    # without resistance would read 0 mV, so it fails here instead.
    for pin in sorted(set(FINGER_MODELS.values())):
        if pin not in extraction.ports:
            raise MeasureError(f"{pin} is not a pin of {extraction.name}")
        if sum(group == groups[pin] for group in groups.values()) < 2:
            raise MeasureError(f"{pin} has no extracted wiring resistance")

    gate_groups = {}
    for node, group in groups.items():
        for gate in gates:
            if is_named(node, gate):
                gate_groups.setdefault(group, set()).add(gate)
    for names in gate_groups.values():
        if len(names) > 1:
            raise MeasureError(f"{' and '.join(sorted(names))} are one net in the layout")

    fingers = []
    for device in extraction.devices:
        supply = FINGER_MODELS.get(device.model)
        if supply is None:
            continue
        if len(device.nodes) != 4:
            raise MeasureError(f"{device.name} has {len(device.nodes)} nodes, a kit MOS has 4")
        drain, gate, source, _ = device.nodes
        gate_group = groups[gate]
        if gate_group not in gate_groups or gate_group in (groups[drain], groups[source]):
            continue

        on_rail = [node for node in (drain, source) if groups[node] == groups[supply]]
        if len(on_rail) != 1:
            count = "neither" if not on_rail else "both"
            raise MeasureError(f"{device.name}: {count} of its diffusions on {supply}")
        (name,) = gate_groups[gate_group]
        fingers.append(Finger(device.name, device.model, name, on_rail[0], supply))

    for gate in gates:
        for model in FINGER_MODELS:
            if not any(finger.gate == gate and finger.model == model for finger in fingers):
                raise MeasureError(f"no {model} finger gated by {gate}")
    return fingers


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def worst_drops(fingers, drops):
    """Worst finger and its drop on each rail, from the drops by source node."""
    worst = {}
    for finger in fingers:
        if finger.source not in drops:
            raise MeasureError(f"no drop read for {finger.source}")
        drop = drops[finger.source]
        if finger.supply not in worst or drop > worst[finger.supply][1]:
            worst[finger.supply] = (finger, drop)
    return worst


def ir_figures(fingers, drops, currents):
    worst = worst_drops(fingers, drops)
    for supply in PIN_NETS:
        if supply not in worst:
            raise MeasureError(f"no finger on {supply}")

    figures = {
        "ir_vdd_mv":  worst["vdd"][1] * 1e3,
        "ir_vss_mv":  worst["vss"][1] * 1e3,
        "vdd_pin_ma": currents["vdd_a"] * 1e3,
        "vss_pin_ma": currents["vss_a"] * 1e3,
        "fingers":    len(fingers),
    }
    notes = [f"worst on {supply}: {finger.device} gated by {finger.gate}, source {finger.source}, {drop * 1e3:.3f} mV"
             for supply, (finger, drop) in sorted(worst.items())]
    return figures, notes


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

BENCH = """\
* supplies, the core's own at its pins
vdd       vdd      0 {vdd}
vcore_vdd core_vdd 0 {vdd}
vcore_vss core_vss 0 0

* bench references
iibtail   vdd ib_tail 20u
iibota    vdd ib_ota  5u
iibbuf    vdd ib_buf  20u

* first range, lo held low by a logic output
vrange    range_drive 0 0
rrange    range_drive lo 1k

* photodiode, dark
iph       0 in dc 0
cpd       in 0 0.5p

* converter inputs
cloadp    outp 0 1p
cloadn    outn 0 1p
"""


def chain(top_file, cell):
    """The top level around the cell, with vss on ground.

    Returns the files of the other blocks, the top level's lines without the
    cell's instance, and that instance's nets by the schematic cell's ports.
    """
    top_file = Path(top_file)
    text = top_file.read_text()
    cells = read_subcircuits(text)
    if TOP not in cells:
        raise MeasureError(f"{top_file}: no subcircuit {TOP}")
    ports = cells[TOP][0]
    undriven = set(ports) - BENCH_NETS
    if undriven:
        raise MeasureError(f"{TOP} pins {', '.join(sorted(undriven))} are not driven by the bench")

    includes = []
    cell_ports = None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2 or fields[0].lower() != ".include":
            continue
        path = (top_file.parent / fields[1].strip("\"'")).resolve()
        defined = read_subcircuits(path.read_text())
        if cell in defined:
            cell_ports = defined[cell][0]
        else:
            includes.append(path)
    if cell_ports is None:
        raise MeasureError(f"{top_file}: no included file defines {cell}")

    mapping = {port: "0" if port == "vss" else port for port in ports}
    lines = []
    instances = []
    for line in flatten({TOP: cells[TOP]}, TOP, mapping=mapping):
        fields = line.split()
        if fields[0][0].lower() == "x" and split_instance(fields)[1] == cell:
            instances.append(split_instance(fields)[0])
        else:
            lines.append(line)
    if len(instances) != 1:
        raise MeasureError(f"{TOP} holds {len(instances)} instances of {cell}, expected one")
    return includes, lines, dict(zip(cell_ports, instances[0]))


def cell_nets(extraction, schematic_nets):
    """Deck nets in the extracted cell's port order, and schematic ports left unconnected."""
    nets = []
    for port in extraction.ports:
        if port in PIN_NETS:
            nets.append(PIN_NETS[port])
        elif port in schematic_nets:
            nets.append(schematic_nets[port])
        else:
            raise MeasureError(f"pin {port} of the layout is no port of the schematic cell")
    unconnected = [port for port in schematic_nets if port not in extraction.ports]
    return nets, unconnected


def probe(node, extraction, nets):
    if node in extraction.ports:
        return f"v({nets[extraction.ports.index(node)]})"
    return f"v(xcore.{node})"


def write_deck(folder, header, includes, netlist, extraction, lines, nets, sources):
    reads = []
    for index, (node, supply) in enumerate(sources):
        pin = f"v({PIN_NETS[supply]})"
        at_source = probe(node, extraction, nets)
        drop = f"{pin} - {at_source}" if supply == "vdd" else f"{at_source} - {pin}"
        reads += [f"let drop = {drop}", f"echo \"{index} $&drop\" >> {DROP_TABLE}"]

    text = "\n".join(
        ["* Temvor ir: drop on the drawn core's rails at the inverter fingers", "",
         f".include {header}"]
        + [f".include {path}" for path in includes]
        + [f".include {netlist}", "", BENCH,
           "* chain, with the core R-extracted",
           f"xcore {' '.join(nets)} {extraction.name}"]
        + lines
        + ["", ".control", "set num_threads=1", "op", "",
           f"echo \"{' '.join(DROP_COLUMNS)}\" > {DROP_TABLE}"]
        + reads
        + ["",
           "let vdd_a = -i(vcore_vdd)",
           "let vss_a = i(vcore_vss)",
           f"echo \"{' '.join(PIN_COLUMNS)}\" > {PIN_TABLE}",
           f"echo \"$&vdd_a $&vss_a\" >> {PIN_TABLE}",
           ".endc", "", ".end", ""]
    )
    deck = folder / DECK
    deck.write_text(text)
    return deck


def read_drops(folder, sources):
    rows = read_table(folder / DROP_TABLE, DROP_COLUMNS)
    if [int(row[0]) for row in rows] != list(range(len(sources))):
        raise MeasureError(f"{DROP_TABLE}: rows do not follow the source nodes")
    return {node: row[1] for (node, _), row in zip(sources, rows)}


def read_currents(folder):
    rows = read_table(folder / PIN_TABLE, PIN_COLUMNS)
    if len(rows) != 1:
        raise MeasureError(f"{PIN_TABLE}: {len(rows)} rows, expected one")
    return dict(zip(PIN_COLUMNS, rows[0]))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def build_parser():
    parser = Parser(prog="python3 -m measure.ir")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True, type=str.lower)
    parser.add_argument("--top", required=True, help=f"design file holding {TOP}")
    parser.add_argument("--gate", required=True, type=str.lower, action="append", help="net on the fingers' gates")
    return parser


def run(args):
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    includes, lines, schematic_nets = chain(args.top, args.cell)

    netlist = extract(args.gds, args.cell, folder)
    extraction = read_extraction(netlist.read_text())
    fingers = find_fingers(extraction, args.gate)
    nets, unconnected = cell_nets(extraction, schematic_nets)

    sources = sorted({(finger.source, finger.supply) for finger in fingers})
    deck = write_deck(folder, header, includes, netlist, extraction, lines, nets, sources)
    run_deck(deck, folder, [DROP_TABLE, PIN_TABLE])

    figures, notes = ir_figures(fingers, read_drops(folder, sources), read_currents(folder))
    check_finite(figures)
    notes.insert(0, f"{len(extraction.resistors)} extracted resistors, {len(fingers)} fingers "
                    f"on {len(sources)} source nodes")
    if unconnected:
        notes.append(f"schematic ports with no pin in the layout: {', '.join(unconnected)}")
    return figures, notes


def main(argv=None):
    try:
        figures, notes = run(build_parser().parse_args(argv))
    except MeasureError as error:
        print(f"ir: {error}", file=sys.stderr)
        return 1
    print_figures("ir", figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
