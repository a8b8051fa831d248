"""Shared helpers of the measurement tests"""

import os
import subprocess
import sys
from pathlib import Path

# Keep NumPy to one thread, here and in every script the tests start, because other jobs share the cores
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(TOOLS))


def nonuniform_time(stop, step, seed=1):
    """Time points from 0 to stop with steps scattered 0.3 to 1.7 times step, as ngspice writes them."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.7, int(1.2 * stop / step) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop * (1 - 1e-9)]
    return np.append(time, stop)


def write_wrdata(path, columns):
    """Write columns the way ngspice wrdata does, a complex vector as two columns under one name."""
    names = []
    data = []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    header = " " + "".join(f"{name:<16}" for name in names)
    np.savetxt(path, np.column_stack(data), fmt="% .8e", delimiter="  ", header=header, comments="")
    return path


def run_tool(script, *arguments, cwd=None, env=None):
    """Run a measurement script as signoff would and return its result."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.update(env or {})
    result = subprocess.run(
        [sys.executable, str(TOOLS / script), *map(str, arguments)],
        capture_output=True, text=True, cwd=cwd or ROOT, env=environment, timeout=60,
    )
    print(f"{script} exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def figures(stdout):
    """Parse 'name = number' lines."""
    found = {}
    for line in stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            found[name.strip()] = float(value)
    return found


@pytest.fixture(autouse=True)
def no_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


def run_ngspice(deck, cwd):
    """Run a deck in batch mode inside cwd; a missing ngspice fails the test."""
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                cwd=cwd, timeout=60)
    except FileNotFoundError:
        pytest.fail("ngspice is not installed")
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}{result.stderr}")
    return result
