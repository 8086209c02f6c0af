#!/usr/bin/env python3
"""Pin table of the drawn core from its GDS: python3 layout/pins.py IN.gds

Prints one reStructuredText row a pin shape: net, metal, width along its edge,
the edge and the position of its centre (um from the core's lower-left
corner), and the kind of signal it carries.
"""
import sys

import klayout.db as db

METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5",
          126: "TopMetal1", 134: "TopMetal2"}
PIN, TEXT = 2, 25
KIND = {"rfin": "RF input", "outp": "RF output", "outn": "RF output",
        "vb_cg": "DC bias", "vb_cs": "DC bias", "vb_cas": "DC bias", "vb_tail": "DC bias",
        "vb_fol": "DC bias", "cg_dc": "DC sense to the bias",
        "mon_cg": "monitor", "mon_cs": "monitor", "mon_buf": "monitor",
        "vdd": "supply", "vss": "ground"}


def pins(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    frame = top.dbbox()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METALS or info.datatype != PIN:
            continue
        texts = layout.find_layer(info.layer, TEXT)
        labels = [] if texts is None else [shape for shape in top.shapes(texts).each() if shape.is_text()]
        for shape in top.shapes(index).each():
            box = shape.dbbox()
            names = [label.text_string for label in labels if box.contains(label.dtext.position())]
            if len(names) != 1:
                raise SystemExit(f"pins: the {METALS[info.layer]} pin at {box} carries {len(names)} labels")
            found.append((names[0], METALS[info.layer], box))
    if not found:
        raise SystemExit(f"pins: {path} has no pin")
    rows = []
    for name, metal, box in found:
        if name not in KIND:
            raise SystemExit(f"pins: no kind for pin {name}")
        edges = {"left": abs(box.left - frame.left), "right": abs(frame.right - box.right),
                 "bottom": abs(box.bottom - frame.bottom), "top": abs(frame.top - box.top)}
        edge = min(edges, key=edges.get)
        width = box.height() if edge in ("left", "right") else box.width()
        centre = box.center()
        rows.append((name, metal, width, edge, centre.x - frame.left, centre.y - frame.bottom, KIND[name]))
    order = {"left": 0, "bottom": 1, "right": 2, "top": 3}
    rows.sort(key=lambda row: (order[row[3]], row[5] if row[3] in ("left", "right") else row[4]))
    return frame, rows


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    frame, rows = pins(argv[1])
    print(f"Core {frame.width():.2f} by {frame.height():.2f} um.")
    print()
    header = ("net", "metal", "width (um)", "edge", "x (um)", "y (um)", "carries")
    cells = [header] + [(name, metal, f"{width:.2f}", edge, f"{x:.2f}", f"{y:.2f}", kind)
                        for name, metal, width, edge, x, y, kind in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip())
    print(rule)
    for row in cells[1:]:
        print("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    print(rule)


if __name__ == "__main__":
    main(sys.argv)
