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

Figures marked extracted are from the CI run of a clean clone at the commit of 2026-12-22 that
listed the drawn core (`bash .ci/run`, which runs `signoff run signoff/orrery.toml`), with the core
as its Magic extraction and the LNA, comparator and bias block as schematics. The receiver rows were run on the extracted core in that run too; their schematic figures, kept
for comparison, are from
`signoff sim signoff/orrery.toml receiver --corner CORNER` on the schematic at the commit that
merged the comparator repairs, the same day. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C),
ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C).

| row | limit | tt | ss_cold | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|
| conversion gain, zero IF | >= 14 dB | 17.29 | 18.23 | 17.41 | 16.45 | extracted core |
| LNA noise figure | <= 4.5 dB (stretch 3.5) | 2.11 | 1.83 | 2.75 | 1.55 | schematic, .noise estimate |
| S11, 2.400 to 2.4835 GHz | <= -9 dB | -20.56 | -14.60 | -13.70 | -17.73 | schematic with package |
| supply current | <= 13 mA | 9.56 | | | | extracted core |
| baseband pole, LO on | >= 80 MHz | 332 | 82.1 | 207 | 477 | extracted core |
| trim step, same run | (1.27 to 2.5 mV planned) | 1.78 | 2.68 | 2.16 | 1.53 | extracted core |
| CM loop phase margin | >= 45 deg | 69.6 | 70.2 | 71.3 | 68.3 | extracted core |
| CM loop gain margin | >= 10 dB | 19.3 | 19.6 | 20.0 | 18.7 | extracted core |
| power-up CM error | <= 20 mV | 4.02 | 5.56 | 5.45 | 3.11 | extracted core |
| trim coverage margin, worst sample | >= 0 mV | 34.3 | 64.5 | 54.8 | 18.8 | extracted core, 20 samples at tt, 10 elsewhere |
| residual offset after calibration | <= 6 mV | 0.24 | 0.92 to 1.57 over the three other corners | | | schematic, logic in d_cosim |
| residual offset, five samples | <= 6 mV (own row) | 1.16 worst | | | | schematic, logic in d_cosim |
| residual offset, five samples | <= 6 mV (own row) | 1.53 worst | | | | extracted core, logic in d_cosim |
| comparator ripple at decision | <= 0.25 step (own row) | 0.021 | 0.058 to 0.119 over the three other corners | | | schematic |
| comparator ripple at decision | <= 0.25 step (own row) | 0.51 | 0.39 | 0.53 | 0.61 | extracted core, unmet |
| residual offset after calibration | <= 6 mV | 1.68 | 1.80 | 1.68 | 0.37 | extracted core, logic in d_cosim |
| non-reversing comparator offset | <= 1 mV (own row) | 0.015 | 0.073 worst of the three other corners | | | schematic, 20 samples at tt, 10 elsewhere |

At ss_cold the extracted core's trim step (2.68 mV) is above the plan's 2.5 mV and its pole fit
reads 82 MHz with pi pole step C / Iu at 0.39 where the other corners read 0.78 to 1.17. The
drawn switch gates carry more load than the schematic's, so the LO swing is smaller there and the
switches conduct less (see the crossings in `doc/crossings.rst`). The receiver bench puts a
zero-IF tone at the antenna port that stands for LO leakage, setting a pre-calibration offset of
14 to 18 mV. The model rows and the logic's own bench and flow are still to come, each named in
`signoff/pending` with its reason.

CPU of the benches of that CI run (86 minutes in all on 8 cores), summed over their runs, in wall seconds with
eight runs sharing the eight cores (so about one CPU-second each):

| bench | runs | seconds, all runs |
|---|---|---|
| trim_coverage | 50 | 10673 |
| receiver | 9 | 6520 |
| cm_loop | 4 | 4406 |
| power_up | 4 | 2981 |
| baseband_pole | 4 | 2359 |
| mixer_gain | 4 | 1892 |
| comparator_offset | 50 | 1443 |
| conversion_gain | 4 | 1261 |
| trim_dac_dc | 4 | 117 |
| supply_current | 1 | 97 |
| comparator | 4 | 58 |
| input_match, lna_noise, switch_bench | 4 each | 24, 17 and 12 |

The extracted core runs two to four times slower than its schematic, and the run is well over the
30 minutes we aim at. crossing.toml took 987 s and core.toml about 2 minutes of it.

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
