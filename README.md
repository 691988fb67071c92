# orrery-downmix

orrery-downmix is a 2.4 GHz direct-conversion receiver front end for a WLAN radio on SKY130
(sky130A), designed at transistor level. A 50 ohm antenna port feeds an inductively degenerated
cascode LNA, AC-coupled to a CMOS-pair mixer: a wide PMOS source follower, biased on its own gate,
drives through Cy the common node of two composite NMOS-PMOS switches that the LO commutates. There
is no Gilbert transconductance stage. The switches feed a resistive baseband load whose common mode
is held by a feedback amplifier. At start-up a calibration logic block nulls the baseband offset
with a 6-bit current-steering trim DAC and a StrongARM comparator, searching twice with the
comparator inputs swapped and averaging the two codes so that the comparator's own offset cancels.

```
 RF port - bond wire - pad - Lg -+                     LOP LON
                                 |                      |   |
                          +------+-----+  Cc   +--------+---+--------+      +-----------+
                          | lna        +--||---+ mixer              +-BBP->| bb_load   |
                          | M1+M2, Ls  |       | PMOS follower, Cy, +-BBN->| RL, CL,   |
                          | Ld, Q=10   |       | 2 composite switch |      | CM amp    |
                          +------------+       +--------------------+      +-----------+
        IREF -> bias -> every block            BBP/BBN -> trim_dac (6 bit) <- D5..D0
                                               BBP/BBN -> comparator (swap, RC, StrongARM) -> DOUT
        CLK 50 MHz, CAL_EN, TRIM[5:0] -> cal_fsm -> D5..D0, SWAP, DONE
```

## Results

All figures are from one whole run, `signoff run signoff/orrery.toml`, on the schematic netlists
(no block is drawn yet), at the commit of 2026-12-22 that added the pending list. Corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C). The
trim_coverage row holds the lowest of 20 mismatch samples at tt and 10 at each other corner, its
corner margins are from the same records after the threshold-band change to the extraction script.

| row | limit | tt | ss_cold | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|
| conversion gain, zero IF | >= 14 dB | 18.11 | 19.19 | 18.51 | 17.14 | schematic |
| LNA noise figure | <= 4.5 dB (stretch 3.5) | 2.10 | 1.80 | 2.71 | 1.56 | schematic, .noise estimate |
| S11, 2.400 to 2.4835 GHz | <= -9 dB | -25.39 | -16.50 | -15.58 | -15.13 | schematic with package |
| supply current | <= 13 mA | 9.32 | | | | schematic |
| baseband pole, LO on | >= 80 MHz | 353 | 211 | 237 | 457 | schematic |
| CM loop phase margin | >= 45 deg | 84.2 | 81.5 | 87.7 | 83.3 | schematic |
| CM loop gain margin | >= 10 dB | 32.6 | 31.6 | 32.4 | 33.2 | schematic |
| power-up CM error | <= 20 mV | 12.6 | 10.4 | 14.7 | 12.6 | schematic |
| trim coverage margin, worst sample | >= 0 mV | 21.3 | 56.4 | 38.4 | 9.1 | schematic, mismatch |
| residual offset after calibration | <= 6 mV | 1.48 | 1.56 | 0.65 | 0.50 | schematic, logic in d_cosim |
| calibration time, enable to DONE | (model row) | 316 ns | 316 ns | 316 ns | 316 ns | schematic, logic in d_cosim |
| comparator ripple at decision | <= 0.25 step (own row) | 0.98 | 0.25 | 0.58 | 1.59 | schematic, unmet |

The receiver bench puts a zero-IF tone at the antenna port that stands for LO leakage. It sets a
pre-calibration offset of 15.7, 15.7, 14.5 and 14.6 mV at the four corners. The searches ended at
codes 23/21, 23/23, 24/24 and 24/21 with trim steps of 1.75, 2.13, 2.03 and 1.57 mV. The model
rows, the logic's own bench and flow rows, and the drawn core are still to come. Each one is named
in `signoff/pending` with its reason.

CPU of the first whole run (8 runs at a time on 8 cores, 154 core-minutes and 23.5 minutes in all):

| bench | runs | seconds, all runs |
|---|---|---|
| trim_coverage | 50 | 5578 |
| receiver | 4 | 1734 |
| baseband_pole | 4 | 883 |
| conversion_gain | 4 | 743 |
| cm_loop | 4 | 280 |
| power_up | 4 | 88 |
| supply_current | 1 | 70 |
| input_match, lna_noise | 4 each | 11 each |

## Blocks

| cell | source | contents |
|---|---|---|
| lna | xschem/lna.sch | M1 input device, M2 cascode, Cex, input DC block, replica gate bias, de-Q'd drain tank |
| coil | spice/coil.spice | lumped L with the series R of a Q of 10 at 2.44 GHz (Lg, Ls, Ld) |
| mixer | xschem/mixer.sch | Cc, follower gate resistor, PMOS follower and source, Cy, two composite switches with AC-coupled LO |
| bb_load | xschem/bb_load.sch | RL to a centre tap, CL, common-mode sense and amplifier |
| trim_dac | xschem/trim_dac.sch | 63 unit PMOS sources with steering pairs, two NMOS sinks of 31.5 units |
| comparator | xschem/comparator.sch | swap network, RC low-pass per gate, PMOS-input StrongARM, NOR SR latch |
| bias | xschem/bias.sch | IREF mirrors, VCM, VBN and VBP from one res_high_po divider |
| core | spice/core.spice, layout/core.tcl | mixer, bb_load and trim_dac, drawn in Magic Tcl as one cell (272.9 by 211.0 um) |
| orrery_rx | spice/orrery_rx.spice | coils, lna, core, comparator and bias |
| cal_fsm | rtl/cal_fsm.sv | start-up calibration logic, co-simulated in ngspice through d_cosim and Icarus |

The core is drawn by one Magic Tcl script per block (`layout/trim_dac.tcl`, `layout/mixer.tcl`,
`layout/bb_load.tcl`) and `layout/core.tcl`, which places and wires them, all with the kit's own
device generators. Its floorplan and matching are described in `doc/core_layout.rst` and the block
notes beside it. `signoff/core.toml` holds DRC, LVS and a row of its own on the core, and every
transistor bench of `signoff/orrery.toml` runs on the core's extraction.

![core layout](doc/core_layout.png)

The calibration logic sits outside `orrery_rx`: it drives D5 to D0 and SWAP and reads DOUT, and its
own pins are CLK, RST_N, CAL_EN, TRIM[5:0] and DONE.

## Building and sign-off

The project needs the sky130A PDK under `$PDK_ROOT`, xschem, ngspice 45 with its Icarus
co-simulation library, Icarus Verilog, Magic, netgen, KLayout, tclsh and `signoff`, the project's sign-off command. signoff
judges every bench against the locked limits; its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list in `signoff/pending`.

```
make                       # netlists, logic image, and the receiver bench at tt with its figures
make layout                # the drawn core and its blocks, into build/layout
bash .ci/run               # everything CI does: build, make test, signoff run on each configuration
make crossings             # each block's shortest bench at the crossings, outside CI
```

`make test` runs the tests of the measurement scripts in `scripts/` alone. One bench at one corner
runs with `signoff sim signoff/orrery.toml BENCH --corner tt`.
