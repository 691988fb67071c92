orrery-downmix datasheet
========================

orrery-downmix is a 2.4 GHz direct-conversion receiver front end for a WLAN radio on SKY130
(sky130A). A 50 ohm antenna port feeds an inductively degenerated cascode LNA, which is AC-coupled
to a CMOS-pair mixer with no transconductance stage. A wide PMOS source follower drives two
composite NMOS-PMOS switches that the 2.43 GHz LO commutates, and the switches feed a resistive
baseband load whose common mode is held by a feedback amplifier. The IP delivers a differential
zero-IF baseband (BBP, BBN) with about 17 dB of conversion gain. At start-up a calibration logic
block nulls the baseband offset with a 6-bit trim DAC and a StrongARM comparator. It searches twice,
with the comparator inputs swapped for the second search, and averages the two codes, so that the
comparator's own offset cancels.

Block diagram
-------------

::

                   Lg (off chip)                 LOP   LON
   RFIN (pad) ----------+                         |     |
                        |  +------------+  Cc  +--+-----+--------------+      +--------------+
                        +--+ lna        +--||--+ mixer                 +-BBP->| bb_load      |
                           | M1, M2     |      | PMOS follower, Cy,    +-BBN->| RL, CL,      |
                           +--+------+--+      | 2 composite switches  |      | CM amplifier |
                              |      |         +-----------------------+      +--------------+
                 Ls (off chip)        Ld to VDD (off chip)

   BBP, BBN --> trim_dac (6 bit, current steering) <-- D5..D0
   BBP, BBN --> comparator (RC filter, swap, StrongARM, NOR latch) --> DOUT
   IREF --> bias --> IBLNA, IBMIX, IBCM, IBDAC, VCM, VBN, VBP

   CLK, RST_N, CAL_EN, TRIM[5:0], DOUT --> cal_fsm --> D5..D0, SWAP, DONE

The drawn core (``core``) contains the mixer, the baseband load and the trim DAC. The LNA, the
comparator and the bias block are schematics, and the coils are lumped models placed off chip.
The calibration logic (``cal_fsm``) is synthesisable SystemVerilog for sky130_fd_sc_hd and sits
outside the analog cell ``orrery_rx``. It drives D5 to D0 and SWAP and reads DOUT.

Pins
----

The receiver cell ``orrery_rx`` has these pins, in netlist order.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Meaning
   * - RFIN
     - input
     - RF, 2.4 GHz
     - Antenna port at the pad, 50 ohm when matched. Lg connects it off chip to the LNA gate.
   * - LOP, LON
     - input
     - LO, 2.43 GHz
     - Differential LO, AC-coupled inside the mixer to the switch gates.
   * - BBP, BBN
     - output
     - baseband
     - Differential zero-IF output, common mode at VCM (about 0.3 VDD). The trim DAC and the
       comparator load them on chip.
   * - CLK
     - input
     - calibration clock, 50 MHz
     - The comparator decides on the rising edge.
   * - D5 .. D0
     - input
     - calibration logic (DVDD)
     - Trim code, D5 the MSB. A higher code raises V(BBP) - V(BBN).
   * - SWAP
     - input
     - calibration logic (DVDD)
     - High exchanges the comparator's inputs.
   * - DOUT
     - output
     - calibration logic (DVDD)
     - Comparator decision, 1 when BBP is above BBN with SWAP low. Held by the NOR latch from
       about 1 ns after each rising CLK edge until the next one.
   * - IREF
     - input
     - reference
     - 50 uA reference current into the bias block.
   * - VDD
     - supply
     - analog
     - 1.62 to 1.98 V.
   * - VSS
     - supply
     - analog
     - Ground.

The calibration logic ``cal_fsm`` has these pins. Every register is clocked on the falling edge of
clk, in the middle of the window in which DOUT is held.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Meaning
   * - clk
     - input
     - CLK, 50 MHz
     - Calibration clock, the same net as the receiver's CLK.
   * - rst_n
     - input
     - asynchronous
     - Active-low reset.
   * - cal_en
     - input
     - asynchronous
     - A rising edge starts the calibration. It is synchronised by two flops.
   * - trim_static[5:0]
     - input
     - static
     - Code that D5 to D0 follow, one clock later, while cal_en is low.
   * - cmp
     - input
     - CLK
     - Comparator decision, from DOUT.
   * - code[5:0]
     - output
     - CLK
     - Trim code to D5 to D0. It changes on the falling edge.
   * - swap
     - output
     - CLK
     - High during the second search, to SWAP.
   * - done
     - output
     - CLK
     - Asserted when the averaged code is applied. The code is held until cal_en falls.

