Core layout
===========

The core holds the mixer, the baseband load and the trim DAC, as in ``spice/core.spice``.
``layout/core.tcl`` sources the three block scripts, draws each block into its own cell, places
the cells in the top cell ``core`` and wires them with painted metal and vias only. ``make layout``
writes ``build/layout/core.gds`` and the ``.mag`` files beside it. The core is 272.9 by 194.5 um
(53,079 um²), of which the three blocks' bounding boxes take 46,908 um² (88%).

.. image:: core_layout.png
   :width: 600

Floorplan
---------

The block origins sit as data at the top of the script (lower left corner of each cell's
bounding box, in um):

========= ============ ============================================================
block     origin       placement
========= ============ ============================================================
mixer     0, 7.5       bottom left, LO lines on the core's left edge
trim_dac  127.3, 7.5   bottom right, its spines facing the mixer across a 5 um gap
bb_load   2.72, 145.14 across the top, 7 um higher than the mixer's top edge, its
                       MIM band over the mixer and its amplifier over the trim DAC
========= ============ ============================================================

Both mirrored blocks share one axis. bb_load is shifted so that its BBP and BBN ports land
straight above the mixer's BBP and BBN bars, and the script stops if either port is off its bar.
bb_load is a wide, low cell (238.9 by 49.4 um), with its amplifier rows beside the MIM band
rather than above it (Baseband load layout, section Floorplan). It leaves about 31 by 49 um free
at the right end of the top row.

The mixer and its LO pins sit where they did before bb_load was redrawn, at the same distance
from the core's left edge, so the pair's LO channel did not move. Only the core's height changed,
from 236.1 um.

Below the mixer and the trim DAC, a 7.5 um channel holds the VSS and VDD rails on metal4. Every
block's supply spine reaches them on metal3 and a via3. Between the mixer's top edge and bb_load
there is a second channel, 7 um high, for BBP, BBN, CT and bb_load's left spines.

Wiring
------

BBP and BBN are the comparator's inputs, so they are routed alike, in the core and inside the
trim DAC, where each row's source and drain tracks run VDD, BBP, the units' own nodes, BBN, VDD
(VSS, BBP, NB, BBN, VSS in the sink rows). Each has a metal3 riser from
the mixer's bar straight up into bb_load's port, and a metal4 line from the trim DAC's spine to the
riser. Both lines run the same x span (from BBP's riser to just past the DAC's BBN spine), so
each crosses the other's riser once and the other's DAC spine once. The lines are 0.6 um wide at a
1.5 um pitch. The mixer is taller than the trim DAC, so the lines run above the DAC, and its BBP
and BBN spines go on up past its top edge on metal3, both to the upper line's height.

bb_load's VDD, VSS, IBCM and CMO step onto metal4 in the upper channel, one level each, and run
down over the mixer's left edge as four strips. The mixer has no metal4 left of its capacitors,
so the strips pass over its spines and under its LO lines (metal5). Below the mixer they step
back to metal3 and reach the rails or the bottom edge. bb_load's VCM drops onto the top of the
mixer's VCM spine instead. The mixer's own bias spines (VCM, VBN, VBP, IBMIX) start above its
metal3 VSS rail, so they cross that rail on short metal4 jumpers before they go down to the
bottom edge.

RF leaves the mixer's right edge on metal4, goes down the gap between the mixer and the trim DAC
on metal5 (it crosses both rails) and returns to metal4 at the bottom edge. CT runs from bb_load
on metal4 along the upper channel and down the same gap on metal3, beside RF. Note that the CT
line crosses BBN's riser and not BBP's.

Matching inside the blocks
--------------------------

The core script adds no devices. Each block keeps its own matching, described in its own notes:

* mixer (``doc/mixer_layout.rst``): mirrored about its axis, with the LO capacitor rows
  point-symmetric and the switch dummies crossing the axis,
* bb_load (``doc/bb_load_layout.rst``): mirrored about its axis, with the MIM pair as mirror
  images, the resistor strips between them and a common-centroid input pair and mirror,
* trim DAC (``doc/trim_dac_layout.rst``): units point-symmetric about bit 0 inside a ring of
  dummies, sinks in two alternating rows.

Core pair
---------

The receiver uses the core twice. ``layout/core_pair.tcl`` places the core cell as ``xi`` and,
mirrored about a vertical line, as ``xq`` to its left, in the top cell ``core_pair`` (569.8 by
194.5 um, 110,826 um²). The two cores' left edges face each other across a 24 um channel, which
holds only the four LO lines. Each line leaves its core's LOP or LON pin on metal5, 2 um wide like
the pin, and turns up the channel to the top edge, where it is the pair's port. RF enters each core
at its bottom edge, so no LO line runs beside the RF feed.

