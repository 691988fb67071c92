Calibration logic
=================

``cal_iq`` (``rtl/cal_iq.sv``) nulls the baseband offset of both paths of the receiver at
start-up. It holds two ``cal_fsm`` searches (``rtl/cal_fsm.sv``), one for path I and one for
path Q, on one clock and one synchronised ``cal_en``, so the two run in lockstep and take no longer
than one. ``done`` rises when both paths hold their final codes.

Each ``cal_fsm`` passes its static trim code to its trim DAC while ``cal_en`` is low. When
``cal_en`` rises it runs a binary search on the trim code, MSB first, with one comparator decision
per clock, and then one redundant decision that checks the result. It then raises ``swap``, so that
the comparator sees its inputs the other way round, and searches and checks again. The code it
keeps is the rounded average of the two results (c1 + c2 + 1) >> 1, which cancels the comparator's
own offset. The code holds until ``cal_en`` falls.

In search 1 a trial bit is cleared when ``cmp`` is 1, because the trim DAC raises V(BBP) - V(BBN)
as the code rises and the code is then too high. In search 2 the comparator inputs are swapped,
so the bit is cleared when ``cmp`` is 0.

Why the check
-------------

The two cores share the LNA's drain, so each path's code moves the other path's baseband. The
cross_path bench forces one path to codes 0 and 63 with the other at 32 and reads the other's
filtered comparator input: it moves by up to 2.28 trim steps at ss_cold and 3.19 at ff_cold
(design notes, Quadrature pair). While the
two searches run in lockstep, path I decides its MSB with path Q at code 32, although Q may end
20 codes away. That decision can then be made against a null that has moved by about a step, and
a plain binary search cannot undo a wrong early decision.

The last decision of a search tests one side of its result: code c itself when bit 0 was kept, or
c + 1 when bit 0 was cleared. The check decides on the other side, with both paths' codes within
one code of their results, so the coupling then moves the null by about 0.05 step. When bit 0 was
kept the check tries c + 1 and keeps it if the comparator still says "below". When bit 0 was
cleared it tries c and steps down to c - 1 if the comparator says "above". At code 63, where no
c + 1 exists, it tests 63 again. For a path on its own, with nothing moving its null, the check
always confirms the search's result, so it costs one cycle a search and changes nothing else.

Ports
-----

``cal_iq`` has one input vector and one output vector, because ngspice's d_cosim hands a module's
ports to Verilator in an order of its own.

=============== ========= ===== ============================================================
bits            direction width function
=============== ========= ===== ============================================================
pins_in[16]     in        1     ``clk``, 50 MHz calibration clock, shared with the comparators
pins_in[15]     in        1     ``rst_n``, asynchronous reset, active low
pins_in[14]     in        1     ``cal_en``, calibration enable, synchronised by two flops
pins_in[13:8]   in        6     ``trim_i``, path I's static trim code
pins_in[7:2]    in        6     ``trim_q``, path Q's static trim code
pins_in[1]      in        1     ``cmp_i``, comparator I's DOUT, 1 when INP is above INN
pins_in[0]      in        1     ``cmp_q``, comparator Q's DOUT
pins_out[14:9]  out       6     ``code_i``, trim code of path I (DI5 to DI0)
pins_out[8]     out       1     ``swap_i``, swaps comparator I's inputs for search 2
pins_out[7:2]   out       6     ``code_q``, trim code of path Q (DQ5 to DQ0)
pins_out[1]     out       1     ``swap_q``
pins_out[0]     out       1     ``done``, both paths finished, high until ``cal_en`` falls
=============== ========= ===== ============================================================

In d_cosim through Icarus, the instance's input list is taken MSB first: its first entry is
``pins_in[16]`` and its last ``pins_in[0]``, and its first output is ``pins_out[14]``. This was
read from a probe module that routes one input bit to one output bit, and the receiver and model
benches list their nodes in that order.

``cal_fsm`` keeps its own ports (``clk``, ``rst_n``, ``cal_en``, ``trim_static``, ``cmp``,
``code``, ``swap``, ``done``) and a parameter ``SYNCHRONISE``. On its own it synchronises
``cal_en`` with two flops. ``cal_iq`` clears the parameter and synchronises ``cal_en`` once for
both instances, since two synchronisers on one pin can resolve a cycle apart and break the
lockstep.

Registers
---------

