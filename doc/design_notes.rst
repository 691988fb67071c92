Design notes
============

Each entry is a design failure met while building the receiver, with its cause and the fix. An
entry's title names the commit that last changed its text and that commit's date. Its figures are
those of the ``signoff sim signoff/orrery.toml BENCH --corner CORNER`` runs made for that commit, on
the schematic unless the entry says extracted. Later runs do not update them.

LNA
---

Bias current ran away at ff_cold (dd4ac5d, 2026-12-22)
   The LNA drew 10 mA at ff_cold against 6 mA at tt. The bias replica was one 1.55 um finger and M1
   was built from 5 um fingers, so the two sat in different model bins and the mirror did not track
   over process. M1 is now 126 fingers of exactly the replica's 1.33 um, and ff_cold draws 6.2 mA.

Hand-run decks disagreed with signoff (dd4ac5d, 2026-12-22)
   Early sizing decks run in plain ngspice, without the kit's ``ngbehavior=hsa`` setting, read W and
   nf differently and gave a wrong match and current. Tuning is now done only through signoff, or
   with the kit's spinit copied beside the deck.

A deck's own supply parameter overrode the corner (dd4ac5d, 2026-12-22)
   A ``.param vdd=1.8`` left in a deck comes after signoff's corner value and wins, so every corner
   ran at 1.8 V. Decks now take ``vdd`` and ``dvdd`` from signoff only.

Noise of the port resistor (dd4ac5d, 2026-12-22)
   Setting ``temp=`` on the 50 ohm port resistor to hold it at 290 K acted as an offset on the
   circuit temperature (about 317 K at 27 C). The port resistor is now ``noisy=0`` and its 290 K
   noise is added back in the noise figure.

Figures lost after a second analysis (dd4ac5d, 2026-12-22)
   ``$&vector`` fails once a later analysis changes the current plot, so each figure is copied
   into a control variable as soon as it is computed.

Mixer, baseband load and bias
-----------------------------

PMOS thresholds higher than planned (31d4990, 2026-12-22)
   The plan took 0.60 V for the PMOS threshold, which holds on this kit only near L = 0.15 um. A
   5/0.35 diode needs 1.25 V of Vsg at 50 uA and L = 1 needs 1.54 V. Mirrors moved to L = 0.25,
   which also avoids the third of the current that L = 0.15 mirrors lost to DIBL at low Vsd.

Wrong drain and source resistance on wide devices (31d4990, 2026-12-22)
   nrd and nrs were first entered per finger, which cut a 60-finger mirror's current by 60%. They
   are now 0.29/W on the total width, as the symbol's template has it. The trim DAC's sinks had the
   same slip, with 20 mV of source drop and 120 uA of common-mode error.

Common-mode loop gain too low (31d4990, 2026-12-22)
   With L = 0.15 PMOS loads the loop gain was 15 dB. The amplifier's PMOS pair is now cascoded with
   gates at VSS, and the loop keeps 81 to 88 degrees of phase margin over the corners with Cy
   loaded as the running LO loads it (case SR1).

PMOS switch halves too weak at ss_cold (31d4990, 2026-12-22)
   With 60 um of PMOS the on-resistance spread over VCM +- 0.2 V was 65% at ss_cold. 120 um brings
   it to 16%. The PMOS half still carries only 1.7% of the current at VCM - 0.2 V there.

LO-stopped baseband resistance (31d4990, 2026-12-22)
   With the LO stopped the differential resistance reads about ten times the LO-on value (3.6 kohm
   against 356 ohm at tt), not the three to four times the plan expected, because the switches are
   fully off with their gates at VBN and VBP.

LO feedthrough at the baseband (b9f6dde, 2026-12-22)
   Each baseband node took LOP-phase gate charge through its 30 um NMOS and LON-phase charge
   through its 120 um PMOS, and the two did not cancel. With no RF and no offset, BBP - BBN
   carried 22.6 mV peak to peak at the LO fundamental and the comparator's filtered input 3.5 mV
   (mixer_gain, tt). Each node now also carries a shorted dummy pair, a 68 um PMOS and a 17 um
   NMOS, driven from the gates of the other phase. Every node then sees both device types from
   both phases, so the balance holds over process: 1.1 and 0.08 mV at tt, 2.2 and 0.24 mV at
   ff_cold. A PMOS dummy alone, or a MIM capacitor, nulled one corner only (its best width moved
   from 40 um at tt to 34 um at ff_cold). The dummies load the switch gates, so the gate swing
   fell and switch_flatness at ss_cold now reads 21.8% against its 25% limit.

Common-mode loop gain limited by the trim DAC (a8c9343, 2026-12-22)
   The DAC's NMOS sinks load CT with about 22 kohm, and the amplifier's L = 0.15 cascodes gave
   only 34 kohm of output resistance at 1.8 mS of pair gm. The loop gain was 26 dB at tt and
   power_up read 29.4 mV at ff, 85 C, 1.62 V with high R and C. The tail now carries 600 uA, the
   cascodes are 320/0.35 and the NMOS mirror 120/3, for 32.9 dB at tt and 7.8 mV of power-up
   error at that crossing.

Cy hidden from the common-mode margin (b9f6dde, 2026-12-22)
   In an operating point the AC-coupled switch gates sit at VBN and VBP, both switches are off,
   and an .ac run sees only the two 3 pF load capacitors. cm_loop holds the gates at the LO-on
   levels of one conducting switch for its .ac runs, and checks the margin against a step with
   the LO running. Here the load is the dominant pole, so Cy lowers the crossover (48 to 34 MHz
   at tt) and raises the margin from 60 to 70 degrees. The step's 3.3% overshoot agrees with
   the 70 degrees.

Comparator kickback in the common-mode step (a8c9343, 2026-12-22)
   The comparator's 50 MHz kickback moves CMO by about 4 mV peak to peak, more than the 2% band
   of a 20 mV step, so the step never read as settled. The step response is now the difference
   of two runs, with and without the step.

Mixer layout: gate contacts on both sides (bdd270f, 2026-12-22)
   Under L = 0.26 um the kit's MOS generator puts the gate contacts of a multi-finger device on
   alternate sides, so the trim DAC's top-only placing procedure did not fit the mixer's switches,
   follower and source. ``gate_framed_mos`` draws a metal1 frame that joins both sides, and the
   strips leave through via1 only.

Mixer layout: devices placed far off their row (bdd270f, 2026-12-22)
   The first draw placed MBS, MBD and the switch row 28 to 195 um above their rows, because the
   ring height was worked out from the total width instead of the finger width. It now uses w/nf.

Mixer layout: second LO capacitor missing (bdd270f, 2026-12-22)
   The generator places a new cell on the box, and Magic refused a second 22 by 22 MIM on top of
   the first ("Can't place a cell on an exact copy of itself"), so CNP was never drawn. Each device
   procedure now sets the box at the device's own centre first.

Mixer layout: Cy above the generator's size limit (bdd270f, 2026-12-22)
   The MIM generator stops at 30 um a side by default, below Cy's 44 by 45. Its wmax and lmax are
   parameters, so the call raises them to 60, and Cy stays one device that LVS matches directly.

Mixer layout: MIM plates extracted twice (bdd270f, 2026-12-22)
   Magic extracts metal4 over metal3 across a MIM's whole area on top of the device, 43 fF on a
   bare 22 by 22 kit capacitor and 173 fF on Cy, about 4.5% too much. Nothing is changed in the
   layout; the extracted netlist is read with this in mind.

Baseband load layout: via1 wider than the mirror's strips (50f0989, 2026-12-22)
   The first draw had 160 via.5a errors in Magic's rules on the strips of the 3 um NMOS mirror,
   where the generator's 0.23 um strip metal1 is narrower than a 0.26 um via1. Widening the metal1
   under every strip via to 0.32 um then put the outer strips 0.115 um from the gate frame (1,552
   met1.2 errors in Magic, 26 m1.2 in KLayout). The outer strips now keep 0.13 um on the frame's
   side, and both decks are clean.

Baseband load layout: MIM plates extracted twice (50f0989, 2026-12-22)
   BBP and BBN read 141 fF of wiring capacitance, of which 128.9 fF is the metal4-over-metal3
   overlap that Magic extracts on top of a bare 38.5 by 38.5 MIM, as in the mixer. The wiring
   itself is about 12 fF on each side. Nothing is changed in the layout.

Trim DAC and comparator
-----------------------

Steering switches starved the units (31d4990, 2026-12-22)
   A 1/0.5 steering switch left the 4/2 unit source at the edge of saturation at ss_cold. Short
   4/0.15 switches keep 0.55 V across the unit there.

State-dependent comparator decisions (31d4990, 2026-12-22)
   With the NOR latch loading the StrongARM outputs directly, the comparator made two hold errors
   at +-0.2 mV at ss_cold. Two inverters per side now sit ahead of the latch.

Offset that SWAP did not reverse (2405d0e, 2026-12-22)
   The input low-pass sat ahead of the swap network, so each StrongARM gate was a small node fed
   through one of the swap paths. When the tail turned on, the pair's gate charge pulled both gates
   and they recovered through the path they were on, whose resistance differs between the straight
   and crossed paths and from sample to sample. At the decision the gates still carried that
   difference, and it did not reverse with SWAP. On the comparator alone (comparator_offset, six
   samples at tt) it came to 0.42 to 8.95 mV, enough to explain the receiver residuals of up to
   5.4 mV. With the RC still ahead but every swap switch ten times wider, the same samples read 0
   to 0.16 mV, so the swap paths carried it and the RC's own mismatch did not. The RC now sits
   behind the swap network with its MIM on the gate, which takes the kickback directly, and its
   mismatch reverses with SWAP. The same six samples then read 0 to 0.03 mV, which is the
   bisection's step. The filtered gate nets keep the names FP and FN, so that the receiver bench's
   probes still find them.

Comparator memory was the simulator's tolerance (2405d0e, 2026-12-22)
   On the comparator alone at tt without mismatch and with the default tolerances, a 0.25 mV ramp
   up and down about the threshold gave decisions that changed back over 2.75 to 3.25 mV, the same
   way on the way up and the way down. That is a non-monotonic decision, not a dependence on the
   decision before. With reltol 1e-5, vntol 1e-8 and abstol 1e-14 the band is 0 mV in 20 samples
   at tt and at most one 0.25 mV step in 10 samples at each of ss_cold, ss_hot and ff_cold. The
   benches that search the comparator's threshold now set those tolerances for the comparator
   runs. The bands of 5 to 10 mV seen earlier on the whole receiver were not rerun with the tight
   tolerances, so their cause there is inferred from the comparator alone.

Diode missing from the first trim DAC layout (c69517d, 2026-12-22)
   LVS of the first draw found one PMOS too few, on IBDAC and VDD: the mirror diode MD had been
   left out of the script. It now sits in the top row with the PMOS halves of the bit drivers.

Supply tie lost its contact cover (c69517d, 2026-12-22)
   When the source and drain tracks of the unit rows moved over the devices, the metal1 drop of
   each row's supply tie started above its li-to-metal1 contact and left it bare (met1.4, m1.5 and
   m1.6 in both decks). The tie now has its own metal1 pad around the contact.

A rebuilt layout drew over the previous one (c69517d, 2026-12-22)
   Magic's ``load`` reads a ``trim_dac.mag`` left by an earlier build, and the script drew on top
   of it. signoff's copy for the fault run holds build/, so the patched BBP drain and the old BBN
   drain were both drawn and LVS reported BBP and BBN shorted instead of the moved drain. The
   cell is now emptied before it is drawn, and a rebuild over old files gives the same geometry as
   a clean one (KLayout XOR of the two GDS files, no difference on any layer).

