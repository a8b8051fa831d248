"""Model parameters from block simulations"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import numpy as np  # noqa: E402

from figures import MeasureError, emit, progress, run  # noqa: E402
from ngspice import run_deck  # noqa: E402
from fits import FitError, cubic, current_limit, one_db_drive, one_pole, settling  # noqa: E402
from spectrum import Spectrum, products  # noqa: E402
from wrdata import read  # noqa: E402

F_RF = 2.44e9
F_LO = 2.43e9
F_IF = F_RF - F_LO
QUAD_WINDOW = (100e-9, 200e-9)
QUAD_TEST_AMPLITUDE = 0.1e-3
CUBIC_LEVELS = ("0.02", "0.06325", "0.1125", "0.1589", "0.2", "0.2244", "0.2518", "0.2825", "0.317", "0.3991")
CUBIC_FIT_LEVELS = ("0.02", "0.06325", "0.1125", "0.2")
CUBIC_WINDOW = (9.8e-9, 14e-9)
ENABLE = 100e-9
FINAL_START = 2.3e-6


def simulate(name, work, extra=()):
    """Run one block deck through the corner's header and netlist, and return its printed values."""
    includes = [ROOT / "spice/moomix.spice", ROOT / "model/blocks/rig.spice"]
    includes += [ROOT / path for path in extra] + [ROOT / f"model/blocks/{name}.cir"]
    return run_deck(Path(work), name, f"moomix model block {name}", [f".include {path}" for path in includes] + [".end"])


def tone(table, signal, frequency, window, base, tones, carriers=()):
    spectrum = Spectrum(table.axis, signal, base, *window)
    expected = products(tones, carriers, 3, spectrum.nyquist)
    return spectrum.tone(frequency, expected).amplitude


def frozen_blocks(work):
    """Gm, delivery to the quad, IF common mode and the IF port, averaged over both frozen states."""
    values = simulate("ac", work, extra=["benches/core_copies.spice"])
    states = ("40u", "-40u")
    for key in ("gm_s", "delivery", "if_cm_v"):
        for state in states:
            if f"{key}_{state}" not in values:
                raise MeasureError(f"block ac printed no {key}_{state}")
    impedances = []
    for state in states:
        table = read(str(work / f"zif_{state}.dat"))
        impedances.append(np.abs(table["z_if"]))
    frequency = table.axis
    magnitude = np.mean(impedances, axis=0)
    resistance, pole = one_pole(frequency, magnitude)
    return {
        "gm_s": np.mean([values[f"gm_s_{state}"] for state in states]),
        "delivery": np.mean([values[f"delivery_{state}"] for state in states]),
        "if_cm_v": np.mean([values[f"if_cm_v_{state}"] for state in states]),
        "r_if_ohm": resistance,
        "f_pole_hz": pole,
        "z_if_at_if": float(np.interp(F_IF, frequency, magnitude)),
    }


def commutation(work, frozen):
    """IF current per RF current delivered to the switching quad."""
    simulate("quad", work)
    table = read(str(work / "quad.dat"))
    output = table.real("ifp") - table.real("ifn")
    amplitude = tone(table, output, F_IF, QUAD_WINDOW, F_IF, [F_RF], [F_LO])
    current = amplitude / frozen["z_if_at_if"]
    return current / (frozen["delivery"] * 2 * QUAD_TEST_AMPLITUDE)


def third_order(work):
    """gm and g3 of the Gm stage, and the drive at which it compresses 1 dB, with the quad frozen.

    The cubic is fitted to the levels of -30, -20, -15 and -10 dBm only, because the
    quad's sources cut off above that and the fit would take the knee for a
    third-order term. The levels from -12 to -6 dBm lie close together, because the
    1 dB crossing is interpolated between two of them and the loss bends sharply there.
    """
    simulate("cubic", work)
    drives, currents = [], []
    for level in CUBIC_LEVELS:
        table = read(str(work / f"cubic_{level}.dat"))
        drives.append(tone(table, table.real("rfin"), F_RF, CUBIC_WINDOW, F_RF, [F_RF]))
        difference = table.real("i(vpp)") - table.real("i(vpn)")
        currents.append(tone(table, difference, F_RF, CUBIC_WINDOW, F_RF, [F_RF]))
    progress("compression: " + ", ".join(f"{1e3 * a:.4g} mV -> {1e3 * i:.4g} mA" for a, i in zip(drives, currents)))
    fitted = [CUBIC_LEVELS.index(level) for level in CUBIC_FIT_LEVELS]
    gm, g3 = cubic([drives[index] for index in fitted], [currents[index] for index in fitted])
    return gm, g3, one_db_drive(drives, currents)


