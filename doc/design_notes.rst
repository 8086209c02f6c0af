Design notes
============

Each failure met while building the first cut is kept here with its cause and
the fix, so the same trap is not walked into twice.

Core
----

**NF of 7 dB with one large CS device.** The kit's RF model carries a gate
resistance ``rgo`` of 40 ohm per instance, independent of the finger count, so
a single 120-finger CS device had about 40 ohm at its gate and the gate
resistance alone added 0.8 to F - 1. The RF devices are now units of five or ten
fingers repeated as separate instances (CS 40 units, CG 5, cascode 6, followers
12 a side). Going back to 10 CS and 4 follower units a side cost 0.45 dB of NF
at 3.5 GHz, so the units stay.

**CG gain of 0.7 with the gate fed straight from the bias replica.** Without a
decoupling capacitor the CG gate followed its source through Cgs, and the stage
acted as a follower. The gate now has 2.4 pF of MIM to ground behind 5 kohm.

**Follower tails near triode.** With 3 mA followers the output common mode
fell to 0.30 V and the tail kept no margin over Vdsat. The followers were
widened to twelve units a side (lower Vgs), the tails lengthened to 120 um and
the follower gate bias raised to about 1.06 V. At 1.08 V the follower Vgs still
limits the output level, which is a point for the corner work.

**Cascode headroom negative after the CS moved to a lower current density.**
The stacked replica in ``lna_bias`` was fed for the CG density, so the CS
device ran at 8 mA and the cascode lost its margin. The replica current was cut
to 11 fingers with a 14.7 kohm level-shift resistor, which gives 5.1 mA and
0.13 V of CS margin at typical.

**CG current 1.82 mA instead of 2.0.** The CG replica diode sits at Vds = Vgs
while the CG device sits at about 0.6 V, so equal gate voltage gave less current
per finger. The replica feed was raised from 15 to 17 fingers.

**NF of 5.30 dB at slow_hot, against 4.5.** The worst point is 4.5 GHz, where
the gain rolls off, and the bias gives about 20% less current at slow_hot than
at typical. First attempt: the CS current from 5.1 to 6.0 mA (replica feed from
11 to 13 fingers, level-shift resistor from 14.7 to 12.4 kohm to keep the CS
drain where it was), which gave 5.08 dB at slow_hot and 3.43 dB at 3.5 GHz at
typical. Second attempt: the follower tail degeneration from 33 to 20 ohm,
which raised the tail margin at slow_hot from 0.02 to 0.05 V but gave 5.14 dB,
so it was reverted. With the followers at the plan's 2 mA instead of 3 mA, NF
reads 4.09 dB at worst at typical and 5.24 dB at slow_hot, so they stay at
3 mA. The row stays on the pending list for the corner work,
where the bias's supply sensitivity is the next thing to fix.

Corners and mismatch
--------------------

**CG current followed the supply.** The 0.13 um CG device has 1.2 mS of output
conductance over its 50 fingers, and its drain follows vdd through R_CG, so a
replica at any other drain voltage let the CG current move about 11% over 1.08
to 1.32 V. The bias now holds the CG drain itself: an OTA in ``lna_bias``
compares the CG drain (through a 20 kohm sense resistor, ``cg_dc``) with a copy
of the load drop, a mirrored current in a resistor of 40 times R_CG, and drives
``vb_cg``. The CG current moves 0.2% over the supply range.

**Reference moved 5%, then 1%, over the supply.** The mirror outputs and MN2's
drain followed vdd. Cascoding the PMOS mirror, with its diode taken at the
cascode drain so that every leg sees the same drain voltage, left 1%, because
MN2 moves about 1% per 10 mV of its drain. Regulated cascodes on MN1 and MN2
bring it to 0.3%. Their regulating devices first had only 0.2 V of Vgs, which
left MN2 in triode, so they are 6 um x 2 um.

**Start-up deadlock and a start-up that never fired.** The sink of the cascode
bias ``vcp`` was a cascoded leg that itself needed ``vcp``, so the reference took
12 us to start. It is a 50 kohm resistor. On the 100 us ramp both NMOS cascodes
were off, the node that the start-up sensed floated to 0.36 V and the kick was
withheld. The start-up now senses the current in the PMOS diode instead.

**Bias levels near vdd at 1.08 V.** ``vb_fol`` (about 1.05 V) and ``vb_cas``
(about 0.95 V) were fed by PMOS sources that fell into triode at 1.08 V and
moved the output level 32 mV over the supply. Each replica is now fed low
through a cascoded leg and shifted up to its gate by a PMOS follower.

**OTA offset of 14 mV.** The OTA's load diode sat at 0.3 V and its output at
0.58 V. Loads of 1 um x 8 um bring the systematic offset to 3 mV, 0.5% of the
CG current.

**Follower tails in triode at slow_hot.** At 3.5 mA the 120 um x 0.26 um tails
need 0.25 to 0.30 V of Vdsat, and the output level at slow_hot is 0.37 V with
``vb_fol`` within 3 mV of vdd, so the tails kept -0.006 V after their 0.12 V of
degeneration. They are 240 um wide (a 1:30 replica of 8 um), which keeps
0.035 V at slow_hot and 0.068 V at typical. NF at slow_hot rose 0.04 dB with the
extra drain capacitance.

**Monitor diode stopped the function bench.** The RF-model monitor diode gave
"timestep too small" under trapezoidal integration when the bus switched onto
it. It is a plain nmos finger.

**NF at slow_hot: attempts of the corner work.** The first circuit read 5.08 dB
at 4.5 GHz. The aim was 4.2 dB on the schematic, to leave room for extraction.

1. Sizes found on the core with the bias currents held by ideal servos in a
   scratch deck. Raising R_CG from 300 to 450 ohm lowered the typical NF at
   4.5 GHz only from 3.97 to 3.80 dB, because ``cg_out`` sees 308 ohm and
   184 fF (CG drain 87 fF, follower input 77 fF, wire 20 fF), a pole near
   2.8 GHz, and the CG's gain-bandwidth is fixed by its gm, which the match
   fixes. Resistor tails on the followers saved 0.25 dB but cost 1.3 dB of gain
   (10.5 dB at slow_hot), so they were not taken. Taken: CG 1.55 mA with
   R_CG 400 ohm, CS 6 mA with R_CS 80 ohm, C_in 4.5 pF, coil 2.5 nH, coupling
   1.35 pF, followers of ten units at 3.5 mA. 4.23 dB at slow_hot.
2. The same core on the new bias: 4.36 dB at slow_hot. The constant-gm
   currents fall about 9% there because R_B is 10% higher at wcs. 9% more
   reference current read 4.22 dB but left the cascode 0.01 V and the tails
   -0.02 V above Vdsat, so it was not taken.
3. CS at 7 mA with six load units (67 ohm): 4.41 dB, because the CS gain fell
   and the CG noise was cancelled less. Reverted.

With the wider tails the schematic reads 4.41 dB at slow_hot (3.78 dB typical).
The row's 4.5 dB is met on the schematic, with 0.09 dB left for extraction, and
the 4.2 dB aim is missed. At 4.5 GHz the followers and tails are 18% of the
output noise at slow_hot, the CS stage 20% and the CG stage with R_CG 17%.

**Crossings.** In the corner work, each block's shortest bench and the function bench were run
once at the crossings that the ranges allow beyond the four corners, on the
schematic, with ``signoff sim benches/crossings.toml BENCH --corner CROSSING``
(``make crossings`` repeats them). Passives are wcs or bcs as named.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 1.32 V, -20 C, wcs
     - ff, 1.08 V, 85 C, bcs
     - ss, 1.2 V, 27 C, bcs
     - ff, 1.2 V, 27 C, wcs
   * - gain_min_db (sparam)
     - 13.30
     - 12.53
     - 13.37
     - 12.98
   * - s11_max_db (sparam)
     - -11.19
     - -9.89
     - -10.80
     - -10.45
   * - mu_min (sparam)
     - 1.35
     - 1.40
     - 1.39
     - 1.36
   * - nf_max_db (noise)
     - 3.44
     - 4.26
     - 3.75
     - 3.86
   * - current_change_pct (supply)
     - 1.37
     - 1.61
     - 3.32
     - 1.35
   * - start_us, 0.1 and 100 us ramps (startup)
     - 0.20, 0
     - 0.14, 0
     - 0.13, 0
     - 0.17, 0
   * - hr_min, V (headroom)
     - 0.077
     - 0.004
     - 0.063
     - 0.068
   * - detector_error_db (detector, nominal)
     - 0.38
     - 0.68
     - 0.22
     - 0.09
   * - gain_db (function)
     - 14.50
     - 13.37
     - 14.27
     - 14.09
   * - detector_error_db (function)
     - 0.66
     - 0.68
     - 0.24
     - 0.33
   * - power_mw (function)
     - 16.4
     - 20.8
     - 20.7
     - 16.7

Every block works and every binding row holds at the crossings. Two figures
are thin. With ff devices, bcs passives, 1.08 V and 85 C the cascode keeps only
4 mV above Vdsat, because the bcs reference raises the CS current to 6.75 mA
while the supply is low. With ss devices and bcs passives the tail current
moves 3.3% over the supply range against our own 3% at typical, because the
followers' Vgs leaves ``vb_fol`` no room at 1.08 V and the tails lose Vds. The
second is listed in ``signoff/pending``. The function bench with fast passives
at 85 C, left open by the first circuit, reads a test-mode error of 0.68 dB.

**Test-bus reads settle in 300 to 450 ns.** After a switch closes, the
precharged 2 pF bus kicks the detector buffer's input node, which recovers
through R_D. With the old bias at typical, reads of the replica 75 ns after
the switch closed differed by 7.5 mV between a bus precharged to 0 V and to
vdd, 0.95 mV at 200 ns, 0.19 mV at 300 ns and 0.04 mV at 400 ns. Every settled
read is taken 450 ns after its select rises (nine cycles of the 20 MHz tester
clock). Precharged to 0 V and to vdd, such reads agree within 0.04 mV at
typical, slow_hot and slow_cold (``detector`` bench).

**CG monitor read 0.9 mV apart after 500 ns.** On the extracted core, the CG
monitor read 450 ns after its select differed by 0.9 mV between a bus
precharged to 0 V and to vdd, while every other source agreed within 0.2 mV.
The bus charge is drawn through the monitor tap from the CG drain, and the CG
servo (``lna_bias``) pulls the drain back with its own slow loop. The CG monitor
now gets a 1 us slot and is read 950 ns after its select, and the two reads
agree within 0.09 mV (``make precharge``, ``doc/records/precharge.txt``).

**Tone-on reads at 450 ns cost 30 minutes.** On the extracted core two
settled reads with the tone on keep the tone for 0.9 us, about 30 CPU minutes a
run. The tester now reads the pair that the readout needs in 100 ns slots:
each source precharged to its own settled tone-off reading and read 79 ns
after its select rises, the replica and the detector with the tone off and
then again with it on. A single such read still carries the switch's kick
(0.04 to 0.9 mV at typical), which is the same in the tone-off and tone-on
reads of one source, so it cancels in dV. In the ``detector`` bench at typical
the pair's dV reads 18.61 mV against 18.65 mV from reads left to settle for
370 ns, 0.2%, or 0.01 dB of gain. Precharging through the first 30 ns after the
select made it worse (19.09 mV), so the precharge ends before the select.
Drawn core
----------

**Magic leaves EXTBlock out of rppd.** The kit's DRC passes the raw GDS, but
LVS finds no resistor, because Magic's GDS reader recognises an rppd only
where its own cell holds EXTBlock. A first post step drew EXTBlock over the pSD
touching each body and placed it in the top cell: the pSD of a resistor merged
with its guard ring's, so EXTBlock covered the ring's contacts (934 Rppd.c
errors), and the top-cell shapes were not seen by the reader. ``extblock.py``
now grows each resistor's poly, heads and body, by 0.18 um inside the
resistor's own cell.

