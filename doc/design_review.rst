Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the product
specification and the plan. The review worked cases as calculations from the plan and the kit's
model cards, with small numeric checks, and simulated nothing. A second reading of the plan later added case SR1. Every finding below was
accepted and the plan was changed before design started. The last column says which bench or test
covers the finding today and which part of the cover is still to come; the pending list in
``signoff/pending`` carries the parts that are not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A PMOS-input StrongARM resets both outputs low. Into a NAND SR latch that forces both latch
       outputs high for the whole low half of CLK, so a logic block reading DOUT at the falling edge
       sees 1 every time. The searches end at 63 and 0 and the average is 32 whatever the offset.
     - fatal
     - NOR SR latch after the StrongARM, so DOUT holds from about 1 ns after each rising edge to
       the next one. The logic reads DOUT on the falling edge, about 9 ns from either edge.
     - Row ``comparator_hold`` of our own at the four corners (hold errors before each falling
       and rising edge, both SWAP states, +-0.2 and +-1 mV), whose counting has known-answer
       tests on a stand-in comparator; the ``receiver`` bench, whose extraction fails when a
       search ends at code 0 or 63; rows ``receiver_clock_latency`` and
       ``comparator_ripple_clock_latency`` of our own at ss_cold and ff_cold, the receiver with
       the logic's clock 0.61 ns late (the routed clock tree's latency at the flow's slow
       corner).
   * - DR2
     - With the LO on, Cy commutated at 2.43 GHz is a switched-capacitor resistor of about
       1/(fLO Cy) across BBP and BBN, so the LO-on differential resistance is a few hundred ohm,
       not 2 RL. A unit current sized for 2 RL gives a 0.4 mV step and too little range. LSB times
       pole equals Iu/(pi C) whatever the resistances, so the step and the pole cannot be set apart.
     - fatal
     - The unit current is set from the LO-on differential resistance measured on the core. Step
       1.27 to 2.5 mV and half range 40 mV or more at every corner, pole of 100 MHz or more.
     - ``baseband_pole`` prints the pole, the trim step of a +-1 code change from the same run
       and pi pole step C / Iu; ``mixer_gain`` prints the LO-on and LO-stopped differential
       resistance; ``trim_coverage`` with 20 mismatch samples at tt and ``trim_coverage_corners``
       with 10 at each other corner.
   * - DR3
     - LO-rate ripple of about +-1.6 mV reaches the StrongARM gates, and the sampling phase moves
       between decisions, so the two searches see different errors that the average keeps. The
       residual budget came to 6.2 to 6.9 mV.
     - serious
     - An RC low-pass per comparator input (2.5 kohm, 0.2 pF). Ripple is budgeted at 0.3 mV. The RC
       now sits behind the swap network (case R7), and the LO feedthrough that set most of the
       ripple is balanced in the mixer (case R2).
     - Row ``comparator_ripple`` of our own, from the ``receiver`` bench at the four corners: the
       comparator's filtered input at each decision against its mean over the next 10 ns, in trim
       steps. Row ``mixer_lo_feedthrough`` holds the LO-rate ripple at the filtered input.
   * - DR4
     - With a DC-coupled LO and VCM at 0.3 VDD the PMOS halves never conduct, so the composite
       switch is an NMOS switch. At ss_cold no common mode lets both halves conduct.
     - serious
     - LO AC-coupled into the switch gates through about 1.5 pF, NMOS gates biased at VBN near
       VCM + 0.4 V and PMOS gates at VBP near VCM - 0.4 V, PMOS wells at VCM.
     - Row ``switch_flatness`` of our own at the four corners, from ``switch_bench``, which
       prints the NMOS and PMOS current shares and the on-resistance spread over VCM +- 0.2 V, and
       the same bench at the slow, cold, low-RC crossing in ``signoff/crossing.toml`` (case R12
       moved it onto the extracted core). The model's compression against the transistors is
       case R17.
   * - DR5
     - Two zero-IF runs give two equations for three unknowns (gain, phase, offset), so a 4 mV offset
       moves the gain read by -4.4 to +2.9 dB.
     - serious
     - Each of the two runs flips the tone's phase by 180 degrees halfway; half of each DC
       difference is the signal and the offset cancels.
     - ``conversion_gain``, and the tests of ``scripts/gain_extract.tcl``: known gain and offset
       recovered, halves in either order, a record without the flip and a lagging second run both
       refused, truncated, garbled and missing records refused.
   * - DR6
     - Both searches truncate, so the rounded average is off by up to 1 LSB, not 0.75 LSB.
     - minor
     - Quantisation budgeted at 1 LSB, with the step held at 2.5 mV or less.
     - Row ``logic_bench`` from ``logic_rtl``, which sweeps the null across one code in
       0.05-code steps with comparator offsets up to +-20 codes and holds the average within
       (-1, +0.5] codes, and the planted fault that drops the rounding bit, which it catches.
       ``model_calibration`` runs the null 0.99 step above a code and comparator offsets of
       +-20 codes on the model in every run. Case R24 asks for rounding searches.
   * - DR7
     - A whole run makes about 110 simulator runs, not one. The planted MSB fault of the trim DAC
       converges at every corner without mismatch, so only sampled model runs could catch it.
     - serious
     - Bit weights taken as DC currents, with one LO-on transient for the differential resistance.
       The calibration bench checks that each weight is within 25% of twice the one below.
     - Row ``trim_weights`` of our own at the four corners, from ``trim_dac_dc``, which takes
       each bit weight as a DC current; the CPU table of the whole run in the README.
       ``model_calibration`` counts a failure for a characterised DAC that breaks that rule, and
       the planted MSB fault fails ``calibration_bench`` at all four corners in the fault check
       of every whole run.
   * - DR8
     - The plan said Cex holds the input resonance over process; the MIM moves 11.5% and Cgs about
       4%. S11 holds because the input Q is about 1.3.
     - minor
     - Reason restated as the low input Q.
     - ``input_match`` at the four corners, and the planted fault that returns Ls to VSS,
       which the fault check catches.
   * - SR1
     - The switch gates are AC-coupled, so in any operating point they sit at VBN and VBP and both
       switches are off. A plain AC analysis of the common-mode loop sees 2 x 3 pF and misses the
       4 pF of Cy that the running LO adds, about 10 pF in all, and overstates the phase margin.
     - serious
     - ``cm_loop`` runs on the whole receiver, opened at the core's CMO and CT pins. For its AC
       runs the switch gates are held at the levels of one conducting switch, so Cy is loaded
       through a real switch and the follower. A 20 uA step into CT with the LO running checks the
       margin.
     - ``cm_loop`` at the four corners and in the ``crossing`` configuration. Here the load is the
       dominant pole, so Cy lowers the crossover and raises the margin (design notes, "Cy hidden
       from the common-mode margin").

Review of the first whole run
-----------------------------

The receiver of the first whole run was read netlist by netlist and record by record, and extra
cases were run outside CI (six mismatch samples of the receiver at tt, the crossings). The findings
below were fixed in the circuits and benches (R8 and R9 in the Verilog-A model). The failing
cases give the figures of the runs that found them. The rows that cover each finding are printed
by every CI run, and their figures are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The schematics carried junction areas but no estimated wire loads (5 fF on DOUT only).
     - serious
     - An estimated load on every analog net of the LNA (5 to 15 fF), the bias block (1 to
       20 fF) and the comparator (2 to 6 fF), each labelled with its length and layer. The core's
       blocks carry their extracted wiring instead, since they are drawn.
     - ``input_match`` and ``lna_noise`` at the four corners with the loads in.
   * - R2
     - BBP - BBN carried 22.8 mV peak to peak at the LO rate, mostly at the fundamental, because
       each baseband node took LOP charge through a 30 um NMOS and LON charge through a 120 um PMOS.
     - serious
     - Each baseband node also carries a shorted dummy pair (70 um PMOS, 17 um NMOS) driven from
       the other phase's gates, so every node sees both device types from both phases.
     - Rows ``mixer_lo_feedthrough`` and ``comparator_ripple`` at the four corners. The extracted
       core first read 0.39 to 0.61 steps of comparator ripple, from settling rather than ripple:
       a code edge kicked the trim DAC's bias line, and bit 5 landed late on a major-carry step
       (design notes, "A code edge kicked the trim DAC's bias line").
   * - R3
     - The forced threshold ramp showed decisions changing back over 5 to 10 mV at ss_cold and
       ff_cold.
     - serious
     - On the comparator alone the band was the simulator's default tolerance (a non-monotonic
       decision, the same on the way up and down), not a dependence on the decision before. The
       threshold searches run with reltol 1e-5, vntol 1e-8 and abstol 1e-14.
     - Rows ``comparator_memory`` (20 samples at tt) and ``comparator_memory_corners`` (10 at each
       other corner): a 0.25 mV ramp up and down about each threshold, band at most 0.5 mV.
   * - R4
     - The common-mode loop had 21 to 29 dB of DC gain, and power_up read 29.0 mV at ff, 85 C,
       1.62 V with high R and C.
     - serious
     - 600 uA in the amplifier's pair, 320/0.35 cascodes and a 120/3 mirror, for about 33 dB. The
       trim DAC's sinks, which load CT with about 22 kohm, had set the limit.
     - ``signoff/crossing.toml``, a configuration of its own with that crossing as its corner
       (rows ``power_up``, ``cm_loop_phase_margin`` and ``cm_loop_gain_margin``).
   * - R5
     - Residuals of 0.13 and 0.17 mV were refused as not printed in mV.
     - serious
     - ``as_printed`` for the receiver's residual and ripple figures and for the comparator's
       offset and band figures.
     - ``receiver`` at every corner.
   * - R6
     - cm_loop, power_up and mixer_gain put resistors and capacitors in place of the trim DAC, the
       comparator and the LNA, and named the kit by a machine path.
     - minor
     - Real next stages in every bench, no ``.lib`` lines, and CMO and CT as two core pins joined
       in ``orrery_rx``, so that cm_loop opens the loop at the drawn core's pins.
     - ``cm_loop``, ``power_up`` and ``mixer_gain`` on the whole receiver.
   * - R7
     - In six mismatch samples at tt the residual reached -5.43 and +4.57 mV, because up to
       4.08 mV of the comparator's offset did not reverse with SWAP.
     - fatal
     - With the RC ahead of the swap network, each StrongARM gate was a small node that recovered
       from the kickback through one swap path, and the two paths differ. The RC now sits behind
       the swap network with its MIM on the gate, so its mismatch reverses with SWAP.
     - Rows ``comparator_nonreversing`` (20 samples at tt) and
       ``comparator_nonreversing_corners`` (10 at each other corner), and row
       ``receiver_mismatch`` (five samples at tt).
   * - R8
     - A model without the chain's phase, or fitted on the schematic, would hold offset_held ten
       or more codes away.
     - serious
     - Carried by the model: characterise on the netlists that the row simulates.
     - ``offset_held`` at every corner, characterised on the extracted core with the offset taken
       at code 32; it prints the model's and the transistors' offset at the held code.
   * - R9
     - The trim DAC's MSB fault patched into the schematic alone would never reach the extracted
       core.
     - serious
     - Carried by the model's part: one patch to the schematic and the layout script together.
     - ``tests/faults/trim_dac_msb_16_units.patch`` changes the schematic and the layout script
       together. LVS of the core still matches with it, and the fault check fails
       ``calibration_bench`` at all four corners in every whole run.
   * - R10
     - Sampled runs of the whole receiver would bring CI to about 85 minutes.
     - serious
     - The comparator's thresholds, memory and non-reversing offset are searched on a comparator
       alone by bisection, bit
       weights are DC currents on the core, and the core's benches run on its extraction with
       each transistor's fingers merged (about 4.8 times faster than Magic's netlist as it is).
       The units of each trim bit now share a drain bus, so they and their steering devices
       merge too: 69 instances a core in place of 240, and trim_coverage's range run at tt took
       14.1 s in place of 29.3 s (design notes, The trim bits' units share a drain).
     - The CPU table of the whole run in the README.

Review of the signed-off receiver and of the quadrature plan
------------------------------------------------------------

The signed-off receiver of 2026-12-23 was read in four parts (the signal path, the offset path and
the model, the layout and extraction, the documents and a new user's first steps), and short runs
were made outside CI. The quadrature plan and the plan of the switched LNA gain step were then read
against the specification, with calculations and small numeric checks and no simulation. Each
finding was accepted and none eases a limit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - ``make`` stopped on a fresh clone with "there is no file build/pex/core.spice".
     - serious
     - The default target builds the drawn core and its merged extraction before the receiver
       bench, and the README says what ``make`` runs and how long it takes.
     - ``make`` in a fresh clone with an empty HOME, before each release.
   * - R12
     - switch_flatness was judged on the mixer schematic with ideal bias dividers. With the drawn
       gate tracks the same deck read 25 to 26% at ss_cold and 32.5% at the slow, cold, low-RC
       crossing (limit 25%).
     - serious
     - switch_bench runs core I of the I/Q receiver's extraction with the LO through 50 ohm, the
       bias block and both comparators, and reads each gate's level over the second half of each
       LO half period. The PMOS gate-bias resistors return to VSS instead of VBP, in schematic and
       layout, for about 0.12 V more PMOS drive; growing the LO capacitors bought only about 4 mV
       of swing per 2 um.
     - Row ``switch_flatness`` at the four corners and in ``signoff/crossing.toml``, on the
       extraction.
   * - R13
     - Only LON crossed Cy (12.9 fF to the follower node against 0.04 fF from LOP), which added
       about 2.2 mV of self-mixing offset at tt.
     - serious
     - LON now climbs over its own capacitor column and crosses in the gap above Cy, so neither LO
       line crosses Cy: 0.015 and 0.46 fF to the follower node (LOP, LON) in the extraction.
     - Extracted coupling of each LO line to the follower node in the core's layout notes;
       ``mixer_gain``'s offset and LO figures.
   * - R14
     - offset_held and the model's code-32 offset were read at 40 to 50 ns, before the baseband
       settled, which moved the model's code by one at ss_hot.
     - serious
     - The code-32 offset and the held offset are read in windows that end at 110 and 130 ns, and
       the drift between the two is printed and fails above 0.1 trim step.
     - ``offset_held`` at every corner with its drift figure.
   * - R15
     - The datasheet put Lg, Ls and Ld off chip, while ``orrery_rx`` joins them in the cell with no
       package between.
     - serious
     - They are on-chip spirals outside the drawn core, lumped with a Q of 10. The datasheet and
       its diagram say so, and ``make area`` estimates each spiral's size from its inductance
       (``scripts/coil_area.tcl``, with tests).
     - The datasheet's pins, diagram and area table; ``make test``.
   * - R16
     - Figures of earlier runs that named no run stood in the review page, the design notes and the
       model notes, and this page said that cases were worked by a person.
     - serious
     - Each design note names the commit whose runs gave its figures. The review tables name the
       rows that cover each finding, and their figures are in the README's results table, from
       one CI run that it names.
     - The README's results table and the datasheet, both from one named CI run.
   * - R17
     - The model covered compression in the specification, but no compression figure existed, and
       the datasheet had no receiver noise, gain over the band or LO input load.
     - serious
     - Row ``model_compression`` of our own at every corner (input-referred 1 dB compression of the
       worse path on the model, at least 10 dB above the gain benches' tone) and
       ``model_compression_agreement`` at tt (model less a transistor point, 1 dB at most), with a
       compression plot. Outside CI, ``make band`` reads the zero-IF gain at tt over the band with
       the LO following each channel (17.12 to 17.67 dB, with a plot), ``make noise`` estimates
       the receiver's double-sideband noise figure from three benches (3.55 dB on I at tt,
       labelled as an estimate), and ``make lo-load`` reads each LO pin's load at the four
       corners (0.40 to 0.43 pF in parallel with 2.9 to 5.5 kohm). The datasheet gives all three
       with their runs.
     - Rows of our own, ``make band``, ``make noise`` and ``make lo-load``, and the datasheet's
       sections Gain over the band and noise and LO input load.
   * - R18
     - trim_weights promised monotonicity but judged only the 25% ratios, DNL was never sampled in
       mismatch, and a coverage threshold inside the last step counted as covered.
     - minor
     - ``scripts/trim_extract.tcl`` counts a code whose current does not rise above the code
       below as a weight error. Rows ``trim_dnl`` (20 samples at tt) and ``trim_dnl_corners``
       (10 at each other corner) hold the DNL at 0.5 step, the residual budget's share.
     - Rows ``trim_weights``, ``trim_dnl`` and ``trim_dnl_corners``; known-answer tests of the
       script with a flat step, an MSB of 16 units and a wide step.
   * - R19
     - Figures computed in decks had no known-answer test: the phase and gain margin, hold
       errors, on-resistance spread, bit weights, power-up error and the IIP3 intercept.
     - minor
     - Known-answer tests in ``make test``: the trim DAC's weights and DNL
       (``scripts/trim_extract.tcl``), and, on stand-in cells with known answers run through the
       benches' own decks, the comparator's hold errors, the power-up error, the CM loop's phase
       and gain margins (a three-pole loop, each path weaker in turn) and the switch's
       on-resistance spread; the two-tone intercept as one model procedure with a known record.
       Each case fails on a factor of 2 or a swapped sign, and each has a case that must fail.
     - ``make test``.
   * - R20
     - One sample number is not one die across decks, but the datasheet said that the same samples
       gave the comparator's own offset.
     - minor
     - The datasheet says that each deck draws its mismatch afresh.
     - The datasheet's offset section.
   * - R21
     - The merged extraction carried the whole BBP and BBN diffusion on one dummy finger beside each
       device's own share, and the merged-against-Magic comparison was older than the larger LO
       capacitors and covered tt alone.
     - minor
     - ``scripts/merge_parallel.tcl`` cuts the source of a shorted dummy, on which Magic puts a
       net's whole diffusion, back to the dummy's own share, and fails if that would go negative.
       ``make pex-compare`` simulates the unmerged and merged extractions on mixer_gain at the
       four corners.
     - Tests of the merge with the total on the first and on the last finger; the comparison's
       results, recorded in the core's layout notes, last at da6eee0 with the trim DAC's drain
       buses (gain within 0.006 dB, the pole 3 to 4% high on the merged netlist).
   * - R22
     - A quarter of the core was empty, the trim centroid was checked on slot indices, and BBP's
       tracks sat beside VDD (81.9 against 44.3 fF).
     - minor
     - The trim DAC's centroid is checked on drawn coordinates and its unit rows now sit at one
       pitch. BBP and BBN run alike beside VDD (105.2 and 108.1 fF). Core Q is drawn beside
       core I in the cell core_pair, as I's mirror image, with the four LO lines in a channel
       between them. The baseband load is drawn wide and low (238.9 by 49.4 um), with its
       amplifier beside the MIM band, so the core is 272.9 by 194.5 um (53,079 um², 88% in the
       blocks) and the pair 569.8 by 194.5 um. The mixer and the LO channel did not move. The
       extracted I and Q LO lines agree to 0.001 fF (171.17 and 175.06 fF a line) against the
       34 fF allowed, and LOIN and LOQN couple 3.13 fF.
     - ``make pair`` (DRC, LVS against two cores and the LO table, in ``make layout``),
       ``make antenna`` and the core's DRC and LVS in ``signoff/core.toml``. The core's layout
       notes, sections Floorplan, Core pair and Checks, and the design notes' entry on the
       empty quarter give the figures and the benches run.
   * - R23
     - Antennas, density and voltage across devices were unchecked, and the layout notes did not
       say so.
     - minor
     - ``make antenna`` runs Magic's antenna check. It found four metal3 violations on the trim
       DAC's code spines (ratio 472.9 against 400), which now step onto metal4, and reports none.
       Density and voltage across devices stay unchecked, as the layout notes say.
     - The core's layout notes.
   * - R24
     - Both searches truncate, so with no comparator offset the average is floor(null): -1.94 mV
       at ss_hot, -2.07 mV at ss_cold.
     - minor
     - Not built. A half-step source steered with SWAP needs a new core pin and a logic output and
       redraws the trim DAC. The redundant decision that each search now ends with (case Q2)
       does not round either. The worst residual from truncation is about one step, inside the
       6 mV budget at every corner.
     - ``receiver`` at every corner.
   * - R25
     - model_gain's signal pole rested on a gain ratio under 1%.
     - minor
     - A third tone at LO + 243 MHz in the gain run gives the pole a ratio well above the
       simulator's resolution.
     - ``model_gain``'s printed pole.
   * - R26
     - The CM amplifier's tail had 129 mV of V_sd against 102 mV of V_dsat at ss_cold, and its
       comment gave 600 uA where it carried 493 uA.
     - minor
     - Both inputs of the CM amplifier go through matched 3/4 resistor dividers, which gives the
       tail about 250 mV at ss_cold (129 mV before), and the comment gives about 0.5 mA at tt.
       Rows ``cm_loop_phase_margin_mismatch``, ``cm_loop_gain_margin_mismatch`` and
       ``power_up_mismatch`` of our own run five samples at ss_cold.
     - ``cm_loop`` and ``power_up`` at ss_cold with mismatch samples.
   * - R27
     - baseband_pole fitted its step from 20 ns while the baseband still slewed at ss_cold.
     - minor
     - baseband_pole holds the first code to 60 ns and fits a rising and a falling step on each
       path, and prints the worst of the four.
     - ``baseband_pole`` at every corner.
   * - R28
     - Conversion gain at ff, 85 C, 1.62 V with low R and C read 14.88 dB, 0.9 dB above the limit,
       and no row held it.
     - serious
     - A corner of ``signoff/crossing.toml`` at that crossing, with the conversion gain row on each
       path.
     - ``conversion_gain`` at that crossing in every CI run (15.10 dB at 9848734), and
       ``make crossings`` with the whole I/Q receiver's rows at three more crossings (Crossings).
   * - Q1
     - With P = atan2(D90, D0) from the flip runs, a perfect pair reads P_I = 0 and P_Q = -90
       degrees, so "Q's phase less I's, less 90" read -180 on a perfect pair and 0 with LOQP and
       LOQN swapped.
     - serious
     - The phase error is e = P_I - P_Q - 90 degrees.
     - Row ``iq_phase_error`` at every corner and over five samples at tt; tests of
       ``scripts/gain_extract.tcl`` (Q lines swapped read 180 degrees and fail, Q 100.0 ps late
       reads -2.5 degrees and fails); the planted fault ``lo_q_swapped``, which swaps core Q's LO
       pins and fails ``iq_phase_error``.
   * - Q2
     - The searches run in lockstep, so one path's code is a static offset on the other's
       decisions, and a wrong early decision cannot be undone by a binary search.
     - serious
     - Each search ends with one redundant decision on the side of its result that bit 0 did not
       test, made with both codes within a code of their results (18 cycles, 360 ns). The coupling
       itself is 2 to 3 steps over the forced range, far above the 0.18 step that the plan
       allowed, because each path's commutated trim current reaches the LNA drain that both cores
       share. Four attempts to isolate the cores were simulated (more follower current, an
       antiphase cancelling network, a split cascode with 0.15 um cascodes, and a cascode, drain
       and tank for each core with 0.5 um cascodes and a retuned input). The fourth meets the row
       and every other row but one in a whole CI run: the transistors then compress 1.7 dB below
       the model's fit, against the 1 dB of row model_compression_agreement. It was backed out
       (design notes, The LNA with a drain for each core was backed out).
     - Row ``cross_path_coupling`` of our own at ss_cold and ff_cold, unmet with four attempts
       recorded, on the pending list; rows ``receiver`` and ``receiver_mismatch`` with both paths
       calibrating at once; ``logic_rtl``'s coupled cases.
   * - Q3
     - The supply split used budgets for the CM amplifier and the trim DAC that the built blocks
       do not draw.
     - minor
     - ``supply_current`` prints each block's VDD current, read across short rail resistors of
       the cell, and the budget is taken from it.
     - Row ``supply_current``.
   * - Q4
     - One shared follower gives each load less gm and couples the two switch nodes.
     - minor
     - One follower a path at 2.2 mA; at 2.7 mA the gain rose by 0.35 dB only, so 2.2 mA stays.
     - ``conversion_gain`` and ``supply_current``.
   * - Q5
     - Two cores make the whole-receiver benches dearer, about 5 more minutes of CI.
     - minor
     - Met in the CI run of 9848734 and missed in the next, of 62af3ec (2,227 s, 37 minutes),
       in which every bench, the untouched logic flow too, took 14 to 60% longer, with the same
       figures. The units of each trim bit share a drain bus, so the extracted core merges to 69
       instances from 240 and each whole-receiver run takes about half the time. The benches drive
       the LO from a B source that sets no breakpoints, the offset-reading benches step at 60
       points a period (30 misread ss_cold), the receiver bench keeps the analog trtol that
       XSPICE would cut to 1, the threshold search steps at up to 100 ps, and our rows on the
       longest runs come first, because sign-off starts runs in row order. The CI run of 9848734
       took 29 minutes on 8 cores (1,733 s), against 71 minutes at 1a01e5c, with 186 CPU-minutes
       in the spec check's runs against 478.
     - The CPU table in the README, from the run folders of the CI run of 9848734
       (``scripts/run_times.tcl``), and the design notes, Whole CI run of bb4bb74 and Thirty
       points an LO period were too coarse at ss_cold.
   * - Q6
     - The datasheet omitted where the reference's 1 Mohm and 1 pF return; to VDD, they raise the
       supply current.
     - minor
     - Operating conditions name their return, pin IREF the supply current's dependence on it.
     - Row ``supply_current``, with that source.

The gain-step findings G1 to G5 concern the switched LNA gain step, which is not built yet and
stands on the pending list. Their fixes are in the plan: a valid bit for each mode's code (G1), two
flops on GAIN_LOW with an aborted calibration on a mode change (G2), current steering in the
cascode rather than a switched shunt (G3), a MIM bypass of 2 pF or more on each switched cascode
gate (G4) and the low mode's gain taken as the high mode's less a step of 11 to 13 dB (G5).
