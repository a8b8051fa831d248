"""Shared code of the measurement scripts"""

import argparse
import math
import os
import re
import sys

from spectrum import SpectrumError
from wrdata import DataError


class MeasureError(Exception):
    pass


SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}


def quantity(text):
    """Parse a number with an optional SPICE scale suffix (2.44g, 100n, 1.5meg)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*", text.lower())
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not finite")
    return value


def parser(description):
    return argparse.ArgumentParser(
        description=description,
        epilog="Relative file names are taken inside $SIGNOFF_DIR when it is set. "
        "Column names may be given as node names (ifp for v(ifp)).",
    )


def add_lo_window(parse):
    """The LO frequency and the transient window, which every mixer measurement takes."""
    parse.add_argument("--f-lo", required=True, type=quantity, help="LO frequency, Hz")
    parse.add_argument("--start", required=True, type=quantity, help="window start, s")
    parse.add_argument("--stop", required=True, type=quantity, help="window stop, s")


def program():
    return os.path.splitext(os.path.basename(sys.argv[0]))[0]


def progress(message):
    print(f"{program()}: {message}", file=sys.stderr, flush=True)


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


FIGURE = re.compile(r"([A-Za-z_][\w-]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


def printed(text):
    """The figures of a run's output, one "name = number" a line; other lines are skipped."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def require_axis(table, name):
    if table.axis_name.lower() != name:
        raise MeasureError(f"{table.path}: axis is '{table.axis_name}', a {name} axis is needed")
    return table


def differential(table, positive, negative=None):
    values = table.real(positive)
    if negative:
        values = values - table.real(negative)
    return values


def run(main):
    """Run a script's main and turn every measurement failure into exit status 1."""
    try:
        main()
    except (DataError, SpectrumError, MeasureError) as error:
        print(f"{program()}: error: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(0)