**Bottom ring vias shorted every pin to vss.** The via array that ties the
bottom of the ring to its Metal3 strap carried Metal2 across the whole side,
and every bias and monitor pin crosses that side on Metal2. The array now stops
short of the pin channels.

**A stale cell after a generator call.** ``cellname list self`` can still name
the last generated device after a ``load``, so a stage could be drawn into a
capacitor cell. ``core_unit`` returns to ``cellname list window`` instead.

**Extraction adds about 1 dB of band-edge loss.** The extracted core reads
12.10 dB lowest gain at typical against 13.17 dB on the schematic, and mu falls
from 1.38 to 1.20. Each output carries about 135 fF of drawn wiring and finger
metal (half of it inside the units' own straps), against the schematic's
15 fF estimate, and ``cg_out`` carries about 40 fF more. Every row still holds.
The noise figure falls instead (3.65 dB at typical, 4.38 dB at slow_hot, against
3.78 and 4.41), because the extracted RF fingers are simulated one by one with
less gate resistance than the schematic's units. Shorter source and drain vias
in the shared unit would take about 37 fF off each output and 15 fF off
``cg_out``, which was measured on the buffer and CG stages alone and is not
taken yet.

**rfmode on the extracted core.** The simulated netlist of an extracted
``sparam`` run at typical (``cells.spice`` of the run folder) was read once:
every CG finger (50, source and drain on ``rfin`` and ``cg_out``), CS finger
(200), cascode finger (120) and follower finger (100) carries ``rfmode=1``, and
the 240 tail fingers and 100 dummy fingers carry none, as in the schematic.

**Extracted runs were slow.** The default sparse solver took 30 ms an
iteration on the 840 extracted fingers, and every analysis needed gmin
stepping, so one cancellation sample took 80 s and a function run did not end
in 30 minutes. KLU takes a quarter of the time in every deck without
``.noise``, ``noopiter`` skips the failed first Newton attempt, and the noise
decks take the gain from their own output and input-referred noise instead of
an extra AC run (33 s a cancellation sample). With the tone on, the transient
still costs about 1.9 s per ns, so the function bench keeps the tone to its
last 200 ns (see Test-bus reads).

Stage drawings
--------------

The CG stage, the CS stage and the load row were redrawn so that the
resistance of ``rfin``, ``cg_out``, ``cs_out`` and the supply returns is drawn
for and counted. Each wire and via array on those nets is entered in the route
book as it is drawn, and the figures below are ``route::ohm NAME 0`` (the
kit's target sheet and cut resistances) and ``route::ohm NAME 1`` (the
maxima), read after the stage scripts of ``make layout`` have run. The top
level still has to be wired to the new pins, so the core figures here come
from a scratch top level (not committed) that joins the stages as before and
feeds ``rfin`` on TopMetal2 8 to 12 um wide.

**rfin in the CG stage.** ``rfin`` enters at the stage's left edge on
TopMetal1, 14.5 um tall, and runs 28 um to the device. Two TopMetal1 arms lie
over the source sides of the two rows, and under each arm a Metal3 to Metal5
plate inside the tie ring carries full via arrays. Each source column rises to
its plate on Metal3 with three Via2 cuts, and each drain column takes one Via2
at its end next to the ``cg_out`` bus.

.. list-table::
   :header-rows: 1

   * - piece of ``rfin_cg``
     - size or cuts
     - ohm, target
   * - TopMetal1 from the left edge
     - 14.46 by 28.15 um
     - 0.035
   * - TopMetal1 arms, a third of the plates in series
     - 6.26 um together
     - 0.019
   * - TopVia1, Via4, Via3
     - 108, 310, 310
     - 0.020, 0.029, 0.029
   * - plates and Metal3 fingers
     - 26 fingers of 0.22 um
     - 0.018
   * - Via2, three a source column
     - 78
     - 0.115
   * - the unit's Via1, four a column
     - 104
     - 0.087
   * - the unit's contacts, six a column
     - 156
     - 0.109
   * - total
     -
     - 0.462 (0.840 at the maxima)

The aim was about 0.3 ohm for the stages' share of the route. It is missed,
because 0.31 ohm sits in the 26 source columns themselves: the unit holds four
Via1 and six contacts a column, and its 1.73 um Metal2 strip takes at most four
Via2. From the unit's Metal2 strips up the branch is 0.27 ohm. Three attempts,
each read from the route book and from the stage extracted alone:

1. Four Via2 a source column and plates 3.5 um tall reaching over the ring:
   0.404 ohm, but ``rfin`` to ``cg_out`` rose from 28.9 to 31.5 fF, because
   source and drain Metal3 then ran side by side for 0.3 um at the drain end.
2. Three Via2 a source column: 0.432 ohm and 28.9 fF.
3. The TopMetal1 run raised 1.6 um further from C1's top plates, the plates kept
   inside the ring and the arms trimmed to the via arrays: 0.462 ohm, with the
   stage's ``rfin`` wiring down from 52.5 to 49.3 fF.

We kept the third. The TopMetal1 run across the stage costs about 3 fF (a 2 um
stub in its place read 3 fF less), so moving the device 20 um to the left
would save about 2 fF and 0.025 ohm, at about 1.2 fF more on ``cg_out`` by the
cost of its bus. It was not done.

**rfin in the CS stage.** A TopMetal1 strip 16 um tall at the left edge lands
straight on the left top plates of C_in, and two TopMetal1 joins 4 um tall tie
them to the right plates: ``rfin_cs`` reads 0.008 ohm. In parallel with the CG
branch behind the core's feed the two come to 0.008 ohm. C_in's bottom plates
now reach the CS gate spine through a Metal2 to Metal5 stack 10 um tall with 63
cuts a level (0.43 ohm at target), where 10 cuts a level gave 2.7 ohm.

**The unit's strips hold most of the rfin to cg_out coupling.** One unit
extracted alone (Magic, ``cthresh 0``) has 0.534 fF between the source and
drain columns of each finger, 0.27 fF in Metal1 and 0.26 fF in its own Metal2
strips. The CG device's 50 fingers therefore hold 26.7 fF of the 28.9 fF from
``rfin`` to ``cg_out``, and that part stays while the unit does. Our own strips
in the CG stage no longer run side by side, which keeps the stage at 29.0 fF.
In the CS stage each Metal3 strap now sits at the far end of its pads and spans
only its own three columns, the Metal4 lines are 0.71 um wide and 1.08 um
apart, and alternate columns are mirrored so that neighbouring columns face
each other with the same net across the 0.25 um gap between units. ``cs_out``
to ``mid`` fell from 94.9 to 74.7 fF in the stage alone: 5.3 fF from the
straps, 0.9 fF from the lines and 14.1 fF from the mirroring.

**Routes and current density.** The currents are the larger of fast_cold and
ff, 1.08 V, 85 C with bcs passives (CS 7.34 mA, CG 1.96 mA, both at the hot
crossing). They come from the net voltages of ``signoff sim signoff/lna.toml
margins --corner fast_cold -j 1 --samples 0`` and its ``at`` of 85 C and
1.08 V, read again from a copy of each run's deck with ``cg_out`` saved and
one load unit added to give its resistance at that corner (358.8 and
363.3 ohm). At slow_hot the same reading gives CS 5.54 mA and CG 1.68 mA
(440.4 ohm a unit). Every wire and via is within 80% of the kit's limit at
105 C. The tightest pieces:

.. list-table::
   :header-rows: 1

   * - route
     - piece
     - current
     - density
     - 80% of the limit
   * - ``cs_out_stage``
     - CS stage bus, Metal4 5.0 um
     - 7.34 mA
     - 1.47 mA/um
     - 1.6 mA/um
   * - ``cs_out_stage``, ``vss_cs``
     - column lines, Metal4 0.71 um
     - 0.92 mA
     - 1.29 mA/um
     - 1.6 mA/um
   * - ``cs_out_stage``
     - Via3, two a cascode unit
     - 0.31 mA
     - 0.15 mA a cut
     - 0.32 mA
   * - ``cs_out_stage``
     - load row pin, Metal4 6.0 um
     - 7.34 mA
     - 1.22 mA/um
     - 1.6 mA/um
   * - ``cg_out_stage``
     - CG stage bus, Metal3 1.6 um
     - 1.96 mA
     - 1.23 mA/um
     - 1.6 mA/um
   * - ``cg_out_stage``, ``vdd_load``
     - R_CG heads, the generator's 9 Via1 and 11 contacts
     - 1.96 mA
     - 0.22 and 0.18 mA a cut
     - 0.32 and 0.24 mA
   * - ``rfin_cg``
     - source fingers, Metal3 0.22 um
     - 0.075 mA
     - 0.075 mA a line
     - 0.48 mA

The route book gives ``rfin_cg`` 0.462 and 0.840 ohm, ``rfin_cs`` 0.008 and
0.010, ``cg_out_stage`` 3.44 and 6.34 (2.2 of it in the load row's R_CG head
and drop), ``cs_out_stage`` 1.27 and 1.97 (0.48 of it from the load row's pin
to the far pair of R_CS units), ``vdd_load`` 0.090 and 0.184, and ``vss_cs``
0.320 and 0.631. At slow_hot with the maxima the load row's vdd return drops
1.3 mV (7.22 mA) and the CS stage's vss return 3.5 mV (5.54 mA). Both figures
hold only when the top level feeds the load row's rail along its top edge and
the CS stage's rail from below, under the array (x from 63 to 92 um). Fed from
its left end, the CS rail alone would add 0.8 ohm and 4.5 mV.

Each vdd head of the load row has a Metal1 and Metal2 pad beyond the head with
32 Via1 of our own, kept 0.29 um clear of the generator's nine, and 40 Via2,
and so has each R_CS bottom head. The R_CS pads join one Metal4 band across the
row, and the ``cs_out`` pin drops from the band between the first R_CS units
and R_CG, where the buffer's ``inn`` should be read. The order stays
D S S S G S S D.

**Wiring capacitance before and after.** Core figures are from ``signoff
extract signoff/core.toml lna_core``, summing every capacitor on the net, the
after column with the scratch top level. Stage figures are from Magic's
extraction of each cell alone out of ``build/layout/lna_core.gds``
(``ext2spice`` with ``cthresh 0``), CG and CS stage plus load row.

.. list-table::
   :header-rows: 1

   * - net
     - core before
     - core after
     - stages before
     - stages after
   * - ``rfin``
     - 80.8 fF
     - 91.0 fF
     - 64.2 fF
     - 72.0 fF
   * - ``rfin`` to ``cg_out``
     - 28.9 fF
     - 29.0 fF
     - 28.9 fF
     - 29.0 fF
   * - ``cg_out``
     - 54.9 fF
     - 54.4 fF
     - 41.9 fF
     - 41.1 fF
   * - ``cs_out``
     - 155.9 fF
     - 137.1 fF
     - 133.7 fF
     - 115.6 fF

``rfin`` grows in the stages by 7.8 fF, 3 fF of it the TopMetal1 run across
the CG stage and most of the rest the plates and arms. The core stays within
today's 80.8 fF only if the top level's feed adds at most 8.8 fF, against
16.6 fF for today's Metal4 trunk. Monitor to bias coupling in the CG stage
alone fell from 0.27 fF to below 0.01 fF (``mon_cg`` to ``vb_cg``) and from
0.66 to 0.03 fF (``mon_cg`` to ``cg_dc``), with vss strips between the bias and
monitor pins of both stages.

With the scratch top level the binding rows read: NF at slow_hot 4.443 dB
against 4.469 dB before (``signoff sim signoff/lna.toml noise --corner
slow_hot -j 1 --samples 0``), and at typical a lowest gain of 12.24 dB against
12.20, S11 of -9.94 dB against -10.14 and mu of 1.198 against 1.198
(``sparam --corner typical``). S11 at fast_cold reads -9.67 dB against -9.84.
The S11 loss follows the extra ``rfin`` capacitance of the stages and of the
scratch feed.

**A TopMetal2 port label hides the core's net names from signoff sim.** With
the core's ``rfin`` label on TopMetal2, ``signoff run signoff/core.toml --only
drc,lvs,pex`` passed, but ``signoff sim`` ran no name match on the extracted
core. Its netlist kept Magic's own net names, and the ``noise`` post step
stopped with "no MOS with drain cg_out and source rfin". The same layout with
the label on TopMetal1 simulated as usual.

**CS stage at 7.1 mA.** The CS stage now holds four cascode rows of eight
units (M3 and M4[6:0], 160 fingers) over the five CS rows, and C2 has left the
stage for a cell of the level above. Its corner carries the cascode gate up
from the spine onto TopMetal1 above the output bus and out to the ``cas_gate``
pin at the right edge. The fourth row raises the ring's top edge to 40.64 um,
so the ``cs_out`` bus now runs from 41.0 to 46.5 um and turns down the right
edge (x from 90 um) to the ``cs_out`` pin, which stays at 38 to 43 um.

The vss return was 0.32 ohm, most of it in two Via3 and three Via2 a unit.
Neighbouring columns face each other with their source side, so each pair of
columns now shares one Metal3 strap a row, 2.2 um tall, one Metal4 line
2.02 um wide and a Metal2 bridge between the two edge strips. The strap's Via3
are laid in rows 0.29 um apart and 0.22 um along a row, which meets the
large-array via spacing in one direction as the kit allows and fits five cuts
across where a filled region gives four. The plate over the rail reaches up to
the ring, and a TopMetal1 plate carries the return from it over the CS rows,
where TopVia1 and rows of Via4 drop onto the Metal4 lines. The load row takes
the sixth R_CS unit as D S S S G S S S D and is 45.2 um wide, so the level
above must feed its vdd rail from 100.2 to 145 um.

.. list-table:: ``vss_cs`` at the kit's target values, from ``make layout``
   :header-rows: 1

   * - piece
     - size or cuts
     - ohm
   * - Metal3 rail, 28.3 um wide
     - 4 um
     - 0.012
   * - Via3 and Via4 of the rail plate
     - 1180 each
     - 0.015
   * - TopVia1 of the rail plate, TopMetal1, TopVia1 over the rows
     - 352, 10.4 um, 576
     - 0.017
   * - Via4 rows onto the Metal4 lines
     - 680
     - 0.013
   * - Via3 of the straps, 12.5 a unit
     - 500
     - 0.018
   * - Via2, ten a unit
     - 400
     - 0.023
   * - the unit's Via1 and contacts
     - 480, 720
     - 0.042
   * - Metal straps and lines
     -
     - 0.005
   * - total
     -
     - 0.145 (0.272 at the maxima)

With the top level's 0.012 ohm the CS return reads 0.158 ohm. The unit's own
Via1 and contacts hold 0.042 ohm of it, which no drawing outside the unit can
lower. ``cs_out_stage`` reads 0.67 ohm in the CS stage, where the 32 cascode
units keep two Via3 and three Via2 each, because a wider cs_out strap would
face ``mid`` on the A strips.

At 7.9 mA the tightest pieces are the Metal4 exit at the ``cs_out`` pin (5 um,
1.58 mA/um) and the cascode column lines (0.71 um, 1.39 mA/um). The bus is
5.5 um wide (1.44 mA/um), each vss line of a pair carries at most 0.98 mA/um,
a strap's Via3 carries 0.016 mA, and each R_CS head's eleven contacts carry
0.12 mA a contact.

With a scratch top level that places C2 as four 27.5 um units below the
buffer (top plates on TopMetal1 from ``cas_gate``, bottom plates down to the
vss strap) and stubs for the buffer's route pieces, ``signoff run
signoff/core.toml --only drc,lvs,pex`` passes drc, lvs and pex. NF at
slow_hot reads 4.402 dB (``signoff sim signoff/lna.toml noise --corner
slow_hot -j 1 --samples 0``), and at typical the lowest gain reads 11.97 dB,
S11 -10.82 dB and mu 1.205 (``sparam --corner typical``). The route
resistance at ``vss`` in those runs is the buffer stub's 0.314 ohm, not the CS
return.

.. list-table:: Pins of the stage cells (cell coordinates, um)
   :header-rows: 1

   * - cell and outline
     - pin
     - layer
     - x
     - y
   * - ``cg_stage``, 52 by 68.17
     - ``rfin``
     - TopMetal1
     - 0 to 1 (metal to 28.25)
     - 53.69 to 68.15
   * -
     - ``vss``
     - Metal3
     - 0 to 45.5
     - 0 to 6
   * -
     - ``vb_cg``, ``cg_dc``
     - Metal3
     - 46.3 to 46.9, 48.3 to 48.9
     - 0 to 0.6
   * -
     - vss strip, then ``mon_cg``
     - Metal3
     - 49.4 to 49.8, 50.3 to 50.9
     - 0 to 0.6
   * -
     - ``cg_out``
     - Metal3
     - 51.4 to 52
     - 60.27 to 61.87
   * - ``cs_stage``, 96 by 67.3
     - ``rfin``
     - TopMetal1
     - 0 to 1 (metal to 3.4)
     - 30 to 46
   * -
     - ``vss``
     - Metal3
     - 0 to 91.6, fed from 63 to 92
     - 0 to 8
   * -
     - ``vb_cs``, ``vb_cas``
     - Metal3
     - 92.2 to 92.8, 93.4 to 94.0
     - 0 to 1
   * -
     - vss strip, then ``mon_cs``
     - Metal3
     - 94.3 to 94.7, 95.2 to 95.8
     - 0 to 1.52
   * -
     - ``cs_out``
     - Metal4
     - 95 to 96 (metal from 90)
     - 38 to 43
   * -
     - ``cas_gate``
     - TopMetal1
     - 95 to 96 (metal from 87.2)
     - 46.8 to 51.2
   * - ``load_row``, 45.2 by 22.9
     - ``vdd``
     - Metal3
     - 0 to 45.2, fed along the top edge
     - 14.9 to 22.9
   * -
     - ``cs_out``
     - Metal4
     - 13 to 19
     - 0 to 0.6
   * -
     - ``cg_out``
     - Metal3
     - 21.35 to 23.85
     - 0 to 0.6

Buffer drawing
--------------

The buffer cell is 110 um by 57 um. C1 and C2 lie side by side across the top
left with R1, R2 and R5 under them, and the followers sit over the tails on
the right, both arrays centred on x = 84.83 um. The outputs leave on the right
edge between vss pieces, and the bias and monitor pins leave on the bottom
edge, where the vss rail starts between ``mon_buf`` and the two bias pins.

.. list-table::
   :header-rows: 1

   * - pin
     - metal
     - edge
     - position in the cell (um, origin at the lower left corner)
   * - ``inp``
     - Metal3
     - left
     - y 23.70 to 25.16
   * - ``inn``
     - Metal3
     - left
     - y 8.00 to 9.46
   * - ``outp``
     - Metal4
     - right
     - y 27.595 to 29.045
   * - ``outn``
     - Metal4
     - right
     - y 24.155 to 25.605
   * - ``vss`` beside the outputs
     - Metal3 and Metal4
     - right
     - y 21.20 to 23.355 and 29.845 to 32.10, a 0.3 um Metal4 shield at
       y 26.45 to 26.75 between the outputs, and Metal1 to Metal3 from y 0
       to 22.45 below them
   * - ``vdd``
     - Metal3
     - top
     - x 65.80 to 88.945 and 89.805 to 105.43
   * - ``vss``
     - Metal3
     - bottom
     - x 3.0 to 110, y 0 to 2.0
   * - ``vb_tail``
     - Metal2, under the vss rail
     - bottom
     - x 17.5 to 18.1
   * - ``vb_fol``
     - Metal2, under the vss rail
     - bottom
     - x 14.7 to 15.3
   * - ``mon_buf``
     - Metal2
     - bottom
     - x 0.7 to 1.3

**Matching.** Both pairs are cross-coupled quads, so each side's centroid is
the middle of its array in x and in y. The followers are two rows of two
five-unit quarters, with ``outp`` (gate_p) in the bottom left and top right
quarters, a dummy unit at each row end and one in the middle, where the two
outputs cross. The tails are six rows of four units in quarters of two
columns by three rows, ``outp`` in the top left and bottom right, with a
dummy unit at each row end. R3 and R4 are each drawn as two 7.5 um halves in
parallel, one beside each quarter it serves, so that a quarter's source
current reaches its resistor within 23 um. LVS merges the halves, and the
simulation sees two halves of the same total width. The halves of one
resistor share their tail node through a thin link under the array, which
carries only the mismatch between the quarters.

**Routes.** The follower current a side is 3.84 mA at fast_cold, 4.34 mA at
ff, 1.08 V, 85 C with bcs passives and 3.30 mA at slow_hot. We read it as the
current through the degeneration resistors at the operating point of the
margins bench's deck on the extracted core, run by hand with a 0 V source in
series with each resistor. The layout script books every piece at 4.34 mA a
side, checks it against 80% of the kit's limit at 105 C, and prints the table
below into ``build/layout/magic.log`` (``make layout``). It stops with an
error if a piece exceeds its limit or a supply return drops more than 5 mV.
A piece that carries one of several equal paths is booked with their count
as its parallel count, so that ``route::ohm`` times the whole current gives
the drop of the worst path. A route ends where the generator's own metal starts (the Metal2 of the
unit fingers and the Metal1 of the resistor heads).

