#!/usr/bin/env python3
"""Types out lna_bias.sch from the device table below: python3 xschem/lna_bias.py"""
import os

PR = "sg13g2_pr/"
PORTS = [("vdd", "iopin"), ("vss", "iopin"), ("vb_cg", "opin"), ("vb_cs", "opin"),
         ("vb_cas", "opin"), ("vb_tail", "opin"), ("vb_fol", "opin"), ("ib_det", "opin"),
         ("mon_bias", "opin")]

P = {"pmos_finger_w": 2.5, "core_fingers": 8, "n1_w": 1, "n_l": "0.13u", "K": 4, "RB": 5150.0,
     "cg_fingers": 17, "cs_fingers": 13, "Rsh": 12400.0, "tail_fingers": 43, "fol_fingers": 13,
     "Rfol": 13200.0, "det_fingers": 4, "mon_fingers": 4}


def rppd(ohms, w):
    """Length for an rppd of the given value (260 ohm/sq, 70e-6/w of heads)."""
    length = (ohms - 70e-6 / w) / 260.0 * w
    return round(length * 1e6, 2)


def cmim(farads):
    side = (farads / 1.5e-3) ** 0.5
    return round(side * 1e6, 2)


devices = []


def mos(kind, name, d, g, s, b, w, l, ng, note, rf=False):
    devices.append(("mos", kind, name, dict(d=d, g=g, s=s, b=b), dict(w=w, l=l, ng=ng, rf=rf), note))


def res(name, p, m, ohms, w, note):
    devices.append(("res", "rppd", name, dict(p=p, m=m), dict(w=w, l=rppd(ohms, w)), note))


def cap(name, p, m, farads, note):
    devices.append(("cap", "cap_cmim", name, dict(p=p, m=m), dict(side=cmim(farads)), note))


unit = P["pmos_finger_w"]


def pmos_out(name, d, fingers, note, gate="p1"):
    mos("pmos", name, d, gate, "vdd", "vdd", f"{unit * fingers:g}u", P.get("pmos_l", "1u"), fingers, note)


# core
pmos_out("MP1", "n1", P["core_fingers"], "core mirror, long channel for matching")
pmos_out("MP2", "p1", P["core_fingers"], "core diode, same as MP1")
mos("nmos", "MN1", "n1", "n1", "vss", "vss", f"{P['n1_w']:g}u", P["n_l"], 1, "reference device of the constant-gm loop, half an RF finger", rf=True)
mos("nmos", "MN2", "p1", "n1", "nr", "vss", f"{P['n1_w'] * P['K']:g}u", P["n_l"], P["K"], f"K = {P['K']} copies of MN1", rf=True)
res("RB", "nr", "vss", P["RB"], 1e-6, "R_B = 5.15k sets gm of MN1, 20 uA a branch at typical")

# start-up
mos("pmos", "MS3", "su", "vss", "vdd", "vdd", "0.5u", "20u", 1, "weak pull-up, 0.5 to 1.3 uA once running")
mos("nmos", "MS2", "su", "n1", "vss", "vss", "2u", "0.5u", 1, "pulls su low once n1 is up")
mos("nmos", "MS1", "p1", "su", "vss", "vss", "1u", "0.5u", 1, "kicks p1 low while the core is off")

# cg replica
pmos_out("MPcg", "dcg", P["cg_fingers"], "CG replica, 42.5 uA: a diode finger at Vds = Vgs, for 0.4 mA a CG unit at 0.6 V")
mos("nmos", "MRcg", "dcg", "dcg", "vss", "vss", "2u", "0.13u", 1, "one CG finger of the 50", rf=True)
res("Rcg", "dcg", "vb_cg", 20e3, 0.5e-6, "bias filter")
cap("Ccg", "vb_cg", "vss", 2e-12, "bias filter, 40 ns")

# cs and cascode replica
pmos_out("MPcs", "na", P["cs_fingers"], "CS replica, 32.5 uA: one 2 um finger of the 200 in the CS device")
res("Rsh", "na", "nb", P["Rsh"], 0.5e-6, "sets the CS drain about 0.3 V above ground, I*R tracks the overdrive")
mos("nmos", "MRcas", "nb", "na", "nx", "vss", "2u", "0.13u", 1, "cascode finger", rf=True)
mos("nmos", "MRcs", "nx", "nb", "vss", "vss", "2u", "0.13u", 1, "CS finger at the CS drain voltage", rf=True)
res("Rcs", "nb", "vb_cs", 20e3, 0.5e-6, "bias filter")
cap("Ccs", "vb_cs", "vss", 2e-12, "bias filter, 40 ns")
res("Rcas", "na", "vb_cas", 20e3, 0.5e-6, "bias filter")
cap("Ccas", "vb_cas", "vss", 2e-12, "bias filter, 40 ns")

