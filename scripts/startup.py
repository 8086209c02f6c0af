#!/usr/bin/env python3
"""Start-up time of the LNA from an ngspice ASCII raw file of a supply-ramp transient."""

import argparse
import math
import os
import sys

import numpy as np

TOLERANCE = 0.05

# Each watched quantity: its name, the nets it is taken from (a tuple gives the
# extracted and the schematic spelling, exactly one must be in the record), and
# the window its settled value must lie in for the stage to count as running.
# Stage currents are read as drops across their load or degeneration resistor.
CORE = "xlna.xcore."
TAIL_P = (CORE + "xbuf_tail_p", CORE + "xbuf.tail_p")
TAIL_N = (CORE + "xbuf_tail_n", CORE + "xbuf.tail_n")
WATCHED = [
    ("cg", ("vdd", CORE + "cg_out"), (0.3, 1.0)),
    ("cs", ("vdd", CORE + "cs_out"), (0.2, 1.0)),
    ("follower_p", (TAIL_P,), (0.025, 0.2)),
    ("follower_n", (TAIL_N,), (0.025, 0.2)),
    ("vb_cg", ("xlna.vb_cg",), (0.3, 1.2)),
    ("vb_cs", ("xlna.vb_cs",), (0.3, 1.2)),
    ("vb_cas", ("xlna.vb_cas",), (0.5, 1.3)),
    ("vb_tail", ("xlna.vb_tail",), (0.3, 1.2)),
    ("vb_fol", ("xlna.vb_fol",), (0.5, 1.3)),
]
SUPPLY = "vdd"
SUPPLY_CURRENT = "i(vsupply)"

# the last tenth of the record after the supply's 90% point must hold each
# watched value within a tenth of the tolerance, or the run was too short to
# tell a settled value
SETTLED_SPAN = 0.1

# A quantity that has not settled by the end of the record reads as starting
# at the end, a lower bound. The record must then run past the 10 us limit of
# the start-up row, so that such a bound can never pass it.
LEAST_RECORD_S = 11e-6


class MeasureError(Exception):
    pass


def resolve(path):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def read_raw(path):
    """Vectors of an ASCII raw file of a transient, keyed by lower-case name without v()."""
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
    if index + count + 1 >= len(lines):
        raise MeasureError(f"{path}: file ends inside the variable list")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"{path}: not a variable entry: {line.strip()!r}")
        name = fields[1].lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    if names[0] != "time":
        raise MeasureError(f"{path}: the first variable is {names[0]!r}, not time")

    index += 1 + count
    if lines[index].strip() != "Values:":
        raise MeasureError(f"{path}: no Values section after the variables")
    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} numbers for {points} points of {count} variables")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        bad = next(token for token in tokens if not _is_number(token))
        raise MeasureError(f"{path}: not a number: {bad!r}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if points < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase over two or more points")
    return {name: table[:, column] for column, name in enumerate(names)}


def _is_number(token):
    try:
        float(token)
        return True
    except ValueError:
        return False


def vector(record, spellings):
    if isinstance(spellings, str):
        spellings = (spellings,)
    found = [name for name in spellings if name in record]
    if len(found) != 1:
        raise MeasureError(f"expected one of {', '.join(spellings)}, found {len(found)}")
    return record[found[0]]


def watched_value(record, nets):
    """A single net, or the first net less the second (a resistor's drop)."""
    values = [vector(record, spellings) for spellings in nets]
    return values[0] if len(values) == 1 else values[0] - values[1]


def crossing(time, values, index, level):
    """Time where values passes level between samples index and index + 1."""
    before, after = values[index], values[index + 1]
    if after == before:
        return time[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def ready_time(time, supply, final):
    above = np.nonzero(supply >= 0.9 * final)[0]
    if len(above) == 0:
        raise MeasureError(f"supply peaks at {np.max(supply):.4g} V and never reaches 90% of {final:g} V")
    first = above[0]
    return time[0] if first == 0 else crossing(time, supply, first - 1, 0.9 * final)


def settle_time(time, values, name, window, ready, tolerance=TOLERANCE):
    """Time after which values stay within tolerance of their final value, or
    None with the reason when they have not settled by the end of the record."""
    final = values[-1]
    low, high = window
    if not low <= final <= high:
        return None, f"{name} ends at {final:.4g}, outside {low:g} to {high:g}: the stage is not running"
    tail = values[time >= time[-1] - SETTLED_SPAN * (time[-1] - ready)]
    if np.max(np.abs(tail - final)) > 0.1 * tolerance * abs(final):
        return None, f"{name} still moves over the last tenth of the run"
    outside = np.nonzero(np.abs(values - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return time[0], None
    last = outside[-1]
    level = final + math.copysign(tolerance * abs(final), values[last] - final)
    return crossing(time, values, last, level), None


def current_time(time, current, budget):
    """Time after which the supply current stays above half its budget."""
    half = 0.5 * budget
    if current[-1] < 0 and abs(current[-1]) > half:
        raise MeasureError(f"supply current ends at {current[-1]:.4g} A; write it positive into the circuit")
    if current[-1] <= half:
        return None, f"supply current ends at {current[-1]:.4g} A, not above half the {budget:.4g} A budget"
    below = np.nonzero(current <= half)[0]
    if len(below) == 0:
        return time[0], None
    return crossing(time, current, below[-1], half), None


def start_times(record, final, budget):
    """Each watched quantity's settle time and the supply current's, from the
    90% point, and the reasons of those that had not settled by the end."""
    time = record["time"]
    supply = vector(record, SUPPLY)
    if abs(supply[-1] - final) > 0.02 * final:
        raise MeasureError(f"supply ends at {supply[-1]:.4g} V, not at {final:g} V")
    ready = ready_time(time, supply, final)
    if time[-1] - ready < LEAST_RECORD_S:
        raise MeasureError(f"the record ends {(time[-1] - ready) * 1e6:.3g} us after the 90% point, "
                           f"short of {LEAST_RECORD_S * 1e6:g} us")

    # the supply current is recorded as ngspice's branch current, negative into the circuit
    current = -vector(record, SUPPLY_CURRENT)
    results = {"supply": current_time(time, current, budget)}
    for name, nets, window in WATCHED:
        results[name] = settle_time(time, watched_value(record, nets), name, window, ready)
    times, reasons = {}, []
    for name, (value, reason) in results.items():
        if reason:
            reasons.append(reason)
            value = time[-1]
        times[name] = max(0.0, value - ready)
    return times, reasons


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="ASCII raw file, relative to SIGNOFF_DIR when that is set")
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
        times, reasons = start_times(read_raw(resolve(args.file)), args.supply, args.budget)
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    for reason in reasons:
        print(f"startup: {reason}; it counts as starting at the end of the record", file=sys.stderr)
    for name, value in times.items():
        print(f"settle_{name}_us = {value * 1e6:.4f}")
    print(f"not_started = {len(reasons)}")
    print(f"start_us = {max(times.values()) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
