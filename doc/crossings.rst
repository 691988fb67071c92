Crossings
=========

The locked corners pair slow devices with high R and C and fast devices with low R and C. The
specification's ranges also allow the other pairings, so ``make crossings`` (``signoff run
sweeps/crossings.toml``) runs each block's shortest bench and the whole I/Q receiver's benches
once at three crossings, outside CI. The cores are their extraction, and the LNA, comparators and
bias block are schematics. The table is from that command at da6eee0 (2026-12-24), read from
``build/signoff/crossings/spec/values.csv``. It ended SIGNOFF PASS, with all 16 rows met at the
three crossings (472 s of spec check). Each receiver figure is the worse of the I and Q paths.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss, -40 C, 1.62 V, low R and C
     - ff, 85 C, 1.62 V, high R and C
     - ff, -40 C, 1.98 V, high R and C
   * - S11, highest in band (at most -9 dB)
     - -19.50
     - -12.93
     - -14.61
   * - LNA noise figure (at most 4.5 dB)
     - 1.78
     - 2.65
     - 1.66
   * - conversion gain, worse path (at least 14 dB)
     - 16.74
     - 16.46
     - 18.51
   * - I/Q gain imbalance (at most 0.2 dB)
     - 0.007
     - 0.026
     - 0.018
   * - I/Q phase error (at most 1.5 degrees)
     - 0.15
     - 0.06
     - 0.08
   * - image rejection (at least 35 dB)
     - 57.3
     - 56.1
     - 58.2
   * - baseband pole (at least 80 MHz)
     - 173.7
     - 176.3
     - 222.9
   * - CM loop phase margin (at least 45 degrees)
     - 68.8
     - 79.7
     - 66.9
   * - CM loop gain margin (at least 10 dB)
     - 32.4
     - 29.9
     - 29.2
   * - power-up common-mode error (at most 20 mV)
     - 4.14
     - 9.56
     - 2.58
   * - switch on-resistance spread (at most 25%)
     - 23.5
     - 7.2
     - 8.2
   * - residual offset after calibration (at most 6 mV)
     - 2.12
     - 1.26
     - 0.88
   * - comparator ripple at decision (at most 0.25 step)
     - 0.036
     - 0.053
     - 0.057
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

The switch comes closest to its limit at slow, cold and low supply with low R and C (23.5%),
where the gate swing is smallest. In the first run of this sweep (2026-12-22) it read 27.5% there,
because the dummy pairs that balance the LO feedthrough loaded the LO-coupled gates. The LO
coupling capacitors have since grown from 22 by 22 to 22 by 34 um (see the design notes), and the
case is a row of ``signoff/crossing.toml`` in CI, together with the common-mode loop's and the
power-up's weakest crossing (ff, 85 C, 1.62 V, high R and C) and the conversion gain at ff, 85 C,
1.62 V with low R and C (review R28), which is not one of the three crossings here.
