#!/usr/bin/env python3
"""Phase margin of the LNA's local loops by double injection, a command bench."""
import argparse
import cmath
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Each loop is broken at one terminal of one instance: the terminal moves to a
# net of its own, a 0 V source joins it back to the old net and a 0 A source
# feeds the old net, so the circuit and its bias are unchanged until an AC
# value is set. Terminals count from 1 (a MOS is drain, gate, source, bulk).
LOOPS = [
    # name, cell, instance path of the cell, instance, net, terminal
    ("cg_servo", "lna", "xlna", "xcore", "vb_cg", None),
    ("cascode_reference", "lna_bias", "xlna.xbias", "xmn1c", "g1", 2),
    ("cascode_mirror", "lna_bias", "xlna.xbias", "xmn2c", "g2", 2),
    ("cascode_servo_sink", "lna_bias", "xlna.xbias", "xmnxc", "gx", 2),
    ("detector_buffer", "lna_detector", "xlna.xdet", "xmdeto", "det_out", 2),
    ("replica_buffer", "lna_detector", "xlna.xdet", "xmrepo", "rep_out", 2),
]

# Bus states: the tester pins driven high in each, and the loops read there.
# With a select high the buffer drives the tester's 2 pF through its switch.
STATES = [
    ("bus_open", (), ["cg_servo", "cascode_reference", "cascode_mirror",
                      "cascode_servo_sink", "detector_buffer", "replica_buffer"]),
    ("detector_on_bus", ("ten", "tsel1"), ["detector_buffer"]),
    ("replica_on_bus", ("ten", "tsel0"), ["replica_buffer"]),
]
TESTER_PINS = ["ten", "tsel0", "tsel1", "tsel2", "tsel3", "tsel4", "tsel5"]

SWEEP = "ac dec 10 1e3 1e10"


class LoopError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise LoopError(f"can't read {path}: {error.strerror}")


# Netlist surgery

def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def break_loop(lines, loop):
    """Move one terminal of one instance to a net of its own; return the new lines."""
    name, cell, _path, instance, net, terminal = loop
    inside, done, result = False, False, []
    for line in lines:
        fields = line.split()
        low = [field.lower() for field in fields]
        if low[:1] == [".subckt"] and len(low) > 1:
            inside = low[1] == cell
        elif low[:1] == [".ends"]:
            if inside and not done:
                raise LoopError(f"{name}: no instance {instance} in {cell}")
            inside = False
        elif inside and low and low[0] == instance:
            ports = terminals(fields)
            places = [index for index in range(1, ports + 1) if low[index] == net]
            if terminal is not None:
                places = [terminal] if terminal <= ports and low[terminal] == net else []
            if len(places) != 1:
                raise LoopError(f"{name}: {instance} in {cell} has {len(places)} terminals on {net}")
            fields[places[0]] = f"{net}_{name}"
            line = " ".join(fields)
            result.append(line)
            result.append(f"vloop_{name} {net}_{name} {net} dc 0 ac 0")
            result.append(f"iloop_{name} 0 {net} dc 0 ac 0")
            done = True
            continue
        result.append(line)
    if not done:
        raise LoopError(f"{name}: no subcircuit {cell} in the netlist")
    return result


def terminals(fields):
    """How many of an X line's fields after the name are nets."""
    count = 0
    for field in fields[1:]:
        if "=" in field:
            break
        count += 1
    # the last field before the parameters names the subcircuit or model
    return count - 1


# Deck

def lna_level():
    text = []
    for path in ("spice/input_coil.spice", "spice/lna.spice"):
        for line in read_text(os.path.join(ROOT, path)).splitlines():
            if not line.lower().startswith(".include"):
                text.append(line)
                continue
            # the cells come from the netlist; the core's route resistances
            # are included from their absolute path
            target = os.path.normpath(os.path.join(ROOT, os.path.dirname(path), line.split(None, 1)[1].strip()))
            if os.path.dirname(target) != os.path.join(ROOT, "spice"):
                text.append(f".include {target}")
    return "\n".join(text)


