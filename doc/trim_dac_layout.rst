Trim DAC layout
===============

The trim DAC is drawn by ``layout/trim_dac.tcl`` in Magic, with every transistor placed by the
kit's own generator (``magic::gencell sky130::sky130_fd_pr__pfet_01v8`` and ``..._nfet_01v8``) and
every wire painted as plain boxes and vias. ``make layout`` writes ``build/layout/trim_dac.gds``
and the ``.mag`` files beside it. The cell is 145.6 by 131.5 um.

.. image:: trim_dac_layout.png
   :width: 600

Each device carries its own guard ring and has its gate contact on top only. The rings of a row
are joined by a strip of local interconnect along their lower edge and tied to VDD (PMOS) or VSS
(NMOS) at the left end of each run of one type, so the wells sit at VDD and the substrate at VSS.
From the bottom, the cell holds two rows of sinks, the unit array and one row with the mirror
diode MD and the bit drivers, PMOS halves first and NMOS halves in their own segment.

Unit array
----------

The 63 units and the two reference units R[1:0] sit in a 13 by 5 array of slots, inside a ring of
dummy slots (15 by 7 in all). A slot is a 4/2 unit with its steering pair on either side: the
switch to BBP on the left and the switch to BBN on the right. The array is read from this pattern
in the script, top row first (a digit is a unit of that bit, R a reference unit, D a dummy)::

    D D D D D D D D D D D D D D D
    D 5 4 5 3 5 4 5 4 5 3 5 4 5 D
    D 4 5 3 5 2 5 R 5 1 5 3 5 4 D
    D 4 5 2 5 4 5 0 5 4 5 2 5 4 D
    D 4 5 3 5 1 5 R 5 2 5 3 5 4 D
    D 5 4 5 3 5 4 5 4 5 3 5 4 5 D
    D D D D D D D D D D D D D D D

Bit 0 is the centre slot and every other bit, and the reference pair, is point-symmetric about it
in the pattern. What matters is the drawing, though: each row's height follows the number of gate
tracks above it, and a row with more bits in it needs more. Drawn at their own heights, the rows
put every code's centre 0.5 to 1.3 um below the array's centre, and 0.8 um apart from one another
(bit 4 at -0.51 um, bit 1 and the reference pair at -1.32 um). The unit rows now stand at one
pitch, that of the row that needs the most room, which made the cell 12.5 um taller. After the
rows are drawn, the script takes each unit source's centre as drawn (``mos`` in
``layout/devices.tcl`` records it), averages it for each code and for the whole array, dummies
included, and stops if a code's centre is more than 2.5 nm (half the grid) from the array's. A reference slot holds MR, its steering replica MRS (to NB) and one steering dummy. The
dummies are schematic instances too (MDU, MDS, MDK), with every terminal on VDD (PMOS) or VSS
(NMOS).

Sinks
-----

MKP and MKN are 7 parts each of 9 fingers of 1/1, the same finger as the diode MND. They sit in
two rows, alternating, with the order swapped between the rows::

    D N P N P N P N M D     (upper)
    D P N P N P N P D       (lower)

Seven parts a side cannot be placed with exactly one centroid, so the two sinks share their
horizontal centroid and are one seventh of the row pitch apart vertically.

Wiring and ports
----------------

Every net that leaves a slot has a vertical metal3 spine at the left of the cell. Each row has
horizontal metal2 tracks, for gate nets above the row and for source and drain nets over the
devices (unit rows) or below the row (the others), and a metal1 drop runs from each terminal to
its track. Each unit's drain has a short metal2 segment across its slot, and the units of one
bit are joined by that bit's drain bus (section Drain buses).

The source and drain tracks of a unit row run VDD, BBP, the units' own nodes, BBN and VDD again
(the second VDD track is a shield tied at the spine), and those of a sink row VSS, BBP, NB, BBN,
VSS. BBP and BBN then have the same neighbours in every row. With the tracks in name order only
BBP lay beside VDD, and the core's extraction read 81.9 fF from BBP to VDD against 44.3 fF from
BBN (Core layout, section Checks, has the figures now).

The code spines D5 to D0 step onto metal4 for 1 um just below the driver row. The bit drivers'
inverter gates are small (2 um wide for bits 0 to 3), and without the step they would be joined
to the whole spine during the metal3 etch, which Magic's antenna check flagged (Core layout,
section Antenna check).

The ports are labelled on their spines, which run the full height of the cell. x is the spine's
centre from the cell's left edge; each label covers the spine's lowest 1 um.

======== ========= ============ ==================
port     direction x (um)       use
======== ========= ============ ==================
VDD      inout     0.6          power
VSS      inout     1.4          ground
IBDAC    inout     2.2          bias in, diode MD
BBP      inout     3.0          output
BBN      inout     3.8          output
D5..D0   input     5.4 to 9.4   code, 0.8 um pitch
======== ========= ============ ==================