.. list-table::
   :header-rows: 1

   * - piece
     - width or cuts
     - current, mA
     - density
   * - output quarter bands, Metal3
     - 1.45 um, 2 a side
     - 4.34
     - 1.50 mA/um
   * - follower source cuts, Via2
     - 30 a side
     - 4.34
     - 0.145 mA a cut
   * - trunks to the tails, Metal4
     - 2.90 um
     - 4.34
     - 1.50 mA/um
   * - trunk crossing, Metal4 and Metal5
     - 1.50 and 1.60 um
     - 2.17
     - 1.45 and 1.36 mA/um
   * - trunk and crossing cuts, Via3 and Via4
     - at least 9 an array
     - 2.17
     - 0.241 mA a cut at most
   * - tail drain straps, Metal3
     - 0.70 um, 3 a quarter
     - 2.17
     - 1.03 mA/um
   * - vdd risers and strap under the bottom row, Metal3
     - 1.80 and 1.74 um
     - 2.17
     - 1.21 and 1.24 mA/um
   * - follower drain cuts, Via2
     - 120
     - 8.68
     - 0.072 mA a cut
   * - tail source cuts, Via2
     - 288
     - 8.68
     - 0.030 mA a cut
   * - resistor pads, Via1 and Via2
     - 288 and 224
     - 8.68
     - 0.039 mA a cut at most
   * - left vss spine, Metal3
     - 3.71 um
     - 4.34
     - 1.17 mA/um

The limits are 1.6 mA/um on Metal2 to Metal5, 0.8 mA/um on Metal1 and
0.32 mA a Via1 to Via4 cut. With the kit's maximum sheet and cut resistances
at slow_hot currents the vdd return drops 4.19 mV (0.635 ohm) and the vss
return 4.05 mV (0.614 ohm) on its worse, left path. The right path, with
fewer cuts at the outer resistor heads but no spine, is 0.590 ohm, and the
script fails if it ever becomes the worse one. The vss return counts the
tails' own source wiring up to R3 and R4 as well, because a drop there moves
the tail current exactly as one in the rail does. Most of the drop is in the
cuts around the resistor halves and in the vdd strap under the bottom row.