Receiver integration
--------------------

Core layout: block ports read as the whole cell (32cea76, 2026-12-22)
   The core script reads each block's port boxes with Magic's ``findlabel``. Right after ``load``
   there is no box in the cell, so ``findlabel`` only printed "Put the box in a window first" and
   every mixer port came back as the mixer's outline. The script now selects the top cell before
   each ``findlabel``.

Core layout: BBP and BBN loaded unequally by the trim DAC (32cea76, 2026-12-22)
   In the extracted core BBP carries 537 fF of wiring capacitance and BBN 514 fF. The core's own
   BBP and BBN wires add about 13 and 11 fF. Most of the difference is inside the trim DAC
   (325 against 304 fF when it is extracted alone, 82 against 47 fF to VDD). Where in the DAC
   the extra coupling to VDD sits has not been traced yet, and nothing is changed in the layout.

Reference current of the wrong sign (31d4990, 2026-12-22)
   The first receiver benches pulled the 50 uA reference out of the bias block's IREF pin, so
   nothing was biased and the conversion gain read -15.5 dB. The bench source now pushes the current
   into the pin, and the gain reads 18.1 dB at tt.

Calibration logic never reset (31d4990, 2026-12-22)
   d_cosim hands Icarus a level that is held from time zero without an edge, so a reset held low
   from the start never triggered the asynchronous reset and the registers stayed unknown. The
   benches now pulse the reset low after the start.

Trim code did not follow TRIM before calibration (31d4990, 2026-12-22)
   The code output was a combinational choice between TRIM and the search register. Under d_cosim it
   stayed at 0 until the first input change, so the pre-calibration offset read at code 0. The code
   is now a register that loads TRIM every cycle while calibration is off.

Held LO still slowed the simulation (31d4990, 2026-12-22)
   The comparator-threshold run of trim_coverage held the LO at zero swing, but the pulse sources
   still broke the time step at every LO edge and one sample took over 8 minutes. Stretching the LO
   period for that run brought a sample to about 80 seconds.

Trim coverage cost a whole receiver run per threshold ramp (32d508c, 2026-12-22)
   trim_coverage forced a ramp through the whole receiver for the comparator's thresholds, about
   110 CPU-s per sample. A second comparator instance in the same deck is now searched alone by
   bisection in one transient (stop, alter and resume at each falling clock edge), with the LO
   held. A 20 ps step limit on that run cost 60 CPU-s by itself. With 200 ps it took 13 s, but at
   ss_cold the thresholds moved by up to 0.75 mV and the non-reversing offset read 0.66 mV against
   0.04 mV at 20 ps. With 50 ps the same sample reads within 0.03 mV of the 20 ps run, and a whole
   sample costs about 45 CPU-s.

Benches lost their probes inside the drawn core (e494c17, 2026-12-22)
   The extracted core is flat, so the mixer's inner nets are named ``xmixer_gnp`` and
   ``xmixer_follow`` there, and its devices are renumbered (MBS alone becomes 62 devices).
   cm_loop now holds the switch gates through the flat names, and mixer_gain reads the
   follower's source voltage but no longer prints the follower current, which needed a device
   probe. switch_bench characterises the switch on the mixer's schematic, which it includes itself,
   since the mixer is no longer a cell of its own.

Extracted core runs slower (e494c17, 2026-12-22)
   With about 1,000 parasitic capacitors and the split devices, the benches on the extracted core
   take two to four times the CPU of the schematic at tt (cm_loop about 1,100 s against 250 s,
   baseband_pole about 490 s against 220 s, with eight runs sharing the machine). The whole run
   grows with it; see the CPU table in the README.

Weaker switches on the extracted core at ss_cold (61efe8b, 2026-12-23)
   The first CI run on the extracted core read a 2.68 mV trim step at ss_cold against 2.13 mV on
   the schematic, and a baseband pole fit of 82 MHz whose pi pole step C / Iu is 0.39 where the
   other corners read 0.78 to 1.17. The drawn gate tracks and the feedthrough dummies load the
   LO coupling capacitors, so the switches see less gate swing and conduct less. The same cause
   makes switch flatness miss at the slow, cold crossing with low R and C (27.5%). The LO coupling
   capacitors have since grown against the gate load (see LO coupling below).

A code edge kicked the trim DAC's bias line (394c038, 2026-12-22)
   On the extracted core comparator_ripple read 0.39 to 0.61 trim steps (0.02 to 0.12 on the
   schematic). The baseband after a code step crept by about 2 mV over the next 10 ns, so the
   comparator's input at a decision sat up to 1 mV from its mean over the half cycle after it:
   settling, not LO ripple or kickback. The extraction showed why: the unit bias line IBDAC ran on
   the gate track next to the MSB's steering line DT5 in every unit row (65 fF, against 7 fF to
   DB5). A 1.8 V edge on DT5 moved IBDAC by some tens of mV, every unit's current with it, and the
   line recovers only through the mirror diode (tens of ns). IBDAC now takes the lowest gate track
   of each row under a VDD shield track, which brings its coupling to DT5 and DB5 to 4.2 and
   3.3 fF. comparator_ripple at tt on the extracted core: 0.12 steps (``signoff sim
   signoff/orrery.toml receiver --corner tt``, 2026-12-22).

The MSB landed late on a major-carry step (394c038, 2026-12-22)
   With the bias line shielded, ss_cold and ss_hot still read 0.49 and 0.62 trim steps. At 32 to
   16 and 26 to 32 the baseband first swung the wrong way by up to 33 mV and settled only 4 to
   5 ns after the falling clock edge, because every bit had the same 2/1 inverter pair and bit 5's
   drives 32 steering gates and a track across the whole array. The comparator's RC then had half
   the time it was planned to have. Bit 5's drivers are now 8/4 and bit 4's 4/2, so that the three
   upper bits see about the same load per unit of driver width. ss_hot reads 0.13 steps
   (``signoff sim signoff/orrery.toml receiver --corner ss_hot --samples 0``, 2026-12-22).

CI ran 86 minutes on the extracted core (394c038, 2026-12-22)
   Three changes cut the CPU without dropping a sample or a corner. Every configuration now asks
   ngspice for its KLU solver, which ran trim_coverage's range run at tt in 43 s against 62 s,
   with waveforms within 10 uV (lna_noise falls back to the default solver for .noise by itself
   and reads the same 2.11 dB). trim_coverage is a command bench with two decks, so that the
   comparator's 620 ns threshold search runs on the comparator alone instead of carrying the
   whole receiver and the extracted core through it (28 s against about 150 s). cm_loop's two
   closed-loop runs use a 10 ps step and 220 ns, with the current step at 100 ns, instead of 5 ps
   and 300 ns. The step still settles to 2% within 26 ns at tt and its overshoot reads 2.70%
   against 2.65%. power_up keeps its 600 ns: at 280 ns the supply current still read 8.5 mA
   against 9.55 mA settled, so some bias is still starting there.

KLU stalled the comparator's own searches (0fe8a17, 2026-12-23)
   The first whole run with KLU for every simulation failed at the cold corners. The comparator
   alone, under the tolerances its threshold search needs (reltol 1e-5, vntol 10 nV), lost its
   operating point with KLU in 11 of 20 comparator_offset samples at ss_cold and ff_cold, and then
   stopped in timestep too small or ran on for more than 17 minutes. trim_coverage's threshold
   run failed the same way in 2 of its 50 runs. ss_cold sample 1 runs through in 31 s with
   Sparse. The two comparator-alone decks now ask for Sparse, and trim_coverage's driver fails on
   a log that says the simulation was aborted or the timestep too small, which it missed before.

A missed pause left the threshold search reading one state (2b0174a, 2026-12-23)
   In the next whole run, tt sample 7 of trim_coverage reported no threshold with SWAP high. Its
   threshold run had paused for the first three trials and then run on to 620 ns, so the other 25
   trials all read the final state. The deck paused on ``stop when time = T``, and in the HSPICE
   compatibility mode that the sign-off sets for ngspice (``ngbehavior=hsa``) the pause at 75.2 ns
   was missed; the same deck without that mode paused 31 times. It now pauses at the first step
   after each time (``stop when time > T``) and deletes the pause before, which stays true. Sample
   7 then reads a plain threshold of 6.43 mV, where comparator_offset's separate runs read
   6.46 mV (``signoff sim signoff/orrery.toml trim_coverage --corner tt --samples 7``,
   2026-12-23). The failed run had failed as it should: its extraction found no threshold and
   said so.

