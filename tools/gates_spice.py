"""Gate netlist to a SPICE subcircuit of kit cells"""

import argparse
import json
import re
import sys
from collections import Counter

KIT_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


class GatesError(Exception):
    pass


def progress(message):
    print(f"gates_spice: {message}", file=sys.stderr, flush=True)


def kit_pins(text):
    """Pin order of every subcircuit in a kit SPICE file."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    pins = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field and field != "params:"]
    if not pins:
        raise GatesError("the kit file holds no subcircuit")
    return pins


def node_name(name):
    """A SPICE-safe net name, count[3] becoming count_3."""
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module, port_order):
    """Name every bit, ports first, then public names in sorted order."""
    names = {}
    taken = {"vdd": "VDD", "vss": "VSS"}

    def claim(bit, name, origin):
        if name.lower() in taken:
            raise GatesError(f"net {origin} and {taken[name.lower()]} both become {name}")
        taken[name.lower()] = origin
        names[bit] = name

    for port in port_order:
        bits = module["ports"][port]["bits"]
        if len(bits) != 1 or not isinstance(bits[0], int):
            raise GatesError(f"port {port} must be one bit wide and driven by a cell")
        if bits[0] in names:
            raise GatesError(f"port {port} shares its net with port {names[bits[0]]}")
        claim(bits[0], port.upper(), port)

    for name in sorted(module.get("netnames", {})):
        entry = module["netnames"][name]
        bits = entry["bits"]
        if entry.get("hide_name") or len(bits) != 1 or not isinstance(bits[0], int) or bits[0] in names:
            continue
        claim(bits[0], node_name(name), name)
    return names


def convert(design, kit, top, subckt):
    """Return the subcircuit text and the number of instances of each cell."""
    modules = design.get("modules", {})
    if top not in modules:
        raise GatesError(f"no module {top} in the netlist")
    module = modules[top]
    port_order = list(module.get("ports", {}))
    if not port_order:
        raise GatesError(f"module {top} has no port")
    names = net_names(module, port_order)

    lines = [f".subckt {subckt} {' '.join(port.upper() for port in port_order)} VDD VSS"]
    counts = Counter()
    for instance, cell in module.get("cells", {}).items():
        kind = cell["type"]
        where = f"{instance} ({kind})"
        if not kind.startswith(KIT_PREFIX):
            raise GatesError(f"{where} is not a {KIT_PREFIX} cell")
        if kind not in kit:
            raise GatesError(f"{where} is not in the kit's SPICE file")
        if kind not in modules:
            raise GatesError(f"{where} has no pin directions in the netlist")
        directions = {pin: entry["direction"] for pin, entry in modules[kind]["ports"].items()}

        # Map each kit pin to its net, in the kit's order
        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                if directions.get(pin) != "output":
                    raise GatesError(f"{where}: pin {pin} is not connected")
                nodes.append(f"{node_name(instance)}_{pin}")
                continue
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise GatesError(f"{where}: pin {pin} is tied to {bits}, not to a net")
            bit = bits[0]
            if bit not in names:
                names[bit] = f"n{bit}"
            nodes.append(names[bit])
        extra = set(cell["connections"]) - set(kit[kind])
        if extra:
            raise GatesError(f"{where}: pins {', '.join(sorted(extra))} are not in the kit's subcircuit")

        lines.append(f"x{node_name(instance)} {' '.join(nodes)} {kind}")
        counts[kind] += 1

    if not counts:
        raise GatesError(f"module {top} has no cell")
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n", counts


def main(argv=None):
    parse = argparse.ArgumentParser(description="Write a Yosys JSON gate netlist as a SPICE subcircuit "
                                    "that instantiates the kit's cells in the pin order of their SPICE models.")
    parse.add_argument("source", help="JSON netlist written by Yosys")
    parse.add_argument("target", help="SPICE subcircuit to write")
    parse.add_argument("--kit", required=True, help="the kit's SPICE file of the cell library")
    parse.add_argument("--top", required=True, help="module to write")
    parse.add_argument("--name", required=True, help="name of the subcircuit")
    options = parse.parse_args(argv)
    try:
        try:
            with open(options.source) as handle:
                design = json.load(handle)
            with open(options.kit) as handle:
                kit = kit_pins(handle.read())
        except OSError as error:
            raise GatesError(f"{error.filename}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise GatesError(f"{options.source}: not JSON ({error})") from None
        text, counts = convert(design, kit, options.top, options.name)
    except GatesError as error:
        print(f"gates_spice: error: {error}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, AttributeError) as error:
        print(f"gates_spice: error: {options.source} is not a Yosys netlist ({error!r})", file=sys.stderr)
        return 1

    header = f"* {options.name}, generated by tools/gates_spice.py from {options.source}; do not edit\n"
    with open(options.target, "w") as handle:
        handle.write(header + text)
    for kind, count in sorted(counts.items()):
        progress(f"{count:3d} {kind}")
    progress(f"{sum(counts.values())} cells written to {options.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
