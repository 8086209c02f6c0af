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
    "source_ohm": 50.0, "temp_c": 27.0,
    "coil_h": 1e-3, "coil_series_ohm": 1e-6, "coil_parallel_ohm": 1e12,
    "input_cap_f": 1e-21, "input_gm_s": 0.02, "input_branch_f": 1e-21, "input_branch_ohm": 1.0,
    "cg_gm_s": 0.02, "cg_gm2": 0.0, "cg_gm3": 0.0, "cg_load_ohm": 300.0, "cg_load_f": 1e-21,
    "cg_back_s": 0.0, "cg_back_f": 0.0,
    "cs_coupling": 0.8, "cs_gm_s": 0.06, "cs_gm2": 0.0, "cs_gm3": 0.0, "cs_cascode_s": 0.0,
    "cs_load_ohm": 70.0, "cs_load_f": 1e-21,
    "fol_p_gain": 0.8, "fol_p_square": 0.0, "fol_p_cubic": 0.0, "fol_p_lead_s": 0.0,
    "out_p_s": 0.03, "out_p_f": 1e-21,
    "fol_n_gain": 0.75, "fol_n_square": 0.0, "fol_n_cubic": 0.0, "fol_n_lead_s": 0.0,
    "out_n_s": 0.03, "out_n_f": 1e-21,
    "cg_noise": 0.0, "cg_load_noise": 0.0, "cs_noise": 0.0, "cs_load_noise": 0.0,
    "out_p_noise": 0.0, "out_n_noise": 0.0, "other_noise": 0.0,
}
# 0.02 * 300 * 0.8 + 0.8 * 0.06 * 70 * 0.75
LINEAR_GAIN = 4.8 + 2.52

# poles, lead and branch near the band, the two sides unequal
BAND = dict(LINEAR, **{
    "coil_h": 2.5e-9, "coil_series_ohm": 2.75, "coil_parallel_ohm": 1100.0,
    "input_cap_f": 700e-15, "input_gm_s": 0.0135, "input_branch_f": 460e-15, "input_branch_ohm": 64.0,
    "cg_gm_s": 0.0197, "cg_load_ohm": 278.0, "cg_load_f": 208e-15, "cg_back_s": 1.27e-3, "cg_back_f": 33e-15,
    "cs_coupling": 0.83, "cs_gm_s": 0.064, "cs_cascode_s": 17e-12, "cs_load_ohm": 73.0, "cs_load_f": 374e-15,
    "fol_p_gain": 0.78, "fol_p_lead_s": 2.4e-12, "out_p_s": 0.033, "out_p_f": 560e-15,
    "fol_n_gain": 0.72, "fol_n_lead_s": 3.1e-12, "out_n_s": 0.036, "out_n_f": 520e-15,
})

# a lead on one side only and a slow cascode, so that a sign slip in either moves the sum
LOPSIDED = dict(BAND, fol_p_lead_s=20e-12, fol_n_lead_s=0.0, cs_cascode_s=40e-12)

BAND_HZ = np.arange(24, 46) * 1e8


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
    text = "Circuit: x\nop_vb_cg = 5.1e-01\ngain = oops\ncoupling = 1e-6,0.7\nop_vb_cg = 0.52\n"
    values = model_bench.figures(text, "log")
    assert values == {"op_vb_cg": 0.52}


def test_figures_of_empty_output_fail():
    with pytest.raises(model_bench.BenchError, match="printed no figures"):
        model_bench.figures("Circuit: x\nNote: done\n", "log")


def test_complex_figure():
    text = "coupling = 1.0e-06,6.9e-01\nsettle = 3.0e-04,-1.4e-05\n"
    assert model_bench.complex_figure(text, "settle", "log") == complex(3e-4, -1.4e-5)
    with pytest.raises(model_bench.BenchError, match="no value of tau"):
        model_bench.complex_figure(text, "tau", "log")
    with pytest.raises(model_bench.BenchError, match="nan"):
        model_bench.complex_figure("settle = nan,1\n", "settle", "log")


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