.. image:: core_pair_layout.png
   :width: 600

From left to right the channel holds these lines (x of the line's left edge, from the pair's left
edge):

======== ======== =====================================================
line     x (um)   placement
======== ======== =====================================================
LOQP     275.9    3 um from core Q, its stub at y = 100.3 um
LOQN     279.9    its stub at y = 64.4 um, under LOQP's
LOIN     287.9    6 um from LOQN across the centre of the channel
LOIP     291.9    3 um from core I
======== ======== =====================================================

Each N line runs further out than its P line, because its stub is the lower one and would
otherwise cross the P line on its way up. Core Q is the mirror image of core I, and so are its two
lines, which is what matches the I and Q LO loads. Only the four LO lines are ports of the pair.
Every other pin of each core stays on that core's bottom edge for the receiver's top level, and
the two cores' VSS meet through the substrate.

``make pair`` builds the cell and checks it in ``build/pair``. It reads ``core_pair.gds`` back
into Magic, flattens it and runs the kit's full rule set (``drc(full)``), extracts the pair
hierarchically with every capacitance, and runs netgen with the kit's setup
(``sky130A_setup.tcl``) against a schematic that places ``core`` twice, written by
``scripts/core_pair_netlist.tcl`` from ``build/sch/core.spice``. ``make layout`` at 9a4278b
(2026-12-24) gave:

======================================= ===================================================
check                                   result
======================================= ===================================================
Magic DRC, flat copy of the GDS         0 violations
netgen LVS against two core instances   "Circuits match uniquely", 2 cores and 41 nets at
                                        the top, 4 ports
KLayout DRC and antenna check           not run on the pair
======================================= ===================================================

The LVS has two caveats. Magic names a poly resistor by its fixed width
(``sky130_fd_pr__res_high_po_0p69``), so the pair's schematic gets the same names for the
0.69 and 1.41 um resistors. The kit's setup treats those as black boxes, so their lengths are not
compared here. ``signoff/core.toml``'s own LVS of the core still compares them. Magic's check of
the ``.mag`` hierarchy itself reports via4 over the MIM cells and via1 enclosures in the device
cells that are not there once the cells are merged (the core alone shows them too), which is why
the GDS is flattened first.

``scripts/lo_coupling.tcl`` sums the extracted capacitors on each LO line (``build/pair/lo_coupling.txt``),
in fF. Ground is the substrate, which is VSS of both cores. The MIM capacitors themselves are
devices and are not counted.

====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== =======
line   ground LOIP   LOIN   LOQP   LOQN   I BBP  I BBN  Q BBP  Q BBN  rest   total
====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== =======
LOIP   7.14          25.29  0      0      0.002  0.002  0      0      138.75 171.17
LOIN   7.82   25.29         0      3.13   0      0      0      0      138.83 175.06
LOQP   7.14   0      0             25.29  0      0      0.002  0.002  138.75 171.17
LOQN   7.82   0      3.13   25.29         0      0      0      0      138.83 175.06
====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== =======

The lines are shorter than in the first pair (236.1 um high), which gave 175.13 and 179.41 fF a
line and 4.12 fF between LOIN and LOQN.

Most of the rest (about 134 fF a line) is between the line and the far plates of its own two LO
capacitors, in parallel with the MIMs, and CMO takes 1.5 fF. LOIP and LOQP agree to the printed
digit, as do LOIN and LOQN, against the 34 fF that 1.5 degrees allows at 2.43 GHz. The extraction
covers the pair alone, so the LO buffers' own routes to the top edge will add to this and have
to be matched the same way. The one path-to-path term is 3.13 fF between LOIN and LOQN across the
centre of the channel. By hand, through the 50 ohm source, it moves each N line by at most
about 0.14 degrees (2π · 2.43 GHz · 50 ohm · 3.13 fF); this was not simulated. LOIP and LOIN see
25.29 fF between them, where the core's own extraction gives 19.4 fF, so the channel's 2 um gap
adds about 5.9 fF.

Ports
-----

Every port but LOP and LON is labelled on the bottom edge, 1 um high. LOP and LON stay at the
mixer's left edge, which is the core's left edge. x and y are the label centres from the core's
lower left corner.

