"""Flow CDL to an LVS subcircuit"""

import argparse
import re
import sys
from collections import Counter

DEVICE_LETTERS = set("CDMQRX")


class CdlError(Exception):
    pass


def progress(message):
    print(f"cdl_spice: {message}", file=sys.stderr, flush=True)


def logical_lines(text):
    """Lines with their continuations joined, comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CdlError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def kit_cells(text):
    """Pin order of every kit subcircuit and whether it holds a device."""
    cells = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) >= 2:
            pins = [field for field in fields[2:] if "=" not in field and field != "params:"]
            current = fields[1]
            cells[current] = {"pins": pins, "devices": False}
        elif keyword.startswith(".ends"):
            current = None
        elif current and fields[0][0].upper() in DEVICE_LETTERS:
            cells[current]["devices"] = True
    if not cells:
        raise CdlError("the kit file holds no subcircuit")
    return cells


def node_name(name):
    """A SPICE-safe name, xseq.count\\[3\\] becoming xseq_count_3."""
    name = name.replace("\\", "")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def instance_name(name):
    """The CDL name without its X, with an x put back in front unless it starts with one."""
    name = node_name(name[1:])
    return name if name[:1] in ("x", "X") else "x" + name


def read_top(text, top):
    """Ports and instances (name, nodes, master) of the top subcircuit."""
    ports = None
    instances = []
    inside = False
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) >= 2 and fields[1] == top
            if inside:
                if ports is not None:
                    raise CdlError(f"subcircuit {top} is defined twice")
                ports = fields[2:]
        elif keyword.startswith(".ends"):
            inside = False
        elif inside:
            if fields[0][0].upper() != "X" or len(fields) < 3:
                raise CdlError(f"line '{line}' is not a cell instance")
            instances.append((fields[0], fields[1:-1], fields[-1]))
    if ports is None:
        raise CdlError(f"no subcircuit {top} in the CDL")
    if not instances:
        raise CdlError(f"subcircuit {top} holds no cell")
    return ports, instances


def convert(text, kit, top, ports):
    """Return the subcircuit text and the number of instances of each cell kept."""
    cdl_ports, instances = read_top(text, top)
    if sorted(ports) != sorted(cdl_ports):
        raise CdlError(f"ports {' '.join(ports)} differ from the CDL's {' '.join(cdl_ports)}")

    # Rename every net, ports keeping their own names
    nets = {port: port for port in cdl_ports}
    owners = {port.lower(): port for port in cdl_ports}
    for _, nodes, _ in instances:
        for node in nodes:
            if node in nets:
                continue
            name = node_name(node)
            if name.lower() in owners:
                raise CdlError(f"nets {owners[name.lower()]} and {node} both become {name}")
            owners[name.lower()] = node
            nets[node] = name

    # Keep the cells that hold devices
    lines = [f".subckt {top} {' '.join(ports)}"]
    kept = Counter()
    dropped = Counter()
    names = set()
    for cdl_name, nodes, master in instances:
        if master not in kit:
            raise CdlError(f"{cdl_name} ({master}) is not in the kit's SPICE file")
        if len(nodes) != len(kit[master]["pins"]):
            raise CdlError(f"{cdl_name} ({master}) has {len(nodes)} nodes, the kit's cell "
                           f"{len(kit[master]['pins'])} pins")
        if not kit[master]["devices"]:
            dropped[master] += 1
            continue
        name = instance_name(cdl_name)
        if name.lower() in names:
            raise CdlError(f"two instances become {name}")
        names.add(name.lower())
        lines.append(f"{name} {' '.join(nets[node] for node in nodes)} {master}")
        kept[master] += 1
    if not kept:
        raise CdlError(f"subcircuit {top} holds no cell with devices")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", kept, dropped


def main(argv=None):
    parse = argparse.ArgumentParser(description="Write the flow's CDL netlist as a SPICE subcircuit of the "
                                    "kit cells that hold devices, for LVS and simulation.")
    parse.add_argument("source", help="CDL netlist written by OpenROAD's write_cdl")
    parse.add_argument("target", help="SPICE subcircuit to write")
    parse.add_argument("--kit", required=True, help="the kit's SPICE file of the cell library")
    parse.add_argument("--top", required=True, help="subcircuit to write")
    parse.add_argument("--ports", required=True, nargs="+", help="the subcircuit's ports in order")
    options = parse.parse_args(argv)
    try:
        try:
            with open(options.source) as handle:
                text = handle.read()
            with open(options.kit) as handle:
                kit = kit_cells(handle.read())
        except OSError as error:
            raise CdlError(f"{error.filename}: {error.strerror}") from None
        subckt, kept, dropped = convert(text, kit, options.top, options.ports)
    except CdlError as error:
        print(f"cdl_spice: error: {error}", file=sys.stderr)
        return 1

    header = f"* {options.top}, generated by tools/cdl_spice.py from {options.source}; do not edit\n"
    with open(options.target, "w") as handle:
        handle.write(header + subckt)
    for master, count in sorted(kept.items()):
        progress(f"{count:3d} {master}")
    for master, count in sorted(dropped.items()):
        progress(f"{count:3d} {master} left out, no device")
    progress(f"{sum(kept.values())} cells written to {options.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