def test_read_table_pairs_complex_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" frequency gain gain level\n 2.4e9 4.0 -1.5 0.3\n 2.5e9 3.9 -1.6 0.31\n")
    frequencies, columns = model_bench.read_table(str(path), ["gain", "level"])
    assert list(frequencies) == [2.4e9, 2.5e9]
    assert columns["gain"][1] == complex(3.9, -1.6)
    assert columns["level"][0] == 0.3


@pytest.mark.parametrize("text, message", [
    (" frequency gain gain\n 2.4e9 4.0 oops\n", "not numbers"),
    (" frequency gain gain\n 2.4e9 4.0\n", "another width"),
    (" frequency port port\n 2.4e9 4.0 1.0\n", "no column gain"),
    (" frequency gain gain\n", "no data"),
    (" frequency gain gain\n 2.4e9 nan 1.0\n", "not finite"),
])
def test_read_table_refuses_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.read_table(str(path), ["gain"])


def test_impedance_sweep_orders_the_matrix(tmp_path):
    count = len(model_bench.PORTS)
    names = [f"z_{row}_{column}" for row in range(1, count) for column in range(1, count)]
    names.append(f"z_{count}_{count}")
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    rows = []
    for frequency in (2.4e9, 4.5e9):
        values = []
        for name in names:
            row, column = (int(part) for part in name.split("_")[1:])
            values += [10 * row + column, frequency / 1e9]
        rows.append(" ".join(f"{value:g}" for value in [frequency] + values))
    path = tmp_path / "block_z.txt"
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    frequencies, matrix, coil = model_bench.impedance_sweep(str(path))
    assert matrix.shape == (2, count - 1, count - 1)
    assert matrix[1, 1, 2] == complex(23, 4.5)
    assert matrix[0, 2, 1] == complex(32, 2.4)
    assert coil[0] == complex(77, 2.4)


def test_every_compared_frequency_is_on_the_circuit_sweep():
    records = set(model_bench.grid(model_bench.SWEEP[0], model_bench.SWEEP[1], model_bench.SWEEP_AC_STEP))
    band = model_bench.grid(*model_bench.BAND)
    assert len(band) == 22 and band[0] == 240 and band[-1] == 450
    assert set(model_bench.COMPARED) <= set(band)
    assert set(band) <= records and set(model_bench.grid(*model_bench.SWEEP)) <= records
    assert model_bench.label(240) == "2g40" and model_bench.label(125) == "1g25"


def test_circuit_deck_sweeps_the_band(folder):
    level = model_bench.lna_level()
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    lines = model_bench.circuit_deck(env, level, model_bench.BAND).splitlines()
    assert "ac lin 22 2.4e+09 4.5e+09" in lines
    assert "let op_vb_cg = v(xlna.vb_cg)" in lines
    assert "let op_outp = v(outp)" in lines


def test_window_holds_whole_periods():
    assert [model_bench.window_ns(frequency) for frequency in (2.4e9, 3.5e9, 1.25e9, 5.75e9)] == [10, 10, 20, 20]
    with pytest.raises(model_bench.BenchError, match="whole periods"):
        model_bench.window_ns(3.333e9)


def test_figures_printed_twice_must_agree():
    assert model_bench.once([("a", 1.0), ("b", 2.0), ("a", 1.0)]) == [("a", 1.0), ("b", 2.0)]
    with pytest.raises(model_bench.BenchError, match="a is 1 and 1.1"):
        model_bench.once([("a", 1.0), ("a", 1.1)])


# The lna level

