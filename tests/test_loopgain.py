import cmath
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import loopgain  # noqa: E402

FREQUENCIES = [10 ** (3 + step / 20) for step in range(141)]


def two_pole(frequency, gain=100.0, first=1e5, second=1e7):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def runs(forward, source_ohm, load_ohm):
    """The probe readings of a driver e = -A v(y) behind source_ohm into load_ohm.

    Voltage run: v(y) = v(x) + 1 and v(x) = -A v(y) - source_ohm i, i = v(y)/load_ohm.
    Current run: 1 A into x; i(probe) flows from y to x, so -i(probe) enters the load.
    """
    voltage, current = [], []
    for frequency in FREQUENCIES:
        a = forward(frequency)
        y = 1 / (1 + a + source_ohm / load_ohm)
        voltage.append((frequency, y, -y / load_ohm))
        node = 1 / ((1 + a) / source_ohm + 1 / load_ohm)
        current.append((frequency, node, -node / load_ohm))
    return voltage, current


def true_margin(forward, source_ohm, load_ohm):
    gain = [(frequency, forward(frequency) * load_ohm / (load_ohm + source_ohm))
            for frequency in FREQUENCIES]
    return gain


@pytest.mark.parametrize("source_ohm, load_ohm", [(10.0, 1e4), (1e4, 10.0), (1e3, 1e3)])
def test_loop_gain_known(source_ohm, load_ohm):
    voltage, current = runs(two_pole, source_ohm, load_ohm)
    measured = loopgain.loop_gain(voltage, current)
    for (frequency, value), (_f, expected) in zip(measured, true_margin(two_pole, source_ohm, load_ohm)):
        assert value == pytest.approx(expected, rel=1e-9)


def test_phase_margin_two_poles():
    # unity crossing of 100/((1 + jf/1e5)(1 + jf/1e7)): the margin in closed form
    gain = true_margin(two_pole, 0.0, 1.0)
    margin, crossing = loopgain.phase_margin(gain)
    low, high = 1e5, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle)) > 1 else (low, middle)
    expected = 180 + math.degrees(cmath.phase(two_pole(low)))
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(low, rel=0.02)
    assert 45 < margin < 60


def test_halved_gain_raises_the_margin():
    full = loopgain.phase_margin(true_margin(two_pole, 0.0, 1.0))[0]
    half = loopgain.phase_margin(true_margin(lambda f: two_pole(f, gain=50.0), 0.0, 1.0))[0]
    assert half > full + 5


def crossings(first_phase, second_phase):
    """|T| falls through one, rises through it again and falls, at set phases."""
    magnitudes = [10, 3, 0.5, 0.4, 2, 3, 0.2, 0.1]
    phases = [0, first_phase, first_phase, -100, -100, second_phase, second_phase, second_phase]
    return [(1e3 * 10 ** index, magnitude * cmath.exp(1j * math.radians(phase)))
            for index, (magnitude, phase) in enumerate(zip(magnitudes, phases))]


@pytest.mark.parametrize("first_phase, second_phase, least", [(-90, -160, 20), (-160, -90, 20)])
def test_least_margin_of_several_crossings_in_either_order(first_phase, second_phase, least):
    margin, crossing = loopgain.phase_margin(crossings(first_phase, second_phase))
    assert margin == pytest.approx(least, abs=1e-6)
    # the crossing frequency is the first one, between 10 kHz and 100 kHz
    assert 1e4 < crossing < 1e5


def test_wrong_sign_fails():
    gain = [(f, -two_pole(f)) for f in FREQUENCIES]
    with pytest.raises(loopgain.LoopError, match="positive feedback"):
        loopgain.phase_margin(gain)


def test_gain_below_one_fails():
    gain = [(f, 0.5 * two_pole(f) / 100) for f in FREQUENCIES]
    with pytest.raises(loopgain.LoopError, match="below one"):
        loopgain.phase_margin(gain)


def test_no_crossing_fails():
    gain = [(f, 1e6 + 0j) for f in FREQUENCIES]
    with pytest.raises(loopgain.LoopError, match="stays above one"):
        loopgain.phase_margin(gain)


def test_mismatched_runs_fail():
    voltage, current = runs(two_pole, 10.0, 1e4)
    with pytest.raises(loopgain.LoopError):
        loopgain.loop_gain(voltage, current[:-1])
    shifted = [(f * 1.01, y, i) for f, y, i in current]
    with pytest.raises(loopgain.LoopError):
        loopgain.loop_gain(voltage, shifted)


NETLIST = """.subckt cell a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=1u
xm2 b b
+ vss vss sg13_lv_nmos w=1u l=1u
.ends cell
.subckt other a
xm1 a a a a sg13_lv_nmos w=1u l=1u
.ends other
"""


def test_break_moves_one_terminal():
    lines = loopgain.logical_lines(NETLIST)
    result = loopgain.break_loop(lines, ("buffer", "cell", "x1", "xm2", "b", 2))
    text = "\n".join(result)
    assert "xm2 b b_buffer vss vss sg13_lv_nmos" in text
    assert "vloop_buffer b_buffer b dc 0 ac 0" in text
    assert "iloop_buffer 0 b dc 0 ac 0" in text
    # the other cell's xm1 is left alone
    assert "xm1 a a a a sg13_lv_nmos" in text


def test_break_by_unique_net():
    lines = loopgain.logical_lines(NETLIST)
    text = "\n".join(loopgain.break_loop(lines, ("gate", "cell", "x1", "xm1", "b", None)))
    assert "xm1 a b_gate vss vss" in text


@pytest.mark.parametrize("loop", [
    ("drain", "cell", "x1", "xm2", "b", None),     # on two terminals
    ("wrong", "cell", "x1", "xm2", "b", 3),        # terminal 3 is vss
    ("missing", "cell", "x1", "xm9", "b", 2),      # no such instance
    ("nocell", "nothing", "x1", "xm1", "b", 2),    # no such cell
])
def test_break_refuses(loop):
    with pytest.raises(loopgain.LoopError):
        loopgain.break_loop(loopgain.logical_lines(NETLIST), loop)


@pytest.mark.parametrize("text", ["", "1 2 3\n", "1e3 a b c d e\n1e4 1 2 3 4 5\n",
                                  "1e3 1 2 3 4 5\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(loopgain.LoopError):
        loopgain.read_runs(str(path))


def test_missing_record_fails(tmp_path):
    with pytest.raises(loopgain.LoopError):
        loopgain.read_runs(str(tmp_path / "none.txt"))


def test_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert loopgain.main([]) != 0