A calibration takes 16 clock cycles from the synchronised enable (320 ns at 50 MHz). The first
search clears the trial bit when DOUT is 1, the second when DOUT is 0, and the result is
(c1 + c2 + 1) >> 1.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply VDD
     - 1.62 V minimum, 1.8 V typical, 1.98 V maximum
   * - Logic supply DVDD
     - at the level of VDD
   * - Temperature
     - -40 to 85 C, 27 C typical
   * - LO
     - 2.43 GHz, LOP and LON in antiphase, 0 to VDD with 40 ps edges, each through 50 ohm
   * - Calibration clock
     - 50 MHz, 0 to DVDD with 100 ps edges, through 50 ohm
   * - Logic inputs
     - at DVDD with 100 ps edges; the code reaches D5 to D0 through about 1 kohm of standard-cell
       output resistance (an estimate)
   * - Reference
     - 50 uA from a source with 1 Mohm and 1 pF across it
   * - Antenna port
     - 50 ohm source, bond wire of 1.0 nH with 0.3 ohm, pad and ESD of 150 fF to VSS
   * - Coils
     - Lg 9 nH, Ls 0.5 nH and Ld 3 nH off chip, each with the series resistance of a Q of 10 at
       2.44 GHz

Every figure below is given at four corners. R and C move with the devices.

======= ======= ====== ====== ===========
corner  devices VDD    temp   R and C
======= ======= ====== ====== ===========
tt      tt      1.8 V  27 C   typical
ss_cold ss      1.62 V -40 C  high
ss_hot  ss      1.62 V 85 C   high
ff_cold ff      1.98 V -40 C  low
======= ======= ====== ====== ===========

Electrical characteristics
--------------------------

Minimum and maximum are taken over the four corners and typical is tt. Limits are those of the
*orrery-downmix specification*, section "Acceptance", and the project's own rows that carry the
design review's findings. In the Source column, "extracted" means transistors with the Magic
extraction of the drawn core and the schematics of the LNA, comparator and bias block, "schematic"
means the named block's schematic, and "model" means the Verilog-A model. The Run column refers
to the list of runs that follows the table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
     - Run
   * - Conversion gain, zero IF
     - 16.45
     - 17.29
     - 18.23
     - dB
     - at least 14
     - extracted
     - CI
   * - LNA noise figure at 2.44 GHz
     - 1.55
     - 2.11
     - 2.75
     - dB
     - at most 4.5 (stretch 3.5)
     - schematic LNA, estimate from .noise
     - CI
   * - S11, highest from 2.400 to 2.4835 GHz
     - -20.56
     - -20.56
     - -13.70
     - dB
     - at most -9
     - schematic LNA with package models
     - CI
   * - Supply current, 1.8 V and 27 C, LO on, calibration idle
     -
     - 9.56
     -
     - mA
     - at most 13
     - extracted
     - CI
   * - Baseband pole, LO on
     - 118.5
     - 241.8
     - 330.4
     - MHz
     - at least 80
     - extracted
     - CI
   * - Trim step (LSB), LO on
     - 1.52
     - 1.78
     - 2.62
     - mV
     - none
     - extracted
     - CI
   * - Common-mode loop phase margin
     - 68.4
     - 69.6
     - 71.3
     - deg
     - at least 45
     - extracted
     - CI
   * - Common-mode loop gain margin
     - 18.7
     - 19.3
     - 20.0
     - dB
     - at least 10
     - extracted
     - CI
   * - Common-mode error after power-up
     - 3.13
     - 4.02
     - 5.58
     - mV
     - at most 20
     - extracted
     - CI
   * - Residual offset after calibration, whole receiver
     - 0.37
     - 1.67
     - 1.79
     - mV
     - at most 6
     - extracted, logic in d_cosim
     - CI
   * - Residual offset after calibration, five mismatch samples at tt
     - 0.23
     -
     - 0.91
     - mV
     - at most 6
     - extracted, logic in d_cosim
     - CI
   * - Calibration time, enable to DONE, whole receiver
     - 316.1
     - 316.1
     - 316.1
     - ns
     - none (the limit is held on the model)
     - extracted, logic in d_cosim
     - CI
   * - Trim coverage margin, worst sample at each corner (note 1)
     - 27.3
     - 43.3
     - 85.9
     - mV
     - at least 0
     - extracted, 20 samples at tt, 10 elsewhere
     - CI
   * - Comparator offset that SWAP does not reverse, worst sample
     - 0.015
     - 0.015
     - 0.073
     - mV
     - at most 1
     - schematic comparator, 20 samples at tt, 10 elsewhere
     - CI
   * - LO ripple at the comparator's filtered input, idle
     - 0.009
     - 0.027
     - 0.088
     - mV
     - at most 0.3
     - extracted
     - CI
   * - Comparator input ripple at a decision
     - 0.023
     - 0.023
     - 0.129
     - LSB
     - at most 0.25
     - extracted, logic in d_cosim
     - CI
   * - Residual offset, code held at the model's calibration code
     - 0.31
     - 1.69
     - 2.34
     - mV
     - at most 6
     - extracted
     - model
   * - Conversion gain, model less transistors
     - 0.036
     - 0.093
     - 0.105
     - dB
     - magnitude at most 1
     - model against extracted
     - model
   * - Calibration time, enable to DONE
     - 316.06
     - 316.06
     - 316.06
     - ns
     - at most 400
     - model, logic in d_cosim
     - model
   * - Calibration bench self-check failures
     - 0
     - 0
     - 0
     -
     - 0
     - model, logic in d_cosim
     - model
   * - Distance of each search's final code from 0 and 63
     - 24
     - 24
     - 26
     - codes
     - at least 1
     - model, logic in d_cosim
     - model
   * - Distance of each search's final code from 0 and 63, mismatch set
     - 19
     - 
     - 19
     - codes
     - at least 1
     - model, 20 samples
     - model
   * - Residual offset after calibration, mismatch set
     - 
     - 
     - 1.32
     - mV
     - at most 6
     - model, logic in d_cosim, 20 samples
     - model
   * - Two-tone IIP3, tones at 2.440 and 2.442 GHz
     - -7.71
     - -6.38
     - -5.52
     - dBm
     - at least -18 (stretch -14)
     - model
     - model
   * - Calibration logic RTL bench failures, reset test included
     -
     - 0
     -
     -
     - 0
     - RTL in Icarus
     - logic
   * - Calibration logic outputs unknown after reset
     -
     - 0
     -
     -
     - 0
     - RTL in Icarus
     - logic
   * - Calibration logic route violations
     -
     - 0
     -
     -
     - 0
     - routed on sky130_fd_sc_hd
     - logic
   * - Calibration logic setup slack at 50 MHz, 5% derate
     -
     - 0.449
     -
     - ns
     - at least 0
     - routed, slow and fast corners
     - logic
   * - Calibration logic hold slack, 5% derate
     -
     - 0.097
     -
     - ns
     - at least 0
     - routed, slow and fast corners
     - logic

