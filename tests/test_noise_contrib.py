import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import noise_contrib  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "noise_contrib.py")


def write(tmp_path, name, generators, source=None, gain_sq=None, extra=""):
    """A file like ngspice's 'print all' of a one-point noise run."""
    total = math.sqrt(sum(value ** 2 for value in generators.values()))
    lines = ["frequency = 3.5000000000e+09", f"inoise_spectrum = {total / 3:.10e}"]
    for key, value in generators.items():
        lines.append(f"onoise_{key} = {value:.10e}")
        # parts that ngspice writes beside each total
        lines.append(f"onoise_{key}_thermal = {value * 0.9:.10e}")
        lines.append(f"onoise_{key}_flicker = 0.0000000000e+00")
    lines.append(f"onoise_spectrum = {total:.10e}")
    if source is not None:
        lines.append(f"onoise_source = {source:.10e}")
    if gain_sq is not None:
        lines.append(f"gain_sq = {gain_sq:.10e}")
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n" + extra)
    return str(path)


GENERATORS = {
    "n.xlna.xcore.xcg.xm1.nsg13_lv_nmos": 1e-9,
    "n.xlna.xcore.xcg.xm2[0].nsg13_lv_nmos": 1e-9,
    "n.xlna.xcore.xcs.xm1.nsg13_lv_nmos": 2e-9,
    "r.xlna.xcoil.rseries": 1e-9,
    "n.xlna.xbias.xrb.nr1": 1e-10,
}


def test_shares_known(tmp_path):
    path = write(tmp_path, "n.txt", GENERATORS, source=3e-9)
    result = noise_contrib.shares(noise_contrib.read(path))
    whole = 1 + 1 + 4 + 1 + 0.01 + 9
    assert result["cg"] == pytest.approx(100 * 2 / whole, rel=1e-6)
    assert result["cs"] == pytest.approx(100 * 4 / whole, rel=1e-6)
    assert result["coil"] == pytest.approx(100 * 1 / whole, rel=1e-6)
    assert result["source"] == pytest.approx(100 * 9 / whole, rel=1e-6)
    assert sum(result.values()) == pytest.approx(100, rel=1e-6)


def test_parts_not_counted_twice(tmp_path):
    path = write(tmp_path, "n.txt", GENERATORS, source=1e-9)
    totals = noise_contrib.generators(noise_contrib.read(path))
    assert len(totals) == len(GENERATORS)


def test_name_with_spaces(tmp_path):
    path = write(tmp_path, "n.txt", GENERATORS, source=1e-9,
                 extra="onoise_n.xlna.xbias.xrb.nr1_body thermal noise = 9.0e-11\n")
    assert "cg" in noise_contrib.shares(noise_contrib.read(path))


def test_sum_must_match_output(tmp_path):
    path = write(tmp_path, "n.txt", GENERATORS, source=1e-9)
    text = open(path).read().replace("onoise_spectrum = ", "onoise_spectrum = 2")
    open(path, "w").write(text)
    with pytest.raises(noise_contrib.NoiseFileError):
        noise_contrib.shares(noise_contrib.read(path))


def test_cancel_ratio_and_order(tmp_path):
    full = write(tmp_path, "full.txt", {"n.xlna.xcore.xcg.xm1.nsg13_lv_nmos": 1e-9,
                                        "n.xlna.xcore.xcs.xm1.nsg13_lv_nmos": 4e-9}, gain_sq=25.0)
    alone = write(tmp_path, "cg.txt", {"n.xlna.xcore.xcg.xm1.nsg13_lv_nmos": 2e-9,
                                       "n.xlna.xcore.xcs.xm1.nsg13_lv_nmos": 1e-10}, gain_sq=4.0)
    output = subprocess.run([sys.executable, SCRIPT, "cancel", full, alone],
                            capture_output=True, text=True, check=True).stdout
    ratio = float(output.split("=")[1])
    assert ratio == pytest.approx(100 * (1e-18 / 25) / (4e-18 / 4), rel=1e-3)
    swapped = subprocess.run([sys.executable, SCRIPT, "cancel", alone, full],
                             capture_output=True, text=True, check=True).stdout
    assert float(swapped.split("=")[1]) == pytest.approx(100 * 100 / ratio, rel=1e-3)


def test_cancel_needs_gain(tmp_path):
    full = write(tmp_path, "full.txt", GENERATORS)
    with pytest.raises(noise_contrib.NoiseFileError):
        noise_contrib.cg_input_noise(noise_contrib.read(full))


@pytest.mark.parametrize("text", ["", "onoise_spectrum = abc\n", "this is not a noise file\n"])
def test_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    result = subprocess.run([sys.executable, SCRIPT, "shares", str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "share_" not in result.stdout
    assert result.stderr


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "shares", str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "can't read" in result.stderr
