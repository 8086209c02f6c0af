#!/usr/bin/env python3
"""Follower loop range and cascode voltages from an ngspice ASCII raw file of one operating point."""

import argparse
import math
import os
import sys

CORE = "xlna.xcore."

# each figure's nets; a tuple gives the extracted and the schematic spelling
SUPPLY = "vdd"
VB_FOL = "xlna.vb_fol"
CS_OUT = CORE + "cs_out"
MID = (CORE + "xcs_mid", CORE + "xcs.mid")
CAS_GATE = (CORE + "xcs_cas_gate", CORE + "xcs.cas_gate")


class MeasureError(Exception):
    pass


def resolve(path):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def read_raw(path):
    """Node voltages of an ASCII raw file with one point, keyed by net name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header")
    if points != 1:
        raise MeasureError(f"{path}: {points} points, expected one operating point")
    if index + count + 1 >= len(lines):
        raise MeasureError(f"{path}: file ends inside the variable list")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) != 3 or fields[2] != "voltage":
            raise MeasureError(f"{path}: not a voltage entry: {line.strip()!r}")
        name = fields[1]
        if not (name.startswith("v(") and name.endswith(")")):
            raise MeasureError(f"{path}: not a node voltage: {name!r}")
        names.append(name[2:-1].lower())

    index += 1 + count
    if lines[index].strip() != "Values:":
        raise MeasureError(f"{path}: no Values section after the variables")
    numbers = " ".join(lines[index + 1:]).split()
    if len(numbers) != count + 1:
        raise MeasureError(f"{path}: {len(numbers) - 1} values for {count} variables")
    values = {}
    for name, text in zip(names, numbers[1:]):
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number: {text!r}")
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is {text}")
        values[name] = value
    return values


def net(values, spellings):
    """The voltage of a net saved under one of its spellings; exactly one must be present."""
    if isinstance(spellings, str):
        spellings = (spellings,)
    found = [name for name in spellings if name in values]
    if len(found) != 1:
        raise MeasureError(f"expected one of {', '.join(spellings)}, found {len(found)}")
    return values[found[0]]


def figures(values):
    supply = net(values, SUPPLY)
    vb_fol = net(values, VB_FOL)
    cs_out, mid, gate = net(values, CS_OUT), net(values, MID), net(values, CAS_GATE)
    if not supply > 0:
        raise MeasureError(f"supply reads {supply:g} V")
    return {
        "fol_loop_range_v": supply - vb_fol,
        "cascode_vds_v": cs_out - mid,
        "cascode_vgs_v": gate - mid,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="ASCII raw file, relative to SIGNOFF_DIR when that is set")
    args = parser.parse_args(argv)
    try:
        result = figures(read_raw(resolve(args.file)))
    except MeasureError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
