#!/usr/bin/env python3
"""Command bench of the LNA model: parameters from block runs, the model in Icarus, its gain against the whole circuit's."""
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import iip3  # noqa: E402
import noise_contrib  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ROUTES = os.path.join(ROOT, "build", "layout", "lna_core_routes.spice")
MODEL_SOURCES = ["model/lna_model.sv", "model/lna_model_input.sv", "model/lna_model_stage.sv",
                 "model/lna_model_follower.sv", "model/lna_model_detector.sv",
                 "benches/lna_model_tb.sv"]

F0 = 3.5e9
SOURCE_OHM = 50.0
BOLTZMANN = 1.380649e-23
T0_K = 290.0
MOS_MODELS = noise_contrib.MOS_MODELS
SUPPLIES = ("vdd", "vss")

# -30 dBm available from 50 ohm is a 20 mV open-circuit peak
TONE_EMF_V = 0.020
TONE_DBM = -30.0
TWO_TONE_HZ = (3.50e9, 3.52e9)

# Frequencies in hundredths of a GHz: the band in 0.1 GHz steps, where the
# blocks are fitted and the model is compared, and the recorded sweep, 1 to
# 6 GHz every 0.25 GHz, whose circuit run takes 0.05 GHz steps to hold both
BAND = (240, 450, 10)
SWEEP = (100, 600, 25)
SWEEP_AC_STEP = 5
COMPARED = (240, 350, 450)

# The model's tone windows are multiples of 10 ns holding whole periods.
WINDOW_STEP_NS = 10

# DC sweeps about the operating point, V
SWEEP_HALF = {"cg": 0.06, "cs": 0.06, "fol": 0.10, "det": 0.04}
SWEEP_POINTS = 25
FIT_ORDER = 5

# branch time constants tried in the fit of the input admittance, 0.1 ps to 1 ns
INPUT_GRID = 401

# Detector nets: the pair's gates and its common drain, and the select that puts
# the detector on the bus
DETECTOR_GATES = ("det_gp", "det_gn")
DETECTOR_DRAIN = "det_pd"
DETECTOR_SELECT = "tsel1"
DETECTOR_SETTLE_HZ = 1e5

# test-bus levels of the model and the nets they read
BUS_LEVELS = {"atb_replica_v": "rep_out", "atb_detector_v": "det_out", "atb_cg_v": "mon_cg",
              "atb_cs_v": "mon_cs", "atb_buffer_v": "mon_buf", "atb_bias_v": "mon_bias"}

# nodes of the stage distortion run: the circuit's net and the model's probe
STAGE_NODES = [("rfin", "rfin", "in"), ("cg_out", "xlna.xcore.cg_out", "cg"),
               ("cs_out", "xlna.xcore.cs_out", "cs"), ("outp", "outp", "p"), ("outn", "outn", "n")]

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
COMPLEX = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+?),(\S+)\s*$")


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


def complex_figure(text, name, source):
    """The last 'name = re,im' line."""
    value = None
    for line in text.splitlines():
        match = COMPLEX.match(line)
        if match and match.group(1).lower() == name:
            try:
                value = complex(float(match.group(2)), float(match.group(3)))
            except ValueError:
                raise BenchError(f"{source}: {name} is not a complex number: {line.strip()}")
    if value is None:
        raise BenchError(f"{source}: no value of {name}")
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise BenchError(f"{source}: {name} is {value}")
    return value


def need(values, name, source):
    if name not in values:
        raise BenchError(f"{source}: no value of {name}")
    value = values[name]
    if not math.isfinite(value):
        raise BenchError(f"{source}: {name} is {value}")
    return value


