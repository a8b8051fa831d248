"""Conversion gain"""

import math

from figures import add_lo_window, differential, emit, parser, progress, quantity, require_axis, run
from spectrum import Spectrum, base_frequency, products
from wrdata import read


def tones(table, rf, positive, negative, f_rf, f_lo, start, stop):
    """Differential IF spectrum, its IF tone and the RF pin tone over one window."""
    f_if = abs(f_rf - f_lo)
    base = base_frequency([f_rf, f_lo])

    # Transform the IF and the RF pin over the same window
    output = Spectrum(table.axis, differential(table, positive, negative), base, start, stop)
    pin = Spectrum(table.axis, table.real(rf), base, start, stop)
    expected = products([f_rf], [f_lo], 3, output.nyquist)
    progress(f"{output.periods} period(s) of {base / 1e6:.6g} MHz on {output.points} points")

    # Measure both tones
    if_tone = output.tone(f_if, expected)
    rf_tone = pin.tone(f_rf, expected)
    progress(
        f"IF {if_tone.amplitude * 1e3:.4g} mV at {f_if / 1e6:.6g} MHz ({if_tone.margin_db:.0f} dB over floor), "
        f"RF {rf_tone.amplitude * 1e3:.4g} mV at {f_rf / 1e9:.6g} GHz ({rf_tone.margin_db:.0f} dB over floor)"
    )
    return output, if_tone, rf_tone


def conversion_gain(table, rf, positive, negative, f_rf, f_lo, start, stop):
    """Gain in dB from the RF pin tone to the differential IF tone."""
    _, if_tone, rf_tone = tones(table, rf, positive, negative, f_rf, f_lo, start, stop)
    return 20 * math.log10(if_tone.amplitude / rf_tone.amplitude)


def stage_tone(table, stage, f_rf, f_lo, start, stop):
    """The RF tone at a node inside the chain, over the same window as tones()."""
    node = Spectrum(table.axis, table.real(stage), base_frequency([f_rf, f_lo]), start, stop)
    tone = node.tone(f_rf, products([f_rf], [f_lo], 3, node.nyquist))
    progress(f"{stage} {tone.amplitude * 1e3:.4g} mV at {f_rf / 1e9:.6g} GHz ({tone.margin_db:.0f} dB over floor)")
    return tone


def add_columns(parse):
    """The RF pin and IF columns and the RF frequency, which every gain reading takes."""
    parse.add_argument("--rf", default="rfin", help="RF pin column (default rfin)")
    parse.add_argument("--pos", default="ifp", help="positive IF column (default ifp)")
    parse.add_argument("--neg", default="ifn", help="negative IF column (default ifn)")
    parse.add_argument("--f-rf", required=True, type=quantity, help="RF frequency, Hz")


def main(argv=None):
    parse = parser("Conversion gain from the RF pin to the differential IF.")
    parse.add_argument("file", help="wrdata transient")
    add_columns(parse)
    parse.add_argument("--stage", help="an RF node inside the chain, whose RF tone over the RF pin's is printed as stage_gain_db")
    add_lo_window(parse)
    options = parse.parse_args(argv)

    def measure():
        table = require_axis(read(options.file), "time")
        progress(f"read {table.path} ({len(table)} points)")
        _, if_tone, rf_tone = tones(table, options.rf, options.pos, options.neg,
                                    options.f_rf, options.f_lo, options.start, options.stop)
        emit("conv_gain_db", 20 * math.log10(if_tone.amplitude / rf_tone.amplitude))
        if options.stage:
            node = stage_tone(table, options.stage, options.f_rf, options.f_lo, options.start, options.stop)
            emit("stage_gain_db", 20 * math.log10(node.amplitude / rf_tone.amplitude))

    run(measure)


if __name__ == "__main__":
    main()
