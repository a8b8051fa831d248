"""Gain bench sweeps"""

import math
import os
import re
from typing import NamedTuple

import numpy as np

from figures import MeasureError, differential, progress, require_axis
from gain import tones
from spectrum import SpectrumError
from wrdata import DataError, read

# Gain bench settings, as its post line in signoff/moomix.toml gives them
F_RF = 2.44e9
F_LO = 2.438e9
WINDOW = (100e-9, 600e-9)
CORNERS = ("tt", "slow_cold", "fast_hot")

# Common-mode drift is read over this much at each end of the window
DRIFT_SPAN = 100e-9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
EXTRACTED = re.compile(r"\*\s+(\S+), extracted\b")
SUBCIRCUIT = re.compile(r"\.subckt\s+(\S+)", re.IGNORECASE)


class Reading(NamedTuple):
    value: float
    gain_db: float
    if_v: float
    rf_v: float
    harmonic2_dbc: float
    harmonic3_dbc: float
    if_cm_v: float
    cm_drift_mv: float


def bench_folder(run):
    """The gain bench's folder of a signoff sim run, given the run's --out folder or the folder itself."""
    for candidate in (os.path.join(run, "spec", "gain"), run):
        if os.path.isdir(candidate) and os.path.basename(os.path.normpath(candidate)) == "gain":
            return candidate
    raise MeasureError(f"{run}: no spec/gain folder of a signoff sim run")


def sweep_points(run, parameter, corners=CORNERS):
    """Point folders of one swept parameter, as {corner: [(value, folder), ...]} in rising value."""
    folder = bench_folder(run)
    pattern = re.compile(rf"({'|'.join(map(re.escape, corners))})_{re.escape(parameter)}_({NUMBER})")
    found = {corner: [] for corner in corners}
    for name in sorted(os.listdir(folder)):
        path = os.path.join(folder, name)
        if not os.path.isdir(path):
            continue
        match = pattern.fullmatch(name)
        if not match:
            raise MeasureError(f"{path}: not a point of {parameter} at {', '.join(corners)}")
        found[match.group(1)].append((float(match.group(2)), path))

    # Refuse a corner with too few points or a value given twice
    for corner, points in found.items():
        if len(points) < 2:
            raise MeasureError(f"{folder}: {len(points)} point(s) of {parameter} at {corner}, at least 2 are needed")
        points.sort()
        values = [value for value, _ in points]
        if len(set(values)) != len(values):
            raise MeasureError(f"{folder}: {parameter} is given twice at {corner}")
    return found


def relative_db(part, whole):
    return 20 * math.log10(part / whole) if part > 0 else -math.inf


def read_point(value, folder):
    """Gain, tones, IF harmonics and IF common mode of one gain bench run."""
    path = os.path.join(folder, "gain.dat")
    try:
        table = require_axis(read(path), "time")
        output, if_tone, rf_tone = tones(table, "rfin", "ifp", "ifn", F_RF, F_LO, *WINDOW)
    except (DataError, SpectrumError) as error:
        message = str(error)
        raise MeasureError(message if path in message else f"{path}: {message}") from None
    f_if = abs(F_RF - F_LO)
    harmonics = [abs(output.bins[output.index(order * f_if)]) for order in (2, 3)]

    # Average the IF common mode at both ends of the window
    common = (table.real("ifp") + table.real("ifn")) / 2
    time = table.axis
    start, stop = WINDOW
    first = (time >= start) & (time <= start + DRIFT_SPAN)
    last = (time >= stop - DRIFT_SPAN) & (time <= stop)
    whole = (time >= start) & (time <= stop)
    if not first.any() or not last.any():
        raise MeasureError(f"{path}: no points at an end of the {start * 1e9:g} to {stop * 1e9:g} ns window")
    drift = np.mean(common[last]) - np.mean(common[first])
    reading = Reading(
        value=value,
        gain_db=20 * math.log10(if_tone.amplitude / rf_tone.amplitude),
        if_v=if_tone.amplitude,
        rf_v=rf_tone.amplitude,
        harmonic2_dbc=relative_db(harmonics[0], if_tone.amplitude),
        harmonic3_dbc=relative_db(harmonics[1], if_tone.amplitude),
        if_cm_v=float(np.mean(common[whole])),
        cm_drift_mv=1e3 * float(drift),
    )
    progress(f"{os.path.basename(folder)}: gain {reading.gain_db:.3f} dB, "
             f"harmonics {reading.harmonic2_dbc:.1f} and {reading.harmonic3_dbc:.1f} dBc")
    return reading


def read_sweep(run, parameter, corners=CORNERS):
    """Readings of every point, as {corner: [Reading, ...]} in rising value."""
    points = sweep_points(run, parameter, corners)
    return {corner: [read_point(value, folder) for value, folder in found] for corner, found in points.items()}


def cell_sources(folders):
    """How each cell was simulated, the same in every run folder: {cell: "extracted" or "schematic"}."""
    found = None
    for folder in folders:
        path = os.path.join(folder, "cells.spice")
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: file not found")
        with open(path, errors="replace") as handle:
            text = handle.read()
        extracted = set(EXTRACTED.findall(text))
        cells = {name: "extracted" if name in extracted else "schematic" for name in SUBCIRCUIT.findall(text)}
        if not cells:
            raise MeasureError(f"{path}: no subcircuit")
        if found is None:
            found = cells
        elif cells != found:
            raise MeasureError(f"{path}: the cells were not simulated as in the other runs")
    if found is None:
        raise MeasureError("no run folder given")
    return found


def sweep_folders(run, parameter, corners=CORNERS):
    return [folder for points in sweep_points(run, parameter, corners).values() for _, folder in points]


def run_table(command, commit, runs, sources):
    """Rows of a record's run table."""
    return [
        "| Item | Value |",
        "|---|---|",
        f"| Command | `{command}` |",
        f"| Commit | {commit} |",
        f"| Transistor runs | `{runs}` |",
        f"| Circuit | {sources}, with the top, the coils and the route loads as schematics |",
    ]


def describe_sources(cells, names=("mix_core", "mix_bias")):
    """A sentence part such as "mix_core from its extracted layout and mix_bias as its schematic"."""
    missing = [name for name in names if name not in cells]
    if missing:
        raise MeasureError(f"the run holds no {', '.join(missing)}")
    words = [f"{name} from its extracted layout" if cells[name] == "extracted" else f"{name} as its schematic"
             for name in names]
    return " and ".join(words)