The extracted core's fingers set the cost of CI (7f543cc, 2026-12-23)
   With the model's benches added, CI came to an estimated 60 to 70 minutes on 8 cores, about
   33,000 CPU-seconds, most of it transients on the extracted core. ngspice's own count on the
   model's offset run at tt put 84 s of its 114 s in loading the matrix, 2.7 ms a Newton
   iteration, for 875 transistors on the core: Magic lists each finger as a transistor of its own
   (the mixer's follower source alone is 62), and the matching dummies, whose four terminals are
   all VDD, are evaluated at every step too. The schematic core ran the same deck in 34 s. The
   core's benches now run on the project's own extraction (``make pex``): Magic's netlist with each
   transistor's fingers merged, which in a netlist without wire resistance is the same circuit, and
   the shorted transistors dropped. The deck runs in 25 s and reads within 16 uV of the unmerged
   netlist at codes 16, 32 and 48 (README, Blocks). The mismatch samples draw one value for each
   merged instance, with the kit's spread for its whole area, so sampled figures move by a
   sample's chance. The whole CI run of a clean clone then took 27.6 minutes with the model's
   rows in it (239dac4, 2026-12-23).

A drain node per trim DAC unit kept the core from merging (1f15404, 2026-12-24)
   Each of the DAC's 63 units had its own drain node, so no two of its units or switches shared
   four nets and the merge left the array as drawn: 240 instances on the merged core, and 3333
   circuit equations on trim_coverage's range run at tt, which took 32.2 s of analysis. The units
   of each bit now share one drain node (U0 to U5), in the schematic and through a metal3 and
   metal4 bus per bit in the layout. The DAC is then an ordinary binary-weighted one built of
   parallel units, with the same bit currents. The merged core has 69 instances, and the same
   deck has 1509 equations and runs in 14.1 s (both decks run by hand with ``rusage all``). The
   buses add 2.4 fF a unit to bit 5's drain node and up to 6.8 fF a unit to bit 3's, and 6.4 fF
   to BBP and 7.5 fF to BBN (Trim DAC layout, section Drain buses). On the extracted core at tt,
   trim_dac_dc reads the same to every printed digit, and trim_coverage moves only in its last
   digits (half_range_mv 56.454 to 56.450, midscale_offset_mv 10.379 to 10.376,
   range_common_mode_v 0.51696 to 0.51695). In baseband_pole at tt the pole that sets the row
   went from 212.35 to 207.80 MHz (the rise on I), the falls on I and Q from 468.4 to 532.7 MHz
   and 698.4 to 724.8 MHz, and lsb_i_mv from 1.990 to 1.961. A bit now gets one mismatch draw
   with the kit's spread for its whole area, so sampled DNL moves by a sample's chance. Three samples at ss_cold read 0.113 to
   0.266 LSB of DNL with no falling step (``signoff sim signoff/orrery.toml trim_dac_dc --corner
   ss_cold --samples 3``).

Calibration logic
-----------------

The reset test started from known state (6b0bae2, 2026-12-23)
   The first reset test held CAL_EN low until the reset and counted no unknown output, even with
   the reset of SWAP removed from a copy of the logic. With CAL_EN low the logic loads TRIM and
   clears SWAP and DONE by itself on the third falling edge, so every register was known before
   the reset came. The test now holds CAL_EN high until the first reset, and the copy without the
   SWAP reset reads 14 unknown outputs.

Icarus took known bits for unknown (6b0bae2, 2026-12-23)
   The offset path model first flagged an unknown code with ``$isunknown({code, swap})``, which
   Icarus 13 returned as 1 for fully known values, so every decision came out unknown. The model
   now tests the reduction XOR of the same bits against ``1'bx``.

The router spent minutes on a dense floorplan (6b0bae2, 2026-12-23)
   At 30% core utilisation and a placement density of 0.6 the detailed router cleared its last
   six violations only in a stubborn-tiles pass of 106 s, and the flow took 236 CPU-seconds. At
   20% and 0.4 it finishes with no violation in 48 s, and the whole flow in 111 CPU-seconds
   (``signoff sim signoff/orrery.toml logic_flow``, 2026-12-23).

Datasheet
---------

The receiver's pre-calibration window begins before the baseband settles (a407ece, 2026-12-23)
   The receiver bench prints the pre-calibration offset as the mean over the 20 ns before CAL_EN
   rises at 40 ns. The code is 0 until the logic's first falling clock edge at 15 ns, so the
   baseband is still settling to the static code's level in that window at the slow corners. The
   CI run of a clean clone at 2b0174a reads 5.54 mV at ss_cold and 9.10 mV at ss_hot, where the
   same records average 14.03 mV and 11.35 mV from 60 to 110 ns, with the code still at 32. The
   datasheet gives both figures. CAL_EN now rises at 80 ns and the run ends at 460 ns. ss_cold
   then prints 14.02 mV before calibration, and the calibration ends at the same code (26) with
   the same residual of 1.79 mV (``signoff sim signoff/orrery.toml receiver --corner ss_cold
   --samples 0``, 2026-12-23).

The trim coverage range run steps the code before code 0 has settled (b3dd97f, 2026-12-23)
   The range run holds code 0 from the start and steps to code 63 at 25 ns, but the baseband is
   still rising from its start-up level then, by 15 to 17 mV over the last 10 ns at tt, 51 to
   56 mV at ss_hot and 148 to 157 mV at ss_cold (same CI run). The code-0 level reads low, so the
   half range and the mid-scale offset are off, and the coverage margin can read high. The
   datasheet marks those figures and leaves out the ss_cold mid-scale offset. The range run now
   holds code 0 until 60 ns and ends at 90 ns, and reads each level over the last 10 ns before
   the step and before the end. Without mismatch ss_cold then reads a half range of 82.2 mV
   (31.4 steps of 2.62 mV) where it read 139 mV, and a margin of 70.5 mV; tt reads 56.2 mV and
   44.6 mV (``signoff sim signoff/orrery.toml trim_coverage --corner ss_cold --samples 0``, and
   the same at tt, 2026-12-23).

Model
-----

The receiver still starts up at 30 ns at ss_cold (163aab0, 2026-12-23)
   The first offset_held run at ss_cold held code 27, where the model put the offset at
   -0.18 mV, and read -14.9 mV on transistors. The same held run carried on to 90 ns read
   -61 mV over 10 to 20 ns, -14.9 mV over 20 to 30 ns, 0.75 mV over 50 to 60 ns and 0.88 mV over
   80 to 90 ns, so the LO coupling and the baseband common mode were still settling where both
   the characterisation and the held run read their offsets. The model's offset run now holds
   code 32 until 50 ns and reads it over the 24 LO periods before, and the held run reads the
   same window. At ss_cold the model then finds code 26, with -1.81 mV on the model and -2.34 mV
   on transistors (``signoff sim signoff/orrery.toml offset_held --corner ss_cold``, 2026-12-23).

The start-up drift also spoiled the block gains (163aab0, 2026-12-23)
   The first model_gain run at tt stopped because the mixer's gain at 48.6 MHz read higher than at
   24.3 MHz, which no pole fits. The window of the two-tone block run started at 20 ns, and a
   drifting baseband puts a ramp under a 41 ns window that leaks into its first and second
   harmonics. The window now starts at 40 ns, and model_gain at tt reads 17.19 dB on the model
   against 17.29 dB on transistors.

The model's third-order products sat at the simulator's error (163aab0, 2026-12-23)
   The first model_linearity run at tt read the intercept at -8.8, -7.3 and -6.6 dBm at -40,
   -35 and -30 dBm a tone. Its third-order products rose by 2.4 dB a dB, not 3, because at
   -40 dBm they sat 62 dB under the fundamentals, within ngspice's error at its default
   tolerance. The two-tone deck now runs with reltol 1e-6 at -30, -25 and -20 dBm, where the
   intercept reads -6.38, -6.35 and -6.24 dBm, close to the -6.4 dBm that the fitted third-order
   terms give by hand.

Benches
-------

The comparator's threshold search was written three times (d626e04, 2026-12-23)
   comparator_offset, the model's characterisation and trim_coverage each had a bisection of the
   comparator's threshold of their own, and trim_coverage's was the paused 620 ns run that once
   missed a pause. All three now compose ``benches/common/comparator_thresholds.sp``, which decides
   each trial in a run of its own from reset, at the common mode that the bench gives it. We kept
   the 60 mV span of the other two, so that their trials and thresholds stay exactly as they were
   and a sample keeps room beyond the 12.8 mV offsets seen at ff_cold. model_calibration and
   offset_held print the same figures as before at tt and ss_cold and in tt samples 1 and 2.
   trim_coverage's resolution goes from 0.024 to 0.029 mV, its thresholds move by up to 0.042 mV
   and its margin by 0.04 mV (tt, samples 1 and 2), and its search takes 15 to 20 s of a run at tt
   against 6 s, because 28 short runs of 34.8 ns at a 20 ps step take longer than one 620 ns run at
   50 ps. A whole run at tt took 49 and 62 CPU-s against 48 s before.

   comparator_offset's memory ramp is now a deck of its own, run after the search. Its thresholds
   and non-reversing offsets read as before in tt samples 1 to 6, but in 20 samples at tt the band
   read one 0.25 mV step in samples 1 and 4, where the single deck read 0 in every sample of the
   last whole run. The ramp's middle step lies within 0.015 mV of the threshold, so its decision is
   at the simulator's error. The single deck cut down to its ramp reads 0 in both SWAP states of
   sample 1, and 0.25 mV in both once its trial source is taken out. That source does nothing
   during the ramp, but its break points at 15 and 15.1 ns change the time steps, and the middle
   decision with them. A band of one step is therefore no measured memory. The extreme corners read
   as in the last whole run (0 at ss_cold, 0.25 mV at most at ss_hot and ff_cold, 10 samples each).
   Figures from ``signoff sim signoff/orrery.toml comparator_offset --corner tt --samples 20`` and
   the same with ``--corner ss_cold,ss_hot,ff_cold --samples 10``, with ``ngspice -b`` on the
   composed decks of tt sample 1, 2026-12-23.

Thirty points an LO period were too coarse at ss_cold (62d742f, 2026-12-24)
   The whole CI run of bb4bb74 read 0.2557 step of comparator ripple on path I at ss_cold,
   against the 0.25 of row comparator_ripple and 0.090 in the run of f092606. The same composed
   deck with the core extracted before the drain buses read 0.2580, so the buses were not the
   cause. With the PULSE LO at a 10 ps ceiling and the default trtol, as at f092606, it read 0.0907
   step and residuals of 2.06 mV on I and 0.24 mV on Q, and with the smooth LO at 60 points a
   period 0.0917 step, 2.10 mV and 0.19 mV. At 30 points Q's searches ended at code 27 with
   2.14 mV left, and the model's at 28. The 30 points had been checked at tt only (The LO's
   breakpoints set the time step of every whole-receiver run). At ss_cold a code step settles
   with a slower tail, which the coarse step follows with an error of a few tenths of a millivolt
   at the decision. The four decks that read a baseband offset (the receiver, the model's offset
   and held runs and trim_coverage's range run) now take 60 points a period. At ss_cold
   ``signoff sim signoff/orrery.toml BENCH --corner ss_cold --samples 0 -j 1`` then reads 0.0917
   step of ripple and codes 26 and 28 on the transistors (receiver), codes 26 and 28 on the model
   (model_calibration), and 2.07 mV held on I (offset_held, 0.18 mV at 30 points), which is the
   truncation of case R24 in the design review. The four runs took 138, 77, 102 and 29 s with four
   at once.

A project root with capitals broke the logic's d_cosim runs (e8ef725, 2026-12-25)
   ``.ci/run`` in a clean clone under a ``mktemp -d`` folder with capitals in its name, at ccd83e1,
   ended "4 passed, 1 failed": model_calibration and receiver_latency failed on 'Unable to open
   input file' with the clone's path in lower case, offset_held's ngspice had not finished after
   30 minutes, and the planted fault trim_dac_msb_16_units could not be judged. ngspice lowercases
   a d_cosim's sim_args, and the command benches' deck composition wrote the project's root into
   them; the earlier clean-clone runs had lower-case paths. The composition now copies the
   compiled logic into the run folder and names it there in lower case, as signoff does for the
   .sp benches, and a missing file fails the bench (tests compose_cosim_copied and
   compose_cosim_missing). ``signoff sim signoff/orrery.toml BENCH --corner tt`` for
   model_calibration, offset_held and receiver_latency then ran in a clone under such a folder:
   residual 0.4866 mV held (offset_held), 1.509 mV (receiver_latency).

LO coupling
-----------

Switch flatness missed at the slow, cold crossing (61efe8b, 2026-12-23)
   switch_bench read a 27.5% on-resistance spread at ss, -40 C, 1.62 V with low R and C, where
   the switch gates swung 765 mV (NMOS) and 694 mV (PMOS). With the LO's 0.81 V amplitude and
   863 fF per 22 by 22 um capacitor at low C, those swings put about 51 fF of gate load on each
   NMOS gate and 144 fF on each PMOS gate, most of it from the 120 um switch PMOS and the 68 um
   dummy on the same net. The same loads predict 774 and 717 mV at ss_cold with high C, where
   switch_bench reads 777 and 718 mV. The four LO capacitors were grown against that load on the
   schematic first (``signoff sim signoff/crossing.toml switch_bench --corner ss_cold_low_rc``,
   2026-12-23):

   ================== ============ ============ ============
   CNP, CPN, CPP, CNN NMOS swing   PMOS swing   spread
   ================== ============ ============ ============
   22 by 22 um        765 mV       694 mV       27.5%
   24 by 24 um        771 mV       709 mV       24.0%
   26 by 26 um        776 mV       722 mV       21.3%
   28 by 28 um        780 mV       733 mV       19.0%
   30 by 30 um        785 mV       742 mV       17.1%
   22 by 32 um        777 mV       725 mV       20.6%
   22 by 34 um        779 mV       729 mV       19.7%
   22 by 36 um        781 mV       733 mV       18.9%
   ================== ============ ============ ============

   We drew 28 by 28 um first. The mixer's axis then moved 6 um to the right, and bb_load with it,
   so bb_load's left spines landed on the metal4 strips that carry them down over the mixer's
   left edge and LVS found VCM shorted to VDD, VSS, IBCM and CMO. The capacitors are now 22 by
   34 um, grown upwards only. The mixer is 24.25 um taller and so is the core (272.9 by
   235.2 um), and the trim DAC's BBP and BBN spines go on up to the baseband lines above it.
   Note that the extracted gate nets carry more than the schematic. Summing the extraction's
   wire capacitance before the change, and counting the tracks of the other LO phase twice, each
   NMOS gate had about 56 fF more and each PMOS gate 83 fF more. By the same divider the drawn
   PMOS gates at the crossing should now swing about as much as the schematic's did before
   (about 695 mV). That figure is an estimate and was not simulated.

The larger LO capacitors slowed the start-up at ss_cold (61efe8b, 2026-12-23)
   With the gate-bias resistors left at 0.69/20 (9.9 kohm at tt), the gate bias settled with a time
   constant of about 15 ns instead of 10 ns. baseband_pole at ss_cold read 93.2 MHz against
   118.7 MHz before the change, because the baseband still read -108 mV (-55 mV before) and was still
   moving when the code stepped at 30 ns, and the fit took some of the start-up tail as its pole.
   The same start-up had already moved the windows of offset_held and model_gain. The resistors are
   now 0.69/13 (6.6 kohm at tt), so the time constant is about 10 ns again, and the pole reads
   127.0 MHz (``signoff sim signoff/orrery.toml baseband_pole --corner ss_cold --samples 0``,
   2026-12-23). The slower bias also lifted the NMOS gate peak to 2.02 V at ff, -40 C, 1.98 V with
   high R and C, above VDD. With 0.69/13 it reads 1.96 V there (1.95 V before the change). The
   shorter resistors let the gates droop a little more in each LO half period, so the spread at the
   slow, cold crossing reads 21.2% with 774 and 723 mV of swing.

The LO feedthrough balance shifted with the swing ratio (61efe8b, 2026-12-23)
   The dummy pairs balance the gate charge of the two phases at each baseband node, and that
   balance depends on the ratio of NMOS to PMOS gate swing, which fell from 1.11 to 1.07 at tt.
   With the 68 um PMOS dummies mixer_lo_feedthrough read 0.063, 0.034, 0.038 and 0.180 mV at tt,
   ss_cold, ss_hot and ff_cold, against 0.026 mV at tt and 0.092 mV at ff_cold before. With
   70 um dummies it reads 0.109 and 0.122 mV at tt and ff_cold. tt rose and ff_cold fell, so no
   one width nulls both, and 70 um is kept as the width that gives the lowest worst corner. With the
   0.69/13 gate resistors it reads 0.115, 0.032, 0.078 and 0.120 mV (``signoff sim
   signoff/orrery.toml mixer_gain --corner CORNER --samples 0``, 2026-12-23), within the
   0.3 mV limit.

The mixer's gain fit found a rising gain at tt (f368696, 2026-12-23)
   With the larger LO capacitors model_gain stopped at tt, because the mixer's gain read 0.03%
   higher at 48.6 MHz than at 24.3 MHz (a power ratio of 0.9997), which no single pole fits.
   Before the change the ratio was 1.0022, a pole at 898 MHz. The baseband tones alone fall by
   2.8% in power between the two frequencies, and the LNA drain's tones by 2.9%, so the mixer's
   own gain is flat to within the reading and its side of 1 is chance. The fit now takes a rise
   of less than 1% in power (0.04 dB) as no pole and fails on anything larger. model_gain reads
   0.091 dB at tt with no pole, and 0.042, 0.109 and 0.028 dB at ss_cold, ss_hot and ff_cold
   (``signoff sim signoff/orrery.toml model_gain --corner CORNER --samples 0``, 2026-12-23).

Drawn core
----------

LON crossed Cy and LOP did not (8d44b3a, 2026-12-23)
   The lower LO row put LON's metal5 line straight across Cy's top plate, 12.9 fF to the follower
   node against 0.04 fF for LOP, while the layout notes said the two lines coupled alike. One LO
   phase then reached the follower and mixed with itself. LON now climbs over its own column and
   crosses above Cy, below LOP's line, so neither line crosses Cy: LON couples 0.46 fF to the
   follower and LOP 0.015 fF. mixer_gain's idle baseband offset at tt moved from -3.14 to -1.58 mV,
   and the idle LO ripple at the comparator's filtered input from 0.115 to 0.098 mV (extracted).

Switch flatness on the extracted core (a36f8c4, 2026-12-23)
   switch_bench had characterised the mixer's schematic with ideal bias dividers. It now runs the
   extracted core with the bias block, the comparator, the LNA and the LO through 50 ohm, takes
   each gate's level over the second half of each LO half period, and holds the gates there while
   it sweeps the switch node. On the drawn core the gates swing 749 and 703 mV at ss_cold, and the
   spread read 36.0% there (the earlier deck's peak reading gave 26%). The PMOS half was the weak
   one: its gate sat at VBP (2/26 of VDD) less the swing, and it carried 0.6% of the current at
   VCM - 0.2 V. The PMOS gate-bias resistors now end on VSS, which gives the PMOS 0.12 V more drive
   at ss_cold. The spread now reads 6.6, 16.7, 4.4 and 8.5% at tt, ss_cold, ss_hot and ff_cold, and
   20.3% at the slow, cold crossing with low R and C (``signoff sim signoff/orrery.toml
   switch_bench --corner CORNER`` and ``signoff sim signoff/crossing.toml switch_bench --corner
   ss_cold_low_rc``, at 53b2e1e), with 748 and 700 mV of gate swing at ss_cold. Growing the LO capacitors again was the other way
   to more drive, but on the schematic each 2 um of capacitor height bought only about 4 mV of PMOS
   swing (the table under LO coupling). VBP is no longer used inside the core but stays a pin.
   The PMOS gates' new bias moved the feedthrough balance: mixer_lo_feedthrough reads 0.141, 0.048,
   0.101 and 0.108 mV at tt, ss_cold, ss_hot and ff_cold (0.098 mV at tt before), within its
   0.3 mV limit, and conversion_gain reads 17.21 and 18.50 dB at tt and ss_cold (17.29 and 18.36 dB
   in the last CI run), extracted, ``signoff sim signoff/orrery.toml BENCH --corner CORNER``.

The CM amplifier's tail was near triode at ss_cold (a36f8c4, 2026-12-23)
   The input pair's gates sat at VCM, about 0.5 V at ss_cold, where the pair needs 0.99 V of
   source-gate voltage (its threshold is 0.96 V there, and L = 0.15 is already the kit's lowest),
   so the tail MT had 129 mV across it against 102 mV of saturation voltage, and 372 uA of its
   intended 493 uA flowed. Its comment also gave 600 uA. A wider pair or less current would have
   won about 20 mV each. Both inputs are now taken at 3/4 of their level through matched
   dividers (RSD on SENSE, RRA and RRB on VCM), and the tail has 253 mV at ss_cold (574 mV at tt)
   with 409 uA (519 uA at tt) in a schematic operating point, and 250 mV on the extracted core in
   power_up's third mismatch sample at ss_cold. The reference divider pulls VCM down by about 20 mV
   (3.3 uA through the bias block's divider). On the extracted core the CM loop reads 67.9 degrees
   and 32.1 dB at ss_cold, and 67.1 to 69.4 degrees and 31.4 to 32.4 dB over its five mismatch
   samples (``signoff sim signoff/orrery.toml cm_loop --corner ss_cold --samples 5 -j 1``), and
   power_up reads 5.17 mV there and 7.26 to 18.02 mV over its five samples (the same command for
   power_up), and 2.37 mV at tt. At the fast, hot, low-supply crossing with high R and C it reads
   81.6 degrees, 30.3 dB and 7.80 mV, against 6.21 mV for power_up in the last CI run
   (``signoff sim signoff/crossing.toml BENCH --corner ff_hot_low``).

The CM error in mismatch comes from the DAC's current balance (a36f8c4, 2026-12-23)
   In power_up's third sample at ss_cold the loop holds its divided inputs 11.5 mV apart (2.1 mV
   with no mismatch), and the common mode reads 18.0 mV high. The pair's threshold mismatch there is
   only 3.1 mV. The amplifier's output (CMO, joined to CT) carries the DC difference between the
   trim DAC's unit sources and its sinks through the load resistors, and the pair must be
   unbalanced by that current: 29 uA in that sample against 5 uA with no mismatch. The error is
   that current over the loop's transconductance, and the 3/4 level shift takes a quarter of that
   transconductance away. The row holds (20 mV), with 2 mV to spare in that sample. A level shift
   of 0.8 or more tail current would win some of it back, and was not tried.

Magic counted the baseband diffusion twice (8d44b3a, 2026-12-23)
   Magic puts a net's whole diffusion on the source of a transistor whose drain and source are that
   net, and every other device keeps its own share, so its netlist gave BBP 224.2 um² of
   p-diffusion where 118.5 um² are drawn. The finger merge passed the sum on unchanged. It now
   takes the other shares off that source (see Core layout, section Junction areas of the merged
   extraction).

The trim DAC's bits were off centre as drawn (95262ce, 2026-12-23)
   The centroid check ran on slot indices, but a unit row's height follows its gate track count, so
   as drawn every code's centre sat 0.5 to 1.3 um below the array's, 0.8 um apart between codes.
   The unit rows now stand at one pitch, and the check runs on the drawn centres of the unit sources.

Antenna ratio on the code spines (4a1edc1, 2026-12-23)
   Magic's antenna check found the gates of the bit 0 to 3 input inverters on 119 um of metal3
   (ratio 472.9 against 400). The code spines now step onto metal4 just below the driver row.

Benches rerun at tt after the drawn core's changes (53b2e1e, 2026-12-23)
   With the LO lines off Cy, the PMOS gates on VSS, the CM amplifier's dividers and the DAC's new
   rows and tracks, the extracted core reads at tt: conversion_gain 17.21 dB, supply_current
   9.58 mA, baseband_pole 285.0 MHz with a 1.648 mV step, cm_loop 69.3 degrees and 32.5 dB,
   power_up 2.37 mV, receiver a 1.20 mV residual (code 24 from 12.0 mV before calibration,
   ripple 0.052 step), offset_held 1.06 mV at the held code 24, and model_gain 0.067 dB between
   model and transistors. These are from ``signoff sim signoff/orrery.toml BENCH --corner tt``, and
   none of them misses its limit.

A quarter of the core was empty (9a4278b, 2026-12-24)
   bb_load stood 155.6 by 91.0 um above the mixer, with its amplifier rows stacked over the MIM
   band, and the row left about 115 by 91 um above the trim DAC empty. The core was 272.9 by
   236.1 um (64,443 um²). bb_load is now 238.9 by 49.4 um, with the amplifier beside the band and
   its rows in the reverse order, so that the PMOS row meets the top channel. The core is 272.9 by
   194.5 um (53,079 um², 88% of it in the blocks' bounding boxes) and the pair 569.8 by 194.5 um
   (110,826 um²). The devices and their sizes are the schematic's, and the mixer did not move
   against the core's left edge, so the LO channel is the same with shorter lines (LOIN to LOQN
   3.13 fF, 4.12 before). BBP and BBN read 105.2 and 108.1 fF to VDD (105.1 and 108.0 before).

   The first cut (5ffc9fb) ran REF beside SENSE for 90 um (7.5 fF) and CMO beside VCM over the
   band, and the CM loop's phase margin fell to 67.9 degrees at tt and 66.4 at ss_cold. VCM now
   runs between REF and SENSE as a shield, CMO runs alone, and the long tracks over the band are
   0.3 um wide. The figures below are on the extracted core, from ``signoff sim
   signoff/orrery.toml BENCH --corner CORNER --samples 0 -j 1``, before at c504c29 and after at
   9a4278b (both 2026-12-24). conversion_gain's row reads the I path, the lower of the two.

   ============================ ========= ======== ============== =============
   figure                       tt before tt after ss_cold before ss_cold after
   ============================ ========= ======== ============== =============
   baseband_pole (MHz)          210.83    209.99   139.26         138.78
   cm_loop phase margin (deg)   69.45     69.13    68.05          67.71
   cm_loop gain margin (dB)     32.40     31.64    32.00          31.17
   conversion_gain (dB)         17.489    17.489   18.854         18.853
   image_rejection (dB)         46.46     46.47    46.63          46.64
   ============================ ========= ======== ============== =============

   The loop's phase crossover moved from 235 to 219 MHz at tt, with CMO 11 fF and SENSE 8 fF
   heavier. ``make layout`` (DRC and LVS of the pair), ``make antenna`` and each block's own DRC
   and LVS (Baseband load layout, section Checks) are clean at 9a4278b, and ``signoff run
   signoff/core.toml -j 1`` ends SIGNOFF PASS. The other benches, ss_hot and ff_cold, and the
   mismatch samples were not run.

Quadrature pair
---------------

The I/Q receiver places the drawn core twice (core Q mirrored) on the LNA's drain, each with its
own comparator, and the bias block feeds each path from its own mirror branch. The runs below
used ``--samples 0`` unless an entry says otherwise, and simulate the extracted core in both
paths.

Follower current (be15658, 2026-12-23)
   Each follower runs at 2.2 mA (bias mirror MMIXI and MMIXQ at 7.8/1, 39 uA; the follower's
   source reads 2.22 mA at tt in the operating point). The plan allowed 2.7 mA if 2.2 mA cost more
   than 1 dB of gain. It costs 0.35 dB at tt: conversion_gain reads 17.50 and 17.55 dB (I, Q) at
   2.2 mA, and 17.85 and 17.90 dB with both mirrors at 9.49/1 for 2.7 mA (the composed tt deck of
   conversion_gain with those two widths changed, run with ``ngspice -b``). 2.2 mA is kept. The
   mirror was later rebuilt with a larger diode (Follower mirror in the mixer, below).

The LNA's tank with two mixers (be15658, 2026-12-23)
   With Ctank left at 21.9 by 21.9 um the second mixer moves the drain's gain peak from 2.380 GHz
   (the same deck with core Q taken out) to 2.355 GHz. An AC sweep of the drain against the port at tt (the composed input_match deck with
   Ctank changed, ``ngspice -b``) gives:

   ============== =========== ============ ============ ============
   Ctank          peak        2.400 GHz    2.440 GHz    2.4835 GHz
   ============== =========== ============ ============ ============
   21.9 by 21.9   2.355 GHz   20.69 dB     20.50 dB     20.17 dB
   20.5 by 20.5   2.385 GHz   20.58 dB     20.49 dB     20.28 dB
   19.5 by 19.5   2.405 GHz   20.38 dB     20.34 dB     20.19 dB
   18.0 by 18.0   2.430 GHz   19.93 dB     19.95 dB     19.87 dB
   ============== =========== ============ ============ ============

   The plan expected Ctank to fall by a mixer's input capacitance, about 0.3 pF. The follower
   bootstraps most of its gate capacitance, so one mixer adds only about 0.1 pF at the drain.
   A 0.3 pF cut (18.0 um) centres the peak at 2.43 GHz but loses 0.55 dB at 2.44 GHz, since the
   peak itself falls as it moves up (20.77 dB at 2.355 GHz, 19.95 dB at 2.430 GHz). Ctank is now
   20.5 by 20.5 um (0.12 pF less), which puts the peak back where the single path had it and
   flattens the band to 0.3 dB.

Supply current (be15658, 2026-12-23)
   supply_current reads each block's current from the drop across its own VDD rail branch in
   orrery_rx (0.2 to 2 ohm, estimated met4 rails), so the table comes from one run at tt:

   ============= ========
   block         current
   ============= ========
   LNA           5.555 mA
   core I        3.157 mA
   core Q        3.157 mA
   comparators   0.020 mA
   bias          0.154 mA
   total         12.042 mA
   ============= ========

   Each core is its follower (2.22 mA), the CM amplifier and the trim DAC. The total is 0.96 mA
   under the specification's 13 mA.

KLU failed the first time step of cm_loop (be15658, 2026-12-23)
   cm_loop holds the switch gates at their LO-on levels for the AC runs through 1 ohm resistors
   from bench sources, and opens them for the transient. With one source holding the same gate of
   both cores, every transient stopped with "Timestep too small; initial timepoint", even with the
   resistors at 1e12 ohm. Sparse 1.3 ran the same deck, and so did a deck with any one of the four
   sources. Each core now has its own holding sources, and KLU runs it. The transient was also
   shortened from 220 to 160 ns (step at 60 ns): at tt the margins are unchanged and the step
   settles within 2% in 42.1 ns against 42.4 ns, in 197 s against 360 s.

The lagging path has the lower baseband resistance (be15658, 2026-12-23)
   From the same run the two paths read different trim steps and poles: baseband_pole at tt
   gives a step of 2.04 mV on I and 1.68 mV on Q, and mixer_gain gives 368 and 298 ohm of LO-on
   differential resistance. The baseband had settled (levels flat within 0.05 mV over each 10 ns
   window). With Q's LO moved to lead I by a quarter period (the composed tt deck of
   baseband_pole with ``lo_delay_q`` at three quarters of a period) the steps swap to 1.67 mV on I
   and 2.05 mV on Q, so the difference follows which path lags and comes from the two cores
   commutating on the shared drain a quarter period apart. The cores themselves are identical.
   At ss_cold I's step reads 2.76 mV (Q 2.40 mV), above the 2.5 mV that the plan gives the trim
   step, and the whole receiver's calibration benches see both.

Figures lost between analyses (be15658, 2026-12-23)
   As in the LNA's bench, a vector made by ``let`` in one analysis's plot is gone after the next
   analysis, and mixer_gain and lna_noise printed empty figures for the I path. Every figure
   vector is now created before the first analysis.

Gain imbalance of the pair in mismatch samples (be15658, 2026-12-23)
   ``signoff sim signoff/orrery.toml conversion_gain --corner tt --samples 5 -j 1`` (2026-12-23)
   reads a gain imbalance of -0.119, -0.046, -0.114, -0.281 and +0.113 dB (I less Q) in samples 1
   to 5, so iq_gain_imbalance_mismatch misses its 0.2 dB in sample 4, where image rejection falls
   to 35.82 dB. The phase error stays within 0.62 degrees. Each path's gain moves by 0.3 dB
   (sigma) over the samples. In sample 4 the operating point puts core I's follower at 2.036 mA
   and core Q's at 2.289 mA, while the bias block's two mixer branches differ by 0.5% (37.46 and
   37.28 uA). The difference comes from the follower's current mirror inside the mixer, whose
   diode is one 5/0.25 um device against 62 units of the same size on the source side. The
   follower's gain rises with its transconductance, and 12% of current can account for the 0.28 dB.
   The fix belongs in the mixer and its layout (a diode of more area with the same ratio) and is
   not made here; the row stays as it is.

Figures of the pair over the corners (be15658, 2026-12-23)
   The conversion gain is each path's zero-IF gain (conversion_gain), with the gain imbalance
   (I less Q), the phase error P_I - P_Q - 90 degrees and the image rejection from the same two
   runs. The crossing is ff, 85 C, 1.62 V with low R and C (``signoff sim signoff/crossing.toml
   conversion_gain --corner ff_hot_low_rc``).

   ========== ======== ======== ========= =========== ========
   corner     gain I   gain Q   imbalance phase error IRR
   ========== ======== ======== ========= =========== ========
   tt         17.50 dB 17.55 dB -0.043 dB -0.45 deg   46.7 dB
   ss_cold    18.66 dB 18.75 dB -0.093 dB +0.39 deg   44.0 dB
   ss_hot     17.52 dB 17.55 dB -0.033 dB -0.70 deg   43.9 dB
   ff_cold    16.72 dB 16.75 dB -0.035 dB -0.38 deg   48.3 dB
   crossing   15.09 dB 15.12 dB -0.032 dB -0.67 deg   44.2 dB
   ========== ======== ======== ========= =========== ========

   baseband_pole holds code 16 to 60 ns, steps to 48 (rising), to 31 at 85 ns (falling) and to 33
   at 110 ns, and fits each step. The falling step is the faster one on both paths, so the rising
   step of the I path sets pole_mhz at every corner:

   ========== ============ ============ ============ ============ ==============
   corner     I rising     I falling    Q rising     Q falling    step I, Q
   ========== ============ ============ ============ ============ ==============
   tt         194.9 MHz    329.9 MHz    270.5 MHz    604.3 MHz    2.04, 1.68 mV
   ss_cold    122.0 MHz    181.1 MHz    148.5 MHz    293.1 MHz    2.76, 2.40 mV
   ss_hot     141.9 MHz    277.6 MHz    182.1 MHz    442.8 MHz    2.39, 2.06 mV
   ff_cold    269.4 MHz    568.4 MHz    358.9 MHz    651.0 MHz    1.74, 1.46 mV
   ========== ============ ============ ============ ============ ==============

   cm_loop reads the same margins on both paths: 71.1, 71.6, 72.7 and 69.9 degrees of phase margin
   and 19.3, 19.5, 19.9 and 18.8 dB of gain margin at tt, ss_cold, ss_hot and ff_cold, and 74.0
   degrees and 20.0 dB at ff, 85 C, 1.62 V with high R and C (``signoff sim signoff/crossing.toml
   cm_loop --corner ff_hot_low``). power_up reads 3.96, 5.46, 5.28 and 2.96 mV of common-mode error
   at tt, ss_cold, ss_hot and ff_cold, the two paths within 0.003 mV of each other, and 5.97 mV at
   ff, 85 C, 1.62 V with high R and C. input_match reads -20.17,
   -14.48, -13.66 and -18.06 dB and lna_noise 2.15, 1.86, 2.80 and 1.58 dB at tt, ss_cold, ss_hot
   and ff_cold.

Gain over the band (be15658, 2026-12-23)
   The LO follows the channel in a direct-conversion receiver, so the gain over the band is the
   zero-IF gain with the LO and the tone moved together. The composed tt deck of conversion_gain
   was run with ``ngspice -b`` at each channel (``lo_period`` and the tone's frequency changed,
   gain_extract given the same frequency and a window of 24 LO periods):

   ============ ======== ======== =========== ========
   channel      gain I   gain Q   phase error IRR
   ============ ======== ======== =========== ========
   2.4000 GHz   17.64 dB 17.68 dB -0.49 deg   46.5 dB
   2.4300 GHz   17.50 dB 17.55 dB -0.45 deg   46.7 dB
   2.4415 GHz   17.43 dB 17.48 dB -0.42 deg   47.0 dB
   2.4835 GHz   17.12 dB 17.17 dB -0.37 deg   47.4 dB
   ============ ======== ======== =========== ========

Receiver noise, an estimate (be15658, 2026-12-23)
   ngspice has no periodic noise analysis, so the receiver's noise figure is put together from
   three benches of the same corner. lna_noise gives the LNA's noise figure and each path's
   baseband noise at 5 MHz with the LO stopped (v_off, with the LO-stopped resistance R_off from
   mixer_gain). Taking the thermal noise of R_off out of v_off leaves a noise current i_n (trim
   DAC, CM amplifier). With the LO running the baseband sees R_on from mixer_gain instead, so its
   noise is v_on^2 = 4 k T R_on + i_n^2 R_on^2. Referred to the port through the conversion gain G
   of conversion_gain, against the source's noise in both sidebands, the back end adds
   v_on^2 / (2 G^2 k T0 50 ohm) to the LNA's noise factor (a double-sideband figure). The estimate
   leaves out the noise that the LO folds down from its harmonics and the switches' own noise.

   ========== ========= ================ ================ ==============
   corner     LNA NF    v_on I, Q        NF I             NF Q
   ========== ========= ================ ================ ==============
   tt         2.15 dB   3.88, 3.29 nV    3.63 dB          3.25 dB
   ss_cold    1.86 dB   4.94, 4.31 nV    3.73 dB          3.33 dB
   ss_hot     2.80 dB   4.82, 4.12 nV    4.67 dB          4.23 dB
   ff_cold    1.58 dB   3.19, 2.76 nV    2.96 dB          2.65 dB
   ========== ========= ================ ================ ==============

   The noise densities are per root hertz. The I path is the noisier because it leads Q and
   has the higher R_on (see the lagging path above). mixer_lo_feedthrough reads 0.127, 0.035,
   0.081 and 0.137 mV at tt, ss_cold, ss_hot and ff_cold on the worse path.

After the merge of the mixer's PMOS gate bias on VSS (1547fdc, 2026-12-23)
   The tables above are from the core before that change. On the merged core at tt,
   conversion_gain reads 17.42 and 17.48 dB (I, Q), a gain imbalance of 0.059 dB, a phase error of
   -0.35 degrees and 46.9 dB of image rejection, and cm_loop, with its PMOS holds now about VSS,
   reads 69.4 degrees and 32.4 dB on both paths. The other corners were not run again.

Follower mirror in the mixer (12782e6, 2026-12-23)
   The follower's current source MBS (62 units of 5/0.25 um) mirrored a diode MBD of one such
   unit, so one device's threshold mismatch set each follower's current. In a DC operating point
   of each of the five fixed-seed samples at tt, the two followers were 0.1 to 15.2% apart
   (sample 1: 2.065 mA in core I, 2.405 mA in core Q), while the bias block's mixer branches
   stayed within 2.5% of each other. Sample 1 read a gain imbalance of 0.320 dB and an image
   rejection of 34.66 dB (see Gain imbalance of the pair in mismatch samples above).

   MBD is now eight units of the same 5/0.25 size, so the mirror is still a ratio of identical
   units. The bias block's MMIXI and MMIXQ grew from 7.8/1 to 62.4/1 (40 fingers), 297 uA each
   at tt, so the follower still runs at 2.22 mA. Sixty copies of the mirror with the kit's
   mismatch in one operating point at tt give a follower-current sigma of 3.70% with one diode
   unit, 1.96% with four and 1.43% with eight. In the layout the diode sits beside MBS's left
   part, in its n-well and on its VDD bar, and the mixer keeps its outline.

   After the change the followers are within 2.1% of each other in every sample, and
   ``signoff sim signoff/orrery.toml conversion_gain --corner tt --samples 5 -j 2`` reads:

   ====== =============== ====================
   sample imbalance (dB)  image rejection (dB)
   ====== =============== ====================
   1      0.067           47.14
   2      0.116           42.38
   3      0.060           46.43
   4      0.109           42.79
   5      0.034           48.51
   ====== =============== ====================

   Sample 2's imbalance rose from 0.015 dB: its old 5.4% follower error had cancelled some
   other mismatch. With ``--samples 0`` the worse path reads 17.46 dB at tt and 18.82 dB at
   ss_cold. supply_current reads 12.62 mA at tt (12.10 mA before), switch_bench 18.9% at
   ss_cold, and the receiver's five samples 0.14 to 1.43 mV. ``signoff run signoff/core.toml
   --only drc,lvs -j 1`` finds no DRC violation and matches LVS.

Core Q drawn beside core I (2dbed86, 2026-12-23)
   The receiver's two cores are drawn together in the cell core_pair (``make pair``, part of
   ``make layout``). Core I sits on the right and core Q, mirrored, on the left, with a 24 um
   channel between their left edges that holds only the four LO lines, on metal5, up to the
   pair's top edge. Because Q is I's mirror image, the extraction gives each I line the same load
   as its Q twin: LOIP and LOQP 175.13 fF, LOIN and LOQN 179.41 fF, the MIM devices not counted,
   against the 34 fF that the 1.5 degree phase budget allows between them. The only coupling from
   one path to the other is 4.12 fF between LOIN and LOQN across the channel's centre, and each LO
   line couples 0.002 fF to its core's BBP and BBN. Within a path, LOIP couples 27.87 fF to LOIN
   (19.4 fF in the core's own extraction). The pair passes Magic's DRC on a flat copy of its GDS,
   and netgen's LVS matches two core instances (Core layout, section Core pair). The core cell
   did not change, and its extracted netlist is the same as before. The core is still not
   compacted, which needs the baseband load redrawn with its amplifier beside the MIM band (Core
   layout, section Open items).

Quadrature pair: calibration logic and model
--------------------------------------------

Each path's code moves the other path's baseband (d22996b, 2026-12-23)
   The cross_path bench holds one path at code 32, forces the other to 0 and then 63, and reads
   the first path's filtered comparator input. Over those 32 codes path I moved by 1.46 and path
   Q by 1.61 of their own trim steps at ss_cold, and by 2.65 and 3.19 steps at ff_cold
   (``signoff sim signoff/orrery.toml cross_path --corner CORNER --samples 0``, 2026-12-23; the
   ss_cold run had the LNA tank before its retuning for two mixers). The plan allowed 0.18 step.
   The two shifts have opposite signs, which fits a path whose trim current, commutated by its own
   LO, reaches the shared LNA drain and is commutated again by the other path's LO a quarter
   period away. The same coupling shows in the offset run of the model's characterisation, where
   both paths step from code 16 to 48 together: at tt path I's step read 2.11 mV and path Q's
   1.76 mV with identical trim DAC currents.
   Because the searches run in lockstep, path I decides its MSB with path Q at code 32, and a
   wrong early decision cannot be undone by a binary search. Each search now ends with one
   redundant decision that tests the side of its result that bit 0 did not test, with both codes
   within a code of their results, and moves the result by one code when the comparator
   disagrees. Calibration takes 18 cycles, so DONE rises 340 to 360 ns after CAL_EN. In the RTL bench's coupled cases, at 0.05 code a code the final codes all land within
   (-1.1, +0.6] codes of their nulls, and 10 of 1,109 cases fail without the check. At 0.1 code a
   code, about ff_cold's coupling, 2 cases end 1.17 and 0.83 codes off, against 20 or more without
   the check. The coupling itself is a property of the receiver cell and stays above the 0.18
   step of row cross_path_coupling at both corners. On transistors, with both paths calibrating
   at once, the receiver bench reads 1.65, 1.25, 1.40 and 1.32 mV of residual on the worse path at
   tt, ss_cold, ss_hot and ff_cold, and 0.51 to 1.46 mV over five mismatch samples at tt (``signoff
   sim signoff/orrery.toml -j 2 receiver --corner tt --samples 5``, 2026-12-23). In those samples
   the comparator ripple at a decision reached 0.276 step on path Q (row comparator_ripple has no
   samples).

Cross-path coupling of the pair, three attempts (52b9923, 2026-12-23)
   A code on one path moves the other path's filtered comparator input by 2.86 steps at ss_cold
   and 3.28 at ff_cold (``signoff sim signoff/orrery.toml cross_path --corner CORNER --samples 0
   -j 1``), against 0.18. The trim's differential voltage is commutated into a square wave at the
   switch node, and it returns through Cy, the follower and Cc into the shared drain. In the
   composed ss_cold deck with I moved from code 32 to 0, I's switch node moves 22.3 mV at the LO
   rate, the follower source 20.8 mV, the follower gate 9.2 mV and the drain 8.6 mV. The drain's
   change leads I's switch node by 88 degrees, so it lies within 2 degrees of Q's commutation
   phase, and Q's input moves 6.07 mV. Moving Q gives the mirror case with the opposite sign.
   Note that the follower source is not a low-impedance node at 2.43 GHz.

   We tried three changes on copies of the composed cross_path decks (``ngspice -b``, then
   ``scripts/cross_path_extract.tcl``). Gain, match, noise and supply of the split cascode came
   from ``signoff sim`` on a scratch copy of the project carrying the split LNA.

   ============================================ ======= ======= =======================================
   change                                       ss_cold ff_cold other figures
   ============================================ ======= ======= =======================================
   follower at 2.7 mA (source 76 units)         2.92    --      supply about 13.1 mA by arithmetic
   antiphase switches into the drain, Cx 7x7    1.37    --      trim step 1.79 mV
   the same, Cx 10x10                           1.08    0.44    does not track over corners
   split cascode 80/0.15, 6 nH tank each        0.37    0.94
   split cascode 120/0.3                        0.14    0.21
   split cascode 160/0.5                        0.07    0.13    gain 16.17 dB ff_cold, S11 -13.66 dB
                                                                ss_hot, 11.95 mA, NF 4.94 dB ss_hot
   split cascode 40/0.5                         0.07    0.08    gain 14.78 dB ff_cold, NF 4.74 dB
   ============================================ ======= ======= =======================================

   More follower current lowers the coupling by only 2% in millivolts, and the trim step falls
   more. A fixed cancelling capacitor cannot follow the path over corners. The split cascode
   removes the shared resistive node, and what remains passes through the cascodes' output
   resistance, so long cascodes meet the row. Its cost is noise. Each cascode's source is held
   low by the other cascode, so half of its channel noise reaches each drain undegenerated, and
   the cascodes become the largest noise sources: the LNA's noise figure at ss_hot rises from
   2.80 dB to between 4.7 and 4.9 dB, against the 4.5 dB row. Narrower cascodes lose gain (40 um)
   or headroom (24 um, 5.60 dB), and 7% more LNA current gives 4.71 dB with an S11 of -9.99 dB.
   With the split cascode the two paths read the same trim step (2.46 and 2.40 mV at ss_cold),
   so the shared drain is also what makes the I and Q steps differ. The split cascode would need
   about 0.5 dB more noise margin from a redesigned LNA. Until then row cross_path_coupling stays
   unmet with these three attempts recorded, and the redundant decision of each search holds the
   receiver's residual.

The reset test judged a reset that fell with its own sample (6693a10, 2026-12-23)
   The reset test of ``cal_iq`` failed once: ``rst_n`` fell at 18,571.0 ns, the very time step in
   which the sampler ran 1 ns after a clock edge, and the sampler read ``rst_n`` low before the
   flops had reset. The random schedule of ``cal_fsm``'s own test had never hit such a step. Each
   test now judges a sample only where the reset was already asserted at the clock edge before
   it.

Comparator ripple with the late logic clock at ss_cold (d795e23, 2026-12-23)
   With the logic's clock 0.61 ns late, comparator_ripple_clock_latency read 0.292 step at
   ss_cold on the I/Q receiver against its 0.25 limit, and 0.066 at ff_cold (``signoff sim
   signoff/orrery.toml receiver_latency --corner CORNER --samples 0``); the single path read 0.177
   there. Without the latency the receiver bench reads 0.204, 0.178, 0.069 and 0.042 step at
   ss_cold, ss_hot, ff_cold and tt. Each trim step of one path now also moves the other path's
   input by up to 0.07 step a code while it settles, and at ss_cold the pole of a code step is
   88 MHz, so the late clock leaves less of the half cycle for both. The row is not met, and no
   fix was tried in the logic: the coupling is the receiver cell's.

Quadrature pair: integration
----------------------------

Benches written for one core broke on the pair's bias block (4a92d74, 2026-12-23)
   The bias block gained a mixer, CM and DAC branch for path Q, so its subcircuit has 13 pins.
   trim_dac_dc and switch_bench still placed the 10-pin block and one core driven from lop and
   lon, which the bench environment no longer drives. The first whole CI run of the pair stopped
   switch_flatness at the slow, cold, low-RC crossing with "Too few parameters for subcircuit type
   bias". Both benches now place core I and core Q in the receiver's order with the bias block's
   two branches and the I and Q LO, so every branch drives its real load. trim_dac_dc prints each
   core's weights and the worse of the two under each row's figure. switch_bench measures core I
   and reads 18.9% at ss_cold (``signoff sim signoff/orrery.toml switch_bench --corner ss_cold``).

Whole CI run of the pair far over 35 minutes (4a92d74, 2026-12-23)
   With two cores the whole-receiver benches cost much more than the plan's factor of 1.7:
   cm_loop now opens each path's loop in turn with four .ac runs and two transients, about
   10 CPU-minutes a corner, and power_up 6 to 9 CPU-minutes a corner. The new five-sample rows of
   the I/Q figures, the common-mode loop and the power-up error at ss_cold, and the model's
   compression add more. The first whole CI run of the pair on 8 cores took 97 minutes against
   the 35-minute limit. Shorter decks for these benches are still to do; no sample or corner is to be
   dropped for it.

switch_bench had no top-level wire loads (7e9f27c, 2026-12-23)
   switch_bench composes the receiver's blocks by hand to reach core I's switch gates, and it had
   left out the drain and LO wire loads that ``orrery_rx`` carries. It now has them, with the
   couplings that the drawn pair's LO channel adds (8.5 fF between the lines of a path, 4.1 fF
   from LOIN to LOQN), which ``orrery_rx`` and cm_loop also carry. With the extra LO load the
   gates swing 747 mV (NMOS) and 699 mV (PMOS) at ss_cold, and the spread reads 19.51% there
   (18.92% before), and 23.52% at the slow, cold crossing with low R and C (22.9% before), against 25%
   (``signoff sim signoff/orrery.toml switch_bench --corner ss_cold`` and ``signoff sim
   signoff/crossing.toml switch_bench --corner ss_cold_low_rc``, both ``--samples 0``).
   conversion_gain at tt reads 17.49 and 17.54 dB (I, Q) with a phase error of -0.41 degrees
   (-0.36 before) with the couplings in ``orrery_rx``.

The LO's breakpoints set the time step of every whole-receiver run (2a80d96, 2026-12-23)
   Each PULSE corner of the four LO lines is a breakpoint, eight in every 411.5 ps period, so the
   steps of the whole-receiver transients averaged 5 to 6 ps whatever their ceiling, and a
   coarser ceiling alone saved little. The benches now drive the same 40 ps trapezoid from a
   clipped-triangle B source, which sets no breakpoints, each through a 0 V source in series:
   KLU failed cm_loop's first time step when a B source drove the 50 ohm line directly, even
   with a constant value. The B form matches the PULSE within 1.5e-14 V, and ``lo_swing 0``
   still holds every line at 0. The smooth LO lets power_up (20 ps), conversion_gain (10 ps),
   baseband_pole (20 ps) and mixer_gain's gain runs (10 ps) take coarser steps, which halves
   their CPU. Their row figures moved by less than a tenth of their margins at tt (for example
   conversion_gain 17.417 to 17.417 dB, power_up 2.948 to 2.942 mV and 5.483 to 5.478 mV at
   ss_cold, baseband_pole 214.89 to 213.48 MHz, cm_loop's margins unchanged; ``signoff sim
   signoff/orrery.toml BENCH --corner CORNER --samples 0 -j 1`` on the circuits of 52b9923).
   cm_loop keeps 10 ps, since its step overshoot read 55% at 20 ps against 7.4%.

   The benches that read a baseband offset to tens of microvolts keep the PULSE (``lo_breaks``
   1): the model's offset and held runs, the receiver and the trim coverage range run. At the
   same ceiling the smooth form moved the model's code-32 offset of path Q from 0.883 to
   1.018 mV, while both forms converge to about 0.82 mV only at a 2.6 ps ceiling:

   ====== ======= ============ ============
   LO     ceiling offset I     offset Q
   ====== ======= ============ ============
   PULSE  10.3 ps 11.444 mV    0.883 mV
   PULSE  5.1 ps  11.467 mV    0.833 mV
   PULSE  2.6 ps  11.478 mV    0.813 mV
   smooth 10.3 ps 11.435 mV    1.018 mV
   smooth 2.6 ps  11.483 mV    0.820 mV
   ====== ======= ============ ============

   (the composed offset deck of offset_held's tt run, ``ngspice -b``, only the LO and the
   ceiling changed). The smooth form also saved little there: the receiver bench ran no faster.
   A whole run was estimated at about 606 CPU-minutes before and 494 after, from each bench's
   time at tt times its runs; the CPU table is in the README.

Whole CI run of f092606 (f092606, 2026-12-23)
   A clean clone with an empty HOME ran ``.ci/run`` in 77 minutes on 8 cores, against the
   35-minute limit and close to the 75 minutes estimated from the CPU table, and printed "5 passed,
   0 failed". core and crossing ended SIGNOFF PASS. orrery ended SIGNOFF OPEN: 50 of its 51 rows
   were met, among them the I/Q mismatch rows after the follower mirror's repair (0.030 to
   0.113 dB of imbalance, 42.3 to 47.8 dB of image rejection over five samples at tt) and
   power_up_mismatch (14.7 mV worst at ss_cold), and its four planted faults were caught. Row
   cross_path_coupling read 2.78 to 3.30 steps. ``make`` in a fresh clone with
   an empty HOME took 16 minutes beside the CI run.

