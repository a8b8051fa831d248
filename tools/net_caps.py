"""Parasitic capacitance of named nets, drawn route against its estimate"""

import argparse
import sys

from merge_fingers import NUMBER, SCALE, logical_lines


class CapacitanceError(Exception):
    pass


def progress(message):
    print(f"net_caps: {message}", file=sys.stderr, flush=True)


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise CapacitanceError(f"{where}: '{text}' is not a capacitance")
    number = float(match.group(1))
    if match.group(2):
        number *= SCALE[match.group(2).lower()]
    return number


def net_totals(path):
    """Sum every parasitic capacitor of a flat extracted netlist onto both its nets, in F.

    SPICE names carry no case, and the extractor writes inner nets in lower case.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise CapacitanceError(f"{path}: {error.strerror}")
    totals = {}
    capacitors = 0
    for number, line in enumerate(logical_lines(text), 1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise CapacitanceError(f"{path}:{number}: a capacitor needs two nets and a value")
        farads = value(fields[3], f"{path}:{number}")
        for net in {field.lower() for field in fields[1:3]}:
            totals[net] = totals.get(net, 0.0) + farads
        capacitors += 1
    if capacitors == 0:
        raise CapacitanceError(f"{path}: no capacitor found")
    return totals


def estimates(path, subckt, ground="vss"):
    """Route loads to ground in one subcircuit, by net, in F."""
    try:
        text = open(path).read()
    except OSError as error:
        raise CapacitanceError(f"{path}: {error.strerror}")
    loads = {}
    inside = False
    for number, line in enumerate(logical_lines(text), 1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == subckt.lower():
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "c":
            if len(fields) < 4:
                raise CapacitanceError(f"{path}:{number}: a capacitor needs two nets and a value")
            nets = [field.lower() for field in fields[1:3]]
            if ground not in nets or nets[0] == nets[1]:
                raise CapacitanceError(f"{path}:{number}: a route load must go to {ground.upper()}")
            net = nets[1] if nets[0] == ground else nets[0]
            loads[net] = loads.get(net, 0.0) + value(fields[3], f"{path}:{number}")
    if not loads:
        raise CapacitanceError(f"{path}: no route load in subcircuit {subckt}")
    return loads


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("macro", help="extracted netlist of the macro")
    parser.add_argument("blocks", nargs="+", help="extracted netlists of the blocks whose own wiring is taken off")
    parser.add_argument("--net", action="append", default=[], metavar="NAME=ESTIMATE",
                        help="a net and its estimated route load, such as RFIN=60f")
    parser.add_argument("--routes", nargs=2, metavar=("NETLIST", "SUBCKT"),
                        help="take every net and its estimate from the route loads of a subcircuit")
    args = parser.parse_args(argv)
    if not args.net and not args.routes:
        parser.error("give --net or --routes")
    try:
        macro = net_totals(args.macro)
        blocks = [net_totals(path) for path in args.blocks]
        progress(f"read {len(macro)} nets of {args.macro} and {len(blocks)} block netlists")
        print("| Net | Estimate (fF) | Macro (fF) | Blocks (fF) | Drawn route (fF) | Estimate holds |")
        print("|---|---|---|---|---|---|")
        items = []
        for item in args.net:
            if "=" not in item:
                raise CapacitanceError(f"'{item}' is not NAME=ESTIMATE")
            name, text = item.split("=", 1)
            items.append((name, value(text, name)))
        if args.routes:
            loads = estimates(*args.routes)
            progress(f"read {len(loads)} route loads of {args.routes[1]} in {args.routes[0]}")
            items.extend((net.upper(), load) for net, load in loads.items())
        for name, estimate in items:
            key = name.lower()
            if key not in macro:
                raise CapacitanceError(f"{args.macro}: net {name} has no capacitor")
            own = sum(totals.get(key, 0.0) for totals in blocks)
            if own == 0.0:
                raise CapacitanceError(f"net {name} has no capacitor in any block")
            route = macro[key] - own
            holds = "yes" if estimate >= route else "no"
            print(f"| {name} | {estimate * 1e15:.1f} | {macro[key] * 1e15:.1f} | "
                  f"{own * 1e15:.1f} | {route * 1e15:.1f} | {holds} |")
    except CapacitanceError as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