def test_blocks_hold_the_bias_and_leave_the_bus_out():
    level = model_bench.lna_level()
    op = {net: 0.5 for net in model_bench.level_nets(level)}
    op["vb_cg"] = 0.58
    text = model_bench.blocks_subcircuit(level, op)
    lines = text.splitlines()
    assert lines[0] == ".subckt lna_blocks rfin outp outn vdd vss"
    assert "vhold_vb_cg vb_cg vss dc 0.58" in lines
    assert "vhold_ib_det ib_det vss dc 0.5" in lines
    assert not any(line.startswith("xbias") or line.startswith("xbus") for line in lines)
    assert not any(line.startswith("vhold_mon_") for line in lines)
    assert any(line.startswith("xcore ") and line.endswith(" lna_core") for line in lines)
    assert "cw_outp outp vss 10f" in lines


def test_detector_deck_holds_its_inputs(folder):
    level = model_bench.lna_level()
    op = {net: 0.5 for net in model_bench.level_nets(level)}
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    lines = model_bench.detector_deck(env, level, op, (30.0, 31.0)).splitlines()
    held = sorted(line.split()[1] for line in lines if line.startswith("vhold_"))
    assert held == ["ib_det", "mon_bias", "mon_buf", "mon_cg", "mon_cs"]
    assert "rfollower_p drive_p outp 30" in lines
    assert "rfollower_n drive_n outn 31" in lines
    assert "rtsel1 tester_high tsel1 1k" in lines
    assert "rtsel0 tester_low tsel0 1k" in lines
    assert "rten tester_high ten 1k" in lines


# Block fits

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


def test_held_port_shorts_one_port():
    admittance = np.array([[0.03, -0.01], [-0.02, 0.05]], dtype=complex)
    held = model_bench.held_port(np.linalg.inv(admittance), 0)
    assert held[1, 1] == pytest.approx(1 / 0.05)
    assert abs(held[0, 0]) < 1e-12 and abs(held[0, 1]) < 1e-12


def test_shunt_fit():
    omegas = 2 * np.pi * BAND_HZ
    assert model_bench.fit_shunt(omegas, 1 / 330 + 1j * omegas * 195e-15, "cg_out") == pytest.approx((330, 195e-15))
    with pytest.raises(model_bench.BenchError, match="cg_out"):
        model_bench.fit_shunt(omegas, -1 / 330 + 1j * omegas * 195e-15, "cg_out")


def test_lag_fit():
    omegas = 2 * np.pi * BAND_HZ
    assert model_bench.fit_lag(omegas, 0.064 / (1 + 1j * omegas * 17e-12), "cs") == pytest.approx((0.064, 17e-12))
    with pytest.raises(model_bench.BenchError, match="lag"):
        model_bench.fit_lag(omegas, 0.064 * (1 + 1j * omegas * 17e-12), "cs")


def test_input_fit():
    omegas = 2 * np.pi * BAND_HZ
    admittance = 0.0135 + 1j * omegas * 700e-15 + 1j * omegas * 460e-15 / (1 + 1j * omegas * 64 * 460e-15)
    fitted = model_bench.fit_input(omegas, admittance)
    assert fitted == pytest.approx((0.0135, 700e-15, 460e-15, 64.0), rel=0.01)
    with pytest.raises(model_bench.BenchError, match="not a passive network"):
        model_bench.fit_input(omegas, 0.0135 - 1j * omegas * 700e-15)


