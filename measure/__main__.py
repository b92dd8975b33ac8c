# ----------------------------------------------------------------------------
# __main__.py    command line of the measurement package
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from . import MeasureError, parse_value, run_command
from .frequency import ac_figures, loop_figures, midband_magnitude, return_ratio, ripple_figures
from .waveform import pulse_figures, settle_time
from .netlist import resistor_multipliers
from .overload import OUTPUT, VECTORS, baseline_tail, gate_voltage, recovery_times
from .wrdata import locate, read_table, read_wrdata


# ----------------------------------------------------------------------------
# Fixed settings
# ----------------------------------------------------------------------------

PULSE_MIDBAND  = 1e6                                 # Hz, Zt for the pulse error
OFFSET_LIMIT   = 15.0                                # mV, for within_15mv
OFFSET_COLUMNS = ["iavg", "offset_mv", "drift_mv"]
LOOP_VECTORS   = ["v1", "i1", "v2", "i2"]
OP_COLUMNS     = ["outp", "outn", "gate"]


# ----------------------------------------------------------------------------
# Argument types
# ----------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def number(text):
    try:
        return parse_value(text)
    except MeasureError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def band(text):
    fields = text.split(",")
    if len(fields) != 2:
        raise argparse.ArgumentTypeError(f"expected LOW,HIGH, got {text!r}")
    low, high = (number(field) for field in fields)
    if low <= 0 or high <= low:
        raise argparse.ArgumentTypeError(f"band {text!r} is not rising and positive")
    return low, high


def pulse_train(text):
    fields = text.split(",")
    if len(fields) != 4:
        raise argparse.ArgumentTypeError(f"expected START,WIDTH,PERIOD,COUNT, got {text!r}")

    start, width, period, count = (number(field) for field in fields)
    if count != int(count) or count < 1:
        raise argparse.ArgumentTypeError(f"pulse count {fields[3]!r} is not a positive integer")
    if width <= 0 or period <= 0 or start < 0:
        raise argparse.ArgumentTypeError(f"pulse timing {text!r} is not positive")
    return start, width, period, int(count)


# ----------------------------------------------------------------------------
# Subcommands
# ----------------------------------------------------------------------------

def run_ac(args):
    freq, vectors = read_wrdata(args.file, "frequency", ["zdiff"], complex_vectors=True)
    return ac_figures(freq, vectors["zdiff"], args.midband), []


def run_loop(args):
    freq, vectors = read_wrdata(args.file, "frequency", LOOP_VECTORS, complex_vectors=True)
    ratio = return_ratio(*(vectors[name] for name in LOOP_VECTORS))
    figures, notes = loop_figures(freq, ratio)

    if args.op is not None:
        rows = read_table(args.op, OP_COLUMNS)
        if len(rows) != 1:
            raise MeasureError(f"{args.op}: {len(rows)} operating points, expected one")
        outp, outn, gate = rows[0]
        figures["imbalance_mv"] = abs(outp - outn) * 1e3
        figures["gate_v"] = gate
    return figures, notes


def run_ripple(args):
    freq, vectors = read_wrdata(args.file, "frequency", ["zt", "hsupply"], complex_vectors=True)
    low, high = args.band
    return ripple_figures(freq, vectors["zt"], vectors["hsupply"], low, high), []


def run_step(args):
    levels = []
    for name in (args.first, args.second):
        freq, vectors = read_wrdata(name, "frequency", ["zdiff"], complex_vectors=True)
        levels.append(20 * np.log10(midband_magnitude(freq, vectors["zdiff"], args.midband)))
    first, second = levels
    return {"zt_first_dbohm": first, "zt_second_dbohm": second, "step_db": first - second}, []


def run_multipliers(args):
    found = []
    for name in args.files:
        found += [f"{name}: {instance}" for instance in resistor_multipliers(locate(name).read_text())]
    if found:
        raise MeasureError(f"m= on kit resistors, which ngspice drops: {', '.join(found)}")
    return {"resistors_with_m": 0}, []


def pulse_error(args):
    freq, vectors = read_wrdata(args.ac, "frequency", ["zdiff"], complex_vectors=True)
    zt = midband_magnitude(freq, vectors["zdiff"], PULSE_MIDBAND)

    time, traces = read_wrdata(args.tran, "time", ["vdiff"], complex_vectors=False)
    if args.amplitude == 0:
        raise MeasureError("pulse amplitude is zero")
    figures = pulse_figures(time, traces["vdiff"], zt, args.amplitude, *args.pulses)
    return figures, time, traces["vdiff"]


def run_pulse(args):
    figures, _, _ = pulse_error(args)
    return figures, []


def run_train(args):
    start = args.pulses[0]
    if args.window > start:
        raise MeasureError(f"window end {args.window:g} s lies after the first pulse at {start:g} s")

    figures, time, vdiff = pulse_error(args)
    figures["settle_us"] = settle_time(time, vdiff, args.window, args.band) / 1e-6
    return figures, []


