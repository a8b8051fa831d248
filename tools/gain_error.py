"""Conversion gain after wake-up against the settled gain"""

from figures import MeasureError, add_lo_window, emit, parser, progress, quantity, require_axis, run
from gain import add_columns, conversion_gain
from wrdata import read


def main(argv=None):
    parse = parser("Conversion gain over a window after wake-up and over a later, settled window, and their difference.")
    parse.add_argument("file", help="wrdata transient")
    add_columns(parse)
    add_lo_window(parse)
    parse.add_argument("--settled", required=True, nargs=2, type=quantity, metavar=("START", "STOP"),
                       help="settled window, s, which must start at or after the first window's stop")
    options = parse.parse_args(argv)

    def measure():
        settled_start, settled_stop = options.settled
        if options.stop <= options.start or settled_stop <= settled_start:
            raise MeasureError("a window is empty")
        if settled_start < options.stop:
            raise MeasureError(f"the settled window starts at {settled_start:.6g} s, "
                               f"before the first window ends at {options.stop:.6g} s")
        table = require_axis(read(options.file), "time")
        progress(f"read {table.path} ({len(table)} points)")

        # Measure both windows before printing
        progress(f"first window {options.start:.6g} s to {options.stop:.6g} s")
        first = conversion_gain(table, options.rf, options.pos, options.neg,
                                options.f_rf, options.f_lo, options.start, options.stop)
        progress(f"settled window {settled_start:.6g} s to {settled_stop:.6g} s")
        settled = conversion_gain(table, options.rf, options.pos, options.neg,
                                  options.f_rf, options.f_lo, settled_start, settled_stop)

        emit("ready_gain_db", first)
        emit("settled_gain_db", settled)
        emit("gain_error_db", abs(first - settled))

    run(measure)


if __name__ == "__main__":
    main()
