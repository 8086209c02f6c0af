import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import detector_readout  # noqa: E402
import model_bench  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "model_bench.py")

# a linear model with its poles far above the band
LINEAR = {
    "source_ohm": 50.0, "temp_c": 27.0, "vdd_v": 1.2,
    "coil_h": 1e-3, "coil_series_ohm": 1e-6, "coil_parallel_ohm": 1e12,
    "input_cap_f": 1e-21, "input_gm_s": 0.02,
    "cg_gm_s": 0.02, "cg_gm2": 0.0, "cg_gm3": 0.0, "cg_load_ohm": 300.0, "cg_load_f": 1e-21,
    "cs_coupling": 0.8, "cs_gm_s": 0.06, "cs_gm2": 0.0, "cs_gm3": 0.0,
    "cs_load_ohm": 70.0, "cs_load_f": 1e-21,
    "fol_p_gain": 0.8, "fol_p_square": 0.0, "fol_p_cubic": 0.0, "out_p_s": 0.03, "out_p_f": 1e-21,
    "fol_n_gain": 0.75, "fol_n_square": 0.0, "fol_n_cubic": 0.0, "out_n_s": 0.03, "out_n_f": 1e-21,
    "cg_noise": 0.0, "cg_load_noise": 0.0, "cs_noise": 0.0, "cs_load_noise": 0.0,
    "out_p_noise": 0.0, "out_n_noise": 0.0, "other_noise": 0.0,
}
# 0.02 * 300 * 0.8 + 0.8 * 0.06 * 70 * 0.75
LINEAR_GAIN = 4.8 + 2.52


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def fake_tool(tmp_path, monkeypatch, name, script):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir(exist_ok=True)
    tool = bin_folder / name
    tool.write_text("#!/bin/sh\n" + script + "\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")


# Parsing

def test_figures_reads_name_number_lines():
    text = "Circuit: x\nop_vb_cg = 5.1e-01\ngain = oops\nop_coil_a = 3.6e-04\nop_vb_cg = 0.52\n"
    values = model_bench.figures(text, "log")
    assert values == {"op_vb_cg": 0.52, "op_coil_a": 3.6e-04}


def test_figures_of_empty_output_fail():
    with pytest.raises(model_bench.BenchError, match="printed no figures"):
        model_bench.figures("Circuit: x\nNote: done\n", "log")


