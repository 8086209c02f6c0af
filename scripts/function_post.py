#!/usr/bin/env python3
"""Detector gain error of the whole-circuit bench, from the readings in run.log."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from detector_readout import ReadoutError, predicted_gain_db  # noqa: E402

NAMES = (
    "vdd_read", "temp_read", "source_dbm", "gain_db",
    "atb_replica_off", "atb_detector_off",
    "atb_replica_on", "atb_detector_on",
)

# ngspice appends the window to some measures (x = 1.0e-01 from= ... to= ...)
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+\w+=.*)?\s*$")


class PostError(Exception):
    pass


def read_log(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PostError("cannot read %s: %s" % (path, error.strerror)) from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match or match.group(1) not in NAMES:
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

    missing = [name for name in NAMES if name not in values]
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


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        predicted, error = detector_figures(read_log(path))
    except (PostError, ReadoutError) as failure:
        print("function_post: %s" % failure, file=sys.stderr)
        return 1
    print("detector_gain_db = %.4f" % predicted)
    print("detector_error_db = %.4f" % error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