Note 1. The trim coverage bench holds the code at 0 from the start of its run and takes the
code-0 level as the mean over the 10 ns before it steps the code to 63 at 25 ns. The baseband is
still rising from its start-up level in that window, by 15 to 17 mV at tt, 51 to 56 mV at ss_hot,
148 to 157 mV at ss_cold and 3 mV at ff_cold (read from the records of the CI run). The code-0
level therefore reads low, so the half range reads high at every corner but ff_cold, and the
margin can read high by up to the error of the code-0 level. The bench has since been mended
to hold code 0 until 60 ns. Without mismatch it then reads a margin of 44.6 mV at tt and 70.5 mV
at ss_cold, against 93.7 mV at ss_cold before (``signoff sim signoff/orrery.toml trim_coverage
--corner ss_cold --samples 0`` and the same at tt, 2026-12-23, b3dd97f). The table keeps the CI
run's figures until the next whole run.

The trim step at ss_cold (2.62 mV) is above the 2.5 mV budgeted for it, yet the
residual offset there is 1.79 mV. The calibration time on transistors is 316.06 to 316.07 ns at
every corner. The specification holds calibration time on the model, which reads the same 316.06 ns.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - CI
     - CI run of a clean clone at the commit of 2026-12-23 (2b0174a), ``bash .ci/run``, which runs
       ``signoff run`` on ``signoff/orrery.toml``, ``signoff/core.toml`` and
       ``signoff/crossing.toml``. Figures are read from its ``spec/values.csv`` and from each
       bench's log.
   * - S11 plot
     - ``signoff sim signoff/orrery.toml input_match --corner tt`` at the commit of 2026-12-23
       that added the S11 record to the bench (a6d23c0)
   * - trace plot
     - ``signoff sim signoff/orrery.toml receiver --corner tt`` at the same commit (a6d23c0)
   * - model
     - ``signoff sim signoff/orrery.toml BENCH --corner CORNER --samples 0`` for offset_held,
       model_gain, model_calibration and model_linearity at each corner, at the commits of
       2026-12-23 that added them (8245c8e for the figures at the four corners), and
       ``signoff sim signoff/orrery.toml model_calibration --corner tt --samples 20`` for the
       mismatch rows, which were run at tt only so far. The model's parameters are characterised
       on the extracted core in each run. See ``doc/model.rst``.
   * - logic
     - ``signoff sim signoff/orrery.toml logic_rtl`` and ``signoff sim signoff/orrery.toml
       logic_flow`` at the commit of 2026-12-23 that added the logic's bench and flow (64a4b21).
       Both are corner-free, so one figure is given. The flow times the slow (1.60 V, 100 C) and
       fast (1.95 V, -40 C) Liberty corners of sky130_fd_sc_hd, and the worst is given.
   * - area
     - ``make area`` at the commit of 2026-12-23 that added the area estimate (53c1a6c)

