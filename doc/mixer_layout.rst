Mixer layout
============

The mixer is drawn by ``layout/mixer.tcl`` in Magic. Every device comes from the kit's own
generators (``magic::gencell sky130::sky130_fd_pr__pfet_01v8``, ``..._nfet_01v8``,
``..._res_high_po_0p69`` and ``..._cap_mim_m3_1``) through one procedure per kind in
``layout/devices.tcl``, and every wire is painted as plain boxes and vias. ``make layout`` writes
``build/layout/mixer.gds`` and the ``.mag`` files beside it. The cell is 122.2 by 130.6 um
(15,969 um²).

.. image:: mixer_layout.png
   :width: 600

The device sizes sit as data at the top of the script, one line per device, so a size change in
``xschem/mixer.sch`` is a one-line edit there. The layout follows the numbers: band heights,
column widths and the axis are worked out from them.

Floorplan
---------

The cell is mirrored about a vertical axis. BBP's half is on the left, BBN's on the right, and
the follower MF and the coupling capacitor Cy sit on the axis. From the bottom up there are
three bands.

The follower band holds MF on the axis, the PMOS source MBS drawn as two parts of 31 fingers on
either side of it, and the bias diode MBD at the left end. MBD is eight fingers of the same
5/0.25 unit as MBS, side by side with MBS's left part and in the same orientation, and it shares
that part's n-well and VDD bar. Its drains reach the IBMIX track below the row on one metal3
strap. Both cores use this cell, so a gradient between MBD and MBS shifts core I and core Q alike
and does not reach the gain imbalance. The wider diode fits in the slack of the follower band,
and the cell keeps its outline.
MF has its own n-well, tied to FOLLOW through taps on the top edge of its ring, and it is kept
2 um from the VDD wells. The gate resistor RB is drawn as two 0.69/20 units in series at the left
and the input capacitor Cc at the right.

The MIM band holds Cy (44 by 45) on the axis and the four LO capacitors (22 by 34) in two
columns beside it, with the gate-bias resistors (0.69/13) outside the columns. The LO capacitors
of LOP (CNP, CPN) form the upper row and those of LON (CPP, CNN) the lower row. The two rows are
point-symmetric rather than mirrored, because a mirrored pair of rows would need the LO lines to
cross. The NMOS gate resistors go to VBN and the PMOS gate resistors to VSS (see Wiring).

The columns are 23 um taller than Cy, which sits at the bottom of the band, so SWITCH reaches the
switch row on longer straps. The LO capacitors were made taller rather than wider to keep the
axis where it was. A wider mixer moves bb_load, and with it bb_load's left spines, onto the
core's metal4 strips over the mixer's left edge (see the design notes).

The switch row sits above the MIM band. From the axis outwards each half holds its switch PMOS,
the PMOS dummy, the switch NMOS and the NMOS dummy::

    MDNP MNP MDPP MPP | MPN MDPN MNN MDNN

The four PMOS in the middle share one n-well on VCM, and the NMOS rings are tied to VSS. The
dummies' gates cross the axis (MDPP on GPN, MDNP on GNN, and their mirror images), as in the
schematic.

Devices
-------

Under l = 0.26 um with more than one finger, the generator puts the gate contacts on alternate
sides of the fingers. ``gate_framed_mos`` places such a device and draws a metal1 frame around
the diffusion that joins the contacts of both sides. Source and drain strips then leave upwards
through via1 onto two metal2 bars over the diffusion (the lower and the upper half), and the
gate leaves through metal1 drops from both sides of the frame. Each device keeps the guard ring
that the generator draws, and the ring is the well or substrate tap.

Note that the generator places a new cell on the box, and Magic refuses to place a cell on top of
an identical one (as happened with the second LO capacitor of a column). The procedures
therefore set the box at the device's own centre before they call the generator.

Wiring
------

SWITCH is the lower metal2 bar across the four switches, strapped to Cy's bottom plate by three
3 um wide metal3 straps. BBP and BBN are the upper metal2 bars of their halves, taken up by
metal3 straps at the same places on both sides to metal3 bars at the top edge. FOLLOW is the
upper bar across MBS and MF, taken up on metal3 and then on a 14 um wide metal4 strap into Cy's
top plate.

