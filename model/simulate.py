"""Model benches in Icarus Verilog"""

import math
import subprocess
from pathlib import Path

from figures import MeasureError, printed, progress

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/moomix_model.sv", "model/tone_meter.sv", "rtl/mix_seq.sv"]


def compile_bench(bench, work):
    """Compile a model bench into the work folder once."""
    binary = Path(work) / f"{bench}.vvp"
    if not binary.exists():
        progress(f"compiling {bench}")
        command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "model"), "-s", bench, "-o", str(binary),
                   str(ROOT / f"model/{bench}.sv")] + [str(ROOT / source) for source in SOURCES]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasureError(f"iverilog failed on {bench}:\n{result.stdout}{result.stderr}")
    return binary


def run_bench(bench, work, parameters, **plusargs):
    """Run a model bench with the block parameters and more plusargs, and return its figures."""
    binary = compile_bench(bench, work)
    words = [f"+{key}={value:.12g}" for key, value in parameters.items()]
    words += [f"+{key}={value:.12g}" for key, value in plusargs.items()]
    result = subprocess.run(["vvp", "-n", str(binary), *words], capture_output=True, text=True, cwd=work)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise MeasureError(f"{bench} failed (exit {result.returncode}):\n{output[-2000:]}")
    figures = printed(output)
    return figures, output


def need(figures, bench, *names):
    """Return the named figures of a bench run, refusing a run that printed any of them not."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{bench} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def pin_amplitude(power_dbm):
    """Tone amplitude at a matched 50 ohm pin for an available power."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))
