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
         R_CG 400            R_CS 66.5 (6 x 400)
           |--- cg_out           |--- cs_out       +-------------+
 rfin --+--| CG (5 units)     cascode (8 units)    | two source  |--- outp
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

The figures below come from `signoff run` of both configurations in the CI
run of commit 6d1ecd0 on a clean clone (`.ci/run`, 2026-12-25), in which both
ended SIGNOFF PASS. Every row of `signoff/lna.toml` simulates the whole
circuit with the core (`lna_core`) extracted from its layout, the route
resistances that the layout script sums put at the core's pins, and the bias,
detector and test bus as schematics with estimated wire loads. The
sign-off's own table calls these rows "on the schematic" because three of the
four blocks are schematics (listed in `signoff/pending`). The worst corner is
the worst of typical, slow_hot, slow_cold and fast_cold. The datasheet
(`doc/datasheet.rst`) gives the least and greatest figure of every row.

| figure | bench | typical | worst corner | limit (row) |
|---|---|---|---|---|
| gain, lowest from 2.4 to 4.5 GHz | `sparam` | 11.95 dB | 10.97 dB, slow_hot | at least 10 (`gain`); stretch 14 at typical, missed |
| noise figure, highest over the band | `noise` | 3.72 dB | 4.48 dB, slow_hot | at most 4.5 (`noise_figure`) |
| noise figure at 3.5 GHz | `noise` | 3.27 dB | | stretch 3.5 at typical |
| S11, highest over the band | `sparam` | -10.90 dB | -10.80 dB, slow_hot | at most -8 (`input_match`) |
| stability, lowest mu from 0.1 to 20 GHz | `sparam` | 1.257 | 1.237, slow_cold | at least 1 (`stability`) |
| mu of the common mode, three-port | `sparam` | 1.312 | 1.283, slow_hot | at least 1 (`stability_common_mode`, our own row) |
| CG noise with the CS path over the CG path alone, 20 mismatch samples | `cancel` | 4.04 to 5.68% | 6.26%, slow_hot | at most 30 (`noise_cancellation`) |
| IIP3, two tones at 3.50 and 3.52 GHz, -30 dBm each | `twotone` | -0.9 dBm | | at least -12 (`iip3`) |
| power, whole circuit, test mode on | `function` | 19.66 mW | | at most 22 (`power`) |
| gain in transient, -30 dBm at 3.5 GHz, test bus stepped by the sequencer | `function` | 13.21 dB | 12.36 dB, slow_hot | at least 10 (`function_typical`, `function`) |
| gain predicted by the detector against the measured gain | `function` | 0.13 dB | 0.99 dB, slow_hot | at most 2 (`test_mode`) |
| the same, detector and bus alone, 20 mismatch samples | `detector` | 0.02 to 0.78 dB | | at most 2 (`detector_mismatch`, our own row) |
| detector settle to 0.1 dB after the tone starts | `detector` | 40 ns | 58 ns, slow_hot | at most 100 (`detector_settle`, our own row) |
| first-pass monitor reads against their nets; reads with `valid` low | `function` | 0.0003 mV; 0 | 0.0092 mV, slow_cold | at most 1; 0 (`bus_stepping`, `bus_valid`, our own rows) |
| bus held with `ten` low and every select high | `testbus` | 0.025 mV | 0.154 mV, slow_hot | at most 1 (`testbus_off`, our own row) |
| start-up until every stage current and bias net has settled, 0.1 and 100 us ramps | `startup` | 1.66 and 2.08 us | 2.44 us, fast_cold | at most 10 (`startup`) |
| loop phase margin, servo, cascodes and bus buffers | `loopgain` | 66.7 deg | 63.7 deg, fast_cold | at least 45 (`loop_phase_margin`, our own row) |
| vdd - vb_fol; cascode drain less source | `margins` | 0.249 V; 0.387 V | 0.102 V and 0.324 V, slow_hot | at least 0.1 and 0.24 (our own rows); 0.154 V and 0.303 V at ff, 1.08 V, 85 C |
| change of the core currents over 1.08 to 1.32 V | `supply` | 1.18% | | at most 3 (`supply_sensitivity`, our own row) |
| input coil Q, lowest from 2.4 to 4.5 GHz | `coil` | 9.31 | | at least 9.3 (`coil_q`, our own row) |
| model gain at 3.5 GHz against the whole circuit's | `model` | 0.022 dB | 0.041 dB, slow_hot | at most 1 (`model_agreement`) |
| model's gain error over the band against the whole circuit's | `model` | 0.17 dB | 0.18 dB, fast_cold | at most 1 (`model_band_agreement`, our own row) |
| model's lowest gain from 2.4 to 4.5 GHz | `model` | 11.83 dB | 10.83 dB, slow_hot | at least 10 (`model_gain`, our own row) |
| sequencer testbench failures, reset unknowns | `sequencer` | 0 and 0 | | 0 (`sequencer_bench`, `sequencer_reset`) |
| violations after detailed routing; worst slack slow and fast, 5% derate | `flow` | 0; 0.36 and 0.09 ns (hold) | | 0; at least 0 (`sequencer_routed`, `sequencer_slack_slow`, `sequencer_slack_fast`) |
| core gain, lowest from 2.4 to 4.5 GHz, core alone | `sparam` of `signoff/core.toml` | 12.04 dB | 11.06 dB, slow_hot | at least 10 (`core_gain`) |
| farthest point of an N+ area from a substrate tie | `latchup` of `signoff/core.toml` | 13.54 um | | at most 20 (`tie_distance`, our own row) |

