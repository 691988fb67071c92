Receiver model
==============

``model/orrery_rx.va`` is one Verilog-A module of the whole receiver, compiled by OpenVAF (``make
model`` writes ``build/model/orrery_rx.osdi``, which ``signoff/orrery.toml`` loads for every
simulation). It is continuous-time only, since OpenVAF compiles cross, timer, transition, idtmod
and absdelay wrongly. Every parameter is an instance parameter, and each bench sets them from
transistor runs that it makes itself at its own corner and mismatch sample, on the same netlists
that the judged rows simulate: the LNA schematic and the extracted core.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - RF
     - antenna port node, loaded by ``input_resistance`` (50 ohm)
   * - LOP, LON
     - LO, commutates the mixer
   * - BBP, BBN
     - differential baseband at ``common_mode_ratio`` times VDD
   * - D5 to D0
     - trim code, read at half VDD
   * - SWAP, DOUT
     - comparator swap and decision
   * - VDD, VSS
     - supply; VDD sets the logic levels and DOUT's high level

Equations
---------

With v the port voltage, the LNA drain is

   v_d = lna_gain (v + lna_cubic v^3)

and the mixer multiplies the drain voltage, with its own third-order term, by a commutating
function of the LO:

   m = pi/2 mixer_gain (v_d + mixer_cubic v_d^3) tanh((V(LOP) - V(LON)) / lo_width)

A square LO of +-1 recovers 2/pi of a tone's amplitude at zero IF, so the pi/2 makes
``mixer_gain`` the zero-IF gain from drain to baseband. The baseband difference follows m plus the
offset through one pole at ``pole_frequency``. The offset at code c is

   V_os(c) = offset_code32 + 2 rdm (sum over k of weight_k b_k - weight5)

where b_k is bit k of the code and weight_k is the differential DC current that bit k steers. So
``offset_code32`` is the offset at code 32 exactly, and each bit moves the baseband by twice its
current times the LO-on differential resistance ``rdm``. The comparator compares V(BBP) - V(BBN)
with ``threshold_plain`` while SWAP is low and with ``threshold_swapped`` while SWAP is high, with
DOUT high when the input is above the plain threshold or below the swapped one. It is a tanh of
width ``comparator_width`` (20 uV), with no clock: the logic samples DOUT on the falling clock
edge, half a cycle after each trial code was applied.

Characterisation
----------------

The procedures are in ``benches/model/characterise.tcl``, with their decks beside it. Every fitted
parameter is printed as a figure line.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Run
   * - ``offset_code32``, ``rdm``, ``pole_frequency`` (calibration)
     - ``offset.sp``: the whole receiver with the LO on and the receiver bench's leakage tone, code
       32 until 50 ns, 16 until 70 ns and 48 until 90 ns. Each level is the mean over the 24 LO
       periods before the next change, and the pole comes from the 63% point of the step from 16
       to 48.
   * - ``weight0`` to ``weight5``
     - ``weights.sp``: DC operating points of the extracted core at codes 0, 1, 2, 4, 8, 16, 32 and
       48 with the baseband held at the common mode of the offset run. ``rdm`` is the offset run's
       step from 16 to 48 over the DC current step between the same codes.
   * - ``threshold_plain``, ``threshold_swapped``
     - ``benches/common/comparator_thresholds.sp``, the threshold search that comparator_offset and
       trim_coverage run as well: the comparator alone, 12 bisection steps over +-60 mV with each
       SWAP state, at the receiver's common mode.
   * - ``lna_gain``, ``mixer_gain``, ``pole_frequency`` (gain and linearity)
     - ``blocks.sp``: the whole receiver with tones at LO + 24.3 MHz and LO - 48.6 MHz, -40 dBm each,
       read at the port, at the LNA drain and at the baseband over 100 LO periods after 40 ns. The
       LNA gain is interpolated to the LO frequency, and the mixer's DC gain and pole come from its
       gain at the two baseband frequencies.
   * - ``lna_cubic``, ``mixer_cubic``
     - ``blocks.sp`` again at -20 dBm a tone. With tones of amplitude a and b into g (v + c v^3),
       the first tone's gain grows by c (3/4 a^2 + 3/2 b^2), which gives c from the two runs.

We take the offset at code 32 directly, with the leakage tone on, because a zero-IF tone's DC
depends on the phase of the whole chain and a model without that phase lands ten or more codes
away. The bit weights are DC currents times one LO-on resistance, because with the LO stopped the
baseband resistance reads 3 to 4 times too high. The first 40 ns of each transistor run are
start-up. At ss_cold the LO coupling and the baseband common mode still moved the offset by 15 mV
between 20 and 30 ns.

