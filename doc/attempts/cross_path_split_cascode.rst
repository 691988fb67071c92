Cross-path coupling, attempt 3: split cascode
=============================================

Change: the LNA's one input device feeds two cascodes (gates at VDD), each with its own drain
and tank for one core: Ld 6 nH (Q of 10), a 14.5 x 14.5 um MIM and Rdamp W=5 L=1.8 on each drain.
Cascodes tried: 80/0.15, 120/0.3, 160/0.5, 40/0.5 and 24/0.5 um.

Runs: as attempt 1 for cross_path; conversion_gain, input_match, lna_noise and supply_current
by ``signoff sim`` on a scratch copy of the project carrying the split LNA, 52b9923 (2026-12-23).

Result (cross_path, steps, limit 0.18): 80/0.15 gave 0.373 at ss_cold and 0.943 at ff_cold,
120/0.3 gave 0.139 and 0.209, 160/0.5 gave 0.070 and 0.131, 40/0.5 gave 0.070 and 0.084, 24/0.5
gave 0.070 at ff_cold. With 160/0.5 the gain reads 16.17 dB at ff_cold, S11 -13.66 dB at
ss_hot, the supply 11.95 mA at tt, but the LNA noise figure 4.94 dB at ss_hot (3.82 dB at tt)
against its 4.5 dB row (2.80 dB today). 40/0.5 reads 14.78 dB of gain at ff_cold and 4.74 dB of
noise figure at ss_hot; 24/0.5 reads 5.60 dB. 7% more LNA current with 40/0.5 gives 4.71 dB and
an S11 of -9.99 dB. Each cascode's source is held low by the other cascode, so half of its
channel noise reaches each drain undegenerated. The row is met, the noise row is not, so the
split cascode is not adopted until an LNA with about 0.5 dB more noise margin exists.
