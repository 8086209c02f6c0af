#!/usr/bin/env python3
"""Draws the core's GDS into a PNG with a caption: python3 layout/render.py IN.gds OUT.png"""
import os
import sys
import tempfile

import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

if len(sys.argv) != 3:
    sys.exit(__doc__)
source, target = sys.argv[1:]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(source, True)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

with tempfile.TemporaryDirectory() as folder:
    raw = os.path.join(folder, "raw.png")
    view.save_image(raw, 1000, 650)
    pixels = mpimg.imread(raw)

figure = plt.figure(figsize=(10, 6.9), dpi=100)
axes = figure.add_axes((0, 0.06, 1, 0.94))
axes.imshow(pixels, interpolation="nearest")
axes.axis("off")
figure.text(0.01, 0.02, "lna_core, %s: drawn by layout/lna_core.tcl (make layout), rendered by layout/render.py "
            "(make layout-png) with the kit's layer properties." % os.path.basename(source), fontsize=9)
figure.savefig(target)
