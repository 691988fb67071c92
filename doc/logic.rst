Calibration logic
=================

``cal_fsm`` (``rtl/cal_fsm.sv``) nulls the baseband offset at start-up. While ``cal_en`` is low it
passes ``trim_static`` to the trim DAC. When ``cal_en`` rises it runs a binary search on the trim
code, MSB first, with one comparator decision per clock. It then raises ``swap``, so that the
comparator sees its inputs the other way round, and searches again. The code it keeps is the
rounded average of the two results (c1 + c2 + 1) >> 1, which cancels the comparator's own offset.
``done`` then rises and the code holds until ``cal_en`` falls.

In search 1 a trial bit is cleared when ``cmp`` is 1, because the trim DAC raises V(BBP) - V(BBN)
as the code rises and the code is then too high. In search 2 the comparator inputs are swapped,
so the bit is cleared when ``cmp`` is 0.

Ports
-----

=============== ========= ===== ============================================================
port            direction width function
=============== ========= ===== ============================================================
clk             in        1     50 MHz calibration clock, shared with the comparator
rst_n           in        1     asynchronous reset, active low
cal_en          in        1     calibration enable, asynchronous, synchronised by two flops
trim_static     in        6     static trim code, passed to ``code`` while calibration is off
cmp             in        1     comparator DOUT, 1 when INP is above INN
code            out       6     trim DAC code (D5 to D0)
swap            out       1     swaps the comparator inputs for search 2
done            out       1     calibration finished, high until ``cal_en`` falls
=============== ========= ===== ============================================================

Registers
---------

=============== ===== ====================================================================
register        width contents
=============== ===== ====================================================================
enable_meta     1     first synchroniser stage of ``cal_en``
enable_sync     1     second synchroniser stage
state           3     IDLE, SEARCH1, SETTLE, SEARCH2, FINISHED
bit_index       3     bit on trial
trial           6     trial code, driven straight to ``code``
first_code      6     c1, kept for the average
=============== ===== ====================================================================

Timing
------

The comparator decides on the rising clock edge, and its NOR latch holds DOUT from about 1 ns
after that edge until the next one. Every register of ``cal_fsm`` works on the falling edge, in
the middle of that window, so each trial code also has the half cycle before the next rising
edge to settle on the baseband. Counting the falling edges after ``cal_en`` rises:

============== ======================================================
falling edges  step
============== ======================================================
1 and 2        synchroniser, ``code`` still follows ``trim_static``
3 to 8         search 1, trial codes applied
9              c1 applied, ``swap`` raised
10 to 15       search 2, trial codes applied
16             average applied, ``done`` raised
============== ======================================================

``done`` therefore rises 300 to 320 ns after ``cal_en`` at 50 MHz, depending on where ``cal_en``
falls in the clock cycle. The specification allows 400 ns. After ``cal_en`` falls, ``code`` and
``done`` hold for two more falling edges, then ``code`` follows ``trim_static`` again from the
third.

RTL bench
---------

``benches/logic_rtl.tcl`` compiles two testbenches with Icarus (``iverilog -g2012``) and runs them
in ``vvp``. Both wrap ``cal_fsm`` with ``offset_path`` (``benches/logic/offset_path.sv``), a
behavioural model of the trim DAC, the baseband and the comparator. The model holds the null
position and the comparator offset in hundredths of a code, so that the bench's expected codes
agree exactly with the model on a null that falls on a code. It decides on the rising edge,
drives DOUT 1 ns later and holds it until the next rising edge. A code that changed less than
8 ns before a decision, or a ``swap`` that changed less than 20 ns before, makes the decision
unknown, so a trial applied on the wrong edge or a missing settle cycle shows up as an unknown
code.

The self-checking bench (``cal_fsm_tb.sv``) runs 6,341 calibrations:

============== ============================================ ========================================= =====
sweep          null                                         comparator offset                         cases
============== ============================================ ========================================= =====
whole range    -1 to 65 codes in 0.25-code steps            -20, -7.3, -1.6, 0, 0.45, 2.2, 13.7, 20   2,120
one code       31.00 to 32.00 in 0.05-code steps            -20 to 20 codes in 0.2-code steps         4,221
============== ============================================ ========================================= =====

In every case it checks that:

- ``code`` follows ``trim_static`` while ``cal_en`` is low, and ignores it during calibration;
- every trial code of both searches, with ``swap`` low in search 1 and high in search 2, is the
  one a binary search towards the expected result applies, and c1 and c2 equal the largest code
  that each search keeps, taken by scanning all 64 codes through the model;
