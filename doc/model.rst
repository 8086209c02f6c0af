Real-number model of the LNA
============================

The model in ``model/`` is a sampled SystemVerilog model of the RF path (gain,
noise figure, intercept) and of the test bus. It is written as the circuit's
small-signal and weakly nonlinear equations with ``real`` signals, so Icarus
runs it (``iverilog -g2012 model/*.sv``) and the test sequencer's testbench can
use it in place of the transistors. Each block's parameters come from runs of
that block on the extracted core at the same corner, fitted over the band (the
noise densities aside, see Noise figure), and the whole circuit is simulated
on its own beside them. Comparing the model's gain with
the circuit's from 2.4 to 4.5 GHz therefore checks the block equations and the
way they are put together, and not a decomposition of the one run it is
compared with.

Signal path
-----------

Each rising edge of ``clk`` takes one sample of ``source``, the open-circuit
voltage of the 50 ohm source, and moves it one stage along the path. The step
is read from the clock itself, so any sample rate works as long as it stays
uniform. We use 10 ps (100 GS/s) in the benches. Each stage adds one clock of
latency, the same on both paths.

The input network gives ``rfin`` from the source,

.. code-block:: text

   v_rfin / v_s = 1 / (R_s Y),   Y = 1/R_s + 1/(R_ser + sL) + 1/R_par + g_in + sC_x + sC_b / (1 + s R_b C_b)

with the coil's L, series R and parallel R, the CG's input conductance
(g_in), the rest of the capacitance at ``rfin`` (C_x) and a lossy branch, a
capacitance C_b behind R_b. The branch is what lets the input conductance rise
from 16 to 20 mS across the band at typical while the capacitance falls from
1.08 to 0.97 pF. The CG and CS stages are transconductors into an RC load,

.. code-block:: text

   v_cg = + R_cg / (1 + s R_cg C_cg) (gm_cg v + gm2_cg v^2 + gm3_cg v^3),                      v = v_rfin
   v_cs = - R_cs / (1 + s R_cs C_cs) (gm_cs u + gm2_cs u^2 + gm3_cs u^3) / (1 + s tau_cas),   u = k v_rfin

where k is the coupling of ``rfin`` to the CS gate through C_in, and tau_cas
is the pole of the cascode's source node, through which the CS current passes
(near 9.4 GHz, 17 ps at typical). Each follower has its own gain, curvature,
lead and output pole,

.. code-block:: text

   outp = A_p (v_cg + a2_p v_cg^2 + a3_p v_cg^3) (1 + s tau_p) / (1 + s C_p / g_p)

and likewise ``outn`` from ``v_cs``. The lead is the follower's gate-source
capacitance over its gm (about 2.4 ps), and g_p and C_p are the admittance of
the output node with the follower's gate held. The outputs carry the signal
only, without their DC level. Every pole and zero is discretised by
the bilinear transform, which at 100 GS/s warps 4.5 GHz by 0.7%.

Block runs
----------

The core is one flat extracted netlist, so its stages can't be cut apart and
run one at a time. Instead, one S-parameter run of the extracted core sees
each block through DC-blocked probe ports on the block boundaries (``rfin``,
``cg_out``, the CS gate, ``cs_out``, ``outp`` and ``outn``), from 2.4 to
4.5 GHz in 0.1 GHz steps. The core's bias nets are held at the whole circuit's
operating point by DC sources, as a block testbench does, the coil sits at
``rfin``, and the outputs carry the detector, the 150 fF mixer inputs and the
wire loads of the ``lna`` level. The test bus is left out, because every
switch is off. A block run is then a termination of the run's Z-matrix: the
block's input driven, the port ahead of it held at AC ground, and its output
loaded by the next stage as drawn. That gives what a separate AC run with
those terminations would, from the run's one operating point. Because the runs are on the extracted core,
its wiring (about 1 dB of gain against the schematic) is in every parameter.

.. list-table::
   :header-rows: 1
   :widths: 28 40 32

   * - parameters
     - block run
     - fit over the band
   * - ``coil_h``, ``coil_series_ohm``, ``coil_parallel_ohm``
     - a copy of the coil alone, on a port of its own and at 1 mV DC
     - solved at each frequency and averaged
   * - ``input_gm_s``, ``input_cap_f``, ``input_branch_f``, ``input_branch_ohm``
     - admittance at ``rfin`` with the core as its load, less the coil's
     - G + sC + sC_b / (1 + s R_b C_b), least squares for each of 401 branch
       time constants from 0.1 ps to 1 ns
   * - ``cg_load_ohm``, ``cg_load_f``, ``cg_gm_s``
     - admittance at ``cg_out`` with ``rfin`` held, then ``rfin`` driven to
       ``cg_out``
     - G + sC, then the real gm nearest the transfer over the load
   * - ``cg_back_s``, ``cg_back_f``
     - a current into ``cg_out`` with ``rfin`` left to the coil and the core
     - G + sC of the back conductance that gives the same ``rfin``
   * - ``cs_coupling``
     - ``rfin`` driven to the CS gate
     - a real ratio
   * - ``cs_load_ohm``, ``cs_load_f``, ``cs_gm_s``, ``cs_cascode_s``
     - admittance at ``cs_out`` with ``rfin`` held, then the CS gate to
       ``cs_out`` with ``rfin`` driven
     - G + sC, then gm / (1 + s tau_cas) over the load
   * - ``out_p_s``, ``out_p_f``, ``fol_p_gain``, ``fol_p_lead_s`` and the
       same for ``n``
     - admittance at the output with ``rfin`` and the stage output held, then
       the stage output driven to the follower's output with ``rfin`` held
     - g + sC, then (gm + sC_gs) over it
   * - ``cg_gm2``, ``cg_gm3``, ``cs_gm2``, ``cs_gm3``, ``fol_*_square``,
       ``fol_*_cubic``
     - DC sweeps of ``rfin``, ``vb_cs`` and ``vb_fol`` on the core with its
       bias held at the operating point
     - fifth-order polynomial
   * - ``det_gain_per_v2``, ``det_tau_s``
     - the detector alone with the test bus as its load, next section
     -
   * - ``atb_*_v``
     - operating point of the whole circuit
     -
   * - ``cg_noise`` to ``other_noise``
     - ``.noise`` of the whole circuit at 3.5 GHz, next section but one
     - referred through the model's own transfers at 3.5 GHz
   * - ``temp_c``, ``source_ohm``
     - the corner and the source
     -

The bench prints the worst error of each fit over the band in percent of the
transfer (``misfit_*_pct``). At every corner the input fits within 0.11%, the
followers within 0.19%, the CG's back conductance within 1.4%, the CS stage
within 2.3% and the CS gate coupling within 4.3% (a phase of 1.5 to 2 degrees
that a real ratio leaves out). The CG
stage fits within 3.8%, because the conductance at ``cg_out`` falls by about
10% across the band, which a fixed R can't follow. That misfit sets most of
the model's gain error at 2.4 GHz.

The file named by ``+lna_params=FILE`` holds one ``name value`` line each, in
SI units, and ``#`` starts a comment. A missing RF parameter or an unknown name
stops the simulation with ``$fatal``. Without the plusarg only the test bus
runs, at its typical levels.

Noise figure
------------

``nf_db`` is the noise figure at ``noise_hz``, worked out in closed form from
the same parameters. Each group of generators is a noise density where it
acts, and its output density is taken over the source's (4kT0 R_s through the
input network and the gain, T0 = 290 K):

.. list-table::
   :header-rows: 1

   * - term
     - generators
     - acts as
     - transfer to outp - outn
   * - CG residual
     - CG fingers and gate resistor
     - current from ``cg_out`` to ``rfin``
     - G / Y - Z_cg (B_p + g_b G / Y), which cancels
   * - R_CG
     - load and taps on ``cg_out``
     - current into ``cg_out``
     - Z_cg (B_p + g_b G / Y)
   * - CS channel
     - CS, cascode and their gate resistors
     - current into ``cs_out``
     - Z_cs B_n
   * - R_CS
     - load and tap on ``cs_out``
     - current into ``cs_out``
     - Z_cs B_n
   * - followers and tails
     - each side's followers, tails and resistors
     - current into ``outp``, ``outn``
     - 1 / (g_p + sC_p), 1 / (g_n + sC_n)
   * - input coil
     - series and parallel R at the die temperature
     - current into ``rfin``
     - G / Y
   * - other
     - bias, detector, test bus
     - output density
     - 1

Here G is the gain from ``rfin`` to the output, Y the admittance at ``rfin``
with the source, and B_p, B_n the followers with their leads and poles. The
model's stages are one-way for the signal, but a current into ``cg_out`` also
moves ``rfin`` through the CG's back conductance g_b (its output conductance
and the drawn ``rfin`` to ``cg_out`` coupling, 1.33 mS and 32 fF at typical).
The noise terms carry it, and the signal path needs no such term, because the
fitted input admittance already holds its effect. Without it the CG noise's
cancellation in the model was far deeper at 3.5 GHz than in the circuit.

The densities are the exception to the block runs: they come from one
``.noise`` run of the whole circuit at 3.5 GHz, because the bias's noise
reaches the output only with the bias in place. Each density is referred to
its place through the model's own transfer at 3.5 GHz, which calibrates the
model's NF there. The followers' noise is the reason: their gates are held in
the block run that gives their output admittance, so a current into ``outp``
reaches the output through 28 ohm in the model against 36 ohm in the circuit
at typical.
Every density is taken as white, so away from 3.5 GHz only the transfers
change, and the records compare the model's NF with the circuit's at 2.4 and
4.5 GHz (next section but one).

Test bus
--------

``atb`` carries the level of the selected source while ``ten`` is high. The
bench sets each level from the whole circuit's operating point at the corner.
Without a parameter file the levels default to the typical run of the function
bench.

.. list-table::
   :header-rows: 1

   * - select
     - source
     - parameter
     - default (V)
   * - ``tsel[0]``
     - replica
     - ``atb_replica_v``
     - 0.826
   * - ``tsel[1]``
     - detector
     - ``atb_detector_v``, with the tone off
     - 0.826
   * - ``tsel[2]``
     - CG monitor
     - ``atb_cg_v``
     - 0.566
   * - ``tsel[3]``
     - CS monitor
     - ``atb_cs_v``
     - 0.720
   * - ``tsel[4]``
     - buffer monitor
     - ``atb_buffer_v``
     - 0.378
   * - ``tsel[5]``
     - bias monitor
     - ``atb_bias_v``
     - 0.525

While ``ten`` is low, or no select is high, ``atb`` reads -1.0 V, a level the
bus can never reach. With two selects high ``bus_short`` rises and ``atb``
reads -1.0 V, and with an unknown select while ``ten`` is high ``bus_short``
is X. The bus follows the selects at once, while the circuit needs up to
950 ns to settle (the CG monitor, hone-rx LNA, Test mode).

The detector reading falls with the output's amplitude by a square law,

.. code-block:: text

   V_det = V_det,off - a_det Vp^2

with Vp^2 twice the mean square of ``outp - outn`` through a first-order
filter of time constant ``det_tau_s``. The bench takes both from a run of the
detector alone, its outputs driven through the followers' output resistance
and the 150 fF mixer inputs, its bias current input held at the operating
point, and the test bus selecting it onto 2 pF. A DC difference v across the
pair's gates lowers ``atb`` by c v^2 (a fifth-order fit over +-40 mV), and a
3.5 GHz tone of peak Vp puts k Vp across them, k from an AC run, so
a_det = c k^2 / 2. The time constant is the low-frequency delay from a current
into the pair's drain to ``atb`` at 100 kHz. At typical a_det is 8.58 V^-1 and
the time constant 16 ns (``model`` bench of the CI run of commit 8be2e47).
Without a parameter file a_det follows the readout's constants at typical
(n = 1.394, k = 0.739, G = 0.915, which give 8.98 V^-1) and the time constant
is 16 ns.

Agreement with the circuit
--------------------------

``signoff sim signoff/lna.toml model --corner CORNER`` runs the block runs,
the model with a -30 dBm tone at each 0.1 GHz step from 2.4 to 4.5 GHz, and
an AC run of the whole circuit from the same netlist. The figures below come
from the ``model`` bench of the CI run of commit 8be2e47, one run a corner.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - gain error at 3.5 GHz (dB, ``gain_error_db``)
     - 0.007
     - 0.028
     - 0.018
     - 0.005
   * - gain error at 2.4 GHz (dB)
     - 0.17
     - 0.15
     - 0.18
     - 0.18
   * - gain error at 4.5 GHz (dB)
     - 0.11
     - 0.12
     - 0.12
     - 0.10
   * - largest gain error from 2.4 to 4.5 GHz (dB, ``gain_error_band_db``)
     - 0.17
     - 0.15
     - 0.18
     - 0.18
   * - the same for the block runs' own transfers put together (dB, ``blocks_error_db``)
     - 0.063
     - 0.066
     - 0.065
     - 0.063
   * - largest error of the ``rfin`` amplitude over the band (dB)
     - 0.019
     - 0.017
     - 0.017
     - 0.023
   * - model's lowest gain over the band (dB, ``gain_min_db``)
     - 12.09
     - 11.01
     - 11.70
     - 12.78
   * - circuit's gain at 3.5 GHz (dB)
     - 13.69
     - 12.82
     - 13.54
     - 14.22
   * - model's IIP3 (dBm)
     - -1.46
     - -5.00
     - -2.79
     - +0.07
   * - detector's a_det (V^-1) and time constant (ns)
     - 8.58, 16
     - 7.59, 23
     - 9.92, 18
     - 10.08, 13

The gain error at 3.5 GHz is small because each block is fitted over the whole
band, so the fits' errors pass through zero near its middle. The error over
the band is the one that checks the model, and it is largest at 2.4 GHz, where
the CG stage's fit is worst. The block runs' own transfers, put together as
the model puts its blocks, miss the circuit by 0.06 to 0.07 dB. That is what
the one-way stages, the held bias and the test bus left out cost, and the rest
is the fits'. The rows ``model_agreement``
(3.5 GHz) and ``model_band_agreement`` (the band) hold the error at 1 dB, and
``model_gain`` holds the model's lowest gain at 10 dB. The planted fault
``tail_mirror_ratio_model`` takes that gain to 9.56 dB at slow_hot, and the
circuit's to 9.59 dB at 4.5 GHz (``signoff sim signoff/lna.toml model --corner
slow_hot`` on a patched copy).

The records (``make model-records`` at commit e28c731) run the same bench at
every corner with the whole circuit's AC run from 1 to 6 GHz and ``.noise``
runs of the whole circuit at 2.4 and 4.5 GHz. Outside the band, where nothing
is fitted, the model's gain drifts from the circuit's, to between 0.45 and
0.58 dB above it at 1 GHz and between 0.21 and 0.22 dB below it at 6 GHz. Its
noise figure, calibrated at 3.5 GHz, reads 0.13 to 0.15 dB under the
circuit's at 2.4 GHz and 0.15 to 0.17 dB over it at 4.5 GHz:

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - noise figure (dB), model against circuit
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - 2.4 GHz
     - 3.33, 3.47
     - 3.95, 4.09
     - 2.99, 3.13
     - 2.86, 2.99
   * - 3.5 GHz
     - 3.18, 3.19
     - 3.82, 3.83
     - 2.88, 2.89
     - 2.71, 2.72
   * - 4.5 GHz
     - 3.86, 3.70
     - 4.64, 4.47
     - 3.59, 3.43
     - 3.29, 3.15

Intercept and compression
-------------------------

The model's curvatures come from DC sweeps, and its IIP3 reads -1.46 dBm at
typical against -1.02 dBm from the two-tone bench (``make model-records`` at
commit e28c731, ``doc/records/model.txt``). The record's stage run applies the
two-tone bench's stimulus to the whole circuit with every stage node saved,
and takes the IM3 at each node against its tone, in the circuit and in the
model (typical only):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - node, IM3 against its tone (dBc)
     - circuit
     - circuit, less what ``rfin`` brings
     - model
   * - ``rfin``
     - -75.2
     -
     - none, the input is linear
   * - ``cg_out``
     - -65.3
     - -63.1
     - -58.3
   * - ``cs_out``
     - -75.8
     - -73.3
     - -86.6
   * - ``outp``
     - -56.4
     - -55.7
     - -54.1
   * - ``outn``
     - -60.1
     - -59.2
     - -62.6
   * - IIP3, ``outp - outn`` (dBm)
     - -1.02
     -
     - -1.46

As far as these runs show, the two intercepts agree within 0.45 dB only
because errors of opposite sign meet. The circuit's ``rfin`` carries IM3 of
its own, because the CG's input current is nonlinear, while the model's input
network is linear. Less that part, the model's CG stage is 4.8 dB more
distorted than the circuit's, and its CS stage 13 dB cleaner, so the DC sweep
overstates the CG's curvature and misses most of the CS stage's distortion at
3.5 GHz. The followers then add most of the output IM3 on both sides. The
model ends 1.6 dB more distorted than the circuit on the p side and 3.4 dB
cleaner on the n side. The runs don't separate the followers' own IM3 from
what their inputs bring, because the model's phases are not recorded.

The 1 dB compression point of a polynomial model lies 9.6 dB below its IIP3.
It is recorded as the model's own and has not been checked against a
compression run of the circuit.
