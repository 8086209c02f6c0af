#!/usr/bin/env python3
"""Command bench of the LNA model: parameters from block runs, the model in Icarus, its gain against the circuit's."""
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise_contrib  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = ["model/lna_model.sv", "model/lna_model_input.sv", "model/lna_model_stage.sv",
                 "model/lna_model_follower.sv", "model/lna_model_detector.sv",
                 "benches/lna_model_tb.sv"]

F0 = 3.5e9
SOURCE_OHM = 50.0
BOLTZMANN = 1.380649e-23
T0_K = 290.0
MOS_MODELS = noise_contrib.MOS_MODELS
BIAS_NETS = ["vb_cg", "vb_cs", "vb_cas", "vb_tail", "vb_fol"]

# -30 dBm available from 50 ohm is a 20 mV open-circuit peak
TONE_EMF_V = 0.020
TONE_DBM = -30.0
TWO_TONE_HZ = (3.50e9, 3.52e9)

# the band, 2.4 to 4.5 GHz in 0.1 GHz steps, and the recorded sweep, 1 to 6 GHz in 0.25 GHz steps
BAND_TENTHS = (24, 45)
SWEEP_HUNDREDTHS = (100, 600, 25)

# DC sweeps about the operating point, V
SWEEP_HALF = {"cg": 0.06, "cs": 0.06, "fol": 0.10}
SWEEP_POINTS = 25
FIT_ORDER = 5

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# Environment and files

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    env["vdd"] = number("SIGNOFF_VDD", env["SIGNOFF_VDD"])
    env["temp"] = number("SIGNOFF_TEMP", env["SIGNOFF_TEMP"])
    return env


def number(name, text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{name} is not a number: {text!r}")
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite: {text!r}")
    return value


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}")


def figures(text, source):
    """Every 'name = number' line, the last value of each name."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    if not values:
        raise BenchError(f"{source} printed no figures")
    return values


def need(values, name, source):
    if name not in values:
        raise BenchError(f"{source}: no value of {name}")
    value = values[name]
    if not math.isfinite(value):
        raise BenchError(f"{source}: {name} is {value}")
    return value


# Netlist

def lna_subcircuits():
    """The lna and input_coil levels, without their includes of the cells."""
    text = []
    for path in ("spice/input_coil.spice", "spice/lna.spice"):
        for line in read_text(os.path.join(ROOT, path)).splitlines():
            if line.lower().startswith(".include"):
                continue
            text.append(line)
    return "\n".join(text)


def core_ports(cells):
    if noise_contrib.CORE_CELL not in cells:
        raise BenchError(f"no subcircuit {noise_contrib.CORE_CELL} in the netlist")
    return cells[noise_contrib.CORE_CELL][0]


def inner_net(cells, stage, net):
    """A core net inside a stage: xcs_gate when extracted flat, xcs.gate in the schematic."""
    instances = cells[noise_contrib.CORE_CELL][1]
    if any(words[0] == stage for words in instances):
        return f"{stage}.{net}"
    return f"{stage}_{net}"


def leaf_devices(cells):
    """Every leaf instance under lna_core: its path inside the core, model and nets."""
    leaves = []

    def walk(cell, nets, path):
        for words in cells[cell][1]:
            plain = [word for word in words[1:] if "=" not in word]
            name, model, pins = words[0], plain[-1], plain[:-1]
            mapped = [nets.get(pin, (path + pin).replace(".", "_")) for pin in pins]
            if model in cells:
                ports = cells[model][0]
                if len(ports) != len(mapped):
                    raise BenchError(f"{path}{name}: {len(mapped)} pins for {model}'s {len(ports)} ports")
                walk(model, dict(zip(ports, mapped)), f"{path}{name}.")
            else:
                leaves.append((f"{path}{name}", model, mapped))

    ports = core_ports(cells)
    walk(noise_contrib.CORE_CELL, {port: port for port in ports}, "")
    return leaves


def term_of(model, nets):
    """The model's noise term of one core device, from the nets it touches."""
    touched = set(nets)
    if model in MOS_MODELS and len(nets) == 4:
        drain, gate, source = nets[0], nets[1], nets[2]
        if {drain, source} == {"cg_out", "rfin"}:
            return "cg"
        if gate in ("xcs_gate", "xcs_cas_gate"):
            return "cs"
        if gate == "xbuf_gate_p" or "outp" in (drain, source):
            return "out_p"
        if gate == "xbuf_gate_n" or "outn" in (drain, source):
            return "out_n"
        return "other"
    if model == "rppd":
        if "cg_out" in touched:
            return "cg_load"
        if "cs_out" in touched:
            return "cs_load"
        if "xcg_gate" in touched:
            return "cg"
        if touched & {"xcs_gate", "xcs_cas_gate"}:
            return "cs"
        if touched & {"xbuf_gate_p", "xbuf_tail_p", "outp"}:
            return "out_p"
        if touched & {"xbuf_gate_n", "xbuf_tail_n", "outn"}:
            return "out_n"
    return "other"


