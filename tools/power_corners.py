"""Active power at every corner"""

import argparse
import csv
import os
import re

from figures import MeasureError, emit, printed, progress, run
from gain_sweep import CORNERS, cell_sources, describe_sources, run_table

FIGURES = ("p_active_mw", "if_dc_v", "tail_headroom_v")
CONDITIONS = re.compile(r"\*\s*run at (\w+), ([-+\d.]+) V, ([-+\d.]+) C\b")


def bench_run(run, corner):
    """Figures and conditions of the power bench at one corner of a signoff sim run."""
    folder = os.path.join(run, "spec", "power", corner)
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no folder for the power bench at {corner}")
    log = os.path.join(folder, "run.log")
    deck = os.path.join(folder, "run.sp")
    for path in (log, deck):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: file not found")

    # Refuse a run that stopped on an error
    with open(log, errors="replace") as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise MeasureError(f"{log}: {errors[0].strip()}")
    found = printed(text)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasureError(f"{log}: no {', '.join(missing)}")

    # Read the corner's supply and temperature from the deck's title
    with open(deck, errors="replace") as handle:
        match = CONDITIONS.match(handle.readline().strip())
    if not match:
        raise MeasureError(f"{deck}: the title does not give the supply and temperature")
    values = {name: found[name] for name in FIGURES}
    values["process"] = match.group(1)
    values["vdd_v"] = float(match.group(2))
    values["temp_c"] = float(match.group(3))
    values["i_active_ma"] = values["p_active_mw"] / values["vdd_v"]
    progress(f"{corner}: {values['p_active_mw']:.3f} mW at {values['vdd_v']:g} V, {values['temp_c']:g} C")
    return folder, values


def record(path, table, options, sources):
    corners = list(table)
    rows = [
        ("Process", "process", "{}"),
        ("Supply (V)", "vdd_v", "{:g}"),
        ("Temperature (C)", "temp_c", "{:g}"),
        ("Active power (mW)", "p_active_mw", "{:.2f}"),
        ("Supply current (mA)", "i_active_ma", "{:.2f}"),
        ("IF DC level, mean of both sides (V)", "if_dc_v", "{:.3f}"),
        ("Tail headroom, VDDA less SP (V)", "tail_headroom_v", "{:.3f}"),
    ]
    lines = [
        "# Active power at every corner",
        "",
        "The power bench runs the macro with the LO at 2.43 GHz and no RF, and averages the supply power over "
        "50 ns of whole LO periods after a 9.5 ns start. The specification bounds the active power at tt only, and "
        "the other corners are given for your supply budget.",
        "",
        "## Run",
        "",
    ] + run_table(options.command, options.commit, options.sweep_command, sources) + [
        "",
        f"You can repeat every figure here with `{options.command}`, which writes this record again.",
        "",
        "## Figures",
        "",
        "| Figure | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for label, key, form in rows:
        lines.append(f"| {label} | " + " | ".join(form.format(table[corner][key]) for corner in corners) + " |")
    lines.append("")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    progress(f"wrote {path}")


def main(argv=None):
    parse = argparse.ArgumentParser(description="Power bench figures at every corner of a signoff sim run.")
    parse.add_argument("run", help="the signoff sim --out folder")
    parse.add_argument("--csv", help="CSV to write, a row a corner")
    parse.add_argument("--record", help="markdown record to write")
    parse.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas")
    parse.add_argument("--command", default="make power-corners", help="the command named in the record")
    parse.add_argument("--sweep-command", default="signoff sim", help="the transistor runs' command line")
    parse.add_argument("--commit", default="not given", help="the commit named in the record")
    options = parse.parse_args(argv)
    corners = tuple(options.corners.split(","))
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parse.error(f"unknown corner {', '.join(unknown)}")

    def measure():
        folders = []
        table = {}
        for corner in corners:
            folder, table[corner] = bench_run(options.run, corner)
            folders.append(folder)
        sources = describe_sources(cell_sources(folders))
        if options.csv:
            os.makedirs(os.path.dirname(os.path.abspath(options.csv)), exist_ok=True)
            with open(options.csv, "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["corner", *table[corners[0]]])
                for corner in corners:
                    writer.writerow([corner, *(value if isinstance(value, str) else f"{value:.6g}"
                                               for value in table[corner].values())])
            progress(f"wrote {options.csv}")
        if options.record:
            record(options.record, table, options, sources)
        for corner in corners:
            emit(f"p_active_mw_{corner}", table[corner]["p_active_mw"])

    run(measure)


if __name__ == "__main__":
    main()
