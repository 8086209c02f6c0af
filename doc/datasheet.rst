hone-rx wideband noise-cancelling LNA
=====================================

hone-rx is a low-noise amplifier for 2.4 to 4.5 GHz, delivered as a hard macro
on IHP SG13G2 with sg13_lv devices and one 1.2 V supply. It matches a 50 ohm
port and drives the differential input of a mixer (150 fF per side).

Design
------

A common-gate (CG) device biased at gm near 1/50 ohm sets the input match.
A cascoded common-source (CS) stage takes the same input through a coupling
capacitor. The CG device's channel noise appears at the CG and CS outputs in
phase, while the signal appears in antiphase, so the differential output adds
the signal and cancels that noise when gm_CS R_CS equals gm_CG R_CG. With
R_CG = 400 ohm and R_CS = 66.5 ohm the CS device runs at six times the CG
device's gm. Two source followers (3.5 mA each) drive the mixer. A shunt coil
of 2.5 nH at the input (a lumped model with Q of 9.3 to 10, off the macro)
carries the CG current to ground and tunes out the input capacitance.

A constant-gm reference with regulated cascodes sets every current, so the
CG gm follows the rppd resistor rather than the supply. An OTA holds the CG
drain at a copy of its load drop, and replicas set the CS, cascode, follower
and tail biases. The core currents move by 1.2% over 1.08 to 1.32 V at
typical.

A square-law detector on the outputs and its zero-input replica let a
production tester read the gain through the analog test bus `atb`, stepped by
the on-chip test sequencer.

=========================  ==============================================
block                      contents
=========================  ==============================================
CG stage                   5 units of 10 fingers (2 um x 0.13 um), R_CG 400 ohm, 1.8 mA
CS stage                   40 units of 5 fingers, cascode, R_CS 66.5 ohm, 6.7 mA
buffer                     two source followers of 10 units, degenerated tails
bias                       constant gm, start-up, CG drain servo, replicas
detector                   weak-inversion pair and replica, bus buffers
test bus                   six transmission gates gated by ``ten``
test sequencer             scan-loaded register, 20 MHz tester clock
=========================  ==============================================

Ports
-----

=============  =========  ===============================================
port           direction  description
=============  =========  ===============================================
``rfin``       in         RF input, 50 ohm, DC at ground through the input coil
``outp/outn``  out        differential output, to an AC-coupled mixer of 150 fF per side (DC level set by the followers)
``atb``        out        analog test bus, high impedance while ``ten`` is low
``clk``        in         tester clock of the test sequencer, 20 MHz
``rst_n``      in         sequencer reset, active low, held by the tester through power-up
``scan_en``    in         scan shift enable
``scan_in``    in         scan data, shifted on the rising edge of ``clk``
``scan_out``   out        last bit of the scan register
``valid``      out        high while the selected source may be sampled on ``atb``
``vdd/vss``    supply     1.08 to 1.32 V
=============  =========  ===============================================

Inside the macro the sequencer drives the test bus selects ``tsel[5:0]`` and
its enable ``ten`` through standard-cell buffers.

Operating conditions
--------------------

=====================  ===================================================
condition              range
=====================  ===================================================
supply                 1.08 to 1.32 V
temperature            -20 to 85 C
band                   2.4 to 4.5 GHz
source                 50 ohm
load                   150 fF per output, differential
=====================  ===================================================

The binding rows are simulated at four corners: typical (tt, 1.2 V, 27 C),
slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and fast_cold (ff,
1.32 V, -20 C), with worst-case passives at the slow corners and best-case at
the fast one. IIP3, power, the noise figure at 3.5 GHz and the supply
sensitivity are simulated at typical only, and the results table says so.

Results
-------

