#!/usr/bin/env python3
"""Start-up time from an ngspice wrdata record of supply voltage and supply current."""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def resolve(path):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def read_record(path):
    """Return time, supply voltage and supply current from time, v, time, i columns."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a line of numbers: {line.strip()[:60]!r}")
        if len(values) != 4:
            raise MeasureError(f"{path}:{number}: expected 4 columns (time, supply, time, current), got {len(values)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)

    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, table[:, 1], table[:, 3]


def crossing(time, values, index, level):
    """Time where values passes level between samples index and index + 1."""
    before, after = values[index], values[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def check_columns(supply, current, final, budget):
    # Only a gross mismatch can be told apart, because a supply in volts and a
    # current in amperes overlap when the budget is near one ampere.
    supply_end, current_end = supply[-1], current[-1]
    if abs(supply_end - final) > 0.2 * final and abs(current_end - final) <= 0.2 * final:
        raise MeasureError(f"columns look swapped: supply ends at {supply_end:.4g}, current ends at {current_end:.4g}")
    if current_end < 0 and abs(current_end) > 0.5 * budget:
        raise MeasureError(f"supply current ends at {current_end:.4g} A; write it positive into the circuit")


def start_time(time, supply, current, final, budget):
    check_columns(supply, current, final, budget)

    above = np.nonzero(supply >= 0.9 * final)[0]
    if len(above) == 0:
        raise MeasureError(f"supply peaks at {np.max(supply):.4g} V and never reaches 90% of {final:g} V")
    first = above[0]
    ready = time[0] if first == 0 else crossing(time, supply, first - 1, 0.9 * final)

    half = 0.5 * budget
    if current[-1] <= half:
        raise MeasureError(f"supply current ends at {current[-1]:.4g} A, not above half the {budget:.4g} A budget")
    below = np.nonzero(current <= half)[0]
    if len(below) == 0:
        return 0.0
    started = crossing(time, current, below[-1], half)
    return max(0.0, started - ready)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file, relative to SIGNOFF_DIR when that is set")
    parser.add_argument("--supply", type=float, default=None,
                        help="final supply voltage in V (default: SIGNOFF_VDD)")
    parser.add_argument("--budget", type=float, required=True, help="supply current budget in A")
    args = parser.parse_args(argv)
    if args.supply is None:
        try:
            args.supply = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("startup: give --supply or set SIGNOFF_VDD", file=sys.stderr)
            return 2
    if not args.supply > 0 or not args.budget > 0:
        print("startup: --supply and --budget must be positive", file=sys.stderr)
        return 2

    try:
        time, supply, current = read_record(resolve(args.file))
        start = start_time(time, supply, current, args.supply, args.budget)
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    print(f"start_us = {start * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
