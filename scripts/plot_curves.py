#!/usr/bin/env python3
"""Gain, S11 and noise figure against frequency at every corner, for the datasheet."""

import argparse
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold")
CONFIG = "signoff/lna.toml"


def run_bench(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit("plot_curves: %s exited %d:\n%s" % (" ".join(command), result.returncode, result.stdout[-2000:]))
    return os.path.join("build", "signoff", "lna.sim." + bench, "spec", bench, corner)


def read_columns(path, count):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        sys.exit("plot_curves: cannot read %s: %s" % (path, error))
    if table.shape[1] != 2 * count or not np.all(np.isfinite(table)):
        sys.exit("plot_curves: %s: expected %d finite columns" % (path, 2 * count))
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args()

    figure, (gain_axes, s11_axes, nf_axes) = plt.subplots(1, 3, figsize=(11, 3.6))
    for corner in CORNERS:
        sparam = read_columns(os.path.join(run_bench("sparam", corner), "sparam_curves.txt"), 2)
        noise = read_columns(os.path.join(run_bench("noise", corner), "noise_curve.txt"), 1)
        gain_axes.plot(sparam[:, 0] / 1e9, sparam[:, 1], label=corner)
        s11_axes.plot(sparam[:, 0] / 1e9, sparam[:, 3], label=corner)
        nf_axes.plot(noise[:, 0] / 1e9, noise[:, 1], marker=".", label=corner)

    # the specification's limits
    gain_axes.axhline(10, color="grey", linestyle="--")
    s11_axes.axhline(-8, color="grey", linestyle="--")
    nf_axes.axhline(4.5, color="grey", linestyle="--")

    for axes, title, unit in ((gain_axes, "gain", "dB"), (s11_axes, "S11", "dB"), (nf_axes, "noise figure", "dB")):
        axes.set_title(title)
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(unit)
        axes.grid(True, alpha=0.3)
    nf_axes.legend(fontsize=8)

    figure.text(0.01, 0.01, "Made by scripts/plot_curves.py: signoff sim signoff/lna.toml sparam and noise at each corner, "
                "core extracted from its layout, bias, detector and test bus as schematics. Dashed: the limits.",
                fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(args.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