The out_of_reach key belongs to the locked limits (c504c29, 2026-12-24)
   Row cross_path_coupling carried an ``out_of_reach`` key that named the three attempts. The
   tool notes give that key to the locked limits file, which the project does not write, so the
   key was taken out of our configuration. The row stays unmet in the pending list with its best
   figure, and its three attempts stay recorded under ``doc/attempts`` and in the section
   Cross-path coupling of the pair, three attempts.

A test deck could not find the LO include (bee1685, 2026-12-24)
   The CI run of e970316 failed two tests, cm_loop_i_weaker and cm_loop_q_weaker: the bench
   environment named its LO include from the project's root, and the test decks run in their
   own folder. The environment now names ``lo.spice`` beside itself, which ngspice looks up
   first (``tclsh tests/run.tcl``: 200 passed, 0 failed; supply_current at tt reads 12.622 mA as
   before).

XSPICE cut the receiver's tolerance, and the offset runs gave up the PULSE (8e6af7d, 2026-12-24)
   The receiver bench took 488 s at tt against 64 s for a trim-coverage range run of the same
   receiver, and the smooth LO saved it nothing. The reason is in ngspice rather than in the
   circuit. A deck with XSPICE devices (here the bridges and ``d_cosim``) gets its truncation
   tolerance cut from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices" in every receiver
   log). Over 100 ns of the receiver with the smooth LO at 20 ps, that meant 14,419 accepted and
   5,795 rejected time points, against 5,760 and 1,461 with ``set xtrtol=7``, and 5,742 and
   1,402 with the bridges taken out. The bridges only carry logic levels at clock edges, so the
   receiver bench and the model's calibration deck now set ``xtrtol=7``, which is the analog
   default of every other bench.

   The offset runs then lost most of the PULSE LO's cost by taking the smooth LO at 30 points an
   LO period. The composed offset deck at tt (``ngspice -b``, only the LO and the ceiling
   changed, on the core of c504c29) gave:

   ====== ======== ===== ============= ============= =============== ===============
   LO     points a CPU s offset I (mV) offset Q (mV) Q level 48 (mV)  largest change
          period                                                       (mV)
   ====== ======== ===== ============= ============= =============== ===============
   PULSE  160      318   11.456        0.741         26.536          reference
   smooth 160      264   11.458        0.747         26.550          0.015
   PULSE  40       108   11.416        0.815         26.601          0.09
   smooth 40       71    11.413        0.945         26.798          0.26
   smooth 30       57    11.401        1.120         27.010          0.47
   smooth 20       57    11.317        1.343         27.237          0.70
   ====== ======== ===== ============= ============= =============== ===============

   The two LO forms agree at a fine step, so the smooth form is the same drive and the changes
   are the step control's error, which is largest on path Q. The offset and held runs of the
   model, the trim coverage range run and the receiver bench now use the smooth LO at 30 points
   a period. At tt the receiver took 217 s instead of 488 s through ``signoff sim`` and kept its
   codes (25 and 30). Its residuals read 1.611 and 1.165 mV against 1.536 and 1.498 mV, and
   path Q's pre-calibration offset 1.154 against 0.799 mV, a shift of about 0.2 step. The trim
   coverage run at tt took 48 s instead of 77 s (half range 56.573 mV against 56.490 mV on the
   PULSE at 2.5 ps, mid-scale offset 10.386 against 10.324 mV), and model_calibration 104 s
   instead of 172 s. The shifts are a few tenths of a millivolt against margins of several
   millivolts. A figure that must be read to better than 0.5 mV needs the finer step again.

   The comparator's threshold search keeps its tight tolerances (reltol 1e-5), under which the
   step control resolves the regeneration without a ceiling of 20 ps. At 100 ps the search takes
   half the time. Over mismatch seeds 3 and 7 at tt, ss_cold and ff_cold (``ngspice -b`` on the
   composed threshold decks), six of the eight thresholds came out the same and two moved by one
   bisection step (0.029 mV). The comparator's memory deck gained only 25% from a coarser
   ceiling and kept its 100 ps.

   A DC sweep of the code in trim_dac_dc, in place of an operating point a code, ran no faster,
   because every code still needed gmin stepping. It was not kept. Sign-off now takes every core
   in CI, since the small configurations end within the first quarter of its run.