Every figure below comes from ``signoff run signoff/lna.toml`` (and
``signoff/core.toml`` for the core alone) in the CI run of commit 6d1ecd0 on a
clean clone, 2026-12-25, where both configurations ended SIGNOFF PASS. The
"source" column says what was simulated: "extracted" is the whole circuit with
the core extracted from its layout (C only) and its route resistances at its
pins, and the bias, detector and test bus as schematics; "schematic" is a
block on its own schematic; "model" is the real-number model with parameters
from block runs of the extracted circuit; "logic" is the sequencer's RTL or its
routed netlist. Typical is tt, 1.2 V, 27 C. The least and greatest are over
the four corners (and over 20 mismatch samples where stated). The model's
noise figure and IIP3 beside the circuit's are in the model notes.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 12 24

   * - figure
     - typical
     - least
     - greatest
     - source
     - limit
   * - gain, lowest from 2.4 to 4.5 GHz (dB)
     - 11.95
     - 10.97
     - 12.59
     - extracted
     - at least 10; stretch 14 at typical, missed
   * - noise figure, highest over the band (dB)
     - 3.72
     - 3.18
     - 4.48
     - extracted
     - at most 4.5
   * - noise figure at 3.5 GHz (dB)
     - 3.27
     -
     -
     - extracted
     - stretch: at most 3.5 at typical
   * - S11, highest over the band (dB)
     - -10.90
     - -10.90
     - -10.80
     - extracted
     - at most -8
   * - stability, lowest mu from 0.1 to 20 GHz
     - 1.257
     - 1.237
     - 1.274
     - extracted
     - at least 1
   * - common-mode mu, three-port, 0.1 to 20 GHz
     - 1.312
     - 1.283
     - 1.338
     - extracted
     - at least 1 (own row)
   * - CG noise with the CS path over the CG path alone, 3.5 GHz, 20 samples a corner (%)
     - 4.04 to 5.68
     - 3.51
     - 6.26
     - extracted
     - at most 30
   * - IIP3, two tones at 3.50 and 3.52 GHz (dBm)
     - -0.9
     -
     -
     - extracted
     - at least -12, typical
   * - power, test mode on (mW)
     - 19.66
     -
     -
     - extracted
     - at most 22, typical
   * - gain in transient at 3.5 GHz, -30 dBm, sequencer running (dB)
     - 13.21
     - 12.36
     - 13.72
     - extracted
     - at least 10
   * - test-mode gain error, detector against transient (dB)
     - 0.13
     - 0.13
     - 0.99
     - extracted
     - at most 2
   * - test-mode gain error, detector and bus alone, 20 samples (dB)
     - 0.02 to 0.78
     -
     -
     - schematic
     - at most 2 (own row)
   * - detector settle to 0.1 dB after the tone starts (ns)
     - 40
     - 30
     - 58
     - schematic
     - at most 100 (own row)
   * - start-up until every stage current and bias net settles, 0.1 and 100 us ramps (us)
     - 1.66, 2.08
     - 1.31
     - 2.44
     - extracted
     - at most 10
   * - loop phase margin, servo, cascodes and bus buffers (degrees)
     - 66.7
     - 63.7
     - 75.6
     - extracted
     - at least 45 (own row)
   * - core current change over 1.08 to 1.32 V (%)
     - 1.18
     -
     -
     - extracted
     - at most 3 (own row)
   * - model gain at 3.5 GHz against the circuit's (dB)
     - 0.022
     - 0.012
     - 0.041
     - model
     - at most 1
   * - model gain error over the band against the circuit's (dB)
     - 0.17
     - 0.15
     - 0.18
     - model
     - at most 1 (own row)
   * - model's lowest gain over the band (dB)
     - 11.83
     - 10.83
     - 12.46
     - model
     - at least 10 (own row)
   * - core gain alone, lowest over the band (dB)
     - 12.04
     - 11.06
     - 12.66
     - extracted
     - at least 10
   * - farthest point of an N+ area from a substrate tie (um)
     - 13.54
     -
     -
     - layout
     - at most 20 (own row)
   * - sequencer testbench failures, reset unknowns
     - 0, 0
     -
     -
     - logic
     - 0
   * - routing violations; worst slack, slow and fast, 5% derate (ns)
     - 0; 0.36, 0.09
     -
     -
     - logic
     - 0; at least 0

Curves
------

.. image:: lna_curves.png

Gain, S11 and noise figure against frequency at the four corners, extracted
core with its route resistances (``make plots``: ``scripts/plot_curves.py`` runs ``signoff sim
signoff/lna.toml sparam`` and ``noise`` at each corner).

.. image:: lna_detector.png