def read_table(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames: the scale, and
    each vector, complex where it takes two columns."""
    rows = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if len(rows) < 2:
        raise BenchError(f"{path}: no data")
    header = [name.lower() for name in rows[0]]
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path}: a line below the header is not numbers")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise BenchError(f"{path}: {len(header)} names over rows of another width")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    columns = {}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    for name in names:
        if name not in columns:
            raise BenchError(f"{path}: no column {name}")
    return data[:, 0], columns


def frequency_index(frequencies, frequency, source):
    matches = np.flatnonzero(np.abs(frequencies - frequency) < 1.0)
    if len(matches) != 1:
        raise BenchError(f"{source}: no point at {frequency / 1e9:.2f} GHz")
    return int(matches[0])


def hundredths_hz(hundredths):
    return hundredths * 1e7


def label(hundredths):
    return f"{hundredths // 100}g{hundredths % 100:02d}"


def grid(start, stop, step):
    """Frequencies from start to stop in hundredths of a GHz, both ends included."""
    return list(range(start, stop + 1, step))


# Netlist

def level_text(*names):
    """Hand-written levels from spice/, without their includes, which every deck's
    head makes (the cells and the core's route resistances)."""
    text = []
    for name in names:
        for line in read_text(os.path.join(ROOT, "spice", name)).splitlines():
            if line.lower().startswith(".include"):
                target = os.path.normpath(os.path.join(ROOT, "spice", line.split(None, 1)[1].strip()))
                if os.path.dirname(target) != os.path.join(ROOT, "spice") and target != ROUTES:
                    raise BenchError(f"spice/{name}: an include the model bench doesn't make: {line.strip()}")
                continue
            text.append(line)
    return "\n".join(text)


def lna_level():
    """Ports, instances (name, cell, nets) and two-terminal passives (words) of the lna level."""
    path = os.path.join(ROOT, "spice", "lna.spice")
    try:
        lines = noise_contrib.netlist_lines([path])
    except noise_contrib.NoiseFileError as error:
        raise BenchError(str(error))
    ports, instances, passives = None, [], []
    for line in lines:
        words = line.split()
        if ports is None:
            if words[:2] == [".subckt", "lna"]:
                ports = words[2:]
            continue
        if words[0] == ".ends":
            break
        if words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            instances.append((words[0], plain[-1], plain[:-1]))
        elif words[0][0] in "cr" and len(words) == 4:
            passives.append(words)
        else:
            raise BenchError(f"{path}: a block run can't place '{line}'")
    if ports is None:
        raise BenchError(f"{path}: no subcircuit lna")
    return ports, instances, passives


def instance_of(level, cell):
    found = [instance for instance in level[1] if instance[1] == cell]
    if len(found) != 1:
        raise BenchError(f"spice/lna.spice: {len(found)} instances of {cell}")
    return found[0]


def level_nets(level):
    """Every net of the lna level, with the name it has at the top of a whole-circuit deck."""
    ports, instances, _ = level
    nets = {}
    for _, _, names in instances:
        for net in names:
            if net not in SUPPLIES:
                nets[net] = net if net in ports else f"xlna.{net}"
    return nets


def part_of_level(level, cells, held, ground="vss"):
    """Instances of the named cells and the level's passives among their nets, with
    each held net tied to its operating point by a DC source."""
    _, _, passives = level
    kept = [instance_of(level, cell) for cell in cells]
    nets = {net for _, _, names in kept for net in names}

    def net_name(net):
        return ground if net == "vss" else net

    lines = [" ".join([name] + [net_name(net) for net in names] + [cell]) for name, cell, names in kept]
    for net, value in held.items():
        lines.append(f"vhold_{net} {net} {ground} dc {value:.9g}")
    for words in passives:
        if set(words[1:3]) <= nets | {"vss"}:
            lines.append(" ".join([words[0]] + [net_name(net) for net in words[1:3]] + [words[3]]))
    return lines, nets


def blocks_subcircuit(level, op):
    """The lna level with the bias cell replaced by its operating point and the test
    bus, whose switches are off, left out."""
    cells = ["lna_core", "input_coil", "lna_detector"]
    _, nets = part_of_level(level, cells, {})
    bias = instance_of(level, "lna_bias")
    held = {net: op[net] for net in bias[2] if net in nets and net not in SUPPLIES}
    lines, nets = part_of_level(level, cells, held)
    for port in ("rfin", "outp", "outn", "vdd", "vss"):
        if port not in nets:
            raise BenchError(f"spice/lna.spice: the blocks have no net {port}")
    return "\n".join([".subckt lna_blocks rfin outp outn vdd vss", *lines, ".ends lna_blocks"])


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
    # A singular matrix on the way through gmin stepping is only a warning; an
    # operating point that fails for good ends in an error line, and every
    # deck must write its outputs.
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "simulation(s) aborted" in low \
                or "timestep too small" in low:
            raise BenchError(f"{deck_name}: {line.strip()}")
    for name in outputs:
        if not os.path.exists(os.path.join(folder, name)):
            raise BenchError(f"{deck_name} wrote no {name}, see {log}")
    return text


def deck_head(env, title, klu=True):
    lines = [f"* {title}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {ROUTES}"]
    if klu:
        lines.append(f".include {os.path.join(ROOT, 'benches/klu.inc')}")
    else:
        lines.append(".option noopiter")
    return lines


def whole_circuit(source_lines):
    return [level_text("input_coil.spice", "lna.spice"),
            "vsupply vdd 0 {vdd}",
            *source_lines,
            f".include {os.path.join(ROOT, 'benches/idle_tester.inc')}",
            "xlna rfin outp outn atb tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 ten vdd 0 lna",
            "cmixer_p outp 0 150f",
            "cmixer_n outn 0 150f"]


def circuit_deck(env, level, sweep):
    """The whole circuit: its operating point, and its gain and input port over a
    sweep (start, stop, step in hundredths of a GHz)."""
    lines = deck_head(env, "model bench: the whole circuit, operating point and gain")
    lines += whole_circuit(["vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50"])
    lines += [
        "* keepopinfo keeps the operating point of the AC run, so the run solves it once",
        ".option keepopinfo",
        ".control",
        "set num_threads=1",
        f"ac lin {len(grid(*sweep))} {hundredths_hz(sweep[0]):g} {hundredths_hz(sweep[1]):g}",
        "let gain = (v(outp) - v(outn))/v(rfin)",
        "let port = v(rfin)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata circuit_ac.txt gain port",
        "setplot op1",
    ]
    nets = level_nets(level)
    for net, node in sorted(nets.items()):
        lines.append(f"let op_{net} = v({node})")
    lines.append("print " + " ".join(f"op_{net}" for net in sorted(nets)))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Ports of the block runs. The probe ports are DC-blocked, so the operating point
# is the circuit's, and the Z-matrix leaves their z0 out.
PORTS = ["rfin", "cg", "cs", "gate", "outp", "outn", "coil"]
RFIN, CG, CS, GATE, OUTP, OUTN = range(6)
PROBE_OHM = 1e4
PROBE_BLOCK_F = 1e-6


def blocks_deck(env, cells, level, op):
    """The core with its bias held, the coil at rfin and the detector and mixer at the
    outputs, probe ports on every block boundary, and a copy of the coil alone."""
    nodes = {"rfin": "rfin", "cg": "xlna.xcore.cg_out", "cs": "xlna.xcore.cs_out",
             "gate": "xlna.xcore." + inner_net(cells, "xcs", "gate"),
             "outp": "outp", "outn": "outn", "coil": "coil_port"}
    lines = deck_head(env, "model bench: block runs over the band, the bias held at its operating point")
    lines += [level_text("input_coil.spice"),
              blocks_subcircuit(level, op),
              "vsupply vdd 0 {vdd}",
              "vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
              "xlna rfin outp outn vdd 0 lna_blocks",
              "cmixer_p outp 0 150f",
              "cmixer_n outn 0 150f"]
    for number, port in enumerate(PORTS[1:-1], 2):
        lines.append(f"cport{number} {nodes[port]} port{number} {PROBE_BLOCK_F:g}")
        lines.append(f"vport{number} port{number} 0 dc 0 ac 0 portnum {number} z0 {PROBE_OHM:g}")
    count = len(PORTS)
    names = [f"z_{row}_{column}" for row in range(1, count) for column in range(1, count)]
    names.append(f"z_{count}_{count}")
    lines += [
        f"vport{count} coil_port 0 dc 0 ac 0 portnum {count} z0 50",
        "xcoil_port coil_port 0 input_coil",
        "* the coil on its own again, 1 mV DC for its resistance",
        "vcoil coil_dc 0 dc 1m",
        "xcoil_dc coil_dc 0 input_coil",
        ".option keepopinfo",
        ".control",
        "set num_threads=1",
        f"sp lin {len(grid(*BAND))} {hundredths_hz(BAND[0]):g} {hundredths_hz(BAND[1]):g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata block_z.txt " + " ".join(names),
        "setplot op1",
        "let op_coil_a = -i(vcoil)",
        "print op_coil_a",
        ".endc", ".end", ""]
    return "\n".join(lines)


def impedance_sweep(path):
    """Frequencies, the Z-matrix of the circuit's ports at each, and the coil's impedance."""
    count = len(PORTS)
    names = [f"z_{row}_{column}" for row in range(1, count) for column in range(1, count)]
    frequencies, columns = read_table(path, names + [f"z_{count}_{count}"])
    matrix = np.zeros((len(frequencies), count - 1, count - 1), dtype=complex)
    for row in range(1, count):
        for column in range(1, count):
            matrix[:, row - 1, column - 1] = columns[f"z_{row}_{column}"]
    return frequencies, matrix, np.asarray(columns[f"z_{count}_{count}"], dtype=complex)


def dc_deck(env, cells, op):
    """The core alone with its bias held at the whole circuit's operating point."""
    ports = core_ports(cells)
    nets = {port: port for port in ports}
    nets["vss"] = "0"
    bias = [net for net in ports if net.startswith("vb_")]
    lines = deck_head(env, "model bench: DC transfer of the stages with the bias held")
    lines += [
        "vsupply vdd 0 {vdd}",
        "vrf rfin 0 dc 0",
        *(f"v{net.replace('_', '')} {net} 0 dc {op[net]:.9g}" for net in bias),
        "xcore " + " ".join(nets[port] for port in ports) + " lna_core",
        "cmixer_p outp 0 150f",
        "cmixer_n outn 0 150f",
        ".control",
        "set num_threads=1",
    ]
    sweeps = [("cg", "vrf", 0.0, ["v(xcore.cg_out)"]),
              ("cs", "vvbcs", op["vb_cs"], ["v(xcore.cs_out)"]),
              ("fol", "vvbfol", op["vb_fol"], ["v(outp)", "v(outn)"])]
    for name, source, centre, vectors in sweeps:
        half = SWEEP_HALF[name]
        step = 2 * half / (SWEEP_POINTS - 1)
        lines.append(f"dc {source} {centre - half:.9g} {centre + half + step / 2:.9g} {step:.9g}")
        lines.append(f"wrdata dc_{name}.txt " + " ".join(vectors))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def detector_deck(env, level, op, follower_ohm):
    """The detector alone with the test bus as its load, its outputs driven through
    the followers' output resistance, the bus selecting it."""
    detector = instance_of(level, "lna_detector")[0]
    held_by = {net for cell in ("lna_bias", "lna_core") for net in instance_of(level, cell)[2]}
    _, nets = part_of_level(level, ["lna_detector", "lna_testbus"], {})
    held = {net: op[net] for net in sorted(nets & held_by) if net not in SUPPLIES + ("outp", "outn")}
    lines, nets = part_of_level(level, ["lna_detector", "lna_testbus"], held, ground="0")
    selects = sorted(net for net in nets if net == "ten" or net.startswith("tsel"))
    if DETECTOR_SELECT not in selects or "ten" not in selects:
        raise BenchError(f"the test bus has no {DETECTOR_SELECT} and ten")
    gate_p, gate_n = (f"{detector}.{net}" for net in DETECTOR_GATES)
    half = SWEEP_HALF["det"]
    step = 2 * half / (SWEEP_POINTS - 1)
    head = deck_head(env, "model bench: the detector alone, the test bus as its load")
    head += [
        "vsupply vdd 0 {vdd}",
        "* the followers' outputs at their DC level, driven in antiphase",
        f"vdrive_p drive_p 0 dc {op['outp']:.9g} ac 0.5",
        f"vdrive_n drive_n 0 dc {op['outn']:.9g} ac 0.5 180",
        f"rfollower_p drive_p outp {follower_ohm[0]:.6g}",
        f"rfollower_n drive_n outn {follower_ohm[1]:.6g}",
        "cmixer_p outp 0 150f",
        "cmixer_n outn 0 150f",
        *lines,
        "* tester: the bus enabled with the detector selected",
        "vtester_high tester_high 0 {vdd}",
        "vtester_low tester_low 0 0",
        *(f"r{net} {'tester_high' if net in ('ten', DETECTOR_SELECT) else 'tester_low'} {net} 1k" for net in selects),
        "catb atb 0 2p",
        "* a DC difference across the pair's gates, left open by 1 Tohm for the AC runs",
        f"vsquare {gate_p} square_n dc 0",
        f"rsquare square_n {gate_n} 1e12",
        "* a current into the pair's drain stands in for its rectified current",
        f"iinject 0 {detector}.{DETECTOR_DRAIN} dc 0 ac 0",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {F0:g} {F0:g}",
        f"let coupling = (v({gate_p}) - v({gate_n}))/(v(outp) - v(outn))",
        "print coupling",
        "alter @vdrive_p[acmag] = 0",
        "alter @vdrive_n[acmag] = 0",
        "alter @iinject[acmag] = 1n",
        f"ac lin 1 {DETECTOR_SETTLE_HZ:g} {DETECTOR_SETTLE_HZ:g}",
        "let settle = v(atb)",
        "print settle",
        "alter rsquare = 1m",
        f"dc vsquare {-half:.9g} {half + step / 2:.9g} {step:.9g}",
        "wrdata det_square.txt v(atb)",
        ".endc", ".end", ""]
    return "\n".join(head)


def noise_deck(env, frequency, generators):
    """The whole circuit fed from a noiseless 50 ohm source, every generator or only
    the input-referred noise: the bias's noise reaches the output only with the bias in place."""
    lines = deck_head(env, f"model bench: noise of the whole circuit at {frequency / 1e9:.2f} GHz", klu=False)
    lines += whole_circuit(["vsource source 0 dc 0 ac 1",
                            "rsource source rfin 50 noisy=0"])
    lines += [
        ".control",
        "set num_threads=1",
        f"noise v(outp,outn) vsource lin 1 {frequency:g} {frequency:g} 1",
        "print all > noise_generators.txt" if generators else "print inoise_spectrum",
        ".endc", ".end", ""]
    return "\n".join(lines)


def noise_figure_db(inoise):
    return 10 * math.log10(1 + inoise ** 2 / (4 * BOLTZMANN * T0_K * SOURCE_OHM))


def stage_deck(env):
    """The two-tone bench's stimulus on the whole circuit, every stage node saved."""
    lines = deck_head(env, "model bench: two tones through the whole circuit, every stage node")
    lines += whole_circuit([f"vtone_low tone_mid 0 dc 0 sin(0 {TONE_EMF_V:g} {TWO_TONE_HZ[0]:g})",
                            f"vtone_high source tone_mid dc 0 sin(0 {TONE_EMF_V:g} {TWO_TONE_HZ[1]:g})",
                            f"rsource source rfin {SOURCE_OHM:g}"])
    nodes = " ".join(node for _, node, _ in STAGE_NODES)
    lines += [
        ".control",
        "set num_threads=1",
        f"save {nodes}",
        "tran 5p 60n 0 5p",
        f"linearize {nodes}",
        f"wrdata stages.txt {nodes}",
        ".endc", ".end", ""]
    return "\n".join(lines)


# Block figures to model parameters

def coil_parameters(dc_conductance, admittance, omega):
    """L, series and parallel R of the coil from its DC conductance and Y at one frequency."""
    parallel_g = 0.0
    for _ in range(30):
        series = 1.0 / (dc_conductance - parallel_g)
        series_y = admittance - parallel_g
        # Im(1/(R + jwL)) = -wL / (R^2 + w^2 L^2), solved for L
        b = -series_y.imag
        if b <= 0:
            raise BenchError("the coil's admittance is not inductive")
        root = 1.0 - 4.0 * b * b * series * series
        if root < 0:
            raise BenchError("the coil's admittance fits no series R and L")
        inductance = (1.0 + math.sqrt(root)) / (2.0 * b * omega)
        parallel_g = admittance.real - series / (series ** 2 + (omega * inductance) ** 2)
    if parallel_g <= 0 or series <= 0:
        raise BenchError(f"coil fit gives series {series:.4g} ohm and parallel {parallel_g:.4g} S")
    return inductance, series, 1.0 / parallel_g


def held_port(matrix, port):
    """The Z-matrix with one port's voltage held at zero."""
    return matrix - np.outer(matrix[:, port], matrix[port, :]) / matrix[port, port]


def fit_shunt(omegas, admittances, what):
    """R and C of G + jwC fitted to an admittance over the sweep, least squares."""
    conductance = float(np.mean(admittances.real))
    capacitance = float(np.sum(omegas * admittances.imag) / np.sum(omegas ** 2))
    if conductance <= 0 or capacitance <= 0:
        raise BenchError(f"{what}: {conductance:.4g} S and {capacitance:.4g} F are not a resistor and a capacitor")
    return 1.0 / conductance, capacitance


def fit_scale(transfer, shape, what):
    """The real a for which a * shape is nearest the transfer over the sweep."""
    scale = float(np.real(np.vdot(shape, transfer)) / np.real(np.vdot(shape, shape)))
    if scale <= 0:
        raise BenchError(f"{what} fits a gain of {scale:.4g}, which is not positive")
    return scale


def fit_lag(omegas, transfer, what):
    """gm and tau of gm / (1 + jw tau) fitted to a transconductance over the sweep."""
    inverse = 1 / transfer
    gm = 1 / float(np.mean(inverse.real))
    tau = gm * float(np.sum(omegas * inverse.imag) / np.sum(omegas ** 2))
    if gm <= 0 or tau < 0:
        raise BenchError(f"{what}: gm {gm:.4g} S and a lag of {tau:.4g} s")
    return gm, tau


def fit_input(omegas, admittance):
    """G, C, and the branch Cb behind Rb of G + jwC + jwCb / (1 + jw Rb Cb) fitted to
    the admittance at rfin: least squares for each branch time constant on a grid."""
    best = None
    for tau in np.logspace(-13, -9, INPUT_GRID):
        branch = 1j * omegas / (1 + 1j * omegas * tau)
        columns = np.vstack([np.column_stack([np.ones_like(omegas), 0 * omegas, branch.real]),
                             np.column_stack([0 * omegas, omegas, branch.imag])])
        target = np.concatenate([admittance.real, admittance.imag])
        weights = np.concatenate([1 / np.abs(admittance)] * 2)
        scale = np.max(np.abs(columns), axis=0)
        solution = np.linalg.lstsq(columns * weights[:, None] / scale, target * weights, rcond=None)[0] / scale
        residual = float(np.sum((weights * (columns @ solution - target)) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, solution)
    _, tau, (conductance, capacitance, branch_f) = best
    if conductance <= 0 or capacitance <= 0 or branch_f <= 0:
        raise BenchError(f"admittance at rfin beside the coil fits {conductance:.4g} S, {capacitance:.4g} F "
                         f"and a branch of {branch_f:.4g} F, which is not a passive network")
    return float(conductance), float(capacitance), float(branch_f), float(tau / branch_f)


def worst_misfit(transfer, fitted):
    """Largest error of a fit over the sweep, in percent of the transfer."""
    return float(100 * np.max(np.abs(fitted - transfer) / np.abs(transfer)))


def block_parameters(frequencies, matrix, coil_impedance, coil_dc_conductance):
    """Model parameters of each block, fitted over the sweep, and each fit's worst error."""
    omegas = 2 * np.pi * frequencies
    misfits = {}

    coils = np.array([coil_parameters(coil_dc_conductance, 1 / impedance, omega)
                      for impedance, omega in zip(coil_impedance, omegas)])
    coil_h, coil_series, coil_parallel = (float(value) for value in np.mean(coils, axis=0))
    coil_y = 1 / (coil_series + 1j * omegas * coil_h) + 1 / coil_parallel
    misfits["coil"] = worst_misfit(1 / coil_impedance, coil_y)

    # input network: rfin with the core as its load, less the coil
    input_y = 1 / matrix[:, RFIN, RFIN] - coil_y
    input_gm, input_f, branch_f, branch_ohm = fit_input(omegas, input_y)
    misfits["input"] = worst_misfit(input_y, input_gm + 1j * omegas * input_f
                                    + 1j * omegas * branch_f / (1 + 1j * omegas * branch_ohm * branch_f))

    # stages: rfin driven, each stage output loaded by its follower
    held = np.array([held_port(each, RFIN) for each in matrix])

    def load(output, what):
        load_ohm, load_f = fit_shunt(omegas, 1 / held[:, output, output], what)
        return load_ohm, load_f, load_ohm / (1 + 1j * omegas * load_ohm * load_f)

    cg_load_ohm, cg_load_f, cg_z = load(CG, "cg_out")
    cg_transfer = matrix[:, CG, RFIN] / matrix[:, RFIN, RFIN]
    cg_gm = fit_scale(cg_transfer, cg_z, "cg_out")
    misfits["cg_out"] = worst_misfit(cg_transfer, cg_gm * cg_z)

    coupling = matrix[:, GATE, RFIN] / matrix[:, RFIN, RFIN]
    cs_coupling = fit_scale(coupling, np.ones(len(omegas)), "coupling of rfin to the CS gate")
    misfits["cs_gate"] = worst_misfit(coupling, cs_coupling)

    # the cascode passes the CS current through the pole of its source node
    cs_load_ohm, cs_load_f, cs_z = load(CS, "cs_out")
    cs_transfer = -matrix[:, CS, RFIN] / matrix[:, GATE, RFIN]
    cs_gm, cs_cascode = fit_lag(omegas, cs_transfer / cs_z, "cs_out")
    misfits["cs_out"] = worst_misfit(cs_transfer, cs_gm / (1 + 1j * omegas * cs_cascode) * cs_z)

    # followers: the output admittance with the follower's input and rfin held,
    # and (gm + jw Cgs) over it from the stage output to the follower's
    def follower(stage_port, output, what):
        both = np.array([held_port(each, stage_port) for each in held])
        out_ohm, out_f = fit_shunt(omegas, 1 / both[:, output, output], what)
        out_y = 1 / out_ohm + 1j * omegas * out_f
        transfer = held[:, output, stage_port] / held[:, stage_port, stage_port]
        forward = transfer * out_y
        gm = float(np.mean(forward.real))
        if gm <= 0:
            raise BenchError(f"{what}: the follower's gm is {gm:.4g} S")
        lead = float(np.sum(omegas * forward.imag) / np.sum(omegas ** 2)) / gm
        misfits[what] = worst_misfit(transfer, gm * (1 + 1j * omegas * lead) / out_y)
        return gm * out_ohm, lead, 1 / out_ohm, out_f

    fol_p_gain, fol_p_lead, out_p_s, out_p_f = follower(CG, OUTP, "outp")
    fol_n_gain, fol_n_lead, out_n_s, out_n_f = follower(CS, OUTN, "outn")

    # The CG's drain acts back on rfin (its output conductance and the drawn
    # coupling): a current into cg_out with rfin left to the coil and core moves
    # rfin by g_b Z_cg / Y, so g_b = rho Y / (1 - rho gm Z_cg), rho = v_rfin / v_cg.
    # Only the noise terms use it; the fitted input admittance holds it for the signal.
    rho = matrix[:, RFIN, CG] / matrix[:, CG, CG]
    rest = (input_gm + 1j * omegas * input_f + 1j * omegas * branch_f / (1 + 1j * omegas * branch_ohm * branch_f)
            + coil_y)
    back = rho * rest / (1 - rho * cg_gm * cg_z)
    cg_back_s = float(np.mean(back.real))
    cg_back_f = float(np.sum(omegas * back.imag) / np.sum(omegas ** 2))
    misfits["cg_back"] = worst_misfit(back, cg_back_s + 1j * omegas * cg_back_f)

    values = {
        "coil_h": coil_h,
        "coil_series_ohm": coil_series,
        "coil_parallel_ohm": coil_parallel,
        "input_cap_f": input_f,
        "input_gm_s": input_gm,
        "input_branch_f": branch_f,
        "input_branch_ohm": branch_ohm,
        "cg_gm_s": cg_gm,
        "cg_load_ohm": cg_load_ohm,
        "cg_load_f": cg_load_f,
        "cg_back_s": cg_back_s,
        "cg_back_f": cg_back_f,
        "cs_coupling": cs_coupling,
        "cs_gm_s": cs_gm,
        "cs_cascode_s": cs_cascode,
        "cs_load_ohm": cs_load_ohm,
        "cs_load_f": cs_load_f,
        "fol_p_gain": fol_p_gain,
        "fol_p_lead_s": fol_p_lead,
        "out_p_s": out_p_s,
        "out_p_f": out_p_f,
        "fol_n_gain": fol_n_gain,
        "fol_n_lead_s": fol_n_lead,
        "out_n_s": out_n_s,
        "out_n_f": out_n_f,
    }
    return values, misfits


def composed_gain(matrix):
    """Gain from rfin to outp - outn of the block runs' own transfers put together,
    each follower after its stage as the model takes them."""
    held = np.array([held_port(each, RFIN) for each in matrix])
    cg = matrix[:, CG, RFIN] / matrix[:, RFIN, RFIN]
    cs = matrix[:, CS, RFIN] / matrix[:, RFIN, RFIN]
    follower_p = held[:, OUTP, CG] / held[:, CG, CG]
    follower_n = held[:, OUTN, CS] / held[:, CS, CS]
    return cg * follower_p - cs * follower_n


def model_transfers(values, frequency):
    """The model's small-signal transfers to outp - outn at one frequency, as
    lna_model.sv works them out: the gain from rfin, and per ampere of each noise term."""
    omega = 2 * math.pi * frequency
    coil = 1 / (values["coil_series_ohm"] + 1j * omega * values["coil_h"]) + 1 / values["coil_parallel_ohm"]
    branch = 1j * omega * values["input_branch_f"] / (1 + 1j * omega * values["input_branch_ohm"]
                                                      * values["input_branch_f"])
    total = 1 / values["source_ohm"] + coil + values["input_gm_s"] + 1j * omega * values["input_cap_f"] + branch
    cg_z = values["cg_load_ohm"] / (1 + 1j * omega * values["cg_load_ohm"] * values["cg_load_f"])
    cs_z = values["cs_load_ohm"] / (1 + 1j * omega * values["cs_load_ohm"] * values["cs_load_f"])
    out_p = 1 / (values["out_p_s"] + 1j * omega * values["out_p_f"])
    out_n = 1 / (values["out_n_s"] + 1j * omega * values["out_n_f"])
    follower_p = values["fol_p_gain"] * values["out_p_s"] * (1 + 1j * omega * values["fol_p_lead_s"]) * out_p
    follower_n = -values["fol_n_gain"] * values["out_n_s"] * (1 + 1j * omega * values["fol_n_lead_s"]) * out_n
    cg_path = cg_z * follower_p
    cs_path = cs_z * follower_n
    gain = values["cg_gm_s"] * cg_path - (values["cs_coupling"] * values["cs_gm_s"]
                                          / (1 + 1j * omega * values["cs_cascode_s"]) * cs_path)
    rfin = gain / total
    # a current into cg_out also moves rfin through the CG's back conductance
    back = values["cg_back_s"] + 1j * omega * values["cg_back_f"]
    cg_out = cg_z * (follower_p + back * rfin)
    return {"gain": gain, "rfin": rfin, "coil": rfin, "cg": rfin - cg_out, "cg_load": cg_out,
            "cs": cs_path, "cs_load": cs_path, "out_p": out_p, "out_n": out_n}


def noise_parameters(values, noise):
    """Each generator group as a current density where it acts, referred through the
    model's own transfer at 3.5 GHz."""
    transfers = model_transfers(values, F0)
    densities = {}
    for term in ("cg", "cg_load", "cs", "cs_load", "out_p", "out_n"):
        if transfers[term] == 0:
            raise BenchError(f"the model's {term} term reaches no output")
        densities[f"{term}_noise"] = noise[term] / abs(transfers[term]) ** 2
    densities["other_noise"] = noise["other"]
    return densities


def curvature(path, column=1):
    """c2/c1 and c3/c1 of a polynomial fit of a DC transfer about the middle of its sweep."""
    coefficients = polynomial(path, column)
    if coefficients[1] == 0:
        raise BenchError(f"{path}: no slope at the operating point")
    return coefficients[2] / coefficients[1], coefficients[3] / coefficients[1]


def polynomial(path, column=1):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read {path}: {error}")
    if table.shape[0] != SWEEP_POINTS or table.shape[1] <= column:
        raise BenchError(f"{path}: expected {SWEEP_POINTS} rows of at least {column + 1} columns, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not finite")
    x = table[:, 0] - table[SWEEP_POINTS // 2, 0]
    return np.polynomial.polynomial.polyfit(x, table[:, column], FIT_ORDER)


def detector_parameters(text, square_path):
    """Drop of the detector's reading per V^2 of output amplitude, and its settling time.

    A DC difference v across the pair's gates lowers the reading by c v^2; a tone of
    peak Vp at the outputs puts k Vp cos(wt) across them, so the mean drop is c k^2 Vp^2 / 2.
    """
    coupling = complex_figure(text, "coupling", "model_detector.sp")
    settle = complex_figure(text, "settle", "model_detector.sp")
    square = polynomial(square_path)[2]
    if square >= 0:
        raise BenchError(f"{square_path}: the reading does not fall with the gate difference (c2 = {square:.4g})")
    if settle.real == 0:
        raise BenchError("the detector's reading does not follow its pair's current")
    tau = -settle.imag / (2 * math.pi * DETECTOR_SETTLE_HZ * settle.real)
    if tau <= 0:
        raise BenchError(f"the detector settles with a time constant of {tau:.4g} s")
    return {"det_gain_per_v2": -square * abs(coupling) ** 2 / 2, "det_tau_s": tau}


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


def window_ns(frequency):
    """The shortest multiple of 10 ns that holds whole periods of the frequency."""
    for count in range(1, 11):
        periods = count * WINDOW_STEP_NS * 1e-9 * frequency
        if abs(periods - round(periods)) < 1e-6:
            return count * WINDOW_STEP_NS
    raise BenchError(f"no window up to 100 ns holds whole periods of {frequency / 1e9:.4g} GHz")


def model_gain_db(image, parameter_file, frequency, emf, log_name):
    values = run_model(image, parameter_file,
                       [f"tone0_hz={frequency:.6e}", f"tone_emf_v={emf:.6e}", f"probe0_hz={frequency:.6e}",
                        "settle_ns=10", f"window_ns={window_ns(frequency)}"], log_name)
    port = need(values, "probe0_in_v", log_name)
    output = need(values, "probe0_out_v", log_name)
    if port <= 0 or output <= 0:
        raise BenchError(f"{log_name}: tone amplitude {port:.4g} V at rfin, {output:.4g} V at the output")
    return 20 * math.log10(output / port), port, output


def two_tone_probes(image, parameter_file, log_name, stages=False):
    low, high = TWO_TONE_HZ
    probes = [low, high, 2 * low - high, 2 * high - low]
    values = run_model(image, parameter_file,
                       [f"tone0_hz={low:.6e}", f"tone1_hz={high:.6e}", f"tone_emf_v={TONE_EMF_V:.6e}",
                        "settle_ns=10", "window_ns=50"]
                       + (["stages"] if stages else [])
                       + [f"probe{k}_hz={frequency:.6e}" for k, frequency in enumerate(probes)], log_name)
    return values


def iip3_of(tones, source):
    """IIP3 in dBm from the two tones and the two IM3 lines at the output."""
    if min(tones) <= 0:
        raise BenchError(f"{source}: a tone or IM3 line is zero")
    return min(TONE_DBM + 10 * math.log10(tones[0] / tones[2]),
               TONE_DBM + 10 * math.log10(tones[1] / tones[3]))


def model_iip3_dbm(image, parameter_file, log_name):
    values = two_tone_probes(image, parameter_file, log_name)
    return iip3_of([need(values, f"probe{k}_out_v", log_name) for k in range(4)], log_name)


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


def lines_dbc(tones):
    """IM3 against its tone, the worse side, dBc."""
    return max(20 * math.log10(abs(tones[2]) / abs(tones[0])), 20 * math.log10(abs(tones[3]) / abs(tones[1])))


def stage_distortion(path, values, log_name):
    """IM3 of each stage node in the circuit's two-tone run and in the model's, and the
    circuit's IM3 at each stage less what rfin's own IM3 brings through the stage's gain."""
    time, columns = iip3.read_wrdata(path)
    if columns.shape[1] != len(STAGE_NODES):
        raise BenchError(f"{path}: {columns.shape[1]} nodes, expected {len(STAGE_NODES)}")
    low, high = TWO_TONE_HZ
    frequencies = [low, high, 2 * low - high, 2 * high - low]

    def circuit_lines(signal):
        window = iip3.last_window(time, signal)
        spectrum = 2 * np.fft.rfft(window) / len(window)
        return [complex(spectrum[int(round(frequency / iip3.BIN_HZ))]) for frequency in frequencies]

    lines = [circuit_lines(columns[:, index]) for index in range(len(STAGE_NODES))]
    rfin = lines[0]
    results = []
    for (name, _, probe), circuit in zip(STAGE_NODES, lines):
        model = [need(values, f"probe{k}_{probe}_v", log_name) for k in range(4)]
        if min(abs(line) for line in circuit[:2]) <= 0 or min(model[:2]) <= 0:
            raise BenchError(f"{name}: a tone is zero")
        results.append((f"circuit_im3_{name}_dbc", lines_dbc(circuit)))
        results.append((f"model_im3_{name}_dbc", lines_dbc(model) if min(model[2:]) > 0 else -300.0))
        if name != "rfin":
            # the stage's gain at each tone carries rfin's IM3 on the side next to it
            own = [circuit[0], circuit[1], circuit[2] - circuit[0] / rfin[0] * rfin[2],
                   circuit[3] - circuit[1] / rfin[1] * rfin[3]]
            results.append((f"circuit_own_im3_{name}_dbc", lines_dbc(own)))
    differential = [abs(p - n) for p, n in zip(lines[3], lines[4])]
    results.append(("circuit_iip3_dbm", iip3_of(differential, path)))
    return results


# Bench

def characterise(env, records):
    os.chdir(env["SIGNOFF_DIR"])
    folder = env["SIGNOFF_DIR"]
    cells = noise_contrib.subcircuits(noise_contrib.netlist_lines([env["SIGNOFF_NETLIST"]]))
    level = lna_level()

    # the whole circuit: operating point and gain
    sweep = (SWEEP[0], SWEEP[1], SWEEP_AC_STEP) if records else BAND
    text = run_ngspice("model_circuit.sp", circuit_deck(env, level, sweep), ["circuit_ac.txt"])
    op_figures = figures(text, "model_circuit.sp")
    op = {net: need(op_figures, f"op_{net}", "model_circuit.sp") for net in level_nets(level)}
    frequencies, circuit = read_table(os.path.join(folder, "circuit_ac.txt"), ["gain", "port"])

    # block runs
    text = run_ngspice("model_blocks.sp", blocks_deck(env, cells, level, op), ["block_z.txt"])
    coil_dc = need(figures(text, "model_blocks.sp"), "op_coil_a", "model_blocks.sp") / 1e-3
    band, matrix, coil_impedance = impedance_sweep(os.path.join(folder, "block_z.txt"))
    values, misfits = block_parameters(band, matrix, coil_impedance, coil_dc)
    composed = composed_gain(matrix)
    blocks_error = max(abs(20 * math.log10(abs(composed[index]))
                           - 20 * math.log10(abs(circuit["gain"][frequency_index(frequencies, frequency,
                                                                                  "circuit_ac.txt")])))
                       for index, frequency in enumerate(band))

    run_ngspice("model_dc.sp", dc_deck(env, cells, op), ["dc_cg.txt", "dc_cs.txt", "dc_fol.txt"])
    for stage in ("cg", "cs"):
        square, cubic = curvature(os.path.join(folder, f"dc_{stage}.txt"))
        values[f"{stage}_gm2"] = values[f"{stage}_gm_s"] * square
        values[f"{stage}_gm3"] = values[f"{stage}_gm_s"] * cubic
    for side, column in (("p", 1), ("n", 3)):
        square, cubic = curvature(os.path.join(folder, "dc_fol.txt"), column)
        values[f"fol_{side}_square"] = square
        values[f"fol_{side}_cubic"] = cubic

    follower_ohm = (1 / values["out_p_s"], 1 / values["out_n_s"])
    text = run_ngspice("model_detector.sp", detector_deck(env, level, op, follower_ohm), ["det_square.txt"])
    values.update(detector_parameters(text, os.path.join(folder, "det_square.txt")))
    for name, net in BUS_LEVELS.items():
        values[name] = op[net]

    run_ngspice("model_noise.sp", noise_deck(env, F0, True), ["noise_generators.txt"])
    entries = noise_contrib.read("noise_generators.txt")
    values.update({"source_ohm": SOURCE_OHM, "temp_c": env["temp"]})
    values.update(noise_parameters(values, noise_terms(entries, cells)))
    circuit_nf = noise_figure_db(noise_contrib.scalar(entries, "inoise_spectrum"))

    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"parameter {name} is {value}")
    parameter_file = os.path.join(folder, "lna_params.txt")
    write_parameters(parameter_file, values, env["SIGNOFF_CORNER"])
    return parameter_file, values, misfits, blocks_error, frequencies, circuit, circuit_nf


def compare(image, parameter_file, frequencies, circuit):
    """Model and circuit over the band: gain of each, and the error of the model's
    gain and of its rfin amplitude."""
    rows = []
    for hundredths in grid(*BAND):
        index = frequency_index(frequencies, hundredths_hz(hundredths), "circuit_ac.txt")
        gain, port, _ = model_gain_db(image, parameter_file, hundredths_hz(hundredths), TONE_EMF_V,
                                      f"model_band_{hundredths}.log")
        circuit_gain = 20 * math.log10(abs(circuit["gain"][index]))
        port_error = abs(20 * math.log10(port / TONE_EMF_V) - 20 * math.log10(abs(circuit["port"][index])))
        rows.append((hundredths, gain, circuit_gain, port_error))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--records", action="store_true",
                        help="also the whole circuit's noise figure, both gains over 1 to 6 GHz and 1 dB compression")
    parser.add_argument("--stages", action="store_true",
                        help="only the IM3 of every stage node in a two-tone run of the whole circuit and of the model")
    arguments = parser.parse_args(argv)
    try:
        env = environment()
        parameter_file, values, misfits, blocks_error, frequencies, circuit, circuit_nf = characterise(
            env, arguments.records)
        image = compile_model()
        if arguments.stages:
            log_name = "model_twotone_stages.log"
            probes = two_tone_probes(image, parameter_file, log_name, stages=True)
            run_ngspice("model_stages.sp", stage_deck(env), ["stages.txt"])
            results = [("iip3_dbm", iip3_of([need(probes, f"probe{k}_out_v", log_name) for k in range(4)],
                                            log_name))]
            results += stage_distortion(os.path.join(env["SIGNOFF_DIR"], "stages.txt"), probes, log_name)
        else:
            results = bench_results(image, parameter_file, values, misfits, blocks_error, frequencies, circuit,
                                    circuit_nf, env if arguments.records else None)
        for name, value in results:
            if not math.isfinite(value):
                raise BenchError(f"{name} is {value}")
    except (BenchError, noise_contrib.NoiseFileError, iip3.MeasureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.4f}")
    return 0


def bench_results(image, parameter_file, values, misfits, blocks_error, frequencies, circuit, circuit_nf, records):
    """The bench's figures; records, the environment, adds the recorded sweeps."""
    band = compare(image, parameter_file, frequencies, circuit)
    errors = {point: abs(gain - circuit_gain) for point, gain, circuit_gain, _ in band}
    at = {point: (gain, circuit_gain) for point, gain, circuit_gain, _ in band}
    low, middle, high = COMPARED
    results = [
        ("gain_error_db", errors[middle]),
        ("gain_error_band_db", max(errors.values())),
        (f"gain_error_{label(low)}_db", errors[low]),
        (f"gain_error_{label(high)}_db", errors[high]),
        ("input_error_db", max(port_error for _, _, _, port_error in band)),
        ("blocks_error_db", blocks_error),
        ("gain_db", at[middle][0]),
        ("gain_min_db", min(gain for _, gain, _, _ in band)),
        ("circuit_gain_db", at[middle][1]),
        (f"circuit_gain_{label(low)}_db", at[low][1]),
        (f"circuit_gain_{label(high)}_db", at[high][1]),
        ("nf_db", model_nf_db(image, parameter_file, F0, "model_nf.log")),
        ("circuit_nf_db", circuit_nf),
        ("iip3_dbm", model_iip3_dbm(image, parameter_file, "model_twotone.log")),
        ("cg_gm_ms", 1e3 * values["cg_gm_s"]),
        ("cs_gm_ms", 1e3 * values["cs_gm_s"]),
        ("cg_pole_ghz", 1e-9 / (2 * math.pi * values["cg_load_ohm"] * values["cg_load_f"])),
        ("cs_pole_ghz", 1e-9 / (2 * math.pi * values["cs_load_ohm"] * values["cs_load_f"])),
        ("outp_pole_ghz", 1e-9 * values["out_p_s"] / (2 * math.pi * values["out_p_f"])),
        ("outn_pole_ghz", 1e-9 * values["out_n_s"] / (2 * math.pi * values["out_n_f"])),
        ("det_gain_per_v2", values["det_gain_per_v2"]),
        ("det_tau_ns", 1e9 * values["det_tau_s"]),
    ]
    results += [(f"misfit_{name}_pct", value) for name, value in misfits.items()]
    if not records:
        return results
    for point in (low, high):
        deck = f"model_noise_{point}.sp"
        text = run_ngspice(deck, noise_deck(records, hundredths_hz(point), False))
        results.append((f"nf_{label(point)}_db", model_nf_db(image, parameter_file, hundredths_hz(point),
                                                              f"model_nf_{point}.log")))
        results.append((f"circuit_nf_{label(point)}_db",
                        noise_figure_db(need(figures(text, deck), "inoise_spectrum", deck))))
    for hundredths in grid(*SWEEP):
        frequency = hundredths_hz(hundredths)
        name = label(hundredths)
        index = frequency_index(frequencies, frequency, "circuit_ac.txt")
        results.append((f"gain_{name}_db", model_gain_db(
            image, parameter_file, frequency, TONE_EMF_V, f"model_sweep_{hundredths}.log")[0]))
        results.append((f"circuit_gain_{name}_db", 20 * math.log10(abs(circuit["gain"][index]))))
        results.append((f"nf_{name}_db", model_nf_db(image, parameter_file, frequency,
                                                     f"model_nf_{hundredths}.log")))
    results.append(("p1db_dbm", compression_dbm(image, parameter_file, "model_p1db")))
    return once(results)


def once(results):
    """Each figure once, in the order first printed; a name printed twice must agree."""
    seen = {}
    for name, value in results:
        if name in seen and abs(seen[name] - value) > 1e-9 * max(1.0, abs(value)):
            raise BenchError(f"{name} is {seen[name]:.6g} and {value:.6g}")
        seen.setdefault(name, value)
    return list(seen.items())


if __name__ == "__main__":
    sys.exit(main())
