import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import net_capacitance  # noqa: E402

NETLIST = """* wiring of two nets
.subckt core rfin out vss
C1 rfin vss 10f
C2 out rfin 2.5f
C3 out vss 0.04p
X1 out g rfin vss sg13_lv_nmos w=2u l=0.13u
.ends
"""


def test_sum_and_partners():
    total, partners = net_capacitance.capacitances(NETLIST, "rfin")
    assert total == pytest.approx(12.5e-15, rel=1e-9)
    assert partners == pytest.approx({"vss": 10e-15, "out": 2.5e-15})


def test_units_and_other_net():
    total, _ = net_capacitance.capacitances(NETLIST, "out")
    assert total == pytest.approx(42.5e-15, rel=1e-9)


def test_net_without_capacitor_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    assert net_capacitance.main([str(path), "g"]) == 1


def test_missing_file_fails(tmp_path):
    assert net_capacitance.main([str(tmp_path / "none.spice"), "rfin"]) == 1
