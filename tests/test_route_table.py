import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import route_table  # noqa: E402

PIECES = """# route kind layer width_or_cuts length parallel ohm_target ohm_max share
vss_top_buffer wire m3 4 100 1 2.2 2.575 1
vss_buffer cuts via1 50 0 1 0.18 0.4 1
vdd_top_buffer wire m7 10 50 1 0.055 0.0725 1
vdd_buffer wire m5 5 20 2 0.176 0.206 1
vdd_top_load wire m7 10 50 1 0.055 0.0725 1
vdd_load wire m5 10 10 1 0.088 0.103 1
vss_top_cs wire m3 10 10 1 0.088 0.103 1
vss_cs wire m3 10 10 1 0.088 0.103 1
rfin_cg cuts via4 10 0 1 0.9 2.0 1
"""


def record(tmp_path, cs=6e-3, follower=3.5e-3, core=None):
    cg = 2e-3
    core = cg + cs + 2 * follower if core is None else core
    line = f"i_cg={cg:g}, i_cs={cs:g}, i_follower={follower:g}, i_core={core:g}"
    text = "\n".join(f"headroom {corner}: hr_cg=0.1, {line}"
                     for corner in ("typical", "slow_hot", "fast_cold", "fast_hot_low"))
    path = tmp_path / "headroom.txt"
    path.write_text(text + "\n")
    return path


def test_density_of_wires_and_cuts(tmp_path):
    pieces = tmp_path / "pieces.txt"
    pieces.write_text(PIECES)
    table = route_table.rows(route_table.read_pieces(pieces),
                             [route_table.read_currents(record(tmp_path), "fast_cold")])
    by_route = {row[0]["route"]: row for row in table}
    # both followers, 7 mA, on 4 um of Metal3
    assert by_route["vss_top_buffer"][2] == pytest.approx(7.0 / 4, rel=1e-9)
    assert by_route["vss_top_buffer"][4] is False
    # 7 mA over 50 cuts
    assert by_route["vss_buffer"][2] == pytest.approx(7.0 / 50, rel=1e-9)
    # two 5 um pieces side by side carry 7 mA
    assert by_route["vdd_buffer"][2] == pytest.approx(7.0 / 10, rel=1e-9)
    # the CG current, 2 mA over 10 Via4 cuts, against 0.32 mA
    assert by_route["rfin_cg"][2] == pytest.approx(0.2, rel=1e-9)
    assert by_route["rfin_cg"][4] is True


def test_larger_current_of_two_corners_is_taken(tmp_path):
    path = tmp_path / "pieces.txt"
    path.write_text(PIECES)
    low = route_table.read_currents(record(tmp_path, cs=5e-3), "fast_cold")
    high = route_table.read_currents(record(tmp_path, cs=8e-3), "fast_cold")
    for order in ([low, high], [high, low]):
        table = route_table.rows(route_table.read_pieces(path), order)
        row = next(row for row in table if row[0]["route"] == "vss_cs")
        assert row[1] == pytest.approx(8.0, rel=1e-9)


def test_drop_of_a_return(tmp_path):
    path = tmp_path / "pieces.txt"
    path.write_text(PIECES)
    drops = {row[0]: row for row in route_table.drops(route_table.read_pieces(path),
                                                      route_table.read_currents(record(tmp_path), "slow_hot"))}
    factor = 1 + 0.0035 * 58
    assert drops["vss_buffer"][3] == pytest.approx((2.575 + 0.4) * factor * 7e-3, rel=1e-9)
    assert drops["vss_buffer"][4] is False
    assert drops["vss_cs"][3] == pytest.approx(0.206 * factor * 6e-3, rel=1e-9)


def test_currents_that_do_not_add_up_fail(tmp_path):
    with pytest.raises(route_table.TableError):
        route_table.read_currents(record(tmp_path, core=20e-3), "fast_cold")


def test_missing_corner_fails(tmp_path):
    with pytest.raises(route_table.TableError):
        route_table.read_currents(record(tmp_path), "slow_cold")


def test_unknown_route_fails(tmp_path):
    path = tmp_path / "pieces.txt"
    path.write_text(PIECES + "mystery wire m3 4 10 1 0.2 0.3 1\n")
    with pytest.raises(route_table.TableError):
        route_table.read_pieces(path)


def test_garbled_piece_fails(tmp_path):
    path = tmp_path / "pieces.txt"
    path.write_text(PIECES + "vss_cs wire m3\n")
    with pytest.raises(route_table.TableError):
        route_table.read_pieces(path)


def test_main_fails_on_an_over_limit(tmp_path):
    path = tmp_path / "pieces.txt"
    path.write_text(PIECES)
    assert route_table.main([str(path), str(record(tmp_path))]) == 1


def test_share_of_the_current(tmp_path):
    path = tmp_path / "pieces.txt"
    path.write_text(PIECES + "vss_buffer cuts via3 10 0 1 0.9 2.0 0.5\n")
    table = route_table.rows(route_table.read_pieces(path),
                             [route_table.read_currents(record(tmp_path), "fast_cold")])
    half = [row for row in table if row[0]["route"] == "vss_buffer" and row[0]["layer"] == "via3"][0]
    # half of both followers' 7 mA over 10 cuts
    assert half[2] == pytest.approx(0.35, rel=1e-9)


def test_share_outside_zero_to_one_fails(tmp_path):
    path = tmp_path / "pieces.txt"
    path.write_text(PIECES + "vss_cs wire m3 4 10 1 0.2 0.3 1.5\n")
    with pytest.raises(route_table.TableError):
        route_table.read_pieces(path)
