"""ngspice runs through the corner's header and netlist"""

import os
import subprocess

from figures import MeasureError, printed, progress

SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def corner_files():
    """The header and the cell netlist that signoff gives a command bench."""
    files = []
    for label in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(label, "")
        if not path or not os.path.isfile(path):
            raise MeasureError(f"{label} does not name a file ('{path}')")
        files.append(path)
    return files


def run_deck(work, name, title, body):
    """Write a deck of the title, the corner's files and the body lines, run it, and return its figures."""
    header, netlist = corner_files()
    deck = work / f"{name}.sp"
    deck.write_text("\n".join([title, f".include {header}", f".include {netlist}"] + list(body)) + "\n")
    (work / ".spiceinit").write_text(SPICE_INIT)

    # Run it, refusing any error line
    progress(f"simulating {name}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(work))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or log.splitlines())[-5:])
        raise MeasureError(f"{name} failed (exit {result.returncode}), see {work / (name + '.log')}:\n{tail}")
    return printed(log)
