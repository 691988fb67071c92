orrery-downmix datasheet
========================

orrery-downmix is a 2.4 GHz direct-conversion I/Q receiver front end for a WLAN radio on SKY130
(sky130A). A 50 ohm antenna port feeds an inductively degenerated cascode LNA, whose drain drives
two identical cores, one for the in-phase (I) and one for the quadrature (Q) path. Each core
contains a CMOS-pair mixer with no transconductance stage: a wide PMOS source follower drives two
composite NMOS-PMOS switches that the 2.43 GHz LO commutates, and the switches feed a resistive
baseband load whose common mode is held by a feedback amplifier. Core Q is commutated by an LO a
quarter period behind I's, so the IP delivers two differential zero-IF baseband pairs (BBIP/BBIN
and BBQP/BBQN) with about 17 dB of conversion gain each. At start-up a calibration logic block nulls
each path's baseband offset with that path's 6-bit trim DAC and StrongARM comparator. Each path
searches twice, with the comparator inputs swapped for the second search, and averages the two
codes, so that the comparator's own offset cancels. The two paths calibrate at once.

Block diagram
-------------

::

                                       LOIP LOIN
                                        |    |
                                  +-----+----+-------------------------+      +-----------+
                             +-Cc-+ core I: mixer, bb_load, trim DAC   +BBIP->| comp. I   +-> DOUTI
   RFIN (pad) - Lg - lna(M1, |    +------------------------------------+BBIN->| swap, RC  |
                   Ls, Ld) --+                                                +-----------+
                             |    +------------------------------------+BBQP->+-----------+
                             +-Cc-+ core Q: the same cell, mirrored    +BBQN->| comp. Q   +-> DOUTQ
                                  +-----+----+-------------------------+      +-----------+
                                        |    |
                                       LOQP LOQN

   IREF --> bias --> LNA, and a mixer, CM and DAC branch for each path; VCM, VBN, VBP
   CLK, RST_N, CAL_EN, TRIM_I[5:0], TRIM_Q[5:0], DOUTI, DOUTQ --> cal_iq --> DI5..DI0, SWAPI,
   DQ5..DQ0, SWAPQ, DONE

The drawn core (``core``) contains the mixer, the baseband load and the trim DAC, and is placed
twice. The LNA, the comparators and the bias block are schematics. Lg (9 nH), Ls (0.5 nH) and
Ld (3 nH) are on-chip spirals outside the drawn cores, simulated as lumped coils with the series
resistance of a Q of 10 at 2.44 GHz. They are not drawn, and their area is estimated under Area.
The calibration logic (``cal_iq``, two ``cal_fsm`` searches) is synthesisable SystemVerilog for
sky130_fd_sc_hd and sits outside the analog cell ``orrery_rx``.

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
     - Antenna port at the pad, 50 ohm when matched. Lg joins it on chip to the LNA gate.
   * - LOIP, LOIN
     - input
     - LO, 2.43 GHz
     - Differential LO of path I, AC-coupled inside core I to the switch gates.
   * - LOQP, LOQN
     - input
     - LO, 2.43 GHz
     - Differential LO of path Q, a quarter period (102.9 ps) behind LOIP and LOIN.
   * - BBIP, BBIN, BBQP, BBQN
     - output
     - baseband
     - Differential zero-IF outputs of each path, common mode at VCM (about 0.3 VDD). Each path's
       trim DAC and comparator load them on chip.
   * - CLK
     - input
     - calibration clock, 50 MHz
     - Both comparators decide on the rising edge.
   * - DI5 .. DI0, DQ5 .. DQ0
     - input
     - calibration logic (DVDD)
     - Trim code of each path, D5 the MSB. A higher code raises that path's V(BBP) - V(BBN).
   * - SWAPI, SWAPQ
     - input
     - calibration logic (DVDD)
     - High exchanges that path's comparator inputs.
   * - DOUTI, DOUTQ
     - output
     - calibration logic (DVDD)
     - Comparator decision of each path, 1 when BBP is above BBN with SWAP low. Held by the NOR
       latch from about 1 ns after each rising CLK edge until the next one.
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

