#!/usr/bin/env python3
"""Wiring capacitance of nets in an extracted netlist: python3 scripts/net_capacitance.py NETLIST NET...

Sums every capacitor element with a terminal on the net, to ground and to
other nets alike, and names the largest coupling partners. Device
capacitances are in the device models and are not counted.
"""
import argparse
import sys

sys.path.insert(0, __import__("os").path.dirname(__file__))
from net_resistance import logical_lines, value, NetError  # noqa: E402


def capacitances(text, net):
    total, partners = 0.0, {}
    for line in logical_lines(text):
        words = line.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        a, b = words[1], words[2]
        if net not in (a, b):
            continue
        farad = value(words[3])
        total += farad
        other = b if a == net else a
        partners[other] = partners.get(other, 0.0) + farad
    return total, partners


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--partners", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        text = open(args.netlist).read()
    except OSError as error:
        print(f"net_capacitance: {error}", file=sys.stderr)
        return 1
    status = 0
    for net in args.nets:
        try:
            total, partners = capacitances(text, net)
        except (NetError, ValueError) as error:
            print(f"net_capacitance: {error}", file=sys.stderr)
            return 1
        if not partners:
            print(f"net_capacitance: no capacitor on {net}", file=sys.stderr)
            status = 1
            continue
        largest = sorted(partners.items(), key=lambda item: -item[1])[:args.partners]
        print(f"{net} {total * 1e15:.1f} fF; " + ", ".join(f"{other} {farad * 1e15:.1f}" for other, farad in largest))
    return status


if __name__ == "__main__":
    sys.exit(main())