def synthetic_blocks(values, gate_f=1e-12):
    """Z-matrices of a circuit built from the model's own equations, and its coil."""
    omegas = 2 * np.pi * BAND_HZ
    cs_in_f = gate_f * values["cs_coupling"] / (1 - values["cs_coupling"])
    series = cs_in_f * gate_f / (cs_in_f + gate_f)
    matrices, coils = [], []
    for omega in omegas:
        s = 1j * omega
        coil = 1 / (values["coil_series_ohm"] + s * values["coil_h"]) + 1 / values["coil_parallel_ohm"]
        branch = s * values["input_branch_f"] / (1 + s * values["input_branch_ohm"] * values["input_branch_f"])
        y = np.zeros((6, 6), dtype=complex)
        r, g, c, k, p, n = range(6)
        # the CS input capacitance divides with the gate's, and adds their series value at rfin
        y[r, r] = coil + values["input_gm_s"] + s * (values["input_cap_f"] - series) + branch + s * cs_in_f
        y[k, k] = s * (cs_in_f + gate_f)
        y[r, k] = y[k, r] = -s * cs_in_f
        y[g, r] = -values["cg_gm_s"]
        y[g, g] = 1 / values["cg_load_ohm"] + s * values["cg_load_f"]
        # the CG drain back on rfin, with what it adds at rfin for the signal taken out
        back = values["cg_back_s"] + s * values["cg_back_f"]
        y[r, g] = -back
        y[r, r] += back * values["cg_gm_s"] / y[g, g]
        y[c, k] = values["cs_gm_s"] / (1 + s * values["cs_cascode_s"])
        y[c, c] = 1 / values["cs_load_ohm"] + s * values["cs_load_f"]
        for side, output, stage in (("p", p, g), ("n", n, c)):
            gm = values[f"fol_{side}_gain"] * values[f"out_{side}_s"]
            y[output, stage] = -gm * (1 + s * values[f"fol_{side}_lead_s"])
            y[output, output] = values[f"out_{side}_s"] + s * values[f"out_{side}_f"]
        matrices.append(np.linalg.inv(y))
        coils.append(1 / coil)
    dc = 1 / values["coil_series_ohm"] + 1 / values["coil_parallel_ohm"]
    return np.array(matrices), np.array(coils), dc


FITTED = ["coil_h", "coil_series_ohm", "coil_parallel_ohm", "input_cap_f", "input_gm_s", "input_branch_f",
          "input_branch_ohm", "cg_gm_s", "cg_load_ohm", "cg_load_f", "cg_back_s", "cg_back_f", "cs_coupling", "cs_gm_s", "cs_cascode_s",
          "cs_load_ohm", "cs_load_f", "fol_p_gain", "fol_p_lead_s", "out_p_s", "out_p_f", "fol_n_gain",
          "fol_n_lead_s", "out_n_s", "out_n_f"]


def swapped_sides(values):
    swapped = dict(values)
    for p_name in [name for name in values if "_p_" in name]:
        n_name = p_name.replace("_p_", "_n_")
        swapped[p_name], swapped[n_name] = values[n_name], values[p_name]
    for cg_name, cs_name in (("cg_load_ohm", "cs_load_ohm"), ("cg_load_f", "cs_load_f")):
        swapped[cg_name], swapped[cs_name] = values[cs_name], values[cg_name]
    return swapped


@pytest.mark.parametrize("values", [BAND, swapped_sides(BAND)], ids=["as_drawn", "sides_swapped"])
def test_block_parameters_of_a_known_circuit(values):
    matrix, coil, dc = synthetic_blocks(values)
    fitted, misfits = model_bench.block_parameters(BAND_HZ, matrix, coil, dc)
    for name in FITTED:
        assert fitted[name] == pytest.approx(values[name], rel=0.01), name
    assert max(misfits.values()) < 0.1


def test_composed_gain_of_one_way_blocks():
    # one-way blocks put together are the circuit itself
    matrix, _, _ = synthetic_blocks(swapped_sides(BAND))
    whole = (matrix[:, 4, 0] - matrix[:, 5, 0]) / matrix[:, 0, 0]
    assert np.allclose(model_bench.composed_gain(matrix), whole, rtol=1e-9)
    gains = [abs(model_bench.model_transfers(swapped_sides(BAND), frequency)["gain"]) for frequency in BAND_HZ]
    assert np.allclose(np.abs(whole), gains, rtol=1e-9)