The supply current at typical is 16.38 mA (`supply` bench, 1.2 V), with
1.78 mA in the CG device. The noise figure at slow_hot keeps 0.02 dB of margin
on its row with the route resistances in; the plan's aims of 4.2 dB there and
14 dB of gain at typical are missed and listed in `signoff/pending`, with the
attempts in the design notes ("The core as a hard macro"). The model's noise
figure and IIP3 are compared with the circuit's in `doc/model.rst` and
`doc/records/model.txt`, whose runs predate the redrawn core and name their
commit.

Every stacked core device stays above Vdsat at every corner nominally, the
cascode with at least 76 mV at every corner and crossing and above Vdsat in
every one of 20 mismatch samples at the two hot low-supply crossings. The
follower tails keep 10 mV at slow_hot and 1 mV at ss, 1.08 V, 85 C with bcs
passives, where the follower loop keeps only 0.053 V of range, and fall up to
19 mV below Vdsat in some mismatch samples at 1.08 V (`make headroom`, on the
schematic, recorded in `doc/records/headroom.txt`). The drawn core's inner
routes take up to 35 mV more from the tails at slow_hot, which no bench
simulates (design notes, "The core as a hard macro"). The crossings of the
supply and temperature ranges beyond the four corners are recorded in
`doc/records/crossings.txt`, from a run before the redrawn core.

CPU time of each bench in that CI run, summed over its runs (each on one
thread, eight runs sharing the machine), against the plan's budget:

| bench | runs | CPU minutes | budget |
|---|---|---|---|
| `function` | 4 | 37.6 | 45 |
| `cancel` | 80 | 16.8 | 25 |
| `detector` | 24 | 15.3 | 20 |
| `startup` | 8 | 8.2 | 15 |
| `sparam`, `noise`, `loopgain` | 4 each | 3.5, 4.3 and 12.9 (20.7) | 20, over by 0.7 |
| `twotone`, `model` | 1 and 4 | 6.9 and 4.3 (11.2) | 15 |
| the others (`margins`, `supply`, `testbus`, `coil`, `flow`, `sequencer`) | 13 | 2.9 | 20 |

The spec check of `signoff/lna.toml` took 16.9 minutes of wall time and its
planted faults 5.7 minutes; the core's configuration took under a minute. The
whole CI run took 24.1 minutes of wall time and 134 CPU minutes on 8 cores,
within the plan's 25 minutes and 160 CPU minutes. A later CI run of commit
f5f9f00, which changed only documents, the datasheet's plots, the plot script
and `signoff/pending`, also ended SIGNOFF PASS for both configurations, in
21.6 minutes and 121 CPU minutes. The last, of commit ca93005, where every KLU
deck pivots at 1e-1 instead of the cancellation bench alone, ended SIGNOFF
PASS for both with the same figures in 25.5 minutes and 142 CPU minutes, half
a minute over the plan's 25; its benches took 5 to 10% more CPU each (function
40.3 minutes). Whether the stronger pivoting or the load of the machine made
the difference was not measured.

