"""Datasheet plots"""

import argparse
import contextlib
import csv
import math
import os
import tomllib

import matplotlib
import numpy as np
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.patches import Patch
from matplotlib.ticker import FuncFormatter
from PIL import Image
from PIL.PngImagePlugin import PngInfo

from compression import CompressionError, p1db
from figures import MeasureError, progress, require_axis, run
from gain import conversion_gain
from ifbw import bandwidth, step_response
from iip3 import intercepts, levels
from s11 import BAND, ac_reflection, worst_in_band
from settle import enable_time, final_value
from spectrum import SpectrumError
from wrdata import read

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "moomix.limits.toml")
GENERATOR = "tools/datasheet_plots.py"
PLOTS = ("gain", "s11", "linearity", "wakeup", "lo_drive")
BENCHES = ("gain", "ifbw", "s11", "iip3", "startup")
CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
SIZE_LIMIT = 60_000
FIGURE_SIZE = (6, 4)
TALL_FIGURE_SIZE = (6, 6)
PALETTE_COLOURS = 128
DPI = 100

# Bench settings, as the post lines of signoff/moomix.toml give them
F_RF = 2.44e9
GAIN_F_LO = 2.438e9
GAIN_WINDOW = (100e-9, 600e-9)
IFBW_STEPS_MHZ = (10, 20, 40, 80, 160, 320, 640)
IFBW_WINDOW = (50e-9, 150e-9)
IIP3_TONES = (2.45e9, 2.46e9)
IIP3_F_LO = 2.43e9
IIP3_PIN_DBM = -30.0
IIP3_WINDOW = (300e-9, 500e-9)
S11_STATES = ("40u", "-40u")

# Plotted ranges
S11_SPAN = (2.2e9, 2.7e9)
POWER_SPAN = (-40.0, 0.0)
WAKEUP_FINAL = 0.5e-6
WAKEUP_CHECK = 1e-6
WAKEUP_LOGIC = ("en", "fc", "ready")
WAKEUP_BIAS = ("gm_p", "gm_n", "quad_sum", "quad_cm")
LO_NOMINAL_V = 0.4


class PlotError(MeasureError):
    pass


class Sources:
    """Bench folders of one run, with single bench corners taken from elsewhere."""

    def __init__(self, spec, replaced=None):
        self.spec = spec
        self.replaced = dict(replaced or {})
        self.used = []

    def folder(self, bench, corner):
        path = self.replaced.get((bench, corner), os.path.join(self.spec, bench, corner))
        if not os.path.isdir(path):
            raise PlotError(f"{path}: no folder for the {bench} bench at {corner}")
        if path not in self.used:
            self.used.append(path)
        return path

    def file(self, bench, corner, name):
        path = os.path.abspath(os.path.join(self.folder(bench, corner), name))
        if not os.path.isfile(path):
            raise PlotError(f"{path}: file not found")
        return path

    def elsewhere(self):
        """Folders read that lie outside the run folder."""
        inside = os.path.abspath(self.spec) + os.sep
        return [path for path in self.used if not os.path.abspath(path).startswith(inside)]


@contextlib.contextmanager
def reading(path):
    """Name the file in a spectrum error, which carries no path of its own."""
    try:
        yield
    except SpectrumError as error:
        raise PlotError(f"{path}: {error}") from None


def limit(name, bound):
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == name and bound in row:
            return float(row[bound])
    raise PlotError(f"{LIMITS}: no '{bound}' limit on row '{name}'")


