#!/usr/bin/env python3
"""Detector readout against the output amplitude and the input power, for the datasheet."""

import argparse
import math
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SWINGS_MV = (5, 10, 15, 25, 40, 60, 80)
# whole-circuit gain at typical (function bench, CI run of 6d1ecd0), to turn
# amplitude into input power
GAIN_DB = 13.21
FIGURE = re.compile(r"^detector typical swing_mv=([0-9.]+)(?: [a-z_]+=[0-9.]+)*: .*\bgain_db=([-0-9.e]+), "
                    r".*\bdetector_gain_db=([-0-9.e]+)")


def run_detector():
    command = ["signoff", "sim", "signoff/lna.toml", "detector", "--corner", "typical", "--samples", "0", "-j", "2",
               "--at", "swing_mv=" + ",".join(str(swing) for swing in SWINGS_MV)]
    result = subprocess.run(command, capture_output=True, text=True)
    # The bench's rows hold one known amplitude, so swept far from it a row
    # such as readout_constants misses (exit 1); the curve needs only the
    # figures of every swing. Any other status is a failed run.
    if result.returncode not in (0, 1):
        sys.exit("plot_detector: %s exited %d:\n%s" % (" ".join(command), result.returncode, result.stdout[-2000:]))
    for line in result.stdout.splitlines():
        if line.startswith("row ") and " missed " in line:
            print("plot_detector: note, off the row's amplitude: " + line, file=sys.stderr)
    points = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            points[float(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    missing = [swing for swing in SWINGS_MV if float(swing) not in points]
    if missing:
        sys.exit("plot_detector: no figures for swing_mv %s in:\n%s" % (missing, result.stdout[-2000:]))
    return [(swing,) + points[float(swing)] for swing in SWINGS_MV]


def input_dbm(output_mv):
    port_volts = output_mv / 1000 / 10 ** (GAIN_DB / 20)
    return 10 * math.log10(port_volts ** 2 / (2 * 50) / 1e-3)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args()

    # the bench gives the measured amplitude and the read one as gains from a 10 mV port
    true_mv, read_mv, error_db = [], [], []
    for swing, gain_db, read_gain_db in run_detector():
        true_mv.append(10 * 10 ** (gain_db / 20))
        read_mv.append(10 * 10 ** (read_gain_db / 20))
        error_db.append(read_gain_db - gain_db)
    power = [input_dbm(amplitude) for amplitude in true_mv]

    figure, (read_axes, error_axes) = plt.subplots(1, 2, figsize=(9, 3.6))
    read_axes.plot(power, read_mv, marker="o", label="read back")
    read_axes.plot(power, true_mv, linestyle="--", color="grey", label="applied")
    read_axes.set_yscale("log")
    read_axes.set_ylabel("differential output amplitude (mV peak)")
    read_axes.legend(fontsize=8)
    error_axes.plot(power, error_db, marker="o")
    error_axes.axhline(0, color="grey", linewidth=0.8)
    error_axes.set_ylabel("readout error (dB)")
    for axes in (read_axes, error_axes):
        axes.set_xlabel("input power at %.1f dB gain (dBm)" % GAIN_DB)
        axes.grid(True, alpha=0.3)

    figure.text(0.01, 0.01, "Made by scripts/plot_detector.py: signoff sim signoff/lna.toml detector --corner typical "
                "--samples 0 --at swing_mv=%s (detector and bus alone, no mismatch)." % ",".join(str(s) for s in SWINGS_MV),
                fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(args.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
