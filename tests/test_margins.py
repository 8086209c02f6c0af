import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "margins.py"

EXTRACTED = {"vdd": 1.08, "xlna.vb_fol": 0.95, "xlna.xcore.cs_out": 0.59,
             "xlna.xcore.xcs_cas_gate": 0.96, "xlna.xcore.xcs_mid": 0.27}
SCHEMATIC = {"vdd": 1.2, "xlna.vb_fol": 1.05, "xlna.xcore.cs_out": 0.72,
             "xlna.xcore.xcs.cas_gate": 1.0, "xlna.xcore.xcs.mid": 0.34}


def raw_text(values, points=1):
    lines = ["Title: * test", "Date: none", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(values)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(values)]
    lines.append("Values:")
    numbers = [f"{value:.15e}" for value in values.values()]
    lines.append(f" 0\t{numbers[0]}")
    lines += [f"\t{number}" for number in numbers[1:]]
    return "\n".join(lines) + "\n"


def run(tmp_path, text, name="margins_op.raw", env=None, argument=None):
    path = tmp_path / name
    path.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), argument or str(path)],
                            capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition("=")
        figures[key.strip()] = float(value)
    return result, figures


def assert_fails(result, text):
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert text in result.stderr


def test_extracted_names(tmp_path):
    result, figures = run(tmp_path, raw_text(EXTRACTED))
    assert result.returncode == 0, result.stderr
    assert figures["fol_loop_range_v"] == pytest.approx(0.13, abs=1e-6)
    assert figures["cascode_vds_v"] == pytest.approx(0.32, abs=1e-6)
    assert figures["cascode_vgs_v"] == pytest.approx(0.69, abs=1e-6)


def test_schematic_names(tmp_path):
    result, figures = run(tmp_path, raw_text(SCHEMATIC))
    assert result.returncode == 0, result.stderr
    assert figures["fol_loop_range_v"] == pytest.approx(0.15, abs=1e-6)
    assert figures["cascode_vds_v"] == pytest.approx(0.38, abs=1e-6)
    assert figures["cascode_vgs_v"] == pytest.approx(0.66, abs=1e-6)


def test_signoff_dir(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result, figures = run(tmp_path, raw_text(EXTRACTED), env=env, argument="margins_op.raw")
    assert result.returncode == 0, result.stderr
    assert figures["cascode_vds_v"] == pytest.approx(0.32, abs=1e-6)


def test_both_spellings_fail(tmp_path):
    values = dict(EXTRACTED)
    values["xlna.xcore.xcs.mid"] = 0.2
    result, _ = run(tmp_path, raw_text(values))
    assert_fails(result, "found 2")


def test_missing_net_fails(tmp_path):
    values = dict(EXTRACTED)
    del values["xlna.xcore.xcs_cas_gate"]
    result, _ = run(tmp_path, raw_text(values))
    assert_fails(result, "found 0")


def test_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.raw")],
                            capture_output=True, text=True)
    assert_fails(result, "cannot read")


def test_garbled_value(tmp_path):
    text = raw_text(EXTRACTED).replace("9.500000000000000e-01", "9.5e-0x")
    result, _ = run(tmp_path, text)
    assert_fails(result, "not a number")


def test_more_than_one_point(tmp_path):
    result, _ = run(tmp_path, raw_text(EXTRACTED, points=2))
    assert_fails(result, "2 points")


def test_values_cut_short(tmp_path):
    text = raw_text(EXTRACTED)
    result, _ = run(tmp_path, text[:text.rindex("\t")])
    assert_fails(result, "values for")
