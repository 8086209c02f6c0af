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
     - ``signoff/core.toml``: the patch ``tie_ring_offset`` fails ``drc``
       (LU.b) and our own ``tie_distance`` row.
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
     - ``scripts/tie_distance.py`` measures the farthest point of every N+
       area from its tie, with tests at known distances. The wide-line rules
       run in the sign-off's DRC as the specification words them, so they
       have no second script (README, Layout).
     - ``latchup`` bench and ``tie_distance`` row of ``signoff/core.toml``
       (12.97 um on the drawn core).
   * - C2
     - Magic's extracted netlist carries no ``rfmode``, so extracted noise and
       match rows would lose the gate resistance without notice.
     - medium
     - The sign-off carries ``rfmode=1`` onto every drawn device whose gate
       is the gate of an RF device in the schematic.
     - The simulated netlist of one extracted run was read once: all 470 CG,
       CS, cascode and follower fingers carry it (design notes).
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
     - Not built yet: the sequencer is listed in ``signoff/pending``.

Measurements of the first circuit
---------------------------------

A whole sign-off run of the first circuit, and separate decks of a different
method (NF from the noisy source resistor itself, S11 from the input impedance
under a 1 A drive), gave these facts. Each is a failing case of the corner
work, with its fix and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The supply current moved from 12.66 to 15.87 mA over 1.08 to 1.32 V
       at typical (about 11% each way). The constant-gm loop's 0.13 um
       devices had drains that followed the supply, and each replica was a
       simple mirror output at a drain voltage unlike its diode's.
     - high
     - A reference loop under regulated cascodes, cascoded mirrors whose
       legs all see the diode's drain voltage, a servo that holds the CG's own
       drain, and replicas fed low and shifted up to their gates.
     - ``supply`` bench and our own ``supply_sensitivity`` row (1.5% at
       typical, at most 3%).
   * - M2
     - CG gm + gmb spread from 18.4 to 27.9 mS over the corners, far more
       than the resistor corner's 10%, so the match and the test mode's port
       term moved with it.
     - high
     - The reference devices are the CG's own unit at the CG's density, so
       the CG's gm follows 1/R_B. 19.7 mS at typical, 17.9 at slow_hot and
       21.6 at fast_cold.
     - ``sparam`` S11 at every corner (-10.1 dB at worst).
   * - M3
     - The input at 3.5 GHz was 40.7 - j11.6 ohm, and the test-mode error
       was nearly all port term (9.25 mV at the port against the 10 mV that
       the readout assumes, 1.93 dB of error at fast_cold).
     - medium
     - gm at 19.5 mS and the coil retuned to 2.5 nH: the port reads 9.84 mV
       at typical.
     - ``function`` ``detector_error_db`` at every corner (0.91 dB at worst).
   * - M4
     - NF at 4.5 GHz rose from 3.97 dB at typical to 5.08 dB at slow_hot:
       0.54 dB from temperature alone, 0.18 dB from slow devices and 0.39 dB
       from the supply.
     - high
     - The supply term went with the bias, and the stage currents, loads and
       coupling were resized (the attempts are in the design notes). 4.41 dB
       at slow_hot on the schematic.
     - ``noise`` at every corner.
   * - M5
     - At 4.5 GHz the followers and tails made 22% of the output noise at
       typical and 27% at slow_hot.
     - medium
     - Followers of ten units at 3.5 mA with wider tails: 15% at typical and
       18% at slow_hot.
     - ``noise`` prints each block's share.
   * - M6
     - IIP3 read +2.4 dBm against -12, 14 dB of margin that could buy gm per
       mA.
     - low
     - A CS device at the CG's density was tried at 7 mA, and the CS current
       stays at 6 mA because the CS gain and the cancellation fell. IIP3 reads
       +1.0 dBm.
     - ``twotone`` at typical.
   * - M7
     - Reads taken 75 ns after a bus switch closed differed by 7 mV between a
       bus precharged to 0 V and to vdd.
     - high
     - Each read is taken 450 ns after its select rises. Precharged to 0 V
       and to vdd, the reads differ by 0.04 mV at typical, slow_hot and
       slow_cold.
     - ``detector`` bench at both precharge levels; ``make precharge`` on the
       whole circuit at typical.
   * - M8
     - In 20 mismatch samples the cascode's Vds - Vdsat spanned -0.05 to
       0.31 V, because each replica was one finger or half of one against
       50 to 200 in the core, and the follower tails kept 0.02 V at slow_hot.
     - high
     - Replicas of five CS and three cascode units, a reference of four CG
       units against sixty-four, and tails of 240 um.
     - ``make headroom``: every stacked device above Vdsat at every corner in
       every sample, 0.02 V at least.

