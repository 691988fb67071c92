# orrery-downmix

orrery-downmix is a 2.4 GHz direct-conversion I/Q receiver front end for a WLAN radio on SKY130
(sky130A), designed at transistor level. A 50 ohm antenna port feeds an inductively degenerated
cascode LNA, whose drain drives two identical cores through their own coupling capacitors, one for
the in-phase (I) path and one for the quadrature (Q) path. Each core is a CMOS-pair mixer, a
baseband load and a trim DAC: a wide PMOS source follower, biased on its own gate, drives through
Cy the common node of two composite NMOS-PMOS switches that the LO commutates, with no Gilbert
transconductance stage, and the switches feed a resistive baseband load whose common mode is held
by a feedback amplifier. Core Q's LO runs a quarter period (102.9 ps) behind core I's. At start-up
a calibration logic block nulls both paths' baseband offsets at once, each with its own 6-bit
current-steering trim DAC and StrongARM comparator, searching twice with the comparator inputs
swapped and averaging the two codes so that the comparator's own offset cancels.

```
                                          LOIP LOIN
                                           |    |
                              +--Cc--+ core I: follower, Cy, switches, bb_load, trim DAC +-BBIP/BBIN-> comparator I -> DOUTI
 RF port - bond wire - pad - Lg - lna -+
   (M1, M2, Ls, Ld, de-Q'd tank)      +--Cc--+ core Q: the same drawn cell, mirrored      +-BBQP/BBQN-> comparator Q -> DOUTQ
                                           |    |
                                          LOQP LOQN
        IREF -> bias -> LNA, and a mixer, CM and DAC branch for each path
        CLK 50 MHz, CAL_EN, TRIM_I[5:0], TRIM_Q[5:0] -> cal_iq (two cal_fsm) -> DI5..DI0, SWAPI, DQ5..DQ0, SWAPQ, DONE
```

Lg, Ls and Ld are on-chip spirals outside the drawn cores, simulated as lumped coils with the
series resistance of a Q of 10; `make area` estimates their size from their inductance.

## Results

Every figure below is from one CI run of a clean clone at 9848734 (2026-12-24,
`HOME=$(mktemp -d) bash .ci/run`, which runs `signoff run` on `signoff/orrery.toml`,
`signoff/core.toml` and `signoff/crossing.toml`), read from each configuration's
`spec/values.csv`. It printed "5 passed, 0 failed" after 1,733 s (29 minutes) on 8 cores: core
and crossing ended SIGNOFF PASS, and orrery SIGNOFF OPEN with 50 of its 51 rows met, all four of
its planted faults caught, and row cross_path_coupling, which is on the pending list, unmet. Each
figure is the worse of the I and Q paths, and "extracted" means transistors with the extracted
cores and the schematics of the LNA, comparators and bias block. Every row with its limit, and
each path's figures, are in the datasheet (doc/datasheet.rst, section Electrical
characteristics), generated from the same run.

The last CI run, of a clean clone at 62af3ec (2026-12-24, which adds `make band`, `make noise`
and `make lo-load` and a frequency parameter that the benches leave at 2.43 GHz), printed every
row figure of the table to the last digit again and "5 passed, 0 failed", but took 2,227 s (37
minutes), over the 35-minute limit. Every bench ran 14 to 60% longer than in the run of 9848734,
logic_flow and comparator_offset among them, which no change touched (237 CPU-minutes of spec
runs against 186), so the machine itself was slower during that run; CI time stays open (design
review, case Q5).

