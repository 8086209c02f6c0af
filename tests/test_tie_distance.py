import math
import random
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "tie_distance.py"

ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# figures are checked to this much (um)
CLOSE = 0.15


# layout builders

def write_gds(path, shapes, top="core", child_shapes=None, child_offset=(0.0, 0.0), extra_tops=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    place(layout, cell, shapes)
    if child_shapes:
        child = layout.create_cell("child")
        place(layout, child, child_shapes)
        shift = db.DCplxTrans(1.0, 0.0, False, *child_offset)
        cell.insert(db.DCellInstArray(child.cell_index(), shift))
    for name in extra_tops:
        spare = layout.create_cell(name)
        spare.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def place(layout, cell, shapes):
    for layer_datatype, items in shapes.items():
        target = cell.shapes(layout.layer(*layer_datatype))
        for item in items:
            if len(item) == 4:
                target.insert(db.DBox(*item))
            else:
                target.insert(db.DPolygon([db.DPoint(x, y) for x, y in item]))


def with_tie(shapes, box, margin=0.3):
    """Add a ptap (Activ under pSD) at box."""
    x0, y0, x1, y1 = box
    shapes.setdefault(ACTIV, []).append(box)
    shapes.setdefault(PSD, []).append((x0 - margin, y0 - margin, x1 + margin, y1 + margin))
    return shapes


def run(path, *options):
    started = time.monotonic()
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), *options],
        capture_output=True,
        text=True,
        timeout=120,
    )
    result.seconds = time.monotonic() - started
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"unparsed line: {line!r}"
        values[name] = float(number)
    assert "tie_distance_um" in values, result.stdout
    return values


def assert_fails(result):
    assert result.returncode != 0
    assert "tie_distance_um" not in result.stdout
    assert result.stdout.strip() == ""
    message = result.stderr.strip()
    assert message and len(message.splitlines()) == 1, result.stderr


# square areas beside a tie

def square_beside_tie(side, gap, tie_width=2.0):
    shapes = {ACTIV: [(0, 0, side, side)]}
    return with_tie(shapes, (-gap - tie_width, 0, -gap, side))


@pytest.mark.parametrize("side, gap, expected", [(18.0, 1.0, 19.0), (20.0, 1.0, 21.0)])
def test_square(tmp_path, side, gap, expected):
    path = write_gds(tmp_path / "square.gds", square_beside_tie(side, gap))
    values = figures(run(path))
    assert abs(values["tie_distance_um"] - expected) <= CLOSE
    assert values["tie_distance_um"] >= expected
    assert abs(values["farthest_x_um"] - side) <= CLOSE


def test_square_in_child_cell(tmp_path):
    path = write_gds(
        tmp_path / "child.gds", {}, child_shapes=square_beside_tie(18.0, 1.0), child_offset=(100.0, 50.0)
    )
    values = figures(run(path))
    assert abs(values["tie_distance_um"] - 19.0) <= CLOSE
    assert abs(values["farthest_x_um"] - 118.0) <= CLOSE


def test_corner_is_euclidean(tmp_path):
    # tie is a 2 um square below and left of the area, so the far corner is diagonal
    shapes = with_tie({ACTIV: [(0, 0, 12, 9)]}, (-3, -3, -1, -1))
    path = write_gds(tmp_path / "corner.gds", shapes)
    values = figures(run(path))
    expected = math.hypot(13, 10)
    assert expected <= values["tie_distance_um"] <= expected + CLOSE, path


def test_slanted_area(tmp_path):
    # convex area and convex tie, so the farthest point is a vertex
    octagon = [(2, 0), (8, 0), (10, 2), (10, 8), (8, 10), (2, 10), (0, 8), (0, 2)]
    shapes = with_tie({ACTIV: [octagon]}, (-4, 4, -2, 6))
    values = figures(run(write_gds(tmp_path / "octagon.gds", shapes)))
    expected = max(math.hypot(x + 2, max(0, 4 - y, y - 6)) for x, y in octagon)
    assert expected <= values["tie_distance_um"] <= expected + CLOSE


# cases the kit deck lets through

def test_strip_tied_at_one_end(tmp_path):
    # one 40 um Activ strip, pSD over its first 2 um
    shapes = {ACTIV: [(0, 0, 40, 1)], PSD: [(-0.5, -0.5, 2, 1.5)]}
    values = figures(run(write_gds(tmp_path / "strip.gds", shapes)))
    assert abs(values["tie_distance_um"] - 38.0) <= CLOSE
    assert abs(values["farthest_x_um"] - 40.0) <= CLOSE


