# hone-rx LNA

hone-rx is a wideband noise-cancelling low-noise amplifier for a multi-band
receiver, built as a hard macro on IHP SG13G2 with sg13_lv devices and one
1.2 V supply. It covers 2.4 to 4.5 GHz, matches a 50 ohm port, and drives a
differential mixer input (150 fF per side). A common-gate (CG) stage sets the
match, and a cascoded common-source (CS) stage takes the same input. The CG
device's channel noise reaches both stage outputs in phase while the signal
arrives in antiphase, so the differential output cancels the noise and adds the
signal. A square-law detector and its replica let a production tester read the
gain through an analog test bus.

```
          vdd                   vdd
           |                     |
         R_CG 300              R_CS 95
           |--- cg_out           |--- cs_out       +-------------+
 rfin --+--| CG (5 units)     cascode (6 units)    | two source  |--- outp
        |    gate: vb_cg         |                 | followers,  |--- outn
      L_in 3 nH             CS (40 units) <- C_in  | 3 mA each   |
  (Q 9.3 to 10, off-core)                     |    +-------------+
        +-------------------------------------+          |
                                                detector + replica --+
  lna_bias: constant gm, start-up, replica diodes --> vb_* of every block |
  CG, CS, buffer and bias monitors -------------------> lna_testbus --> atb
                                          tester --> tsel[5:0], ten
```

## Results at typical

Every figure is from the schematic (all blocks on transistors, estimated wire
loads) at the typical corner (tt, 1.2 V, 27 C). They come from a whole
`signoff run signoff/lna.toml` on these sources, and the `detector` row from
`signoff sim signoff/lna.toml detector --corner typical`. `make` prints the same
figures bench by bench.

| figure | bench | typical | limit (row) |
|---|---|---|---|
| gain, lowest from 2.4 to 4.5 GHz | `sparam` | 13.39 dB (14.50 at 3.5 GHz) | at least 10 (`gain`); stretch 14, missed |
| noise figure, highest over the band | `noise` | 3.97 dB | at most 4.5 (`noise_figure`) |
| noise figure at 3.5 GHz | `noise` | 3.43 dB | stretch 3.5 |
| S11, highest over the band | `sparam` | -9.77 dB | at most -8 (`input_match`) |
| stability, lowest mu from 0.1 to 20 GHz | `sparam` | 1.49 | at least 1 (`stability`) |
| CG noise with the CS path over the CG path alone, 20 mismatch samples | `cancel` | 3.2 to 5.5% | at most 30 (`noise_cancellation`) |
| IIP3, two tones at 3.50 and 3.52 GHz, -30 dBm each | `twotone` | +2.4 dBm | at least -12 (`iip3`) |
| power, whole circuit, test mode on | `function` | 17.2 mW | at most 22 (`power`) |
| gain in transient, -30 dBm at 3.5 GHz | `function` | 14.34 dB | at least 10 (`function_typical`) |
| gain predicted by the detector against the measured gain | `function` | 0.69 dB | at most 2 (`test_mode`) |
| the same, detector and bus alone, 20 mismatch samples | `detector` | 0.15 to 1.04 dB | at most 2 (`detector_mismatch`, our own row) |
| start-up after 90% of a 0.1 us and a 100 us supply ramp | `startup` | 0.41 us and 0 | at most 10 (`startup`) |
| input coil Q at 2.4, 3.5 and 4.5 GHz | `coil` | 9.31, 9.99, 9.68 | at least 9.3 (`coil_q`, our own row) |

At the other corners, in the same run of `signoff run signoff/lna.toml`, every
binding row is met but the noise figure at slow_hot (5.08 dB at 4.5 GHz, see
`signoff/pending`). The test-mode error reaches 1.93 dB at fast_cold, where the
port falls to 8.6 mV against the 10 mV that the readout assumes.

The supply current at typical is 14.4 mA: CG 1.98 mA, CS 6.02 mA, each follower
2.96 mA, and 0.45 mA for bias and detector. At 3.5 GHz the output noise splits
into the source (45%), the CS stage (21%), the buffer (17%), the CG stage with
R_CG (13%) and the input coil (4%).