**Outputs.** Summing the capacitors on each output in
``build/extracted/lna_core.spice`` (``signoff extract signoff/core.toml
lna_core``) gave 136.7 fF on ``outp`` and 134.9 fF on ``outn`` for the
previous drawing, and 130.1 and 126.1 fF now. The core figures of this section
come from a copy of the project whose top level places the cell at
(145.05, 107) and wires its new pins, because the top level in this commit
still wires the old ones. The aim of 80 fF is missed. Most of an output's
capacitance is inside the shared units: a Magic extraction of one tail unit and
one follower unit with short straps gives 5.6 fF a tail unit (4.0 fF drain to
source, 1.4 fF drain to gate) and 3.8 fF a follower unit, about 105 fF for the
12 tail and 10 follower units of a side. It comes from the full-height Metal1
and Metal2 fingers and via stacks that the generator draws with 100% via
coverage, so only shorter source and drain vias in the units could reach
80 fF. Attempts, each measured as above:

.. list-table::
   :header-rows: 1

   * - attempt
     - ``outp``, fF
     - ``outn``, fF
   * - quads with two cuts a finger half and straps 0.31 um from the facing
       source straps, vdd metal and shield
     - 150.1
     - 145.1
   * - drain cuts of the tails and source cuts of the followers at the far
       end of each finger, so that output metal keeps 0.7 um from the
       facing straps and vdd metal, and the shield 0.85 um
     - 129.7
     - 125.6
   * - tail drain straps split so that they leave the gate bands between the
       rows uncovered
     - 129.7
     - 125.7
   * - the same after the gate-node changes below
     - 130.1
     - 126.1

Magic counts 0.14 fF/um between Metal3 lines 0.31 um apart, so the long
parallel edges cost more than any overlap in the first attempt.

**The first drawing raised the noise figure to 4.50 dB.** With the outputs
already lighter, the noise bench read 4.502 dB at slow_hot against 4.469 dB
for the previous drawing, and the lowest gain fell from 12.20 to 11.93 dB at
typical. We added capacitance by hand to the extracted core in a copy of the
noise deck at slow_hot to find out which nodes matter:

.. list-table::
   :header-rows: 1

   * - capacitance added
     - NF at slow_hot, dB
   * - none
     - 4.5023
   * - 5 fF from each output to vss
     - 4.5020
   * - 5 fF from ``cs_out`` to vss
     - 4.5104
   * - 5 fF from ``cg_out`` to vss
     - 4.5233
   * - 5 fF from each follower gate to vss
     - 4.5334
   * - 2 fF between ``cg_out`` and ``cs_out``
     - 4.5257

The outputs hardly matter, because the followers drive them from a low
impedance. The follower gates load ``cg_out`` through C1, and any coupling
between the two antiphase inputs counts about twice. That drawing had
8.2 and 3.5 fF more on the gates (55.0 and 50.1 fF, from the far gate feeds
over the vdd metal and the gate_p riser under C2), 3.6 fF more between
``cg_out`` and ``cs_out`` (the capacitor plates 0.7 um apart and the ``inn``
run close under C1) and 6.2 fF more on ``cs_out``. C2 now sits 2.3 um further
right, the ``inn`` run lies 16 um below C1, the
gate_p riser crosses the channel clear of C2, the gate lines join the bars on
Metal1, and the vdd plate and strap have slots over the gate bars, bridged
between the units. The gates now carry 48.1 and 46.1 fF against 46.8 and
46.6 fF before.

.. list-table::
   :header-rows: 1

   * - figure
     - previous drawing
     - this drawing
     - command
   * - NF, highest over the band, slow_hot
     - 4.469 dB
     - 4.469 dB
     - ``signoff sim signoff/lna.toml noise --corner slow_hot -j 1 --samples 0``
   * - gain, lowest from 2.4 to 4.5 GHz, typical
     - 12.20 dB
     - 12.29 dB
     - ``signoff sim signoff/lna.toml sparam --corner typical -j 1 --samples 0``
   * - gain at 3.5 GHz, typical
     - 13.69 dB
     - 13.76 dB
     - the same
   * - S11, highest over the band, typical
     - -10.14 dB
     - -10.14 dB
     - the same
   * - mu, lowest, typical
     - 1.198
     - 1.212
     - the same

The copy with the rewired top level passes DRC, LVS and extraction
(``signoff run signoff/core.toml --only drc,lvs,pex``), both planted layout
faults still fail there (``--only faults``), and the farthest N+ point from a
tie stays 12.97 um, outside the buffer (``scripts/tie_distance.py``).

Benches
-------

**Source noise temperature.** ngspice adds a resistor's ``temp`` instance
parameter to 27 C, so a source resistor set to 16.85 C sat at 317 K and the NF
read 0.4 dB low. The noise bench keeps the source resistor noiseless and adds
4kT0R|H|^2 at 290 K in closed form.

**Stability read 0.15.** The current-controlled source of the ideal balun in
the ``sparam`` bench pointed the wrong way, which made the balun deliver power
and S22 exceed 1. With the source reversed mu_min reads 1.49.

**``pi`` in a subcircuit parameter.** The coil model's ``.param`` used ``pi``,
which this ngspice does not define there. The expression now uses the number.

**Function bench at 13.6 CPU minutes.** A 20 ps maximum step held for the whole
run, including 2 us with the tone off, and the tone-on reads were long. The
maximum step is now left to the truncation error, the tone-off reads take the
cheap part of the run, and the tone is on only for the monitor steps while the
detector settles and the four reads that need it. Relaxing ``trtol`` to 20
moved the detector difference by 10%, so the deck keeps the default.

**Cancellation runs took 40 to 90 s each.** The cancellation figure came
from two ``.noise`` runs, and each solved the operating point of the extracted
core by gmin stepping with the default solver (about 21 s each at typical),
which ``.noise`` needs because it refuses KLU. The 80 runs of CI took about 70
CPU minutes. Every CG finger has its drain on ``cg_out`` and its source on
``rfin``, so the CG channel noise is one current between those two nets, and
its input-referred power through either path is the transfer of that current to
the path's output over the source's transfer to the same output. The bench now
gets the four transfers from one four-port ``sp`` run with KLU: the source as
port 1, a 1 Mohm port between ``cg_out`` and ``rfin`` behind 1 uF as the
injected current, and two such ports as probes of the differential output and
of ``cg_out``. A run takes 6 to 10 s. On one mismatch sample at typical it read
5.040%, against 5.043% from the channel term (``idid``) of the two ``.noise``
runs and 5.31% from every generator of the CG fingers, whose induced gate and
gate-resistance noise are cancelled less (``signoff sim signoff/lna.toml cancel
--corner typical``, the old and new decks on the same run folder). The row
judges the channel noise, as its words say. Over 20 samples at typical the
figure reads 4.40 to 5.69%, against 4.67 to 5.95% from every generator, and the
copy without the CS path reads 100% (``make cancel-without-cs``).

**Bus reads drift after the switch closes.** When a precharged 2 pF bus is
connected, the buffer's output step couples back into its high-impedance input
node, which recovers through R_D. Replica and detector see the same kick, so
both are read at the same time after the switch closes and with the same
precharge, and the kick cancels in their difference.

**Stability of the common mode and of the local loops.** The two-port mu
saw only the differential mode. The ``sparam`` bench now also runs a
three-port (the source, and a 50 ohm port on each output behind 10 nF) and
takes it apart into the differential mode (100 ohm) and the common mode
(25 ohm). At typical the differential mu of the three-port, 1.196, agrees with
the balun's two-port, whose common mode is open, to 1e-4, and the common mode
reads 1.247 (``signoff sim signoff/lna.toml sparam --corner typical``). The
``loopgain`` command bench breaks each local loop at one terminal, the CG
drain servo at the core's ``vb_cg`` pin, each regulated cascode at its
cascode's gate, and each bus buffer at the gate of its feedback device, and
combines a voltage and a current injection there (Middlebrook's double
injection), so the bias and the loading stay those of the whole circuit. On the
first run at typical the margins were 74.7 degrees for the servo (unity gain at
0.49 MHz), 66 to 83 degrees for the cascodes and 84 and 104 degrees for the
bus buffers with the switch open and closed into 2 pF.

A first cut broke the cascode loops at the regulating device's gate (``d2``)
and read a loop gain of 42 at -180 degrees: with that gate held, the PMOS load
of the regulator, whose gate is the mirror's, closes a second loop through the
cascode's drain, so the opened circuit is not stable on its own and the margin
means nothing there. Both loops pass through the cascode's gate, which is
where they are broken now. One ``sp`` run with a series and a shunt port at
every break would give both injections of every loop from one operating point,
but ngspice's ``sp`` on the extracted core did not finish 147 frequencies of
ten ports in 10 minutes, against about 2 minutes for the fourteen ``ac`` runs,
so the bench keeps an ``ac`` run for each injection. The row fails on a regulator ten times wider with a
load ten times wider, a slip tried once in a scratch copy (33 degrees at
typical), while a servo OTA without degeneration (51 degrees) and a bus buffer
without its 0.5 pF still pass.

**One cancellation run lost its operating point.** In the CI run of commit
8be2e47, sample 4 of the ``cancel`` bench at fast_cold ended with NaN on every
node: KLU's gmin and source stepping both failed, and so did the transient
operating point. The same deck converged without KLU (36 s against 12 s) and
with KLU at a relative pivot threshold of 1e-2 instead of the default 1e-3
(12 s, the same ratio to 1e-7). The KLU option file now sets ``pivrel=1e-2``
for every deck that uses it; ``signoff sim signoff/lna.toml cancel --corner
fast_cold -j 3`` then gave all 20 samples, 4.06 to 5.30%.
With the redrawn core, the CI run of commit c2e4bd0 lost sample 8 at
fast_cold the same way at 1e-2. It converged at 1e-1 (and without KLU), so
every deck with KLU now pivots at 1e-1, and ``signoff sim signoff/lna.toml
cancel`` at the four corners then gave all 80 samples, 3.51 to 6.26%, in
18.4 CPU minutes.

**A planted fault that gave no value instead of a failure.** In the same CI
run the planted tail-mirror fault left the model bench at fast_cold without a
figure, because the bench took ngspice's "singular matrix" warning during
gmin stepping as fatal, so ``model_gain`` never went from pass to fail. The
bench now fails only on an error line or a missing output file, as the loop
gain bench does. On a patched copy the fault then reads 8.17 dB at slow_hot
(``signoff sim signoff/lna.toml model --corner fast_cold,slow_hot``).

Blocks
------

**Constant-gm currents fell at the slow corners.** R_B is 11% higher at
``res_wcs``, and the first bias was sensitive to supply (about 9% per 10% of
vdd), so the CS current fell 23% at slow_hot and 35% at slow_cold instead of
rising. The new bias removes the supply term (see Corners and mismatch), and
what remains at slow_hot is R_B's own corner.

**Transmission gate dead zone.** At 1.08 V, ss and -20 C, 0.13 um switches
reached 32 kohm near mid-rail. Switches of 0.3 um length gave 3.7 kohm at the
worst point, because the kit's minimum-length devices have the highest
threshold.

**Detector buffer gain 0.44.** The PMOS output device of the unity-gain buffer
was in triode. It was widened and lengthened to 32 um by 1 um.

**Detector tone settling of about 100 ns a time constant.** A 0.25 pF filter
capacitor behind 400 kohm. It was cut to 60 fF.

**Detector pairs at 0.34 uA instead of 0.5 uA.** The bias diode's fingers were
twice as wide as the pair's. The finger widths now match.

**PMOS drain and source swapped in two schematic scripts.** The PMOS symbol has
its source at the top. The scripts place the labels by device type.

**IIP3 test signal.** An ngspice B-source ``v(b)^3`` gave no third-order
products, because the power takes the magnitude of its base. The check deck
writes ``v(b)*v(b)*v(b)``.

