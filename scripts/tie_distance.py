#!/usr/bin/env python3
"""Farthest distance from N+ active in PWell to the nearest substrate tie (rule LU.b)."""

import argparse
import gzip
import math
import sys

import klayout.db as db
import numpy as np

# GDS layer/datatype pairs, as in the kit deck's layers_def.drc
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# The printed figure may exceed the true one by at most this much (um).
TOLERANCE = 0.01
SMALLEST_HALF_DIAGONAL = 1e-4
PAIRS_PER_CHUNK = 2_000_000
GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"


class MeasureError(Exception):
    pass


def check_gds(path):
    try:
        with open(path, "rb") as stream:
            start = stream.read(4)
        if start[:2] == GZIP_MAGIC:
            with gzip.open(path, "rb") as stream:
                start = stream.read(4)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}")
    if start != GDS_HEADER:
        raise MeasureError(f"{path} is not a GDS file")


def load_layout(path, top_name):
    check_gds(path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        message = str(error).splitlines()[0] if str(error) else "read failed"
        raise MeasureError(f"cannot read {path}: {message}")

    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise MeasureError(f"cell {top_name} not found in {path}")
        return layout, top

    tops = layout.top_cells()
    if not tops:
        raise MeasureError(f"{path} contains no cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise MeasureError(f"{path} has several top cells ({names}), choose one with --top")
    return layout, tops[0]


def flat_region(layout, top, layer_datatype):
    index = layout.find_layer(*layer_datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def derive_layers(layout, top):
    """Return (nact_fet, ptap) built the same way as ihp-sg13g2.drc."""
    activ = flat_region(layout, top, ACTIV)
    nsd_block = flat_region(layout, top, NSD_BLOCK)
    psd = flat_region(layout, top, PSD)
    nwell = flat_region(layout, top, NWELL)
    pwell_block = flat_region(layout, top, PWELL_BLOCK)
    digisub = flat_region(layout, top, DIGISUB)

    chip = db.Region(top.bbox())
    one_nm = max(1, round(0.001 / layout.dbu))
    digisub_gap = digisub - digisub.sized(-one_nm)
    pwell = (chip - pwell_block) - nwell - digisub_gap

    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    nact_fet = nactiv & pwell
    ptap = pactiv & pwell
    return nact_fet, ptap


def tie_edges(ptap, dbu):
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ptap.edges().each()]
    return np.array(rows, dtype=float).reshape(-1, 4) * dbu


def trapezoids(nact_fet, dbu):
    """Horizontal trapezoids as rows (y1, y2, x_left1, x_left2, x_right1, x_right2)."""
    rows = []
    for piece in nact_fet.decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
        points = [(point.x, point.y) for point in piece.each_point_hull()]
        ys = sorted({y for _, y in points})
        if len(ys) != 2:
            raise MeasureError(f"unexpected trapezoid {piece}")
        bottom = [x for x, y in points if y == ys[0]]
        top = [x for x, y in points if y == ys[1]]
        rows.append((ys[0], ys[1], min(bottom), min(top), max(bottom), max(top)))
    return np.array(rows, dtype=float).reshape(-1, 6) * dbu


def segment_distance(px, py, edges):
    ax, ay, bx, by = (edges[..., column] for column in range(4))
    dx = bx - ax
    dy = by - ay
    t = ((px - ax) * dx + (py - ay) * dy) / (dx * dx + dy * dy)
    t = np.clip(t, 0.0, 1.0)
    return np.hypot(px - ax - t * dx, py - ay - t * dy)


class TieField:
    """Distance to the nearest tie edge, with a short list of candidate edges per trapezoid."""

    def __init__(self, edges, traps):
        self.edges = edges
        corners_x, corners_y = trap_corners(traps)
        centre_x = corners_x.mean(axis=1)
        centre_y = corners_y.mean(axis=1)
        radius = np.hypot(corners_x - centre_x[:, None], corners_y - centre_y[:, None]).max(axis=1)

        # exact distance at each trapezoid centre, against every edge
        centre_distance = np.empty(len(traps))
        step = max(1, PAIRS_PER_CHUNK // len(edges))
        for start in range(0, len(traps), step):
            stop = start + step
            centre_distance[start:stop] = segment_distance(
                centre_x[start:stop, None], centre_y[start:stop, None], edges[None, :, :]
            ).min(axis=1)

        # Any point of a trapezoid is nearest to an edge whose bounding box lies within
        # the centre distance plus the trapezoid radius, so only those edges are kept.
        reach = centre_distance + radius + 1e-9
        edge_x0 = np.minimum(edges[:, 0], edges[:, 2])
        edge_x1 = np.maximum(edges[:, 0], edges[:, 2])
        edge_y0 = np.minimum(edges[:, 1], edges[:, 3])
        edge_y1 = np.maximum(edges[:, 1], edges[:, 3])
        trap_x0 = np.minimum(traps[:, 2], traps[:, 3])
        trap_x1 = np.maximum(traps[:, 4], traps[:, 5])
        trap_y0 = traps[:, 0]
        trap_y1 = traps[:, 1]
        trap_ids = []
        edge_ids = []
        for start in range(0, len(traps), step):
            stop = start + step
            gap_x = np.maximum(
                0.0,
                np.maximum(edge_x0[None, :] - trap_x1[start:stop, None], trap_x0[start:stop, None] - edge_x1[None, :]),
            )
            gap_y = np.maximum(
                0.0,
                np.maximum(edge_y0[None, :] - trap_y1[start:stop, None], trap_y0[start:stop, None] - edge_y1[None, :]),
            )
            near = np.hypot(gap_x, gap_y) <= reach[start:stop, None]
            rows, columns = np.nonzero(near)
            trap_ids.append(rows + start)
            edge_ids.append(columns)
        trap_ids = np.concatenate(trap_ids)
        self.candidates = np.concatenate(edge_ids)
        self.count = np.bincount(trap_ids, minlength=len(traps))
        self.first = np.concatenate(([0], np.cumsum(self.count)[:-1]))

    def distance(self, px, py, trap):
        result = np.empty(len(px))
        counts = self.count[trap]
        ends = np.cumsum(counts)
        start = 0
        while start < len(px):
            limit = ends[start] - counts[start] + PAIRS_PER_CHUNK
            stop = max(int(np.searchsorted(ends, limit, side="right")), start + 1)
            chunk_counts = counts[start:stop]
            offsets = np.concatenate(([0], np.cumsum(chunk_counts)[:-1]))
            total = int(chunk_counts.sum())
            owner = np.repeat(np.arange(stop - start), chunk_counts)
            edge = self.candidates[np.repeat(self.first[trap[start:stop]], chunk_counts) + np.arange(total) - offsets[owner]]
            pair_distance = segment_distance(px[start:stop][owner], py[start:stop][owner], self.edges[edge])
            result[start:stop] = np.minimum.reduceat(pair_distance, offsets)
            start = stop
        return result


def trap_corners(traps):
    y1, y2, left1, left2, right1, right2 = traps.T
    corners_x = np.stack([left1, right1, right2, left2], axis=1)
    corners_y = np.stack([y1, y1, y2, y2], axis=1)
    return corners_x, corners_y


def side_normals(traps):
    """Outward-agnostic normals of the two slanted sides and the trapezoid's extent along them."""
    y1, y2, left1, left2, right1, right2 = traps.T
    corners_x, corners_y = trap_corners(traps)
    normals = []
    for bottom_x, top_x in ((left1, left2), (right1, right2)):
        normal_x = y2 - y1
        normal_y = -(top_x - bottom_x)
        length = np.hypot(normal_x, normal_y)
        normal_x = normal_x / length
        normal_y = normal_y / length
        projection = corners_x * normal_x[:, None] + corners_y * normal_y[:, None]
        normals.append((normal_x, normal_y, projection.min(axis=1), projection.max(axis=1)))
    return normals


def inside(px, py, traps, trap):
    y1, y2, left1, left2, right1, right2 = traps[trap].T
    fraction = (py - y1) / (y2 - y1)
    left = left1 + fraction * (left2 - left1)
    right = right1 + fraction * (right2 - right1)
    return (py >= y1) & (py <= y2) & (px >= left) & (px <= right)


def touches(cx, cy, hx, hy, normals, trap):
    """Separating-axis test of cells against their trapezoids (cells lie inside the bounding box)."""
    keep = np.ones(len(cx), dtype=bool)
    for normal_x, normal_y, low, high in normals:
        nx = normal_x[trap]
        ny = normal_y[trap]
        centre = cx * nx + cy * ny
        reach = hx * np.abs(nx) + hy * np.abs(ny) + 1e-9
        keep &= (centre + reach >= low[trap]) & (centre - reach <= high[trap])
    return keep


def farthest_point(traps, field):
    """Branch and bound over cells, using that the tie distance is 1-Lipschitz.

    A cell's upper bound is the distance at its centre plus its half-diagonal, and the
    lower bound is the best distance seen at a point known to lie in N+ area. Cells are
    halved across their longer side until their upper bound is within TOLERANCE.
    """
    normals = side_normals(traps)

    # start from the corners
    corners_x, corners_y = trap_corners(traps)
    corner_trap = np.repeat(np.arange(len(traps)), 4)
    corner_x = corners_x.ravel()
    corner_y = corners_y.ravel()
    corner_distance = field.distance(corner_x, corner_y, corner_trap)
    best = int(np.argmax(corner_distance))
    lower = float(corner_distance[best])
    where = (float(corner_x[best]), float(corner_y[best]))
    upper = lower

    # one cell per trapezoid bounding box
    x0 = np.minimum(traps[:, 2], traps[:, 3])
    x1 = np.maximum(traps[:, 4], traps[:, 5])
    cx = (x0 + x1) / 2
    cy = (traps[:, 0] + traps[:, 1]) / 2
    hx = (x1 - x0) / 2
    hy = (traps[:, 1] - traps[:, 0]) / 2
    trap = np.arange(len(traps))

    while len(cx):
        distance = field.distance(cx, cy, trap)

        # lower bound from centres inside the area
        valid = inside(cx, cy, traps, trap)
        if valid.any():
            index = int(np.argmax(np.where(valid, distance, -1.0)))
            if distance[index] > lower:
                lower = float(distance[index])
                where = (float(cx[index]), float(cy[index]))

        # drop, settle or split
        half_diagonal = np.hypot(hx, hy)
        bound = distance + half_diagonal
        alive = bound > lower
        settled = alive & ((bound <= lower + TOLERANCE) | (half_diagonal < SMALLEST_HALF_DIAGONAL))
        if settled.any():
            upper = max(upper, float(bound[settled].max()))
        split = alive & ~settled
        cx, cy, hx, hy, trap = cx[split], cy[split], hx[split], hy[split], trap[split]

        wide = hx >= hy
        shift_x = np.where(wide, hx / 2, 0.0)
        shift_y = np.where(wide, 0.0, hy / 2)
        hx = np.where(wide, hx / 2, hx)
        hy = np.where(wide, hy, hy / 2)
        cx = np.concatenate((cx - shift_x, cx + shift_x))
        cy = np.concatenate((cy - shift_y, cy + shift_y))
        hx = np.concatenate((hx, hx))
        hy = np.concatenate((hy, hy))
        trap = np.concatenate((trap, trap))

        keep = touches(cx, cy, hx, hy, normals, trap)
        cx, cy, hx, hy, trap = cx[keep], cy[keep], hx[keep], hy[keep], trap[keep]

    return max(upper, lower), lower, where


def round_up(value, step=0.01):
    # Float noise must never round the figure down, so a hair is added before the ceiling.
    return math.ceil(value / step + 1e-6) * step


def netlist_transistors(path, cell):
    """MOS instances of one subcircuit of a SPICE netlist (an extracted one lists every finger)."""
    try:
        text = open(path).read().lower()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}")
    count, inside, found = 0, False, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell.lower()
            found = found or inside
        elif words[0].startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xm":
            plain = [word for word in words[1:] if "=" not in word]
            if plain and ("nmos" in plain[-1] or "pmos" in plain[-1]):
                count += 1
    if not found:
        raise MeasureError(f"no subcircuit {cell} in {path}")
    return count


def check_netlist(path, layout, top):
    """The layout must be the one the netlist came from: one gate a transistor."""
    gates = (flat_region(layout, top, ACTIV) & flat_region(layout, top, GATPOLY)).merged().count()
    transistors = netlist_transistors(path, top.name)
    if gates != transistors:
        raise MeasureError(f"{top.name} has {gates} gates in the layout but {transistors} transistors in {path}")


def measure(path, top_name, netlist=None):
    layout, top = load_layout(path, top_name)
    if netlist:
        check_netlist(netlist, layout, top)
    nact_fet, ptap = derive_layers(layout, top)
    if nact_fet.is_empty():
        raise MeasureError(f"no N+ active in PWell in cell {top.name}")
    if ptap.is_empty():
        raise MeasureError(f"N+ active in PWell but no substrate tie in cell {top.name}")

    edges = tie_edges(ptap, layout.dbu)
    traps = trapezoids(nact_fet, layout.dbu)
    field = TieField(edges, traps)
    upper, lower, where = farthest_point(traps, field)
    return upper, lower, where


def main(argv=None):
    parser = argparse.ArgumentParser(description="Farthest N+ active point from a substrate tie (LU.b).")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--top", help="cell to measure (default: the single top cell)")
    parser.add_argument("--netlist", help="extracted netlist of the same cell, whose transistors must match the layout's gates")
    arguments = parser.parse_args(argv)

    try:
        upper, lower, where = measure(arguments.layout, arguments.top, arguments.netlist)
    except MeasureError as error:
        print(f"tie_distance: {error}", file=sys.stderr)
        return 1

    print(f"tie_distance_um = {round_up(upper):.2f}")
    print(f"farthest_x_um = {where[0]:.3f}")
    print(f"farthest_y_um = {where[1]:.3f}")
    print(f"farthest_point_distance_um = {lower:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