def noise_terms(entries, cells):
    """Output noise power density of each model term, V^2/Hz."""
    terms = {}
    for path, model, nets in leaf_devices(cells):
        terms["xlna.xcore." + path.lower()] = term_of(model, nets)
    totals = noise_contrib.generators(entries)
    result = {}
    for name, value in totals.items():
        path = noise_contrib.instance_path(name)
        term = "other"
        if path.startswith("xlna.xcoil."):
            term = "coil"
        elif path.startswith("xlna.xcore."):
            device = path
            while device and device not in terms:
                device = device.rsplit(".", 1)[0] if "." in device else ""
            term = terms.get(device, "other")
        result[term] = result.get(term, 0.0) + value ** 2
    device_power = noise_contrib.scalar(entries, "onoise_spectrum") ** 2
    summed = sum(result.values())
    if abs(summed - device_power) > 0.02 * device_power:
        raise BenchError(f"noise terms add up to {summed:.4g} V^2/Hz but the output holds {device_power:.4g}")
    for term in ("cg", "cg_load", "cs", "cs_load", "out_p", "out_n", "coil"):
        if result.get(term, 0.0) <= 0.0:
            raise BenchError(f"no noise generator found for the {term} term")
    result.setdefault("other", 0.0)
    return result


# ngspice

def run_ngspice(deck_name, text, outputs=()):
    folder = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(folder, deck_name)
    log = deck[:-3] + ".log"
    for name in outputs:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = read_text(log)
    if status != 0:
        raise BenchError(f"ngspice exited {status} on {deck_name}, see {log}")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "simulation(s) aborted" in low \
                or "singular matrix" in low or "timestep too small" in low:
            raise BenchError(f"{deck_name}: {line.strip()}")
    for name in outputs:
        if not os.path.exists(os.path.join(folder, name)):
            raise BenchError(f"{deck_name} wrote no {name}, see {log}")
    return text


