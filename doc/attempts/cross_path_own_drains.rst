Cross-path coupling, attempt 4: own drains with a retuned input
================================================================

Change: each core gets its own LNA drain and tank (Ld 6 nH with a Q of 10, its own MIM and
damping resistor), as in attempt 3, in three forms tried in this order:

a. Split cascode 80/0.15 um with a res_high_po of 20 by 1 um (about 40 ohm) in series with each
   cascode's source, input as before (Cex 11.2 by 11.2 um, Lg 9 nH).
b. Two input halves of 63 fingers of 1.33 um, gates and sources joined on Lg and Ls, each with
   its own cascode and tank.
c. Split cascode with 0.3 to 0.5 um cascodes and the input retuned to Cex 9 by 9 um and Lg
   10.5 nH, damping resistors 20 um wide.

Run: the cross_path, lna_noise and input_match decks composed by ``signoff sim
signoff/orrery.toml BENCH --corner CORNER --samples 0 -j 1`` at c504c29 (2026-12-24), with the LNA
subcircuit and the drains of orrery_rx replaced and run with ``ngspice -b``, cross_path read by
``tclsh scripts/cross_path_extract.tcl cross_path.dat 100e-9 30e-9``. Rows marked signoff came
from ``signoff sim`` on the work tree carrying that variant (2026-12-24), with the benches reading
each drain. Gain is the worse path's zero-IF conversion gain at ff_cold, and the crossing is
``signoff sim signoff/crossing.toml conversion_gain --corner ff_hot_low_rc``.

Result (cross_path in steps, limit 0.18; noise figure at ss_hot, the worst corner, limit 4.5 dB;
S11 the worst of the four corners unless marked):

==== ========================================== ======= ======= ======= ========= ======== =======
form variant                                    ss_cold ff_cold NF      S11       gain     supply
==== ========================================== ======= ======= ======= ========= ======== =======
a    80/0.15 with 40 ohm, Rdamp 5/1.8, Ctank 13 0.239   0.432   4.09 dB -11.08 dB --       --
b    cascodes 80/0.15, Rdamp 4/1.8              0.044   0.058   4.48 dB -13.45 dB --       --
b    cascodes 100/0.15, retuned input, Rbias    0.037   0.045   3.97 dB -13.70 dB 16.84 dB 12.67 mA
     20 kohm, Rdamp 5/1.8 (signoff)
c    40/0.3, Rdamp 4/1.8, input as before       --      0.166   4.31 dB -10.84 dB --       --
     (S11 at ss_hot only)
c    80/0.5, Rdamp 20/14, Ctank 12, Rbias 20    0.129   0.104   4.10 dB -13.91 dB --       --
     kohm
c    the same, Rbias 10 kohm (signoff)          0.130   0.105   4.19 dB -13.80 dB 16.54 dB 12.22 mA
c    the same, Rdamp 20/15, Ctank 12.3          0.143   0.115   4.17 dB -13.78 dB 17.06 dB 12.22 mA
     (signoff)
==== ========================================== ======= ======= ======= ========= ======== =======

The degeneration of form a halved the cascodes' own noise at the drains, but the two resistors
added nearly as much, and the higher impedance of the shared node cost 1.3 dB of drain gain and
2.5 dB of S11 at ss_hot. It lowered the coupling of the bare 80/0.15 cascodes (0.373 and 0.943 in
attempt 3) by only a third to a half.

The halves of form b isolate the paths best, but each drain then carries half of the input
device's signal and only its own half's noise, so the input device's share of the noise about
doubles. The halves' threshold mismatch also reaches the I/Q balance directly: with the retuned
input, ``signoff sim signoff/orrery.toml conversion_gain --corner tt --samples 5 -j 2`` read 0.037
to 0.359 dB of gain imbalance and 33.16 dB of image rejection in sample 4, against 0.2 and 35 dB.
In that sample the mismatch of the halves accounted for 0.15 dB and that of the 5 um damping
resistors for 0.13 dB (the same deck with each pair's mismatch removed).

With its own drain each path loads a tank of its own, which moves the input's Miller load, so
the input was retuned. Cex 9 by 9 um with Lg 10.5 nH took 0.4 to 0.5 dB of noise figure off at
ss_hot in both forms (4.56 to 4.17 dB for the adopted variant, whose S11 at ss_hot went from
-11.87 to -13.78 dB). The output resistance of the 0.5 um cascodes of form c keeps one drain's
swing from reaching the other, and their larger area holds the I/Q balance in mismatch (0.059 to
0.188 dB over the five samples). A 20 kohm gate feed, tried for its lower noise, slows the
settling of the gate's bias through Cblock (about 4 pF), and the conversion_gain bench reads its
windows 30 to 60 ns after start-up. With it the bench found 0.209 dB of imbalance in sample 3, so
the feed stays at 10 kohm. The last variant lengthens the damping resistors for about 0.5 dB more
gain, so that the crossing reads 15.11 dB against the plan's 15 dB (14.57 dB with Rdamp 20/14).

Form c with Rdamp 20/15 and Ctank 12.3 by 12.3 um met every row it was run against and was
merged (d15d522), then taken out again (design notes, The LNA with a drain for each core was
backed out). The whole CI run of that tree (1a01e5c, 2026-12-24) met every row but one:
model_compression_agreement read 1.73 dB against 1 dB at tt. The transistors compress at -19.25
dBm (-17.99 dBm with the shared drain), while the model, fitted from its three-tone runs, stays
at -17.52 dBm. With the 0.5 um cascodes M1's drain sits 0.15 V lower, and the model's cubic terms
do not follow the harder compression. Reading both later in the run made it worse (2.17 dB). Not
adopted until the model follows that compression or the LNA gets its headroom back.