def deck(state, high, loops, header, netlist):
    lines = [f"* Loop gains with the bus {state}",
             f".include {header}",
             f".include {netlist}",
             f".include {os.path.join(ROOT, 'benches/klu.inc')}",
             ".include lna_level.spice",
             "vsupply vdd 0 {vdd}",
             "vtester_low tester_low 0 0",
             "vtester_high tester_high 0 {vdd}"]
    for pin in TESTER_PINS:
        level = "tester_high" if pin in high else "tester_low"
        lines.append(f"rtester_{pin} {level} {pin} 1k")
    lines += ["catb atb 0 2p",
              "vsource source 0 0",
              "rsource source rfin 50",
              "xlna rfin outp outn atb tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 ten vdd 0 lna",
              "cmixer_p outp 0 150f",
              "cmixer_n outn 0 150f",
              ".control"]
    for loop in loops:
        name, _cell, path, _instance, net, _terminal = loop
        source, current = f"@v.{path}.vloop_{name}", f"@i.{path}.iloop_{name}"
        probe = f"v.{path}.vloop_{name}"
        for run, (voltage, injected) in (("v", (1, 0)), ("i", (0, 1))):
            lines += [f"alter {source}[acmag] = {voltage}",
                      f"alter {current}[acmag] = {injected}",
                      SWEEP,
                      f"wrdata {name}_{run}.txt v({path}.{net}_{name}) i({probe})"]
        lines.append(f"alter {source}[acmag] = 0")
        lines.append(f"alter {current}[acmag] = 0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    log = path[:-3] + ".log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise LoopError(f"ngspice exited {status} on {name}, see {log}")
    # A singular matrix on the way through gmin stepping is only a warning, so
    # every analysis must instead end with its rows of data.
    analyses = sum(1 for line in text.splitlines() if line.startswith("ac "))
    finished = 0
    for line in read_text(log).splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "aborted" in low \
                or "timestep too small" in low:
            raise LoopError(f"{name}: {line.strip()}")
        if low.startswith("no. of data rows"):
            finished += 1
    if finished != analyses:
        raise LoopError(f"{name}: {finished} of {analyses} analyses ended with data, see {log}")


# Loop gain

def read_runs(path):
    """Frequency and the complex v(y) and i(probe) of a wrdata file."""
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a line of numbers")
        if len(values) != 6 or not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}:{number}: expected 6 finite columns, got {len(values)}")
        rows.append((values[0], complex(values[1], values[2]), complex(values[4], values[5])))
    if len(rows) < 2:
        raise LoopError(f"{path}: fewer than two frequencies")
    return rows


def loop_gain(voltage_run, current_run):
    """T at each frequency from the two injections (Middlebrook's combination).

    Voltage run: the probe holds v(y) = v(x) + 1 at the broken terminal y, so
    Tv = -v(x)/v(y) = (1 - v(y))/v(y). Current run: 1 A into x, and i(probe)
    flows from y to x through the probe, so the driver gives -i - 1 and the
    load takes -i, and Ti = -(i + 1)/i.
    """
    if len(voltage_run) != len(current_run):
        raise LoopError("the two runs have different sweeps")
    result = []
    for (frequency, y_v, _i_v), (other, _y_i, i_i) in zip(voltage_run, current_run):
        if frequency != other:
            raise LoopError("the two runs have different frequencies")
        if y_v == 0 or i_i == 0:
            raise LoopError(f"no signal through the probe at {frequency:g} Hz")
        tv = (1 - y_v) / y_v
        ti = -(i_i + 1) / i_i
        if tv + ti + 2 == 0:
            raise LoopError(f"loop gain undefined at {frequency:g} Hz")
        result.append((frequency, (tv * ti - 1) / (tv + ti + 2)))
    return result


def phase_margin(gain):
    """Least margin over every unity crossing, in degrees, and the first crossing in Hz."""
    first_frequency, first = gain[0]
    if abs(first) <= 1:
        raise LoopError(f"loop gain {abs(first):.3g} at {first_frequency:g} Hz, below one from the start")
    if abs(cmath.phase(first)) > math.pi / 2:
        raise LoopError(f"loop gain phase {math.degrees(cmath.phase(first)):.0f} deg at "
                        f"{first_frequency:g} Hz: positive feedback or a probe the wrong way round")

    phases, previous = [], cmath.phase(first)
    for _frequency, value in gain:
        phase = cmath.phase(value)
        phase += 2 * math.pi * round((previous - phase) / (2 * math.pi))
        phases.append(phase)
        previous = phase

    margins, crossing = [], None
    for index in range(len(gain) - 1):
        (f0, t0), (f1, t1) = gain[index], gain[index + 1]
        m0, m1 = abs(t0), abs(t1)
        if (m0 - 1) * (m1 - 1) > 0 or m0 == m1:
            continue
        fraction = math.log(m0) / (math.log(m0) - math.log(m1))
        phase = phases[index] + fraction * (phases[index + 1] - phases[index])
        margins.append(180 + math.degrees(phase))
        if crossing is None:
            crossing = f0 * (f1 / f0) ** fraction
    if not margins:
        raise LoopError(f"loop gain stays above one up to {gain[-1][0]:g} Hz")
    return min(margins), crossing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = read_text(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"loopgain: {error.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        by_name = {loop[0]: loop for loop in LOOPS}
        lines, lna_lines = logical_lines(netlist), logical_lines(lna_level())
        for loop in LOOPS:
            if loop[1] == "lna":
                lna_lines = break_loop(lna_lines, loop)
            else:
                lines = break_loop(lines, loop)
        with open(os.path.join(folder, "cells_with_probes.spice"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        with open(os.path.join(folder, "lna_level.spice"), "w") as handle:
            handle.write("\n".join(lna_lines) + "\n")

        figures = []
        for state, high, names in STATES:
            loops = [by_name[name] for name in names]
            run_ngspice(folder, f"loopgain_{state}.sp",
                        deck(state, high, loops, header, os.path.join(folder, "cells_with_probes.spice")))
            for name in names:
                gain = loop_gain(read_runs(os.path.join(folder, f"{name}_v.txt")),
                                 read_runs(os.path.join(folder, f"{name}_i.txt")))
                margin, crossing = phase_margin(gain)
                figures.append((f"{state}_{name}", margin, crossing))
    except LoopError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1

    for label, margin, crossing in figures:
        print(f"pm_{label}_deg = {margin:.2f}")
        print(f"ugf_{label}_hz = {crossing:.4g}")
    print(f"phase_margin_min_deg = {min(margin for _label, margin, _crossing in figures):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
