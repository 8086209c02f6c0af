#!/usr/bin/env python3
"""Gain of the LNA predicted from the detector and replica readings on the test bus."""

import argparse
import math
import sys

# lna_detector at typical, from the detector bench's settled run:
#   signoff sim signoff/lna.toml detector --corner typical --at tone_ns=250
# It prints slope_factor, coupling_ratio and buffer_gain. Rerun it after a change
# to the detector, its bias or the outputs, and copy them here.
SLOPE_FACTOR = 1.394
COUPLING_RATIO = 0.739
BUFFER_GAIN = 0.915

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

PORT_AMPLITUDE_AT_MINUS_30_DBM = 0.010
TEMPERATURE_RANGE_C = (-40.0, 125.0)


class ReadoutError(ValueError):
    pass


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ReadoutError("%s is not a number: %r" % (name, value)) from None
    if not math.isfinite(number):
        raise ReadoutError("%s is not finite: %r" % (name, value))
    return number


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


def port_amplitude(source_dbm):
    return PORT_AMPLITUDE_AT_MINUS_30_DBM * 10.0 ** ((source_dbm + 30.0) / 20.0)


def output_amplitude(vdd, replica_on, detector_on, replica_off, detector_off, temperature_c):
    """Differential amplitude at outp/outn from the bus readings (volts)."""
    vdd = _number("vdd", vdd)
    replica_on = _number("replica_on", replica_on)
    detector_on = _number("detector_on", detector_on)
    replica_off = _number("replica_off", replica_off)
    detector_off = _number("detector_off", detector_off)
    temperature_c = _number("temperature_c", temperature_c)

    low, high = TEMPERATURE_RANGE_C
    if not low <= temperature_c <= high:
        raise ReadoutError("temperature %.1f C is outside %.0f..%.0f C" % (temperature_c, low, high))
    if vdd <= 0.0:
        raise ReadoutError("vdd must be positive, got %g V" % vdd)
    for name, value in (("replica_on", replica_on), ("detector_on", detector_on),
                        ("replica_off", replica_off), ("detector_off", detector_off)):
        if not 0.0 <= value <= vdd:
            raise ReadoutError("%s = %g V is outside 0..vdd" % (name, value))

    drop = vdd - replica_on
    if drop <= 0.0:
        raise ReadoutError("no drop on the replica load (vdd - replica_on = %g V)" % drop)
    delta = (replica_on - detector_on) - (replica_off - detector_off)
    if delta <= 0.0:
        raise ReadoutError("detector signal dV = %g V is not positive" % delta)

    # dV reaches the bus through the unity buffers, whose gain is below one
    ratio = delta / (BUFFER_GAIN * drop)
    return 4.0 * SLOPE_FACTOR * thermal_voltage(temperature_c) / COUPLING_RATIO * math.sqrt(ratio)


def predicted_gain_db(vdd, replica_on, detector_on, replica_off, detector_off, source_dbm, temperature_c):
    source_dbm = _number("source_dbm", source_dbm)
    amplitude = output_amplitude(vdd, replica_on, detector_on, replica_off, detector_off, temperature_c)
    return 20.0 * math.log10(amplitude / port_amplitude(source_dbm))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vdd", required=True, help="supply (V)")
    parser.add_argument("--replica-on", required=True, help="replica reading, tone on (V)")
    parser.add_argument("--detector-on", required=True, help="detector reading, tone on (V)")
    parser.add_argument("--replica-off", required=True, help="replica reading, tone off (V)")
    parser.add_argument("--detector-off", required=True, help="detector reading, tone off (V)")
    parser.add_argument("--source-dbm", required=True, help="source power into the matched port (dBm)")
    parser.add_argument("--temperature", required=True, help="die temperature (C)")
    arguments = parser.parse_args(argv)

    try:
        gain = predicted_gain_db(arguments.vdd, arguments.replica_on, arguments.detector_on,
                                 arguments.replica_off, arguments.detector_off,
                                 arguments.source_dbm, arguments.temperature)
    except ReadoutError as error:
        print("detector_readout: %s" % error, file=sys.stderr)
        return 1
    print("gain_db = %.4f" % gain)
    return 0


if __name__ == "__main__":
    sys.exit(main())
