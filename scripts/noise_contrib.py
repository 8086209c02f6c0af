#!/usr/bin/env python3
"""Noise generators of an ngspice .noise run, grouped by block.

The benches write every generator at one frequency with `print all > FILE`.
`shares FILE` prints each block's share of the output noise power, with the CG
devices as a block of their own. They are found in the run's netlist by their
terminals (drain on cg_out, source on rfin inside lna_core), so a flat
extracted core serves as well as the schematic's hierarchy.
"""
import argparse
import math
import os
import re
import sys

LINE = re.compile(r"^(\S.*?)\s*=\s*(\S+)\s*$")

CORE_CELL = "lna_core"
CORE_PATH = "xlna.xcore."
CG_DRAIN, CG_SOURCE = "cg_out", "rfin"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# instance path inside the bench's xlna, first match wins; the core's own
# devices, once extracted, are flat and fall to "core"
BLOCKS = [
    ("cg", "xlna.xcore.xcg."),
    ("cs", "xlna.xcore.xcs."),
    ("buffer", "xlna.xcore.xbuf."),
    ("core", "xlna.xcore."),
    ("coil", "xlna.xcoil."),
    ("bias", "xlna.xbias."),
    ("detector", "xlna.xdet."),
    ("testbus", "xlna.xbus."),
    ("lna_other", "xlna."),
]

SUMMARY = ("onoise_spectrum", "onoise_total", "onoise_source", "inoise_spectrum", "inoise_total")


class NoiseFileError(Exception):
    pass


def text_of(path):
    """A file of the run, relative paths taken from the run's folder."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isabs(path):
        path = os.path.join(folder, path)
    try:
        return path, open(path).read()
    except OSError as error:
        raise NoiseFileError(f"can't read {path}: {error.strerror}")


def read(path):
    """Every 'name = value' line of the file, as (name, value) in file order."""
    path, text = text_of(path)
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseFileError(f"{path}:{number}: not a 'name = value' line: {line.strip()[:60]}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise NoiseFileError(f"{path}:{number}: {match.group(2)!r} is not a number")
        if not math.isfinite(value):
            raise NoiseFileError(f"{path}:{number}: {match.group(1)} is {value}")
        entries.append((match.group(1), value))
    if not entries:
        raise NoiseFileError(f"{path} holds no noise figures")
    return entries


def netlist_lines(paths):
    """Logical lines of SPICE netlists, continuations joined, comments dropped."""
    lines = []
    for path in paths:
        for raw in text_of(path)[1].lower().splitlines():
            line = raw.split(";", 1)[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def subcircuits(lines):
    """Each subcircuit's ports and instance lines, by name."""
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = cells[words[1]] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current[1].append(words)
    return cells


def cg_devices(paths):
    """Instance paths of the MOS whose drain is cg_out and source rfin in the core."""
    cells = subcircuits(netlist_lines(paths))
    if CORE_CELL not in cells:
        raise NoiseFileError(f"no subcircuit {CORE_CELL} in {', '.join(paths)}")
    found = []

    def walk(cell, nets, path):
        for words in cells[cell][1]:
            plain = [word for word in words[1:] if "=" not in word]
            name, model, pins = words[0], plain[-1], plain[:-1]
            mapped = [nets.get(pin, path + pin) for pin in pins]
            if model in cells:
                ports = cells[model][0]
                if len(ports) != len(mapped):
                    raise NoiseFileError(f"{path}{name}: {len(mapped)} pins for {model}'s {len(ports)} ports")
                walk(model, dict(zip(ports, mapped)), f"{path}{name}.")
            elif model in MOS_MODELS and len(mapped) == 4:
                # an extraction may name either diffusion the drain
                if {mapped[0], mapped[2]} == {CG_DRAIN, CG_SOURCE}:
                    found.append(f"{CORE_PATH}{path}{name}.")

    ports = cells[CORE_CELL][0]
    walk(CORE_CELL, {port: port for port in ports}, "")
    if not found:
        raise NoiseFileError(f"no MOS with drain {CG_DRAIN} and source {CG_SOURCE} in {CORE_CELL}")
    return found


def scalar(entries, name):
    values = {value for key, value in entries if key == name}
    if len(values) != 1:
        raise NoiseFileError(f"{name}: expected one value, found {len(values)}")
    return values.pop()


def generators(entries):
    """Each generator's total output noise density, by its name.

    A device's parts are written as NAME_part next to NAME itself, so a name
    that extends another by an underscore is a part and is left out.
    """
    names = {key for key, _ in entries if key.startswith("onoise_") and key not in SUMMARY}
    totals = {}
    for key, value in entries:
        if key not in names:
            continue
        stem = key
        is_part = False
        while "_" in stem:
            stem = stem.rsplit("_", 1)[0]
            if stem in names:
                is_part = True
                break
        if is_part:
            continue
        if key in totals and totals[key] != value:
            raise NoiseFileError(f"{key} is written twice with different values")
        totals[key] = value
    if not totals:
        raise NoiseFileError("no noise generators found; was the run made with pts_per_summary?")
    return totals


def instance_path(name):
    path = name[len("onoise_"):].lower()
    return path.split(".", 1)[1] if re.match(r"^[a-z]\.", path) else path


def block_of(name, cg=()):
    path = instance_path(name)
    if any(path.startswith(prefix) for prefix in cg):
        return "cg"
    for block, prefix in BLOCKS:
        if path.startswith(prefix):
            return block
    return "bench"


def shares(entries, cg=()):
    """Percent of the total output noise power, the source's included, by block."""
    totals = generators(entries)
    device_power = scalar(entries, "onoise_spectrum") ** 2
    source_power = scalar(entries, "onoise_source") ** 2
    summed = sum(value ** 2 for value in totals.values())
    if abs(summed - device_power) > 0.02 * device_power:
        raise NoiseFileError(
            f"generators add up to {summed:.4g} V^2/Hz but the output holds {device_power:.4g}")
    whole = device_power + source_power
    result = {"source": 100 * source_power / whole}
    for name, value in totals.items():
        block = block_of(name, cg)
        result[block] = result.get(block, 0.0) + 100 * value ** 2 / whole
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    share_parser = commands.add_parser("shares")
    share_parser.add_argument("file")
    share_parser.add_argument("--netlist", action="append", required=True,
                              help="the run's netlist files (repeat), searched for the CG devices")
    arguments = parser.parse_args(argv)
    try:
        cg = cg_devices(arguments.netlist)
        result = shares(read(arguments.file), cg)
        lines = [f"share_{block}_pct = {value:.4g}" for block, value in
                 sorted(result.items(), key=lambda item: -item[1])]
    except NoiseFileError as error:
        print(f"noise_contrib: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