Model
-----

**Model bench at 95 s a corner.** Six ``ac`` runs each solved the operating
point again with gmin stepping. One S-parameter run with probe ports gives
every block transfer from one operating point.

**Probe ports moved the bias.** The first probe ports were DC-coupled 1 Mohm
loads, and the one on the CS gate pulled ``vb_cs`` down, which moved the CS
gm3 from -0.18 to -0.056. The probe ports now sit behind 1 uF, and the block
transfers match separate AC runs within 1e-7.

**The CG servo cancels a DC sweep of the input.** The gm3 sweeps hold the bias
nets at the whole circuit's operating point, so the servo can't follow.

**The model agreed with the circuit by construction.** Every parameter and the
reference gain came from one decomposition of the whole circuit at 3.5 GHz,
where the model was then compared (0.005 dB at typical). The parameters now
come from a separate S-parameter run of the core with its bias held, each
block isolated by holding the port ahead of it and driving its input, and are
fitted over 2.4 to 4.5 GHz. The whole circuit has its own AC run, and the
model is compared with it at every 0.1 GHz step of the band.

**Block fits left the model 0.40 dB low.** With RC loads, real transconductances
and G + jwC at ``rfin``, the first fitted model read 0.40 dB under the circuit
at 3.5 GHz and 0.40 dB at worst over the band at typical (``signoff sim
signoff/lna.toml model --corner typical``). The fits showed why: the CS current
lags its gate by 14 degrees at 2.4 GHz and 25 degrees at 4.5 GHz (a 44%
misfit), because it passes the pole of the cascode's source node near 9.4 GHz.
The followers' transfer carried a lead of 2 to 4 degrees from their
gate-source capacitance (7% misfit), and the input conductance rose from 16 to
20 mS across the band (10% misfit). The CS stage now has the cascode pole, the
followers a lead, and the input a lossy branch, and the error fell to
0.001 dB at 3.5 GHz and 0.19 dB at 2.4 GHz. A first try at the input took the
CG drain acting back on ``rfin`` (its output conductance and the 29 fF strip
coupling) as the rising conductance. Its fit needed both terms negative and
left a 3% misfit, against 0.07% for the lossy branch, so it was dropped.

**Model NF 0.27 dB low, then 1.1 dB high at 4.5 GHz.** Referred to their
places through the block runs' transfers, the noise densities gave 2.89 dB at
3.5 GHz against the circuit's 3.17 dB at typical. Moving the noise run from
the blocks with their bias held to the whole circuit, so that the bias's noise
was in, left 2.89 dB. The model's one-way stages were the cause: a current
into ``cg_out`` reached the output through 127 ohm against 153 ohm in the
circuit. Referring the densities through the model's own transfers at 3.5 GHz
calibrated the NF there (3.15 against 3.17 dB), but the records then read
3.78 against 3.51 dB at 2.4 GHz and 4.72 against 3.65 dB at 4.5 GHz. The
model's CG noise cancelled far more deeply at 3.5 GHz than the circuit's (a
transfer of 12.6 against 31.5 ohm at fast_cold), so its density had been
scaled up six times and grew at the band edges. The noise terms now carry the
CG's back conductance from ``cg_out`` to ``rfin`` (1.33 mS and 32 fF at
typical), fitted to the block run, which brings the CG transfers within 3% of
the block runs' at 3.5 GHz at fast_cold. The model's NF is 3.38 against
3.51 dB at 2.4 GHz and 3.81 against 3.65 dB at 4.5 GHz at typical, and 3.97
against 4.11 dB and 4.55 against 4.38 dB at slow_hot (``make
model-records``).

**The detector's run had no settled bias.** With the bias cell feeding the
detector and no core, the CG servo ran to its rail and ngspice reported a
singular matrix in the DC sweep of the pair. The detector run now holds
``ib_det`` at the whole circuit's operating point.

**``ac lin 2`` ran one point.** ``ac lin 2 100k 3.5G`` in ngspice 45 gave one
frequency, so the detector run makes two one-point AC runs and switches the
drive between them with ``alter``.

**Model IIP3 1.3 dB above the two-tone bench.** The model reads +1.80 dBm at
typical against +0.50 dBm from the two-tone transient. Its curvatures come
from DC sweeps. The stage run of the records (``make model-records``) puts the
two-tone stimulus on the whole circuit and compares the IM3 at every stage
node. The circuit's ``rfin`` carries IM3 at -75.9 dBc, which the model's
linear input network leaves out. Less what that brings through each stage, the
CG stage's IM3 agrees with the model within 1.2 dB, while the CS stage's is
8 dB above the model's, and the model's ``outn`` ends 6.3 dB cleaner than the
circuit's. An earlier try added the CG's nonlinear current at ``rfin`` and
moved the model to +4.2 dBm, further away, so that term stays out. Not
mended.

**Icarus 13.** A ``case`` on a string fails at run time, ``$value$plusargs``
does not write into an array element, and an unpacked array can't be a
parameter, so the model uses if/else, scalars and a function for the bilinear
expansion.

**A tail mirror slip does not reach 10 dB at 3.5 GHz.** Even a 1:1 tail
replica leaves 10.9 dB at slow_hot, because the degenerated tails keep part of
their current. The row on the model's own gain therefore reads its lowest gain
over the band, as the ``gain`` row does. With the planted 1:3 ratio the model
reads 9.56 dB and the circuit 9.59 dB at 4.5 GHz at slow_hot (``signoff sim
signoff/lna.toml model --corner slow_hot`` on a patched copy).

**Model bench at 44 to 65 s a corner.** The whole circuit's noise run takes
half of it (31 s without KLU at fast_cold), its AC run 15 s, the block runs
6 s, the DC sweeps 4 s, the detector's run 0.4 s and the model in Icarus about
6 s. The model's 22 band runs took 0.46 s each with a 20 ns window; they now
use the shortest window of whole periods, 10 ns (0.23 s).

Test sequencer and flow
-----------------------

**XSPICE parts lowered trtol for the whole circuit.** With the d_cosim
instance in the function bench, ngspice set trtol to 1 and the run slowed by
the tone's steps. The deck sets ``xtrtol`` back to ngspice's 7.

**A 0 V ammeter in the buffers' supply stopped the first time step.** The
standard-cell buffers were first fed from vdd through a 0 V source, to keep
their current out of the power figure. The extracted core then failed its
first time step. The buffers now have their own source at the supply voltage.

**A std-cell buffer on the clock tripled the iterations.** The tester clock
goes to its bridge through 1 kohm without an input buffer at transistor level,
because a buffer switching every 25 ns tripled the solver's iterations where
the tone is off. The other tester inputs keep their sg13g2_buf_1.

**Function bench at 18 CPU minutes.** With both pair reads at the third valid
cycle, 250 ns apart, the tone stayed on for 310 ns and a run took 18 CPU
minutes at typical. The replica is now read late in its last valid cycle and
the detector in its second, 135 ns apart, so the tone is on for 195 ns and a
run takes 13 CPU minutes. The detector error at typical went from 0.20 dB to
0.009 dB at the same time, with the replica read 190 ns after its select
instead of 150 ns.

**Slack printed as 0.0000.** ``sta::worst_slack_cmd`` returns seconds, so the
nanosecond print rounded every slack to zero. The STA script reads
``worst_slack -max`` and ``-min``, which return ns.

**ABC got a clock period of 0.** The platform takes the period from an SDC
line ``set clk_period``, and the SDC named its variable ``period``. With the
name changed, ABC gets 50000 ps.

**Testbench failures before reset.** The first checks came before reset, when
the outputs are rightly unknown. Reset is now asserted before the first clock
edge.

**Model stage modules not found.** The macro model keeps each stage in its own
file, so the testbench's compile line adds ``-y model -Y .sv``.

Margins and start-up
--------------------

The follower loop, the cascode and the start-up were reworked after the plan's
second review. Figures below are on the schematic from ``make headroom``
(``doc/records/headroom.txt``) unless a bench is named; NF and gain are on the
extracted core.

**The follower loop had no range left.** ``vb_fol`` is the follower replica's
output level plus a follower Vgs, and the replica's pull-up (MPFU) needs about
0.1 V under vdd to stay a current source. At slow_hot ``vb_fol`` sat at 1.077 V
on a 1.08 V supply, so the loop was pinned and ``outp`` was simply vdd - Vgs.
With the loop in range the budget at 1.08 V is
vdd - 0.1 V >= Vgs(follower) + I R(degeneration) + Vdsat(tail) + margin. At ss,
85 C with bcs resistors the terms were 0.74, 0.13 and 0.23 V, 0.12 V more than
the supply allows, and every change that frees room adds tail or follower noise
or output capacitance. Measured on the extracted core at slow_hot (``signoff sim
signoff/lna.toml noise --corner slow_hot -j 2``, and the same netlists in a
scratch deck for the variants), against 4.38 dB before:

1. Twelve follower units a side, tails of 288 um x 0.13 um (twelve fingers a
   unit) and 17 ohm degeneration: the room was there (0.11 V of loop range with
   the tails 10 mV above Vdsat at ss, 85 C, bcs), but NF read 4.61 dB and the
   lowest gain 10.69 dB. On the schematic the same change cost about 0.08 dB,
   because the extracted outputs already carry 135 fF of wiring and each lever
   adds more.
2. The levers apart, each with the new bias and 17 ohm: 0.13 um tails with
   ten followers 4.56 dB, twelve followers with 0.26 um tails 4.52 dB, ten
   followers with 0.26 um tails 4.46 to 4.48 dB. With 21 ohm the last read
   4.42 dB, but the tails sat 4 mV into triode at slow_hot. Each lever frees
   room at about 2 mdB of NF per mV.
3. Noise bought back in the bias: the CG current 15% above what the match
   needs (R_x 16.3 to 18.8 kohm, 1.83 mA) gives 0.045 dB at slow_hot and moves
   S11 at fast_cold from -9.96 to -9.80 dB. A CS current 8% higher would give
   0.076 dB but takes 38 mV from the CS and cascode, which have none to spare
   at ff, 1.08 V, 85 C. A follower current 15% lower frees 30 mV for 0.05 dB
   on the schematic.

Taken: the drawn followers and tails as they were, degeneration cut from 33 to
16.8 ohm (15 um x 0.7 um), R_F from 4.9 to 3.4 kohm so that ``outp`` sits near
0.28 V, and the CG current up 15%. NF at slow_hot is 4.47 dB and the lowest
gain 11.17 dB there (``signoff sim signoff/lna.toml sparam --corner slow_hot
-j 2``). The loop range is 0.10 V at slow_hot and 0.12 V at slow_cold, with
the tails 8 and 23 mV above Vdsat. The aim of 0.1 V at every crossing is missed
at ss, 1.08 V, 85 C with bcs resistors: 0.053 V of range with the tails 1 mV
below Vdsat, the best of the three attempts that keeps NF under 4.5 dB. In 20
mismatch samples the tails reach 7.6 mV below Vdsat at slow_hot and 16 mV at
that crossing, and the loop range falls to 0.075 V at slow_hot, so the margins
here are nominal ones.

**Tail replica at the tails' own Vds.** The replica was a diode, at Vds = Vgs
(0.52 V) while the tails sat near 0.25 V, and its feed was raised to 129 uA to
make up the difference at typical only. It is now a 1:50 slice of one output:
a follower finger (MTC, gate at the follower gate ``vfg``) over three 1.6 um
tail fingers (MRT) and two 0.6 um x 0.7 um resistors that are the
degeneration cut in 25, so body and heads scale alike and the ratio holds at
every corner. MTC is 30% wider than the replica follower because its drain sits
near 0.7 V and not at vdd, and DIBL then lowers its Vgs by the right amount.
The replica's Vds stays within 13 mV of the tails' at every corner and crossing
(``tail_replica_vds_error``). The tail current moves 0.8% over the supply range
at typical (``supply`` bench), and 1.4% at ss, 1.2 V, 27 C with bcs resistors
(``signoff sim benches/crossings.toml supply --corner slow_fast_passives``),
where it moved 3.3% before.