# tail replica
pmos_out("MPtail", "dt", P["tail_fingers"], "tail replica current, 100 uA for 3 mA tails")
mos("nmos", "MRtail", "dt", "dt", "nt", "vss", "4u", "0.26u", 2, "tail finger pair, 1:30")
res("Rtail", "nt", "vss", 1e3, 1e-6, "1 kohm = 30 x the 33 ohm degeneration of a tail")
res("Rtf", "dt", "vb_tail", 20e3, 0.5e-6, "bias filter")
cap("Ctf", "vb_tail", "vss", 2e-12, "bias filter, 40 ns")

# follower replica
pmos_out("MPfol", "df", P["fol_fingers"], "follower replica current, half a finger at the follower density")
mos("nmos", "MRfol", "df", "df", "sf", "vss", "1u", "0.13u", 1, "half follower finger, bulk at vss like the follower", rf=True)
res("Rfol", "sf", "vss", P["Rfol"], 0.5e-6, "I*R puts the follower source near 0.4 V")
res("Rff", "df", "vb_fol", 20e3, 0.5e-6, "bias filter")
cap("Cff", "vb_fol", "vss", 2e-12, "bias filter, 40 ns")

# detector current
res("Rdet", "p1", "pdet", 20e3, 0.5e-6, "gate filter of the detector source")
cap("Cdet", "vdd", "pdet", 1e-12, "gate filter of the detector source")
pmos_out("MPdet", "ib_det", P["det_fingers"], "10 uA into the detector diode", gate="pdet")

# monitor
pmos_out("MPmon", "dm", P["mon_fingers"], "monitor copy of the reference current")
mos("nmos", "MNmon", "dm", "dm", "vss", "vss", f"{P['n1_w']}u", P["n_l"], 1, "monitor diode, same as MN1")
res("Rmon", "dm", "mon_bias", 20e3, 0.5e-6, "isolates the monitor diode from the test bus")

lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lines.append("T {Written by lna_bias.py. Edit the script, not this file.} -400 -480 0 0 0.3 0.3 {}")
for i, (port, sym) in enumerate(PORTS):
    lines.append(f"C {{devices/{sym}.sym}} -200 {-400 + 20 * i} 0 0 {{name=p{i} lab={port}}}")
label = len(PORTS)
columns = 8
for index, (group, symbol, name, pins, values, note) in enumerate(devices):
    x = 300 * (index % columns)
    y = 300 * (index // columns)
    if group == "mos":
        sym = "sg13_lv_rf_nmos" if values["rf"] else f"sg13_lv_{symbol}"
        attrs = f"name={name} l={values['l']} w={values['w']} ng={values['ng']} m=1 model=sg13_lv_{symbol} spiceprefix=X"
        if values["rf"]:
            attrs += " rfmode=1"
        if symbol == "pmos":
            at = {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}
        else:
            at = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
    elif group == "res":
        sym = "rppd"
        attrs = f"name={name} w={values['w']} l={values['l']:g}e-6 model=rppd body=vss spiceprefix=X b=0 m=1"
        at = {"p": (0, -30), "m": (0, 30)}
    else:
        sym = "cap_cmim"
        attrs = f"name={name} model=cap_cmim w={values['side']:g}e-6 l={values['side']:g}e-6 m=1 spiceprefix=X"
        at = {"p": (0, -30), "m": (0, 30)}
    lines.append(f"C {{{PR}{sym}.sym}} {x} {y} 0 0 {{{attrs}}}")
    for pin, (dx, dy) in at.items():
        flip = 1 if dx > 0 or group != "mos" else 0
        lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={pins[pin]}}}")
        label += 1
    lines.append(f"T {{{note}}} {x - 60} {y + 60} 0 0 0.2 0.2 {{}}")
open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "lna_bias.sch"), "w").write("\n".join(lines) + "\n")