Detector readout against the output amplitude, with the input power that gives
it at the typical transient gain of 13.2 dB, detector and bus alone at typical
without mismatch (``scripts/plot_detector.py`` runs ``signoff sim
signoff/lna.toml detector --at swing_mv=...``). The readout is within 0.05 dB
from -43 to -26 dBm and reads 0.24 dB high at -19 dBm, where the pair leaves
its square law. The tester applies -30 dBm.

Test mode
---------

The tester reads the gain of the macro at -30 dBm and 3.5 GHz through the
analog test bus. It clocks the test sequencer at 20 MHz, loads a 15-bit scan
word, and samples ``atb`` while ``valid`` is high. ``atb`` carries the
tester's own load (2 pF in the benches), which the tester precharges before
each select rises.

The procedure is four scan loads after reset. Reset (``rst_n`` low) is held
through power-up and then released. Each sample is taken at a rising clock
edge while ``valid`` is high.

====  ========  ===============================  ======  ==========================  ===========================
load  word      sources                          settle  sampled after the select    ``atb`` precharged to
====  ========  ===============================  ======  ==========================  ===========================
1     0x423B    replica, detector, CS, buffer    8       550 ns (end of the third    0 V, in each dead cycle
                and bias monitors                        valid cycle)
2     0x4404    CG monitor                       16      950 ns (end of the third    0 V
                                                         valid cycle)
3     0x4003    replica, detector                0       replica 190 ns, detector    the source's level from
                                                         115 ns                      load 1
4     0x4003    replica, detector                0       as in load 3                as in load 3
====  ========  ===============================  ======  ==========================  ===========================

Loads 1 and 2 give the bias monitors and the tone-off levels of the replica
and the detector, which the tester holds for the precharge of loads 3 and 4.
Loads 3 and 4 give ``V_rep,off`` and ``V_det,off`` with no tone, and
``V_rep,on`` and ``V_det,on`` with the tone. Both read each source at the same
point after its select, so the switch kick is the same in both and cancels.

The tone may start at any time before the detector's tone-on sample, provided
these windows are kept:

==========================  =================================================
sample of load 4            valid when
==========================  =================================================
detector                    100 ns or more after the tone starts, for as long
                            as the tone stays on
replica                     before the tone starts, or 100 ns or more after
==========================  =================================================

The detector's reading settles within 0.1 dB of its final value in 31 to 59 ns
after the tone starts over the four corners (``signoff sim signoff/lna.toml
detector --at tone_ns=250`` at each corner), and from 100 ns on the replica
stays within 10 uV of its tone-off level. In the benches the tone starts 5 ns
before the detector's select rises in load 4, after the replica's sample, and
the detector is sampled 120 ns after the tone starts.

The readout (``scripts/detector_readout.py``) turns the four readings, the
supply and the die temperature into the output amplitude and the gain:

.. code-block:: text

   dV = (V_rep,on - V_det,on) - (V_rep,off - V_det,off)
   Vp = 4 n (kT/q) / k * sqrt(dV / (G (vdd - V_rep,on)))

with the detector pair's slope factor n = 1.394, the coupling ratio
k = 0.739 and the bus buffers' gain G = 0.915, all fixed. They are the
typical values of a settled detector, and G also carries the buffers' offset
on the replica's level. The die temperature enters through kT/q. The tester
gives it in degrees Celsius (``--temperature``), from its own chuck, because
the macro has no temperature sensor. The three constants move over the
corners as follows (detector and bus alone, a 48.5 mV amplitude, the ``detector`` bench's
250 ns tone in the CI run of commit 8be2e47):

==============================  =======  ========  =========  =========
constant                        typical  slow_hot  slow_cold  fast_cold
==============================  =======  ========  =========  =========
slope factor n                  1.394    1.353     1.335      1.433
coupling ratio k                0.739    0.762     0.762      0.712
buffer gain G                   0.915    0.924     0.874      0.913
readout with typical constants  0.00     +0.57     +0.44      -0.58
against the true gain (dB)
==============================  =======  ========  =========  =========

The settle count of loads 1 and 2 must let each source settle the bus to well
under 1 mV. With 2 pF on ``atb`` that takes 550 ns for the replica, the
detector and the CS, buffer and bias monitors, and about 1 us for the CG
monitor, whose bus charge the CG servo must recover. A heavier tester load
needs a longer count, roughly in proportion to the load, and has not been
simulated beyond 2 pF.

