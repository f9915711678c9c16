"""Extracted capacitance of chosen nets of the drawn core, net by net."""

import argparse
import sys
from pathlib import Path

from measure import MeasureError
from measure.netlist import capacitances


def table(pairs, nets):
    """Lines giving each net's total and its capacitance to every other net, in fF."""
    lines = []
    for net in nets:
        others = {}
        for (first, second), value in pairs.items():
            if net in (first, second):
                others[second if first == net else first] = value
        if not others:
            raise MeasureError(f"net {net} has no capacitance in the netlist")
        lines.append(f"{net} total {sum(others.values()) * 1e15:.2f} fF")
        for other, value in sorted(others.items(), key=lambda item: -item[1]):
            lines.append(f"  {other} {value * 1e15:.3f} fF")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="a netlist that holds the extracted core, as signoff writes it")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--cell", default="mixer_core")
    arguments = parser.parse_args()
    try:
        text = arguments.netlist.read_text()
        print("\n".join(table(capacitances(text, arguments.cell), [net.lower() for net in arguments.nets])))
    except (OSError, MeasureError) as error:
        print(f"capacitance failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