Review of the corner and layout plan
------------------------------------

A reading of the changed plan against the specification, the locked limits,
the sign-off manual and the first circuit's files found these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Once the core comes from its layout, device probes name devices that
       the flat extracted netlist does not have, so the headroom print voids
       every run, and the noise post step finds no CG device by its instance
       path.
     - high
     - Vds - Vdsat moved to ``make headroom`` (``signoff sim --schematic``,
       recorded in ``doc/records/headroom.txt``), and sign-off decks print net
       voltages only. The noise post step finds the CG fingers by their
       terminals (drain and source on ``cg_out`` and ``rfin``) in the run's
       netlist.
     - Extracted ``cancel`` and ``noise`` runs at typical; the post step's
       tests on a hierarchical and a flat netlist.
   * - R13
     - Extracted RF transistors are simulated finger by finger, so the
       function run grows by the ratio of fingers to instances, and settled
       reads with the tone on for every read would pass the 30 minute aim.
     - high
     - The tone is on only for the replica and detector pair, read in 100 ns
       slots after a precharge to each source's settled level. The 0 V against
       vdd comparison is the recorded ``make precharge``. KLU and
       ``noopiter`` in every deck without ``.noise``.
     - An extracted function run at typical timed at about 12 minutes; CPU
       time of each bench in the README.
   * - R14
     - A typical band-edge NF of 3.5 dB with the first circuit's
       sensitivities gives 4.5 to 4.6 dB at slow_hot before extraction.
     - high
     - The supply term went with the new bias and the core was resized. The
       4.2 dB aim at slow_hot on the schematic was missed after three recorded
       attempts (4.41 dB).
     - ``noise`` at every corner on the extracted core (4.38 dB at slow_hot).
   * - R15
     - The first circuit's fault patches ``lna_cg``, which no row reads once
       the core comes from its layout, so it would stop failing.
     - medium
     - The circuit fault is planted in ``lna_bias``: the CG servo's
       reference leg entered with the width of one finger.
     - ``faults`` check of ``signoff/lna.toml`` (``input_match``, -6.8 dB at
       typical on a copy).
   * - R16
     - A pending 'tool:' row alone for LU.b leaves nothing failing under it,
       and the own script in no check.
     - medium
     - The own script is the ``latchup`` command bench of
       ``signoff/core.toml`` with the ``tie_distance`` row at 20 um, and the
       layout fault has one entry on ``drc`` and one on that row. The 'tool:'
       row stays as the written record of the kit's rule.
     - ``signoff run signoff/core.toml``.

Cases found while building the model, the sequencer and its flow
----------------------------------------------------------------

The plan's reviewers left the sequencer's behaviour after an aborted scan and
on back-to-back runs to the designers. Those cases, and the ones below, were
found while the model, the sequencer and its flow were built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A scan load cut short leaves a partly shifted word, whose run bit is
       whatever bit was shifted in last, so a pass can start on a wrong mask.
     - medium
     - The tester always shifts all 15 bits (datasheet, test mode). No shift
       counter was added, because it would break chaining the register
       through ``scan_out``.
     - ``tb/test_sequencer_tb.sv``, the cut-short load and the aborted scan
       (``sequencer`` bench, 0 failures).
   * - S2
     - ``scan_en`` raised mid-pass, a load with run clear, and back-to-back
       loads could leave ``ten`` high or give two passes.
     - high
     - Raising ``scan_en`` ends a pass on the next edge and a pass starts
       only when a load ends with run set.
     - ``tb/test_sequencer_tb.sv`` (one pass per load, run cleared
       mid-pass, aborted scan).
   * - S3
     - The model's stage gains are taken at 3.5 GHz, so its gain there agrees
       with the circuit's partly by construction, and the comparison mainly
       checks the phases, the input network and the sampling.
     - medium
     - Taken up by R25: the block parameters are fitted over the band on runs
       apart from the whole circuit, and the model is compared at every
       0.1 GHz step from 2.4 to 4.5 GHz.
     - ``model`` bench at every corner (``model_agreement``,
       ``model_band_agreement``, ``model_gain``).
   * - S4
     - The model's IIP3 comes from DC curvatures and misses distortion that
       appears only at RF: +1.80 dBm at typical against +0.50 dBm from the
       two-tone transient, both at typical only.
     - low
     - None yet. The records compare the IM3 at every stage node with the
       two-tone stimulus on the whole circuit. The CS stage's own IM3 is 8 dB
       above the model's and the circuit's ``rfin`` carries IM3 that the
       model's input leaves out (Real-number model of the LNA, Intercept
       and compression).
     - ``make model-records`` (``doc/records/model.txt``, typical only).
   * - S5
     - A follower tail mirror of the wrong ratio lowers the gain below 10 dB
       only at slow_hot, and not at 3.5 GHz at any corner.
     - low
     - The planted model fault uses a 1:3 ratio, and both rows it fails read
       the lowest gain over the band.
     - ``faults`` check of ``signoff/lna.toml`` (``gain`` and ``model_gain``).
       On a patched copy at slow_hot the model reads 9.56 dB and the circuit
       9.59 dB at 4.5 GHz (``signoff sim signoff/lna.toml model --corner
       slow_hot``).
   * - S6
     - The hold slack of the sequencer's ``valid`` output at the fast corner
       is 0.09 ns against a tester hold of 0, the smallest margin of the
       block.
     - low
     - None. The row holds the slack at zero or more, and the datasheet
       gives the tester's input and output budgets.
     - ``flow`` bench (``sequencer_slack_fast``).
   * - S7
     - The detector's tone-on output is still falling when it is read: it
       moves 0.84 mV further between 190 ns and 310 ns after the tone
       starts at typical, and the readout's fixed constants fit a read near
       190 ns. Reading the pair at the sequencer's third valid cycles (310 ns)
       raised the detector error from 0.0005 to 0.20 dB at typical and to
       0.96 dB at slow_hot.
     - medium
     - The function bench and the datasheet's procedure start the tone 60 ns
       before the replica's read and read the detector 75 ns after its
       select, 195 ns after the tone starts.
     - ``function`` bench (``test_mode`` at every corner).

