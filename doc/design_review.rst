Design review of the LNA plan
=============================

The plan was read before design work by reviewers who had no part in it and
were given only the requirements and the plan. A second reading of the plan and
the specification found five more cases (C1 to C5). Each finding is listed with
its failing case, its severity, the fix taken and the test or run that now
covers it. Figures quoted under "covered by" come from the runs named in the
README's results table.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bias monitor put the constant-gm reference gate on the 2 pF bus,
       which still held the last monitor level. Charge sharing moved the gate
       and every mirrored current, and the replica and detector were then read
       on a drifting bias.
     - high
     - The bias monitor is a mirrored copy of the reference current in a diode
       of its own behind 20 kohm, so no loop node reaches the bus. Replica and
       detector are read back to back, after the monitors.
     - ``function`` bench: every source is read with the tone off, the
       monitors are stepped again with the tone on right before the replica and
       detector reads, which are taken with ``atb`` precharged to 0 V and to
       vdd. ``detector_error_db`` takes the worse of the two.
   * - R2
     - Followers at 0.75 mA left out of the noise and bandwidth budgets would
       add 0.45 to 0.7 to F - 1 and put a pole near 7 GHz.
     - high
     - Followers run at 3 mA each (twelve units a side) with
       resistor-degenerated tails. Their noise is a budget line of its own.
     - ``noise`` bench prints each block's share of the output noise at
       3.5 GHz (``share_buffer_pct``), ``sparam`` the gain over the band.
   * - R3
     - Grounding the CS input in a copy hangs C_in from the port, so the
       reference value comes out about ten times too large and a CS path that
       cancels nothing would still pass.
     - high
     - The figure comes from the unchanged circuit: the CG devices' noise is
       referred to the input through the whole differential path and through
       the CG path alone (``v(cg_out)`` over the source).
     - ``cancel`` bench (3.2 to 5.5% at typical over 20 mismatch samples); a
       recorded run with the CS path removed in a copy
       (``make cancel-without-cs``), which must read above 90% and read 100%.
   * - R4
     - A strong-inversion detector on a constant-gm bias reads the gain up to
       1.9 dB off at the slow corners, a tail-fed pair shows no rectified
       current, and pair mismatch is as large as the signal.
     - high
     - Grounded-source pairs in weak inversion (0.1 uA/um), read as
       dV/(vdd - V_rep) = (k Vp)^2/(16 n^2 (kT/q)^2). The readout needs the
       tone-off reads and the die temperature. The port term
       20 log|1 + S11| is budgeted.
     - ``function`` bench ``detector_error_db`` at every corner; the
       readout's own tests; the ``detector`` mismatch row.
   * - R5
     - At slow_hot the constant-gm core raises the currents, the load drops
       grow and the CS device and cascode keep only about 60 mV above Vdsat.
     - medium
     - Headroom is checked at both slow corners. The cascode gate comes from a
       stacked replica in ``lna_bias`` that sets the CS device's Vds.
     - Every bench prints Vds - Vdsat of the CG, CS, cascode, follower and
       tail devices (``hr_*``).
   * - R6
     - On the slow ramp the supply current passes half its budget before the
       supply reaches 90%, so a difference of crossings is negative.
     - medium
     - The figure is the time from the 90% point until the current is above
       half its budget for good, zero when already above. The script fails when
       the current ends below.
     - ``startup`` bench at 0.1 and 100 us ramps, ``scripts/startup.py`` and
       its tests.
   * - R7
     - The plan's CPU times added to more than CI can spend.
     - medium
     - IIP3 comes from the two-tone run at typical only. ``function`` keeps the
       tone on only for the reads that need it.
     - CPU time per bench, recorded in the README.
   * - R8
     - A configuration of kind models runs no DRC, so a layout fault would
       have nothing to fail.
     - medium
     - The layout fault goes in the core's own configuration of kind analog.
     - Not built yet: listed in ``signoff/pending``.
   * - R9
     - A coil with a fixed series R has Q = 6.9 at 2.4 GHz.
     - medium
     - The coil model has a series and a parallel R, each for Q = 20 at
       3.5 GHz.
     - ``coil`` bench and the project's ``coil_q`` row.
   * - R10
     - sg13_lv sets gate resistance only with ``rfmode=1``, which the
       extraction does not carry.
     - medium
     - CG, CS, cascode and follower devices use the kit's RF symbol, which sets
       ``rfmode=1``. The model's gate resistance is per instance, so the RF
       devices are split into units of five or ten fingers.
     - ``noise`` bench.
   * - R11
     - Nothing held the bus switches off between power-up and the first reset.
     - medium
     - ``lna_testbus`` gates every switch with ``ten``.
     - ``function`` bench starts with ``ten`` low and every ``tsel`` high and
       prints ``atb_ten_low``.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The plan relied on the kit's DRC deck alone for LU.b and the wide-line
       spacings, which the specification asks to measure in a script of our own
       as well.
     - medium
     - The core's layout will come with its own measuring script for both
       rules, with tests at known distances, run on every landing.
     - Not built yet: listed in ``signoff/pending``.
   * - C2
     - Magic's extracted netlist carries no ``rfmode``, so extracted noise and
       match rows would lose the gate resistance without notice.
     - medium
     - The extracted core must have ``rfmode=1`` on its RF devices, and the
       benches must fail when it is missing.
     - Not built yet: listed in ``signoff/pending``.
   * - C3
     - Without a tone-off read, mismatch between detector and replica pairs is
       as large as the signal.
     - high
     - The readout refuses to run without the tone-off reads and subtracts
       them.
     - Readout tests; the ``function`` bench reads both pairs with the tone
       off. The ``detector`` bench with 20 mismatch samples (our own
       ``detector_mismatch`` row) shows a pair offset of 44 mV (sigma) against
       a signal of 19 mV, and a gain error of 0.15 to 1.04 dB once the
       tone-off reads are subtracted.
   * - C4
     - Vp scales with n kT/q, so the temperature error is 20 log of the
       temperature ratio (1.5 dB from 27 to 85 C), not 10 log.
     - high
     - The readout takes the die temperature as a required input and uses it
       in kT/q.
     - Readout tests at -20, 27 and 85 C. The ``function`` bench passes the
       corner's temperature. The crossing with fast passives at 85 C is still
       to be run.
   * - C5
     - Whether the sequencer stops or repeats after the last source was left
       open.
     - medium
     - One scan load gives one pass: after the last source ``ten`` stays low
       until a new scan load sets run.
     - Not built yet: listed in ``signoff/pending``.
