Real-number model of the LNA
============================

The model in ``model/`` is a sampled SystemVerilog model of the RF path (gain,
noise figure, intercept) and of the test bus. It is written as the circuit's
small-signal and weakly nonlinear equations with ``real`` signals, so Icarus
runs it (``iverilog -g2012 model/*.sv``) and the test sequencer's testbench can
use it in place of the transistors. Every RF parameter is physical and comes
from block runs of the extracted circuit at one corner. The whole circuit's
gain is not a parameter, so comparing the model's gain with the circuit's
checks the equations.

Signal path
-----------

Each rising edge of ``clk`` takes one sample of ``source``, the open-circuit
voltage of the 50 ohm source, and moves it one stage along the path. The step
is read from the clock itself, so any sample rate works as long as it stays
uniform. We use 10 ps (100 GS/s) in the benches. Each stage adds one clock of
latency, the same on both paths.

The input network gives ``rfin`` from the source,

.. code-block:: text

   v_rfin / v_s = (R_ser + sL) / (R_s ((G + sC_x)(R_ser + sL) + 1)),   G = 1/R_s + 1/R_par + g_in

with the coil's L, series R and parallel R, the rest of the capacitance at
``rfin`` (C_x) and the CG's input conductance (g_in). The CG and CS stages are
transconductors into an RC load,

.. code-block:: text

   v_cg = + R_cg / (1 + s R_cg C_cg) (gm_cg v + gm2_cg v^2 + gm3_cg v^3),       v = v_rfin
   v_cs = - R_cs / (1 + s R_cs C_cs) (gm_cs u + gm2_cs u^2 + gm3_cs u^3),       u = k v_rfin

where k is the coupling of ``rfin`` to the CS gate through C_in. Each follower
has its own gain, curvature and output pole,

.. code-block:: text

   outp = A_p (v_cg + a2_p v_cg^2 + a3_p v_cg^3) / (1 + s C_p / g_p)

and likewise ``outn`` from ``v_cs``. The outputs carry the signal only, without
their 0.4 V common mode. Every pole is discretised by the bilinear transform.
At 100 GS/s this moves a pole near the band by less than 0.5%.

Noise figure
------------

``nf_db`` is the noise figure at ``noise_hz``, worked out in closed form from the
same parameters. Each group of generators is a noise density where it acts,
and its output density is taken over the source's (4kT0 R_s through the input
network and the gain, T0 = 290 K):

.. list-table::
   :header-rows: 1

   * - term
     - generators
     - acts as
     - transfer to outp - outn
   * - CG residual
     - CG fingers and gate resistor
     - current from ``cg_out`` to ``rfin``
     - G / Y_t - Z_cg B_p, which cancels
   * - R_CG
     - load and taps on ``cg_out``
     - current into ``cg_out``
     - Z_cg B_p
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
     - G / Y_t
   * - other
     - bias, detector, test bus
     - output density
     - 1

Here G is the gain from ``rfin`` to the output, Y_t the admittance at ``rfin``
with the source and g_in, and B_p, B_n the followers with their poles. The
model bench takes each density from one ``.noise`` run at 3.5 GHz, over the
transfer of a unit current at the same place in the circuit. Every density is
taken as white, so away from 3.5 GHz only the transfers change.

Parameters
----------

The file named by ``+lna_params=FILE`` holds one ``name value`` line each, in SI
units, and ``#`` starts a comment. A missing RF parameter or an unknown name
stops the simulation with ``$fatal``. Without the plusarg only the test bus
runs, at its typical levels. ``scripts/model_bench.py`` writes the file from
these block runs of the whole circuit:

.. list-table::
   :header-rows: 1

   * - parameters
     - block run
   * - ``coil_h``, ``coil_series_ohm``, ``coil_parallel_ohm``
     - a copy of the coil: DC conductance and admittance at 3.5 GHz
   * - ``input_cap_f``, ``input_gm_s``
     - admittance at ``rfin`` less the coil's
   * - ``cg_load_ohm``, ``cg_load_f``, ``cs_load_ohm``, ``cs_load_f``
     - 1 A into ``cg_out`` or ``cs_out``, ``rfin`` loaded by 50 ohm
   * - ``cg_gm_s``, ``cs_gm_s``, ``cs_coupling``
     - ``rfin`` to ``cg_out``, to the CS gate and on to ``cs_out``, over the load
   * - ``out_p_s``, ``out_p_f``, ``out_n_s``, ``out_n_f``
     - 1 A into ``outp`` or ``outn``, with the mixer's 150 fF
   * - ``fol_p_gain``, ``fol_n_gain``
     - stage output to ``outp - outn``, over the output pole
   * - ``cg_gm2``, ``cg_gm3``, ``cs_gm2``, ``cs_gm3``, ``fol_*_square``, ``fol_*_cubic``
     - DC sweeps of ``rfin``, ``vb_cs`` and ``vb_fol`` on the core with its bias held at the operating point, fifth-order fit
   * - ``cg_noise`` to ``other_noise``
     - ``.noise`` at 3.5 GHz over the transfers above
   * - ``temp_c``, ``vdd_v``, ``source_ohm``
     - the corner and the source

Every transfer comes from one S-parameter run at 3.5 GHz. The probe ports at
``cg_out``, ``cs_out``, the CS gate, ``outp`` and ``outn`` are DC-blocked, so
the operating point is the whole circuit's, and their Z-matrix gives each
current injection with ``rfin`` loaded by the source.

Test bus
--------

``atb`` carries the level of the selected source while ``ten`` is high. The
levels default to the typical run of the function bench and can be set in the
parameter file.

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

While ``ten`` is low, or no select is high, ``atb`` reads -1.0 V, a level the bus
can never reach. With two selects high ``bus_short`` rises and ``atb`` reads
-1.0 V, and with an unknown select while ``ten`` is high ``bus_short`` is X. The
bus follows the selects at once, while the circuit needs its 450 ns to settle.

The detector reading follows the output by the detector's square law,

.. code-block:: text

   V_det = V_det,off - G (vdd - V_rep) (k Vp / (4 n kT/q))^2

with Vp^2 twice the mean square of ``outp - outn`` through a 20 ns filter
(``det_tau_s``) and the constants of the readout (n = 1.43, k = 0.692,
G = 0.943). The tester's readout, ``scripts/detector_readout.py``, turns the
model's four readings back into its output amplitude within 1%.

Agreement with the circuit
--------------------------

``signoff sim signoff/lna.toml model --corner CORNER`` runs the block runs, the
model with a -30 dBm tone at 3.5 GHz, and the whole circuit's gain from the same
netlist. The model's gain at 3.5 GHz agrees within 0.11 dB at every corner (row
``model_agreement``, at most 1 dB), and its lowest gain from 2.4 to 4.5 GHz is
held by ``model_gain``. ``make model-records`` sweeps the model at every corner
into ``doc/records/model.txt``.

The model's IIP3 reads +1.6 dBm at typical against +0.5 dBm from the two-tone
bench. The curvatures come from DC sweeps, so the model misses the
nonlinearity that shows only at RF. The most likely part is the followers,
whose output current at 3.5 GHz is mostly the charge of their load capacitance.
Adding the CG's nonlinear current at ``rfin`` to the input network moved the
model to +4.2 dBm, away from the circuit, so that term is left out. The 1 dB
compression point of a polynomial model lies 9.6 dB below its IIP3, and it has
not been checked against a compression run of the circuit.