The pair's LO channel couplings from the compact pair (c496967, 2026-12-24)
   orrery_rx, cm_loop and switch_bench add to the core's own extraction what the pair's LO
   channel adds. After the core was compacted the pair extracts 25.3 fF between the LO lines of
   a path (the core alone 19.4 fF) and 3.1 fF from LOIN to LOQN (``make pair``), so the added
   capacitors are now 5.9 and 3.1 fF, down from 8.5 and 4.1 fF.

The power-up bench kept its own package and clock (5e4b313, 2026-12-24)
   power_up.sp cannot take the bench environment, whose supplies stand from time zero, so it
   carried copies of the package subcircuit and the clock, and the comparator decks carried the
   clock. The clock and the package are now includes of their own beside the LO, which the
   environment, power_up and the comparator decks all read. power_up read 2.934 mV at tt on the
   compact core, supply_current 12.622 mA, and the tests 200 passed.

The conversion_gain windows fell inside the LNA's start-up (a2b115c, 2026-12-24)
   With both merges in (the compact core, and each core on its own LNA drain), ``signoff sim
   signoff/orrery.toml conversion_gain --corner tt --samples 5 -j 3`` read 0.2111 dB of I/Q gain
   imbalance in sample 3, against the 0.2 dB of row iq_gain_imbalance_mismatch. The bench flipped
   its tone at 40 ns and read its windows 30 to 40 and 50 to 60 ns after start-up, while each
   LNA drain's gain was still rising, more slowly on path I than on Q. The same composed decks run
   to 170 ns with the flip at 150 ns (``ngspice -b``) read 18.191 and 18.197 dB at tt, an
   imbalance of 0.005 dB against 0.108 dB at 40 ns, and 0.108 dB in sample 3 against 0.211 dB.
   The shared drain had hidden this, because both paths settled together.

   The bench now flips at 150 ns and runs to 170 ns, 2.8 times as long a run. On a2b115c, ``signoff
   sim signoff/orrery.toml conversion_gain --corner CORNER`` (``--samples 5 -j 5`` at tt, 2026-12-24)
   reads:

   ========== ============ ========= =========== =========
   corner     worse gain   imbalance phase error IRR
   ========== ============ ========= =========== =========
   tt         18.191 dB    0.005 dB  0.112 deg   59.8 dB
   ss_cold    20.579 dB    0.015 dB  0.172 deg   55.3 dB
   ss_hot     18.884 dB    0.016 dB  0.089 deg   58.4 dB
   ff_cold    17.127 dB    0.002 dB  0.071 deg   64.1 dB
   ========== ============ ========= =========== =========

   Over the five samples at tt the imbalance reads 0.013 to 0.108 dB, the phase error 0.05 to
   0.435 degrees and the image rejection 43.1 to 58.8 dB. cross_path reads 0.143 steps at
   ss_cold and 0.115 at ff_cold on the merged tree, and the receiver 0.259 mV of residual at tt.
   model_gain's transistor run still flips at 40 ns, so its model error (0.197 dB at tt) carries
   part of the same start-up. The slow part is most likely the LNA's gate bias, which settles
   through its 10 kohm feed and the 4 pF input block (40 ns), since a 20 kohm feed slowed it
   further (Cross-path coupling, attempt 4). It was not probed.

   The split LNA was backed out afterwards (section The LNA with a drain for each core was backed
   out), and the window stays. With the shared drain and the flip at 150 ns, ``signoff sim
   signoff/orrery.toml conversion_gain --corner tt --samples 5 -j 6`` on 4f62a34 reads 17.524 dB
   of gain, 0.006 dB of imbalance and 60.9 dB of image rejection at tt, and over the five
   samples 0.015 to 0.034 dB of imbalance (0.030 to 0.113 dB with the flip at 40 ns in the CI run
   of f092606), 0.024 to 0.179 degrees of phase error and 52.1 to 59.0 dB of image rejection. The
   crossing reads 15.10 dB (``signoff sim signoff/crossing.toml conversion_gain --corner
   ff_hot_low_rc``) and model_compression_agreement 0.646 dB at tt.