def read_csv(path, names, labels=()):
    """Numeric columns of a CSV file, by header name, and text columns kept as they are."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: file not found")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise PlotError(f"{path}: can't be read ({error})") from None
    rows = [row for row in rows if any(field.strip() for field in row)]
    if not rows:
        raise PlotError(f"{path}: file is empty")
    header = [field.strip() for field in rows[0]]
    missing = [name for name in (*labels, *names) if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}; the header holds {', '.join(header)}")
    if len(rows) < 3:
        raise PlotError(f"{path}: {len(rows) - 1} data rows, at least 2 are needed")

    # Convert every field that is needed
    columns = {name: [] for name in (*labels, *names)}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise PlotError(f"{path}:{number}: {len(row)} fields under a header of {len(header)}")
        for name in labels:
            columns[name].append(row[header.index(name)].strip())
        for name in names:
            field = row[header.index(name)].strip()
            try:
                value = float(field)
            except ValueError:
                raise PlotError(f"{path}:{number}: '{field}' in column {name} is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: {value} in column {name}")
            columns[name].append(value)
    return {name: np.array(values) for name, values in columns.items()}


def corner_series(path, x_name, y_name):
    """One x, y series a corner from a CSV with a corner column, each corner present and x rising."""
    columns = read_csv(path, (x_name, y_name), labels=("corner",))
    series = {}
    for corner in CORNERS:
        rows = columns["corner"] == corner
        if np.count_nonzero(rows) < 2:
            raise PlotError(f"{path}: {np.count_nonzero(rows)} row(s) at {corner}, at least 2 are needed")
        x = columns[x_name][rows]
        increasing(path, f"{x_name} at {corner}", x)
        series[corner] = (x, columns[y_name][rows])
    unknown = sorted(set(columns["corner"]) - set(CORNERS))
    if unknown:
        raise PlotError(f"{path}: unknown corner {', '.join(unknown)}")
    return series


def increasing(path, name, values):
    steps = np.diff(values)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise PlotError(f"{path}: {name} does not increase at row {index + 1}")


def positive(path, name, values):
    if np.any(values <= 0):
        index = int(np.argmax(values <= 0))
        raise PlotError(f"{path}: {name} is {values[index]:g} at row {index + 1}, a positive value is needed")


# Conversion gain against IF

def gain_curve(sources, corner):
    """Conversion gain in dB against IF, 2 MHz from the gain bench and the ladder from ifbw."""
    table = require_axis(read(sources.file("gain", corner, "gain.dat")), "time")
    progress(f"{corner}: read {table.path} ({len(table)} points)")
    frequency = [abs(F_RF - GAIN_F_LO)]
    with reading(table.path):
        gain = [conversion_gain(table, "rfin", "ifp", "ifn", F_RF, GAIN_F_LO, *GAIN_WINDOW)]
    progress(f"{corner}: {frequency[0] / 1e6:g} MHz IF, {gain[0]:.2f} dB")

    # Measure each ladder step against its own RF pin tone
    options = argparse.Namespace(f_rf=F_RF, lo_above=False, pos="ifp", neg="ifn", rf="rfin",
                                 start=IFBW_WINDOW[0], stop=IFBW_WINDOW[1])
    for step in IFBW_STEPS_MHZ:
        path = sources.file("ifbw", corner, f"ifbw_{step}.dat")
        with reading(path):
            ratio = step_response(path, step * 1e6, options)
        frequency.append(step * 1e6)
        gain.append(20 * math.log10(ratio))
        progress(f"{corner}: {step} MHz IF, {gain[-1]:.2f} dB")

    frequency = np.array(frequency)
    gain = np.array(gain)
    progress(f"{corner}: -3 dB at {bandwidth(frequency[1:], 10 ** (gain[1:] / 20)) / 1e6:.1f} MHz")
    return frequency, gain


def model_gain(path):
    columns = read_csv(path, ("f_if_hz", "gain_db"))
    frequency = columns["f_if_hz"]
    positive(path, "f_if_hz", frequency)
    increasing(path, "f_if_hz", frequency)
    progress(f"read the gain model {path} ({len(frequency)} points)")
    return frequency, columns["gain_db"]


def draw_gain(curves, model, bandwidth_limit):
    figure = Figure(figsize=FIGURE_SIZE, layout="constrained")
    axes = figure.subplots()
    for corner, (frequency, gain) in curves.items():
        axes.plot(frequency / 1e6, gain, marker="o", markersize=4, color=COLOURS[corner], label=corner)
    if model is not None:
        axes.plot(model[0] / 1e6, model[1], color="black", linewidth=1, label="model")
    axes.axvline(bandwidth_limit / 1e6, color="0.3", linestyle="--", linewidth=1,
                 label=f"{bandwidth_limit / 1e6:g} MHz bandwidth limit")
    axes.set_xscale("log")
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_xlim(1, 1000)
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.grid(True, which="major", color="0.9")
    axes.legend(loc="lower left", fontsize="small")
    return figure


# Input reflection

def s11_curve(path):
    """|S11| in dB over the plotted span from one frozen-quad sweep."""
    table = require_axis(read(path), "frequency")
    frequency, s11 = ac_reflection(table, "rfin")
    low, high = S11_SPAN
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise PlotError(
            f"{table.path}: sweep {frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz "
            f"does not cover {low / 1e9:g} to {high / 1e9:g} GHz"
        )
    worst, where = worst_in_band(frequency, s11)
    progress(f"read {table.path}: worst {worst:.2f} dB in the band, at {where / 1e9:.6g} GHz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return frequency[inside], 20 * np.log10(np.abs(s11[inside]))


def s11_curves(sources):
    return {(corner, state): s11_curve(sources.file("s11", corner, f"s11_{state}.dat"))
            for corner in CORNERS for state in S11_STATES}


def draw_s11(curves, s11_limit):
    figure = Figure(figsize=FIGURE_SIZE, layout="constrained")
    axes = figure.subplots()
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
    styles = {"40u": ("-", "quad +40 uA"), "-40u": ("--", "quad -40 uA")}
    for (corner, state), (frequency, s11_db) in curves.items():
        axes.plot(frequency / 1e9, s11_db, linestyle=styles[state][0], linewidth=1.2, color=COLOURS[corner])
    axes.axhline(s11_limit, color="0.3", linestyle=":", linewidth=1.2)

    corners = list(dict.fromkeys(corner for corner, _ in curves))
    handles = [Line2D([], [], color=COLOURS[corner], linewidth=1.2, label=corner) for corner in corners]
    handles += [Line2D([], [], color="0.4", linestyle=style, linewidth=1.2, label=name)
                for style, name in styles.values()]
    handles += [Patch(color="0.9", label="2.400 to 2.4835 GHz"),
                Line2D([], [], color="0.3", linestyle=":", linewidth=1.2, label=f"{s11_limit:g} dB limit")]
    axes.set_xlim(S11_SPAN[0] / 1e9, S11_SPAN[1] / 1e9)
    axes.set_ylim(top=0)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.grid(True, color="0.9")
    axes.legend(handles=handles, loc="lower left", fontsize="small")
    return figure


# Fundamental and IM3 against input power

def power_series(path, span=POWER_SPAN):
    """Model fundamental and IM3 at the IF in dBV against input power per tone in dBm."""
    columns = read_csv(path, ("pin_dbm", "fund_v", "im3_v"))
    pin = columns["pin_dbm"]
    increasing(path, "pin_dbm", pin)
    positive(path, "fund_v", columns["fund_v"])
    positive(path, "im3_v", columns["im3_v"])
    if pin[0] > span[0] or pin[-1] < span[1]:
        raise PlotError(f"{path}: pin_dbm spans {pin[0]:g} to {pin[-1]:g} dBm, "
                        f"{span[0]:g} to {span[1]:g} dBm is needed")
    keep = (pin >= span[0]) & (pin <= span[1])
    progress(f"read the power model {path} ({np.count_nonzero(keep)} points in the span)")
    return pin[keep], 20 * np.log10(columns["fund_v"][keep]), 20 * np.log10(columns["im3_v"][keep])


def transistor_levels(path, pin):
    """Both fundamentals and both IM3 products of one two-tone run, in dBV."""
    table = require_axis(read(path), "time")
    progress(f"read {table.path} ({len(table)} points)")
    with reading(table.path):
        found = levels(table, "ifp", "ifn", *IIP3_TONES, IIP3_F_LO, *IIP3_WINDOW)
    low, high = intercepts(found, pin)
    progress(f"IIP3 at {pin:g} dBm: {low:.2f} dBm low side, {high:.2f} dBm high side")
    return {name: 20 * math.log10(value) for name, value in found.items()}


def compression_curves(path):
    """Transistor gain against input power at each corner, with its 1 dB compression point."""
    curves = {}
    for corner, (pin, gain) in corner_series(path, "pin_dbm", "gain_db").items():
        try:
            point, small = p1db(pin, gain)
        except CompressionError as error:
            raise PlotError(f"{path}: {corner}: {error}") from None
        progress(f"{corner}: {len(pin)} compression points, P1dB {point:.2f} dBm")
        curves[corner] = (pin, gain, point, small - 1)
    return curves


def model_compression(path, span=POWER_SPAN):
    """Model single-tone gain against input power over the plotted span."""
    columns = read_csv(path, ("pin_dbm", "gain_db"))
    pin = columns["pin_dbm"]
    increasing(path, "pin_dbm", pin)
    if pin[0] > span[0] or pin[-1] < span[1]:
        raise PlotError(f"{path}: pin_dbm spans {pin[0]:g} to {pin[-1]:g} dBm, "
                        f"{span[0]:g} to {span[1]:g} dBm is needed")
    keep = (pin >= span[0]) & (pin <= span[1])
    progress(f"read the model gain {path} ({np.count_nonzero(keep)} points in the span)")
    return pin[keep], columns["gain_db"][keep]


def draw_linearity(model, points, compression, model_gains):
    figure = Figure(figsize=TALL_FIGURE_SIZE, layout="constrained")
    axes, lower = figure.subplots(2, 1, sharex=True, height_ratios=[3, 2])
    pin, fund_dbv, im3_dbv = model
    axes.plot(pin, fund_dbv, color="black", linewidth=1)
    axes.plot(pin, im3_dbv, color="black", linewidth=1, linestyle="--")

    # Draw both sides of every run
    groups = {}
    # Colour an extra run by the corner that its folder's name begins with
    for name, power, found in points:
        corner = next((key for key in COLOURS if name == key or name.startswith(key + "_")), None)
        colour = COLOURS.get(corner, "tab:purple")
        groups.setdefault(corner or name, colour)
        axes.plot([power, power], [found["fund_low"], found["fund_high"]], linestyle="none",
                  marker="o", markersize=5, color=colour)
        axes.plot([power, power], [found["im3_low"], found["im3_high"]], linestyle="none",
                  marker="^", markersize=5, color=colour)

    handles = [
        Line2D([], [], color="black", linewidth=1, label="fundamental, model"),
        Line2D([], [], color="black", linewidth=1, linestyle="--", label="IM3, model"),
        Line2D([], [], color="0.4", marker="o", linestyle="none", label="fundamental, transistor"),
        Line2D([], [], color="0.4", marker="^", linestyle="none", label="IM3, transistor"),
    ] + [Patch(color=colour, label=name) for name, colour in groups.items()]
    axes.set_xlim(*POWER_SPAN)
    axes.set_ylabel("Differential IF amplitude (dBV)")
    axes.grid(True, color="0.9")
    axes.legend(handles=handles, loc="lower right", fontsize="small")

    # Draw the single-tone gain of each corner beside the model's
    for corner, (pin, gain) in model_gains.items():
        lower.plot(pin, gain, color=COLOURS[corner], linewidth=1, linestyle="--")
    for corner, (pin, gain, point, level) in compression.items():
        lower.plot(pin, gain, color=COLOURS[corner], linewidth=1.2, marker="o", markersize=4)
        lower.plot([point], [level], color=COLOURS[corner], marker="D", markersize=7, markerfacecolor="none")
    handles = [
        Line2D([], [], color="0.4", linewidth=1.2, marker="o", markersize=4, label="transistor, one tone"),
        Line2D([], [], color="0.4", linewidth=1, linestyle="--", label="model, one tone"),
        Line2D([], [], color="0.4", marker="D", markerfacecolor="none", linestyle="none", label="transistor P1dB"),
    ]
    lower.set_xlabel("Input power (dBm), per tone above")
    lower.set_ylabel("Conversion gain (dB)")
    lower.grid(True, color="0.9")
    lower.legend(handles=handles, loc="lower left", fontsize="small")
    return figure


# Gain against LO drive

def lo_drive_curves(path):
    curves = corner_series(path, "lo_amp_v", "gain_db")
    for corner, (amplitude, gain) in curves.items():
        positive(path, f"lo_amp_v at {corner}", amplitude)
        progress(f"{corner}: {len(amplitude)} LO amplitudes, {gain.min():.2f} to {gain.max():.2f} dB")
    return curves


def draw_lo_drive(curves):
    figure = Figure(figsize=FIGURE_SIZE, layout="constrained")
    axes = figure.subplots()
    for corner, (amplitude, gain) in curves.items():
        axes.plot(amplitude, gain, marker="o", markersize=4, color=COLOURS[corner], label=corner)
    axes.axvline(LO_NOMINAL_V, color="0.3", linestyle=":", linewidth=1.2, label=f"specified {LO_NOMINAL_V:g} V")
    axes.set_xlabel("LO amplitude, peak per side (V)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.grid(True, color="0.9")
    axes.legend(loc="lower right", fontsize="small")
    return figure


# Wake-up

def wakeup_series(path):
    """Logic signals in volts and bias quantities over their final values, against time."""
    table = require_axis(read(path), "time")
    time = table.axis
    progress(f"read {table.path} ({len(table)} points, to {time[-1] * 1e6:.3g} us)")
    final_start = time[-1] - WAKEUP_FINAL
    if final_start <= time[0]:
        raise PlotError(f"{table.path}: the run is shorter than its {WAKEUP_FINAL * 1e6:g} us final window")
    logic = {name: table.real(name) for name in WAKEUP_LOGIC}

    # Normalise each bias quantity to its mean over the final window
    bias = {}
    for name in WAKEUP_BIAS:
        values = table.real(name)
        final = final_value(time, values, final_start, time[-1])
        if final == 0 or abs(final) < 1e-9 * np.max(np.abs(values)):
            raise PlotError(f"{table.path}: final value of {name} is {final:.3g}, so it can't be normalised")
        bias[name] = values / final

    enable = enable_time(table, "en")
    ready = enable_time(table, "ready")
    progress(f"EN rises at {enable * 1e9:.1f} ns, READY {(ready - enable) * 1e9:.0f} ns later")
    return time, logic, bias, enable


def draw_wakeup(time, logic, bias, enable):
    figure = Figure(figsize=FIGURE_SIZE, layout="constrained")
    top, bottom = figure.subplots(2, 1, sharex=True, height_ratios=[1, 2])
    microseconds = time * 1e6
    top.plot(microseconds, logic["en"], color="0.75", linewidth=3, label="EN")
    top.plot(microseconds, logic["fc"], color="tab:orange", linewidth=1.2, label="FC")
    top.plot(microseconds, logic["ready"], color="tab:purple", linewidth=1.2, linestyle="--", label="READY")
    top.set_ylabel("Voltage (V)")
    top.grid(True, color="0.9")
    top.legend(loc="center right", fontsize="small")

    colours = {"gm_p": "tab:blue", "gm_n": "tab:cyan", "quad_sum": "tab:green", "quad_cm": "tab:red"}
    for name in WAKEUP_BIAS:
        bottom.plot(microseconds, bias[name], linewidth=1.2, color=colours[name], label=name)
    check = (enable + WAKEUP_CHECK) * 1e6
    bottom.axvline(check, color="0.3", linestyle=":", linewidth=1.2, label="1 us after EN")
    bottom.set_xlim(microseconds[0], microseconds[-1])
    bottom.set_xlabel("Time (us)")
    bottom.set_ylabel("Fraction of final value")
    bottom.grid(True, color="0.9")
    bottom.legend(loc="lower right", fontsize="small")
    return figure


# Output

def check_size(path, size_limit=SIZE_LIMIT):
    """Refuse a plot over the size limit, removing it so that it is never committed."""
    size = os.path.getsize(path)
    if size > size_limit:
        os.remove(path)
        raise PlotError(f"{path}: {size} bytes, over the limit of {size_limit} bytes, so it was removed")
    return size


def png_text(path):
    with Image.open(path) as image:
        image.load()
        return dict(image.text)


def save(figure, path, metadata):
    figure.savefig(path, dpi=DPI, metadata=metadata)

    # Store the plot with a palette, which keeps its lines and text and makes the file about a third
    with Image.open(path) as image:
        palette = image.convert("RGB").quantize(colors=PALETTE_COLOURS)
    info = PngInfo()
    for key, value in metadata.items():
        info.add_text(key, value)
    palette.save(path, pnginfo=info, optimize=True)
    size = check_size(path)
    text = png_text(path)
    for key, value in metadata.items():
        if text.get(key) != value:
            raise PlotError(f"{path}: text chunk {key} was not written")
    progress(f"wrote {path} ({size / 1000:.0f} kB)")


def bench_folder(text):
    target, separator, folder = text.partition("=")
    bench, _, corner = target.partition(":")
    if not separator or not folder or bench not in BENCHES or corner not in CORNERS:
        raise argparse.ArgumentTypeError(
            f"'{text}' is not BENCH:CORNER=FOLDER with a bench of {', '.join(BENCHES)} "
            f"and a corner of {', '.join(CORNERS)}"
        )
    return (bench, corner), folder


def extra_run(text):
    folder, separator, power = text.rpartition(":")
    try:
        value = float(power)
    except ValueError:
        value = math.nan
    if not separator or not folder or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not FOLDER:PIN with PIN in dBm")
    return folder, value


def corner_file(text):
    corner, separator, path = text.partition("=")
    if not separator or corner not in CORNERS or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=CSV with a corner of {', '.join(CORNERS)}")
    return corner, path


def main(argv=None):
    parse = argparse.ArgumentParser(description="Datasheet plots from the bench folders of a signoff run.")
    parse.add_argument("--run", default="build/signoff/moomix/spec",
                       help="the run's spec folder, holding BENCH/CORNER/ (default build/signoff/moomix/spec)")
    parse.add_argument("--out", default="doc", help="folder for the PNG files (default doc)")
    parse.add_argument("--bench-folder", type=bench_folder, action="append", default=[],
                       metavar="BENCH:CORNER=FOLDER",
                       help="read one bench at one corner from FOLDER, e.g. a signoff sim run's spec/s11/tt")
    parse.add_argument("--model-gain", metavar="CSV", help="model gain curve, columns f_if_hz,gain_db")
    parse.add_argument("--model-power", metavar="CSV",
                       help="model fundamental and IM3, columns pin_dbm,fund_v,im3_v, covering -40 to 0 dBm")
    parse.add_argument("--iip3-extra", type=extra_run, action="append", default=[], metavar="FOLDER:PIN",
                       help="another iip3 run, FOLDER holding its iip3.dat and PIN its power per tone in dBm")
    parse.add_argument("--compression", metavar="CSV",
                       help="transistor compression sweep (make compression), columns corner,pin_dbm,gain_db")
    parse.add_argument("--model-corner", type=corner_file, action="append", default=[], metavar="CORNER=CSV",
                       help="model power sweep at another corner, drawn in the gain panel of the linearity plot")
    parse.add_argument("--lo-drive", metavar="CSV", help="gain against LO amplitude (make lo-drive), "
                       "columns corner,lo_amp_v,gain_db")
    parse.add_argument("--only", nargs="+", choices=PLOTS, help="draw only these plots")
    options = parse.parse_args(argv)
    chosen = options.only or PLOTS
    if "linearity" in chosen and not (options.model_power and options.compression):
        parse.error("the linearity plot needs --model-power and --compression")
    if "lo_drive" in chosen and not options.lo_drive:
        parse.error("the lo_drive plot needs --lo-drive")

    def plot():
        sources = Sources(options.run, options.bench_folder)
        drawings = []

        # Read and check every input before any file is written
        if "gain" in chosen:
            sources.used = []
            curves = {corner: gain_curve(sources, corner) for corner in CORNERS}
            model = model_gain(options.model_gain) if options.model_gain else None
            arguments = (curves, model, limit("if_bw", "min") * 1e6)
            drawings.append(("plot_gain_if.png", draw_gain, arguments, sources.elsewhere(), [options.model_gain], []))
        if "s11" in chosen:
            sources.used = []
            arguments = (s11_curves(sources), limit("s11", "max"))
            drawings.append(("plot_s11.png", draw_s11, arguments, sources.elsewhere(), [], []))
        if "linearity" in chosen:
            sources.used = []
            model = power_series(options.model_power)
            points = []
            for corner in CORNERS:
                found = transistor_levels(sources.file("iip3", corner, "iip3.dat"), IIP3_PIN_DBM)
                points.append((corner, IIP3_PIN_DBM, found))
            extra = []
            for folder, power in options.iip3_extra:
                path = os.path.abspath(os.path.join(folder, "iip3.dat"))
                points.append((os.path.basename(os.path.normpath(folder)), power, transistor_levels(path, power)))
                extra.append(folder)
            compression = compression_curves(options.compression)
            model_gains = {"tt": model_compression(options.model_power)}
            model_gains.update({corner: model_compression(path) for corner, path in options.model_corner})
            arguments = (model, points, compression, model_gains)
            drawings.append(("plot_linearity.png", draw_linearity, arguments, sources.elsewhere() + extra,
                             [options.model_power, *(path for _, path in options.model_corner)],
                             [options.compression]))
        if "wakeup" in chosen:
            sources.used = []
            arguments = wakeup_series(sources.file("startup", "tt", "startup.dat"))
            drawings.append(("plot_wakeup.png", draw_wakeup, arguments, sources.elsewhere(), [], []))
        if "lo_drive" in chosen:
            drawings.append(("plot_lo_drive.png", draw_lo_drive, (lo_drive_curves(options.lo_drive),), [], [],
                             [options.lo_drive]))

        # Draw, then check each file
        os.makedirs(options.out, exist_ok=True)
        for name, draw, arguments, elsewhere, models, sweeps in drawings:
            metadata = {"Software": f"{GENERATOR}, matplotlib {matplotlib.__version__}",
                        "Source": os.path.normpath(options.run)}
            notes = []
            if elsewhere:
                notes.append("Bench folders outside the run: " + ", ".join(map(os.path.normpath, elsewhere)))
            if any(models):
                notes.append("Model: " + ", ".join(path for path in models if path))
            if sweeps:
                notes.append("Transistor sweep: " + ", ".join(sweeps))
            if notes:
                metadata["Comment"] = "\n".join(notes)
            save(draw(*arguments), os.path.join(options.out, name), metadata)

    run(plot)


if __name__ == "__main__":
    main()
