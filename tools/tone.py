"""Amplitude and phase of one tone of a transient"""

import argparse
import math

from figures import differential, emit, progress, quantity, run
from spectrum import Spectrum, base_frequency, products
from wrdata import read


def main(argv=None):
    parse = argparse.ArgumentParser(description="Amplitude and phase of one tone of a transient.")
    parse.add_argument("file")
    parse.add_argument("--signal", required=True, help="column, e.g. ifp")
    parse.add_argument("--minus", help="column subtracted from the signal, e.g. ifn")
    parse.add_argument("--freq", required=True, type=quantity, help="tone to measure, Hz")
    parse.add_argument("--tones", nargs="+", type=quantity, default=[], help="input tones, Hz")
    parse.add_argument("--carrier", type=quantity, help="LO frequency, Hz")
    parse.add_argument("--order", type=int, default=3)
    parse.add_argument("--start", required=True, type=quantity)
    parse.add_argument("--stop", required=True, type=quantity)
    options = parse.parse_args(argv)

    def measure():
        table = read(options.file)
        carriers = [options.carrier] if options.carrier else []
        base = base_frequency([options.freq] + options.tones + carriers)
        spectrum = Spectrum(table.axis, differential(table, options.signal, options.minus),
                            base, options.start, options.stop)
        progress(f"{spectrum.periods} periods of {base:.6g} Hz on {spectrum.points} points")
        expected = products(options.tones, carriers, options.order, spectrum.nyquist) if options.tones else []
        tone = spectrum.tone(options.freq, expected)
        emit("amplitude", tone.amplitude)
        emit("phase_deg", math.degrees(tone.phase))
        emit("margin_db", tone.margin_db)

    run(measure)


if __name__ == "__main__":
    main()
