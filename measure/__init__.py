# ----------------------------------------------------------------------------
# __init__.py    Temvor measurement package
# ----------------------------------------------------------------------------

import re
import sys

import numpy as np

# ----------------------------------------------------------------------------
# Errors and numbers
# ----------------------------------------------------------------------------

SCALE_SUFFIXES = {
    "f":   1e-15,
    "p":   1e-12,
    "n":   1e-9,
    "u":   1e-6,
    "m":   1e-3,
    "k":   1e3,
    "meg": 1e6,
    "g":   1e9,
}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)


class MeasureError(Exception):
    """A measurement that cannot give a trustworthy figure."""


def parse_value(text):
    """Read a number in plain or SPICE engineering notation (10u, 1meg)."""
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise MeasureError(f"not a number: {text!r}")

    mantissa, suffix = match.groups()
    value = float(mantissa)
    if suffix:
        value *= SCALE_SUFFIXES[suffix.lower()]
    return value


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def check_finite(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")


def print_figures(program, figures, notes):
    """Notes to stderr, then one 'name = value' line a figure."""
    for note in notes:
        print(f"{program}: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_command(program, build_parser, argv):
    """Parse, run and print, where a failure must leave no figure behind."""
    try:
        args = build_parser().parse_args(argv)
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            figures, notes = args.run(args)
        check_finite(figures)
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"{program}: {type(error).__name__}: {error}".replace("\n", " "), file=sys.stderr)
        return 1

    print_figures(program, figures, notes)
    return 0
