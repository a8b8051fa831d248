"""Conversion gain against LO drive"""

import argparse
import csv
import os

from figures import MeasureError, emit, progress, run
from gain_sweep import CORNERS, cell_sources, describe_sources, read_sweep, run_table, sweep_folders

PARAMETER = "lo_amp"
NOMINAL_V = 0.4
COLUMNS = ("corner", "lo_amp_v", "gain_db", "if_v", "rf_v", "harmonic3_dbc")


def nominal(points):
    """The reading at the nominal LO amplitude, which every corner must hold."""
    for point in points:
        if abs(point.value - NOMINAL_V) < 1e-9:
            return point
    return None


def write_csv(path, readings):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for corner, points in readings.items():
            for point in points:
                writer.writerow([corner, f"{point.value:g}", f"{point.gain_db:.4f}", f"{point.if_v:.6g}",
                                 f"{point.rf_v:.6g}", f"{point.harmonic3_dbc:.2f}"])
    progress(f"wrote {path}")


def record(path, readings, options, sources):
    corners = list(readings)
    amplitudes = sorted({point.value for points in readings.values() for point in points})
    lines = [
        "# Conversion gain against LO drive",
        "",
        "The LO drives the quad gates through their coupling capacitors from a differential square wave with 30 ps "
        "edges behind 50 ohm per side. The amplitude below is the peak of each side's source (the rig's lo_amp), "
        f"so the differential swing is twice that, and the specified drive is {NOMINAL_V:g} V. The gain is read from "
        "the gain bench on the transistors at -40 dBm and a 2 MHz IF.",
        "",
        "## Run",
        "",
    ] + run_table(options.command, options.commit, options.sweep_command, sources) + [
        "",
        f"You can repeat every figure here with `{options.command}`, which writes this record again.",
        "",
        "## Conversion gain",
        "",
        "| LO amplitude, peak per side (V) | " + " | ".join(f"{corner} (dB)" for corner in corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for amplitude in amplitudes:
        cells = []
        for corner in corners:
            found = [point for point in readings[corner] if point.value == amplitude]
            cells.append(f"{found[0].gain_db:.2f}" if found else "")
        lines.append(f"| {amplitude:g} | " + " | ".join(cells) + " |")

    # Gain against the nominal drive
    lines += [
        "",
        f"## Change from the gain at {NOMINAL_V:g} V",
        "",
        "| LO amplitude, peak per side (V) | " + " | ".join(f"{corner} (dB)" for corner in corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for amplitude in amplitudes:
        cells = []
        for corner in corners:
            found = [point for point in readings[corner] if point.value == amplitude]
            cells.append(f"{found[0].gain_db - nominal(readings[corner]).gain_db:+.2f}" if found else "")
        lines.append(f"| {amplitude:g} | " + " | ".join(cells) + " |")
    lines.append("")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    progress(f"wrote {path}")


def main(argv=None):
    parse = argparse.ArgumentParser(description="Conversion gain from a gain bench sweep of lo_amp.")
    parse.add_argument("run", help="the signoff sim --out folder of the sweep, or its spec/gain folder")
    parse.add_argument("--csv", required=True, help="CSV of every point to write")
    parse.add_argument("--record", help="markdown record to write")
    parse.add_argument("--corners", default=",".join(CORNERS), help="corners of the sweep, with commas")
    parse.add_argument("--command", default="make lo-drive", help="the command named in the record")
    parse.add_argument("--sweep-command", default="signoff sim", help="the transistor runs' command line")
    parse.add_argument("--commit", default="not given", help="the commit named in the record")
    options = parse.parse_args(argv)
    corners = tuple(options.corners.split(","))
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parse.error(f"unknown corner {', '.join(unknown)}")

    def measure():
        readings = read_sweep(options.run, PARAMETER, corners)
        sources = describe_sources(cell_sources(sweep_folders(options.run, PARAMETER, corners)))
        for corner, points in readings.items():
            if nominal(points) is None:
                raise MeasureError(f"no point at the nominal {NOMINAL_V:g} V LO amplitude at {corner}")
        write_csv(options.csv, readings)
        if options.record:
            record(options.record, readings, options, sources)
        for corner, points in readings.items():
            for point in points:
                emit(f"gain_db_{corner}_{round(point.value * 1000):d}mv", point.gain_db)

    run(measure)


if __name__ == "__main__":
    main()