**Tails at 0.13 um drew one length spread.** In the first attempt the
schematic's tail was one 288 um instance, which draws the kit's 2 nm length
mismatch once, a large step at 0.13 um, and the tail margin's sigma was 12 mV.
The schematic now has the tails as the twelve drawn units and the replica as
three instances, as in the layout (sigma 8 mV with 0.13 um tails, 7 mV now).

**The cascode had 4 mV at ff, 1.08 V, 85 C with bcs resistors.** There the
bcs reference raises the CS drop to 0.53 V, while the CS source node ``mid``
was a fixed I R_M near 0.30 V. Lowering ``mid`` for every corner would have cost
0.046 dB of NF at slow_hot on the schematic, where the CS device needs its
0.1 V. ``mid`` now
tracks the supply through a divider: R_U from vdd and R_M to ground at the
cascode replica's source, with MNS sinking 122 uA, so
mid = 0.55 vdd - 0.32 V at typical. At 1.08 V a larger drop (bcs, ff, hot)
takes ``mid`` down with it, and the CS and the cascode share what is left. The
cascode keeps 59 mV at ff, 1.08 V, 85 C (bcs) and 76 mV at ss, 1.08 V, 85 C
(bcs), and in 20 mismatch samples at least 35 and 52 mV. The CS device keeps
42 and 60 mV there, and 88 mV at slow_hot. MNS first mirrored the servo's
10 um x 4 um sink at 0.35 V of Vdsat and ran in triode. It now mirrors a diode
of its own (MND, 40 um x 4 um at 38.75 uA).

**Net figures for CI.** The extracted devices can't be probed, so the
``margins`` bench reads net voltages at the operating point. The loop range
``fol_loop_range_v`` is vdd - ``vb_fol`` itself. The cascode figure
``cascode_vds_v`` is ``cs_out`` less ``xcs_mid``, and its row asks for 0.24 V,
the greatest Vdsat of the cascode over the corners and crossings, so
cascode_vds_v - 0.24 V never exceeds the device's Vds - Vdsat:

.. list-table::
   :header-rows: 1

   * - corner or crossing
     - Vds, V
     - Vdsat, V
     - Vds - Vdsat, V
     - cascode_vds_v - 0.24, V
   * - typical
     - 0.377
     - 0.204
     - 0.173
     - 0.137
   * - slow_hot
     - 0.317
     - 0.210
     - 0.107
     - 0.077
   * - slow_cold
     - 0.346
     - 0.177
     - 0.169
     - 0.106
   * - fast_cold
     - 0.441
     - 0.199
     - 0.241
     - 0.201
   * - ss, 1.32 V, -20 C, wcs
     - 0.460
     - 0.174
     - 0.286
     - 0.220
   * - ff, 1.08 V, 85 C, bcs
     - 0.295
     - 0.236
     - 0.059
     - 0.055
   * - ss, 1.08 V, 85 C, bcs
     - 0.302
     - 0.226
     - 0.076
     - 0.062
   * - ss, 1.2 V, 27 C, bcs
     - 0.373
     - 0.204
     - 0.169
     - 0.133
   * - ff, 1.2 V, 27 C, wcs
     - 0.386
     - 0.198
     - 0.187
     - 0.146

Vds and Vdsat come from ``make headroom`` and, for the three other crossings,
from ``signoff sim benches/crossings.toml headroom --schematic --corner
CROSSING``. A figure from the drain less the gate was tried first: Vgs - Vdsat
of the cascode spans 0.37 to 0.55 V over the same points, so no one offset
holds it to the margin. The extracted core names the cascode's inner nets
``xcs_mid`` and ``xcs_cas_gate`` and the schematic ``xcs.mid`` and
``xcs.cas_gate``. The deck saves both spellings, and ngspice keeps the one that
exists. On both views the figures equal the schematic's device values, as the
extraction adds capacitance only. The bench's five runs take 75 CPU seconds.
With the old R_F and MNS's gate on ground planted together in a scratch copy,
``follower_loop_range`` read 3 mV at slow_hot and ``cascode_saturation``
0.13 V at ff, 1.08 V, 85 C.

**The start-up figure passed with a stage off.** It watched only the supply
current against half its budget. It now takes, from the supply's 90% point, the
last time any of the CG, CS and follower currents (the drops across R_CG, R_CS
and each degeneration resistor) or any of ``vb_cg``, ``vb_cs``, ``vb_cas``,
``vb_tail`` and ``vb_fol`` is more than 5% from its final value, and the time
the supply current passes half its budget for good, whichever is later. A
quantity whose final value lies outside its running window (a CG drop under
0.3 V, for example) fails the run, as does one still moving over the last
tenth of the record. With the old figure the planted fault below reads
0.18 us at typical with 14.1 mA of supply current, and with the new one the
run fails because the CG drop ends at zero.

**``vb_cg`` took 4 us.** With the new figure the CG stage set the start-up at
4.2 us at typical, because the servo's OTA slews ``oa`` from its 2 uA tail into
about 12 pF. A wake-up now adds one mirror finger (7.75 uA) into ``oa`` while
the OTA's cg_dc side carries less than 0.4 uA, which happens only while
``vb_cg`` is far below its level, on a supply ramp or a release of the bias.
On the schematic four fingers overshot ``vb_cg`` by 0.3 V and the OTA took
1.5 us to slew back (2.07 us), and one finger gives 1.66 us. In normal operation the wake-up is off
and draws 1.6 uA.

.. list-table::
   :header-rows: 1

   * - corner
     - start_us, 0.1 us ramp
     - start_us, 100 us ramp
     - set by
   * - typical
     - 1.66
     - 2.00
     - CG current; ``vb_cas`` on the slow ramp
   * - slow_hot
     - 2.09
     - 3.59
     - CG current
   * - slow_cold
     - 2.18
     - 1.68
     - CG current; ``vb_cas``
   * - fast_cold
     - 1.31
     - 2.37
     - CG current; ``vb_cas``

These come from ``signoff sim signoff/lna.toml startup -j 2``, which took
8.3 CPU minutes for the eight runs. ``vb_cas`` follows the supply by design,
so on the slow ramp it settles only as the supply reaches its last few percent.
The deck runs 10 us past the ramp instead of 20 us, and its step limit is 0.1%
of a slow ramp instead of 0.05%, which read the same figures at slow_hot within
1 ns and brought the bench from 11 to 8.3 CPU minutes.

**Planted start-up fault.** ``servo_inputs_swapped`` swaps the OTA's inputs.
The operating point still solves to the right levels, because the balance point
is the same, and the margins bench reads exactly the right figures. From
power-up the loop's positive feedback takes ``vb_cg`` to ground, and the CS
stage, the followers and the bias still draw 14 mA.

**The tail replica fault followed the new replica.** ``tail_mirror_ratio`` now
enters each of MRT's three instances with ten fingers, a 1:5 slice where 1:50 is
meant. The lowest gain falls to 8.36 dB at slow_hot (``sparam``) and the model's
to 8.39 dB (``model``), both on a patched copy.

**The servo's sink fell out of regulation at slow_hot.** The first CI run
with the CG current raised 15% could not read the loop gain of the servo
sink's regulated cascode at slow_hot: it was 0.10 at low frequency. The CG
drain, and with it the servo's target Y, sits at 0.33 V there, while the
regulator held the sink's drain at its own Vgs (0.31 V), so the cascode MNXC
kept 26 mV of Vds and both devices were in triode. Dropping the cascode made
the CG current follow the supply by 5.2 to 5.6%, because the sink then sees
Y's whole swing. The sink now works from less headroom: MNX and MNXD are
100 um x 8 um (weak inversion, Vdsat near 0.1 V), MNXC is 100 um x 1 um and the
regulator MAX 48 um x 0.5 um, which holds the sink's drain at 0.20 V instead of 0.31 V at slow_hot.
The loop reads 81 to 83 degrees at typical, slow_hot and slow_cold, the supply
row 1.71% at typical and 1.5 to 1.95% at the other corners, NF at slow_hot
4.469 dB and S11 at fast_cold -9.84 dB (``signoff sim signoff/lna.toml supply
loopgain noise sparam``, each corner). The CG current at typical is 1.80 mA
against 1.83 mA before, because MNX's drain no longer sits at MNXD's.

**Crossings after the margins work.** ``make crossings`` ran the same benches
again on the reworked bias (``doc/records/crossings.txt``; the function and
detector errors are from the post steps of those runs). The ss crossing with
bcs passives at 1.08 V and 85 C is new.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 1.32 V, -20 C, wcs
     - ff, 1.08 V, 85 C, bcs
     - ss, 1.08 V, 85 C, bcs
     - ss, 1.2 V, 27 C, bcs
     - ff, 1.2 V, 27 C, wcs
   * - gain_min_db (sparam)
     - 12.15
     - 11.37
     - 11.44
     - 12.46
     - 11.88
   * - s11_max_db (sparam)
     - -10.78
     - -9.67
     - -9.77
     - -10.17
     - -10.15
   * - mu_min, mu_cm_min (sparam)
     - 1.18, 1.23
     - 1.21, 1.28
     - 1.20, 1.26
     - 1.21, 1.27
     - 1.19, 1.24
   * - nf_max_db (noise)
     - 3.39
     - 4.30
     - 4.30
     - 3.59
     - 3.84
   * - current_change_pct (supply)
     - 1.45
     - 2.03
     - 2.51
     - 2.03
     - 1.98
   * - start_us, 0.1 and 100 us ramps (startup)
     - 2.18, 1.63
     - 1.50, 1.04
     - 1.49, 4.78
     - 1.47, 1.60
     - 1.89, 2.49
   * - hr_min, V (headroom)
     - 0.034
     - 0.009
     - -0.001
     - 0.019
     - 0.034
   * - fol_loop_range, V (headroom)
     - 0.357
     - 0.154
     - 0.053
     - 0.183
     - 0.328
   * - detector_error_db (detector)
     - 0.40
     - 0.46
     - 0.09
     - 0.04
     - 0.20
   * - gain_db (function)
     - 13.72
     - 12.43
     - 12.55
     - 13.63
     - 13.32
   * - detector_error_db (function)
     - 0.28
     - 0.58
     - 0.29
     - 0.50
     - 0.09
   * - power_mw (function)
     - 17.0
     - 20.7
     - 20.4
     - 21.3
     - 16.9

Every binding row holds at the crossings. The follower tails sat 1 mV below
Vdsat in that run at ss, 1.08 V, 85 C with bcs passives, where the follower loop keeps
0.053 V of range (listed in ``signoff/pending``). The supply row's 3% now holds
at every crossing, 2.5% at worst.

Margins on the redrawn core
---------------------------

The core is being redrawn with designed wiring: the ``rfin`` route at most
0.5 ohm, at most 80 fF of wiring on each output and no strip coupling from
``rfin`` to ``cg_out``. The aims on that core are NF at most 4.2 dB at
slow_hot, a lowest gain of at least 14 dB at typical and mu of at least 1.2 at
every corner, within 22 mW. We sized the circuit for them ahead of the new
drawing, so every figure here comes from an estimate of the redrawn core.

