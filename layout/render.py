#!/usr/bin/env python3
"""Draws the core's GDS into a PNG: python3 layout/render.py IN.gds OUT.png"""
import os
import sys

import klayout.lay as lay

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
view.save_image(target, 1000, 650)
