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
     - 50 uA reference current into the bias block. The receiver's bias currents are mirrored
       from it, so the supply current follows the current that reaches IREF.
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

LO input load
-------------

Each LO pin drives the switch gates of one core through two MIM coupling capacitors of about
1.5 pF, behind each of which a high-resistance poly resistor of about 6 kohm holds the gate at its
bias. The pin also carries about 24 fF of track and the couplings of the pair's LO channel. At
2.43 GHz each pin therefore looks like 0.40 to 0.43 pF in parallel with 2.9 to 5.5 kohm, an
impedance of 152 to 165 ohm at -87.0 to -88.4 degrees. An LO buffer must deliver about 6 mA rms
into each line at 1.8 V.

The figures come from the bench ``benches/lo_load.sp``, which runs the whole receiver with the LO
of Operating conditions (0 to VDD, 40 ps edges, each line through 50 ohm), the antenna port
terminated in 50 ohm, no RF, the trim at mid-scale and the calibration idle. R and C are the
equivalent parallel elements of the pin's admittance at the fundamental, from the pin voltage and
the current into the pin over 97 whole LO periods from 100 ns. I rms is the rms of the whole
current into the pin, I1 rms that of its fundamental alone, and P the average power into the pin.
Because the edges are fast and the load is mostly capacitive, much of the current flows at the
harmonics, and I rms is about 1.28 times I1 rms. A sine drive with the same fundamental amplitude
would draw about I1 rms, but this was not simulated. The four pins together take 0.62 mW at tt,
0.45 mW at ss_hot and 0.85 mW at ff_cold.

LOIN and LOQN differ in R because of the 3.1 fF between them across the pair's LO channel. LOQN
lags LOIN by a quarter period, so the current through that capacitance is in phase with the
voltage at LOQN and against it at LOIN. It adds 2 pi x 2.43 GHz x 3.1 fF = 47 uS to the
conductance of LOQN and takes the same from LOIN, and the two pins' 1/R differ by 95 uS at every
corner. LOIP and LOQP have no such coupling and agree within 0.6%.

The tables are from ``make lo-load`` (``signoff run sweeps/lo_load.toml``) at 52ff669
(2026-12-24), at the four corners listed under Operating conditions, with the
extracted cores and the schematics of the LNA, the comparators and the bias block. The bench
reads at 60 points an LO period. At tt, 120 points read R about 2% higher and P 4% lower, and
moved C, the impedance and the currents by 0.1% or less. R is the least certain figure because
the load's phase is within 3 degrees of -90. Mismatch samples, the crossings, other LO swings and
edges, and the load during a calibration were not run.

.. table:: tt, 1.8 V, 27 C

   ===== ======== ====== =========== ============ ======
   pin   R (kohm) C (fF) I rms (mA)  I1 rms (mA)  P (mW)
   ===== ======== ====== =========== ============ ======
   LOIP  3.64     415.1  6.08        4.76         0.161
   LOIN  4.74     429.1  6.24        4.92         0.124
   LOQP  3.65     414.8  6.07        4.76         0.161
   LOQN  3.26     429.2  6.24        4.91         0.170
   ===== ======== ====== =========== ============ ======

.. table:: ss_cold, 1.62 V, -40 C

   ===== ======== ====== =========== ============ ======
   pin   R (kohm) C (fF) I rms (mA)  I1 rms (mA)  P (mW)
   ===== ======== ====== =========== ============ ======
   LOIP  3.73     397.6  5.29        4.12         0.127
   LOIN  4.89     411.9  5.45        4.27         0.096
   LOQP  3.74     397.3  5.29        4.12         0.127
   LOQN  3.34     412.0  5.44        4.26         0.132
   ===== ======== ====== =========== ============ ======

.. table:: ss_hot, 1.62 V, 85 C

   ===== ======== ====== =========== ============ ======
   pin   R (kohm) C (fF) I rms (mA)  I1 rms (mA)  P (mW)
   ===== ======== ====== =========== ============ ======
   LOIP  4.06     415.9  5.49        4.30         0.118
   LOIN  5.48     430.1  5.64        4.44         0.088
   LOQP  4.08     415.6  5.48        4.30         0.118
   LOQN  3.60     430.3  5.63        4.43         0.125
   ===== ======== ====== =========== ============ ======

