#!/usr/bin/env python3
"""Detector gain error and test-bus reads of the whole-circuit bench, from run.log."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from detector_readout import ReadoutError, predicted_gain_db  # noqa: E402

READOUT_NAMES = (
    "vdd_read", "temp_read", "source_dbm", "gain_db",
    "atb_replica_off", "atb_detector_off",
    "atb_replica_on", "atb_detector_on",
)

# first-pass reads against the lna nets that the bus should carry
SOURCES = ("replica", "detector", "cg_monitor", "cs_monitor", "buffer_monitor", "bias_monitor")
PAIR_READS = ("replica_off", "detector_off", "replica_on", "detector_on")
BUS_NAMES = tuple("atb_%s_first" % source for source in SOURCES) \
    + tuple("net_%s_first" % source for source in SOURCES) \
    + tuple("valid_%s_first" % source for source in SOURCES) \
    + tuple("valid_%s" % read for read in PAIR_READS)

# ngspice appends the window to some measures (x = 1.0e-01 from= ... to= ...)
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+\w+=.*)?\s*$")


class PostError(Exception):
    pass


def read_log(path, names=READOUT_NAMES):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PostError("cannot read %s: %s" % (path, error.strerror)) from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise PostError("%s line %d: %s has no number: %r" % (path, number, name, field)) from None
        if value != value or value in (float("inf"), float("-inf")):
            raise PostError("%s line %d: %s is not finite" % (path, number, name))
        if name in values and values[name] != value:
            raise PostError("%s line %d: %s given twice (%g, %g)" % (path, number, name, values[name], value))
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise PostError("%s: missing %s" % (path, ", ".join(missing)))
    return values


def detector_figures(values):
    predicted = predicted_gain_db(
        values["vdd_read"],
        values["atb_replica_on"], values["atb_detector_on"],
        values["atb_replica_off"], values["atb_detector_off"],
        values["source_dbm"], values["temp_read"])
    return predicted, abs(predicted - values["gain_db"])


def bus_figures(values):
    """Largest first-pass difference between atb and its source net (mV), and reads taken with valid low."""
    differences = [abs(values["atb_%s_first" % source] - values["net_%s_first" % source]) for source in SOURCES]
    half_supply = values["vdd_read"] / 2
    valid = ["valid_%s_first" % source for source in SOURCES] + ["valid_%s" % read for read in PAIR_READS]
    low = sum(1 for name in valid if values[name] < half_supply)
    return 1000 * max(differences), low


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        values = read_log(path, READOUT_NAMES + BUS_NAMES)
        predicted, error = detector_figures(values)
        bus_error_mv, valid_low_reads = bus_figures(values)
    except (PostError, ReadoutError) as failure:
        print("function_post: %s" % failure, file=sys.stderr)
        return 1
    print("detector_gain_db = %.4f" % predicted)
    print("detector_error_db = %.4f" % error)
    print("bus_error_mv = %.6f" % bus_error_mv)
    print("valid_low_reads = %d" % valid_low_reads)
    return 0


if __name__ == "__main__":
    sys.exit(main())
