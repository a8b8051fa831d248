"""Start-up settling error"""

import re

import numpy as np

from figures import MeasureError, emit, parser, progress, quantity, require_axis, run
from wrdata import read


def enable_time(table, column):
    """First rising crossing of half the enable signal's swing."""
    values = table.real(column)
    threshold = 0.5 * (values.min() + values.max())
    if values.max() - values.min() <= 0:
        raise MeasureError(f"enable column '{column}' never moves")
    rising = np.nonzero((values[:-1] < threshold) & (values[1:] >= threshold))[0]
    if len(rising) == 0:
        raise MeasureError(f"enable column '{column}' never rises")
    index = rising[0]
    time = table.axis
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def final_value(time, values, start, stop):
    """Time average over a window of a non-uniformly stepped signal."""
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    samples = np.interp(grid, time, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


def settling_error(time, values, check, final_start, final_stop):
    """Error at the check time as a percent of the final value."""
    if check < time[0] or check > time[-1]:
        raise MeasureError(f"check time {check:.6g} s lies outside the data ({time[0]:.6g} s to {time[-1]:.6g} s)")
    if final_stop <= final_start:
        raise MeasureError("the final window is empty")
    if check >= final_start:
        raise MeasureError(f"check time {check:.6g} s lies inside the final window from {final_start:.6g} s")
    final = final_value(time, values, final_start, final_stop)
    if final == 0 or abs(final) < 1e-9 * np.max(np.abs(values)):
        raise MeasureError(f"final value {final:.3g} is zero, so no percentage exists")
    return 100 * (np.interp(check, time, values) - final) / final


def worst(errors):
    """The error of largest magnitude, returned as a magnitude."""
    return max(abs(error) for error in errors)


def label(signal):
    return re.sub(r"[^0-9a-z]+", "_", signal.lower()).strip("_")


def main(argv=None):
    parse = parser(
        "Settling error of start-up signals at a check time after enable, "
        "as a percent of the mean over the final window."
    )
    parse.add_argument("file", help="wrdata transient")
    enable = parse.add_mutually_exclusive_group(required=True)
    enable.add_argument("--enable", type=quantity, help="enable time, s")
    enable.add_argument("--enable-column", help="enable signal column; its first rise is used")
    parse.add_argument("--after", type=quantity, default=1e-6, help="check time after enable, s (default 1u)")
    parse.add_argument("--final", type=quantity, default=0.5e-6,
                       help="final window, s, ending at the last point (default 0.5u)")
    parse.add_argument("--group", nargs="+", action="append", required=True,
                       metavar=("FIGURE", "SIGNAL"),
                       help="figure name, then its signals (a column, or label=column); "
                       "the figure is the largest error magnitude in the group")
    options = parse.parse_args(argv)
    for group in options.group:
        if len(group) < 2:
            parse.error(f"group {group[0]} has no signals")

    def measure():
        table = require_axis(read(options.file), "time")
        time = table.axis
        progress(f"read {table.path} ({len(table)} points, to {time[-1]:.6g} s)")
        start = options.enable if options.enable is not None else enable_time(table, options.enable_column)
        check = start + options.after
        final_stop = time[-1]
        final_start = final_stop - options.final
        progress(f"enable {start:.6g} s, check {check:.6g} s, final {final_start:.6g} s to {final_stop:.6g} s")

        # Measure every signal before printing
        results = []
        for figure, *signals in options.group:
            errors = []
            for signal in signals:
                name, _, column = signal.rpartition("=")
                name = name or label(column)
                error = settling_error(time, table.real(column), check, final_start, final_stop)
                errors.append((name, error))
            results.append((figure, errors))
        names = [figure for figure, _ in results] + [f"{name}_error_pct" for _, errors in results for name, _ in errors]
        if len(set(names)) < len(names):
            raise MeasureError(f"figure names repeat: {', '.join(names)}")

        for figure, errors in results:
            for name, error in errors:
                emit(f"{name}_error_pct", error)
            emit(figure, worst(error for _, error in errors))

    run(measure)


if __name__ == "__main__":
    main()