Each ``cal_fsm`` instance holds:

=============== ===== ====================================================================
register        width contents
=============== ===== ====================================================================
state           3     IDLE, SEARCH1, CHECK1, SETTLE, SEARCH2, CHECK2, FINISHED
bit_index       3     bit on trial
trial           6     trial code, driven straight to ``code``
first_code      6     c1, kept for the average
swap, done      1, 1  outputs
=============== ===== ====================================================================

``cal_iq`` adds the two synchroniser flops ``enable_meta`` and ``enable_sync``.

Timing
------

The comparators decide on the rising clock edge, and their NOR latches hold DOUT from about 1 ns
after that edge until the next one. Every register works on the falling edge, in the middle of
that window, so each trial code also has the half cycle before the next rising edge to settle on
the baseband. Counting the falling edges after ``cal_en`` rises:

============== ======================================================
falling edges  step
============== ======================================================
1 and 2        synchroniser, ``code`` still follows the static trim
3 to 8         search 1, trial codes applied
9              search 1's check code applied
10             c1 applied, ``swap`` raised
11 to 16       search 2, trial codes applied
17             search 2's check code applied
18             average applied, ``done`` raised
============== ======================================================

``done`` therefore rises 340 to 360 ns after ``cal_en`` at 50 MHz, depending on where ``cal_en``
falls in the clock cycle. The specification allows 400 ns. After ``cal_en`` falls, the codes and
``done`` hold for two more falling edges, then each code follows its static trim again from the
third.

RTL bench
---------

``benches/logic_rtl.tcl`` compiles four testbenches with Icarus (``iverilog -g2012``) and runs them
in ``vvp``: a self-checking bench and a reset test for ``cal_fsm`` alone, and the same two for
``cal_iq``. Each path is wrapped in ``offset_path`` (``benches/logic/offset_path.sv``), a
behavioural model of the trim DAC, the baseband and the comparator. The model holds the null
position and the comparator offset in hundredths of a code, so that the bench's expected codes
agree exactly with the model on a null that falls on a code. It decides on the rising edge,
drives DOUT 1 ns later and holds it until the next rising edge. A code that changed less than
8 ns before a decision, or a ``swap`` that changed less than 20 ns before, makes the decision
unknown, so a trial applied on the wrong edge or a missing settle cycle shows up as an unknown
code.

The self-checking benches run these calibrations:

============ ============================================ ============================================ =====
bench        null                                         comparator offset                            cases
============ ============================================ ============================================ =====
cal_fsm      -1 to 65 codes in 0.25-code steps            -20, -7.3, -1.6, 0, 0.45, 2.2, 13.7, 20       2,120
cal_fsm      31.00 to 32.00 in 0.05-code steps            -20 to 20 codes in 0.2-code steps             4,221
cal_iq       I as cal_fsm's first sweep, Q at 64.37 less  I as cal_fsm's, Q the list rotated by three   2,120
             I's null
cal_iq       I from 31.00 to 32.00, Q from 43.00 to 42.00 I -20 to 20 codes, Q 0.4 codes minus I's     4,221
cal_iq       coupled paths, I from 3 to 61 in 0.25-code   I the first list, Q half the entry three on,  1,109
             steps, Q at 64.17 less I's null              each search 3 codes inside the range
============ ============================================ ============================================ =====

So every path null lies above the other path's in some cases and below it in others. In the
static cases each bench checks that:

- each ``code`` follows its static trim while ``cal_en`` is low, and ignores it during
  calibration;
- every trial code of both searches, with ``swap`` low in search 1 and high in search 2, is the
  one a binary search towards the expected result applies, each check code is the side of that
  result that bit 0 did not test, and c1 and c2 equal the largest code that each search keeps,
  taken by scanning all 64 codes through the model;
- each final code is (c1 + c2 + 1) >> 1, and where neither search meets an end of the code its
  error from the null lies within (-1, +0.5] codes (review DR6);
- ``done`` is low through edge 17 and high after edge 18, at most 19 cycles and under 400 ns
  after ``cal_en`` rises;
- the codes and ``done`` hold while ``cal_en`` stays high after ``done``, and for two edges after
  it falls, and each code follows its static trim from the third.

In the coupled cases each path's null moves by 0.05 code for each code of the other path away from
32, with opposite signs on the two paths, as the cross_path bench reads on transistors. The
searches then depend on each other, so only the end is judged: each final code must lie within
(-1.1, +0.6] codes of its null with the other path at its final code. With the check made a
no-op, 10 of these 1,109 cases fail.