Test sequencer
--------------

The scan register is shifted on the rising edge of ``clk`` while ``scan_en``
is high, bit 0 first, so the run bit is the last one in. ``scan_out`` is bit 0,
so the next word pushes the previous one out in the order it went in.

=======  ========  ==========================================================
bits     field     meaning
=======  ========  ==========================================================
5:0      mask      sources to read: bit 0 replica, 1 detector, 2 CG monitor, 3 CS monitor, 4 buffer monitor, 5 bias monitor
13:6     settle    clock cycles from a select rising to ``valid`` rising (0 raises both together)
14       run       start a pass when the load ends
=======  ========  ==========================================================

On the first rising edge after ``scan_en`` falls, with run set and a mask that
is not empty, ``ten`` goes high and the masked sources are visited in bit
order. Each source takes settle + 5 cycles: a dead cycle with every select
low, so that two sources never share the bus, then its select for settle + 4
cycles, the last four with ``valid`` high. ``ten`` falls at the end of the last
window and stays low until a new load sets run. Raising ``scan_en`` ends a pass
on the next clock edge, and a reset ends it at once. The tester must shift all
15 bits of a word, because a load cut short leaves a partly shifted word whose
run bit is the last bit shifted in.

The sequencer is routed by the kit's stock OpenROAD flow and timed at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate. The
tester budgets are 10 ns of the 50 ns period for the tester's own paths on
every input and output, and 1 ns of hold on the inputs.

Layout
------

.. image:: lna_core_layout.png

The drawn core, 270 by 174 um (47,007 um^2), rendered from its GDS by
``make layout-png``. ``rfin`` enters on TopMetal2 at the left edge between two
``vss`` pins, the outputs leave on Metal4 at the right edge between ``vss``
pieces, the bias and monitor pins sit on the bottom edge with a ``vss`` pin
between the two groups, and ``vdd`` is the TopMetal1 strap along the top. The
CS stage is at the lower left with the CG stage over it, the load row at the
top middle, the buffer at the right and the cascode gate's 4.6 pF below it.

The core (CG stage, CS stage, load row and buffer, with their rppd resistors
and cap_cmim capacitors) is drawn by the Magic script ``layout/lna_core.tcl``
with the kit's device generators. Every RF transistor is an instance of one
10 um unit of five 2 um fingers. The load resistor units are interdigitated
with a dummy at each end, the follower pair and its tails are common-centroid
in both directions with dummies, a substrate tie ring and tie rows keep every
N+ area within 13.54 um of a tie, and an NWell ring on ``vdd`` inside the tie
ring guards the core. The core is clean in the kit's DRC and matches its
schematic in LVS (``signoff run signoff/core.toml``). The input coil, the
bias, the detector, the test bus and the sequencer are not drawn.

Pins of the core, as ``make pins`` (``layout/pins.py``) reads them from the
GDS; positions are the pin's centre from the core's lower-left corner:

=======  =========  ==========  ======  ======  ======  ====================
net      metal      width (um)  edge    x (um)  y (um)  carries
=======  =========  ==========  ======  ======  ======  ====================
vss      TopMetal2  6.00        left    0.53    124.03  ground
rfin     TopMetal2  14.00       left    0.53    140.03  RF input
vss      TopMetal2  6.00        left    0.53    156.03  ground
vss      Metal3     28.60       bottom  91.33   0.53    ground
vb_cs    Metal2     0.60        bottom  106.53  0.33    DC bias
vb_cas   Metal2     0.60        bottom  107.73  0.33    DC bias
vb_cg    Metal2     0.60        bottom  114.13  0.33    DC bias
cg_dc    Metal2     0.60        bottom  115.53  0.33    DC sense to the bias
vb_fol   Metal2     0.60        bottom  116.93  0.33    DC bias
vb_tail  Metal2     0.60        bottom  118.33  0.33    DC bias
vss      Metal2     1.00        bottom  120.53  0.33    ground
mon_cs   Metal2     0.60        bottom  122.73  0.33    monitor
mon_cg   Metal2     0.60        bottom  124.33  0.33    monitor
mon_buf  Metal2     0.60        bottom  125.93  0.33    monitor
vss      Metal3     22.45       right   269.88  97.25   ground
vss      Metal4     2.16        right   269.53  108.31  ground
outn     Metal4     1.45        right   269.53  110.91  RF output
outp     Metal4     1.45        right   269.53  114.35  RF output
vss      Metal4     2.26        right   269.53  117.00  ground
vdd      TopMetal1  147.50      top     187.78  173.53  supply
=======  =========  ==========  ======  ======  ======  ====================