def test_block_parameters_refuse_a_negative_stage():
    values = dict(BAND, cg_gm_s=-0.0197)
    matrix, coil, dc = synthetic_blocks(values)
    with pytest.raises(model_bench.BenchError, match="cg_out fits a gain"):
        model_bench.block_parameters(BAND_HZ, matrix, coil, dc)


def test_model_transfers_of_the_linear_model():
    transfers = model_bench.model_transfers(LINEAR, 3.5e9)
    assert transfers["gain"] == pytest.approx(LINEAR_GAIN, rel=1e-6)
    assert transfers["rfin"] == pytest.approx(LINEAR_GAIN / 0.04, rel=1e-5)
    assert transfers["cg_load"] == pytest.approx(300 * 0.8, rel=1e-6)
    assert transfers["cs"] == pytest.approx(-70 * 0.75, rel=1e-6)
    assert transfers["out_n"] == pytest.approx(1 / 0.03, rel=1e-6)


def test_curvature_of_a_cubic(tmp_path):
    x = np.linspace(0.4, 0.52, model_bench.SWEEP_POINTS)
    v = x - x[model_bench.SWEEP_POINTS // 2]
    np.savetxt(tmp_path / "dc.txt", np.column_stack([x, 0.8 + 2.0 * v + 0.5 * v ** 2 - 3.0 * v ** 3]))
    square, cubic = model_bench.curvature(str(tmp_path / "dc.txt"))
    assert square == pytest.approx(0.25, rel=1e-6)
    assert cubic == pytest.approx(-1.5, rel=1e-6)


def test_curvature_refuses_a_short_sweep(tmp_path):
    np.savetxt(tmp_path / "dc.txt", np.column_stack([np.arange(10.0), np.arange(10.0)]))
    with pytest.raises(model_bench.BenchError, match="rows"):
        model_bench.curvature(str(tmp_path / "dc.txt"))


def test_curvature_refuses_nan(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("\n".join(f"{0.01 * k} {'nan' if k == 3 else k}" for k in range(model_bench.SWEEP_POINTS)))
    with pytest.raises(model_bench.BenchError, match="not finite"):
        model_bench.curvature(str(path))


def write_square(path, square):
    v = np.linspace(-0.04, 0.04, model_bench.SWEEP_POINTS)
    np.savetxt(path, np.column_stack([v, 0.826 + square * v ** 2 + 40 * v ** 4]))
    return str(path)


def write_stages(path, im3_cg):
    """Two tones of 10 mV at rfin with 1 uV of IM3, through stages of gain 3 and -2.5
    and followers of 0.8, cg_out adding IM3 of its own."""
    time = np.arange(0, 60e-9 + 2.5e-12, 5e-12)
    low, high = model_bench.TWO_TONE_HZ

    def tones(amplitude, im3):
        return amplitude * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time)) + im3 * (
            np.sin(2 * np.pi * (2 * low - high) * time) + np.sin(2 * np.pi * (2 * high - low) * time))

    rfin = tones(0.01, 1e-6)
    cg_out = 3 * rfin + tones(0.0, im3_cg)
    cs_out = -2.5 * rfin
    nodes = [rfin, cg_out, cs_out, 0.8 * cg_out, 0.8 * cs_out]
    np.savetxt(path, np.column_stack([column for node in nodes for column in (time, node)]))
    return str(path)


def test_stage_distortion_takes_out_what_rfin_brings(tmp_path):
    model = {f"probe{k}_{probe}_v": value for k, value in enumerate([0.01, 0.01, 1e-7, 1e-7])
             for probe in ("in", "cg", "cs", "p", "n")}
    results = dict(model_bench.stage_distortion(write_stages(tmp_path / "stages.txt", 3e-5), model, "log"))
    assert results["circuit_im3_rfin_dbc"] == pytest.approx(-80.0, abs=0.01)
    assert results["circuit_own_im3_cg_out_dbc"] == pytest.approx(20 * math.log10(3e-5 / 0.03), abs=0.01)
    assert results["circuit_im3_cg_out_dbc"] == pytest.approx(20 * math.log10(3.3e-5 / 0.03), abs=0.01)
    assert results["circuit_own_im3_cs_out_dbc"] < -200
    assert results["model_im3_outn_dbc"] == pytest.approx(-100.0, abs=1e-6)
    # outp - outn: 44 mV a tone, 26.4 uV of IM3 on each side
    expected = model_bench.TONE_DBM + 10 * math.log10(0.8 * 0.055 / (0.8 * (3.3e-5 + 2.5e-6)))
    assert results["circuit_iip3_dbm"] == pytest.approx(expected, abs=0.01)


