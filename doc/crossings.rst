Crossings
=========

The locked corners pair slow devices with high R and C and fast devices with low R and C. The
specification's ranges also allow the other pairings, so each block's shortest bench was run once
at three crossings with ``make crossings`` (``signoff run -j 2 sweeps/crossings.toml``), outside
CI, at the commit of 2026-12-22 that listed the drawn core. The core is its extraction, and the
LNA, comparator and bias block are schematics. switch_bench reads the mixer's schematic.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss, -40 C, 1.62 V, low R and C
     - ff, 85 C, 1.62 V, high R and C
     - ff, -40 C, 1.98 V, high R and C
   * - S11, highest in band (at most -9 dB)
     - -19.26
     - -12.99
     - -14.93
   * - LNA noise figure (at most 4.5 dB)
     - 1.74
     - 2.57
     - 1.61
   * - switch on-resistance spread (at most 25%)
     - **27.52, missed**
     - 7.29
     - 7.18
   * - power-up common-mode error (at most 20 mV)
     - 5.53
     - 6.13
     - 3.14
   * - trim bit weight errors (0)
     - 0
     - 0
     - 0
   * - comparator hold errors (0)
     - 0
     - 0
     - 0
   * - comparator non-reversing offset (at most 1 mV)
     - 0.015
     - 0.015
     - 0.015

The switch missed its flatness row at slow, cold and low supply with low R and C. The dummy pairs
that balance the LO feedthrough load the LO-coupled gates, so the gate swing there was 765 mV
(NMOS) and 694 mV (PMOS), and the PMOS half carried under 1% of the current at VCM - 0.2 V. The
LO coupling capacitors have since grown from 22 by 22 to 22 by 34 um (see the design notes), and
switch_bench now reads 21.2% there, with 774 and 723 mV of gate swing, 7.0% at ff, 85 C, 1.62 V
with high R and C and 6.2% at ff, -40 C, 1.98 V with high R and C (``signoff sim
sweeps/crossings.toml switch_bench --corner CORNER``, 2026-12-23). The case stays a row of
``signoff/crossing.toml``. The common-mode loop's weakest crossing (ff, 85 C, 1.62 V, high R and
C) is kept there too.
