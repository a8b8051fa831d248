"""Model against the transistors at one corner"""

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

from blocks import F_RF, extract, simulate  # noqa: E402
from figures import MeasureError, emit, progress, run  # noqa: E402
from fits import FitError  # noqa: E402
from gain import conversion_gain  # noqa: E402
from simulate import need, pin_amplitude, run_bench  # noqa: E402
from wrdata import read  # noqa: E402

GAIN_WINDOW = (100e-9, 600e-9)
SPEC_LO = 2.438e9


def main():
    def measure():
        work = os.environ.get("SIGNOFF_DIR")
        if not work:
            raise MeasureError("SIGNOFF_DIR is not set")
        work = Path(work)
        try:
            parameters = extract(work)
        except FitError as error:
            raise MeasureError(str(error))

        # Transistor gain at the 2 MHz IF of the gain row, a run of this bench's own
        simulate("gain", work)
        table = read(str(work / "gain.dat"))
        transistor = conversion_gain(table, "rfin", "ifp", "ifn", F_RF, SPEC_LO, *GAIN_WINDOW)
        progress(f"transistor gain {transistor:.3f} dB")

        # Model gain from the block parameters, at the same IF and drive
        figures, _ = run_bench("model_gain", work, parameters, f_rf1=F_RF, f_lo=SPEC_LO,
                               amp1=pin_amplitude(-40), window_s=500e-9)
        (model,) = need(figures, "model_gain", "conv_gain_db")
        progress(f"model gain {model:.3f} dB")

        # Wake-up checks of the model at this corner
        figures, output = run_bench("model_wake", work, parameters)
        (work / "model_wake.log").write_text(output)
        failures, ready_gain, settled_gain = need(figures, "model_wake", "failures", "ready_gain_db",
                                                  "settled_gain_db")

        (work / "model_result.json").write_text(json.dumps(
            {"transistor_gain_db": transistor, "model_conv_gain_db": model}, indent=2) + "\n")
        emit("transistor_gain_db", transistor)
        emit("ready_gain_db", ready_gain)
        emit("settled_gain_db", settled_gain)
        emit("failures", failures)
        emit("conv_gain_db", model)
        emit("gain_error_db", model - transistor)

    run(measure)


if __name__ == "__main__":
    main()