The four gate nets run on metal2 tracks between the MIM band and the switch row. The lower LO
capacitors reach their tracks by a metal3 strap between the column and Cy, kept 1.34 um from
every other capacitor (Magic's capm spacing to foreign metal3). VBN, VBP and a VSS track run
below the MIM band, and the follower band has a VDD rail on metal2, a VSS rail on metal3 and
tracks for IBMIX and GATE.

Metal4 is used only for the MIM top plates, FOLLOW's strap and the RF tab, so the core can route
metal4 between the capacitors.

The LO lines are on metal5, and neither crosses Cy. A line over Cy's top plate couples its LO
phase into FOLLOW, and a single line there (as LON was first drawn) adds self-mixing offset.
LOP runs straight along the upper row. LON enters along the lower row to CPP, climbs over its own
column (over CPP, then the lower part of CNP), crosses the gap above Cy between Cy's top edge
and LOP's line, and drops over the right column to CNN. Its crossing is 2.6 um clear of Cy's
plate and 2.1 um below LOP's line.

The PMOS gate-bias resistors (RGPP, RGPN) end on the VSS track of the middle band rather than on
VBP, which leaves the VBP spine and port without a load inside the mixer. Biasing the PMOS gates
at 0 V instead of 2/26 of VDD gives the PMOS half 0.12 V more drive at ss_cold, which the switch
needs there to stay flat (Design notes, section Switch flatness on the extracted core). The NMOS gate resistors stay on VBN.

Ports
-----

x and y are the label positions from the cell's lower left corner.

======== ========= ======= ============= ===========================================
port     direction layer   x, y (um)     where
======== ========= ======= ============= ===========================================
RF       input     metal4  121.7, 18.6   tab off Cc's top plate, right edge
LOP      input     metal5  1.0, 92.8     upper LO line, left edge
LON      input     metal5  1.0, 56.9     lower LO line, left edge
BBP      inout     metal3  49.5, 129.6   top edge, left half
BBN      inout     metal3  81.7, 129.6   top edge, right half
VBN      input     metal3  6.4, 2.9      spine at the left edge
VBP      input     metal3  7.4, 2.9      spine
VCM      input     metal3  5.4, 2.9      spine
VDD      inout     metal3  1.3, 0.5      spine, 2 um wide
VSS      inout     metal3  3.7, 0.5      spine, 2 um wide
IBMIX    inout     metal3  8.4, 2.9      spine
======== ========= ======= ============= ===========================================

The core script places the block as it does the trim DAC. The cell's bounding box starts at the
drawing origin, so there is no offset to allow for::

    set core_layout 1
    source layout/mixer.tcl
    mixer::cell 0 0
    load core
    box 2000 4000 2000 4000
    getcell mixer

Checks
------

The figures of this section are from the cell's first cut, with the LO capacitors grown. Since
then LON's route and the PMOS gate bias changed, and the cell is checked inside the core (Core
layout, section Checks).

A throw-away analog configuration with the cell's GDS and schematic and the corner tt gives the
results below (``signoff run CONFIG --only drc,lvs``, then ``signoff extract CONFIG mixer``, at
the commit of 2026-12-23 that grew the LO capacitors).

================================= ==========================================================
check                             result
================================= ==========================================================
DRC, KLayout deck and Magic rules no violation
LVS against build/sch/mixer.spice 22 devices and 11 ports match (MBS and RB merged)
area                              15,969 um²
================================= ==========================================================

Wiring capacitance in ``build/extracted/mixer.spice`` (the sum of every ``Cw`` element on the
net, in fF):

======== ====== ==============================================================
net      total  largest parts
======== ====== ==============================================================
BBP      57.7   32.7 to SWITCH, 6.3 to VSS, 5.8 to VCM, 5.0 to GPN
BBN      57.3   32.7 to SWITCH, 6.6 to VSS, 5.1 to VCM, 5.0 to GPP
SWITCH   310.0  172.7 to FOLLOW, 39.7 to VSS, 32.7 to each of BBP and BBN
FOLLOW   393.6  172.7 to SWITCH, 113.6 to VSS, 61.6 to VDD, 12.9 to LON, 0.04 to LOP (first cut)
GNP      117.4  67.3 to LOP, 25.6 to VSS, 13.8 to GPP, 3.5 to SWITCH
GPP      138.1  67.2 to LON, 21.2 to VSS, 13.8 to GNP, 9.5 to GPN
======== ====== ==============================================================

The FOLLOW row is from the first cut, before LON was taken off Cy. The LO lines' coupling as
drawn now is given in Core layout, section LO lines.

Most of SWITCH to FOLLOW (and about 67 fF on each LO capacitor and 44 fF on Cc) is metal4 over
metal3 across the whole MIM area, which Magic extracts on top of the MIM device. A bare 22 by 22 kit
capacitor extracted alone gets the same 43 fF between its plates, so this comes from the kit's
extraction rules and not from our wiring. Since the top plate shields metal4 from the bottom
plate, we expect the extracted netlist to carry about 4.5% too much on each MIM.
