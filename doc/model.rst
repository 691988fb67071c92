Receiver model
==============

``model/orrery_rx.va`` is one Verilog-A module of one baseband path of the receiver, compiled by
OpenVAF (``make model`` writes ``build/model/orrery_rx.osdi``, which ``signoff/orrery.toml`` loads
for every simulation). The I/Q receiver is two instances on one antenna port: path I commutated by
LOIP and LOIN, path Q by LOQP and LOQN, a quarter LO period later. Each instance takes the
parameters of its own path, characterised on that path's core at the same corner and sample. It is continuous-time only, since OpenVAF compiles cross, timer, transition, idtmod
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
     - antenna port node, loaded by ``input_resistance`` (50 ohm) where ``terminates_port`` is 1;
       path Q's instance sets it to 0, so the port sees one 50 ohm load
   * - LOP, LON
     - LO of the path, commutates the mixer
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
parameter is printed as a figure line, with the suffix of its path (``rdm_ohm_i``,
``rdm_ohm_q``).

.. list-table::
   :header-rows: 1

   * - Parameters
     - Run
   * - ``offset_code32``, ``rdm``, ``pole_frequency`` (calibration)
     - ``offset.sp``: the whole I/Q receiver with the LO on and the receiver bench's leakage tone,
       both paths at code 32 until 130 ns, 16 until 150 ns and 48 until 170 ns. Code 32 is read
       over the 24 LO periods before 110 ns and before 130 ns, and the later reading is the
       offset. Their difference is printed as ``drift_code32_mv``, and the bench counts a failure
       where it exceeds 0.1 step. The other levels are the means over the 24 periods before the
       next change, and the pole comes from the 63% point of the step from 16 to 48.
   * - ``weight0`` to ``weight5``
     - ``weights.sp``: DC operating points of both extracted cores at codes 0, 1, 2, 4, 8, 16, 32
       and 48, each core's baseband held at its path's common mode from the offset run. ``rdm``
       is the offset run's step from 16 to 48 over the DC current step between the same codes.
   * - ``threshold_plain``, ``threshold_swapped``
     - ``benches/common/comparator_thresholds.sp``, the threshold search that comparator_offset and
       trim_coverage run as well: the comparator alone, 12 bisection steps over +-60 mV with each
       SWAP state, at the path's common mode. Path Q's search places an idle comparator ahead of
       the one it searches, so that its mismatch sample is drawn as a second instance.
   * - ``lna_gain``, ``mixer_gain``, ``pole_frequency`` (gain and linearity)
     - ``blocks.sp``: the whole I/Q receiver with tones at LO + 24.3 MHz, LO - 48.6 MHz and
       LO + 243 MHz, -40 dBm each, read at the port, at the LNA drain and at each path's baseband
       over 100 LO periods after 40 ns. The LNA gain is interpolated to the LO frequency from the
       two near tones. Each path's pole comes from its mixer gain at 24.3 and 243 MHz, and its DC
       gain from the gain at 24.3 MHz with that pole taken out.
   * - ``lna_cubic``, ``mixer_cubic``
     - ``blocks.sp`` again at -20 dBm a tone. With tones of amplitude a, b and c into
       g (v + k v^3), the first tone's gain grows by k (3/4 a^2 + 3/2 b^2 + 3/2 c^2), which gives
       k from the two runs, read on the two near tones.

We take the offset at code 32 directly, with the leakage tone on, because a zero-IF tone's DC
depends on the phase of the whole chain and a model without that phase lands ten or more codes
away. The bit weights are DC currents times one LO-on resistance, because with the LO stopped the
baseband resistance reads 3 to 4 times too high. The offset is read after 100 ns because the baseband
was still settling at 50 ns: the design review (finding R14) read -2.50 mV at 50 ns and -2.07 mV
from 100 ns on at ss_cold, and a change at ss_hot that moved the model's code by one.

Both paths step together in the offset run, as they do in the first decisions of a calibration.
The paths couple through the LNA's drain (see the cross_path bench in the design notes), so each
path's ``rdm`` carries part of the other path's step, and the two read 187 and 157 ohm at tt with
identical DAC currents. The model has no coupling term of its own.

The gain runs hold the comparators' clock low so that their kickback adds nothing at the tones'
frequencies. The tone at 243 MHz is there for the pole: with tones at 24.3 and 48.6 MHz alone the
mixer's gains agreed within 1% at every corner (design review, finding R25), so that pole rested
on a ratio no larger than the reading's own error. Between 24.3 and 243 MHz a pole from 100 MHz to 1 GHz moves the gain by 6 to
80% in power, and the fit fails on a ratio under 2%. The pole of the gain runs is not that of a
code step, since the tones enter through the switches and the trim current does not. Each bench
uses the pole of the path it exercises.

Benches
-------