.. table:: ff_cold, 1.98 V, -40 C

   ===== ======== ====== =========== ============ ======
   pin   R (kohm) C (fF) I rms (mA)  I1 rms (mA)  P (mW)
   ===== ======== ====== =========== ============ ======
   LOIP  3.19     412.0  6.64        5.20         0.222
   LOIN  4.02     425.8  6.82        5.37         0.177
   LOQP  3.21     411.7  6.63        5.20         0.222
   LOQN  2.90     425.9  6.81        5.35         0.232
   ===== ======== ====== =========== ============ ======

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
       line through 50 ohm and about 24 fF of estimated track, with the couplings of the drawn pair's
       LO channel
   * - Calibration clock
     - 50 MHz, 0 to DVDD with 100 ps edges, through 50 ohm
   * - Logic inputs
     - at DVDD with 100 ps edges; each code reaches DI and DQ through about 1 kohm of
       standard-cell output resistance (an estimate)
   * - Reference
     - 50 uA into IREF, from a current source whose 1 Mohm and 1 pF run from IREF to VSS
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

Every figure in this section comes from one CI run of a clean clone at 9848734 (2026-12-24,
``HOME=$(mktemp -d) bash .ci/run``), which runs ``signoff run`` on ``signoff/orrery.toml``,
``signoff/core.toml`` and ``signoff/crossing.toml``. In each row the figure is the worse of the
I and Q paths. "Extracted" means transistors with the extraction of the drawn core in both paths
(Magic's, with the transistors that share all four nets merged) and the schematics of the LNA, the comparators
and the bias block, and "model" means the Verilog-A model, whose parameters are characterised on
the extracted cores at the same corner and sample in each run. Limits are those of the
*orrery-downmix specification*, section "Acceptance", and the project's own rows that carry the
design review's findings (signoff/orrery.toml says what each row measures).

The table below is generated from the run's ``spec/values.csv`` of each configuration. Least and
greatest are taken over a row's corners, or over its mismatch samples where it has them.

.. include:: datasheet_rows.rst

The figures of each path come from the same run's bench logs (I / Q):

.. include:: datasheet_paths.rst

Path I carries nearly all of the offset before calibration, because the receiver bench's leakage
tone, reflected from the antenna at 242 degrees, mixes down mostly on I. The two paths' trim
steps differ because each path's commutated trim voltage reaches the LNA drain that both cores
share, which is also the cross-path coupling of row cross_path_coupling (unmet, see the design
notes). Calibration takes 356.06 ns at every corner (18 cycles of the 50 MHz clock).

Runs
----

The figures above are from the CI run of 9848734 named at the head of the previous section. It
took 29 minutes on 8 cores and printed "5 passed, 0 failed": core and crossing ended SIGNOFF
PASS, and orrery SIGNOFF OPEN, with 50 of its 51 rows met and row cross_path_coupling (2.79 to
3.30 steps against 0.18) on the pending list. The next CI run, of 62af3ec, read every figure the
same and took 37 minutes. The logic's bench and flow have no corner, so one
figure is given; the flow times the slow (1.60 V, 100 C) and fast (1.95 V, -40 C) Liberty corners
of sky130_fd_sc_hd, and the worst is given. The tables are generated by
``scripts/datasheet_rows.tcl`` and ``scripts/datasheet_paths.tcl`` from that run's folder. The
plots were drawn from the same run's records with ``make plots RUN=FOLDER``, except the two-tone
plot, which is from an earlier run (see Plots). The area comes from ``make area`` at da6eee0,
which has the same circuits and layout.

Pre-calibration offset
----------------------

The offset that the calibration must remove comes from the test tone of the receiver bench, which
stands for LO leakage reflected from the antenna, and from mismatch. The receiver bench prints it
as the mean of each path's baseband difference over the 20 ns before CAL_EN rises at 80 ns, with
the static codes at 32. Over the five fixed-seed mismatch samples at tt in the CI run of 9848734 it
reads as follows (spread as the sample standard deviation).

========================== ======== ======= =======================
source                     mean     spread  worst sample
========================== ======== ======= =======================
receiver I, 5 samples, tt  11.56 mV 0.77 mV 12.40 mV (sample 5)
receiver Q, 5 samples, tt  1.04 mV  0.07 mV 1.11 mV (sample 1)
========================== ======== ======= =======================

Without mismatch the same bench prints the figures of each path in the table of the previous
section.

The trim coverage bench prints the offset at mid-scale, halfway between the baseband at code 0 and
at code 63, over its mismatch samples, on the worse path, in the same run.

============================= ======== ======= =========================
source                        mean     spread  worst sample
============================= ======== ======= =========================
trim_coverage, 20 at tt       10.44 mV 0.56 mV 11.35 mV (sample 5)
trim_coverage, 10 at ss_cold  11.25 mV 0.84 mV 12.43 mV (sample 5)
trim_coverage, 10 at ss_hot   7.74 mV  0.49 mV 8.46 mV (sample 5)
trim_coverage, 10 at ff_cold  10.63 mV 0.60 mV 11.47 mV (sample 5)
============================= ======== ======= =========================

Each trim_coverage sample also searches the comparator's own thresholds, in a deck of its own, so
the comparator's offset below is drawn afresh and is not the offset of the receiver sample with the
same number (every deck draws its mismatch in its own instance order). The two searches cancel
this offset. Its figures were not read from this run; the comparator_offset rows in the table
above give the part of it that the searches do not cancel.

Area
----

The drawn core is 272.9 by 194.5 um (53,079 um²), and the drawn pair of cores (core_pair) is
569.8 by 194.5 um. The LNA, the comparators and the bias block are not drawn yet, so their area
is an estimate. ``make area`` sums each cell's device footprints (MIM plates with their spacing,
resistor bodies with their contact heads, transistor fingers at the contacted poly pitch) and
scales the sum by the drawn core's own ratio of area to footprint, which is 3.3. The three coils
are on-chip spirals outside the cores, estimated apart (155,565 um² for Lg, Ls and Ld), and the
pads are not counted. These are the figures of ``make area`` at da6eee0, which has the same
circuits and layout as the run of the electrical figures above.