def test_area_overlapping_tie(tmp_path):
    # pSD turns one corner of the Activ square into the tie
    shapes = {ACTIV: [(0, 0, 10, 10)], PSD: [(-1, -1, 2, 2)]}
    values = figures(run(write_gds(tmp_path / "overlap.gds", shapes)))
    expected = math.hypot(8, 8)
    assert expected <= values["tie_distance_um"] <= expected + CLOSE


# layer derivations

def test_area_in_nwell_ignored(tmp_path):
    far = (200, 0, 210, 10)
    shapes = square_beside_tie(18.0, 1.0)
    shapes[ACTIV].append(far)
    bare = figures(run(write_gds(tmp_path / "bare.gds", shapes)))
    assert bare["tie_distance_um"] > 150

    shapes[NWELL] = [(195, -5, 215, 15)]
    values = figures(run(write_gds(tmp_path / "nwell.gds", shapes)))
    assert abs(values["tie_distance_um"] - 19.0) <= CLOSE


@pytest.mark.parametrize("layer", [PWELL_BLOCK, NSD_BLOCK])
def test_blocked_area_ignored(tmp_path, layer):
    shapes = square_beside_tie(18.0, 1.0)
    shapes[ACTIV].append((200, 0, 210, 10))
    shapes[layer] = [(195, -5, 215, 15)]
    values = figures(run(write_gds(tmp_path / "blocked.gds", shapes)))
    assert abs(values["tie_distance_um"] - 19.0) <= CLOSE


def test_tie_in_nwell_not_counted(tmp_path):
    # the near tie sits in NWell, so only the far one counts
    shapes = with_tie({ACTIV: [(0, 0, 5, 5)]}, (-3, 0, -1, 5))
    with_tie(shapes, (-33, 0, -31, 5))
    shapes[NWELL] = [(-4, -1, -0.5, 6)]
    values = figures(run(write_gds(tmp_path / "ntie.gds", shapes)))
    assert abs(values["tie_distance_um"] - 36.0) <= CLOSE


@pytest.mark.parametrize("mirror", [False, True])
def test_worst_area_wins(tmp_path, mirror):
    # tie in the middle, areas at 8 um and 15 um on either side
    sign = -1 if mirror else 1
    near = (1, 0, 8, 4)
    far = (-15, 0, -1, 4)
    areas = [near, far]
    if mirror:
        areas.reverse()
    boxes = [(sign * x0, y0, sign * x1, y1) for x0, y0, x1, y1 in areas]
    boxes = [(min(x0, x1), y0, max(x0, x1), y1) for x0, y0, x1, y1 in boxes]
    shapes = with_tie({ACTIV: boxes}, (-0.5, 0, 0.5, 4), margin=0.2)
    values = figures(run(write_gds(tmp_path / "pair.gds", shapes)))
    assert abs(values["tie_distance_um"] - 14.5) <= CLOSE
    assert abs(values["farthest_x_um"] - sign * -15) <= CLOSE


# compared against dense sampling

def sampled_worst(areas, ties, pitch=0.05):
    worst = 0.0
    for x0, y0, x1, y1 in areas:
        columns = math.ceil((x1 - x0) / pitch)
        rows = math.ceil((y1 - y0) / pitch)
        for i in range(columns + 1):
            x = x0 + (x1 - x0) * i / columns
            for j in range(rows + 1):
                y = y0 + (y1 - y0) * j / rows
                nearest = min(
                    math.hypot(max(tx0 - x, 0, x - tx1), max(ty0 - y, 0, y - ty1)) for tx0, ty0, tx1, ty1 in ties
                )
                worst = max(worst, nearest)
    return worst


def test_random_layout_matches_sampling(tmp_path):
    generator = random.Random(7)
    ties = []
    for _ in range(6):
        x, y = generator.uniform(0, 60), generator.uniform(0, 60)
        ties.append((round(x, 2), round(y, 2), round(x + 1, 2), round(y + 1, 2)))
    areas = []
    while len(areas) < 5:
        x, y = generator.uniform(0, 60), generator.uniform(0, 60)
        box = (round(x, 2), round(y, 2), round(x + generator.uniform(1, 8), 2), round(y + generator.uniform(0.5, 3), 2))
        clear = all(box[2] < t[0] - 0.5 or box[0] > t[2] + 0.5 or box[3] < t[1] - 0.5 or box[1] > t[3] + 0.5 for t in ties)
        if clear:
            areas.append(box)
    shapes = {ACTIV: list(areas)}
    for tie in ties:
        with_tie(shapes, tie, margin=0.2)
    values = figures(run(write_gds(tmp_path / "random.gds", shapes)))
    reference = sampled_worst(areas, ties)
    assert reference <= values["tie_distance_um"] <= reference + 0.1


