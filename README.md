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

Every figure below is from one CI run of a clean clone at the commit of 2026-12-23 that merged the
larger LO coupling capacitors (239dac4; `HOME=$(mktemp -d) bash .ci/run`, which runs `signoff run`
on `signoff/orrery.toml`, `signoff/core.toml` and `signoff/crossing.toml`). All three ended
SIGNOFF PASS and the run printed "5 passed, 0 failed". A second CI run of a clean clone at
3856bc5, which only tidied the deck composition of the command benches, printed every row's value
of the first again, in 27.8 minutes. In that run the core (mixer, bb_load and
trim DAC) is its extraction (see Blocks) and the LNA, comparator and bias block are schematics, so
"extracted" below means transistors with the extracted core. Corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C).

| row | limit | tt | ss_cold | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|
| conversion gain, zero IF | >= 14 dB | 17.29 | 18.36 | 17.44 | 16.45 | extracted |
| LNA noise figure | <= 4.5 dB (stretch 3.5) | 2.11 | 1.83 | 2.75 | 1.55 | schematic LNA, .noise estimate |
| S11, 2.400 to 2.4835 GHz | <= -9 dB | -20.56 | -14.60 | -13.70 | -17.73 | schematic LNA with package |
| supply current | <= 13 mA | 9.56 | | | | extracted |
| baseband pole, LO on | >= 80 MHz | 251 | 127 | 173 | 340 | extracted |
| trim step, same run | (1.27 to 2.5 mV planned) | 1.74 | 2.44 | 2.09 | 1.49 | extracted |
| CM loop phase margin | >= 45 deg | 69.1 | 69.8 | 70.8 | 67.9 | extracted |
| CM loop gain margin | >= 10 dB | 19.2 | 19.5 | 19.8 | 18.6 | extracted |
| power-up CM error | <= 20 mV | 3.98 | 5.53 | 5.40 | 3.00 | extracted |
| trim coverage margin, worst sample | >= 0 mV | 31.3 | 51.0 | 44.5 | 23.7 | extracted, 20 samples at tt, 10 elsewhere |
| residual offset, code held at the model's code | <= 6 mV | 1.68 | 2.50 | 0.13 | 0.05 | extracted, offset_held |
| residual offset, whole receiver | <= 6 mV | 0.007 | 2.07 | 1.94 | 0.11 | extracted, logic in d_cosim |
| residual offset, five samples | <= 6 mV (own row) | 0.003 to 0.71 | | | | extracted, logic in d_cosim |
| residual offset, logic clock 0.61 ns late | <= 6 mV (own row) | | 2.07 | | 0.11 | extracted, logic in d_cosim |
| comparator ripple at decision | <= 0.25 step (own row) | 0.044 | 0.112 | 0.118 | 0.099 | extracted |
| the same, logic clock 0.61 ns late | <= 0.25 step (own row) | | 0.177 | | 0.097 | extracted |
| LO ripple at the comparator's filtered input | <= 0.3 mV (own row) | 0.115 | 0.032 | 0.078 | 0.120 | extracted |
| non-reversing comparator offset | <= 1 mV (own row) | 0.015 | 0.073 | 0.029 | 0.029 | schematic comparator, 20 samples at tt, 10 elsewhere |
| comparator memory band | <= 0.5 mV (own row) | 0.25 | 0 | 0.25 | 0.25 | schematic comparator, same samples |
| switch on-resistance spread | <= 25% (own row) | 6.6 | 17.0 | 5.0 | 6.8 | schematic mixer devices |
| DOUT hold errors | 0 (own row) | 0 | 0 | 0 | 0 | schematic comparator |
| trim bit weight errors | 0 (own row) | 0 | 0 | 0 | 0 | extracted |
| model less transistors, zero-IF gain | <= 1 dB | 0.091 | 0.042 | 0.109 | 0.028 | model against extracted |
| calibration time | <= 400 ns | 316.06 | 316.06 | 316.06 | 316.06 | model, logic in d_cosim |
| calibration bench failures | 0 | 0 | 0 | 0 | 0 | model, logic in d_cosim |
| search end from codes 0 and 63 | >= 1 | 25 | 26 | 28 | 25 | model; 19 at least over 20 samples at tt |
| residual offset on the model | <= 6 mV | 1.66 | 2.05 | 0.05 | 0.06 | model; 1.33 at most over 20 samples at tt |
| IIP3 | >= -18 dBm (stretch -14) | -6.52 | -7.90 | -7.08 | -5.65 | model |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | | RTL in Icarus, 6341 calibrations |
| logic route violations, setup and hold slack | 0, >= 0 ns | 0, 0.449, 0.097 | | | | stock flow on sky130_fd_sc_hd, slow and fast corners |

