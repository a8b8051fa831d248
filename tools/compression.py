"""Input 1 dB compression point"""

import argparse
import csv
import math
import os

import numpy as np

from figures import MeasureError, emit, progress, run
from gain_sweep import CORNERS, cell_sources, describe_sources, read_sweep, run_table, sweep_folders

REFERENCE_DBM = -40.0
DROP_DB = 1.0
PARAMETER = "prf1"
COLUMNS = ("corner", "pin_dbm", "gain_db", "compression_db", "if_v", "rf_v",
           "harmonic2_dbc", "harmonic3_dbc", "if_cm_v", "cm_drift_mv")


class CompressionError(MeasureError):
    pass


def p1db(powers, gains, reference=REFERENCE_DBM, drop=DROP_DB):
    """Input power where the gain first falls drop dB below its value at the reference power.

    The crossing is interpolated linearly in dB between the points around it, and
    a curve that never falls that far is refused rather than extrapolated.
    """
    powers = np.asarray(powers, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if powers.shape != gains.shape or powers.ndim != 1 or powers.size < 2:
        raise CompressionError("powers and gains must be equal columns of two points or more")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(gains))):
        raise CompressionError("a power or gain is not a finite number")
    order = np.argsort(powers, kind="stable")
    powers, gains = powers[order], gains[order]
    if np.any(np.diff(powers) == 0):
        raise CompressionError(f"input power {powers[np.argmax(np.diff(powers) == 0)]:g} dBm is given twice")
    if not math.isclose(powers[0], reference, abs_tol=1e-9):
        raise CompressionError(f"the lowest input power is {powers[0]:g} dBm, the reference {reference:g} dBm is needed")

    # Find the first point past the drop
    small = gains[0]
    target = small - drop
    past = np.nonzero(gains <= target)[0]
    if past.size == 0:
        raise CompressionError(
            f"the gain never falls {drop:g} dB below its {small:.3f} dB at {reference:g} dBm up to "
            f"{powers[-1]:g} dBm (at most {small - gains.min():.2f} dB down), so the sweep must go further"
        )
    index = past[0]
    share = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(powers[index - 1] + share * (powers[index] - powers[index - 1])), float(small)


