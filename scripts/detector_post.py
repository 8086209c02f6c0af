#!/usr/bin/env python3
"""Readout error, settle time and readout constants of the detector bench, from run.log and detector_tone.txt."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import detector_readout as readout  # noqa: E402
from function_post import PostError, read_log  # noqa: E402

READ_NAMES = (
    "tone_ns", "tone_start", "vdd_read", "temp_read", "source_dbm", "gain_db",
    "atb_replica_off", "atb_detector_off", "atb_replica_on", "atb_detector_on",
)
SETTLED_NAMES = (
    "swing_mv", "coupling",
    "replica_out_off", "detector_out_off", "replica_load_off", "detector_load_off",
    "replica_out_on", "detector_out_on", "replica_load_on", "detector_load_on",
)

# runs whose tone stays on this long carry the settled figures
SETTLED_TONE_NS = 200
FINAL_WINDOW = 20e-9
BAND_DB = 0.1
REPLICA_FROM = 100e-9


def read_tone(path):
    """Time, atb and rep_out from a wrdata record of v(atb) and v(rep_out)."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise PostError("cannot read %s: %s" % (path, error.strerror)) from None
    except ValueError as error:
        raise PostError("%s: not a table of numbers (%s)" % (path, error)) from None
    if table.shape[0] < 2 or table.shape[1] != 4:
        raise PostError("%s: expected rows of time, atb, time, rep_out" % path)
    if not np.all(np.isfinite(table)):
        raise PostError("%s: value is not finite" % path)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise PostError("%s: time does not increase" % path)
    return time, table[:, 1], table[:, 3]


def settle_time(time, signal, start):
    """Time after start from which the gain read from signal stays within BAND_DB of its final reading."""
    after = time >= start
    time, signal = time[after], signal[after]
    final_from = time[-1] - FINAL_WINDOW
    if time[-1] - start < 2 * FINAL_WINDOW:
        raise PostError("the record ends %.0f ns after the tone starts" % ((time[-1] - start) * 1e9))
    final = signal[time >= final_from].mean()
    if final <= 0:
        raise PostError("the final detector signal is %g V, not positive" % final)

    ratio = signal / final
    outside = np.ones(len(ratio), dtype=bool)
    positive = ratio > 0
    outside[positive] = np.abs(10 * np.log10(ratio[positive])) > BAND_DB
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if time[last] >= final_from:
        raise PostError("the reading is still outside %.2f dB in the final window" % BAND_DB)
    return time[last + 1] - start


def constants(values):
    """Slope factor, coupling and buffer gain that make the readout exact at this run's amplitude."""
    amplitude = values["swing_mv"] / 1000
    coupling = values["coupling"]
    load_signal = (values["replica_load_on"] - values["detector_load_on"]) \
        - (values["replica_load_off"] - values["detector_load_off"])
    load_drop = values["vdd_read"] - values["replica_load_on"]
    out_signal = (values["replica_out_on"] - values["detector_out_on"]) \
        - (values["replica_out_off"] - values["detector_out_off"])
    out_drop = values["vdd_read"] - values["replica_out_on"]
    for name, value in (("load signal", load_signal), ("load drop", load_drop),
                        ("bus signal", out_signal), ("bus drop", out_drop),
                        ("amplitude", amplitude), ("coupling", coupling)):
        if value <= 0:
            raise PostError("%s is %g, not positive" % (name, value))

    # G scales the ratio dV/drop that the readout takes from the bus
    gain = (out_signal / out_drop) / (load_signal / load_drop)
    thermal = readout.thermal_voltage(values["temp_read"])
    slope = coupling * amplitude / (4 * thermal) * math.sqrt(load_drop / load_signal)
    return slope, coupling, gain


def constants_error_db(slope, coupling, gain):
    """Gain error of the readout's fixed constants against these."""
    fixed = readout.SLOPE_FACTOR / (readout.COUPLING_RATIO * math.sqrt(readout.BUFFER_GAIN))
    measured = slope / (coupling * math.sqrt(gain))
    return abs(20 * math.log10(fixed / measured))


def figures(folder):
    values = read_log(os.path.join(folder, "run.log"), READ_NAMES)
    predicted = readout.predicted_gain_db(
        values["vdd_read"], values["atb_replica_on"], values["atb_detector_on"],
        values["atb_replica_off"], values["atb_detector_off"], values["source_dbm"], values["temp_read"])
    result = [("detector_gain_db", predicted), ("detector_error_db", abs(predicted - values["gain_db"]))]
    if values["tone_ns"] < SETTLED_TONE_NS:
        return result

    values.update(read_log(os.path.join(folder, "run.log"), SETTLED_NAMES))
    time, atb, replica = read_tone(os.path.join(folder, "detector_tone.txt"))
    start = values["tone_start"]
    offset = values["atb_replica_off"] - values["atb_detector_off"]
    signal = values["atb_replica_on"] - atb - offset
    settle = settle_time(time, signal, start)
    late = time >= start + REPLICA_FROM
    replica_shift = np.abs(replica[late] - values["replica_out_off"]).max()
    slope, coupling, gain = constants(values)
    result += [
        ("settle_ns", settle * 1e9),
        ("replica_shift_mv", replica_shift * 1000),
        ("slope_factor", slope),
        ("coupling_ratio", coupling),
        ("buffer_gain", gain),
        ("constants_error_db", constants_error_db(slope, coupling, gain)),
    ]
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except (PostError, readout.ReadoutError) as failure:
        print("detector_post: %s" % failure, file=sys.stderr)
        return 1
    for name, value in result:
        print("%s = %.4f" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