**The estimate.** A scratch copy of ``spice/lna.spice``, not committed, puts
0.5 ohm between the port and the core's ``rfin`` and adds today's extracted
wiring (``signoff extract signoff/lna.toml lna_core``) to the schematic stages
as capacitors. ``cg_out`` gets 26 fF, its 28.9 fF to ``rfin`` left out,
``rfin`` 40 fF and ``cs_out`` 54 fF to quiet nets, and each output 80 fF in
place of 135 fF. Couplings between two signal nets of one stage stay
couplings, and the 95 fF between the cascode's drain and source strips is the
one that matters. The cascode returns the current that reaches its source, so
the same 95 fF to ground read 0.10 dB more NF at slow_hot and 0.34 dB less
gain at typical on attempt 2 below. The wiring of the stages' inner nets
(``mid``, the CS gate, the follower gates and tails) is left out. With it and today's full wiring, the deck read 1.2 dB less gain at
typical than the extracted core, and without it 0.12 dB less (12.07 against
12.20 dB). The schematic's devices already hold about as much capacitance on
those nets as the extracted fingers and their wiring together.

The deck reads NF 0.25 dB higher than the extracted core (4.72 against
4.47 dB at slow_hot with today's wiring and no route), because the schematic's
units have more gate resistance than the extracted fingers. Its changes carry
over: MIM sizes close to those of attempt 1 (the cascode decoupling as one
55 um unit, the CG decoupling as 30 um units and C_in as four 32.5 um units),
patched into a copy of the extracted netlist and run in ngspice, moved NF at
slow_hot by -0.259 dB against -0.269 dB on the deck. The estimates below
therefore add each change on the deck to today's extracted figure (NF 4.47 dB at slow_hot, gain 12.20 dB at typical and 11.13 dB at
slow_hot, mu 1.198 and 1.179). Deck figures come from ``signoff sim
signoff/lna.toml BENCH --corner CORNER --schematic --samples 0 -j 2`` with the
scratch copy, and extracted ones from the same command without
``--schematic`` on the committed files.

**What sets NF at slow_hot.** NF is highest at 4.5 GHz. The shares of the
output noise power there, from the noise bench's generators taken at 4.5 GHz
in a scratch copy of the bench, are:

.. list-table::
   :header-rows: 1

   * - generator
     - today, %
     - attempt 2, %
   * - source
     - 33.5
     - 36.5
   * - followers
     - 16.5
     - 15.4
   * - CS device
     - 10.2
     - 11.6
   * - R_CG
     - 8.4
     - 8.0
   * - follower tails
     - 6.6
     - 6.1
   * - tail degeneration
     - 5.7
     - 5.4
   * - CG device
     - 6.2
     - 4.5
   * - cascode
     - 4.4
     - 3.7
   * - R_CS
     - 3.9
     - 4.0
   * - input coil
     - 3.0
     - 3.3
   * - ``rfin`` route, 0.5 ohm
     - 0.7
     - 0.7

The buffer is the largest part (29%), and its noise falls only with more gain
ahead of it. The tails' share is set by their Vdsat and degeneration drop,
which the follower loop's range and the tail headroom fix (see Margins and
start-up).