def test_stage_distortion_needs_every_node(tmp_path):
    path = tmp_path / "stages.txt"
    table = np.loadtxt(write_stages(path, 3e-5))
    np.savetxt(path, table[:, :8])
    with pytest.raises(model_bench.BenchError, match="4 nodes"):
        model_bench.stage_distortion(str(path), {}, "log")


def test_detector_parameters(tmp_path):
    # reading 32.5 mV lower per V^2 of gate difference, k = 0.7, and a 70 ns lag
    omega_tau = 2 * math.pi * model_bench.DETECTOR_SETTLE_HZ * 70e-9
    text = f"coupling = 1e-6,-0.7\nsettle = {3e-4:.9e},{-3e-4 * omega_tau:.9e}\n"
    values = model_bench.detector_parameters(text, write_square(tmp_path / "sq.txt", -32.5))
    assert values["det_gain_per_v2"] == pytest.approx(32.5 * 0.49 / 2, rel=1e-6)
    assert values["det_tau_s"] == pytest.approx(70e-9, rel=1e-6)


def test_detector_reading_must_fall(tmp_path):
    text = "coupling = 0.7,0\nsettle = 3e-4,-1e-5\n"
    with pytest.raises(model_bench.BenchError, match="does not fall"):
        model_bench.detector_parameters(text, write_square(tmp_path / "sq.txt", 32.5))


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


@pytest.mark.parametrize("values", [BAND, LOPSIDED], ids=["band", "lopsided"])
@pytest.mark.parametrize("frequency", [2.4e9, 3.5e9, 4.5e9])
def test_model_follows_its_transfers_in_the_band(folder, values, frequency):
    image = model_bench.compile_model()
    parameters = write_parameters(folder / "lna_params.txt", values)
    gain, port, _ = model_bench.model_gain_db(image, parameters, frequency, 0.002, "tone.log")
    transfers = model_bench.model_transfers(values, frequency)
    # the bilinear transform warps 4.5 GHz by 0.7% at 100 GS/s
    assert gain == pytest.approx(20 * math.log10(abs(transfers["gain"])), abs=0.1)
    # rfin per volt of source EMF is the rfin transfer of a current over the gain and Rs
    assert port / 0.002 == pytest.approx(abs(transfers["rfin"] / transfers["gain"]) / 50, rel=0.01)


def test_model_noise_figure_of_one_term(folder):
    # the other term set equal to the source's output noise doubles the noise factor
    values = dict(LINEAR)
    h = LINEAR_GAIN / (1 / 50.0 + values["input_gm_s"])
    values["other_noise"] = 4 * 1.380649e-23 * 290 / 50.0 * h ** 2
    image = model_bench.compile_model()
    parameters = write_parameters(folder / "lna_params.txt", values)
    assert model_bench.model_nf_db(image, parameters, 3.5e9, "nf.log") == pytest.approx(3.0103, abs=1e-3)


