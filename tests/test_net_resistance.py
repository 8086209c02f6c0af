import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import net_resistance  # noqa: E402

NETWORK = """* two terminals behind a shared piece
.subckt core rfin out vss
R1 rfin rfin__a 1
R2 rfin__a rfin__t1 2
R3 rfin__a rfin__t2 6
X1 out g rfin__t1 vss sg13_lv_nmos w=2u l=0.13u
X2 out g rfin__t2 vss sg13_lv_nmos w=2u l=0.13u
.ends
"""


def test_pin_to_shorted_terminals():
    # 1 + 2 || 6 = 2.5 ohm
    assert net_resistance.resistance(NETWORK, "rfin") == pytest.approx(2.5, rel=1e-9)


def test_units_are_read():
    text = NETWORK.replace("R3 rfin__a rfin__t2 6", "R3 rfin__a rfin__t2 6000m")
    assert net_resistance.resistance(text, "rfin") == pytest.approx(2.5, rel=1e-9)


def test_terminal_at_the_pin_reads_zero():
    text = NETWORK + "X3 out g rfin vss sg13_lv_nmos w=2u l=0.13u\n"
    assert net_resistance.resistance(text, "rfin") == 0.0


def test_no_terminal_fails():
    text = "\n".join(line for line in NETWORK.splitlines() if not line.startswith("X"))
    with pytest.raises(net_resistance.NetError):
        net_resistance.resistance(text, "rfin")


def test_resistor_to_another_net_fails():
    with pytest.raises(net_resistance.NetError):
        net_resistance.resistance(NETWORK + "R9 rfin__a out 5\n", "rfin")


def test_pin_cut_off_fails():
    text = NETWORK.replace("R1 rfin rfin__a 1", "R1 rfin rfin__b 1")
    with pytest.raises(net_resistance.NetError):
        net_resistance.resistance(text, "rfin")


def test_missing_file_fails(tmp_path):
    assert net_resistance.main([str(tmp_path / "none.spice"), "rfin"]) == 1


def test_terminals_of_one_model_only():
    text = NETWORK.replace("X2 out g rfin__t2 vss sg13_lv_nmos", "X2 rfin__t2 g cap_cmim")
    # only X1's source counts: 1 + 2 ohm
    assert net_resistance.resistance(text, "rfin", "nmos") == pytest.approx(3.0, rel=1e-9)
