#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

import tubsteer_array as array

BUDGET = 1e-12
NETLIST = Path("build/extracted/tubsteer_array.spice")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(token, where):
    match = VALUE.match(token)
    if not match:
        raise NetlistError(f"{where}: not a value: {token}")
    number = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(number) or number < 0:
        raise NetlistError(f"{where}: capacitance out of range: {token}")
    return number


def read_capacitors(path):
    """[(net, net, farads)] of every capacitor in an extracted netlist.

    Devices are passed over; any other element or a line that is not understood is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")

    lines = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        elif text.strip() and not text.startswith("*"):
            lines.append((number, text))

    capacitors = []
    subcircuits = 0
    for number, text in lines:
        where = f"{path}:{number}"
        fields = text.split()
        kind = fields[0][0].upper()
        if fields[0].lower() == ".subckt":
            subcircuits += 1
        elif fields[0].lower() == ".ends" or kind in "XM":
            continue
        elif kind == "C":
            if len(fields) != 4:
                raise NetlistError(f"{where}: a capacitor needs two nets and a value: {text}")
            capacitors.append((fields[1], fields[2], value(fields[3], where)))
        else:
            raise NetlistError(f"{where}: not understood: {text}")
    if subcircuits != 1:
        raise NetlistError(f"{path}: {subcircuits} subcircuits, not one")
    if not capacitors:
        raise NetlistError(f"{path}: no capacitors")
    return capacitors


def net_totals(capacitors):
    """{net: farads}, every capacitor with a terminal on the net."""
    totals = {}
    for first, second, farads in capacitors:
        for net in {first, second}:
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def coupling(capacitors, first, second):
    return sum(farads for a, b, farads in capacitors if {a, b} == {first, second})


def check_budget(capacitors, nets=array.NETS, budget=BUDGET):
    """Raise NetlistError unless every net is in the netlist and below the budget."""
    totals = net_totals(capacitors)
    missing = [net for net in nets if net not in totals]
    if missing:
        raise NetlistError(f"no capacitance on {', '.join(missing)}")
    over = [f"{net} {totals[net] * 1e15:.1f} fF" for net in nets if totals[net] >= budget]
    if over:
        raise NetlistError(f"over the {budget * 1e15:.0f} fF budget: {', '.join(over)}")
    return totals


def trunk_span(assignment, net):
    columns = sorted({column for (column, _), name in assignment.items() if name == net})
    return (columns[0] * array.SITE_WIDTH + array.track_x(net) - 2000,
            columns[-1] * array.SITE_WIDTH + array.track_x(net) + 2000)


def neighbours(assignment, capacitors):
    """[(net, net, side by side um, farads)] for trunks drawn next to each other."""
    pairs = []
    for first, second in zip(array.SLOTS, array.SLOTS[1:]):
        (left0, right0), (left1, right1) = trunk_span(assignment, first), trunk_span(assignment, second)
        overlap = max(0, min(right0, right1) - max(left0, left1)) / 1000
        pairs.append((first, second, overlap, coupling(capacitors, first, second)))
    return pairs


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else NETLIST
    try:
        capacitors = read_capacitors(path)
        totals = net_totals(capacitors)
        print(f"{'net':5} {'total fF':>9}")
        for net in array.NETS:
            print(f"{net:5} {totals.get(net, 0.0) * 1e15:9.1f}")

        print(f"{'trunks':8} {'side by side um':>15} {'coupling fF':>12} {'fF/um':>7}")
        for first, second, overlap, farads in neighbours(array.placement(), capacitors):
            per_um = farads * 1e15 / overlap if overlap else float("nan")
            print(f"{first + '-' + second:8} {overlap:15.1f} {farads * 1e15:12.1f} {per_um:7.4f}")

        check_budget(capacitors)
    except NetlistError as error:
        print(f"bit lines: {error}")
        return 1
    print(f"every bit line below {BUDGET * 1e15:.0f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