| row | limit | tt | ss_cold | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|
| conversion gain, zero IF | >= 14 dB | 17.52 | 18.97 | 17.49 | 16.79 | extracted |
| LNA noise figure | <= 4.5 dB (stretch 3.5) | 2.17 | 1.88 | 2.82 | 1.59 | schematic LNA, .noise estimate |
| S11, 2.400 to 2.4835 GHz | <= -9 dB | -20.2 | -14.5 | -13.7 | -18.1 | schematic LNA with package |
| supply current, whole I/Q receiver | <= 13 mA | 12.62 |  |  |  | extracted |
| baseband pole, LO on | >= 80 MHz | 207.8 | 138.7 | 155.2 | 279.9 | extracted |
| CM loop phase margin, gain margin | >= 45 deg, >= 10 dB | 69.1, 31.7 | 67.7, 31.2 | 71.4, 31.7 | 68.1, 31.1 | extracted; 66.3 and 30.7 worst of 5 samples at ss_cold |
| power-up CM error | <= 20 mV | 2.94 | 5.48 | 5.48 | 1.21 | extracted; 10.6 worst of 5 samples at ss_cold |
| residual offset, code held | <= 6 mV | 0.49 | 2.07 | 1.59 | 0.71 | extracted |
| residual offset, whole receiver | <= 6 mV | 1.51 | 2.10 | 1.59 | 1.22 | extracted, cal_iq in d_cosim; 0.37 to 1.66 over 5 samples at tt |
| comparator ripple at decision | <= 0.25 step (own row) | 0.051 | 0.092 | 0.117 | 0.084 | extracted; 0.143 worst with the logic clock 0.61 ns late |
| switch on-resistance spread | <= 25% (own row) | 6.3 | 19.4 | 4.5 | 8.0 | extracted; 23.5 at ss, -40 C, 1.62 V, low R and C |
| I/Q gain imbalance | <= 0.2 dB (own row) | 0.006 | 0.015 | 0.015 | 0.001 | extracted; 0.006 to 0.051 over 5 samples at tt |
| I/Q phase error | <= 1.5 deg (own row) | 0.10 | 0.10 | 0.06 | 0.06 | extracted; 0.02 to 0.10 over 5 samples at tt |
| image rejection | >= 35 dB (own row) | 60.9 | 57.9 | 59.9 | 65.0 | extracted; 50.2 to 63.5 over 5 samples at tt |
| cross-path shift, other path at 0 and 63 | <= 0.18 step (own row) |  | 2.79 |  | 3.30 | extracted; pending, out of reach after four attempts |
| trim coverage margin, worst sample | >= 0 mV | 33.3 worst of 20 | 23.8 worst of 30 at the extreme corners |  |  | extracted |
| trim DNL, worst sample | <= 0.5 step (own row) | 0.38 worst of 20 | 0.27 worst of 30 at the extreme corners |  |  | extracted |
| model less transistors, zero-IF gain | <= 1 dB | 0.082 | 0.129 | 0.138 | 0.047 | model against extracted |
| calibration time | <= 400 ns | 356.1 | 356.1 | 356.1 | 356.1 | model, cal_iq in d_cosim |
| residual offset on the model, 20 samples | <= 6 mV | 1.44 worst |  |  |  | model |
| IIP3 | >= -18 dBm (stretch -14) | -8.18 | -10.25 | -8.66 | -7.34 | model |
| 1 dB compression | >= -25 dBm (own row) | -17.6 | -19.5 | -17.9 | -16.7 | model; transistors within 0.62 dB at tt |
| logic setup and hold slack | >= 0 ns | 0.297, 0.098 |  |  |  | stock flow on sky130_fd_sc_hd, cal_iq |

The crossing configuration read 15.10 dB of conversion gain at ff, 85 C, 1.62 V with low R and C
(row of our own, review R28), and 9.58 mV of power-up error and 79.7 degrees and 29.9 dB of CM
margin at ff, 85 C, 1.62 V with high R and C. The pending list `signoff/pending` holds
cross_path_coupling, with its four attempts recorded under `doc/attempts`, and the LNA gain step,
which is not built.

`make`, the main job, builds the netlists, the logic, the drawn core and its extraction, and then
runs the receiver bench at tt with its five mismatch samples. In a fresh clone at 6b22645 with an
empty HOME it took 5 minutes (284 s) and read the same 1.51 mV of
residual at tt as the CI run, and 0.37 to 1.66 mV over the five samples.