Whole CI run of 1a01e5c (1a01e5c, 2026-12-24)
   A clean clone with an empty HOME ran ``.ci/run`` in 71 minutes on 8 cores (4,255 s) and
   printed "4 passed, 1 failed". core and crossing ended SIGNOFF PASS. orrery ended SIGNOFF FAIL:
   50 of its 51 rows were met, cross_path_coupling among them, and row
   model_compression_agreement read 1.73 dB against 1 dB at tt. Two of the four planted faults
   were not caught. lo_q_swapped's patch no longer applied to the orrery_rx of the split LNA. The
   trim DAC's MSB fault made model_calibration stop at three corners, because a model-only case
   of the faulty DAC ran into the end of the range and the extraction's error ended the bench, so
   the row gave no value there. The spec check took 3,797 s and the faults 333 s.

   Under eight runs at once each run took 1.4 to 2 times its time alone (the receiver 381 s
   against 217 s, power_up 451 s against 228 s), so the CPU table of single runs underestimates a
   whole run. The cross_path runs were the last to start and ran with little beside them for
   about 10 minutes.

The LNA with a drain for each core was backed out (4f62a34, 2026-12-24)
   The LNA of attempt 4 (a cascode, drain and tank for each core) met cross_path_coupling in the
   whole run above (0.143 and 0.115 steps), but the transistors' 1 dB compression point at tt
   fell to -19.25 dBm (-17.99 dBm with the shared drain) while the model's stayed at -17.52 dBm.
   Read later in the run, after the LNA's start-up, the gap grew to 2.17 dB (``signoff sim
   signoff/orrery.toml model_compression --corner tt`` on a copy with blocks.sp and stepped.sp
   starting at 150 ns). The 0.5 um cascodes leave M1's drain about 0.15 V lower, so M1 compresses
   harder than the model's cubic terms allow. Rather than leave a row that was met failing, the
   merge was reverted. The circuit stays on branch xpath4 and in the attempt record (Cross-path
   coupling, attempt 4), with its figures, and row cross_path_coupling is back on the pending
   list. What it still needs is either a model that follows that compression or the LNA's
   headroom back.

   Two fixes found by the same run stay. model_calibration now counts a model-only case whose
   search runs into the end of the range as a failed case, not a failed bench. Under the MSB
   fault ``signoff run signoff/orrery.toml --only faults -j 6`` then read 7, 7, 10 and 7
   failures at tt, ss_cold, ss_hot and ff_cold (that run was stopped before its end, after
   model_calibration's runs). lo_q_swapped's patch is again the one for the shared drain.

Whole CI run of bb4bb74 (bb4bb74, 2026-12-24)
   With the trim bits' units on drain buses and our longest rows first in ``signoff/orrery.toml``
   (sign-off starts the runs in row order, and in the run of 1a01e5c the cross_path runs started
   last), a clean clone with an empty HOME ran ``.ci/run`` in 1,386 s (23 minutes) on 8 cores,
   against 4,255 s for 1a01e5c. The spec check took 1,114 s and the faults 176 s, and the runs of
   the spec check took 146 CPU-minutes in all, against 478. core and crossing ended SIGNOFF PASS,
   and all four planted faults of orrery were caught. orrery ended SIGNOFF FAIL, with
   cross_path_coupling unmet as listed and comparator_ripple at 0.2557 step at ss_cold (section
   Thirty points an LO period were too coarse at ss_cold).


Whole CI run of 9848734 (9848734, 2026-12-24)
   With the offset-reading decks at 60 points a period, a clean clone with an empty HOME ran
   ``.ci/run`` in 1,733 s (29 minutes) on 8 cores and printed "5 passed, 0 failed". core and
   crossing ended SIGNOFF PASS, and orrery SIGNOFF OPEN, with 50 of its 51 rows met, all four
   planted faults caught (241 s) and only cross_path_coupling unmet, as listed. The spec check
   took 1,409 s and its runs 186 CPU-minutes. comparator_ripple read 0.092 step at ss_cold and
   0.143 with the logic's clock late, and the receiver's residual 1.51 mV at tt and 2.10 mV at
   ss_cold. The README and the datasheet take their figures from this run.

Gain over the band and the noise estimate as make targets (62db7e6, 2026-12-24)
   The LO and the tone of conversion_gain now share one parameter, ``rf_frequency``, which
   ``benches/common/lo.spice`` sets to 2.43 GHz. ``sweeps/band.toml`` moves it with a row's
   ``at``, and signoff writes its value after the deck's default. We checked on a small deck
   that ngspice then takes the later value for ``lo_period`` and for the LO function too, so the
   LO and the tone stay on one channel. The post script takes the channel from
   ``SIGNOFF_RF_FREQUENCY`` and its window as 24 periods of it. ``make band`` read 17.67, 17.52,
   17.45 and 17.12 dB on the worse path at 2.4000, 2.4300, 2.4415 and 2.4835 GHz, and 59.0 to
   61.5 dB of image rejection, against 46.5 to 47.4 dB in the hand-run table above, whose pair
   was 0.05 dB and about 0.45 degrees apart.

   With the default unchanged, ``signoff sim signoff/orrery.toml conversion_gain --corner tt
   --samples 0 -j 1`` reads 17.524 dB, 0.006 dB of imbalance and 60.88 dB of image rejection, as
   in the CI run of 9848734, and in the noise run mixer_gain's LO ripple (0.138 and 0.137 mV) and
   lna_noise (2.17 dB) read as in that run too. ``make noise`` (``scripts/noise_estimate.tcl``)
   gives 3.55 and 3.20 dB of double-sideband NF on I and Q at tt, against 3.63 and 3.25 dB in the
   table above. The other corners were not run.

LO input load (52ff669, 2026-12-24)
   The datasheet gave no load for the LO pins, so ``benches/lo_load.sp`` runs the whole receiver
   with the LO on and no RF, and reads each pin's admittance at 2.43 GHz from the fundamentals of
   the pin voltage and of the current through the line's 0 V source. ``make lo-load`` runs it at
   the four corners from its own configuration, ``sweeps/lo_load.toml``, whose only rows hold each
   pin's capacitance under 1 pF, a sanity bound of ours. Each pin reads 0.40 to 0.43 pF in
   parallel with 2.9 to 5.5 kohm and about 6 mA rms at 1.8 V. The datasheet gives the tables.

   We checked the figures in three ways. The same reading on plain R and C loads behind the LO
   lines returned their values within 1% (2 kohm and 600 fF read 1980 ohm and 600.2 fF). At tt,
   48-period windows starting at 20, 40, 60, 80, 100 and 120 ns showed R up to 3% and C up to 1%
   off at 20 ns, and within 0.6% and 0.1% from 60 ns on. At 120 points an LO period R read about
   2% higher and the power 4% lower, with C and the currents within 0.1%, so R carries the
   largest error of the bench. As a rough check of R, each gate resistor (13 um of high-resistance
   poly, about 6 kohm) appears at the pin scaled up by the square of the coupling divider. With
   gate capacitances of roughly 0.1 and 0.3 pF behind the 1.5 pF capacitors, that gives about
   4 kohm for the two gates of a pin. LOIN reads a higher R than LOQN at every
   corner, by 95 uS in 1/R. That is twice the 47 uS that the 3.1 fF between the two lines carries
   in quadrature, which one pin sees as added conductance and the other as a negative one.

The merged against the unmerged extraction with the drain buses (da6eee0, 2026-12-24)
   ``make pex-compare`` ran mixer_gain at the four corners on both netlists after the trim bits'
   units were joined. Gain agrees within 0.006 dB and the tone's DC within 0.02 mV, and the
   merged pole reads 3 to 4% high, as before the buses (Core layout, section Junction areas of the merged extraction).

Whole CI run of 62af3ec (62af3ec, 2026-12-24)
   A clean clone with an empty HOME ran ``.ci/run`` at 62af3ec and printed "5 passed, 0 failed",
   with every row figure of orrery and crossing the same to the last digit as at 9848734 and
   orrery SIGNOFF OPEN on cross_path_coupling alone. It took 2,227 s (37 minutes), against 1,733 s
   at 9848734: the spec check took 1,805 s and its runs 237 CPU-minutes against 186, and every
   bench took 14 to 60% longer (logic_flow 233 against 205 s, comparator_offset 20.8 against 18.1
   CPU-minutes), although nothing of those two had changed. No other process of ours ran beside
   it. The 35-minute limit was met in one run and missed in the next on the same benches, so it
   has too little margin on this machine.