The core script draws the block into its own cell and places an instance of it. Note that
``getcell`` puts the lower left corner of the cell's bounding box at the box, and that corner is
0.3 um right of the drawing origin (the track ends left of the VDD spine)::

    set core_layout 1
    source layout/trim_dac.tcl
    trim_dac::cell 0 0
    load core
    box 2000 4000 2000 4000
    getcell trim_dac

Drain buses
-----------

The units of a bit share one drain node (U0 to U5 in the schematic), so each bit is one current
source of parallel units, switched by parallel steering pairs. Its current is that of the
separate units, and the extraction can now merge each bit's units and switches into one instance
each (Core layout, section Checks). Every bit but bit 0, which is one unit, has a bus of three
parts:

* a metal3 stub on each unit, from a via2 on its drain segment up to the bit's track in that
  row. The stub stands over the unit's own drain strip, and it reaches down over the BBP track as
  far as it reaches up over BBN, so it loads the two alike;
* a metal4 track in each unit row that holds the bit, over the devices and below the gate
  tracks, from the bit's outermost unit in the row to its strap;
* one metal3 strap at a slot boundary near the array's centre, which joins the bit's tracks.

Metal3 and metal4 were free over the unit array (the spines and the code spines' metal4 steps
are left of it), so the cell keeps its size. The tracks are 0.36 um wide at a 0.7 um pitch, with
heights given above the unit's drain segment. The slot columns are counted from the left
dummy column (0), and a strap lies on the boundary between the two columns named:

==== ===== ============ =================
bit  units track (um)   strap, columns
==== ===== ============ =================
5    32    0.94         8 and 9
3    8     1.64         4 and 5
1    2     2.34         5 and 6
2    4     3.04         6 and 7
4    16    3.74         7 and 8
0    1     no bus
==== ===== ============ =================

Bits 5 and 4 fill their rows, so their tracks run the full width of the array, and the short
tracks of bits 3, 1 and 2 lie between them. In a first draw, with the tracks in bit order at a
0.66 um pitch, the core's extraction read 48.5 fF between U5 and U4. In the order above the largest term between
two buses is 26.5 fF (U5 to U3), and all buses together couple 66.5 fF to one another.

The wiring capacitance of each drain node (the sum of every ``Cw`` element on it, in fF, from
``build/extracted/core.spice``) is given below. Before the buses it is the sum over the bit's
separate unit nodes, from the extraction at a835659. After is from ``make netlist rtl layout``
at 1f15404 on the branch dacbus (2026-12-24).

====== ====== ====== ============= ==============================================
net    before after  after a unit  largest change
====== ====== ====== ============= ==============================================
U0     5.15   5.24   5.24          none
U1     10.41  22.69  11.35         to VDD 3.56 to 5.46, to U3 0 to 3.97
U2     20.70  45.77  11.44         to U4 0 to 11.17, to VDD 7.15 to 10.25
U3     41.40  95.41  11.93         to U5 0.10 to 26.51, to U4 0 to 8.17
U4     81.43  154.45 9.65          to VDD 29.73 to 48.88, to U2 0 to 11.17
U5     164.62 240.92 7.53          to U3 0.10 to 26.51, to VDD 57.97 to 76.07
BBP    534.86 541.27               to the drain nodes 87.33 to 93.74
BBN    541.89 549.41               to the drain nodes 91.02 to 98.54
====== ====== ====== ============= ==============================================

Most of what the buses add is to VDD (48 fF over all drain nodes) and between the buses
(66 fF). The drain nodes also gained 12 fF to IBDAC (from 20.1 to 32.4 fF), 16 fF to VSS and
16 fF to the steering gate lines DT and DB (from 8.2 to 24.4 fF). BBP gained 6.4 fF and BBN
7.5 fF, so BBN's excess over BBP went from 7.0 to 8.1 fF.

Checks
------

A throw-away analog configuration with the cell's GDS and schematic gave the results below
(``signoff run CONFIG --only drc,lvs,faults``, then ``signoff extract CONFIG trim_dac``), before
the drain buses were drawn. That configuration was not run again with the buses. The core's own
sign-off, which checks the cell inside the core, passes with them (Core layout, section Checks).

==================================== ============================================================
check                                result
==================================== ============================================================
DRC, KLayout deck and Magic's rules  no violation
LVS against build/sch/trim_dac.spice 359 devices and 11 ports match
extracted netlist                    105 pfet_01v8 of 4/2: 63 units, 2 reference units and
                                     40 dummies, each its own instance
fault dac_unit_wrong_output          LVS fails: BBP has one PMOS drain too many, BBN one too few
==================================== ============================================================