Review of the release as built
------------------------------

The release was read as a design review reads a circuit, once both
configurations ended SIGNOFF PASS on a clean clone, with short operating-point
runs at the crossings. Each finding is listed with the fix taken and the run
that covers it. Figures are on the schematic unless a bench names the
extracted core, and the design notes give the attempts behind them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - At ss, 1.08 V, 85 C with bcs passives the follower tails sat 12 mV
       below Vdsat, and at slow_hot ``vb_fol`` was 1.077 V on a 1.08 V supply,
       so the follower loop had no range left. The tail replica ran at
       Vds = Vgs, unlike its tails.
     - high
     - Degeneration 33 to 16.8 ohm and the output level lowered to about
       0.28 V. The tail replica is a 1:50 slice of one output under a follower
       finger, so it runs at the tails' own Vds (within 13 mV). 0.10 V of range
       at slow_hot and 0.12 V at slow_cold, with the tails 8 and 23 mV above
       Vdsat. Missed at ss, 1.08 V, 85 C with bcs passives (0.053 V, tails
       1 mV below Vdsat): every lever that frees more costs about 2 mdB of NF
       per mV on the extracted core, and NF at slow_hot is 4.47 dB. In 20
       mismatch samples at 1.08 V the tails reach 7.6 to 16 mV below Vdsat.
     - Our own rows ``follower_loop_range`` (every corner) and
       ``follower_loop_range_hot_low`` (ff, 1.08 V, 85 C, bcs) on the
       ``margins`` bench; ``make headroom`` (``fol_loop_range``,
       ``tail_replica_vds_error``, ``hr_tail_*``) at the corners and both hot
       low-supply crossings with 20 samples each; ``make crossings``.
   * - R18
     - At ff, 1.08 V, 85 C with bcs passives the cascode kept 3.8 mV above
       Vdsat, and about 45% of parts would run it in triode.
     - high
     - The cascode's source level follows the supply, 0.55 vdd - 0.32 V, so
       the CS device and the cascode share what the load leaves: 59 mV at that
       crossing and 76 mV at ss, 1.08 V, 85 C (bcs), at least 35 and 52 mV in
       20 mismatch samples, and 107 mV at slow_hot.
     - Our own rows ``cascode_saturation`` and ``cascode_saturation_hot_low``
       (``margins`` bench, drain less source against the cascode's greatest
       Vdsat, 0.24 V); ``make headroom`` (``hr_cascode``).
   * - R19
     - The start-up figure watched only the total supply current, which
       passes with the CS, the followers or the CG dead.
     - high
     - The figure is the time until every stage current and every ``vb_*`` is
       within 5% of its final value and the supply current is above half its
       budget for good, and a stage that ends off fails the run. A wake-up of
       the CG servo, which also fires on a release of the bias, brings
       ``vb_cg`` up in 1 us instead of 4 us. 1.3 to 3.6 us at both ramps and
       every corner.
     - ``startup`` at both ramps and every corner (8.3 CPU minutes), the
       script's tests, and the planted fault ``servo_inputs_swapped``, whose
       CG stays off with 14 mA of supply current.
   * - R20
     - Stability was shown only for the differential mode into fixed 150 fF
       loads. The common mode, the CG drain servo, the regulated cascodes and
       the detector's bus buffers (2 pF behind the switch when it closes)
       were never shown.
     - high
     - The ``sparam`` bench adds a three-port run taken apart into the
       differential and common modes. The ``loopgain`` command bench breaks
       each loop at one terminal in the whole circuit and combines a voltage
       and a current injection there (design notes, Stability of the common
       mode and of the local loops).
     - Our own ``stability_common_mode`` (mu at least 1) and
       ``loop_phase_margin`` (at least 45 degrees over six loops and two bus
       states) rows at every corner. A regulator ten times wider in a scratch
       copy failed the latter (33 degrees).
   * - R21
     - The bus guard of power-up was never tested. In reset the sequencer
       drives every ``tsel`` low, and ``atb_ten_low`` read a floating bus at
       0.81 V next to the replica's 0.826 V, so a bus cell built without
       ``ten`` would have passed.
     - medium
     - The ``testbus`` bench holds ``lna_testbus`` alone with ``ten`` low and
       every ``tsel`` high for 1 us on a 2 pF bus precharged to 0.15 V. The
       replica and detector come from the real detector, the monitors from
       levels behind their own 20 kohm, each at least 0.2 V above the bus.
     - Our own ``testbus_off`` row (at most 1 mV): 0.013 to 0.154 mV over the
       four corners (``signoff sim signoff/lna.toml testbus --corner
       typical,slow_hot,slow_cold,fast_cold``). The planted fault
       ``ten_gate_left_out`` reads 616 mV at typical.
   * - R22
     - The first pass's monitor reads were printed and held by no row, so a
       select wired to the wrong switch or an open monitor tap passed.
     - medium
     - The ``function`` bench reads the lna net of each first-pass source at
       the same instant as ``atb``, and ``valid`` at every one of the ten
       reads.
     - Our own ``bus_stepping`` (at most 1 mV) and ``bus_valid`` (no read
       with ``valid`` low) rows at every corner: at most 0.0093 mV (slow_cold) and no such read in the
       CI run of commit 8be2e47. A scratch copy with
       the CG and CS monitors swapped on the bus cell read 154 mV at typical.
   * - R23
     - The readout's constants fitted an unsettled detector. Its load node
       had a 63 ns time constant, the tone started 60 ns before the replica's
       read and the detector was read 195 ns after the tone started, still
       falling. Reading 310 ns after added 0.20 dB of error at typical and
       0.96 dB at slow_hot.
     - high
     - The detector's load node is down to 6 ns and its buffer tails are off
       the pairs' bias (design notes, Settled test mode). The detector bench
       prints n, k and G from a 250 ns tone at every corner and the readout
       takes the typical ones. The datasheet's procedure reads the detector
       from 100 ns after the tone starts, and the ``function`` bench reads it
       at 120 ns.
     - Our own ``detector_settle`` row (at most 100 ns): 31 to 59 ns over the
       corners. Our own ``readout_constants`` row (at most 0.05 dB at
       typical). ``test_mode`` at every corner: 0.27 dB at typical to 1.15 dB at
       fast_cold (at most 2) in the CI run of commit 8be2e47.
   * - R24
     - The readout's tests built their readings from the script's own
       constants, so halving G or scaling k by root 2 passed all 32 of them.
     - medium
     - Known answers typed in from three recorded ``function`` runs: four
       readings, the supply and the temperature against the recorded gain.
     - ``tests/test_detector_readout.py``: each answer within 0.01 dB; a
       factor of 2 in n, k or G moves it by 1.5 dB or more.
   * - R25
     - The model agreement is nearly an identity: every parameter and the
       reference gain come from one decomposition of the whole circuit at
       3.5 GHz, where the model is then compared (0.005 dB at typical).
     - high
     - Each block's parameters are fitted over 2.4 to 4.5 GHz to an
       S-parameter run of the extracted core with its bias held, the block's
       input driven, the port ahead of it held and its output loaded by the
       next stage. The detector has a run of its own with the test bus as
       its load. The whole circuit has a separate AC run, and the model is
       compared with it at every 0.1 GHz step of the band. The CS stage got
       its cascode pole, the followers a lead and the input a lossy branch,
       which the fits over the band showed were missing, and the noise terms
       the CG's back conductance on ``rfin``.
     - ``model`` bench at every corner: ``model_band_agreement`` (our own
       row, at most 1 dB) reads 0.15 to 0.18 dB, and ``model_agreement``
       (3.5 GHz) reads 0.005 to 0.028 dB in the CI run of commit 8be2e47. The planted slip of a halved load
       time constant in the model's stages fails both rows on a copy (2.39
       and 1.91 dB at typical).
   * - R26
     - Documents claimed more than their runs: every figure simulated at four
       corners (IIP3, power, NF at 3.5 GHz and supply sensitivity are typical
       only), a 450 ns settle against the CG monitor's 950 ns, and detector
       spreads that differed between the datasheet and this table.
     - low
     - Each figure of the datasheet, the README and the model notes names
       the run that made it and the corners it covers.
     - Reading the documents against the CI run that the README names.
   * - R27
     - The follower ground return carried 7.2 mA over about 330 um of 4 um
       Metal3 (about 40 mV), and the ``cs_out`` route was about 3.5 ohm. The
       extraction is capacitance only, so no row saw either.
     - medium
     - The buffer's return goes to a ``vss`` pin beside it, every return is
       drawn wide with many cuts, and the layout script sums every route's
       resistance into lumped resistors at the core's pins, which
       ``spice/lna.spice`` includes, so every row simulates them.
     - Every row of ``signoff/lna.toml`` with those resistors in, and
       ``make route-table``: at most 4.9 mV of drop on a return at slow_hot
       with the kit's maximum resistances at 85 C. ``cs_out`` and the paths
       from the followers to the tails run inside the core and are tabulated
       only (up to 35 mV, listed in ``signoff/pending``).
   * - R28
     - The ``rfin`` route was 2.8 to 3.9 ohm in series with the input, which
       took NF at slow_hot past the 4.5 dB row.
     - high
     - ``rfin`` on TopMetal2 from a ground-signal-ground pin straight over the
       CG stage's TopMetal1 input, with full via arrays down to the sources.
     - ``noise`` with the route in: 4.48 dB at slow_hot (row at most 4.5).
       The route sums to 0.521 ohm (0.550 ohm in a resistance extraction of
       that net alone, ``make route-check``) against the plan's 0.5, and 0.31
       ohm of it is inside the CG units; listed in ``signoff/pending``.
   * - R29
     - The unit strips coupled ``rfin`` to ``cg_out`` by 28.9 fF, and each
       output carried about 135 fF of wiring, about 1 dB of gain.
     - medium
     - The stages' strips were trimmed and spread, the buffer's output
       buses shortened and set between ``vss`` pieces.
     - ``sparam`` extracted: mu at least 1.237 at every corner. The outputs
       carry 131 and 127 fF and ``rfin`` to ``cg_out`` still 29.0 fF, most of
       it inside the shared units, against the plan's 80 fF; listed in
       ``signoff/pending``.
   * - R30
     - The output buses (2.06 mA/um) and ``cs_out`` (2.0 mA/um) sat at or
       over the kit's current-density limit at 105 C.
     - medium
     - Every piece drawn for its current, with its share of the route's
       current entered in the route book.
     - ``make route-table``: every wire and via within 80% of the limit at
       the fast_cold and hot-crossing currents, the CS output bus highest at
       0.93 of that allowance (design notes, The core as a hard macro).
   * - R31
     - The pins were in no macro order: no ground-signal-ground at ``rfin``,
       and bias pins interleaved with monitor pins (5.2 fF from ``mon_cg`` to
       ``vb_cg``).
     - medium
     - ``rfin`` between two ``vss`` pins on TopMetal2, the outputs between
       ``vss`` pieces on Metal4, the bias pins together on the bottom edge
       with a ``vss`` pin before the monitor pins, ``vdd`` a TopMetal1 strap.
     - The layout picture and the pin table of the datasheet (``make pins``),
       read against this order. ``mon_cg`` now runs beside ``cg_dc``, not
       ``vb_cg``.
   * - R39
     - Route resistance summed from widths and lengths alone leaves out the
       via cuts, which dominate.
     - medium
     - The layout scripts enter each via array's cut count, counted the way
       the kit's GDS output fills the region, in the route book.
     - The route sums agree with a resistance extraction of ``rfin`` and the
       outputs within 6% (``make route-check``).
   * - R32
     - On a fresh clone ``make`` netlisted the cells and then failed every
       bench but ``coil``, because it never built the core's layout, and
       exited 0.
     - medium
     - ``make`` builds the netlists, the sequencer image and the core's
       layout, runs every bench of ``signoff/lna.toml`` at typical in one
       ``signoff sim`` call on all cores, prints the results table, and
       fails when a bench gives no value.
     - ``make`` on a fresh clone (README, Commands).