Stretch rows are printed and gate nothing. What is not met yet, and every part
not built yet, is listed in `signoff/pending`, which CI prints.

## Commands

| command | what it does |
|---|---|
| `make` | netlists the leaf cells and characterises the LNA at typical |
| `make test` | runs the script tests, then `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |
| `make cancel-without-cs` | recorded run: the cancellation figure of a copy with the CS path removed, which must read above 90% |
| `make headroom` | recorded run: Vds - Vdsat of every stacked core device, the follower loop range and the tail replica's Vds error at every corner and at the two hot low-supply crossings, nominal and 20 mismatch samples, on the schematic, into `doc/records/headroom.txt` |
| `make precharge` | recorded run: the function bench at typical with the bus precharged to 0 V and to vdd, into `doc/records/precharge.txt` |
| `make detector-mismatch` | recorded run: the detector bench's readout error in 20 mismatch samples at fast_cold, into `doc/records/detector_mismatch.txt` |
| `make crossings` | recorded run: each block's shortest bench and the function bench at the crossings of `benches/crossings.toml` |
| `make sequencer` | the test sequencer's testbench around the macro model and its reset test, in Icarus |
| `make flow` | the test sequencer through the stock OpenROAD flow, and its slack at the slow and fast corners, into `build/flow/` |
| `make plots` | the datasheet's curves: gain, S11 and NF at every corner, the detector readout, and the layout picture, into `doc/` |
| `make model-records` | recorded run: the model with parameters from block runs at every corner, gain and NF from 1 to 6 GHz, 1 dB compression and IIP3, and the two-tone bench at typical, into `doc/records/model.txt` |
| `make pins` | the core's pin table (net, metal, width, edge, position) from its GDS |
| `make route-table` | every route piece of the drawn core with its current and density against the kit's limit, and the supply returns' drop at slow_hot; fails on a piece or return over its limit |
| `make route-check` | one resistance extraction of the core, read net by net from the pin, beside the layout script's route sums |

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`), besides ngspice 45 with its Icarus library for d_cosim,
Icarus Verilog 13, Yosys, OpenROAD with the stock flow under `$FLOW_HOME`,
Magic, KLayout's Python module, xschem and the IHP SG13G2 PDK under
`$PDK_ROOT`. `make plots` and `make layout-png` also need matplotlib. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

## Layout

The CG stage, the CS stage, the load row and the buffer are drawn as one core,
`lna_core` (270 by 174 um, 47,007 um^2), by the Magic Tcl script
`layout/lna_core.tcl` with the kit's device generators. Every RF transistor of
the core is an instance of one 10 um unit (five 2 um fingers,
`layout/units.tcl`). The stage subcells are drawn by `layout/cg_stage.tcl`,
`layout/cs_stage.tcl` and `layout/buffer_stage.tcl`, and `layout/extblock.py`
adds the EXTBlock layer over each rppd, which Magic does not write. `make
layout` writes `build/layout/lna_core.gds`. `signoff/core.toml` judges the
core on its own (DRC, LVS, extraction and its gain row), and
`signoff/lna.toml` simulates every row of the whole circuit on the extracted
core.