======== ========= ======= =============== =============================
port     direction layer   x, y (um)       comes from
======== ========= ======= =============== =============================
RF       input     metal4  123.7, 0.5      mixer, right edge
LOP      input     metal5  1.0, 100.3      mixer, upper LO line
LON      input     metal5  1.0, 64.4       mixer, lower LO line
BBP      inout     metal3  130.0, 0.5      trim DAC spine
BBN      inout     metal3  130.8, 0.5      trim DAC spine
D5..D0   input     metal3  132.4 to 136.4  trim DAC spines, 0.8 um pitch
VCM      input     metal3  5.4, 0.5        mixer spine
VBN      input     metal3  6.4, 0.5        mixer spine
VBP      input     metal3  7.4, 0.5        mixer spine
VDD      inout     metal3  1.3, 0.5        mixer spine, 2 um wide
VSS      inout     metal3  3.7, 0.5        mixer spine, 2 um wide
IBMIX    inout     metal3  8.4, 0.5        mixer spine
IBCM     inout     metal3  12.7, 0.5       bb_load strip
IBDAC    inout     metal3  129.2, 0.5      trim DAC spine
CMO      output    metal3  13.9, 0.5       bb_load strip
CT       inout     metal3  125.8, 0.5      bb_load, down the gap
======== ========= ======= =============== =============================

CMO and CT are separate pins, joined in ``spice/orrery_rx.spice``, so the common-mode loop can
still be broken at the core.

Checks
------

``signoff/core.toml`` signs off the core alone, with the four corners of the locked limits.
The schematic is ``build/sch/core.spice``, which ``make build/sch/core.spice`` writes from the
three block netlists and ``spice/core.spice``.

======================================= ===================================================
check                                   result
======================================= ===================================================
DRC, KLayout deck and Magic's rules     no violation
LVS against build/sch/core.spice        281 devices and 112 nets match uniquely (series
                                        and parallel parts merged)
antenna, Magic's ``antennacheck``       no violation (four before the fix below)
core_trim_weights (trim_dac_dc)         0 weight errors at tt, ss_cold, ss_hot and ff_cold
fault dac_unit_wrong_output             caught by LVS: BBP has one PMOS drain too many, BBN
                                        one too few
whole configuration                     SIGNOFF PASS
======================================= ===================================================

These come from ``signoff run signoff/core.toml -j 1`` at 53b2e1e (2026-12-23). The trim_dac_dc bench simulates the extracted
core with the bias block from its schematic (``.include build/sch/bias.spice``, which signoff
drops again in ``signoff/orrery.toml``, where bias is a listed cell).

The mixer's bias diode MBD later grew from one finger to eight (Mixer layout, section Floorplan).
It fits inside the mixer's outline, so the core keeps its size and its ports. At 12782e6
(2026-12-23), ``signoff run signoff/core.toml --only drc,lvs -j 1`` gave no DRC violation, and
its LVS item read "398 devices and 21 ports match", with the core at 64,443 um².

With bb_load redrawn wide and low, the same command at 9a4278b (2026-12-24) again gave no DRC
violation and "398 devices and 21 ports match", with the core at 53,079 um². The whole
``signoff run signoff/core.toml -j 1`` at that commit ended SIGNOFF PASS, with 0 weight errors at
the four corners and the planted fault caught by LVS.

``signoff extract signoff/core.toml core`` writes ``build/extracted/core.spice``. It holds 105
pfet_01v8 of 4/2, each its own instance: 63 units and 2 reference units (gate IBDAC) and 40
dummies (gate VDD). Its wiring capacitance (the sum of every ``Cw`` element on the net, in fF),
from the extraction of the commit that gave the DAC's tracks their order (53b2e1e, 2026-12-23):

============== ====== =====================================================================
net            total  largest parts
============== ====== =====================================================================
BBP            534.9  190.1 to VSS, 105.1 to VDD, 55.7 to BBN, 32.7 to xmixer_switch
BBN            542.1  191.6 to VSS, 108.0 to VDD, 55.7 to BBP, 32.7 to xmixer_switch
xmixer_switch  310.0  172.7 to xmixer_follow, 39.8 to VSS, 32.7 to each of BBP and BBN
============== ====== =====================================================================

Before the tracks were ordered, BBP read 539.7 fF (81.9 to VDD) and BBN 516.0 fF (44.3 to VDD),
because each unit row ran its tracks in name order (local, BBN, BBP, VDD) and only BBP lay beside
VDD. The one difference left is to the sinks' gate line NB (15.2 fF on BBP, 29.9 fF on BBN),
whose spine lies beside BBN's and not BBP's. NB is a quiet bias line, so this was left.

The extraction of the compacted core (9a4278b, 2026-12-24) gives BBP 534.9 fF (190.3 to VSS,
105.2 to VDD) and BBN 541.9 fF (191.9 to VSS, 108.1 to VDD), within 0.3 fF of the table. The
amplifier's own nets grew, because the amplifier now stands about 125 um right of the sense
resistors and its output runs back over the MIM band to the left spines:

============== ============ ============ ==============================================
net            before (fF)  after (fF)   largest change
============== ============ ============ ==============================================
CMO            152.6        163.8        to VSS 50.4 to 56.2, to VDD 0.7 to 5.2
xload_sense    39.3         47.5         to VSS 10.9 to 15.8, to VCM 6.6 to 9.6
xload_ref      40.3         41.7         to IBCM 4.3 to 7.1
============== ============ ============ ==============================================

The benches that read the CM loop and the baseband pole were run on it (Design notes, section
Drawn core).

The trim DAC's units now share one drain node per bit, joined in the layout by a drain bus per bit
(Trim DAC layout, section Drain buses). The buses use metal3 and metal4 over the unit array, so
the core keeps its outline and its ports. ``signoff run signoff/core.toml -j 1`` on the branch
dacbus at 1f15404 (2026-12-24) ended SIGNOFF PASS, with no DRC violation, "398 devices and 21
ports match", 0 weight errors at the four corners and the planted fault caught by LVS. ``make
antenna`` there reports no violation. The buses add 6.4 fF to BBP (541.3 fF) and 7.5 fF to BBN
(549.4 fF), both through the drain nodes, and the trim DAC's notes give each drain node's own
figures.

Magic's netlist still lists every unit and switch as its own transistor, but the units of a bit,
its switches to BBP and its switches to BBN now each sit on one set of four nets, so ``make pex``
merges them (``mult=32`` for bit 5, down to a single device for bit 0). The merged core comes to
69 instances from 744 transistors, where it had 240 with a drain node per unit (``grep -c
fet_01v8 build/pex/core.spice``). On the deck that trim_coverage composes for its range run at tt
(the whole receiver, both cores), ngspice counts 1509 circuit equations where it counted 3333,
and its analysis time fell from 32.2 to 14.1 s. These were measured by running that deck once
more by hand with ``rusage all`` added, one thread, on the same machine.

LO lines
--------

Neither LO line crosses Cy (Mixer layout, section Wiring). The extraction above gives each line's
coupling to the follower node and to the switch node:

==================== ============ ============ ===================
coupling             LOP          LON          LON, first cut
==================== ============ ============ ===================
to xmixer_follow     0.015 fF     0.46 fF      12.9 fF (LOP 0.04)
to xmixer_switch     1.23 fF      1.36 fF
to each other                     19.4 fF
==================== ============ ============ ===================

LON's route over its own column and the lower part of LOP's capacitor CNP is what couples it to
LOP; both lines are driven through 50 ohm, so this only loads them. At tt the idle offset that
mixer_gain reads at the baseband (``doff``) moved from -3.14 to -1.58 mV with this change, and the
idle LO ripple at the comparator's filtered input from 0.115 to 0.098 mV (``signoff sim
signoff/orrery.toml mixer_gain --corner tt``, at 4677374 and 8d44b3a, 2026-12-23).

Antenna check
-------------

``make antenna`` copies the core's ``.mag`` files to ``build/antenna`` and runs
``layout/antenna.tcl`` there: Magic extracts the core and runs ``antennacheck``, whose log is
``build/antenna/core.log``. Its first run (at 8d44b3a, 2026-12-23) found four violations, all on
metal3 with an effective ratio of 472.9 against 400: the gates of the trim DAC's input inverters
MIP0 to MIP3 (the smallest, 2 um wide) hung on their code spines D0 to D3, 119 um of metal3 from
the core's bottom edge. Each code spine now steps onto metal4 for 1 um just below the driver row,
so the long metal3 is not joined to the gates until metal4 is etched. ``make antenna`` then reports
no violation (at 53b2e1e, 2026-12-23), and so it does for the compacted core (at 9a4278b,
2026-12-24).

What is not checked
-------------------

The sign-off and the runs above leave these unchecked on the core:

* metal and poly density. The KLayout deck runs its density rules only on cells marked for them,
  and the core is not, because a block this size is filled at the chip level;
* the voltage across each device. No check compares terminal voltages with the kit's ratings.
  By hand, the highest gate-source voltage is the NMOS switch gate at ff_cold (VBN plus 0.9 V of
  LO swing, about 1.96 V peak), and the PMOS switch gates swing to about -0.9 V below VSS there,
  about 1.7 V from their sources;
* the antenna rules in the sign-off itself (it says "antenna rules are not run"), which is why
  Magic's check is run by hand once.

Junction areas of the merged extraction
---------------------------------------