def test_core_sized_layout_is_fast(tmp_path):
    # 300 um square core: 600 N+ fingers of 5 x 1 um and 300 ties
    shapes = {ACTIV: []}
    for row in range(30):
        for column in range(20):
            x = column * 15.0
            y = row * 10.0
            shapes[ACTIV].append((x, y, x + 5, y + 1))
    for row in range(15):
        for column in range(20):
            x = column * 15.0 + 8
            y = row * 20.0 + 4
            with_tie(shapes, (x, y, x + 0.6, y + 0.6), margin=0.2)
    result = run(write_gds(tmp_path / "core.gds", shapes))
    values = figures(result)
    assert 5 < values["tie_distance_um"] < 20
    assert result.seconds < 20


# failures

def test_missing_file(tmp_path):
    assert_fails(run(tmp_path / "absent.gds"))


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 20)
    assert_fails(run(path))


def test_truncated_gds(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", square_beside_tie(18.0, 1.0)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert_fails(run(path))


def test_no_tie(tmp_path):
    assert_fails(run(write_gds(tmp_path / "untied.gds", {ACTIV: [(0, 0, 10, 10)]})))


def test_tie_on_wrong_implant(tmp_path):
    shapes = {ACTIV: [(0, 0, 10, 10), (-3, 0, -1, 10)], NSD: [(-3.5, -0.5, -0.5, 10.5)]}
    assert_fails(run(write_gds(tmp_path / "nsd.gds", shapes)))


def test_no_n_area(tmp_path):
    shapes = with_tie({NWELL: [(0, 0, 10, 10)], ACTIV: [(2, 2, 8, 8)]}, (-3, 0, -1, 10))
    assert_fails(run(write_gds(tmp_path / "nwell_only.gds", shapes)))


def test_unknown_top_cell(tmp_path):
    path = write_gds(tmp_path / "square.gds", square_beside_tie(18.0, 1.0))
    assert_fails(run(path, "--top", "nocell"))


def test_several_top_cells(tmp_path):
    path = write_gds(tmp_path / "tops.gds", square_beside_tie(18.0, 1.0), extra_tops=("spare",))
    assert_fails(run(path))
    values = figures(run(path, "--top", "core"))
    assert abs(values["tie_distance_um"] - 19.0) <= CLOSE


# the layout must match the netlist it is signed with

GATPOLY = (5, 0)


def two_fingers():
    shapes = square_beside_tie(6.0, 1.0)
    shapes[GATPOLY] = [(1.0, -0.5, 1.13, 6.5), (3.0, -0.5, 3.13, 6.5)]
    return shapes


def netlist_file(tmp_path, fingers, cell="core"):
    lines = [f".subckt {cell} d g s b"]
    lines += [f"X{index} d g s b sg13_lv_nmos w=6u l=0.13u" for index in range(fingers)]
    lines += ["C1 d b 1f", ".ends", ".subckt other a b", "X9 a a b b sg13_lv_nmos w=1u l=0.13u", ".ends"]
    path = tmp_path / "core.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_netlist_matching_gates(tmp_path):
    path = write_gds(tmp_path / "fingers.gds", two_fingers())
    values = figures(run(path, "--netlist", str(netlist_file(tmp_path, 2))))
    assert abs(values["tie_distance_um"] - 7.0) <= CLOSE


@pytest.mark.parametrize("fingers", [1, 3])
def test_netlist_other_count_fails(tmp_path, fingers):
    path = write_gds(tmp_path / "fingers.gds", two_fingers())
    assert_fails(run(path, "--netlist", str(netlist_file(tmp_path, fingers))))


def test_netlist_of_other_cell_fails(tmp_path):
    path = write_gds(tmp_path / "fingers.gds", two_fingers())
    assert_fails(run(path, "--netlist", str(netlist_file(tmp_path, 2, cell="elsewhere"))))


def test_netlist_missing_fails(tmp_path):
    path = write_gds(tmp_path / "fingers.gds", two_fingers())
    assert_fails(run(path, "--netlist", str(tmp_path / "none.spice")))
