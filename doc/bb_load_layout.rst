Baseband load layout
====================

The baseband load is drawn by ``layout/bb_load.tcl`` in Magic, in the same way as the trim DAC
and the mixer. Every device comes from the kit's generators (``magic::gencell
sky130::sky130_fd_pr__pfet_01v8``, ``..._nfet_01v8``, ``..._res_high_po_0p69``,
``..._res_high_po_1p41`` and ``..._cap_mim_m3_1``) through one procedure per kind in
``layout/devices.tcl``, and the wires are plain boxes and vias. ``make layout`` writes
``build/layout/bb_load.gds``. The cell is 238.9 by 49.4 um (11,793 um²), a wide, low block that
lies across the top of the core.

.. image:: bb_load_layout.png
   :width: 600

The picture is of the first cell (155.6 by 91.0 um), which had the amplifier rows above the MIM
band. The Makefile draws no picture of the block alone, and the core's picture (Core layout)
shows the cell as it is now.

The sizes sit as data at the top of the script: one line per transistor (with the number of
equal parallel parts it is drawn as), one per MIM and one per resistor (with the number of equal
parts in series). Row widths, the band heights and the axis are worked out from them, so a size
change in ``xschem/bb_load.sch`` is a one-line edit there.

Floorplan
---------

The MIM band fills the left 156 um of the cell, and the amplifier stands beside it on the right.
Above both runs one channel of tracks, and below both the VSS rail.

The band is mirrored about the BBP/BBN axis, with BBP's half on the left. CLP and CLN are mirror
images, with their bottom-plate via3 strips on the outer edges and their top-plate tabs facing
the axis. The resistor strips sit between them, and the amplifier's level-shift dividers stand in
a row of their own right of CLN.

The amplifier has an axis of its own, 45 um right of the last divider strip. Its rows are
mirrored about that axis and stacked from the VSS rail up:

1. The NMOS mirror, whose sources and rings go straight down to the VSS rail.
2. The cascodes MCS (left) and MCR (right), each in its own n-well.
3. The PMOS row: MBD and one half of the tail MT on the left, the input pair in the middle and the
   other half of MT on the right. It is the widest row (80 um), and its top edge is 2.3 um above
   the MIMs'.

This is the order of the first cell turned upside down, so the PMOS row faces the top channel,
where its gates, VDD and IBCM come from the left spines, and the mirror sits on the VSS rail.
Every strap keeps its position across the row, and only its direction changed.

The resistor strips are placed from a pattern string, read left to right::

    RSP RSP RLP RLN RSN RSN

Each sense resistor (0.69/40) is drawn as two 0.69/20 strips in series, joined at their foot, so
both of its ends are at the top. The load resistors (1.41/8) are single strips with their tops
level with the sense strips. There are no dummy strips, because a dummy would need a schematic
instance.

The amplifier's input pair does not take SENSE and VCM themselves. At ss_cold those sit near
0.5 V, the pair needs about 0.99 V of source-gate voltage there, and the tail MT was left with
129 mV across it against a saturation voltage of 102 mV. Both inputs are therefore taken at 3/4
of their level: RSD (0.69/60, three times RSP parallel RSN) from SENSE to VSS, and RRA (0.69/90)
and RRB (0.69/270) from VCM to VSS, whose middle node REF drives MIR's gate. The common mode
still settles where SENSE equals VCM, since the two ratios are the same resistor lengths, and the
tail gets about 120 mV more. The reference divider draws 3.3 uA from the bias block's VCM at tt,
which pulls VCM down by about 20 mV. The dividers are 14 strips of 0.69/30 (RSD two, RRA three,
RRB nine), joined in turn at the foot and at the top. RSD's and RRB's last strips end on their own
guard rings, which are tied to VSS, and REF leaves the foot join of RRA and RRB on metal2.

The pair and the mirror are common-centroid. MIS and MIR are drawn as two parts of 16 fingers each
and MLO and MLD as two parts of 4 fingers, in the order A B B A::

    MIS0 MIR0 | MIR1 MIS1        (one n-well, on TAIL)
    MLO0 MLD0 | MLD1 MLO1

MT is split into two parts of 30 fingers on either side of the pair. MBD shares its n-well with
the left half of MT on VDD, and the right half has a well of its own, also on VDD. Every n-well
on another net is kept 2 um (ring to ring) from its neighbours.

Devices
-------

Every transistor is placed by ``gate_framed_mos``, including the cascodes (l = 0.35) and the
mirror (l = 3). For these lengths the generator puts gate contacts on both sides of every finger,
and the frame and ring offsets are the same as under 0.26 um. Source and drain strips leave
through via1 onto two metal2 bars over the diffusion (the lower and the upper half). The strip's
own metal1 is narrower than a via1, and Magic flagged via.5a on the 3 um mirror's strips, so the
script widens the metal1 under each via to 0.32 um. It keeps 0.13 um on the outer side of an
outer strip, which sits next to the gate frame.

``res_high_po_sized`` in ``layout/devices.tcl`` places a poly resistor of any kit width. The
guard ring of each strip is tied to the VSS rail at the bottom by a tap on the side away from the
strip's foot join.