def gm_limit(gm, g3, drive):
    """Limit current that puts the model's 1 dB compression at the frozen stage's, or 0 for none."""
    if drive is None:
        progress("the frozen stage compresses less than 1 dB at -4 dBm, so the model takes no limit")
        return 0.0
    i_max = math.sqrt(gm ** 3 / (3 * g3)) if g3 > 0 else 0.0
    limit = current_limit(gm, i_max, drive, g3)
    progress(f"1 dB compression at {1e3 * drive:.4g} mV, limit {1e3 * limit:.4g} mA over a tanh of {1e3 * i_max:.4g} mA")
    return limit


def bias_settling(work):
    """Delay and time constant of the Gm stage's bias and of the quad's, from one wake-up."""
    simulate("settle", work)
    table = read(str(work / "settle.dat"))
    gm = settling(table.axis, {name: table.real(name) for name in ("gm_p", "gm_n")}, ENABLE, FINAL_START)
    quad = settling(table.axis, {"quad_sum": table.real("quad_sum")}, ENABLE, FINAL_START)
    return gm, quad


def extract(work):
    """Every model parameter of one corner, written as JSON and as a line of plusargs."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    frozen = frozen_blocks(work)
    quad = commutation(work, frozen)
    gm_tran, g3, drive_1db = third_order(work)
    limit = gm_limit(frozen["gm_s"], g3, drive_1db)
    currents = simulate("states", work)
    for key in ("i_off_a", "i_wake_a", "i_ready_a"):
        if key not in currents:
            raise MeasureError(f"block states printed no {key}")
    (gm_delay, gm_tau), (quad_delay, quad_tau) = bias_settling(work)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD is not set")

    parameters = {
        "gm_s": frozen["gm_s"],
        "g3_a_per_v3": g3,
        "i_limit_a": limit,
        "commutation": quad,
        "r_if_ohm": frozen["r_if_ohm"],
        "f_pole_hz": frozen["f_pole_hz"],
        "if_cm_v": frozen["if_cm_v"],
        "i_off_a": currents["i_off_a"],
        "i_wake_a": currents["i_wake_a"],
        "i_ready_a": currents["i_ready_a"],
        "gm_delay_s": gm_delay,
        "gm_tau_s": gm_tau,
        "quad_delay_s": quad_delay,
        "quad_tau_s": quad_tau,
        "vdd_v": vdd,
    }
    parameters = {key: float(value) for key, value in parameters.items()}
    (work / "model_params.json").write_text(json.dumps(parameters, indent=2) + "\n")
    (work / "model_params.args").write_text(" ".join(f"+{key}={value:.9g}" for key, value in parameters.items()) + "\n")

    # Report the parameters in readable units
    emit("gm_ms", 1e3 * parameters["gm_s"])
    emit("gm_tran_ms", 1e3 * gm_tran)
    emit("g3_a_per_v3", g3)
    emit("i_limit_ma", 1e3 * limit)
    if drive_1db is not None:
        emit("drive_1db_mv", 1e3 * drive_1db)
    emit("delivery", frozen["delivery"])
    emit("commutation", quad)
    emit("r_if_ohm", parameters["r_if_ohm"])
    emit("f_pole_mhz", 1e-6 * parameters["f_pole_hz"])
    emit("if_cm_v", parameters["if_cm_v"])
    emit("i_off_na", 1e9 * parameters["i_off_a"])
    emit("i_wake_ma", 1e3 * parameters["i_wake_a"])
    emit("i_ready_ma", 1e3 * parameters["i_ready_a"])
    emit("gm_delay_ns", 1e9 * gm_delay)
    emit("gm_tau_ns", 1e9 * gm_tau)
    emit("quad_delay_ns", 1e9 * quad_delay)
    emit("quad_tau_ns", 1e9 * quad_tau)
    return parameters


def main(argv=None):
    parse = argparse.ArgumentParser(description="Model parameters from block simulations at one corner.")
    parse.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="work folder (default $SIGNOFF_DIR)")
    options = parse.parse_args(argv)

    def measure():
        if not options.out:
            raise MeasureError("no work folder: give --out or set SIGNOFF_DIR")
        try:
            extract(options.out)
        except FitError as error:
            raise MeasureError(str(error))

    run(measure)


if __name__ == "__main__":
    main()
