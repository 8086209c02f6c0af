"""Types out lna_testbus.sch, six equal channels: python3 xschem/lna_testbus.py"""
import os

# switch sizes, um
WN_SW, WP_SW, NG_N, NG_P, L_SW = 4, 8, 2, 4, 0.3
WN_L, WP_L, L_L = 0.5, 1.0, 0.13
out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
out.append("T {Written by lna_testbus.py. Edit the script, not this file.} -400 -480 0 0 0.3 0.3 {}")
count = {"M": 0, "p": 0}

def lab(x, y, name):
    count["p"] += 1
    out.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{count['p']} lab={name}}}")

def mos(kind, x, y, d, g, s, b, w, l, note, ng=1):
    count["M"] += 1
    name = f"M{count['M']}"
    out.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X}}")
    lab(x - 20, y, g)
    lab(x + 20, y, b)
    if kind == "nmos":
        lab(x + 20, y - 30, d); lab(x + 20, y + 30, s)
    else:
        lab(x + 20, y + 30, d); lab(x + 20, y - 30, s)
    out.append(f"T {{{note}}} {x + 40} {y - 20} 0 0 0.2 0.2 {{}}")

for i in range(6):
    x0 = i * 800
    tsel, src, enb, en, mid = f"tsel{i}", f"src{i}", f"enb{i}", f"en{i}", f"mid{i}"
    mos("pmos", x0, 0, enb, "ten", "vdd", "vdd", WP_L, L_L, "NAND pull-up, minimum logic size")
    mos("pmos", x0 + 200, 0, enb, tsel, "vdd", "vdd", WP_L, L_L, "NAND pull-up, minimum logic size")
    mos("nmos", x0, 200, enb, "ten", mid, "vss", WN_L, L_L, "NAND stack, minimum logic size")
    mos("nmos", x0, 300, mid, tsel, "vss", "vss", WN_L, L_L, "NAND stack, minimum logic size")
    mos("pmos", x0 + 400, 0, en, enb, "vdd", "vdd", WP_L, L_L, "inverter, drives one switch gate")
    mos("nmos", x0 + 400, 200, en, enb, "vss", "vss", WN_L, L_L, "inverter, drives one switch gate")
    mos("nmos", x0 + 200, 500, src, en, "atb", "vss", WN_SW, L_SW, "switch, 0.3u gives 3x the on-current per leakage of 0.13u and keeps Ron under 5k at ss -20 C", NG_N)
    mos("pmos", x0 + 400, 500, src, enb, "atb", "vdd", WP_SW, L_SW, "switch, twice the NMOS for hole mobility, 0.3u cuts its leakage 10x against 0.13u", NG_P)

ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ten")] + [("ipin", f"tsel{i}") for i in range(6)] \
    + [("ipin", f"src{i}") for i in range(6)] + [("opin", "atb")]
for k, (sym, name) in enumerate(ports):
    count["p"] += 1
    out.append(f"C {{devices/{sym}.sym}} -400 {-400 + 20 * k} 0 0 {{name=p{count['p']} lab={name}}}")
open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "lna_testbus.sch"), "w").write("\n".join(out) + "\n")
