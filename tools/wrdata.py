"""Reader for ngspice wrdata files"""

import io
import os
import sys

import numpy as np


class DataError(Exception):
    pass


def resolve(path):
    """Place a relative path in $SIGNOFF_DIR when signoff runs the script."""
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir and not os.path.isabs(path):
        return os.path.join(run_dir, path)
    return path


class Table:
    """Columns of one wrdata file, keyed by vector name.

    A complex vector (ngspice writes its real and imaginary parts as two
    columns under the same name) is held as one complex array.
    """

    def __init__(self, path, names, columns):
        self.path = path
        self.names = names
        self.columns = columns
        self.axis_name = names[0]
        self.axis = columns[names[0]].real

    def __len__(self):
        return len(self.axis)

    def __contains__(self, name):
        return self._key(name) is not None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise DataError(
                f"{self.path}: no column '{name}'; the file holds "
                + ", ".join(self.names)
            )
        return self.columns[key]

    def real(self, name):
        values = self[name]
        if np.iscomplexobj(values):
            raise DataError(f"{self.path}: column '{name}' is complex, a real vector is needed")
        return values

    def _key(self, name):
        # Accept a bare name for v(name) or i(name), because parentheses need quoting in a shell.
        lowered = {key.lower(): key for key in self.names}
        for candidate in (name.lower(), f"v({name.lower()})", f"i({name.lower()})"):
            if candidate in lowered:
                return lowered[candidate]
        return None


def read(path):
    path = resolve(path)
    if not os.path.isfile(path):
        raise DataError(f"{path}: file not found")
    with open(path, "rb") as handle:
        text = handle.read()

    # Split header and rows
    lines = text.split(b"\n")
    numbered = [number for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise DataError(f"{path}: file is empty")
    header = lines[numbered[0] - 1].decode(errors="replace").split()
    if _is_number(header[0]):
        raise DataError(f"{path}: no header line of vector names (set wr_vecnames before wrdata)")
    rows = numbered[1:]
    if len(rows) < 2:
        raise DataError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    body = b"\n".join(lines[rows[0] - 1:])

    # Convert, and look for the cause only when the fast parser fails
    try:
        data = np.loadtxt(io.BytesIO(body), dtype=float, comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape != (len(rows), len(header)):
        _diagnose(path, header, lines, rows)
        raise DataError(f"{path}: data rows can't be read")
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise DataError(
            f"{path}:{rows[row]}: {data[row, column]} in column '{header[column]}'"
        )

    names, columns = _group(path, header, data)

    # Check the axis
    axis = columns[names[0]]
    if np.iscomplexobj(axis):
        raise DataError(f"{path}: axis '{names[0]}' is written as a complex vector")
    steps = np.diff(axis)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise DataError(
            f"{path}:{rows[index]}: {names[0]} does not increase "
            f"({axis[index - 1]:.9g} then {axis[index]:.9g})"
        )
    return Table(path, names, columns)


def _group(path, header, data):
    """Pair repeated neighbouring names into complex vectors."""
    names = []
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in columns:
            hint = " (set wr_singlescale before wrdata)" if index and name == header[0] else ""
            raise DataError(f"{path}: column '{name}' appears twice{hint}")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
        names.append(name)
    return names, columns


def _diagnose(path, header, lines, rows):
    for number in rows:
        fields = lines[number - 1].decode(errors="replace").split()
        if len(fields) != len(header):
            raise DataError(f"{path}:{number}: {len(fields)} values under a header of {len(header)} names")
        for field in fields:
            if not _is_number(field):
                raise DataError(f"{path}:{number}: '{field}' is not a number")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: wrdata.py FILE...", file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        try:
            table = read(path)
        except DataError as error:
            print(f"wrdata: {error}", file=sys.stderr)
            status = 1
            continue
        kinds = ", ".join(
            f"{name} ({'complex' if np.iscomplexobj(table.columns[name]) else 'real'})"
            for name in table.names[1:]
        )
        print(
            f"{table.path}: {len(table)} rows, {table.axis_name} "
            f"{table.axis[0]:.6g} to {table.axis[-1]:.6g}; {kinds}"
        )
    return status


if __name__ == "__main__":
    sys.exit(main())
