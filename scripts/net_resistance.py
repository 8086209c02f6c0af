#!/usr/bin/env python3
"""Resistance of one net of a resistance-extracted netlist, from its pin to every
device terminal on it shorted together.

Magic's resistance extraction names the pieces of net N as N and N__label...;
the pin is the piece named N, and a terminal is any piece that a device (an X
line) connects to. Whole-circuit figures of such a netlist are not to be
trusted (resistors of megaohms appear on some nets), so it serves only to check
the layout script's route sums net by net.
"""
import argparse
import sys

import numpy as np


class NetError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    return lines


def value(word):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    low = word.lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if low.endswith(suffix):
            return float(low[:-len(suffix)]) * scale[suffix]
    return float(low)


def on_net(node, net):
    return node == net or node.startswith(net + "__")


def resistance(text, net, model=None):
    resistors, terminals = [], set()
    for line in logical_lines(text):
        words = line.split()
        first = words[0][0].lower()
        if first == "r":
            a, b = words[1], words[2]
            if on_net(a, net) and on_net(b, net):
                resistors.append((a, b, value(words[3])))
            elif on_net(a, net) or on_net(b, net):
                raise NetError(f"resistor {words[0]} joins {net} to another net")
        elif first == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if model is not None and model not in plain[-1]:
                continue
            terminals.update(node for node in plain[:-1] if on_net(node, net))
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} | terminals | {net})
    if net not in {node for a, b, _ in resistors for node in (a, b)} and net not in terminals:
        raise NetError(f"no piece of net {net} is named {net}")
    if not terminals:
        raise NetError(f"no device terminal on net {net}")
    if net in terminals:
        return 0.0
    index = {node: number for number, node in enumerate(n for n in nodes if n not in terminals)}
    size = len(index)
    matrix = np.zeros((size, size))
    for a, b, ohm in resistors:
        if ohm <= 0:
            raise NetError(f"a resistor of {ohm} ohm on {net}")
        conductance = 1.0 / ohm
        for node, other in ((a, b), (b, a)):
            if node in index:
                matrix[index[node], index[node]] += conductance
                if other in index:
                    matrix[index[node], index[other]] -= conductance
    current = np.zeros(size)
    current[index[net]] = 1.0
    try:
        voltages = np.linalg.solve(matrix, current)
    except np.linalg.LinAlgError:
        raise NetError(f"the pin of {net} reaches no terminal through resistors")
    return float(voltages[index[net]])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--model", help="count only the terminals of devices whose model name holds this")
    args = parser.parse_args(argv)
    try:
        text = open(args.netlist).read()
        for net in args.nets:
            print(f"{net} {resistance(text, net, args.model):.4f} ohm")
    except (OSError, NetError, ValueError) as error:
        print(f"net_resistance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