def model_curve(path):
    """Input power and gain columns of a model power sweep (model/sweep.py power)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"pin_dbm", "gain_db"} <= set(rows[0]):
        raise MeasureError(f"{path}: no pin_dbm and gain_db columns")
    try:
        powers = [float(row["pin_dbm"]) for row in rows]
        gains = [float(row["gain_db"]) for row in rows]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    return powers, gains


def corner_file(text):
    corner, separator, path = text.partition("=")
    if not separator or corner not in CORNERS or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=CSV with a corner of {', '.join(CORNERS)}")
    return corner, path


def number(value, digits=2):
    return f"{value:.{digits}f}" if math.isfinite(value) else "n/a"


def write_csv(path, readings, p1db_by_corner):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for corner, points in readings.items():
            small = p1db_by_corner[corner][1]
            for point in points:
                writer.writerow([corner, f"{point.value:g}", f"{point.gain_db:.4f}", f"{small - point.gain_db:.4f}",
                                 f"{point.if_v:.6g}", f"{point.rf_v:.6g}", f"{point.harmonic2_dbc:.2f}",
                                 f"{point.harmonic3_dbc:.2f}", f"{point.if_cm_v:.5f}", f"{point.cm_drift_mv:.3f}"])
    progress(f"wrote {path}")


def record(path, readings, transistor, model, options, sources):
    """The markdown record of one sweep."""
    corners = list(readings)
    lines = [
        "# Input compression",
        "",
        "The input 1 dB compression point is the available input power at which the conversion gain at the "
        f"2 MHz IF falls 1 dB below its value at {REFERENCE_DBM:g} dBm. It is read from the gain bench on the "
        "transistors, swept in input power at each corner, and interpolated linearly in dB between the two points "
        "around the crossing. The model's point is found the same way in its own single-tone sweep.",
        "",
        "## Run",
        "",
    ] + run_table(options.command, options.commit, options.sweep_command, sources)
    if model:
        lines.append(f"| Model | `model/sweep.py power` with the model bench's parameters from the same core, "
                     f"{', '.join(os.path.normpath(model_path) for _, model_path in options.model)} |")
    lines += [
        "",
        f"You can repeat every figure here with `{options.command}`, which writes this record again.",
        "",
        "## Input 1 dB compression point",
        "",
        "| Corner | Gain at -40 dBm (dB) | Transistor P1dB (dBm) | Model P1dB (dBm) | Model less transistor (dB) |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        point, small = transistor[corner]
        if corner in model:
            model_point = model[corner][0]
            lines.append(f"| {corner} | {small:.2f} | {point:.1f} | {model_point:.1f} | {model_point - point:+.1f} |")
        else:
            lines.append(f"| {corner} | {small:.2f} | {point:.1f} | | |")

    # Gain of every point
    powers = sorted({point.value for points in readings.values() for point in points})
    lines += [
        "",
        "## Conversion gain against input power",
        "",
        "| Input power (dBm) | " + " | ".join(f"{corner} (dB)" for corner in corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for power in powers:
        cells = []
        for corner in corners:
            found = [point for point in readings[corner] if point.value == power]
            cells.append(number(found[0].gain_db) if found else "")
        lines.append(f"| {power:g} | " + " | ".join(cells) + " |")

    # Checks of the point just past compression
    lines += [
        "",
        "## Measurement checks",
        "",
        "Each row is the first point past the 1 dB compression point at its corner. The harmonics are those of the "
        "2 MHz differential IF, read in the gain window, against its fundamental. The drift is the change of the IF "
        "common mode from the first to the last 100 ns of the window, and the common mode at -40 dBm is given beside "
        "it.",
        "",
        "| Corner | Point (dBm) | 2nd harmonic (dBc) | 3rd harmonic (dBc) | IF common mode (V) | At -40 dBm (V) | Drift (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        point = next(point for point in readings[corner] if point.value >= transistor[corner][0])
        lines.append(f"| {corner} | {point.value:g} | {number(point.harmonic2_dbc, 1)} | "
                     f"{number(point.harmonic3_dbc, 1)} | {point.if_cm_v:.3f} | {readings[corner][0].if_cm_v:.3f} | "
                     f"{point.cm_drift_mv:.1f} |")
    lines.append("")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    progress(f"wrote {path}")


def main(argv=None):
    parse = argparse.ArgumentParser(description="Input 1 dB compression point from a gain bench sweep of prf1.")
    parse.add_argument("run", help="the signoff sim --out folder of the sweep, or its spec/gain folder")
    parse.add_argument("--csv", required=True, help="CSV of every point to write")
    parse.add_argument("--record", help="markdown record to write")
    parse.add_argument("--model", type=corner_file, action="append", default=[], metavar="CORNER=CSV",
                       help="model power sweep of one corner, columns pin_dbm and gain_db")
    parse.add_argument("--corners", default=",".join(CORNERS), help="corners of the sweep, with commas")
    parse.add_argument("--command", default="make compression", help="the command named in the record")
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
        transistor = {}
        for corner, points in readings.items():
            transistor[corner] = p1db([point.value for point in points], [point.gain_db for point in points])
            progress(f"{corner}: P1dB {transistor[corner][0]:.2f} dBm on the transistors")
        model = {}
        for corner, path in options.model:
            model[corner] = p1db(*model_curve(path))
            progress(f"{corner}: P1dB {model[corner][0]:.2f} dBm in the model")

        write_csv(options.csv, readings, transistor)
        if options.record:
            record(options.record, readings, transistor, model, options, sources)
        for corner in corners:
            emit(f"p1db_dbm_{corner}", transistor[corner][0])
            if corner in model:
                emit(f"model_p1db_dbm_{corner}", model[corner][0])

    run(measure)


if __name__ == "__main__":
    main()
