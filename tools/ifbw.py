"""IF bandwidth"""


import numpy as np

from figures import MeasureError, differential, emit, parser, progress, quantity, require_axis, run
from spectrum import Spectrum, base_frequency, products
from wrdata import read


def bandwidth(frequency, amplitude, drop_db=3.0):
    """Frequency where the response first falls drop_db below the first point.

    Between the two bracketing points the response in dB is taken as linear
    in log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    amplitude = np.abs(np.asarray(amplitude))
    if len(frequency) < 2:
        raise MeasureError(f"{len(frequency)} IF point(s), at least 2 are needed")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"IF frequencies are not positive and increasing: {frequency.tolist()}")
    if np.any(amplitude <= 0):
        raise MeasureError("an IF amplitude is zero")

    # Find the first point below the drop
    relative = 20 * np.log10(amplitude / amplitude[0])
    below = np.nonzero(relative <= -drop_db)[0]
    if len(below) == 0:
        raise MeasureError(
            f"no point falls {drop_db:g} dB below the {frequency[0] / 1e6:.6g} MHz response "
            f"(lowest {relative.min():.2f} dB at {frequency[np.argmin(relative)] / 1e6:.6g} MHz)"
        )
    after = below[0]
    before = after - 1

    # Interpolate on a log axis
    fraction = (-drop_db - relative[before]) / (relative[after] - relative[before])
    log_f = np.log(frequency[before]) + fraction * (np.log(frequency[after]) - np.log(frequency[before]))
    return float(np.exp(log_f))


def table_response(path, column=None):
    table = read(path)
    name = column or (table.names[1] if len(table.names) > 1 else None)
    if name is None:
        raise MeasureError(f"{table.path}: no amplitude column")
    return table.axis, table[name]


def step_response(path, f_if, options):
    """IF amplitude of one LO step, over the given window."""
    table = require_axis(read(path), "time")
    f_lo = options.f_rf - f_if if not options.lo_above else options.f_rf + f_if
    base = base_frequency([options.f_rf, f_lo])
    spectrum = Spectrum(table.axis, differential(table, options.pos, options.neg),
                        base, options.start, options.stop)
    expected = products([options.f_rf], [f_lo], 3, spectrum.nyquist)
    amplitude = spectrum.tone(f_if, expected).amplitude
    if options.rf:
        pin = Spectrum(table.axis, table.real(options.rf), base, options.start, options.stop)
        amplitude /= pin.tone(options.f_rf, expected).amplitude
    return amplitude


def main(argv=None):
    parse = parser(
        "IF -3 dB bandwidth from a ladder of IF responses, "
        "given as a table (if_hz amplitude) or as one transient a step."
    )
    parse.add_argument("--table", help="wrdata-style table: IF in Hz, then amplitude")
    parse.add_argument("--column", help="amplitude column of the table (default the second)")
    parse.add_argument("--step", nargs=2, action="append", metavar=("IF_HZ", "FILE"),
                       help="one transient a step, in increasing IF")
    parse.add_argument("--f-rf", type=quantity, default=2.44e9, help="RF frequency of the steps, Hz")
    parse.add_argument("--lo-above", action="store_true", help="LO lies above the RF (default below)")
    parse.add_argument("--pos", default="ifp", help="positive IF column (default ifp)")
    parse.add_argument("--neg", default="ifn", help="negative IF column (default ifn)")
    parse.add_argument("--rf", help="RF pin column; divides each IF amplitude by the RF pin tone")
    parse.add_argument("--start", type=quantity, help="window start of every step, s")
    parse.add_argument("--stop", type=quantity, help="window stop of every step, s")
    options = parse.parse_args(argv)
    if bool(options.table) == bool(options.step):
        parse.error("give either --table or --step")
    if options.step and (options.start is None or options.stop is None):
        parse.error("--step needs --start and --stop")
    try:
        steps = [(quantity(text), path) for text, path in options.step or []]
    except Exception as error:
        parse.error(str(error))

    def measure():
        if options.table:
            frequency, amplitude = table_response(options.table, options.column)
        else:
            frequency, amplitude = [], []
            for f_if, path in steps:
                amplitude.append(step_response(path, f_if, options))
                frequency.append(f_if)
                progress(f"{f_if / 1e6:.6g} MHz: {amplitude[-1]:.4g}")
        result = bandwidth(frequency, amplitude)
        emit("if_bw_mhz", result / 1e6)

    run(measure)


if __name__ == "__main__":
    main()
