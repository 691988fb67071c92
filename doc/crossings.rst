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

The switch misses its flatness row at slow, cold and low supply with low R and C. The dummy pairs
that balance the LO feedthrough load the LO-coupled gates, so the gate swing there is 765 mV
(NMOS) and 694 mV (PMOS), and the PMOS half carries under 1% of the current at VCM - 0.2 V. The
case is kept as a row of ``signoff/crossing.toml`` and stands on the pending list until the LO
coupling is mended. The common-mode loop's weakest crossing (ff, 85 C, 1.62 V, high R and C) is
kept there too.