The calibration logic ``cal_iq`` has one input and one output vector, so that ngspice's d_cosim
passes its pins in a known order (the first listed is the vector's MSB). Every register is clocked
on the falling edge of clk, in the middle of the window in which DOUT is held.

.. list-table::
   :header-rows: 1

   * - Bits
     - Direction
     - Meaning
   * - pins_in[16] clk
     - input
     - Calibration clock, the same net as the receiver's CLK.
   * - pins_in[15] rst_n
     - input
     - Active-low asynchronous reset.
   * - pins_in[14] cal_en
     - input
     - A rising edge starts the calibration of both paths. It is synchronised by two flops.
   * - pins_in[13:8] trim_i, pins_in[7:2] trim_q
     - input
     - Static codes that DI and DQ follow, one clock later, while cal_en is low.
   * - pins_in[1] cmp_i, pins_in[0] cmp_q
     - input
     - Comparator decisions, from DOUTI and DOUTQ.
   * - pins_out[14:9] code_i, pins_out[7:2] code_q
     - output
     - Trim codes to DI and DQ. They change on the falling edge.
   * - pins_out[8] swap_i, pins_out[1] swap_q
     - output
     - High during each path's second search, to SWAPI and SWAPQ.
   * - pins_out[0] done
     - output
     - Asserted when both averaged codes are applied. The codes hold until cal_en falls.

A calibration takes 18 clock cycles from the synchronised enable (360 ns at 50 MHz). Each path's
first search clears the trial bit when its comparator says 1, the second when it says 0, each
search ends with one redundant decision on the other side of its result (see the calibration
logic page), and the result is (c1 + c2 + 1) >> 1.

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
     - 2.43 GHz, each pair in antiphase, Q 102.9 ps behind I, 0 to VDD with 40 ps edges, each
       line through 50 ohm and about 24 fF of estimated track
   * - Calibration clock
     - 50 MHz, 0 to DVDD with 100 ps edges, through 50 ohm
   * - Logic inputs
     - at DVDD with 100 ps edges; each code reaches DI and DQ through about 1 kohm of
       standard-cell output resistance (an estimate)
   * - Reference
     - 50 uA from a source with 1 Mohm and 1 pF across it
   * - Antenna port
     - 50 ohm source, bond wire of 1.0 nH with 0.3 ohm, pad and ESD of 150 fF to VSS
   * - Coils
     - Lg 9 nH, Ls 0.5 nH and Ld 3 nH, on-chip spirals outside the drawn cores, each simulated
       with the series resistance of a Q of 10 at 2.44 GHz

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

The table below and the sections after it still hold the single-path receiver's figures, from the
CI run of 239dac4 named under Runs. They have not been redone for the I/Q pair; the pair's figures,
each the worse of the two paths, are in the README's results table, from the CI run of 4a92d74.
Minimum and maximum are taken over the four corners and typical is tt. Limits are those of the
*orrery-downmix specification*, section "Acceptance", and the project's own rows that carry the
design review's findings. In the Source column, "extracted" means transistors with the extraction
of the drawn core (Magic's, with each transistor's fingers merged) and the schematics of the LNA,
comparator and bias block, "schematic" means the named block's schematic, and "model" means the
Verilog-A model. Every figure comes from the CI run listed under Runs.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Conversion gain, zero IF
     - 16.45
     - 17.29
     - 18.36
     - dB
     - at least 14
     - extracted
   * - LNA noise figure at 2.44 GHz
     - 1.55
     - 2.11
     - 2.75
     - dB
     - at most 4.5 (stretch 3.5)
     - schematic LNA, estimate from .noise
   * - S11, highest from 2.400 to 2.4835 GHz
     - -20.56
     - -20.56
     - -13.70
     - dB
     - at most -9
     - schematic LNA with package models
   * - Supply current, 1.8 V and 27 C, LO on, calibration idle
     -
     - 9.56
     -
     - mA
     - at most 13
     - extracted
   * - Baseband pole, LO on
     - 127.0
     - 250.9
     - 339.6
     - MHz
     - at least 80
     - extracted
   * - Trim step (LSB), LO on
     - 1.49
     - 1.74
     - 2.44
     - mV
     - none
     - extracted
   * - Common-mode loop phase margin
     - 67.9
     - 69.1
     - 70.8
     - deg
     - at least 45
     - extracted
   * - Common-mode loop gain margin
     - 18.6
     - 19.2
     - 19.8
     - dB
     - at least 10
     - extracted
   * - Common-mode error after power-up
     - 3.00
     - 3.98
     - 5.53
     - mV
     - at most 20
     - extracted
   * - Residual offset, code held at the model's calibration code
     - 0.05
     - 1.68
     - 2.50
     - mV
     - at most 6
     - extracted
   * - Residual offset after calibration, whole receiver
     - 0.007
     - 0.007
     - 2.07
     - mV
     - at most 6
     - extracted, logic in d_cosim
   * - Residual offset after calibration, five mismatch samples at tt
     - 0.003
     -
     - 0.71
     - mV
     - at most 6
     - extracted, logic in d_cosim
   * - Residual offset after calibration, logic clock 0.61 ns late (ss_cold, ff_cold)
     - 0.11
     -
     - 2.07
     - mV
     - at most 6
     - extracted, logic in d_cosim
   * - Calibration time, enable to DONE, whole receiver
     - 316.06
     - 316.06
     - 316.07
     - ns
     - none (the limit is held on the model)
     - extracted, logic in d_cosim
   * - Trim coverage margin, worst sample at each corner
     - 23.7
     - 31.3
     - 51.0
     - mV
     - at least 0
     - extracted, 20 samples at tt, 10 elsewhere
   * - Comparator offset that SWAP does not reverse, worst sample
     - 0.015
     - 0.015
     - 0.073
     - mV
     - at most 1
     - schematic comparator, 20 samples at tt, 10 elsewhere
   * - Comparator memory band, worst sample
     - 0
     - 0.25
     - 0.25
     - mV
     - at most 0.5
     - schematic comparator, 20 samples at tt, 10 elsewhere
   * - LO ripple at the comparator's filtered input, idle
     - 0.032
     - 0.115
     - 0.120
     - mV
     - at most 0.3
     - extracted
   * - Comparator input ripple at a decision
     - 0.044
     - 0.044
     - 0.118
     - LSB
     - at most 0.25
     - extracted, logic in d_cosim
   * - Switch on-resistance spread over VCM +- 0.2 V
     - 5.0
     - 6.6
     - 17.0
     - %
     - at most 25
     - schematic mixer devices
   * - Conversion gain, model less transistors (magnitude)
     - 0.028
     - 0.091
     - 0.109
     - dB
     - at most 1
     - model against extracted
   * - Calibration time, enable to DONE
     - 316.06
     - 316.06
     - 316.06
     - ns
     - at most 400
     - model, logic in d_cosim
   * - Calibration bench self-check failures
     - 0
     - 0
     - 0
     -
     - 0
     - model, logic in d_cosim
   * - Distance of each search's final code from 0 and 63
     - 25
     - 25
     - 28
     - codes
     - at least 1
     - model, logic in d_cosim
   * - Distance of each search's final code from 0 and 63, mismatch set at tt
     - 19
     -
     - 25
     - codes
     - at least 1
     - model, 20 samples
   * - Residual offset after calibration, mismatch set at tt
     - 0.020
     -
     - 1.33
     - mV
     - at most 6
     - model, logic in d_cosim, 20 samples
   * - Two-tone IIP3, tones at 2.440 and 2.442 GHz
     - -7.90
     - -6.52
     - -5.65
     - dBm
     - at least -18 (stretch -14)
     - model
   * - Calibration logic RTL bench failures, reset test included
     -
     - 0
     -
     -
     - 0
     - RTL in Icarus
   * - Calibration logic outputs unknown after reset
     -
     - 0
     -
     -
     - 0
     - RTL in Icarus
   * - Calibration logic route violations
     -
     - 0
     -
     -
     - 0
     - routed on sky130_fd_sc_hd
   * - Calibration logic setup slack at 50 MHz, 5% derate
     -
     - 0.449
     -
     - ns
     - at least 0
     - routed, slow and fast corners
   * - Calibration logic hold slack, 5% derate
     -
     - 0.097
     -
     - ns
     - at least 0
     - routed, slow and fast corners

The trim step at ss_cold (2.44 mV) is inside the 2.5 mV budgeted for it. The calibration time on
transistors is 316.06 to 316.07 ns at every corner, and 316.67 to 316.68 ns with the logic's clock
0.61 ns late. The specification holds calibration time on the model, which reads 316.06 ns. At tt
the model's calibration finds code 25 and the whole receiver ends at 26, so the held code reads
1.68 mV where the whole receiver reads 0.007 mV.

Runs
----

Every figure above comes from one CI run of a clean clone at the commit of 2026-12-23 that
merged the larger LO coupling capacitors (239dac4), ``HOME=$(mktemp -d) bash .ci/run``, which runs
``signoff run`` on ``signoff/orrery.toml``, ``signoff/core.toml`` and ``signoff/crossing.toml``.
Figures are read from its ``spec/values.csv`` and from each bench's log. The model's parameters
are characterised on the extracted core in each of its runs (see ``doc/model.rst``). The logic's
bench and flow have no corner, so one figure is given; the flow times the slow (1.60 V, 100 C)
and fast (1.95 V, -40 C) Liberty corners of sky130_fd_sc_hd, and the worst is given. The plots
were drawn from the same run's records with ``make plots RUN=FOLDER``, which names each record,
and ``tclsh scripts/plot_two_tone.tcl``. The area comes from ``make area`` in the same clone.

Pre-calibration offset
----------------------

The offset that the calibration must remove comes from the test tone of the receiver bench, which
stands for LO leakage reflected from the antenna, and from mismatch. The receiver bench prints it
as the mean of V(BBP) - V(BBN) over the 20 ns before CAL_EN rises at 80 ns, with the static code
at 32. Over the five fixed-seed mismatch samples at tt it reads as follows (spread as the sample
standard deviation).

========================== ======== ======= =======================
source                     mean     spread  worst sample
========================== ======== ======= =======================
receiver, 5 samples at tt  10.42 mV 0.91 mV 11.33 mV (sample 1)
========================== ======== ======= =======================

Without mismatch the same bench prints 10.47 mV at tt, 12.68 mV at ss_cold, 8.52 mV at ss_hot and
10.37 mV at ff_cold.

The trim coverage bench prints the offset at mid-scale, halfway between the baseband at code 0 and
at code 63, over its mismatch samples.

============================= ======== ======= =========================
source                        mean     spread  worst sample
============================= ======== ======= =========================
trim_coverage, 20 at tt       9.47 mV  0.75 mV 10.61 mV (sample 15)
trim_coverage, 10 at ss_cold  10.84 mV 1.02 mV 12.28 mV (sample 8)
trim_coverage, 10 at ss_hot   7.13 mV  0.65 mV 8.06 mV (sample 8)
trim_coverage, 10 at ff_cold  9.55 mV  0.69 mV 10.53 mV (sample 8)
============================= ======== ======= =========================

Each trim_coverage sample also searches the comparator's own thresholds, in a deck of its own, so
the comparator's offset below is drawn afresh and is not the offset of the receiver sample with the
same number (every deck draws its mismatch in its own instance order). The two searches cancel
this offset. Its worst
magnitude is 10.44 mV at tt (spread 6.08 mV over 20 samples), 8.57 mV at ss_cold, 10.12 mV at
ss_hot and 12.52 mV at ff_cold.

Area
----

The drawn core is 272.9 by 235.2 um. The LNA, the comparator and the bias block are not drawn
yet, so their area is an estimate. ``make area`` sums each cell's device footprints (MIM plates
with their spacing, resistor bodies with their contact heads, transistor fingers at the contacted
poly pitch) and scales the sum by the drawn core's own ratio of area to footprint, which is 4.2.
The coils are off chip and are not counted, and neither are the pads.