The receiver bench puts a zero-IF tone at the antenna port that stands for LO leakage, setting a
pre-calibration offset of 8.5 to 12.7 mV over the corners. At tt the model's calibration finds
code 25 and the whole receiver on transistors ends at 26, so offset_held, which holds the model's
code, reads 1.68 mV where the receiver reads 0.007 mV. The four planted faults were caught: M1's
source tied to VSS inside the LNA (input_match), the average's rounding bit dropped
(logic_bench), the trim DAC's MSB built from 16 units in schematic and layout together
(calibration_bench at all four corners, with bit 5 characterised at the weight of bit 4, 84 to
94 uA) and one steering device of bit 0 drawn onto the wrong output (the core's LVS). The crossing
configuration reads 21.2% switch spread at ss, -40 C, 1.62 V with low R and C, and 6.21 mV
power-up error and 72.5 degrees of CM phase margin at ff, 85 C, 1.62 V with high R and C. The
datasheet, with the pins, operating conditions and every figure over the corners, is
`doc/datasheet.rst`.

CPU of the benches of that run, summed over their runs, in wall seconds with eight runs sharing
the eight cores (so about one CPU-second each). The whole CI run took 27.6 minutes from its start
to its last line, with `signoff/crossing.toml` and `signoff/core.toml` running beside the main
configuration on two cores each; in the main configuration the rows took 1,428 s and the faults
185 s.

| bench | runs | seconds, all runs |
|---|---|---|
| trim_coverage | 50 | 2333 |
| comparator_offset | 50 | 1762 |
| receiver | 9 | 1617 |
| model_calibration | 24 | 1306 |
| power_up | 4 | 768 |
| mixer_gain | 4 | 576 |
| cm_loop | 4 | 558 |
| baseband_pole | 4 | 427 |
| receiver_latency | 2 | 362 |
| offset_held | 4 | 350 |
| conversion_gain | 4 | 339 |
| model_gain | 4 | 315 |
| model_linearity | 4 | 229 |
| logic_flow | 1 | 130 |
| comparator, supply_current, trim_dac_dc | 4, 1 and 4 | 61, 27 and 20 |
| switch_bench, input_match, lna_noise, logic_rtl | 4, 4, 4 and 1 | 11, 7, 6 and 3 |

## Blocks

| cell | source | contents |
|---|---|---|
| lna | xschem/lna.sch | M1 input device, M2 cascode, Cex, input DC block, replica gate bias, de-Q'd drain tank tuned for two mixers |
| coil | spice/coil.spice | lumped L with the series R of a Q of 10 at 2.44 GHz (Lg, Ls, Ld) |
| mixer | xschem/mixer.sch | Cc, follower gate resistor, PMOS follower and source, Cy, two composite switches with AC-coupled LO |
| bb_load | xschem/bb_load.sch | RL to a centre tap, CL, common-mode sense and amplifier with level-shifted inputs |
| trim_dac | xschem/trim_dac.sch | 63 unit PMOS sources with steering pairs, two NMOS sinks of 31.5 units |
| comparator | xschem/comparator.sch | swap network, RC low-pass per gate, PMOS-input StrongARM, NOR SR latch |
| bias | xschem/bias.sch | IREF mirrors, a mixer, CM and DAC branch for each path, VCM, VBN and VBP from one res_high_po divider |
| core | spice/core.spice, layout/core.tcl | mixer, bb_load and trim_dac, drawn in Magic Tcl as one cell (272.9 by 236.1 um), placed twice |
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
schematic's net names, and `scripts/merge_parallel.tcl` merges the fingers of each transistor, which
Magic lists one by one on the same four nets, into one instance with the kit's multiplier
(`mult=n m=n`), drops the transistors whose four terminals are one net, and takes off a shorted
dummy's source the whole-net diffusion that Magic puts there. Every wire capacitance stays.
`make pex-compare` simulates the merged and the unmerged extraction on mixer_gain at the four
corners; its recorded results are in `doc/core_layout.rst`. `signoff/core.toml` simulates Magic's
extraction as it is. The I and Q cores are one drawn cell placed twice; the routing between the
LNA and the cores and the LO lines stay estimated wire loads in `orrery_rx` until the top level is
drawn.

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
list in `signoff/pending`, which CI prints before it builds. The list holds three rows of the
quadrature pair that are not met yet and the LNA gain step, which is not built yet (see Results).

```
make                       # netlists, logic, the drawn core and its extraction, and the receiver bench at tt
make layout                # the drawn core, its blocks and its merged extraction, into build/
make pex                   # the merged extraction alone, into build/pex/core.spice
bash .ci/run               # everything CI does: build, make test, signoff run on each configuration
make crossings             # each block's shortest bench at the crossings, outside CI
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
