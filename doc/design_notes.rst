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

**Bus reads drift after the switch closes.** When a precharged 2 pF bus is
connected, the buffer's output step couples back into its high-impedance input
node, which recovers through R_D. Replica and detector see the same kick, so
both are read at the same time after the switch closes and with the same
precharge, and the kick cancels in their difference.

Blocks
------

**Constant-gm currents fall at the slow corners.** R_B is 11% higher at
``res_wcs``, and the core is sensitive to supply (about 9% per 10% of vdd), so
the CS current falls 23% at slow_hot and 35% at slow_cold instead of rising.
Open for the corner work.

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
