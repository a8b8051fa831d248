"""Input reflection S11"""

import math

import numpy as np

from figures import MeasureError, emit, parser, progress, quantity, require_axis, run
from spectrum import Spectrum, base_frequency, products
from wrdata import read

BAND = (2.400e9, 2.4835e9)


def reflection(pin, drive):
    """S11 from the pin voltage and the EMF of the source behind 50 ohm.

    The pin sees drive * Zin / (Zin + 50), so 2 * pin / drive - 1 equals
    (Zin - 50) / (Zin + 50).
    """
    return 2 * pin / drive - 1


def ac_reflection(table, node, source=None, drive=1.0):
    pin = table[node]
    if not np.iscomplexobj(pin):
        raise MeasureError(f"{table.path}: column '{node}' is real; write the complex .ac vector itself")
    if source:
        drive = table[source]
        if np.any(drive == 0):
            raise MeasureError(f"{table.path}: source column '{source}' is zero")
    elif drive == 0:
        raise MeasureError("source amplitude is zero")
    return table.axis, reflection(pin, drive)


def worst_in_band(frequency, s11, low=BAND[0], high=BAND[1]):
    """Largest |S11| in dB over the band, band edges included by interpolation."""
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(
            f"sweep {frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz does not cover "
            f"{low:.6g} Hz to {high:.6g} Hz"
        )
    inside = (frequency > low) & (frequency < high)
    edges = np.interp([low, high], frequency, s11.real) + 1j * np.interp([low, high], frequency, s11.imag)
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.abs(np.concatenate([edges[:1], s11[inside], edges[1:]]))
    worst = int(np.argmax(values))
    return 20 * math.log10(values[worst]), points[worst]


def tran_reflection(table, node, source, f_rf, f_lo, start, stop):
    """S11 at one frequency from the pin and source tones of a transient."""
    base = base_frequency([f_rf, f_lo])
    expected = None
    tones = []
    for column in (node, source):
        spectrum = Spectrum(table.axis, table.real(column), base, start, stop)
        if expected is None:
            expected = products([f_rf], [f_lo], 3, spectrum.nyquist)
        tones.append(spectrum.tone(f_rf, expected))
    pin, drive = (tone.amplitude * np.exp(1j * tone.phase) for tone in tones)
    return 20 * math.log10(abs(reflection(pin, drive)))


def main(argv=None):
    parse = parser(
        "Worst S11 over the 2.400 to 2.4835 GHz band from .ac sweeps, "
        "one file a frozen quad state. The source drives the pin through 50 ohm."
    )
    parse.add_argument("files", nargs="+", help="wrdata .ac sweeps")
    parse.add_argument("--node", default="rfin", help="RF pin column (default rfin)")
    drive = parse.add_mutually_exclusive_group()
    drive.add_argument("--source", help="column of the source EMF (the node between the source and 50 ohm)")
    drive.add_argument("--vs", type=quantity, default=1.0, help="ac amplitude of the source (default 1)")
    parse.add_argument("--fmin", type=quantity, default=BAND[0], help="band start, Hz")
    parse.add_argument("--fmax", type=quantity, default=BAND[1], help="band stop, Hz")
    tran = parse.add_argument_group("transient S11, printed as s11_tran_db")
    tran.add_argument("--tran", help="wrdata transient with the LO running")
    tran.add_argument("--tran-source", default="rfsrc", help="source EMF column (default rfsrc)")
    tran.add_argument("--f-rf", type=quantity, help="RF frequency, Hz")
    tran.add_argument("--f-lo", type=quantity, help="LO frequency, Hz")
    tran.add_argument("--start", type=quantity, help="window start, s")
    tran.add_argument("--stop", type=quantity, help="window stop, s")
    options = parse.parse_args(argv)
    if options.tran and None in (options.f_rf, options.f_lo, options.start, options.stop):
        parse.error("--tran needs --f-rf, --f-lo, --start and --stop")

    def measure():
        if options.fmax <= options.fmin:
            raise MeasureError("the band is empty")
        worst = -math.inf
        for path in options.files:
            table = require_axis(read(path), "frequency")
            frequency, s11 = ac_reflection(table, options.node, options.source, options.vs)
            value, where = worst_in_band(frequency, s11, options.fmin, options.fmax)
            progress(f"{table.path}: worst {value:.2f} dB at {where / 1e9:.6g} GHz")
            worst = max(worst, value)
        tran_value = None
        if options.tran:
            table = require_axis(read(options.tran), "time")
            tran_value = tran_reflection(table, options.node, options.tran_source,
                                         options.f_rf, options.f_lo, options.start, options.stop)
        emit("s11_db", worst)
        if tran_value is not None:
            emit("s11_tran_db", tran_value)

    run(measure)


if __name__ == "__main__":
    main()