@pytest.mark.parametrize("values, message", [({}, "no value"), ({"a": float("nan")}, "is nan")])
def test_need_refuses_missing_and_nan(values, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.need(values, "a", "log")


def test_environment_needs_every_variable(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.setenv(name, "1")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_NETLIST"):
        model_bench.environment()
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.environment()


def test_main_without_signoff_fails(monkeypatch):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not set" in result.stderr


def test_impedances_reads_the_matrix():
    count = len(model_bench.PORTS)
    lines = [f"z_{row}_{column} = {row}.5e+01,-{column}.0e+00"
             for row in range(1, count + 1) for column in range(1, count + 1)]
    matrix = model_bench.impedances("\n".join(lines), "log")
    assert matrix[1, 2] == complex(25, -3)


def test_incomplete_matrix_fails():
    with pytest.raises(model_bench.BenchError, match="incomplete"):
        model_bench.impedances("z_1_1 = 5.0e+01,0.0e+00\n", "log")


# Block figures

def test_coil_fit_recovers_its_elements():
    omega = 2 * math.pi * model_bench.F0
    inductance, series, parallel = 2.5e-9, 2.75, 1100.0
    dc = 1 / series + 1 / parallel
    admittance = 1 / (series + 1j * omega * inductance) + 1 / parallel
    fitted = model_bench.coil_parameters(dc, admittance, omega)
    assert fitted == pytest.approx((inductance, series, parallel), rel=1e-6)


def test_coil_fit_refuses_a_capacitor():
    with pytest.raises(model_bench.BenchError, match="not inductive"):
        model_bench.coil_parameters(0.36, 0.001 + 0.01j, 2 * math.pi * model_bench.F0)


def test_shunt_rc():
    omega = 2 * math.pi * model_bench.F0
    impedance = 1 / (1 / 330 + 1j * omega * 195e-15)
    assert model_bench.shunt_rc(impedance, omega, "cg_out") == pytest.approx((330, 195e-15))
    with pytest.raises(model_bench.BenchError, match="cg_out"):
        model_bench.shunt_rc(-impedance, omega, "cg_out")


def write_sweep(path, points, function, columns=1):
    x = np.linspace(0.4, 0.52, points)
    table = [x]
    for _ in range(columns):
        table += [x, function(x - x[points // 2])]
    np.savetxt(path, np.column_stack(table[1:] if columns else table))
    return str(path)


def test_curvature_of_a_cubic(tmp_path):
    path = write_sweep(tmp_path / "dc.txt", model_bench.SWEEP_POINTS,
                       lambda v: 0.8 + 2.0 * v + 0.5 * v ** 2 - 3.0 * v ** 3)
    square, cubic = model_bench.curvature(path)
    assert square == pytest.approx(0.25, rel=1e-6)
    assert cubic == pytest.approx(-1.5, rel=1e-6)


def test_curvature_refuses_a_short_sweep(tmp_path):
    path = write_sweep(tmp_path / "dc.txt", 10, lambda v: v)
    with pytest.raises(model_bench.BenchError, match="rows"):
        model_bench.curvature(path)


def test_curvature_refuses_nan(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("\n".join(f"{0.01 * k} {'nan' if k == 3 else k}" for k in range(model_bench.SWEEP_POINTS)))
    with pytest.raises(model_bench.BenchError, match="not finite"):
        model_bench.curvature(str(path))


def test_block_runs_load_rfin_with_the_source():
    count = len(model_bench.PORTS)
    matrix = np.diag([50.0 + 0j] + [100.0 + 0j] * (count - 1))
    runs = model_bench.block_runs(matrix)
    assert runs["s"]["rfin"] == pytest.approx(0.5)
    assert runs["p"]["cg"] == pytest.approx(100.0)
    assert runs["d"]["rfin"] == pytest.approx(25.0)
    assert runs["d"]["cg"] == pytest.approx(-100.0)


# Noise terms

FLAT_CORE = """.subckt lna_core vdd vss rfin vb_cg vb_cs vb_cas vb_tail vb_fol outp outn mon_cg mon_cs mon_buf cg_dc
X0 rfin xcg_gate cg_out vss sg13_lv_nmos w=2u l=0.13u
X1 vdd cg_out vss rppd l=5.88u
X2 xcs_mid xcs_gate vss vss sg13_lv_nmos w=2u l=0.13u
X3 cs_out xcs_cas_gate xcs_mid vss sg13_lv_nmos w=2u l=0.13u
X4 vdd cs_out vss rppd l=5.88u
X5 vdd xbuf_gate_p outp vss sg13_lv_nmos w=2u l=0.13u
X6 outp vb_tail xbuf_tail_p vss sg13_lv_nmos w=2u l=0.26u
X7 vdd xbuf_gate_n outn vss sg13_lv_nmos w=2u l=0.13u
X8 xbuf_tail_n vss vss rppd l=1.7u
X9 vss vss vss vss sg13_lv_nmos w=2u l=0.26u
.ends lna_core
"""

HIERARCHICAL_CORE = """.subckt lna_cs vdd vss rfin vb_cs vb_cas cs_out mon_cs
XM1 mid gate vss vss sg13_lv_nmos w=10u l=0.13u ng=5
XR1 vb_cs gate vss rppd w=0.5e-6 l=19e-6
.ends
.subckt lna_core vdd vss rfin vb_cg vb_cs vb_cas vb_tail vb_fol outp outn mon_cg mon_cs mon_buf cg_dc
xcs vdd vss rfin vb_cs vb_cas cs_out mon_cs lna_cs
.ends
"""


def cells_of(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return model_bench.noise_contrib.subcircuits(model_bench.noise_contrib.netlist_lines([str(path)]))


def test_terms_of_the_flat_core(tmp_path):
    leaves = {path: model_bench.term_of(model, nets)
              for path, model, nets in model_bench.leaf_devices(cells_of(tmp_path, FLAT_CORE))}
    assert leaves == {"x0": "cg", "x1": "cg_load", "x2": "cs", "x3": "cs", "x4": "cs_load",
                      "x5": "out_p", "x6": "out_p", "x7": "out_n", "x8": "out_n", "x9": "other"}


def test_terms_of_the_schematic_core(tmp_path):
    cells = cells_of(tmp_path, HIERARCHICAL_CORE)
    leaves = {path: model_bench.term_of(model, nets) for path, model, nets in model_bench.leaf_devices(cells)}
    assert leaves == {"xcs.xm1": "cs", "xcs.xr1": "cs"}
    assert model_bench.inner_net(cells, "xcs", "gate") == "xcs.gate"
    assert model_bench.inner_net(cells_of(tmp_path, FLAT_CORE), "xcs", "gate") == "xcs_gate"


def noise_entries(generators, total=None):
    entries = [("frequency", 3.5e9), ("inoise_spectrum", 1e-9)]
    for name, value in generators.items():
        entries.append((f"onoise_{name}", value))
        entries.append((f"onoise_{name}_thermal", value))
    summed = math.sqrt(sum(value ** 2 for value in generators.values()))
    entries.append(("onoise_spectrum", summed if total is None else total))
    return entries


FLAT_GENERATORS = {
    "n.xlna.xcore.x0.nsg13_lv_nmos": 3e-9, "n.xlna.xcore.x1.nr1": 1e-9,
    "n.xlna.xcore.x2.nsg13_lv_nmos": 2e-9, "n.xlna.xcore.x4.nr1": 1e-9,
    "n.xlna.xcore.x5.nsg13_lv_nmos": 1e-9, "n.xlna.xcore.x7.nsg13_lv_nmos": 1e-9,
    "r.xlna.xcoil.rseries": 2e-9, "n.xlna.xbias.xrb.nr1": 1e-10,
}


def test_noise_terms_add_up(tmp_path):
    terms = model_bench.noise_terms(noise_entries(FLAT_GENERATORS), cells_of(tmp_path, FLAT_CORE))
    assert terms["cg"] == pytest.approx(9e-18)
    assert terms["coil"] == pytest.approx(4e-18)
    assert terms["other"] == pytest.approx(1e-20)


def test_noise_terms_must_match_the_output(tmp_path):
    entries = noise_entries(FLAT_GENERATORS, total=1e-8)
    with pytest.raises(model_bench.BenchError, match="add up"):
        model_bench.noise_terms(entries, cells_of(tmp_path, FLAT_CORE))


def test_noise_term_without_a_generator_fails(tmp_path):
    generators = {key: value for key, value in FLAT_GENERATORS.items() if "x4" not in key}
    with pytest.raises(model_bench.BenchError, match="cs_load"):
        model_bench.noise_terms(noise_entries(generators), cells_of(tmp_path, FLAT_CORE))


# Tools

def test_failing_ngspice_fails_the_bench(folder, tmp_path, monkeypatch):
    fake_tool(tmp_path, monkeypatch, "ngspice", "echo 'Circuit: x'; exit 1")
    with pytest.raises(model_bench.BenchError, match="exited 1"):
        model_bench.run_ngspice("deck.sp", "* deck\n.end\n")


def test_ngspice_error_line_fails_the_bench(folder, tmp_path, monkeypatch):
    fake_tool(tmp_path, monkeypatch, "ngspice", "echo 'Error: no such vector v(xlna.xcore.cg_out)'")
    with pytest.raises(model_bench.BenchError, match="no such vector"):
        model_bench.run_ngspice("deck.sp", "* deck\n.end\n")


def test_missing_output_file_fails_the_bench(folder, tmp_path, monkeypatch):
    fake_tool(tmp_path, monkeypatch, "ngspice", "echo done")
    with pytest.raises(model_bench.BenchError, match="wrote no dc_cg.txt"):
        model_bench.run_ngspice("deck.sp", "* deck\n.end\n", ["dc_cg.txt"])


def test_failing_compile_fails_the_bench(folder, tmp_path, monkeypatch):
    fake_tool(tmp_path, monkeypatch, "iverilog", "echo 'syntax error' >&2; exit 2")
    with pytest.raises(model_bench.BenchError, match="iverilog exited 2"):
        model_bench.compile_model()


# The model in Icarus

def write_parameters(path, values):
    path.write_text("# test parameters\n" + "".join(f"{name} {value!r}\n" for name, value in values.items()))
    return str(path)


def test_model_gain_of_a_linear_model(folder):
    image = model_bench.compile_model()
    parameters = write_parameters(folder / "lna_params.txt", LINEAR)
    gain, port, output = model_bench.model_gain_db(image, parameters, 3.5e9, 0.02, "tone.log")
    assert gain == pytest.approx(20 * math.log10(LINEAR_GAIN), abs=0.01)
    assert port == pytest.approx(0.02 * 0.02 / 0.04, rel=1e-3)


def test_model_noise_figure_of_one_term(folder):
    # the other term set equal to the source's output noise doubles the noise factor
    values = dict(LINEAR)
    h = LINEAR_GAIN / (1 / 50.0 + values["input_gm_s"])
    values["other_noise"] = 4 * 1.380649e-23 * 290 / 50.0 * h ** 2
    image = model_bench.compile_model()
    parameters = write_parameters(folder / "lna_params.txt", values)
    assert model_bench.model_nf_db(image, parameters, 3.5e9, "nf.log") == pytest.approx(3.0103, abs=1e-3)


def test_model_iip3_of_a_cubic(folder):
    values = dict(LINEAR, cg_gm3=-0.2)
    image = model_bench.compile_model()
    parameters = write_parameters(folder / "lna_params.txt", values)
    # IIP3 amplitude at rfin from a1 = 7.32 and a3 = -0.2 * 300 * 0.8
    amplitude = math.sqrt(4 / 3 * LINEAR_GAIN / (0.2 * 300 * 0.8))
    # rfin is half the source's EMF, and P = EMF^2 / (8 Rs)
    expected = 10 * math.log10((2 * amplitude) ** 2 / (8 * 50) / 1e-3)
    assert model_bench.model_iip3_dbm(image, parameters, "twotone.log") == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("change, message", [
    ({"cg_gm3": None}, "lacks an RF parameter"),
    ({"cg_gain": 1.0}, "unknown parameter cg_gain"),
])
def test_model_refuses_a_bad_parameter_file(folder, change, message):
    values = dict(LINEAR)
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    image = model_bench.compile_model()
    parameters = write_parameters(folder / "lna_params.txt", values)
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.model_gain_db(image, parameters, 3.5e9, 0.02, "tone.log")


def test_model_test_bus(tmp_path):
    image = tmp_path / "bus.vvp"
    sources = [os.path.join(ROOT, path) for path in model_bench.MODEL_SOURCES if path.startswith("model/")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources,
                    os.path.join(HERE, "cases", "lna_model_bus_tb.sv")], check=True)
    parameters = write_parameters(tmp_path / "lna_params.txt", LINEAR)
    result = subprocess.run(["vvp", "-n", str(image), f"+lna_params={parameters}", "+tone_emf_v=0.02"],
                            capture_output=True, text=True, check=True)
    values = model_bench.figures(result.stdout, "bus")

    for name in ("idle", "ten_low", "none", "two", "unknown"):
        assert values[f"{name}_atb"] == -1.0
    assert values["two_short"] == 1
    assert values["unknown_short"] == 2
    assert values["idle_short"] == 0
    levels = [0.826, 0.826, 0.566, 0.720, 0.378, 0.525]
    for select, level in enumerate(levels):
        assert values[f"select{select}_atb"] == pytest.approx(level)
        assert values[f"select{select}_short"] == 0

    # the detector's square law read back by the tester's readout
    amplitude = detector_readout.output_amplitude(
        1.2, values["replica_on_atb"], values["detector_on_atb"], 0.826, 0.826, 27.0)
    assert amplitude == pytest.approx(values["output_v"], rel=0.01)
    assert values["output_v"] == pytest.approx(0.01 * LINEAR_GAIN, rel=1e-3)
