"""Model sweeps against input power and IF frequency"""

import argparse
import csv
import json
import math
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

from figures import MeasureError, progress, run  # noqa: E402
from simulate import need, pin_amplitude, run_bench  # noqa: E402

F_LO = 2.43e9
TONES = (2.45e9, 2.46e9)
SINGLE = 2.44e9
POWERS = [-40 + 2 * step for step in range(21)]
IF_FREQUENCIES = [1e6, 2e6, 5e6, 10e6, 20e6, 40e6, 60e6, 80e6, 100e6, 120e6, 150e6, 180e6,
                  200e6, 250e6, 300e6, 400e6, 500e6]


def load(path):
    try:
        parameters = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}")
    if not isinstance(parameters, dict) or not parameters:
        raise MeasureError(f"{path}: no parameters")
    return parameters


def dbv(value):
    return 20 * math.log10(value)


def power_sweep(parameters, work):
    """Single-tone gain, and two-tone fundamental and IM3, from -40 to 0 dBm a tone."""
    rows = []
    for power in POWERS:
        amplitude = pin_amplitude(power)
        figures, _ = run_bench("model_gain", work, parameters, f_rf1=SINGLE, f_lo=F_LO, amp1=amplitude)
        (gain,) = need(figures, "model_gain", "conv_gain_db")
        figures, _ = run_bench("model_gain", work, parameters, f_rf1=TONES[0], f_rf2=TONES[1], f_lo=F_LO,
                               amp1=amplitude, amp2=amplitude)
        first, second, low, high = need(figures, "model_gain", "if1_v", "if2_v", "im3_low_v", "im3_high_v")
        fundamental = (first + second) / 2
        im3 = (low + high) / 2
        progress(f"{power:+.0f} dBm: gain {gain:.2f} dB, fundamental {dbv(fundamental):.1f} dBV, IM3 {dbv(im3):.1f} dBV")
        rows.append({"pin_dbm": power, "gain_db": gain, "fund_v": fundamental, "im3_v": im3})
    return rows


def frequency_sweep(parameters, work):
    """Conversion gain from 1 to 500 MHz IF at -40 dBm, the window whole IF periods and at least 100 ns."""
    rows = []
    amplitude = pin_amplitude(-40)
    for frequency in IF_FREQUENCIES:
        periods = math.ceil(100e-9 * frequency - 1e-9)
        figures, _ = run_bench("model_gain", work, parameters, f_rf1=F_LO + frequency, f_lo=F_LO,
                               amp1=amplitude, window_s=periods / frequency)
        (gain,) = need(figures, "model_gain", "conv_gain_db")
        progress(f"{frequency / 1e6:g} MHz: gain {gain:.3f} dB")
        rows.append({"f_if_hz": frequency, "gain_db": gain})
    return rows


def main(argv=None):
    parse = argparse.ArgumentParser(description="Sweep the model with one corner's block parameters.")
    parse.add_argument("sweep", choices=["power", "frequency"])
    parse.add_argument("--params", required=True, help="model_params.json of a model bench run")
    parse.add_argument("--out", required=True, help="CSV to write")
    options = parse.parse_args(argv)

    def measure():
        parameters = load(options.params)
        with tempfile.TemporaryDirectory() as work:
            sweep = power_sweep if options.sweep == "power" else frequency_sweep
            rows = sweep(parameters, work)
        with open(options.out, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        progress(f"wrote {options.out} ({len(rows)} rows)")

    run(measure)


if __name__ == "__main__":
    main()