The pins are in a macro's order: `rfin` on TopMetal2 at the left edge between
two `vss` pins, `outp` and `outn` on Metal4 at the right edge between `vss`
pieces, the bias pins together on the bottom edge, a `vss` pin, then the
monitor pins, and `vdd` as a TopMetal1 strap along the top (pin table in the
datasheet). The extraction is capacitance only, so each script enters every
wire and via array it draws on the RF and supply routes in a route book
(`layout/routes.tcl`), and `make layout` writes their sums as resistances at
the core's pins into `build/layout/lna_core_routes.spice`, which
`spice/lna.spice` includes. Every bench therefore sees them: 0.521 ohm on
`rfin`, 2.18 ohm on each output, 0.508 ohm on `vdd` and 0.424 ohm on `vss`.
Routes between devices inside the core are tabulated by `make route-table` but
not simulated (listed in `signoff/pending`).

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
| `outp`, `outn` | out | differential output, to an AC-coupled mixer of 150 fF per side (DC level set by the followers) |
| `atb` | out | analog test bus, high impedance while `ten` is low |
| `tsel5` to `tsel0` | in | one-hot source select: bias, buffer, CS, CG monitors, detector, replica (`tsel0`) |
| `ten` | in | test bus enable; every bus switch is off while it is low |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

## Blocks

| cell | view | contents |
|---|---|---|
| `lna_cg` | xschem | CG device (5 units of 10 fingers), R_CG, gate feed and decoupling, monitor tap, DC sense of the drain |
| `lna_cs` | xschem | C_in, gate bias resistor, CS device (40 units of 5 fingers), cascode with local gate decoupling, R_CS (six R_CG units), monitor tap |
| `lna_buffer` | xschem | two AC-coupled source followers (10 units a side) with degenerated tails, monitor tap |
| `lna_bias` | xschem | constant-gm reference with regulated cascodes and start-up, an OTA that servos the CG drain to a copy of its load drop and its wake-up, replicas for the CS and follower biases, a cascode bias that follows the supply, a 1:50 slice of one output for the tail bias, RC filters, detector current, monitor diode |
| `lna_detector` | xschem, typed out by `lna_detector.py` | weak-inversion detector pair and its replica, cascodes, loads, unity-gain bus buffers and their own tail bias |
| `lna_testbus` | xschem, typed out by `lna_testbus.py` | six transmission gates, each gated by `ten` and its `tsel` |
| `input_coil` | SPICE | lumped L with series and parallel loss, Q 9.3 to 10 over the band |
| `lna_core` | SPICE and Magic layout | CG, CS and buffer, drawn by `layout/lna_core.tcl`; every whole-circuit row simulates its extracted netlist |
| `lna` | SPICE | the macro: core, coil model, bias, detector and test bus |

The two cells typed out by scripts are placed on a grid with a label at every
pin, from a device table in the script. Edit the script
and run it, not the schematic.

## Test mode

The test sequencer (`rtl/test_sequencer.sv`, next section) drives `tsel[5:0]`
and `ten`, clocked by the tester at 20 MHz. Reset, and with it `ten`, is held
low through power-up. The tester precharges `atb` (2 pF in the benches) before
each select rises and reads it while `valid` is high. It makes four loads:

| load | word | sources | settle | read after the select rises | tone | `atb` precharged to |
|---|---|---|---|---|---|---|
| 1 | 0x423B | replica, detector, CS, buffer and bias monitors | 8 | 550 ns | off | 0 V |
| 2 | 0x4404 | CG monitor | 16 | 950 ns | off | 0 V |
| 3 | 0x4003 | replica, detector | 0 | replica 190 ns, detector 115 ns | off | the source's reading from load 1 |
| 4 | 0x4003 | replica, detector | 0 | replica 190 ns, detector 115 ns | on, from 5 ns before the detector's select | the source's reading from load 1 |

The detector settles within 0.1 dB of its final reading less than 60 ns after
the tone starts at every corner, so its tone-on read is valid from 100 ns
after the tone starts for as long as the tone stays on. The replica's tone-on
read may come before the tone starts or from 100 ns after. In load 4 the tone
starts after the replica's read, and the detector is read 120 ns later.

`scripts/detector_readout.py` turns the four readings of loads 3 and 4, the
supply and the die temperature into a gain:

    dV = (V_rep,on - V_det,on) - (V_rep,off - V_det,off)
    Vp = 4 n (kT/q) / k * sqrt(dV / (G (vdd - V_rep,on)))

