import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import noise_contrib  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "noise_contrib.py")


def write(tmp_path, name, generators, source=None, extra=""):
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


HIERARCHY = """* schematic core
.subckt lna_cg vdd vss rfin vb_cg cg_out mon_cg cg_dc
XM1 cg_out gate rfin vss sg13_lv_nmos w=20u l=0.13u ng=10 m=1 rfmode=1
XM2[0] cg_out gate rfin vss sg13_lv_nmos w=20u l=0.13u
+ ng=10 m=1 rfmode=1
XR1 vdd cg_out vss rppd w=4e-6 l=5.88e-6 m=1 b=0
.ends
.subckt lna_cs vdd vss rfin vb_cs vb_cas cs_out mon_cs
XM1 mid gate vss vss sg13_lv_nmos w=10u l=0.13u ng=5 m=1 rfmode=1
XM3 cs_out cas_gate mid vss sg13_lv_nmos w=40u l=0.13u ng=20 m=1 rfmode=1
.ends
.subckt lna_core vdd vss rfin vb_cg vb_cs vb_cas vb_tail vb_fol outp outn mon_cg mon_cs mon_buf cg_dc
xcg vdd vss rfin vb_cg cg_out mon_cg cg_dc lna_cg
xcs vdd vss rfin vb_cs vb_cas cs_out mon_cs lna_cs
.ends
"""

# extracted: flat and renumbered, one CG finger with its diffusions named the
# other way round, one device on cg_out that is no CG finger
FLAT = """.subckt lna_core vdd vss rfin vb_cg vb_cs vb_cas vb_tail vb_fol outp outn mon_cg mon_cs mon_buf cg_dc
X17 cg_out xcg_gate rfin vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
X18 rfin xcg_gate cg_out vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
X19 cg_out xcg_gate rfin vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
X20 xcs_mid xcs_gate vss vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
X21 cg_out xcg_gate vss vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
C1 cg_out vss 1f
.ends
"""


def netlist(tmp_path, text, name="cells.spice"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_cg_devices_hierarchy(tmp_path):
    found = noise_contrib.cg_devices([netlist(tmp_path, HIERARCHY)])
    assert found == ["xlna.xcore.xcg.xm1.", "xlna.xcore.xcg.xm2[0]."]


def test_cg_devices_flat(tmp_path):
    found = noise_contrib.cg_devices([netlist(tmp_path, FLAT)])
    assert found == ["xlna.xcore.x17.", "xlna.xcore.x18.", "xlna.xcore.x19."]


def test_cg_devices_none_fails(tmp_path):
    text = FLAT.replace("cg_out xcg_gate rfin", "cg_out xcg_gate vss").replace("rfin xcg_gate cg_out", "vss xcg_gate cg_out")
    with pytest.raises(noise_contrib.NoiseFileError, match="no MOS"):
        noise_contrib.cg_devices([netlist(tmp_path, text)])


def test_cg_devices_missing_core_fails(tmp_path):
    with pytest.raises(noise_contrib.NoiseFileError, match="no subcircuit"):
        noise_contrib.cg_devices([netlist(tmp_path, HIERARCHY.replace("lna_core", "other_core"))])


def test_cg_devices_missing_file_fails(tmp_path):
    with pytest.raises(noise_contrib.NoiseFileError, match="can't read"):
        noise_contrib.cg_devices([str(tmp_path / "none.spice")])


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


@pytest.mark.parametrize("text", ["", "onoise_spectrum = abc\n", "this is not a noise file\n"])
def test_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    cells = netlist(tmp_path, HIERARCHY)
    result = subprocess.run([sys.executable, SCRIPT, "shares", str(path), "--netlist", cells],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "share_" not in result.stdout
    assert result.stderr


def test_missing_file_fails(tmp_path):
    cells = netlist(tmp_path, HIERARCHY)
    result = subprocess.run([sys.executable, SCRIPT, "shares", str(tmp_path / "none.txt"), "--netlist", cells],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "can't read" in result.stderr