Wiring
------

Each row has metal2 tracks in the channel below or above it. Gates reach their tracks through
metal1 drops from both sides of the frame, and bars reach theirs through metal3 straps with via2
at both ends. The global nets run on metal3 spines at the left edge.

=============== ==========================================================================
channel         tracks, bottom up
=============== ==========================================================================
bottom          VSS rail (MIM bottom plates, resistor rings, mirror sources and rings)
above mirror    MIRROR, CMO, VSS (cascode gates)
above MCS       CASR, CASS
above MIMs      CMO, left of the amplifier only
top             VDD rail (1.4 um), IBCM, REF, VCM, SENSE
=============== ==========================================================================

TAIL needs no track. The lower bar runs unbroken from the left half of MT across the pair to the
right half, and the pair's ring taps are tied to it by short metal2 straps. The cascodes' wells
are tied to their CASS and CASR tracks through ring taps on the upper edge.

Three nets cross from the band to the amplifier. SENSE and REF, the amplifier's two inputs, run in
the top channel. VCM runs on between them as far as the pair's right end, because REF and SENSE
side by side shared 7.5 fF over 90 um, and with that the CM loop's phase margin was 1.5 degrees
lower. REF leaves the foot join of RRA and RRB on metal2 and steps onto metal3 at the band's top
edge, so it crosses the CMO track, and lands on its own track. CMO leaves the mirror's channel on a
metal3 riser between the dividers and MBD, and runs to its spine over the band, halfway between
the MIMs' top edge and the VDD rail. SENSE, VCM and that CMO track are 0.3 um wide, the other
tracks 0.6 um. The cascode gates' VSS track has no room to reach the spine, so it drops onto the
VSS rail on a metal3 riser right of the mirror.

BBP and BBN are drawn alike. A metal4 tab leaves the top plate towards the axis, drops by via3 onto
a metal3 landing 1.5 um outside the MIM and runs on metal2 to the top of the load strip and the
inner sense strip. The landing continues down to the bottom edge, where the port is. CT joins the
feet of RLP and RLN and leaves on metal3 along the axis.

Metal4 holds only the two top-plate tabs and the MIMs' own plates and strips.

Ports
-----

x and y are the label positions from the cell's lower left corner, which is the drawing origin.

======== ========= ======= ============ ====================================
port     direction layer   x, y (um)    where
======== ========= ======= ============ ====================================
BBP      inout     metal3  52.6, 0.5    bottom edge, right of CLP
BBN      inout     metal3  73.1, 0.5    bottom edge, left of CLN
CT       inout     metal3  62.9, 0.5    bottom edge, on the axis
VDD      inout     metal3  1.0, 0.5     spine at the left edge, 2 um wide
VSS      inout     metal3  3.4, 0.5     spine, 2 um wide
VCM      input     metal3  5.1, 0.5     spine
IBCM     inout     metal3  6.1, 0.5     spine
CMO      output    metal3  7.1, 0.5     spine
======== ========= ======= ============ ====================================

The core script places the block as it does the other two::

    set core_layout 1
    source layout/bb_load.tcl
    bb_load::cell 0 0
    load core
    box 2000 30000 2000 30000
    getcell bb_load

Checks
------

The cell is also checked inside the core (Core layout, section Checks).

A throw-away analog configuration (``build/check/bb_load.toml``, not committed) holds the cell's
GDS and schematic, the corners tt, ss_cold and ff_cold and one row on ``bb_load.area_um2``.
``signoff run build/check/bb_load.toml --only drc,lvs -j 1`` at 9a4278b (2026-12-24) gives:

==================================== ======================================================
check                                result
==================================== ======================================================
DRC, KLayout deck and Magic rules    no violation
LVS against build/sch/bb_load.spice  17 devices and 8 ports match uniquely (parts merged)
area                                 11,793 um²
==================================== ======================================================

Wiring capacitance in ``build/extracted/bb_load.spice`` from ``signoff extract
build/check/bb_load.toml bb_load`` at the same commit (the sum of every ``Cw`` element on the net,
in fF), beside the first cut's, which had neither the dividers nor the amplifier beside the band:

======== ====== ========= ========================================================
net      total  first cut largest parts
======== ====== ========= ========================================================
BBP      141.1  141.2     140.2 to VSS, 0.3 to CMO, 0.2 to SENSE
BBN      141.1  141.1     140.2 to VSS, 0.3 to CMO, 0.2 to SENSE
CT       5.1    5.1       5.0 to VSS
CMO      141.9  130.6     57.0 to CASS, 50.5 to VSS, 24.3 to MIRROR, 4.8 to VDD,
                          4.2 to IBCM
======== ====== ========= ========================================================

Most of BBP and BBN is the MIM itself. As in the mixer, Magic extracts metal4 over metal3
across the whole capacitor on top of the device: a bare 38.5 by 38.5 kit MIM extracted alone
in Magic gets 128.9 fF between its plates. The wiring proper is therefore about 12 fF on each
side. CMO's share to CASS is MCS's own drain and source bars, one over each half of the
diffusion. CMO gained 11 fF on its way back over the band to its spine.
