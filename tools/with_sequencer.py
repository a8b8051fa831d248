"""Power-down figures with the sequencer's gate netlist added"""

import argparse
import os
import re
from pathlib import Path

from figures import MeasureError, emit, run
from ngspice import run_deck

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
UNITS = {"ua": 1e-3, "na": 1.0}


def expand(path, root, depth=0):
    """The lines of a deck file with its project includes inlined and $ROOT filled in."""
    if depth > 4:
        raise MeasureError(f"{path}: includes nest too deep")
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = []
    for line in path.read_text().replace("$ROOT", str(root)).splitlines():
        match = INCLUDE.fullmatch(line)
        if match and not os.path.isabs(match.group(1)):
            lines += expand(root / match.group(1), root, depth + 1)
        else:
            lines.append(line)
    return lines


def simulate(deck, work, root):
    """Run a plain deck of the project with its includes inlined, and return its figures."""
    body = expand(root / deck, root)
    return run_deck(work, Path(deck).stem, body[0], body[1:])


def main(argv=None):
    parse = argparse.ArgumentParser(description="Run a power-down deck and the sequencer's gate netlist, and add the two.")
    parse.add_argument("deck", help="the macro's deck, e.g. benches/pdown.sp")
    parse.add_argument("--gates", default="benches/seq_gates.sp", help="the gate netlist's deck")
    parse.add_argument("--add", action="append", default=[], metavar="FIGURE:UNIT",
                       help="a figure of the deck in ua or na that gets the sequencer's current, repeatable")
    parse.add_argument("--root", default=str(ROOT), help=argparse.SUPPRESS)
    options = parse.parse_args(argv)

    def measure():
        work = os.environ.get("SIGNOFF_DIR")
        if not work:
            raise MeasureError("SIGNOFF_DIR is not set")
        work, root = Path(work), Path(options.root)
        additions = []
        for item in options.add:
            figure, _, unit = item.partition(":")
            if unit not in UNITS or not figure:
                raise MeasureError(f"--add {item}: give FIGURE:ua or FIGURE:na")
            additions.append((figure, UNITS[unit]))
        if not additions:
            raise MeasureError("no --add figure given")

        macro = simulate(options.deck, work, root)
        gates = simulate(options.gates, work, root)
        if "seq_leak_na" not in gates:
            raise MeasureError(f"{options.gates} printed no seq_leak_na")
        leak = gates["seq_leak_na"]

        # Pass the deck's own figures on, each added one under its own name with the sequencer
        added = dict(additions)
        for figure in added:
            if figure not in macro:
                raise MeasureError(f"{options.deck} printed no {figure}")
        for figure, value in macro.items():
            if figure in added:
                emit(f"macro_{figure}", value)
            else:
                emit(figure, value)
        emit("seq_leak_na", leak)
        for figure, scale in additions:
            emit(figure, macro[figure] + leak * scale)

    run(measure)


if __name__ == "__main__":
    main()