with the pair's slope factor n = 1.394, the coupling ratio k = 0.739 and the
bus buffers' gain G = 0.915, all fixed. They are the typical values that the
detector bench prints from a settled tone, and `signoff sim signoff/lna.toml
detector --corner typical --at tone_ns=250` derives them again after a change
to the detector, its bias or the outputs. The switch kick after a select is
the same in the tone-off and tone-on reads of one source, so it cancels in dV.
The CG monitor has a load of its own, because the CG servo takes about 1 us to
recover from the bus charge. A bus precharged to 0 V and one precharged to vdd
read within 0.061 mV of each other on every source at typical (the CG monitor; the others within 0.026 mV) (`make
precharge`, recorded in `doc/records/precharge.txt`).

The `function` bench runs this sequence with the RTL in Icarus inside ngspice
through d_cosim. `make netlists` compiles the RTL and its one-vector wrapper
`benches/test_sequencer_cosim.sv` into `build/test_sequencer_cosim.vvp`, which
the deck names as `$ROOT/build/test_sequencer_cosim.vvp`. The sequencer's
outputs reach the `lna` pins through the kit's standard-cell buffers
(sg13g2_buf_2) at transistor level, and the tester drives `rst_n`, `scan_en`
and `scan_in` through 1 kohm and sg13g2_buf_1 input buffers, and `clk` through
1 kohm, with 1 ns edges.

## Test sequencer

The tester drives the test bus through `test_sequencer` (`rtl/`), clocked by
the tester at 20 MHz. While `scan_en` is high, `scan_in` is shifted into a
15-bit scan register on every rising edge of `clk`, bit 0 first, so the run
bit is the last one in. `scan_out` is bit 0, so the next word pushes the
previous one out in the order it went in.

| bits | field | meaning |
|---|---|---|
| 5:0 | mask | sources to read: bit 0 replica, 1 detector, 2 CG monitor, 3 CS monitor, 4 buffer monitor, 5 bias monitor |
| 13:6 | settle | clock cycles from a select rising to `valid` rising (0 raises both together) |
| 14 | run | start a pass when the load ends |

On the first rising edge after `scan_en` falls, with run set and a mask that
is not empty, `ten` goes high and the masked sources are visited in bit order.
Each one takes settle + 5 cycles: a dead cycle with `tsel` low, so that two
sources never share the bus, then its select for settle + 4 cycles, the last
four of them with `valid` high. `ten` falls with the end of the last window,
and the bus stays off until a new load sets run again. For example, the word
0x453F (run, settle 20, all six sources) reads every source after 1 us of
settling, and its pass takes 150 cycles (7.5 us).

Raising `scan_en` ends a pass on the next clock edge (a load with run clear
is ended that way too), and a reset ends it at once. A load cut short leaves a partly shifted word, whose run bit is the
last bit shifted in. Every output comes straight from a register.

`make sequencer` compiles the RTL with the macro model (`model/lna_model.sv`)
and the testbench `tb/test_sequencer_tb.sv`, which holds every cycle of
`tsel`, `ten`, `valid` and `scan_out` against its own reference of the pass,
and `atb` in each window against the selected source's level. It also runs the
reset test `tb/test_sequencer_reset_tb.sv`. `make flow` takes the RTL through
the stock OpenROAD flow with both Liberty corners (`flow/`), and then times
the routed block one corner at a time with the flow's SPEF and a 5% derate.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, and the scripts that type out the regular ones |
| `layout/` | the Magic script of the drawn core, its stage subcells, and the EXTBlock step |
| `spice/` | hand-written levels above the leaf cells |
| `model/` | the real-number SystemVerilog model of the RF path and test bus |
| `benches/` | one ngspice deck per bench, the idle tester pins they share, the model's testbench, and the configurations of the recorded headroom, crossing and model runs |
| `scripts/` | measurement scripts used as post steps and command benches (IIP3, start-up, noise shares and cancellation, detector readout, LU.b distance, the model bench and the sequencer's bench) |
| `tests/` | pytest for the scripts; `cases/` inputs written here, `faults/` planted faults |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | design review, design notes, and `records/` of the recorded runs |
| `rtl/` | the test sequencer |
| `tb/` | the test sequencer's testbench and reset test |
| `flow/` | the stock-flow configuration, constraints and scripts of the test sequencer |
