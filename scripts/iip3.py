#!/usr/bin/env python3
"""Two-tone IIP3 from an ngspice wrdata record of the differential output."""

import argparse
import math
import os
import sys

import numpy as np

WINDOW = 50e-9
BIN_HZ = 20e6
TONE_LOW_HZ = 3.50e9
TONE_HIGH_HZ = 3.52e9
IM3_LOW_HZ = 2 * TONE_LOW_HZ - TONE_HIGH_HZ
IM3_HIGH_HZ = 2 * TONE_HIGH_HZ - TONE_LOW_HZ

# An IM3 line must stand this far above the median bin of the spectrum.
FLOOR_FACTOR = 10.0
GRID_TOLERANCE = 1e-3


class MeasureError(Exception):
    pass


def resolve(path):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def read_wrdata(path):
    """Return time and the value columns of a wrdata file as arrays."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    rows = []
    width = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            # wr_vecnames puts one header line of names on top
            if number == 1 and not any(_is_number(field) for field in fields):
                continue
            raise MeasureError(f"{path}:{number}: not a line of numbers: {line.strip()[:60]!r}")
        if len(values) % 2 or (width is not None and len(values) != width):
            raise MeasureError(f"{path}:{number}: expected {width or 'an even number of'} columns, got {len(values)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        width = len(values)
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data")
    table = np.array(rows)
    return table[:, 0], table[:, 1::2]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def differential(columns, path):
    if columns.shape[1] == 1:
        return columns[:, 0]
    if columns.shape[1] == 2:
        return columns[:, 0] - columns[:, 1]
    raise MeasureError(f"{path}: expected v(outp)-v(outn) or v(outp) and v(outn), got {columns.shape[1]} value columns")


def last_window(time, signal):
    if len(time) < 3:
        raise MeasureError("record has fewer than three samples")
    steps = np.diff(time)
    step = float(np.median(steps))
    if step <= 0:
        raise MeasureError("time does not increase")
    if np.max(np.abs(steps - step)) > GRID_TOLERANCE * step:
        worst = float(np.max(np.abs(steps - step)))
        raise MeasureError(f"time grid is not uniform (step {step:.4g} s, worst deviation {worst:.3g} s); run linearize before wrdata")

    samples = WINDOW / step
    count = int(round(samples))
    if abs(samples - count) > GRID_TOLERANCE * 10:
        raise MeasureError(f"step {step:.6g} s does not divide the {WINDOW * 1e9:.0f} ns window")
    if 1 / step < 2 * IM3_HIGH_HZ:
        raise MeasureError(f"step {step:.4g} s is too coarse for {IM3_HIGH_HZ / 1e9:.2f} GHz")
    if len(time) < count + 1:
        span = time[-1] - time[0]
        raise MeasureError(f"record spans {span * 1e9:.3f} ns, the window needs {WINDOW * 1e9:.0f} ns")
    return signal[-count:]


def spectrum(window):
    """Peak amplitude of each 20 MHz bin, rectangular window."""
    return 2 * np.abs(np.fft.rfft(window)) / len(window)


def line(amplitudes, frequency):
    return float(amplitudes[int(round(frequency / BIN_HZ))])


def intercepts(amplitudes, tone_dbm):
    floor = FLOOR_FACTOR * float(np.median(amplitudes[1:]))
    tone_low = line(amplitudes, TONE_LOW_HZ)
    tone_high = line(amplitudes, TONE_HIGH_HZ)
    im3_low = line(amplitudes, IM3_LOW_HZ)
    im3_high = line(amplitudes, IM3_HIGH_HZ)

    for name, value in (("3.50 GHz tone", tone_low), ("3.52 GHz tone", tone_high),
                        ("3.48 GHz IM3", im3_low), ("3.54 GHz IM3", im3_high)):
        if not value > floor:
            raise MeasureError(f"{name} is {value:.3g} V, not above the floor of {floor:.3g} V "
                               f"({FLOOR_FACTOR:g} times the median bin)")

    low = tone_dbm + 10 * math.log10(tone_low / im3_low)
    high = tone_dbm + 10 * math.log10(tone_high / im3_high)
    return low, high


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file, relative to SIGNOFF_DIR when that is set")
    parser.add_argument("--tone-dbm", type=float, default=None,
                        help="available power of each tone in dBm (default: TONE_DBM from the environment)")
    args = parser.parse_args(argv)

    tone_dbm = args.tone_dbm
    if tone_dbm is None:
        text = os.environ.get("TONE_DBM")
        if text is None:
            print("iip3: give --tone-dbm or set TONE_DBM", file=sys.stderr)
            return 2
        try:
            tone_dbm = float(text)
        except ValueError:
            print(f"iip3: TONE_DBM is not a number: {text!r}", file=sys.stderr)
            return 2

    path = resolve(args.file)
    try:
        time, columns = read_wrdata(path)
        window = last_window(time, differential(columns, path))
        low, high = intercepts(spectrum(window), tone_dbm)
    except MeasureError as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1

    print(f"iip3_dbm = {min(low, high):.3f}")
    print(f"iip3_low_dbm = {low:.3f}")
    print(f"iip3_high_dbm = {high:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
