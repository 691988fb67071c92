Cross-path coupling, attempt 1: follower at 2.7 mA
==================================================

Change: each core's follower source MBS from 62 to 76 units of 5/0.25 um, about 2.7 mA a
follower, the plan's allowed maximum, to lower the follower's output impedance.

Run: the composed cross_path deck of ``signoff sim signoff/orrery.toml cross_path --corner ss_cold
--samples 0 -j 1`` at 52b9923 (2026-12-23), changed and run with ``ngspice -b``, then
``tclsh scripts/cross_path_extract.tcl cross_path.dat 100e-9 30e-9``.

Result: 2.917 steps at ss_cold against 2.864 unchanged, limit 0.18. The coupling falls by only 2%
in millivolts and the trim step falls more. The supply would rise by about 1.0 mA to about
13.1 mA (by arithmetic, not simulated), over the 13 mA limit. Not adopted.
