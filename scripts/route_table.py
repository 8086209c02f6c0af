#!/usr/bin/env python3
"""Current density and DC drop of every route piece that the core's layout scripts draw.

Reads the piece list that make layout writes (build/layout/lna_core_routes.txt)
and the stage currents of the headroom record, and prints one row a piece with
its current and density against the kit's limit less 20%, and each supply
return's drop at slow_hot. Exits 1 when a piece or a drop is over.
"""
import argparse
import re
import sys

# the kit's process specification, section 2.15 (105 C): mA/um of width for
# wires, mA a cut for contacts and vias
LIMIT = {"m1": 1.0, "m2": 2.0, "m3": 2.0, "m4": 2.0, "m5": 2.0, "m6": 15.0, "m7": 16.0,
         "contact": 0.3, "via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4,
         "via5": 1.4, "via6": 10.0}
SPARE = 0.8
# metal resistance rises about 0.35% a kelvin (section 2.13); the drop is
# taken at 85 C from the maximum sheet and cut resistances
TEMPERATURE_FACTOR = 1 + 0.0035 * (85 - 27)
DROP_LIMIT_V = 0.005

# the stage current each route carries, as a formula of the record's currents
ROUTE_CURRENT = {
    "rfin_feed": "cg", "rfin_top_cg": "cg", "rfin_cg": "cg",
    "rfin_top_cs": "none", "rfin_cs": "none",
    "cg_out_top": "cg", "cg_out_stage": "cg",
    "cs_out_top": "cs", "cs_out_stage": "cs",
    "outp_top": "none", "outn_top": "none",
    "outp_stage": "follower", "outn_stage": "follower",
    "outp_tail": "follower", "outn_tail": "follower",
    "vdd_top_load": "load", "vdd_load": "load",
    "vdd_top_buffer": "followers", "vdd_buffer": "followers",
    "vss_top_cs": "cs", "vss_cs": "cs",
    "vss_top_buffer": "followers", "vss_buffer": "followers",
}
RETURNS = [("vdd_top_load", "vdd_load"), ("vdd_top_buffer", "vdd_buffer"),
           ("vss_top_cs", "vss_cs"), ("vss_top_buffer", "vss_buffer")]
# paths inside the core whose drop takes headroom from a stacked device; they
# have no budget of their own and are printed for the design notes
INNER = [("cg_out_top", "cg_out_stage"), ("cs_out_top", "cs_out_stage"),
         ("outp_tail", "outp_tail"), ("outn_tail", "outn_tail")]
NEEDED = ("i_cg", "i_cs", "i_follower", "i_core")


class TableError(Exception):
    pass