def run_overload(args):
    time, traces = read_wrdata(args.file, "time", VECTORS, complex_vectors=False)
    recoveries = recovery_times(time, traces[OUTPUT], *args.pulses, args.band)
    gate_v, net, when = gate_voltage(time, traces, *args.pulses)

    worst = int(np.argmax(recoveries))
    notes = [f"gate_v across in - {net} at {when / 1e-9:.2f} ns",
             "recovery_ns by pulse: " + " ".join(f"{value / 1e-9:.3f}" for value in recoveries)]
    return {"gate_v": gate_v, "recovery_ns": recoveries[worst] / 1e-9}, notes


def run_tail(args):
    freq, vectors = read_wrdata(args.ac, "frequency", ["zdiff"], complex_vectors=True)
    zt = midband_magnitude(freq, vectors["zdiff"], PULSE_MIDBAND)
    time, traces = read_wrdata(args.tran, "time", ["vdiff"], complex_vectors=False)
    quiet_time, quiet = read_wrdata(args.quiet, "time", ["vdiff"], complex_vectors=False)

    figures = baseline_tail((time, traces["vdiff"]), (quiet_time, quiet["vdiff"]), args.returns, args.pulses,
                            args.band)
    figures["shift_peak_pct"] = 100 * figures["shift_peak_mv"] * 1e-3 / (zt * args.amplitude)
    figures.update(pulse_figures(time, traces["vdiff"], zt, args.amplitude, *args.pulses))
    return figures, []


def run_offset(args):
    rows = read_table(args.file, OFFSET_COLUMNS)
    iavg, offset, drift = rows.T

    chosen = np.nonzero(np.isclose(iavg, args.iavg, rtol=1e-6, atol=1e-12))[0]
    if chosen.size == 0:
        raise MeasureError(f"{args.file}: no row with iavg = {args.iavg:g}")
    if chosen.size > 1:
        raise MeasureError(f"{args.file}: {chosen.size} rows with iavg = {args.iavg:g}")

    row = chosen[0]
    within = int(np.all(np.abs(offset) <= OFFSET_LIMIT))
    return {"offset_mv": offset[row], "drift_mv": drift[row], "within_15mv": within}, []


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def build_parser():
    parser = Parser(prog="python3 -m measure", description="Temvor figures from ngspice output")
    commands = parser.add_subparsers(dest="command", required=True)

    ac = commands.add_parser("ac", help="transimpedance, bandwidth and peaking")
    ac.add_argument("file")
    ac.add_argument("--midband", type=number, default=1e6)
    ac.set_defaults(run=run_ac)

    loop = commands.add_parser("loop", help="phase margin by double injection")
    loop.add_argument("file")
    loop.add_argument("--op", help="operating point of outp and outn before any balancing")
    loop.set_defaults(run=run_loop)

    ripple = commands.add_parser("ripple", help="input-referred supply sensitivity")
    ripple.add_argument("file")
    ripple.add_argument("--band", type=band, required=True)
    ripple.set_defaults(run=run_ripple)

    step = commands.add_parser("step", help="transimpedance step between the ranges")
    step.add_argument("first")
    step.add_argument("second")
    step.add_argument("--midband", type=number, default=1e6)
    step.set_defaults(run=run_step)

    multipliers = commands.add_parser("multipliers", help="kit resistors with m=")
    multipliers.add_argument("files", nargs="+")
    multipliers.set_defaults(run=run_multipliers)

    pulse = commands.add_parser("pulse", help="pulse amplitude error")
    train = commands.add_parser("train", help="settling and pulse amplitude error")
    tail = commands.add_parser("tail", help="baseline shift after mA returns, under a pulse train")
    for command in (pulse, train, tail):
        command.add_argument("--tran", required=True)
        command.add_argument("--ac", required=True)
        command.add_argument("--amplitude", type=number, required=True)
        command.add_argument("--pulses", type=pulse_train, required=True)
    train.add_argument("--window", type=number, required=True)
    train.add_argument("--band", type=number, required=True)
    tail.add_argument("--quiet", required=True, help="the same train without the returns")
    tail.add_argument("--returns", type=pulse_train, required=True)
    tail.add_argument("--band", type=number, required=True)
    pulse.set_defaults(run=run_pulse)
    train.set_defaults(run=run_train)
    tail.set_defaults(run=run_tail)

    overload = commands.add_parser("overload", help="input oxide voltage and recovery after mA returns")
    overload.add_argument("file")
    overload.add_argument("--pulses", type=pulse_train, required=True)
    overload.add_argument("--band", type=number, required=True)
    overload.set_defaults(run=run_overload)

    offset = commands.add_parser("offset", help="offset and drift over photocurrent")
    offset.add_argument("file")
    offset.add_argument("--iavg", type=number, required=True)
    offset.set_defaults(run=run_offset)

    return parser


def main(argv=None):
    return run_command("measure", build_parser, argv)


if __name__ == "__main__":
    sys.exit(main())