### CPU of a whole run

The table below is the orrery configuration of the same run, generated by `tclsh
scripts/run_times.tcl build/signoff/orrery/spec` in that clone. Each run's time is its folder's
span of file times, with eight runs at once. The spec check took 1,409 s and the planted faults
241 s. Against the run of 1a01e5c (4,255 s in all, 478 CPU-minutes of spec runs) two changes
did most: the units of each trim bit share a drain bus, so the extracted core merges to 69
instances from 240 and every whole-receiver run takes about half the time, and our rows on the
longest runs come first, since sign-off starts runs in row order (design notes, Whole CI run of
bb4bb74).

| bench | runs | longest run, s | CPU-min |
|---|---:|---:|---:|
| model_calibration | 24 | 97 | 34.0 |
| trim_coverage | 50 | 41 | 30.6 |
| receiver | 9 | 163 | 23.1 |
| comparator_offset | 50 | 25 | 18.1 |
| power_up | 9 | 100 | 13.6 |
| conversion_gain | 9 | 72 | 10.4 |
| cm_loop | 9 | 72 | 9.9 |
| offset_held | 4 | 120 | 7.9 |
| model_gain | 4 | 91 | 6.0 |
| mixer_gain | 4 | 81 | 5.3 |
| receiver_latency | 2 | 150 | 4.9 |
| switch_bench | 4 | 72 | 4.2 |
| logic_flow | 1 | 205 | 3.4 |
| trim_dac_dc | 54 | 7 | 3.2 |
| model_linearity | 4 | 48 | 3.1 |
| baseband_pole | 4 | 44 | 2.7 |
| cross_path | 2 | 65 | 2.1 |
| model_compression | 1 | 92 | 1.5 |
| comparator | 4 | 16 | 0.9 |
| supply_current | 1 | 15 | 0.2 |
| logic_rtl | 1 | 8 | 0.1 |
| lna_noise | 4 | 2 | 0.1 |
| input_match | 4 | 2 | 0.1 |
| total | | | 185.6 |

## Blocks

| cell | source | contents |
|---|---|---|
| lna | xschem/lna.sch | M1 input device, M2 cascode, Cex, input DC block, replica gate bias, de-Q'd drain tank tuned for two mixers |
| coil | spice/coil.spice | lumped L with the series R of a Q of 10 at 2.44 GHz (Lg, Ls, Ld) |
| mixer | xschem/mixer.sch | Cc, follower gate resistor, PMOS follower and source, Cy, two composite switches with AC-coupled LO |
| bb_load | xschem/bb_load.sch | RL to a centre tap, CL, common-mode sense and amplifier with level-shifted inputs |
| trim_dac | xschem/trim_dac.sch | 63 unit PMOS sources with steering pairs, the units of a bit on one drain bus, two NMOS sinks of 31.5 units |
| comparator | xschem/comparator.sch | swap network, RC low-pass per gate, PMOS-input StrongARM, NOR SR latch |
| bias | xschem/bias.sch | IREF mirrors, a mixer, CM and DAC branch for each path, VCM, VBN and VBP from one res_high_po divider |
| core | spice/core.spice, layout/core.tcl | mixer, bb_load and trim_dac, drawn in Magic Tcl as one cell (272.9 by 194.5 um), placed twice |
| orrery_rx | spice/orrery_rx.spice | coils, lna, core I, core Q, two comparators, bias, estimated top-level wire loads |
| cal_fsm | rtl/cal_fsm.sv | one path's start-up search, with a redundant decision at the end of each search |
| cal_iq | rtl/cal_iq.sv | two cal_fsm on one clock and enable synchroniser, co-simulated in ngspice through d_cosim and Icarus |

