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
R_CG = 400 ohm and R_CS = 80 ohm the CS device runs at five times the CG
device's gm. Two source followers (3.5 mA each) drive the mixer. A shunt coil
of 2.5 nH at the input (a lumped model with Q of 9.3 to 10, off the macro)
carries the CG current to ground and tunes out the input capacitance.

A constant-gm reference with regulated cascodes sets every current, so the
CG gm follows the rppd resistor rather than the supply. An OTA holds the CG
drain at a copy of its load drop, and replicas set the CS, cascode, follower
and tail biases. The core currents move by 1.5% over 1.08 to 1.32 V at
typical.

A square-law detector on the outputs and its zero-input replica let a
production tester read the gain through the analog test bus `atb`, stepped by
the on-chip test sequencer.

=========================  ==============================================
block                      contents
=========================  ==============================================
CG stage                   5 units of 10 fingers (2 um x 0.13 um), R_CG 400 ohm, 1.6 mA
CS stage                   40 units of 5 fingers, cascode, R_CS 80 ohm, 6.0 mA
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
``outp/outn``  out        differential output, about 0.4 V common mode, to an AC-coupled mixer of 150 fF per side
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

Every figure was simulated at four corners: typical (tt, 1.2 V, 27 C),
slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and fast_cold (ff,
1.32 V, -20 C), with worst-case passives at the slow corners and best-case at
the fast one.