def read_pieces(path):
    pieces = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise TableError(f"can't read {path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 9 or words[1] not in ("wire", "cuts"):
            raise TableError(f"{path}:{number}: not a route piece: {line}")
        name, kind, layer = words[:3]
        if layer not in LIMIT:
            raise TableError(f"{path}:{number}: unknown layer {layer}")
        if name not in ROUTE_CURRENT:
            raise TableError(f"{path}:{number}: route {name} carries no known current")
        size, length, parallel, ohm, ohm_max, share = (float(word) for word in words[3:])
        if not 0.0 <= share <= 1.0:
            raise TableError(f"{path}:{number}: a share of {share} of the route's current")
        pieces.append({"route": name, "kind": kind, "layer": layer, "size": size, "length": length,
                       "parallel": int(parallel), "ohm": ohm, "ohm_max": ohm_max, "share": share})
    if not pieces:
        raise TableError(f"{path}: no route piece")
    return pieces


def read_currents(path, corner):
    """The named currents (A) of one corner's nominal line of the headroom record."""
    try:
        text = open(path).read()
    except OSError as error:
        raise TableError(f"can't read {path}: {error.strerror}")
    match = re.search(rf"^headroom {re.escape(corner)}: (.*)$", text, re.M)
    if not match:
        raise TableError(f"{path}: no nominal line for {corner}")
    values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", match.group(1)))
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise TableError(f"{path}: {corner} has no {', '.join(missing)}")
    currents = {name: float(values[name]) for name in NEEDED}
    stages = currents["i_cg"] + currents["i_cs"] + 2 * currents["i_follower"]
    if abs(currents["i_core"] - stages) > 0.01 * abs(currents["i_core"]):
        raise TableError(f"{path}: {corner}: the stage currents add to {stages * 1e3:.3f} mA "
                         f"against {currents['i_core'] * 1e3:.3f} mA into the core")
    return currents


def stage_current(key, currents):
    return {"cg": currents["i_cg"], "cs": currents["i_cs"],
            "follower": currents["i_follower"], "followers": 2 * currents["i_follower"],
            "load": currents["i_cg"] + currents["i_cs"], "none": 0.0}[key]


def density(piece, current_ma):
    if piece["kind"] == "wire":
        return current_ma / (piece["size"] * piece["parallel"])
    return current_ma / piece["size"]


def rows(pieces, currents_by_corner):
    table = []
    for piece in pieces:
        key = ROUTE_CURRENT[piece["route"]]
        current_ma = max(abs(stage_current(key, currents)) for currents in currents_by_corner) * 1e3
        current_ma *= piece["share"]
        value = density(piece, current_ma)
        limit = LIMIT[piece["layer"]] * SPARE
        table.append((piece, current_ma, value, limit, value <= limit))
    return table


def drops(pieces, currents, paths=RETURNS, required=True):
    result = []
    for top, stage in paths:
        path = [piece for piece in pieces if piece["route"] in (top, stage)]
        if not any(piece["route"] == stage for piece in pieces):
            if not required:
                continue
            raise TableError(f"route {stage} has no piece")
        current = abs(stage_current(ROUTE_CURRENT[stage], currents))
        # each piece drops its share of the current over its own resistance
        drop = sum(piece["ohm_max"] * piece["share"] for piece in path) * TEMPERATURE_FACTOR * current
        ohm = sum(piece["ohm_max"] for piece in path) * TEMPERATURE_FACTOR
        result.append((stage, ohm, current * 1e3, drop, drop <= DROP_LIMIT_V))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("pieces")
    parser.add_argument("record")
    parser.add_argument("--density-corners", default="fast_cold,fast_hot_low")
    parser.add_argument("--drop-corner", default="slow_hot")
    args = parser.parse_args(argv)
    try:
        pieces = read_pieces(args.pieces)
        corners = args.density_corners.split(",")
        table = rows(pieces, [read_currents(args.record, corner) for corner in corners])
        drop_currents = read_currents(args.record, args.drop_corner)
        drop_table = drops(pieces, drop_currents)
        inner_table = drops(pieces, drop_currents, INNER, required=False)
    except TableError as error:
        print(f"route_table: {error}", file=sys.stderr)
        return 2
    print(f"Current density at the larger current of {', '.join(corners)}, limit less 20%")
    print(f"{'route':16} {'layer':7} {'width/cuts':>10} {'length':>7} {'mA':>7} {'density':>8} {'limit':>6}")
    for piece, current_ma, value, limit, ok in table:
        size = f"{piece['size']:g}" + (f" x{piece['parallel']}" if piece["parallel"] > 1 else "")
        unit = "mA/um" if piece["kind"] == "wire" else "mA/cut"
        length = f"{piece['length']:g}" if piece["kind"] == "wire" else "-"
        print(f"{piece['route']:16} {piece['layer']:7} {size:>10} {length:>7} {current_ma:7.3f} "
              f"{value:8.3f} {limit:6.2f} {unit}{'' if ok else '  OVER'}")
    print(f"DC drop of each supply return at {args.drop_corner} (maximum sheet and cut resistance at 85 C)")
    for stage, ohm, current_ma, drop, ok in drop_table:
        print(f"{stage:16} {ohm:8.4f} ohm {current_ma:7.3f} mA {drop * 1e3:7.3f} mV{'' if ok else '  OVER'}")
    print(f"DC drop along paths inside the core at {args.drop_corner}")
    for stage, ohm, current_ma, drop, _ in inner_table:
        print(f"{stage:16} {ohm:8.4f} ohm {current_ma:7.3f} mA {drop * 1e3:7.3f} mV")
    over = sum(not row[-1] for row in table) + sum(not row[-1] for row in drop_table)
    if over:
        print(f"route_table: {over} pieces or returns over their limit", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