Route resistance from each pin to the devices it feeds, summed by the layout
script from the widths and via cuts it draws at the kit's target sheet and
cut resistances, and put at the core's pins in every simulation:

==========================  =======  ========================================
route                       ohm      checked against a resistance extraction
==========================  =======  ========================================
``rfin`` to the CG sources  0.521    0.550
``rfin`` to all terminals   0.230    0.237
``outp``, ``outn``          2.18     2.19, 2.13
``vdd``, worse return       0.508
``vss``, worse return       0.424
==========================  =======  ========================================

Every wire and via is within 80% of the kit's current-density limit at 105 C
at the larger of the fast_cold and ff, 1.08 V, 85 C currents (highest: the CS
output bus at 0.93 of that allowance), and each supply return drops at most
4.9 mV at slow_hot with the kit's maximum sheet and cut resistances at 85 C
(``make route-table``; the design notes give the table).

Records beyond the band
-----------------------

Sweeps too long for the sign-off use the real-number model (``doc/model.rst``)
with its parameters from block runs of the extracted core at each corner.
``make model-records`` at commit e28c731 wrote them into ``doc/records/model.txt`` (one run of
``signoff sim benches/records.toml model_records`` a corner, and the two-tone
bench at typical).

=====================================  =======  ========  =========  =========
model figure                           typical  slow_hot  slow_cold  fast_cold
=====================================  =======  ========  =========  =========
gain at 1 GHz (dB)                     16.89    16.41     17.38      17.07
gain at 6 GHz (dB)                     9.59     8.25      8.90       10.50
noise figure at 1 GHz (dB)             7.69     8.60      7.22       6.90
noise figure at 6 GHz (dB)             5.38     6.41      5.15       4.63
input 1 dB compression point (dBm)     -10.9    -14.5     -12.4      -9.7
IIP3 (dBm)                             -1.5     -5.0      -2.8       +0.1
=====================================  =======  ========  =========  =========

The model's gain at 1 GHz is 0.45 to 0.58 dB above the whole circuit's AC
gain there, and at 6 GHz 0.21 to 0.22 dB below it (the record holds both). The two-tone transient at
typical reads an IIP3 of -1.0 dBm, 0.45 dB above the model's, because the
model's curvatures come from DC sweeps and miss the distortion that appears
only at RF. The model's compression point and its noise figure outside 2.4 to
4.5 GHz have not been compared with the transistors. Below 2.4 GHz the noise
figure rises quickly, because the shunt input coil (16 ohm of reactance at
1 GHz) loads the 50 ohm port.

Not met
-------

Every binding row of the specification is met at every corner. These are not:

- The stretch gain of 14 dB at typical reads 11.95 dB on the redrawn core
  with its route resistances (the plan's aim), after three recorded attempts
  (design notes, The core as a hard macro).
- The noise figure at slow_hot reads 4.48 dB against the limit of 4.5 dB, a
  margin of 0.02 dB, with the route resistances in. The plan aimed at 4.2 dB,
  and three recorded attempts did not reach it.
- The ``rfin`` route sums to 0.521 ohm against the plan's 0.5 ohm, each
  output carries about 130 fF of extracted wiring against 80 fF, and ``rfin``
  carries 90 fF against the previous drawing's 80.8 fF.
- Routes between devices inside the core (``cs_out`` to the cascode, and the
  followers to their tails) drop up to 35 mV at slow_hot by the route table,
  and no bench simulates them. The tails' margin over Vdsat on the schematic
  is 10 mV there.
- At ss, 1.08 V, 85 C with best-case passives the follower loop keeps 0.053 V
  of range against our own 0.1 V, and the follower tails keep 1 mV over Vdsat
  (``make headroom``). In mismatch at 1.08 V the tails fall up to 19 mV below
  Vdsat in some samples.
- The model's compression point and out-of-band figures have not been
  compared with the transistors.
- The settle count for a tester load above 2 pF has not been simulated.