def test_noise_densities_come_back_through_the_model(folder):
    # each term's output noise a different share of the source's, the coil noiseless
    values = dict(BAND, coil_series_ohm=1e-9, coil_parallel_ohm=1e15)
    source = 4 * 1.380649e-23 * 290 / 50.0 * abs(model_bench.model_transfers(values, 3.5e9)["rfin"]) ** 2
    shares = {"cg": 0.05, "cg_load": 0.1, "cs": 0.15, "cs_load": 0.02, "out_p": 0.08, "out_n": 0.12, "other": 0.03}
    values.update(model_bench.noise_parameters(values, {term: share * source for term, share in shares.items()}))
    image = model_bench.compile_model()
    parameters = write_parameters(folder / "lna_params.txt", values)
    expected = 10 * math.log10(1 + sum(shares.values()))
    assert model_bench.model_nf_db(image, parameters, 3.5e9, "nf.log") == pytest.approx(expected, abs=2e-3)


def test_model_iip3_of_a_cubic(folder):
    values = dict(LINEAR, cg_gm3=-0.2)
    image = model_bench.compile_model()
    parameters = write_parameters(folder / "lna_params.txt", values)
    # IIP3 amplitude at rfin from a1 = 7.32 and a3 = -0.2 * 300 * 0.8
    amplitude = math.sqrt(4 / 3 * LINEAR_GAIN / (0.2 * 300 * 0.8))
    # rfin is half the source's EMF, and P = EMF^2 / (8 Rs)
    expected = 10 * math.log10((2 * amplitude) ** 2 / (8 * 50) / 1e-3)
    assert model_bench.model_iip3_dbm(image, parameters, "twotone.log") == pytest.approx(expected, abs=0.05)


def test_model_stage_probes(folder):
    values = dict(LINEAR, cs_gm3=-0.5)
    image = model_bench.compile_model()
    parameters = write_parameters(folder / "lna_params.txt", values)
    probes = model_bench.two_tone_probes(image, parameters, "stages.log", stages=True)
    # rfin 10 mV a tone: cg_out 60 mV, cs_out -33.6 mV, and the cubic only on the CS side
    assert probes["probe0_cg_v"] == pytest.approx(0.01 * 0.02 * 300, rel=1e-3)
    assert probes["probe0_cs_v"] == pytest.approx(0.01 * 0.8 * 0.06 * 70, rel=0.01)
    assert probes["probe0_p_v"] == pytest.approx(0.01 * 0.02 * 300 * 0.8, rel=1e-3)
    assert probes["probe2_cg_v"] < 1e-9
    assert probes["probe2_cs_v"] > 1e-6


@pytest.mark.parametrize("change, message", [
    ({"cg_gm3": None}, "lacks an RF parameter"),
    ({"cs_cascode_s": None}, "lacks an RF parameter"),
    ({"cg_back_f": None}, "lacks an RF parameter"),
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

    # the detector's default square law read back by the tester's readout
    amplitude = detector_readout.output_amplitude(
        1.2, values["replica_on_atb"], values["detector_on_atb"], 0.826, 0.826, 27.0)
    assert amplitude == pytest.approx(values["output_v"], rel=0.01)
    assert values["output_v"] == pytest.approx(0.01 * LINEAR_GAIN, rel=1e-3)


def test_model_detector_follows_its_parameters(tmp_path):
    image = tmp_path / "bus.vvp"
    sources = [os.path.join(ROOT, path) for path in model_bench.MODEL_SOURCES if path.startswith("model/")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources,
                    os.path.join(HERE, "cases", "lna_model_bus_tb.sv")], check=True)
    values = dict(LINEAR, det_gain_per_v2=4.0, det_tau_s=20e-9, atb_detector_v=0.8)
    parameters = write_parameters(tmp_path / "lna_params.txt", values)
    result = subprocess.run(["vvp", "-n", str(image), f"+lna_params={parameters}", "+tone_emf_v=0.02",
                             "+tone_samples=30000"], capture_output=True, text=True, check=True)
    read = model_bench.figures(result.stdout, "bus")
    assert read["detector_on_atb"] == pytest.approx(0.8 - 4.0 * read["output_v"] ** 2, rel=1e-4)
