#!/usr/bin/env python3
"""Types out lna_detector.sch, detector and replica halves alike: python3 xschem/lna_detector.py"""
import os

NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
RF_NMOS = "sg13g2_pr/sg13_lv_rf_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
RES = "sg13g2_pr/rppd.sym"
CAP = "sg13g2_pr/cap_cmim.sym"

# sizes
P = dict(
    wp="10u", lp="0.3u", ngp=2,    # pair devices
    wc="10u", lc="0.3u",           # cascodes
    wb="100u", lb="0.3u", ngb=20,  # bias diode
    wt="240u", lt="3u", ngt=24,    # buffer tails
    wtb="16u", ltb="3u", ngtb=2,   # tail bias diode
    wi="5u", li="1u", ngi=1,       # buffer inputs
    wm="32u", lm="1u", ngm=4,      # buffer mirror
    cc="5.94e-6",                  # coupling cap side
    lrd="344e-6", lrc="49e-6", lrg="98e-6", lrtb="365e-6", wr="0.5e-6",
    co="18e-6",
)

lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lines.append("T {Written by lna_detector.py. Edit the script, not this file.} -400 -480 0 0 0.3 0.3 {}")
count = {"p": 0}


def label(x, y, net):
    count["p"] += 1
    lines.append("C {devices/lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" % (x, y, count["p"], net))


def note(x, y, text):
    lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (text, x, y))


def mos(sym, name, x, y, d, g, s, b, w, l, ng, why):
    extra = " rfmode=1" if "rf_" in sym else ""
    lines.append("C {%s} %d %d 0 0 {name=%s l=%s w=%s ng=%s m=1%s model=%s spiceprefix=X}"
                 % (sym, x, y, name, l, w, ng, extra, "sg13_lv_pmos" if "pmos" in sym else "sg13_lv_nmos"))
    top, bottom = (s, d) if "pmos" in sym else (d, s)
    label(x + 20, y - 30, top)
    label(x - 20, y, g)
    label(x + 20, y + 30, bottom)
    label(x + 20, y, b)
    note(x + 40, y - 50, why)


def res(name, x, y, top, bottom, length, why):
    lines.append("C {%s} %d %d 0 0 {name=%s w=%s l=%s model=rppd body=vss spiceprefix=X b=0 m=1}"
                 % (RES, x, y, name, P["wr"], length))
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    note(x + 20, y - 50, why)


def cap(name, x, y, top, bottom, side, why):
    lines.append("C {%s} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}"
                 % (CAP, x, y, name, side, side))
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    note(x + 20, y - 50, why)


# bias
res("RC", 0, -400, "ib_det", "vbias", P["lrc"],
    "R_C 25k: 10 uA lifts the cascode gate 0.25 V above the diode")
mos(NMOS, "MB", 0, -300, "vbias", "vbias", "vss", "vss", P["wb"], P["lb"], P["ngb"],
    "bias diode: 10 uA at 0.1 uA/um, deep weak inversion like the pairs")
res("RTB", 300, -400, "vdd", "vtail", P["lrtb"],
    "R_TB 190k: about 6 uA, following the supply, which the tails tolerate")
mos(NMOS, "MTB", 300, -300, "vtail", "vtail", "vss", "vss", P["wtb"], P["ltb"], P["ngtb"],
    "tail bias diode, 1/15 of a tail. The tails' drains swing with the signal and would "
    "couple it onto vbias, where 0.1 mV moves both drops by 0.3%")


def half(prefix, x0, rf_p, rf_n, out):
    """One side: a pair, its cascode, R_D and a unity buffer."""
    gate_p, gate_n = prefix + "_gp", prefix + "_gn"
    drain, load = prefix + "_pd", prefix + "_d"
    mirror, tail = prefix + "_m", prefix + "_t"
    tag = prefix.upper()
    cap("C%sP" % tag, x0, 0, rf_p, gate_p, P["cc"],
        "coupling 52 fF: k = 0.74 into the gate, 13 fF load on the output" if rf_p != "vss"
        else "coupling 52 fF to vss, so the replica gates match the detector's")
    cap("C%sN" % tag, x0 + 200, 0, rf_n, gate_n, P["cc"], "same as C%sP" % tag)
    res("R%sGP" % tag, x0, -150, "vbias", gate_p, P["lrg"],
        "gate bias 50k: corner far below 2.4 GHz")
    res("R%sGN" % tag, x0 + 200, -150, "vbias", gate_n, P["lrg"], "same as R%sGP" % tag)
    mos(RF_NMOS, "M%sP" % tag, x0, 150, drain, gate_p, "vss", "vss", P["wp"], P["lp"], P["ngp"],
        "pair: 1 uA a device at 0.1 uA/um (1/10 of the diode), deep weak inversion, fingers as wide as the diode's. "
        "rfmode=1 for NQS at 3.5 GHz")
    mos(RF_NMOS, "M%sN" % tag, x0 + 200, 150, drain, gate_n, "vss", "vss", P["wp"], P["lp"], P["ngp"],
        "same as M%sP" % tag)
    mos(NMOS, "M%sC" % tag, x0 + 100, 300, load, "ib_det", drain, "vss", P["wc"], P["lc"], 2,
        "cascode: holds the pair drains near 0.22 V, so DIBL leaves dV alone")
    res("R%sD" % tag, x0 + 100, 450, "vdd", load, P["lrd"],
        "R_D 175k: 0.35 V drop at 2 uA. Its own capacitance is most of the load node's 6 ns, "
        "so it is kept short")
    mos(NMOS, "M%sI" % tag, x0, 600, mirror, load, tail, "vss", P["wi"], P["li"], P["ngi"],
        "buffer input pair: small, because its gate hangs on the load node")
    mos(NMOS, "M%sO" % tag, x0 + 200, 600, out, out, tail, "vss", P["wi"], P["li"], P["ngi"],
        "same as M%sI, output fed back for unity gain" % tag)
    mos(PMOS, "M%sM" % tag, x0, 750, mirror, mirror, "vdd", "vdd", P["wm"], P["lm"], P["ngm"],
        "buffer mirror diode")
    mos(PMOS, "M%sL" % tag, x0 + 200, 750, out, mirror, "vdd", "vdd", P["wm"], P["lm"], P["ngm"],
        "buffer mirror output")
    mos(NMOS, "M%sT" % tag, x0 + 100, 900, tail, "vtail", "vss", "vss", P["wt"], P["lt"], P["ngt"],
        "buffer tail, 90 uA at typical, 3u long for output resistance")
    cap("C%sO" % tag, x0 + 100, 1050, out, "vss", P["co"],
        "0.5 pF: dominant pole with the bus switch open")


half("det", 400, "outp", "outn", "det_out")
half("rep", 1000, "vss", "vss", "rep_out")

# ports in subcircuit order
for index, (sym, net) in enumerate((("iopin", "vdd"), ("iopin", "vss"), ("ipin", "outp"), ("ipin", "outn"),
                                    ("ipin", "ib_det"), ("opin", "det_out"), ("opin", "rep_out"))):
    lines.append("C {devices/%s.sym} -300 %d 0 0 {name=p%d lab=%s}" % (sym, -400 + 20 * index, 100 + index, net))

open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "lna_detector.sch"), "w").write("\n".join(lines) + "\n")