Each bench prints every figure of each path with the suffix ``_i`` or ``_q``, and the worse of
the two under the plain name.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Figures
   * - ``model_calibration``
     - offset path and comparators, then the model's two paths with the logic of the pair
       (``cal_iq``) in d_cosim as in the receiver bench, then three runs of model-only cases,
       each path with a different case
     - ``time_ns``, ``c1_i``, ``c2_q`` and so on, ``end_margin_codes``, ``residual_mv``,
       ``failures``
   * - ``offset_held``
     - offset path and comparators, the model's calibration, then the I/Q receiver on transistors
       with each path's code held at the model's result, read over 24 LO periods before 110 and
       130 ns
     - ``residual_mv``, ``held_code_i``, ``held_drift_steps_i`` and the same for Q, model and
       transistor offsets at code 32 and at the held code
   * - ``model_gain``
     - the block run at -40 dBm, the model in the conversion gain bench's two flipped runs, and
       the conversion gain bench itself on transistors
     - ``error_db``, ``model_gain_db_i``, ``transistor_gain_db_i`` and the same for Q
   * - ``model_linearity``
     - the block runs at -40 and -20 dBm, the model with tones at 2.440 and 2.442 GHz at -30, -25
       and -20 dBm each, and the model with one tone at LO + 48.6 MHz from -40 to 0 dBm
     - ``iip3_dbm`` (the lowest of the three levels' intercepts), ``p1db_dbm``, and each level's
       input, fundamental and third-order output
   * - ``model_compression``
     - the block runs and the model's compression as in model_linearity, and the whole I/Q
       receiver on transistors with one tone at LO + 48.6 MHz stepped through -40, -24, -20, -18,
       -16, -14, -12, -10 and -8 dBm, each level read over 50 LO periods
     - ``error_db``, ``model_p1db_dbm_i``, ``transistor_p1db_dbm_i`` and the same for Q

``model_calibration`` counts a failure for every self-check that fails: a code-32 offset that
drifts by more than 0.1 step between its two readings, a characterised offset that falls from one
code to the next, a bit weight more than 25% away from twice the bit below, searches that end away
from the truncating search of the characterised model, and any model-only case whose final code
lies outside (-1, +0.5] step of its null. The model-only cases put the null 0.99 step above a code
with an ideal comparator, and half a step above a code with comparator offsets of +20 and -20 mean
steps. The figures come from ``scripts/receiver_extract.tcl``, which fails the run when the
co-simulation image does not load or a search ends at code 0 or 63. ``offset_held`` fails where
the held offset drifts by more than 0.1 step between its readings.

The 1 dB compression point is the input level, in dBm available from the 50 ohm port, at which the
baseband tone's gain has fallen 1 dB below its gain at -40 dBm, interpolated between levels.
model_compression runs only at tt, where its row holds the model within 1 dB of the transistors.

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
     - 1 step, 1.46 to 2.77 mV
     - both searches truncate, so the code ends up to one step below the null
   * - model error
     - 1 mV
     - model less transistors at the held code, 0.55 to 1.16 mV at tt and ff_cold in the runs
       below, so ff_cold exceeds this part's budget; the model has no cross-path coupling
   * - comparator offset that SWAP does not reverse
     - 1 mV
     - the ``comparator_nonreversing`` rows
   * - total
     - 4.8 mV at the largest step
     - limit 6 mV

Results
-------

Transistor figures are on the extracted core with the LNA, comparator and bias as schematics,
on the I/Q receiver. Each comes from ``signoff sim signoff/orrery.toml BENCH --corner CORNER
--samples 0`` on branch logic at d795e23 (f4998d7 for model_linearity and model_compression),
2026-12-23.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - offset at code 32, I / Q, mV
     - 7.91 / 0.39
     - 8.14 / 8.72
     - 3.57 / 5.34
     - 9.64 / -4.20
   * - trim step, I / Q, mV
     - 2.05 / 1.68
     - 2.77 / 2.43
     - 2.40 / 2.05
     - 1.75 / 1.46
   * - code-step pole, I / Q, MHz
     - 125 / 147
     - 88 / 99
     - 97 / 110
     - 163 / 189
   * - model's code, I / Q
     - 28 / 31
     - 29 / 28
     - 30 / 29
     - 26 / 34
   * - calibration time, ns
     - 356.06
     - 356.06
     - 356.06
     - 356.06
   * - calibration failures
     - 0
     - 0
     - 0
     - 0
   * - search end margin, codes
     - 28
     - 28
     - 29
     - 26
   * - residual offset on the model, worse path, mV
     - 1.29
     - 0.98
     - 1.23
     - 1.27
   * - residual offset held on transistors, worse path, mV
     - 0.74
     - 1.19
     - 1.40
     - 0.28
   * - mixer pole of the gain runs, I, MHz
     - 217
     - 140
     - 165
     - 282
   * - model less transistors, zero-IF gain, worse path, dB
     - 0.115
     - 0.141
     - 0.193
     - 0.033
   * - IIP3, worse path, dBm
     - -8.12
     - -9.91
     - -8.59
     - -7.29
   * - 1 dB compression, worse path, dBm
     - -17.46
     - -19.25
     - -17.87
     - -16.62

The drift of the code-32 offset between its two readings stays under 0.01 mV at every corner, and
the held offset's under 0.006 step. At tt model_compression reads the 1 dB point at -17.96 dBm
(I) and -17.97 dBm (Q) on transistors against -17.33 and -17.46 dBm on the model, 0.62 dB apart
at worst. The mismatch set of model_calibration (20 samples at tt) was not run for this page.

.. image:: model_compression.png

The compression plot is made by ``tclsh scripts/plot_compression.tcl
build/signoff/orrery.sim.model_linearity/spec/model_linearity/tt/compression_levels.dat
doc/model_compression.png`` from the tt run of ``model_linearity``. The two-tone plot below is
older and was not redrawn from these runs.

.. image:: two_tone.png

The two-tone plot is made by ``tclsh scripts/plot_two_tone.tcl`` from ``two_tone_levels.dat`` of
the tt run of ``model_linearity``. It draws lines of slope 1 and 3 through the lowest level's
outputs.
