"""Two-tone IIP3"""

import math

from figures import MeasureError, add_lo_window, differential, emit, parser, progress, quantity, require_axis, run
from spectrum import Spectrum, base_frequency, products
from wrdata import read


def levels(table, positive, negative, f1, f2, f_lo, start, stop):
    """IF amplitudes of both fundamentals and both IM3 products.

    The lower IM3 product (2 f1 - f2) is paired with f1, the upper (2 f2 - f1)
    with f2, each taken at the IF.
    """
    if not f1 < f2:
        raise MeasureError(f"f1 ({f1:.9g} Hz) must lie below f2 ({f2:.9g} Hz)")
    frequencies = {
        "fund_low": abs(f1 - f_lo),
        "fund_high": abs(f2 - f_lo),
        "im3_low": abs(2 * f1 - f2 - f_lo),
        "im3_high": abs(2 * f2 - f1 - f_lo),
    }
    if len(set(frequencies.values())) < 4 or min(frequencies.values()) == 0:
        raise MeasureError(f"IF products overlap or fall at DC: {frequencies}")

    # Transform the differential IF
    base = base_frequency([f1, f2, f_lo])
    spectrum = Spectrum(table.axis, differential(table, positive, negative), base, start, stop)
    expected = products([f1, f2], [f_lo], 3, spectrum.nyquist)
    progress(f"{spectrum.periods} period(s) of {base / 1e6:.6g} MHz on {spectrum.points} points")

    # Measure the four tones
    found = {}
    for name, frequency in frequencies.items():
        tone = spectrum.tone(frequency, expected)
        progress(
            f"{name} at {frequency / 1e6:.6g} MHz: {20 * math.log10(tone.amplitude):.2f} dBV, "
            f"{tone.margin_db:.0f} dB over floor"
        )
        found[name] = tone.amplitude
    return found


def intercepts(found, p_in):
    """Input intercept of each side, in the units of the input power."""
    def side(fundamental, product):
        return p_in + 10 * math.log10(found[fundamental] / found[product])

    return side("fund_low", "im3_low"), side("fund_high", "im3_high")


def slope(first, second, p_first, p_second, name):
    if p_first == p_second:
        raise MeasureError("the two runs have the same input power")
    return 20 * math.log10(second[name] / first[name]) / (p_second - p_first)


def main(argv=None):
    parse = parser(
        "Two-tone IIP3 at the differential IF. "
        "The input power is the available power of the 50 ohm source, per tone."
    )
    parse.add_argument("file", help="wrdata transient")
    parse.add_argument("--pin", required=True, type=float, help="input power per tone, dBm")
    parse.add_argument("--second", nargs=2, metavar=("FILE", "PIN"),
                       help="a run at another input power, for the IM3 slope")
    parse.add_argument("--pos", default="ifp", help="positive IF column (default ifp)")
    parse.add_argument("--neg", default="ifn", help="negative IF column (default ifn)")
    parse.add_argument("--f1", required=True, type=quantity, help="lower tone, Hz")
    parse.add_argument("--f2", required=True, type=quantity, help="upper tone, Hz")
    add_lo_window(parse)
    options = parse.parse_args(argv)

    def measure_file(path):
        table = require_axis(read(path), "time")
        progress(f"read {table.path} ({len(table)} points)")
        return levels(table, options.pos, options.neg, options.f1, options.f2,
                      options.f_lo, options.start, options.stop)

    def measure():
        found = measure_file(options.file)
        second = None
        if options.second:
            path, text = options.second
            try:
                p_second = float(text)
            except ValueError:
                raise MeasureError(f"input power '{text}' is not a number") from None
            second = measure_file(path)

        # Print only once every run has been measured
        low, high = intercepts(found, options.pin)
        emit("iip3_low_dbm", low)
        emit("iip3_high_dbm", high)
        emit("iip3_dbm", min(low, high))
        if second:
            emit("im3_slope_low", slope(found, second, options.pin, p_second, "im3_low"))
            emit("im3_slope_high", slope(found, second, options.pin, p_second, "im3_high"))

    run(measure)


if __name__ == "__main__":
    main()
