"""LO feedthrough to the RF pin"""

import math

from figures import add_lo_window, emit, parser, progress, run
from spectrum import Spectrum, base_frequency, products
from wrdata import read

SOURCE_OHMS = 50.0


def feedthrough_dbm(table, node, f_lo, start, stop):
    """LO power delivered into the 50 ohm source at the RF pin, in dBm."""
    spectrum = Spectrum(table.axis, table.real(node), base_frequency([f_lo]), start, stop)
    expected = products([], [f_lo], 3, spectrum.nyquist)
    tone = spectrum.tone(f_lo, expected)
    progress(f"LO at the pin {tone.amplitude * 1e6:.4g} uV ({tone.margin_db:.0f} dB over floor)")
    return 10 * math.log10(tone.amplitude ** 2 / (2 * SOURCE_OHMS) / 1e-3)


def main(argv=None):
    parse = parser("LO power at the RF pin.")
    parse.add_argument("file", help="wrdata transient")
    parse.add_argument("--node", default="rfin", help="RF pin column (default rfin)")
    add_lo_window(parse)
    options = parse.parse_args(argv)

    def measure():
        table = read(options.file)
        emit("lo_feedthrough_dbm", feedthrough_dbm(table, options.node, options.f_lo, options.start, options.stop))

    run(measure)


if __name__ == "__main__":
    main()
