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
loads), typical corner (tt, 1.2 V, 27 C). They were made by `make`, which runs
`signoff sim signoff/lna.toml BENCH --corner typical` for each bench.

RESULTS_TABLE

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

The three cells typed out by scripts have a regular structure. Edit the script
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
| `benches/` | one ngspice deck per bench |
| `scripts/` | measurement scripts used as post steps (IIP3, start-up, noise shares and cancellation, detector readout) |
| `tests/` | pytest for the scripts; `cases/` inputs written here, `faults/` planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