- the final code is (c1 + c2 + 1) >> 1, and where neither search meets an end of the code its
  error from the null lies within (-1, +0.5] codes (review DR6);
- ``done`` is low through edge 15 and high after edge 16, at most 17 cycles and under 400 ns
  after ``cal_en`` rises;
- ``code`` and ``done`` hold while ``cal_en`` stays high after ``done``, and for two edges after it
  falls, and ``code`` follows ``trim_static`` from the third.

``cal_en`` rises and falls at six phases between 1.5 and 19.5 ns after a falling edge, and is held
for 1 to 4 cycles after ``done``. The bench prints the first 20 failed checks and then
``failures = N``.

The reset test (``cal_fsm_reset_tb.sv``) gives no start value to any register of ``cal_fsm`` or the
comparator model. It holds ``cal_en`` high for three cycles first, because with ``cal_en`` low the
logic loads ``trim_static`` and clears its outputs by itself within three cycles and the reset
would then start from known state. Then it asserts ``rst_n`` while ``cal_en`` toggles, releases
it and toggles ``cal_en`` 400 times, each level held for up to 40 cycles and each edge at a random
phase (a fixed-seed generator), with ``trim_static`` changed every third toggle and a reset of 1 to 3 cycles after
every fiftieth. From the first reset on, every output bit is sampled 1 ns after each clock edge
(15,312 samples), and each bit that is not 0 or 1 counts towards ``unknown_outputs``. During
reset every output must also be 0, or the check counts as a failure.

``scripts/logic_summary.tcl`` reads both logs and fails on a missing log, a missing or repeated
summary line, a count that is not a whole number, a run error, or a log that does not reach
``$finish``. It prints ``failures`` (bench and reset test together) and ``unknown_outputs``.

``make logic`` runs the same bench into ``build/logic``.

Flow
----

``flow/cal_fsm.tcl`` takes ``cal_fsm`` through the stock OpenROAD flow in ``$FLOW_HOME`` with
``flow/config.mk`` and ``flow/cal_fsm.sdc``, from synthesis to the final report (``make finish``).
The flow runs in the work folder that it is given (``build/flow`` under ``make flow``, the run
folder under signoff), one thread a step. The flow's ``make lvs`` is not run, since it fails as
installed. ``scripts/flow_extract.tcl`` then reads the flow's own reports.

==================== ===================================================================
setting              value
==================== ===================================================================
platform             sky130hd (sky130_fd_sc_hd), read through Yosys's read_slang
clock                20 ns, 0.1 ns transition, 0.2 ns uncertainty
ports                4 ns input and output delay from the rising edge, 20 fF on outputs
derate               0.95 early, 1.05 late, on every cell and net
slow corner          sky130_fd_sc_hd__ss_100C_1v60
fast corner          sky130_fd_sc_hd__ff_n40C_1v95
hold repair margin   0.1 ns
floorplan            20% core utilisation, placement density 0.4
==================== ===================================================================

Note that the kit ships no fast Liberty above 1.95 V, so the specification's 1.98 V at -40 C is
timed at 1.95 V. The ports are timed from the rising edge, so a path into or out of the falling
edge registers has half a period. The worst setup path runs from ``cmp`` through ``decided`` and
the averaging adder into ``code`` at the slow corner.

The figures below come from ``signoff sim signoff/orrery.toml logic_flow`` on the commit of
2026-12-23 that added the flow (486c836). The flow's CPU time was 111 s. The CI run of a clean
clone at 239dac4 (2026-12-23) printed the same figures, in 130 s with eight runs sharing the
machine.

======================== ==========
figure                   value
======================== ==========
routing violations       0
setup slack, worst       0.449 ns
hold slack, worst        0.097 ns
clock latency            0.48 to 0.61 ns
die area                 7,506 um²
cell area                1,938 um²
cells                    297
======================== ==========

The 297 cells are 23 flip-flops, 131 logic gates and inverters, 7 clock buffers and inverters,
96 tap cells and 40 buffers that the flow added (17 on the ports, 14 for slew and fanout during
placement and 9 for hold). Each slack is the worse
of the two corners, derated, and of the final report's paths and the flow's own metric. The
routing count is the larger of the router's last count and the entries in its violation report.
A missing report or section fails the bench.

Planted fault
-------------

``tests/faults/cal_fsm_no_rounding.patch`` drops the rounding bit of the average, so the result is
(c1 + c2) >> 1. Applied to a copy of the project, the RTL bench reads 19,620 failures
(``signoff sim signoff/orrery.toml logic_rtl``, 2026-12-23), and row ``logic_bench`` fails.
