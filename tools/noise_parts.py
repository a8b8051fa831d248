"""Largest noise contributors"""

import re

import numpy as np

from figures import MeasureError, emit, parser, progress, run
from wrdata import DataError, resolve

MOS_PARTS = ("id", "1overf", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")
RESISTOR_PARTS = ("_1overf", "_thermal")


def load(path):
    """Header and rows of a .noise plot written with 'wrdata FILE all'."""
    path = resolve(path)
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    header = lines[0].split()
    if header[0] != "frequency":
        raise DataError(f"{path}: first column is '{header[0]}', a frequency axis is needed")

    # Drop the copy of the scale that 'wrdata all' writes as a vector
    keep = [index for index, name in enumerate(header) if not (index > 0 and name == "frequency")]
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise DataError(f"{path}: data rows can't be read")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise DataError(f"{path}: rows do not match the {len(header)} names of the header")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: a value is not finite")
    return [header[index] for index in keep], data[:, keep]


def contributors(names, values):
    """Output noise power of each instance, and the total, averaged over the sweep."""
    columns = {name: float(np.mean(values[:, index])) for index, name in enumerate(names)}
    if "onoise_spectrum" not in columns:
        raise MeasureError("no onoise_spectrum column")
    total = columns["onoise_spectrum"]
    if total <= 0:
        raise MeasureError(f"total output noise is {total}")

    found = {}
    for name, power in columns.items():
        if name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
            continue
        mos = re.fullmatch(r"onoise\.m\.(.+)\.m[a-z0-9_]+", name)
        if mos:
            key = mos.group(1)
        elif name.startswith("onoise.m."):
            if name.rsplit(".", 1)[1] not in MOS_PARTS:
                raise MeasureError(f"column '{name}' is neither a transistor's total nor one of its parts")
            continue
        elif name.startswith("onoise_"):
            if name.endswith(RESISTOR_PARTS):
                continue
            # A kit resistor is a subcircuit of body and head resistors, so join them
            key = name[len("onoise_"):]
            key = key[2:].rsplit(".", 1)[0] if key.startswith("r.") else key
        else:
            raise MeasureError(f"column '{name}' is not a noise contribution")
        found[key] = found.get(key, 0.0) + power

    # The parts must make up the total, or a column was missed
    share = sum(found.values()) / total
    if abs(share - 1) > 0.02:
        raise MeasureError(f"contributors add up to {share * 100:.1f}% of the total output noise")
    return found, total


def label(instance):
    """Figure name of an instance path, without the bench's top instance."""
    parts = instance.split(".")
    if parts[0] == "xdut" and len(parts) > 1:
        parts = parts[1:]
    return re.sub(r"[^A-Za-z0-9_]", "_", "_".join(parts))


def main(argv=None):
    parse = parser("Share of the output noise of each instance in a .noise run, largest first.")
    parse.add_argument("file", help="'wrdata FILE all' of the noise1 plot, with a summary point in the noise command")
    parse.add_argument("--source", default="rsrc", help="the source resistor, printed apart (default rsrc)")
    parse.add_argument("--count", type=int, default=5, help="contributors to print (default 5)")
    options = parse.parse_args(argv)

    def measure():
        names, values = load(options.file)
        found, total = contributors(names, values)
        if options.source not in found:
            raise MeasureError(f"no contribution of the source '{options.source}'")
        progress(f"{len(found)} contributors, total {total:.4g} V2/Hz")
        emit("noise_source_pct", 100 * found.pop(options.source) / total)
        ranked = sorted(found.items(), key=lambda item: item[1], reverse=True)
        for rank, (instance, power) in enumerate(ranked[:options.count], 1):
            progress(f"{rank}. {instance}: {100 * power / total:.2f}%")
            emit(f"noise_{rank}_{label(instance)}_pct", 100 * power / total)

    run(measure)


if __name__ == "__main__":
    main()