Magic gives a transistor whose drain and source are one net the whole diffusion of that net on its
source, while every other transistor on the net keeps its own share. In the core this happens on
the four shorted feedthrough dummies of the mixer (MDPP, MDPN, MDNP, MDNN), so Magic's own netlist
carries BBP's p-diffusion twice: 224.2 um² where the net has 118.5 um² drawn, and 42.3 um²
of n-diffusion where 23.2 um² are drawn (BBN the same). ``scripts/merge_parallel.tcl`` now takes
the other terminals' shares off that source, so each net's sum is its drawn diffusion once, and
checks that what is left is not negative. The merged netlist then carries 118.5 and 23.2 um² on
each of BBP and BBN, and each dummy's source as much as its drain (for MDPP, 1.60 um² a finger).
Every other net's sums agree with Magic's netlist, except VDD and VSS, where the dropped dummies
(all four terminals on one net) held the rest.

``make pex-compare`` runs one bench (``PEX_BENCH``, mixer_gain by default) at the four corners on
the merged extraction through signoff, then runs the same composed deck again with Magic's
unmerged netlist in place of the core, and prints each figure of both. Its table is
``build/pex-compare/table.txt``.

``make pex-compare`` at 53b2e1e (2026-12-23) gave, for the figures that moved most:

====================================== ======= ======= ======= =======
mixer_gain figure, merged / unmerged   tt      ss_cold ss_hot  ff_cold
====================================== ======= ======= ======= =======
step_pole_mhz, merged                  260.9   173.0   191.8   342.3
step_pole_mhz, unmerged                250.6   166.7   184.0   331.6
rdm_ohm, merged                        287.2   399.3   362.4   241.0
rdm_ohm, unmerged                      288.5   402.3   366.1   240.6
ripple_idle_filtered_pp_mv, merged     0.141   0.048   0.101   0.108
ripple_idle_filtered_pp_mv, unmerged   0.134   0.047   0.096   0.101
gain_db, merged less unmerged          -0.002  -0.002  -0.007  +0.004
tone_offset_mv, merged less unmerged   -0.018  -0.005  -0.010  -0.027
====================================== ======= ======= ======= =======

The merged netlist's baseband pole reads 3 to 4% higher, because it carries each baseband net's
drawn diffusion once, where Magic's carries 105.7 um² of p-diffusion and 19.1 um² of
n-diffusion more on each side. Gain and the tone's DC
agree within 0.03 dB and 0.03 mV, and the follower's bias is the same to every printed digit.

With the trim bits' units on drain buses the merge also joins each bit's units and switches, so
the comparison was run again. ``make pex-compare`` at da6eee0 (2026-12-24, the same layout as the
CI run of 9848734) gave:

====================================== ======= ======= ======= =======
mixer_gain figure, merged / unmerged   tt      ss_cold ss_hot  ff_cold
====================================== ======= ======= ======= =======
step_pole_mhz, merged                  206.7   140.8   156.0   276.8
step_pole_mhz, unmerged                198.9   135.5   149.4   267.5
rdm_ohm, merged                        351.3   488.3   443.8   287.7
rdm_ohm, unmerged                      352.7   491.9   448.2   287.2
ripple_idle_filtered_pp_mv, merged     0.138   0.046   0.100   0.106
ripple_idle_filtered_pp_mv, unmerged   0.135   0.045   0.096   0.106
gain_db, merged less unmerged          +0.000  +0.006  +0.003  +0.004
tone_offset_mv, merged less unmerged   -0.004  +0.001  -0.006  -0.018
====================================== ======= ======= ======= =======

The merged pole still reads 3 to 4% high for the diffusion reason above, and gain and the tone's
DC agree within 0.006 dB and 0.02 mV. The unmerged runs took about 12 minutes a corner.

Benches that reach into the mixer
---------------------------------

The extracted netlist is flat, and an inner net ``xmixer/n`` of the schematic is called
``xmixer_n`` in it. The benches use these:

================ =========================================== ==============================
bench            schematic name                              extracted core
================ =========================================== ==============================
cm_loop          xcore.xmixer.gnp, .gpp, .gnn, .gpn (forced) xcore.xmixer_gnp and so on
mixer_gain       xrx.xcore.xmixer.follow (probed)            xrx.xcore.xmixer_follow
mixer_gain       @m.xrx.xcore.xmixer.xmbs... [id]            no single device
================ =========================================== ==============================

MBS is drawn as two parts of 31 fingers and extracted as 62 separate devices, so its current
has to be taken another way (for example the current into the mixer's VDD) once the benches
simulate the extracted core.

Open items
----------

* Nothing is open in the floorplan. The LNA, the comparators and the bias block are not drawn.
