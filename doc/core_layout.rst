Core layout
===========

The core holds the mixer, the baseband load and the trim DAC, as in ``spice/core.spice``.
``layout/core.tcl`` sources the three block scripts, draws each block into its own cell, places
the cells in the top cell ``core`` and wires them with painted metal and vias only. ``make layout``
writes ``build/layout/core.gds`` and the ``.mag`` files beside it. The core is 272.9 by 235.2 um
(64,197 um²).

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
bb_load   2.72, 145.14 above the mixer, 7 um higher than the mixer's top edge
========= ============ ============================================================

Both mirrored blocks share one axis. bb_load is shifted so that its BBP and BBN ports land
straight above the mixer's BBP and BBN bars, and the script stops if either port is off its bar.
The region above the trim DAC is left empty in this first cut.

Below the mixer and the trim DAC, a 7.5 um channel holds the VSS and VDD rails on metal4. Every
block's supply spine reaches them on metal3 and a via3. Between the mixer's top edge and bb_load
there is a second channel, 7 um high, for BBP, BBN, CT and bb_load's left spines.

Wiring
------

BBP and BBN are the comparator's inputs, so they are routed alike. Each has a metal3 riser from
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
LVS against build/sch/core.spice        395 devices and 21 ports match
core_trim_weights (trim_dac_dc)         0 weight errors at tt, ss_cold, ss_hot and ff_cold
fault dac_unit_wrong_output             caught by LVS: BBP has one PMOS drain too many, BBN
                                        one too few
whole configuration                     SIGNOFF PASS
======================================= ===================================================

These come from ``signoff run signoff/core.toml``. The trim_dac_dc bench simulates the extracted
core with the bias block from its schematic (``.include build/sch/bias.spice``, which signoff
drops again in ``signoff/orrery.toml``, where bias is a listed cell).

``signoff extract signoff/core.toml core`` writes ``build/extracted/core.spice``. It holds 105
pfet_01v8 of 4/2, each its own instance: 63 units and 2 reference units (gate IBDAC) and 40
dummies (gate VDD). Its wiring capacitance (the sum of every ``Cw`` element on the net, in fF):

============== ====== =====================================================================
net            total  largest parts
============== ====== =====================================================================
BBP            539.7  181.1 to VSS, 116.4 to BBN, 81.9 to VDD, 32.7 to xmixer_switch
BBN            516.0  174.9 to VSS, 116.4 to BBP, 44.3 to VDD, 32.7 to xmixer_switch
xmixer_switch  310.0  172.7 to xmixer_follow, 39.7 to VSS, 32.7 to each of BBP and BBN
============== ====== =====================================================================

The three blocks extracted alone give 57.7 (mixer), 141.2 (bb_load) and 325.1 fF (trim DAC) on
BBP and 57.3, 141.1 and 304.1 fF on BBN, so the core's own BBP and BBN wiring, with the DAC
spines' extension above the DAC, adds about 16 and 14 fF. The difference between BBP and BBN
comes from inside the trim DAC. The mixer's switch node is unchanged from the mixer alone.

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