============================= ============ ==========
block                         area (um²)   basis
============================= ============ ==========
core (mixer, bb_load, trim)   64,197       drawn
lna                           13,131       estimate
bias                          11,002       estimate
comparator                    1,750        estimate
total                         90,080       
============================= ============ ==========

The LNA's share is mostly its 45 by 45 um input DC block, and the bias block's is its three
decoupling capacitors on VCM, VBN and VBP.

Plots
-----

S11 at tt over 2.3 to 2.6 GHz, with the band shaded and the specification's limit dashed, from the
input_match bench's record.

.. image:: input_match_s11.png
   :width: 560

The calibration at tt on transistors, from the receiver bench's record. The top panel shows
V(BBP) - V(BBN) as simulated and as its mean over one LO period. The trace starts 20 ns before
CAL_EN rises, after the first clock edge has set the static code. The code is read from D5 to D0
at half the supply, and a code that lasts less than 0.5 ns while the bits cross is drawn as the
code before it. Both searches end at code 26, and 0.007 mV of offset is left.

.. image:: calibration_trace.png
   :width: 620

The drawn core, rendered from ``build/layout/core.gds`` by ``scripts/layout_png.py`` through
``make plots``.

.. image:: core_layout.png
   :width: 600

The model's two-tone test at tt, from ``two_tone_levels.dat`` of the model_linearity bench, through
``tclsh scripts/plot_two_tone.tcl``. Lines of slope 1 and 3 pass through the lowest level's
outputs.

.. image:: two_tone.png
   :width: 560