The plots were drawn from those two records with ``make plots``, giving each record's path as
``S11_RECORD`` and ``TRACE_RECORD``. After a whole ``signoff run``, ``make plots`` finds both
records by itself.

Pre-calibration offset
----------------------

The offset that the calibration must remove comes from the test tone of the receiver bench, which
stands for LO leakage reflected from the antenna, and from mismatch. The receiver bench prints it
as the mean of V(BBP) - V(BBN) over the 20 ns before CAL_EN rises, with the static code at 32.
Over the five fixed-seed mismatch samples at tt it reads as follows (CI run, spread as the sample
standard deviation).

========================== ======== ======= =======================
source                     mean     spread  worst sample
========================== ======== ======= =======================
receiver, 5 samples at tt  12.16 mV 0.95 mV 13.26 mV (sample 3)
========================== ======== ======= =======================

Without mismatch the same bench prints 12.33 mV at tt, 11.93 mV at ff_cold, 9.10 mV at ss_hot and
5.54 mV at ss_cold. At ss_hot and ss_cold the 20 ns window begins while the baseband still settles
from the code change at the first clock edge. The mean over 60 to 110 ns of the same records,
where the code is still 32 and the baseband has settled, is 12.67 mV at tt, 11.89 mV at ff_cold,
11.35 mV at ss_hot and 14.03 mV at ss_cold. The receiver bench now enables the calibration at 80 ns,
and at ss_cold it prints 14.02 mV (``signoff sim signoff/orrery.toml receiver --corner ss_cold
--samples 0``, 2026-12-23, a407ece).

The trim coverage bench prints the offset at mid-scale, halfway between the baseband at code 0 and
at code 63, over its mismatch samples. Note 1 applies to it, so the code-0 level that is still
rising pulls this figure down, and ss_cold is not given.

============================ ======== ======= =========================
source                       mean     spread  worst sample
============================ ======== ======= =========================
trim_coverage, 20 at tt      7.17 mV  0.63 mV 8.46 mV (sample 3)
trim_coverage, 10 at ss_hot  -6.74 mV 0.88 mV -7.99 mV (sample 2)
trim_coverage, 10 at ff_cold 10.21 mV 0.72 mV 11.17 mV (sample 3)
============================ ======== ======= =========================

The same samples give the comparator's own offset, which the two searches cancel. Its worst
magnitude is 10.35 mV at tt (spread 6.15 mV over 20 samples), 8.75 mV at ss_cold, 10.29 mV at
ss_hot and 12.06 mV at ff_cold.

Area
----

The drawn core is 272.9 by 211.0 um. The LNA, the comparator and the bias block are not drawn
yet, so their area is an estimate. ``make area`` sums each cell's device footprints (MIM plates
with their spacing, resistor bodies with their contact heads, transistor fingers at the contacted
poly pitch) and scales the sum by the drawn core's own ratio of area to footprint, which is 4.0.
The coils are off chip and are not counted, and neither are the pads.

============================= ============ ==========
block                         area (um²)   basis
============================= ============ ==========
core (mixer, bb_load, trim)   57,579       drawn
lna                           12,648       estimate
bias                          10,597       estimate
comparator                    1,686        estimate
total                         82,510       
============================= ============ ==========

The LNA's share is mostly its 45 by 45 um input DC block, and the bias block's is its three
decoupling capacitors on VCM, VBN and VBP.

Plots
-----

S11 at tt over 2.3 to 2.6 GHz, with the band shaded and the specification's limit dashed. It comes
from the input_match bench's record (S11 plot run) through ``make plots``.

.. image:: input_match_s11.png
   :width: 560

The calibration at tt on transistors, from the receiver bench's record (trace plot run) through
``make plots``. The top panel shows V(BBP) - V(BBN) as simulated and as its mean over one LO
period. The trace starts 20 ns before CAL_EN rises, after the first clock edge has set the static
code. The code is read from D5 to D0 at half the supply, and a code that lasts less than 0.5 ns
while the bits cross is drawn as the code before it. Both searches end at code 24, and 1.67 mV of
offset is left, as in the CI run at tt.

.. image:: calibration_trace.png
   :width: 620

The drawn core, rendered from ``build/layout/core.gds`` by ``scripts/layout_png.py`` through
``make plots``.

.. image:: core_layout.png
   :width: 600

The model's two-tone test at tt, from ``two_tone_levels.dat`` of ``signoff sim
signoff/orrery.toml model_linearity --corner tt --samples 0`` (2026-12-23, bcf804b), through
``tclsh scripts/plot_two_tone.tcl``. Lines of slope 1 and 3 pass through the lowest level's
outputs.

.. image:: two_tone.png
   :width: 560