The gain runs hold the comparator's clock low so that its kickback adds nothing at 24.3 and
48.6 MHz. Their pole (860 MHz at tt) is not the pole of a code step (141 MHz at tt), since the
tones enter through the switches and the trim current does not. Each bench uses the pole of the
path it exercises. At tt the mixer's gains at the two frequencies agree within 0.3%, so the fit
takes a gain that rises by less than 1% in power as no pole at all and fails on a larger rise.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Figures
   * - ``model_calibration``
     - offset path and comparator, then the model with the calibration logic in d_cosim as in the
       receiver bench, then three model-only cases
     - ``time_ns``, ``c1``, ``c2``, ``end_margin_codes``, ``residual_mv``, ``failures``
   * - ``offset_held``
     - offset path and comparator, the model's calibration, then the receiver on transistors with
       the code held at the model's result
     - ``residual_mv``, ``held_code``, model and transistor offsets at code 32 and at the held code
   * - ``model_gain``
     - the block run at -40 dBm, the model in the conversion gain bench's two flipped runs, and
       the conversion gain bench itself on transistors
     - ``error_db``, ``model_gain_db``, ``transistor_gain_db``
   * - ``model_linearity``
     - the block runs at -40 and -20 dBm, then the model with tones at 2.440 and 2.442 GHz at -30,
       -25 and -20 dBm each
     - ``iip3_dbm`` (the lowest of the three levels' intercepts), and each level's input,
       fundamental and third-order output

``model_calibration`` counts a failure for every self-check that fails: a characterised offset
that falls from one code to the next, a bit weight more than 25% away from twice the bit below,
searches that end away from the truncating search of the characterised model, and any model-only
case whose final code lies outside (-1, +0.5] step of its null. The model-only cases put the null
0.99 step above a code with an ideal comparator, and half a step above a code with comparator
offsets of +20 and -20 mean steps. The figures come from ``scripts/receiver_extract.tcl``, which
fails the run when the co-simulation image does not load or a search ends at code 0 or 63.

The model's gain is built from the block run alone and is never fitted to the conversion gain
that it is judged against. The block run has tones of its own, away from the LO, and the
transistor figure comes from the conversion gain bench's two runs at the LO frequency.

Residual offset budget
----------------------

``offset_held`` holds the code that the model's calibration finds and measures what is left on
transistors. Three parts add up:

.. list-table::
   :header-rows: 1

   * - Part
     - Budget
     - Basis
   * - quantisation
     - 1 step, 1.5 to 2.6 mV
     - both searches truncate, so the code ends up to one step below the null
   * - model error
     - 1 mV
     - model less transistors at the held code, 0.00 to 0.53 mV in the runs below
   * - comparator offset that SWAP does not reverse
     - 1 mV
     - the ``comparator_nonreversing`` rows
   * - total
     - 4.6 mV at the largest step
     - limit 6 mV

Results
-------

Transistor figures are on the extracted core with the LNA, comparator and bias as schematics.
Each comes from the CI run of a clean clone at the commit of 2026-12-23 that merged the larger LO
coupling capacitors (239dac4, ``bash .ci/run``), read from each bench's log.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - offset at code 32, mV
     - 10.50
     - 12.57
     - 8.32
     - 10.41
   * - trim step, mV
     - 1.74
     - 2.44
     - 2.09
     - 1.50
   * - held code
     - 25
     - 26
     - 28
     - 25
   * - model at the held code, mV
     - -1.66
     - -2.05
     - -0.05
     - -0.06
   * - transistors at the held code (residual offset), mV
     - -1.68
     - -2.50
     - -0.13
     - -0.05
   * - calibration time, ns
     - 316.06
     - 316.06
     - 316.06
     - 316.06
   * - calibration failures
     - 0
     - 0
     - 0
     - 0
   * - LNA gain, dB
     - 19.28
     - 19.58
     - 19.25
     - 18.83
   * - mixer gain at zero IF, dB
     - -2.09
     - -1.19
     - -1.92
     - -2.41
   * - conversion gain on the model, dB
     - 17.20
     - 18.41
     - 17.34
     - 16.43
   * - conversion gain on transistors, dB
     - 17.29
     - 18.36
     - 17.44
     - 16.45
   * - model less transistors, dB
     - -0.09
     - 0.04
     - -0.11
     - -0.03
   * - IIP3, dBm
     - -6.52
     - -7.90
     - -7.08
     - -5.65

Over the 20 fixed-seed mismatch samples at tt the comparator's thresholds spread from -10.4 to
+10.4 mV, c1 and c2 end between 19 and 32, the smallest distance from either end of the code is
19, the model's residual offset is at most 1.33 mV and no self-check fails. ``model_calibration`` finds the same codes as
``offset_held`` at every corner, with its model-only cases ending 0.99 and 0.5 step below their
nulls. CPU time per run in that run, with eight runs sharing eight cores, was about 54 s for
``model_calibration``, 88 s for ``offset_held``, 79 s for ``model_gain`` and 57 s for
``model_linearity``.

.. image:: two_tone.png

The plot is made by ``tclsh scripts/plot_two_tone.tcl`` from ``two_tone_levels.dat`` of the tt run
of ``model_linearity``. It draws lines of slope 1 and 3 through the lowest level's outputs.