``cal_en`` rises and falls at six phases between 1.5 and 19.5 ns after a falling edge, and is held
for 1 to 4 cycles after ``done``. Each bench prints the first 20 failed checks and then
``failures = N``.

The reset tests give no start value to any register of the logic or the comparator models. Each
holds ``cal_en`` high for three cycles first, because with ``cal_en`` low the logic loads the
static trim and clears its outputs by itself within three cycles and the reset would then start
from known state. Then it asserts ``rst_n`` while ``cal_en`` toggles, releases it and toggles
``cal_en`` 400 times, each level held for up to 40 cycles and each edge at a random phase (a
fixed-seed generator), with the static trims changed every third toggle and a reset of 1 to 3
cycles after every fiftieth. From the first reset on, every output bit is sampled 1 ns after each
clock edge, and each bit that is not 0 or 1 counts towards ``unknown_outputs``. During a reset
that was asserted by the preceding clock edge every output must also be 0, or the check counts as
a failure. A reset that falls in the very time step of a sample is not judged at that sample,
because the sample can run before the reset reaches the flops.

``scripts/logic_summary.tcl`` reads the logs in pairs (bench, reset test) and fails on a missing
log, a missing or repeated summary line, a count that is not a whole number, a run error, or a log
that does not reach ``$finish``. It prints the sums ``cases``, ``reset_samples``, ``failures``
(benches and reset tests together) and ``unknown_outputs``.

``make logic`` runs the same benches into ``build/logic``. ``signoff sim signoff/orrery.toml
logic_rtl`` on 2026-12-23 printed 13,791 cases, 30,662 reset samples, 0 failures and 0 unknown
outputs.

Flow
----

``flow/cal_fsm.tcl`` takes ``cal_iq`` through the stock OpenROAD flow in ``$FLOW_HOME`` with
``flow/config.mk`` and ``flow/cal_iq.sdc``, from synthesis to the final report (``make finish``).
The flow runs in the work folder that it is given (``build/flow`` under ``make flow``, the run
folder under signoff), one thread a step. The flow's ``make lvs`` is not run, since it fails as
installed. ``scripts/flow_extract.tcl`` then reads the flow's own reports.

==================== ===================================================================
setting              value
==================== ===================================================================
platform             sky130hd (sky130_fd_sc_hd), read through Yosys's read_slang
clock                ``pins_in[16]``, 20 ns, 0.1 ns transition, 0.2 ns uncertainty
ports                4 ns input and output delay from the rising edge, 20 fF on outputs
derate               0.95 early, 1.05 late, on every cell and net
slow corner          sky130_fd_sc_hd__ss_100C_1v60
fast corner          sky130_fd_sc_hd__ff_n40C_1v95
hold repair margin   0.1 ns
floorplan            20% core utilisation, placement density 0.4
==================== ===================================================================

Note that the kit ships no fast Liberty above 1.95 V, so the specification's 1.98 V at -40 C is
timed at 1.95 V. The ports are timed from the rising edge, so a path into or out of the falling
edge registers has half a period.

The figures below come from ``tclsh flow/cal_fsm.tcl build/flow`` (the same script as the
``logic_flow`` bench) on 2026-12-23, with the redundant checks in place. The flow took about 3
minutes.

======================== ==========
figure                   value
======================== ==========
routing violations       0
setup slack, worst       0.297 ns
hold slack, worst        0.098 ns
clock latency, largest   0.61 ns
die area                 17,300 um²
cell area                4,374 um²
cells                    693
======================== ==========

The largest clock latency is the source latency of the final report's clock skew section, and it
is the 0.61 ns that the receiver_latency bench adds to the logic's clock. Each slack is the worse
of the two corners, derated, and of the final report's paths and the flow's own metric. The
routing count is the larger of the router's last count and the entries in its violation report.
A missing report or section fails the bench.

Planted fault
-------------

``tests/faults/cal_fsm_no_rounding.patch`` drops the rounding bit of the average in ``cal_fsm``,
so each path's result is (c1 + c2) >> 1. Applied to a copy of the project, the RTL benches read
51,417 failures (``tclsh benches/logic_rtl.tcl`` on the patched copy, 2026-12-23), and row
``logic_bench`` fails.
