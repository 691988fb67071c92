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
                                               BBP/BBN -> comparator (RC, swap, StrongARM) -> DOUT
        CLK 50 MHz, CAL_EN, TRIM[5:0] -> cal_fsm -> D5..D0, SWAP, DONE
```

## Results

RESULTS_TABLE

## Blocks

| cell | source | contents |
|---|---|---|
| lna | xschem/lna.sch | M1 input device, M2 cascode, Cex, input DC block, replica gate bias, de-Q'd drain tank |
| coil | spice/coil.spice | lumped L with the series R of a Q of 10 at 2.44 GHz (Lg, Ls, Ld) |
| mixer | xschem/mixer.sch | Cc, follower gate resistor, PMOS follower and source, Cy, two composite switches with AC-coupled LO |
| bb_load | xschem/bb_load.sch | RL to a centre tap, CL, common-mode sense and amplifier |
| trim_dac | xschem/trim_dac.sch | 63 unit PMOS sources with steering pairs, two NMOS sinks of 31.5 units |
| comparator | xschem/comparator.sch | input RC, swap network, PMOS-input StrongARM, NOR SR latch |
| bias | xschem/bias.sch | IREF mirrors, VCM, VBN and VBP from one res_high_po divider |
| core | spice/core.spice | mixer, bb_load and trim_dac |
| orrery_rx | spice/orrery_rx.spice | coils, lna, core, comparator and bias |
| cal_fsm | rtl/cal_fsm.sv | start-up calibration logic, co-simulated in ngspice through d_cosim and Icarus |

The calibration logic sits outside `orrery_rx`: it drives D5 to D0 and SWAP and reads DOUT, and its
own pins are CLK, RST_N, CAL_EN, TRIM[5:0] and DONE.

## Building and sign-off

The project needs the sky130A PDK under `$PDK_ROOT`, xschem, ngspice 45 with its Icarus
co-simulation library, Icarus Verilog, tclsh and `signoff`, the project's sign-off command. signoff
judges every bench against the locked limits; its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list in `signoff/pending`.

```
make                       # netlists, logic image, and the receiver bench at tt with its figures
bash .ci/run               # everything CI does: build, make test, signoff run on each configuration
```

`make test` runs the tests of the measurement scripts in `scripts/` alone. One bench at one corner
runs with `signoff sim signoff/orrery.toml BENCH --corner tt`.
