"""DSB noise figure estimate"""

import math
import re

from figures import MeasureError, add_lo_window, emit, parser, progress, quantity, run
from gain import conversion_gain
from wrdata import read, resolve

SOURCE_OHMS = 50.0


def logged(path, names):
    """Last value printed as 'name = number' in an ngspice log, for each name."""
    path = resolve(path)
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise MeasureError(f"{path} has no line '{name} = number'")
        try:
            value = float(found[-1])
        except ValueError:
            raise MeasureError(f"{path}: '{name} = {found[-1]}' is not a number")
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{path}: {name} = {value} is not a positive number")
        values[name] = value
    return values


def dsb_noise_factor(rf_factor, if_noise, source_kt, gain_db):
    """Noise factor of the RF stage plus the IF noise referred to both sidebands of the source.

    The matched source puts kT R on the pin in each sideband, and both sidebands reach the IF
    with the pin-to-IF conversion gain.
    """
    gain = 10 ** (gain_db / 20)
    return rf_factor + if_noise / (2 * source_kt * SOURCE_OHMS * gain ** 2)


def main(argv=None):
    parse = parser("DSB noise figure from frozen-quad .noise runs and a conversion gain run.")
    parse.add_argument("file", help="wrdata transient for the conversion gain")
    parse.add_argument("--log", default="run.log", help="ngspice log with rf_noise_factor, if_noise_v2hz and source_kt")
    parse.add_argument("--rf", default="rfin", help="RF pin column (default rfin)")
    parse.add_argument("--f-rf", required=True, type=quantity, help="RF frequency, Hz")
    add_lo_window(parse)
    options = parse.parse_args(argv)

    def measure():
        values = logged(options.log, ["rf_noise_factor", "if_noise_v2hz", "source_kt"])
        table = read(options.file)
        gain_db = conversion_gain(table, options.rf, "ifp", "ifn", options.f_rf, options.f_lo,
                                  options.start, options.stop)
        progress(f"RF stage factor {values['rf_noise_factor']:.4g}, IF noise {values['if_noise_v2hz']:.4g} V2/Hz, "
                 f"gain {gain_db:.3f} dB")
        factor = dsb_noise_factor(values["rf_noise_factor"], values["if_noise_v2hz"], values["source_kt"], gain_db)
        emit("nf_rf_db", 10 * math.log10(values["rf_noise_factor"]))
        emit("nf_dsb_db", 10 * math.log10(factor))

    run(measure)


if __name__ == "__main__":
    main()