**What sets the gain at typical.** The lowest gain is at 4.5 GHz. There the
CG path gives 3.1 at -58 degrees from ``rfin`` to ``cg_out``, the CS path 2.8,
inverted and 57 degrees late, and each follower passes 0.71 (scratch AC deck
at typical, today's circuit). ``cg_out`` is about 300 ohm in parallel with
187 fF at 3.5 GHz, a pole near 2.9 GHz. Of the 187 fF, about 90 fF is the
follower's input through the coupling MIM, about 85 fF the CG devices, R_CG
and the taps, and the rest wiring. ``cs_out`` is 70 ohm with 425 fF, a pole
near 5.3 GHz, and 280 fF of it is the cascode and R_CS. Well above the pole
the CG path's gain is gm_CG/(2 pi f C) whatever R_CG is, and the match fixes
gm_CG, so a lower R_CG with more current raises the pole but not the gain at
4.5 GHz. Taking capacitance off ``cg_out`` with fewer devices also takes gm:
four CG units in place of five read 12.55 against 12.54 dB, and eight
follower units a side 12.60 dB with 0.045 dB more NF. Fewer or narrower
followers also raise their Vgs, and ``vb_fol`` is already only 0.10 V under
vdd at slow_hot (``follower_loop_range``).

What moved both aims was the cascode gate. Its 0.6 pF of local decoupling is
59 ohm at 4.5 GHz, so the gate moved with the signal through the cascode's
Cgs and the 23 fF from ``cs_out``. A 2.4 pF decoupling alone read 0.19 dB less
NF at slow_hot and 0.33 dB more gain at typical. The CG gate's 2.4 pF
(15 ohm at 4.5 GHz) and the CS input coupling C_in, which sets how much of
the input reaches the CS gate, gave smaller steps of the same kind.

**Attempts.** Each row is the deck's figure with the estimate for the redrawn
core in parentheses. Power is the supply current of the ``sparam`` bench's
operating point at 1.2 V, typical.

.. list-table::
   :header-rows: 1

   * - attempt
     - NF slow_hot, dB
     - gain typical, dB
     - gain slow_hot, dB
     - S11 typical, slow_hot, dB
     - mu typical, slow_hot
     - power, mW
   * - today's circuit
     - 4.751 (4.50)
     - 12.54 (12.67)
     - 11.59 (11.64)
     - -10.39, -10.85
     - 1.265, 1.242 (1.246, 1.223)
     - 19.1
   * - 1: decoupling and C_in
     - 4.475 (4.22)
     - 13.31 (13.43)
     - 12.28 (12.33)
     - -10.64, -10.94
     - 1.263, 1.241
     - 19.1
   * - 2: and the CS stage at 7.1 mA
     - 4.380 (4.13)
     - 13.06 (13.18)
     - 12.05 (12.11)
     - -10.77, -11.03
     - 1.264, 1.242 (1.245, 1.223)
     - 20.5
   * - 3: and a smaller buffer
     - 4.478 (4.23)
     - 13.20 (13.32)
     - 12.15 (12.20)
     - -10.75, -10.98
     - 1.267, 1.243
     - 19.0

1. The cascode gate's decoupling from 0.6 to 4.6 pF (four 27.5 um units), the
   CG gate's from 2.4 to 5.5 pF (four 30 um units) and C_in from 4.6 to 6.9 pF
   (six 27.5 um units). No current changes. The kit's MIM generator stops at
   30 um, so each is a set of units.
2. The CS current from 6.0 to 7.1 mA (the replica feed MPCS from 19 to 22
   fingers), R_CS from five to six R_CG units (66.5 ohm) so that its drop and
   the cancellation stay, and the cascode from six to eight units. With 7.3 mA
   and seven cascode units NF read 4.335 dB, but at ff, 1.08 V, 85 C with bcs
   passives the cascode kept 50 mV and the CS device 26 mV above Vdsat. Eight
   units fill four rows of the drawn grid and leave 59 and 46 mV (``make
   headroom``), against 59 and 42 mV before. Forty-eight CS units at the same
   density (7.2 mA, R_CS 66.5 ohm) read 0.14 dB more NF on today's circuit,
   because their gate capacitance loads ``rfin``.
3. On attempt 2, followers of eight units and tails of ten a side with 12.5 um
   of degeneration, the buffer scaled at its own densities. The gain rose
   0.14 dB and NF 0.10 dB, which misses the NF aim. With C_in at seven units
   and the cascode decoupling at six as well, it read 13.29 dB and 4.446 dB.
   Not taken.

Attempt 2 is the circuit now in the schematics. Its figures at every corner
on the deck:

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - nf_max_db
     - 3.642
     - 4.380
     - 3.338
     - 3.149
   * - gain_min_db
     - 13.06
     - 12.05
     - 12.75
     - 13.73
   * - s11_max_db
     - -10.77
     - -11.03
     - -11.17
     - -10.46
   * - mu_min
     - 1.264
     - 1.242
     - 1.242
     - 1.283
   * - mu_cm_min
     - 1.321
     - 1.289
     - 1.291
     - 1.350
   * - supply_ma
     - 17.06
     - 15.77
     - 13.55
     - 18.49

The NF aim is met in the estimate (4.13 dB), and mu holds 1.2 with about
0.02 to spare (1.223 at slow_hot). The gain aim of 14 dB at typical is missed
after the three attempts, with 13.43 dB at best (attempt 1) and 13.18 dB in
attempt 2. The schematic without any wiring reads 14.12 dB (``signoff sim
signoff/lna.toml model --corner typical --schematic``, the circuit's gain at
4.5 GHz), so the budgeted wiring alone costs about 1 dB. Reaching 14 dB would
take ``cg_out`` down to about 140 fF, and its largest part, the follower's
input, is held by the follower loop's range.

The other rows on attempt 2 hold: the margins bench at every corner
(``follower_loop_range`` 0.102 V and ``cascode_saturation`` 0.289 V at
their tightest), the cancellation ratio 5.2 to 5.9% at typical and 6.5 to
7.1% at slow_hot (three mismatch samples each, schematic), the least loop
phase margin 66.7 degrees at typical and 70.4 at slow_cold, start-up in
2.08 us at typical, the model within 0.074 dB over the band at typical, the
supply row at 1.25% and IIP3 at -1.24 dBm (``twotone`` on the deck). The
tail mirror fault still fails the gain row, at 9.69 dB at slow_hot on the
deck, closer to 10 dB than before.

**Sizes the drawing must follow.**

.. list-table::
   :header-rows: 1

   * - device
     - before
     - now
     - layout script
   * - C_in (``lna_cs`` C1)
     - four 27.5 um MIM units
     - six 27.5 um units
     - ``cs_stage.tcl``, part ``c1`` (``nx 2 ny 2``)
   * - cascode gate decoupling (``lna_cs`` C2)
     - one 20 um MIM
     - four 27.5 um units
     - ``cs_stage.tcl``, part ``c2`` (``w 20 l 20``)
   * - cascode (``lna_cs`` M3, M4)
     - six units, three rows of eight
     - eight units, four rows
     - ``cs_stage.tcl``, ``cascode_rows``
   * - R_CS (``lna_cs`` R3)
     - five units of 4 um x 5.88 um
     - six units
     - ``cg_stage.tcl``, ``load_row`` ``order``
   * - CG gate decoupling (``lna_cg`` C1)
     - four 20 um MIM units
     - four 30 um units
     - ``cg_stage.tcl``, ``decap`` and its ``cx``, ``cy``

C_in and the CG decoupling were left at four 27.5 um and four 20 um units
when the drawing followed, because the stages' outlines could not take them
(The core as a hard macro, below). The bias's MPCS and MPCSC (22 fingers) are
schematic only. They must land with the drawn R_CS and cascode, because 7.1 mA through today's drawn
80 ohm leaves ``cascode_saturation_hot_low`` at 0.240 V against its 0.24 V
(``signoff sim signoff/lna.toml margins --corner fast_cold`` on today's
layout). The MIM bottom plates and the extra cascode row add wiring that the
estimate does not hold.

The core as a hard macro
------------------------

The redrawn core keeps the ring of the previous drawing, 270 by 174 um
(47,007 um^2), and the stages' places except the buffer's, which now sits
under the load row at the right edge. The pins follow a macro's order:
``rfin`` on TopMetal2 at the left edge between two TopMetal2 ``vss`` pins,
``outp`` and ``outn`` on Metal4 at the right edge between ``vss`` pieces and
with the buffer's thin shield between them, the six bias pins together on the
bottom edge, then a ``vss`` pin, then the three monitor pins, and ``vdd`` as a
TopMetal1 strap along the top edge. An NWell ring on ``vdd`` runs inside the
substrate tie ring, around every device of the core. The stages' matching is
in their own notes above: the follower pair and its tails are common-centroid
in both directions with dummies, and the load row is interdigitated with a
dummy at each end.

**Route resistance.** Every wire and via array that the scripts draw on
``rfin``, ``cg_out``, ``cs_out``, the outputs and the supply returns is entered
in the route book (``layout/routes.tcl``) as it is drawn, with its share of
the route's current, and ``make layout`` writes the sums as parameters that
``spice/lna.spice`` and ``benches/core_sparam.sp`` put at the core's pins, so
every bench sees them. The input's signal and the CG current pass the feed
and the CG branch, so ``rfin`` takes those two in series (the CS branch only
feeds C_in). A supply takes the worse of its two stage returns for the whole
current, and an output the path from its pin to the follower sources. The
path from the followers to the tails carries their DC current but no output
signal, so it is booked apart (``outp_tail``, ``outn_tail``). At the kit's
target values the sums are 0.521 ohm on ``rfin``, 2.18 ohm on each output,
0.508 ohm on ``vdd`` and 0.424 ohm on ``vss``. ``cg_out`` and ``cs_out`` run
between devices inside the core, where no resistor of the level above can
stand, so their sums are only tabulated.

The sums were checked once against a resistance extraction of the core read
net by net from the pin (``make route-check``): ``rfin`` reads 0.550 ohm to
the CG sources alone against the book's 0.521, and 0.237 ohm to every
terminal shorted together against 0.230; ``outp`` and ``outn`` read 2.19 and
2.13 ohm against 2.18. The supply nets of that extraction are not comparable,
because their terminals include every device's bulk. CI keeps the
capacitance-only extraction.

**Current density and drop.** ``make route-table`` takes each piece's width
or cuts from the book and the stage currents from ``make headroom``. At the
larger of the fast_cold and ff, 1.08 V, 85 C currents every piece is within
80% of the kit's limit; the tightest are the CS stage's output bus (0.93 of
the allowance), the buffer's source straps and tail trunks (0.90) and the
nine-cut Via3 and Via4 arrays of the buffer's common-centroid crossings
(0.73). At slow_hot, with the kit's maximum sheet and cut resistances at
85 C, the returns drop 1.8 mV (load row ``vdd``), 3.9 mV (buffer ``vdd``),
2.1 mV (CS ``vss``) and 4.9 mV (buffer ``vss``), within 5 mV. Paths inside the
core drop more, and no bench sees it: 20 mV from R_CS to the cascode's drain,
16 mV on ``cg_out`` to the CG drain, and 21 mV and 35 mV from the followers to
the tails of ``outp`` and ``outn``, through the crossings' nine-cut arrays.
The last two take that much from the tails' Vds, whose margin over Vdsat on
the schematic is 10 mV at slow_hot (``make headroom``), so the tails of the
drawn core are likely in triode there.

**Wiring capacitance.** Extracted wiring per net, from ``signoff extract
signoff/core.toml lna_core`` summed per net (``scripts/net_capacitance.py``),
at commit 8be2e47 and now:

==========  ======  =====  ====================================================
net         before  now    largest parts now
==========  ======  =====  ====================================================
``rfin``    80.8    89.8   vss 37.6, ``cg_out`` 29.0, CS gate 11.9
``cg_out``  54.9    57.0   ``rfin`` 29.0, vss 13.9, CG gate 7.5
``cs_out``  155.9   188.6  cascode source 100.5, vss 43.4, cascode gate 31.7
``outp``    136.7   131.4  tail 52.6, vdd 35.5, ``vb_tail`` 19.6
``outn``    134.9   127.4  tail 51.5, vdd 35.2, ``vb_tail`` 19.6
==========  ======  =====  ====================================================

Most of the coupling from ``rfin`` to ``cg_out`` and of each output's wiring
is inside the shared units, which the redrawing kept. ``rfin`` carries more
than before because the stages' rfin plates were widened for resistance and
the TopMetal2 feed adds about 18 fF. ``cs_out`` grew with the eighth cascode
unit.

**Attempts at the margins as drawn.** The aims are NF at most 4.2 dB at
slow_hot and a lowest gain of 14 dB at typical, with the route resistances
in, within 22 mW, and mu at least 1.2 at every corner. Each figure below is
from ``signoff sim signoff/lna.toml noise --corner slow_hot --samples 0`` and
``sparam`` at typical.

1. The new top level with the circuit of the previous release: NF 4.675 dB at
   slow_hot, over the 4.5 dB row, and 11.82 dB of gain at typical. Zeroing one
   route at a time showed 0.11 dB from the 0.33 ohm CS return, which
   degenerates the CS device and shifts its bias against the bias cell's
   ground, 0.09 dB from the 0.52 ohm ``rfin`` route and nothing measurable
   from 0.23 ohm on ``vdd``.
2. The circuit of the margins notes above without its larger C_in and CG
   decoupling, which the stages' outlines could not take: the CS at 7.1 mA
   (as the margins notes estimated it; the headroom record reads 6.68 mA at
   typical on the schematic and the ``supply`` bench 6.67 mA extracted)
   with an eight-unit cascode and six R_CS units, 4.6 pF on the cascode gate
   drawn as a 2 by 2 array below the buffer, and the CS return redrawn to
   0.145 ohm. With a stub for the buffer's routes NF read 4.402 dB.
3. With the redrawn buffer and its routes: NF 4.482 dB at slow_hot (4.396 dB
   if ``vss`` took the CS's own return), the lowest gain 11.95 dB at typical
   and 10.96 dB at slow_hot, S11 at most -10.80 dB, mu at least 1.237 at every
   corner and 16.4 mA at typical (``signoff sim signoff/lna.toml sparam noise
   margins supply -j 6 --samples 0`` at the four corners, commit 13c1fe6).

The mu aim is met. The NF aim of 4.2 dB and the gain aim of 14 dB are missed
after these three attempts and stay in ``signoff/pending`` with these
figures, and the 4.5 dB row holds with 0.018 dB to spare. The gain fell
rather than rose: the budget of the margins notes assumed 80 fF on each
output and no route resistance, and the drawing carries about 130 fF and the
routes above.

Settled test mode
-----------------

The runs below are on the detector and bus alone (``signoff sim
signoff/lna.toml detector --corner CORNER --at tone_ns=250``, which keeps the
tone on for 250 ns and takes the final reading from its last 20 ns) unless a
scratch deck is named. Figures of the finished circuit are from commit
3573e57.

**The detector was still falling when it was read.** The load node of each
half was R_D (350 kohm) against about 185 fF: the 60 fF filter capacitor behind
50 kohm, the bus buffer's 20 um x 1 um input device, the cascode's drain and
R_D's own 33 fF. An AC run of the detector alone at typical (scratch deck, a
current into the load node) put its pole at 2.5 MHz, a 63 ns time constant, so
a read 195 ns after the tone starts was 0.7 mV short of a 19.8 mV signal, and
the old readout constants (n = 1.43, k = 0.692, G = 0.943) had been fitted to
that short read. The fix is in the circuit. Attempts, in order:

1. Filter capacitor and its resistor removed, buffer input pair 5 um x 1 um.
   The pole moved to 5.5 MHz (29 ns), and the load node settled to 0.1 dB in
   about 70 ns at typical. The replica then moved by 1.3 mV about 50 ns after
   the tone started (scratch deck, bus switch open), because the tone's step
   on each buffer's tail node reached ``vbias`` through the 600 um tails'
   drain overlap, and ``vbias`` sets both pairs' currents.
2. Long tails for less overlap. With 60 um x 3 um tails (16 uA, scratch
   deck) the replica's move fell to 0.3 mV. With 120 um x 3 um (31 uA) in the
   bench the reading through the bus was still 0.29 mV
   (1.5%) short 100 ns after the tone started at typical: the buffer's closed
   loop into the 2 pF bus (11 MHz) and R_D's own capacitance were now the slow
   parts.
3. R_D halved to 175 kohm with twice the pair current (two 5 um fingers a
   device, 52 fF coupling), which keeps the 0.35 V drop and puts k near 0.74.
   The load node's pole went to 26 MHz, and the bus reading settled to 0.1 dB
   in 68 ns at typical and 93 ns at slow_hot. Tails of 240 um x 3 um for a
   faster bus made it worse, 74 ns at typical, with the replica 0.16 mV off
   100 ns after the tone: the long tails put 22 pF of gate on ``vbias``, so
   the overlap charge that reached it decayed with a 75 ns time constant.
4. The tails on their own bias (R_TB 190 kohm into a diode of 1/15 of a tail),
   so no node that carries the signal touches ``vbias``. The bus reading now
   settles to 0.1 dB in 40 ns at typical, 59 ns at slow_hot, 44 ns at
   slow_cold and 31 ns at fast_cold, and the replica stays within 7 uV from
   100 ns after the tone starts.

The row ``detector_settle`` holds the settle at 100 ns, where the datasheet's
read window opens, which is tighter than the 200 ns first asked for. Moving the
common mode that the bench drives into the detector from 0.41 V to 0.36 V and
0.46 V (``--at common=0.36,0.46`` at typical) changed no constant in its fourth
digit and the readout by 0.001 dB, because the detector is AC-coupled.

**Bus buffer phase margin.** The buffers' loop was opened at the feedback
gate (Middlebrook voltage injection, scratch AC deck with the bias, detector
and bus cell) with the bus switch open and closed into 2 pF. The first cut had
93 and 106 degrees at typical. The new buffers have 81 and 92 degrees at
typical, 81 and 98 at slow_hot, 82 and 93 at slow_cold, and 82 and 89 at
fast_cold, with a DC loop gain of about 19. The closed switch gives 14 to
24 MHz of bandwidth into the bus.

**The tester's hold capacitor emptied the bus.** With the new buffers the
held tone-off levels came out at 0.72 V instead of 0.83 V. The bench's 1 pF
hold capacitor was switched straight onto the 2 pF bus for 20 ns, took a third
of its charge and was not refilled in time. The sampler in
``benches/tester_hold.inc`` now has a buffered input, as a tester's has.

**A mismatch sample missed the tone.** In ``make detector-mismatch``, one of
the 20 fast_cold samples read the same detector level with the tone on as
with it off, and its measured gain was -58 dB. The simulator had taken 1 ns
steps on the whole-ns grid that the tester's corners set, and 3.5 GHz is 3.5
periods a nanosecond, so every time point fell on a zero crossing of the tone
and the truncation error never saw it. A pure RC fed by the same source shows
it too (6.4 mV instead of 25 mV). Both tone benches now have a dummy source
whose corners put time points on the tone's first peaks, after which the
circuit's own truncation error keeps about 60 points a nanosecond. The same
sample then read 13.716 dB.

**Constants from a settled detector.** ``scripts/detector_post.py`` takes k
from the gate and output amplitudes over the last 20 ns, n from the load
node's dV and drop, and G as the factor that the buffers put on the ratio
dV/drop that the readout takes from the bus. That G counts their small-signal
gain (0.935 at typical) and their offset on the replica's level (9 mV of a
0.35 V drop at typical, 16 mV of 0.26 V at slow_cold). With these three the
readout is exact at the run's amplitude. At typical they are n = 1.394,
k = 0.739 and G = 0.915, now the readout's fixed values.

**Readout error over the corners.** With the typical constants the detector
alone reads 0.57 dB high at slow_hot, 0.44 dB high at slow_cold and 0.58 dB low
at fast_cold, because n follows temperature and process and k follows the MIM
corner. In the whole circuit the port term adds to it: the ``test_mode`` row reads
0.27 dB at typical, 0.64 dB at slow_hot, 0.33 dB at slow_cold and 1.15 dB at
fast_cold in the CI run of commit 8be2e47.

**Function bench CPU.** Keeping the first cut's procedure with the tone on
until a settled detector read would have cost more than the 45 CPU minutes that
the four corners may take. The first pass is now two loads, five sources read
550 ns after their selects (settle 8) and the CG monitor alone at 950 ns
(settle 16), which saves 1.25 us of simulated time, and the tone starts just
after the replica's tone-on read, so it is on for 120 ns up to the detector's
read. A run at typical took 576 s alone (the first cut 705 s). In the CI run of
commit 8be2e47 the four corners took 37 CPU minutes together.