============================= ============ ==========
block                         area (um²)   basis
============================= ============ ==========
core pair (I and Q)           110,826      drawn
lna                           10,198       estimate
bias                          9,556        estimate
comparator, two               2,772        estimate
total without coils           133,352
coils Lg, Ls, Ld              155,565      estimate
============================= ============ ==========

The LNA's share is mostly its 45 by 45 um input DC block, and the bias block's is its three
decoupling capacitors on VCM, VBN and VBP.

Gain over the band and noise
----------------------------

In a direct-conversion receiver the LO follows the channel, so the gain over the band is the
zero-IF gain with the LO and the tone moved together. ``make band`` runs the conversion_gain bench
at tt on the extracted cores with both at each channel (``signoff run -j 4 sweeps/band.toml``),
and ``scripts/plot_band.tcl`` reads the four runs. The figures below are from that run at
62db7e6 (2026-12-24). Every channel meets the specification's 14 dB on the worse path, and the 2.4300 GHz channel reads the same figures as conversion_gain in the CI run. The other
corners were not run over the band.

============= ========= ========= ============== =========== ===============
channel (GHz) gain I    gain Q    imbalance, I-Q phase error image rejection
============= ========= ========= ============== =========== ===============
2.4000        17.671 dB 17.678 dB -0.0076 dB     -0.119 deg  58.99 dB
2.4300        17.524 dB 17.530 dB -0.0060 dB     -0.096 deg  60.88 dB
2.4415        17.450 dB 17.459 dB -0.0082 dB     -0.091 deg  60.69 dB
2.4835        17.122 dB 17.131 dB -0.0092 dB     -0.075 deg  61.48 dB
============= ========= ========= ============== =========== ===============

The gain falls by 0.55 dB from the lowest channel to the highest, and the two paths stay within
0.01 dB and 0.12 degrees of each other over the band.

.. image:: gain_band.png
   :width: 560

The receiver's noise figure is an estimate, not a simulation. ngspice has no periodic noise
analysis and its devices make no noise in a transient run, so ``make noise`` puts the figure
together from three benches at the same corner (design notes, Receiver noise, an estimate).
lna_noise gives the LNA's noise figure and each path's baseband noise with the LO stopped,
mixer_gain the baseband resistance with the LO stopped and running, and conversion_gain the gain
through which the baseband noise is referred to the port. The figure is double-sideband. The noise
that the LO folds down from its harmonics and the switches' own noise are left out, so the real
figure will be somewhat higher. It was run at tt only (``signoff sim signoff/orrery.toml lna_noise
mixer_gain conversion_gain --corner tt --samples 0 -j 3``, then ``tclsh
scripts/noise_estimate.tcl``), at 62db7e6 (2026-12-24).

==== ======= ======== ======= ======== ======= ======== =======
path LNA NF  R_off    R_on    v_off    v_on    gain     NF, DSB
==== ======= ======== ======= ======== ======= ======== =======
I    2.17 dB 3356 ohm 351 ohm 28.27 nV 3.74 nV 17.52 dB 3.55 dB
Q    2.17 dB 3356 ohm 283 ohm 28.27 nV 3.16 nV 17.53 dB 3.20 dB
==== ======= ======== ======= ======== ======= ======== =======

The noise densities are per root hertz, v_off at 5 MHz. Path I is the noisier because its R_on is
the higher of the two.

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
code before it. The trace is path I of the CI run of 9848734. Both of its searches end at code 25,
and -1.51 mV of offset is left (path Q ends at code 30 with -1.42 mV).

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