def deck_head(env, title, klu=True):
    lines = [f"* {title}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    if klu:
        lines.append(f".include {os.path.join(ROOT, 'benches/klu.inc')}")
    else:
        lines.append(".option noopiter")
    return lines


def whole_circuit(env, source_lines):
    return [lna_subcircuits(),
            "vsupply vdd 0 {vdd}",
            *source_lines,
            f".include {os.path.join(ROOT, 'benches/idle_tester.inc')}",
            "xlna rfin outp outn atb tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 ten vdd 0 lna",
            "cmixer_p outp 0 150f",
            "cmixer_n outn 0 150f"]


# Ports of the S-parameter run. The probe ports are DC-blocked, so the operating
# point is the whole circuit's, and the Z-matrix leaves their z0 out anyway.
PORTS = ["rfin", "cg", "cs", "gate", "outp", "outn", "coil"]
PROBE_OHM = 1e4
PROBE_BLOCK_F = 1e-6

# Each block run is one current vector into the ports, rfin loaded by the 50 ohm
# source: the signal (1 V behind 50 ohm), 1 A into cg_out, into cs_out, from cg_out
# to rfin (the CG drain current), into outp and into outn.
RUNS = {
    "s": {"rfin": 1.0 / SOURCE_OHM},
    "p": {"cg": 1.0},
    "n": {"cs": 1.0},
    "d": {"cg": -1.0, "rfin": 1.0},
    "op": {"outp": 1.0},
    "on": {"outn": 1.0},
}


def sp_deck(env, cells):
    nodes = {"rfin": "rfin", "cg": "xlna.xcore.cg_out", "cs": "xlna.xcore.cs_out",
             "gate": "xlna.xcore." + inner_net(cells, "xcs", "gate"),
             "outp": "outp", "outn": "outn", "coil": "coil_port"}
    lines = deck_head(env, "model bench: operating point and block runs at 3.5 GHz")
    lines += whole_circuit(env, ["vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50"])
    for number, port in enumerate(PORTS[1:-1], 2):
        lines.append(f"cport{number} {nodes[port]} port{number} {PROBE_BLOCK_F:g}")
        lines.append(f"vport{number} port{number} 0 dc 0 ac 0 portnum {number} z0 {PROBE_OHM:g}")
    lines += [
        f"vport{len(PORTS)} coil_port 0 dc 0 ac 0 portnum {len(PORTS)} z0 50",
        "xcoil_port coil_port 0 input_coil",
        "* the coil on its own again, 1 mV DC for its resistance",
        "vcoil coil_dc 0 dc 1m",
        "xcoil_dc coil_dc 0 input_coil",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for net in BIAS_NETS:
        lines.append(f"let op_{net} = v(xlna.{net})")
    lines.append("let op_coil_a = -i(vcoil)")
    lines.append("print " + " ".join(f"op_{net}" for net in BIAS_NETS) + " op_coil_a")
    lines.append(f"sp lin 1 {F0:g} {F0:g}")
    count = len(PORTS)
    lines.append("print " + " ".join(f"z_{row}_{column}" for row in range(1, count + 1)
                                     for column in range(1, count + 1)))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


COMPLEX = re.compile(r"^\s*z_(\d+)_(\d+)\s*=\s*(\S+?),(\S+)\s*$")


def impedances(text, source):
    """The Z-matrix of the S-parameter run, ports in PORTS order."""
    count = len(PORTS)
    matrix = np.full((count, count), np.nan, dtype=complex)
    for line in text.splitlines():
        match = COMPLEX.match(line)
        if match:
            row, column = int(match.group(1)) - 1, int(match.group(2)) - 1
            if row < count and column < count:
                matrix[row, column] = complex(float(match.group(3)), float(match.group(4)))
    if not np.all(np.isfinite(matrix)):
        raise BenchError(f"{source}: the Z-matrix is incomplete or not finite")
    return matrix


def block_runs(matrix):
    """Port voltages of each block run, the input port loaded by the source."""
    circuit = len(PORTS) - 1
    admittance = np.linalg.inv(matrix[:circuit, :circuit])
    admittance[0, 0] += 1.0 / SOURCE_OHM
    loaded = np.linalg.inv(admittance)
    runs = {}
    for run, currents in RUNS.items():
        vector = np.zeros(circuit, dtype=complex)
        for port, current in currents.items():
            vector[PORTS.index(port)] = current
        voltages = loaded @ vector
        runs[run] = {port: complex(voltages[index]) for index, port in enumerate(PORTS[:-1])}
    return runs


def dc_deck(env, cells, bias):
    """The core alone with its bias held at the whole circuit's operating point."""
    ports = core_ports(cells)
    nets = {port: port for port in ports}
    nets["vss"] = "0"
    lines = deck_head(env, "model bench: DC transfer of the stages with the bias held")
    lines += [
        "vsupply vdd 0 {vdd}",
        "vrf rfin 0 dc 0",
        *(f"v{net.replace('_', '')} {net} 0 dc {bias[net]:.9g}" for net in BIAS_NETS),
        "xcore " + " ".join(nets[port] for port in ports) + " lna_core",
        "cmixer_p outp 0 150f",
        "cmixer_n outn 0 150f",
        ".control",
        "set num_threads=1",
    ]
    sweeps = [("cg", "vrf", 0.0, ["v(xcore.cg_out)"]),
              ("cs", "vvbcs", bias["vb_cs"], ["v(xcore.cs_out)"]),
              ("fol", "vvbfol", bias["vb_fol"], ["v(outp)", "v(outn)"])]
    for name, source, centre, vectors in sweeps:
        half = SWEEP_HALF[name]
        step = 2 * half / (SWEEP_POINTS - 1)
        lines.append(f"dc {source} {centre - half:.9g} {centre + half + step / 2:.9g} {step:.9g}")
        lines.append(f"wrdata dc_{name}.txt " + " ".join(vectors))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(env):
    lines = deck_head(env, "model bench: noise generators at 3.5 GHz", klu=False)
    lines += whole_circuit(env, ["vsource source 0 dc 0 ac 1",
                                 "rsource source rfin 50 noisy=0"])
    lines += [
        ".control",
        "set num_threads=1",
        f"noise v(outp,outn) vsource lin 1 {F0:g} {F0:g} 1",
        "print all > noise_generators.txt",
        ".endc", ".end", ""]
    return "\n".join(lines)


# Block figures to model parameters

def coil_parameters(dc_conductance, admittance, omega):
    """L, series and parallel R of the coil from its DC conductance and Y at f0."""
    parallel_g = 0.0
    for _ in range(30):
        series = 1.0 / (dc_conductance - parallel_g)
        series_y = admittance - parallel_g
        # Im(1/(R + jwL)) = -wL / (R^2 + w^2 L^2), solved for L
        b = -series_y.imag
        if b <= 0:
            raise BenchError("the coil's admittance at 3.5 GHz is not inductive")
        root = 1.0 - 4.0 * b * b * series * series
        if root < 0:
            raise BenchError("the coil's admittance fits no series R and L")
        inductance = (1.0 + math.sqrt(root)) / (2.0 * b * omega)
        parallel_g = admittance.real - series / (series ** 2 + (omega * inductance) ** 2)
    if parallel_g <= 0 or series <= 0:
        raise BenchError(f"coil fit gives series {series:.4g} ohm and parallel {parallel_g:.4g} S")
    return inductance, series, 1.0 / parallel_g


def shunt_rc(impedance, omega, what):
    admittance = 1.0 / impedance
    if admittance.real <= 0 or admittance.imag <= 0:
        raise BenchError(f"{what}: admittance {admittance:.4g} S is not a resistor and a capacitor")
    return 1.0 / admittance.real, admittance.imag / omega


def curvature(path, column=1):
    """c2/c1 and c3/c1 of a polynomial fit of a DC transfer about the middle of its sweep."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read {path}: {error}")
    if table.shape[0] != SWEEP_POINTS or table.shape[1] <= column:
        raise BenchError(f"{path}: expected {SWEEP_POINTS} rows of at least {column + 1} columns, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not finite")
    x = table[:, 0] - table[SWEEP_POINTS // 2, 0]
    coefficients = np.polynomial.polynomial.polyfit(x, table[:, column], FIT_ORDER)
    if coefficients[1] == 0:
        raise BenchError(f"{path}: no slope at the operating point")
    return coefficients[2] / coefficients[1], coefficients[3] / coefficients[1]


def parameters(env, op, matrix, dc_files, noise):
    omega = 2 * math.pi * F0
    runs = block_runs(matrix)

    signal = runs["s"]
    if abs(signal["rfin"]) == 0:
        raise BenchError("v(rfin) is zero in the signal run")
    circuit_gain = (signal["outp"] - signal["outn"]) / signal["rfin"]
    input_admittance = (1.0 - signal["rfin"]) / (SOURCE_OHM * signal["rfin"])

    coil_h, coil_series, coil_parallel = coil_parameters(
        need(op, "op_coil_a", "operating point") / 1e-3, 1.0 / matrix[-1, -1], omega)
    coil_y = 1.0 / (coil_series + 1j * omega * coil_h) + 1.0 / coil_parallel
    rest = input_admittance - coil_y
    if rest.real <= 0:
        raise BenchError(f"input conductance beside the coil is {rest.real:.4g} S")

    cg_load_ohm, cg_load_f = shunt_rc(runs["p"]["cg"], omega, "cg_out")
    cs_load_ohm, cs_load_f = shunt_rc(runs["n"]["cs"], omega, "cs_out")
    out_p_ohm, out_p_f = shunt_rc(runs["op"]["outp"], omega, "outp")
    out_n_ohm, out_n_f = shunt_rc(runs["on"]["outn"], omega, "outn")

    cg_gain = signal["cg"] / signal["rfin"]
    coupling = signal["gate"] / signal["rfin"]
    cs_gain = signal["cs"] / signal["gate"]
    fol_p = (runs["p"]["outp"] - runs["p"]["outn"]) / runs["p"]["cg"]
    fol_n = -(runs["n"]["outp"] - runs["n"]["outn"]) / runs["n"]["cs"]

    cg_square, cg_cubic = curvature(dc_files["cg"])
    cs_square, cs_cubic = curvature(dc_files["cs"])
    fol_p_square, fol_p_cubic = curvature(dc_files["fol"], 1)
    fol_n_square, fol_n_cubic = curvature(dc_files["fol"], 3)

    cg_gm = abs(cg_gain) / abs(runs["p"]["cg"])
    cs_gm = abs(cs_gain) / abs(runs["n"]["cs"])

    def transfer(run):
        value = abs(runs[run]["outp"] - runs[run]["outn"])
        if value == 0:
            raise BenchError(f"injection run {run} reaches no output")
        return value ** 2

    values = {
        "source_ohm": SOURCE_OHM,
        "temp_c": env["temp"],
        "vdd_v": env["vdd"],
        "coil_h": coil_h,
        "coil_series_ohm": coil_series,
        "coil_parallel_ohm": coil_parallel,
        "input_cap_f": rest.imag / omega,
        "input_gm_s": rest.real,
        "cg_gm_s": cg_gm,
        "cg_gm2": cg_gm * cg_square,
        "cg_gm3": cg_gm * cg_cubic,
        "cg_load_ohm": cg_load_ohm,
        "cg_load_f": cg_load_f,
        "cs_coupling": abs(coupling),
        "cs_gm_s": cs_gm,
        "cs_gm2": cs_gm * cs_square,
        "cs_gm3": cs_gm * cs_cubic,
        "cs_load_ohm": cs_load_ohm,
        "cs_load_f": cs_load_f,
        "fol_p_gain": abs(fol_p) * abs(1 + 1j * omega * out_p_f * out_p_ohm),
        "fol_p_square": fol_p_square,
        "fol_p_cubic": fol_p_cubic,
        "out_p_s": 1.0 / out_p_ohm,
        "out_p_f": out_p_f,
        "fol_n_gain": abs(fol_n) * abs(1 + 1j * omega * out_n_f * out_n_ohm),
        "fol_n_square": fol_n_square,
        "fol_n_cubic": fol_n_cubic,
        "out_n_s": 1.0 / out_n_ohm,
        "out_n_f": out_n_f,
        # each generator group as a current density where it acts
        "cg_noise": noise["cg"] / transfer("d"),
        "cg_load_noise": noise["cg_load"] / transfer("p"),
        "cs_noise": noise["cs"] / transfer("n"),
        "cs_load_noise": noise["cs_load"] / transfer("n"),
        "out_p_noise": noise["out_p"] / transfer("op"),
        "out_n_noise": noise["out_n"] / transfer("on"),
        "other_noise": noise["other"],
    }
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"parameter {name} is {value}")
    return values, 20 * math.log10(abs(circuit_gain))


def write_parameters(path, values, corner):
    with open(path, "w") as handle:
        handle.write(f"# LNA model parameters at {corner}, written by scripts/model_bench.py from block runs\n")
        for name, value in values.items():
            handle.write(f"{name} {value:.9e}\n")


# Icarus

def compile_model():
    folder = os.environ["SIGNOFF_DIR"]
    image = os.path.join(folder, "lna_model.vvp")
    sources = [os.path.join(ROOT, path) for path in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(image):
        raise BenchError(f"iverilog exited {result.returncode}: {result.stderr.strip()[:400]}")
    return image


def run_model(image, parameter_file, arguments, log_name):
    folder = os.environ["SIGNOFF_DIR"]
    command = ["vvp", "-n", image, f"+lna_params={parameter_file}"] + [f"+{item}" for item in arguments]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited {result.returncode} ({log_name}): {(result.stderr or result.stdout).strip()[:400]}")
    if "parameters read from" not in result.stdout:
        raise BenchError(f"the model read no parameter file ({log_name})")
    return figures(result.stdout, log_name)


def model_gain_db(image, parameter_file, frequency, emf, log_name):
    values = run_model(image, parameter_file,
                       [f"tone0_hz={frequency:.6e}", f"tone_emf_v={emf:.6e}", f"probe0_hz={frequency:.6e}",
                        "settle_ns=10", "window_ns=20"], log_name)
    port = need(values, "probe0_in_v", log_name)
    output = need(values, "probe0_out_v", log_name)
    if port <= 0 or output <= 0:
        raise BenchError(f"{log_name}: tone amplitude {port:.4g} V at rfin, {output:.4g} V at the output")
    return 20 * math.log10(output / port), port, output


def model_iip3_dbm(image, parameter_file, log_name):
    low, high = TWO_TONE_HZ
    probes = [low, high, 2 * low - high, 2 * high - low]
    values = run_model(image, parameter_file,
                       [f"tone0_hz={low:.6e}", f"tone1_hz={high:.6e}", f"tone_emf_v={TONE_EMF_V:.6e}",
                        "settle_ns=10", "window_ns=50"]
                       + [f"probe{k}_hz={frequency:.6e}" for k, frequency in enumerate(probes)], log_name)
    tones = [need(values, f"probe{k}_out_v", log_name) for k in range(4)]
    if min(tones) <= 0:
        raise BenchError(f"{log_name}: a tone or IM3 line is zero")
    return min(TONE_DBM + 10 * math.log10(tones[0] / tones[2]),
               TONE_DBM + 10 * math.log10(tones[1] / tones[3]))


def model_nf_db(image, parameter_file, frequency, log_name):
    values = run_model(image, parameter_file, [f"noise_hz={frequency:.6e}", "settle_ns=0", "window_ns=0.01"],
                       log_name)
    return need(values, "nf_db", log_name)


def compression_dbm(image, parameter_file, log_name):
    """Available input power at which the model's gain is 1 dB below its small-signal gain."""
    small, _, _ = model_gain_db(image, parameter_file, F0, TONE_EMF_V / 10, log_name + "_small.log")
    previous = None
    for step in range(0, 41):
        power = -30.0 + step
        emf = math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (power / 10))
        gain, _, _ = model_gain_db(image, parameter_file, F0, emf, f"{log_name}_{step}.log")
        drop = small - gain
        if drop >= 1.0:
            if previous is None:
                raise BenchError("the gain is already 1 dB down at -30 dBm")
            last_power, last_drop = previous
            return last_power + (1.0 - last_drop) / (drop - last_drop) * (power - last_power)
        previous = (power, drop)
    raise BenchError("no 1 dB compression up to +10 dBm")


# Bench

def characterise(env):
    os.chdir(env["SIGNOFF_DIR"])
    cells = noise_contrib.subcircuits(noise_contrib.netlist_lines([env["SIGNOFF_NETLIST"]]))

    text = run_ngspice("model_sp.sp", sp_deck(env, cells))
    op = figures(text, "model_sp.sp")
    matrix = impedances(text, "model_sp.sp")
    bias = {net: need(op, f"op_{net}", "model_sp.sp") for net in BIAS_NETS}
    run_ngspice("model_dc.sp", dc_deck(env, cells, bias), ["dc_cg.txt", "dc_cs.txt", "dc_fol.txt"])
    run_ngspice("model_noise.sp", noise_deck(env), ["noise_generators.txt"])
    entries = noise_contrib.read("noise_generators.txt")
    noise = noise_terms(entries, cells)

    inoise = noise_contrib.scalar(entries, "inoise_spectrum")
    circuit_nf = 10 * math.log10(1 + inoise ** 2 / (4 * BOLTZMANN * T0_K * SOURCE_OHM))

    dc_files = {name: os.path.join(env["SIGNOFF_DIR"], f"dc_{name}.txt") for name in ("cg", "cs", "fol")}
    values, circuit_gain = parameters(env, op, matrix, dc_files, noise)
    parameter_file = os.path.join(env["SIGNOFF_DIR"], "lna_params.txt")
    write_parameters(parameter_file, values, env["SIGNOFF_CORNER"])
    return parameter_file, values, circuit_gain, circuit_nf


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--records", action="store_true",
                        help="also sweep gain and noise figure over 1 to 6 GHz and find 1 dB compression")
    arguments = parser.parse_args(argv)
    try:
        env = environment()
        parameter_file, values, circuit_gain, circuit_nf = characterise(env)
        image = compile_model()
        gain, _, _ = model_gain_db(image, parameter_file, F0, TONE_EMF_V, "model_tone.log")
        nf = model_nf_db(image, parameter_file, F0, "model_nf.log")
        iip3 = model_iip3_dbm(image, parameter_file, "model_twotone.log")
        band = [model_gain_db(image, parameter_file, tenths * 1e8, TONE_EMF_V, f"model_band_{tenths}.log")[0]
                for tenths in range(BAND_TENTHS[0], BAND_TENTHS[1] + 1)]
        results = [
            ("gain_error_db", abs(gain - circuit_gain)),
            ("gain_db", gain),
            ("gain_min_db", min(band)),
            ("circuit_gain_db", circuit_gain),
            ("nf_db", nf),
            ("circuit_nf_db", circuit_nf),
            ("iip3_dbm", iip3),
            ("cg_gm_ms", 1e3 * values["cg_gm_s"]),
            ("cs_gm_ms", 1e3 * values["cs_gm_s"]),
            ("cg_pole_ghz", 1e-9 / (2 * math.pi * values["cg_load_ohm"] * values["cg_load_f"])),
            ("cs_pole_ghz", 1e-9 / (2 * math.pi * values["cs_load_ohm"] * values["cs_load_f"])),
            ("outp_pole_ghz", 1e-9 * values["out_p_s"] / (2 * math.pi * values["out_p_f"])),
            ("outn_pole_ghz", 1e-9 * values["out_n_s"] / (2 * math.pi * values["out_n_f"])),
        ]
        if arguments.records:
            low, high, step = SWEEP_HUNDREDTHS
            for hundredths in range(low, high + 1, step):
                frequency = hundredths * 1e7
                label = f"{hundredths // 100}g{hundredths % 100:02d}"
                results.append((f"gain_{label}_db", model_gain_db(
                    image, parameter_file, frequency, TONE_EMF_V, f"model_sweep_{hundredths}.log")[0]))
                results.append((f"nf_{label}_db", model_nf_db(
                    image, parameter_file, frequency, f"model_nf_{hundredths}.log")))
            results.append(("p1db_dbm", compression_dbm(image, parameter_file, "model_p1db")))
        for name, value in results:
            if not math.isfinite(value):
                raise BenchError(f"{name} is {value}")
    except (BenchError, noise_contrib.NoiseFileError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