The core is drawn by one Magic Tcl script per block (`layout/trim_dac.tcl`, `layout/mixer.tcl`,
`layout/bb_load.tcl`) and `layout/core.tcl`, which places and wires them, all with the kit's own
device generators. Its floorplan and matching are described in `doc/core_layout.rst` and the block
notes beside it. `signoff/core.toml` holds DRC, LVS and a row of its own on the core, and every
transistor bench of `signoff/orrery.toml` and `signoff/crossing.toml` runs on the core's extraction.

That extraction is the project's own, named by the core's `extracted` key: `make layout` (or
`make pex`) takes Magic's extraction as `signoff extract signoff/core.toml core` writes it, with the
schematic's net names, and `scripts/merge_parallel.tcl` merges the transistors that share all four
nets (each transistor's fingers, and the units and steering devices of each trim bit, whose
drains meet on the bit's bus) into one instance with the kit's multiplier (`mult=n m=n`), drops the transistors whose four terminals are one net, and takes off a shorted
dummy's source the whole-net diffusion that Magic puts there. Every wire capacitance stays.
`make pex-compare` simulates the merged and the unmerged extraction on mixer_gain at the four
corners; its recorded results are in `doc/core_layout.rst`. `signoff/core.toml` simulates Magic's
extraction as it is. The I and Q cores are one drawn cell placed twice, and the cell `core_pair`
draws them so, core Q mirrored beside core I with the four LO lines in a channel between them
(`make pair`, part of `make layout`: Magic's DRC, netgen's LVS against two cores and a table of
each LO line's extracted capacitance). `orrery_rx` takes the couplings that the channel adds from
that extraction; the routing between the LNA and the cores and the LO routes to the pads stay
estimated wire loads until the top level is drawn.

![core layout](doc/core_layout.png)

The calibration logic sits outside `orrery_rx`: it drives DI5 to DI0, SWAPI, DQ5 to DQ0 and SWAPQ
and reads DOUTI and DOUTQ, and its own pins are CLK, RST_N, CAL_EN, TRIM_I[5:0], TRIM_Q[5:0] and
DONE, in one input and one output vector (see the datasheet).

## Building and sign-off

The project needs the sky130A PDK under `$PDK_ROOT`, xschem, ngspice 45 with its Icarus
co-simulation library, Icarus Verilog, Magic, netgen, KLayout, OpenVAF, Yosys and OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, tclsh and `signoff`, the project's sign-off command
(gnuplot for `make plots` only, which installs Debian's gnuplot-nox when it is missing). signoff
judges every bench against the locked limits; its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list in `signoff/pending`, which CI prints before it builds. The list holds the cross-path row of the
quadrature pair, unmet and out of reach today, and the LNA gain step, which is not built yet
(see Results).

```
make                       # netlists, logic, the drawn core and its extraction, and the receiver bench at tt
make layout                # the drawn core, its blocks, its merged extraction and the core pair, into build/
make pair                  # the core pair's DRC, LVS and LO capacitance table, into build/pair
make pex                   # the merged extraction alone, into build/pex/core.spice
bash .ci/run               # everything CI does: build, make test, signoff run on each configuration
make crossings             # each block's shortest bench and the I/Q receiver at three crossings, outside CI
make band                  # zero-IF gain at tt over the band, the LO following each channel, outside CI
make noise                 # the receiver's noise figure estimated at tt from three benches, outside CI
make lo-load               # each LO pin's input load at the four corners, outside CI
make model                 # the Verilog-A model, compiled by OpenVAF into build/model
make logic                 # the calibration logic's RTL bench and reset test in Icarus
make flow                  # the calibration logic through the stock OpenROAD flow
make plots RUN=FOLDER      # the datasheet's plots from a run's records
make area                  # the area estimate of the blocks not drawn yet and of the coils
make pex-compare           # merged against unmerged extraction on mixer_gain at four corners
make antenna               # Magic's antenna check on the drawn core
```

`make test` runs the tests of the measurement scripts in `scripts/` alone. One bench at one corner
runs with `signoff sim signoff/orrery.toml BENCH --corner tt`.
