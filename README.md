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
         R_CG 400            R_CS 80 (5 x 400)
           |--- cg_out           |--- cs_out       +-------------+
 rfin --+--| CG (5 units)     cascode (6 units)    | two source  |--- outp
        |    gate: vb_cg         |                 | followers,  |--- outn
      L_in 2.5 nH           CS (40 units) <- C_in  | 3.5 mA each |
  (Q 9.3 to 10, off-core)                     |    +-------------+
        +-------------------------------------+          |
                                                detector + replica --+
  lna_bias: constant gm, start-up, CG drain servo, replicas --> vb_*  |
  CG, CS, buffer and bias monitors -------------------> lna_testbus --> atb
                                          tester --> tsel[5:0], ten
```

## Results

Every figure below is from the schematic (all blocks on transistors, estimated
wire loads), run one bench at one corner with `signoff sim signoff/lna.toml
BENCH --corner CORNER` on these sources. The worst corner is the worst of
typical, slow_hot, slow_cold and fast_cold.

| figure | bench | typical | worst corner | limit (row) |
|---|---|---|---|---|
| gain, lowest from 2.4 to 4.5 GHz | `sparam` | 13.17 dB | 12.40 dB, slow_hot | at least 10 (`gain`); stretch 14 at typical, missed |
| noise figure, highest over the band | `noise` | 3.78 dB | 4.41 dB, slow_hot | at most 4.5 (`noise_figure`) |
| noise figure at 3.5 GHz | `noise` | 3.32 dB | | stretch 3.5 at typical |
| S11, highest over the band | `sparam` | -10.60 dB | -10.10 dB, fast_cold | at most -8 (`input_match`) |
| stability, lowest mu from 0.1 to 20 GHz | `sparam` | 1.38 | 1.35, slow_hot | at least 1 (`stability`) |
| CG noise with the CS path over the CG path alone, 20 mismatch samples | `cancel` | 6.8 to 8.2% | 9.1%, slow_hot | at most 30 (`noise_cancellation`) |
| IIP3, two tones at 3.50 and 3.52 GHz, -30 dBm each | `twotone` | +1.0 dBm | | at least -12 (`iip3`) |
| power, whole circuit, test mode on | `function` | 18.8 mW | | at most 22 (`power`) |
| gain in transient, -30 dBm at 3.5 GHz | `function` | 14.16 dB | 13.54 dB, slow_hot | at least 10 (`function_typical`, `function`) |
| gain predicted by the detector against the measured gain | `function` | 0.01 dB | 0.91 dB, fast_cold | at most 2 (`test_mode`) |
| the same, detector and bus alone, 20 mismatch samples | `detector` | 0.005 to 0.84 dB | | at most 2 (`detector_mismatch`, our own row) |
| start-up after 90% of a 0.1 us and a 100 us supply ramp | `startup` | 0.17 us and 0 | 0.35 us, slow_cold | at most 10 (`startup`) |
| change of the core currents over 1.08 to 1.32 V | `supply` | 1.5% | | at most 3 (`supply_sensitivity`, our own row) |
| input coil Q at 2.4, 3.5 and 4.5 GHz | `coil` | 9.31, 9.99, 9.68 | | at least 9.3 (`coil_q`, our own row) |
| model gain at 3.5 GHz against the whole circuit's, extracted core | `model` | 0.005 dB | 0.10 dB, slow_cold | at most 1 (`model_agreement`) |
| model's lowest gain from 2.4 to 4.5 GHz, extracted core | `model` | 12.18 dB | 11.20 dB, slow_hot | at least 10 (`model_gain`, our own row) |

The supply current at typical is 15.6 mA: CG 1.59 mA, CS 6.01 mA, each follower
3.56 mA, and 0.9 mA for bias, detector and test bus. It is 14.4 mA at slow_hot,
12.3 mA at slow_cold and 17.0 mA at fast_cold. At 4.5 GHz and typical the
output noise splits into the source (47%), the CS stage (18%), the CG stage
with R_CG (16%), the buffer (15%) and the input coil (4%).

Every stacked core device stays above Vdsat at every corner and in every one of
20 mismatch samples a corner. The least margin is 0.02 V, a follower tail at
slow_hot (`make headroom`, recorded in `doc/records/headroom.txt`). The
crossings of the supply and temperature ranges beyond the four corners are
recorded in `doc/design_notes.rst`.

A run of `function` takes about 10 CPU minutes a corner, `cancel` about 3 s a
sample and `twotone` about a minute, and `model` about a minute a corner on the
extracted core. The other benches take seconds. The real-number model and its
bench are described in `doc/model.rst`.

Stretch rows are printed and gate nothing. What is not met yet, and every part
not built yet, is listed in `signoff/pending`, which CI prints.

## Commands

| command | what it does |
|---|---|
| `make` | netlists the leaf cells and characterises the LNA at typical |
| `make test` | runs the script tests, then `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |
| `make cancel-without-cs` | recorded run: the cancellation figure of a copy with the CS path removed, which must read above 90% |
| `make headroom` | recorded run: Vds - Vdsat of every stacked core device at every corner, nominal and 20 mismatch samples, on the schematic, into `doc/records/headroom.txt` |
| `make precharge` | recorded run: the function bench at typical with the bus precharged to 0 V and to vdd, into `doc/records/precharge.txt` |
| `make crossings` | recorded run: each block's shortest bench and the function bench at the crossings of `benches/crossings.toml` |
| `make model-records` | recorded run: the model with parameters from block runs at every corner, gain and NF from 1 to 6 GHz, 1 dB compression and IIP3, and the two-tone bench at typical, into `doc/records/model.txt` |

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`), besides ngspice 45, xschem and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

## Layout

The CG stage, the CS stage and the buffer are drawn as one core, `lna_core`, by
the Magic Tcl script `layout/lna_core.tcl` with the kit's device generators.
Every RF transistor of the core is an instance of one 10 um unit (five 2 um
fingers, `layout/units.tcl`). The stage subcells are drawn by
`layout/cg_stage.tcl`, `layout/cs_stage.tcl` and `layout/buffer_stage.tcl`,
and `layout/extblock.py` adds the EXTBlock layer over each rppd, which Magic
does not write. `make layout` writes `build/layout/lna_core.gds`.
`signoff/core.toml` judges the core on its own (DRC, LVS, extraction and its
gain row), and `signoff/lna.toml` simulates every row of the whole circuit on
the extracted core.

The kit's LU.b check flags only an N+ area that touches no tie region grown by
20 um, so `scripts/tie_distance.py` measures the farthest point of every N+
area in PWell from its nearest substrate tie on the drawn core, and the row
`tie_distance` of `signoff/core.toml` holds it at 20 um. The wide-line spacing
rules (M1.e, M1.f, Mn.e, Mn.f and TM2.bR) are run by the sign-off's DRC as the
specification words them, so they have no script of their own.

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
| `lna_cg` | xschem | CG device (5 units of 10 fingers), R_CG, gate feed and decoupling, monitor tap, DC sense of the drain |
| `lna_cs` | xschem | C_in, gate bias resistor, CS device (40 units of 5 fingers), cascode with local gate decoupling, R_CS (five R_CG units), monitor tap |
| `lna_buffer` | xschem | two AC-coupled source followers (10 units a side) with degenerated tails, monitor tap |
| `lna_bias` | xschem | constant-gm reference with regulated cascodes and start-up, an OTA that servos the CG drain to a copy of its load drop, replicas for the CS, cascode, follower and tail biases, RC filters, detector current, monitor diode |
| `lna_detector` | xschem, typed out by `lna_detector.py` | weak-inversion detector pair and its replica, cascodes, loads, filters and unity-gain bus buffers |
| `lna_testbus` | xschem, typed out by `lna_testbus.py` | six transmission gates, each gated by `ten` and its `tsel` |
| `input_coil` | SPICE | lumped L with series and parallel loss, Q 9.3 to 10 over the band |
| `lna_core` | SPICE and Magic layout | CG, CS and buffer, drawn by `layout/lna_core.tcl`; every whole-circuit row simulates its extracted netlist |
| `lna` | SPICE | the macro: core, coil model, bias, detector and test bus |

The two cells typed out by scripts are placed on a grid with a label at every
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
bus buffer gain G = 0.943, all fixed. Each read is taken 450 ns after its
select rises, with the tester's 2 pF on `atb`. By then a bus precharged to 0 V
and one precharged to vdd read within 0.05 mV of each other at typical and at
both slow corners (`make precharge` keeps the whole-circuit comparison).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, and the scripts that type out the regular ones |
| `layout/` | the Magic script of the drawn core, its stage subcells, and the EXTBlock step |
| `spice/` | hand-written levels above the leaf cells |
| `model/` | the real-number SystemVerilog model of the RF path and test bus |
| `benches/` | one ngspice deck per bench, the idle tester pins they share, the model's testbench, and the configurations of the recorded headroom, crossing and model runs |
| `scripts/` | measurement scripts used as post steps and command benches (IIP3, start-up, noise shares and cancellation, detector readout, LU.b distance, the model bench) |
| `tests/` | pytest for the scripts; `cases/` inputs written here, `faults/` planted faults |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | design review, design notes, and `records/` of the recorded runs |