Against the plan's own targets at typical: the gain stays above 14 dB only up
to about 4 GHz (13.39 dB at 4.5 GHz), NF at 3.5 GHz is 3.43 dB (target 3.5),
S11 reaches -9.77 dB at its worst in the band (target -10), mu is above 1, IIP3 is
+2.4 dBm (target -10) and the power is 17.2 mW (plan 14 mW, because the CS
stage and the followers carry more current for noise).

The two-tone deck was run once more by hand with -25 dBm tones, on the design
with 5.1 mA in the CS stage. It read +3.3 dBm against +3.5 dBm at -30 dBm, so
the products follow the third-order slope rather than a numerical floor.

Every bench prints Vds - Vdsat of the CG, CS, cascode, follower and tail
devices (`hr_*`). At typical they keep 0.41, 0.12, 0.14, 0.60 and 0.09 V.

A run of `function` takes 4.6 CPU minutes, `cancel` about 3 s a sample and
`twotone` about a minute. A whole `signoff run` took 44 CPU minutes before the
`detector` row was added, and that row adds about 32, so about 10 minutes on
8 cores.

Stretch rows are printed and gate nothing. What is not met yet, and every part
not built yet, is listed in `signoff/pending`, which CI prints.

## Commands

| command | what it does |
|---|---|
| `make` | netlists the leaf cells and characterises the LNA at typical |
| `make test` | runs the script tests, then `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |
| `make cancel-without-cs` | recorded run: the cancellation figure of a copy with the CS path removed, which must read above 90% |

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`), besides ngspice 45, xschem and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

## Ports of `lna`

| port | direction | description |
|---|---|---|
| `rfin` | in | RF input, 50 ohm, DC at ground through the input coil |
| `outp`, `outn` | out | differential output, about 0.4 V common mode, AC-coupled mixer of 150 fF per side |
| `atb` | out | analog test bus, high impedance while `ten` is low |
| `tsel5` to `tsel0` | in | one-hot source select: bias, buffer, CS, CG monitors, detector, replica (`tsel0`) |
| `ten` | in | test bus enable; every bus switch is off while it is low |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

## Blocks

| cell | view | contents |
|---|---|---|
| `lna_cg` | xschem | CG device (5 units of 10 fingers), R_CG, gate feed and decoupling, monitor tap |
| `lna_cs` | xschem | C_in, gate bias resistor, CS device (40 units of 5 fingers), cascode with local gate decoupling, R_CS, monitor tap |
| `lna_buffer` | xschem | two AC-coupled source followers (12 units a side) with degenerated tails, monitor tap |
| `lna_bias` | xschem, typed out by `lna_bias.py` | constant-gm core with start-up, replica diodes for every bias, RC filters, monitor diode |
| `lna_detector` | xschem, typed out by `lna_detector.py` | weak-inversion detector pair and its replica, cascodes, loads, filters and unity-gain bus buffers |
| `lna_testbus` | xschem, typed out by `lna_testbus.py` | six transmission gates, each gated by `ten` and its `tsel` |
| `input_coil` | SPICE | lumped L with series and parallel loss, Q 9.3 to 10 over the band |
| `lna_core` | SPICE | CG, CS and buffer with estimated wire loads |
| `lna` | SPICE | the macro: core, coil model, bias, detector and test bus |

The three cells typed out by scripts are placed on a grid with a label at every
pin, from a device table in the script. Edit the script
and run it, not the schematic.

## Test mode

The tester holds `ten` low through power-up. It then reads the replica and the
detector with the tone off, applies -30 dBm at 3.5 GHz, and reads them again.
`scripts/detector_readout.py` turns the four readings, the supply and the die
temperature into a gain:

    dV = (V_rep,on - V_det,on) - (V_rep,off - V_det,off)
    Vp = 4 n (kT/q) / k * sqrt(dV / (G (vdd - V_rep,on)))

with the pair's slope factor n = 1.43, the coupling ratio k = 0.692 and the
bus buffer gain G = 0.943, all fixed. Both reads of a pair must use the same
precharge and the same delay after the switch closes, because the buffer's
kick from the precharged bus cancels only in the difference.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, and the scripts that type out the regular ones |
| `spice/` | hand-written levels above the leaf cells |
| `benches/` | one ngspice deck per bench, and two includes they share (the idle tester pins, the headroom print) |
| `scripts/` | measurement scripts used as post steps (IIP3, start-up, noise shares and cancellation, detector readout) |
| `tests/` | pytest for the scripts; `cases/` inputs written here, `faults/` planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
