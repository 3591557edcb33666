# unasense

unasense is the read and self-test column of a 16 by 16 STT-MRAM macro on IHP SG13G2. A window read
compares the cell against four rppd references at once and sorts it into five states: L (pinhole
short), 0, U (intermediate), 1 and H (extreme high). A weak write at 26 uA finds cells that switch too
easily. The column is product IP for a network switch chip that keeps its boot configuration in MRAM,
so a cell that a single-reference read would pass as a valid bit is flagged instead.

```
 RA CA RE W0 W1 WW TRIM CLK          VDDH                        IREF
  |  |  |  |  |  |   |   |             |                            |
 +-------------------------+  +--------------------+        +--------------+
 | column_control          |->| word-line drivers  |------->| WL[15:0]     |--- array, 16 x 16
 | registers, decode,      |->| column switches,   |        +--------------+    access device + MTJ
 | read and write timing   |  | hv dummies         |               |            BL[15:0], SL[15:0]
 +-------------------------+  +--------------------+               v
   | sense_en  ^ c0..c3  ^ wl_go                     BLC ----------+--- SLC --- read return
   v           |         |                            |
 +---------------------+   +------------------+       |       write driver (H-bridge, sg13_hv)
 | strobe              |-->| 4 comparators    |       |             ^
 | MIM delays on VBN:  |   | 10 fF coupling,  |   +---------------------------+
 | PRE PBL WLUP AZ STB |   | StrongARM, DONE, |<--| 5 sense legs: clamp,      |<-- VBL source
 | LD once all DONE    |   | SR latch on LD   |   | NMOS cascode, IR source,  |    (replica clamp,
 +---------------------+   | + 6 dummies on   |   | bit-line hold at VBL      |     RC filter)
          |                |   ref nodes      |   +---------------------------+
          v                +------------------+   | ref column: rppd units,   |
   replica word line                               | trim at the grounded end, |
   (16 access loads) ----------------------------->| replica bit lines         |
                                                   +---------------------------+
                          bias: IREF mirrors, VBP, VBPC, VCAS, VCLAMP replica, VPRE follower, VR
 Outputs: DOUT FL FU FH
```

## Results

Every figure below names its bench and corner. All figures come from the schematic netlists; no
layout is drawn yet, and no figure comes from the model. Each comes from a `signoff sim` run of the
named bench, except where the row names the CI run.

| Row | Limit | Figure | Corner | Bench | Status |
|---|---|---|---|---|---|
| column_typical: misclassified reads | 0 | 0 of 32, every write landed | tt | column | met |
| classification: misclassified reads | 0 at every corner | 0 of 32 at tt and sf, 1 at fast, 2 at fs, 18 at slow (CI run) | all | column | open |
| read orders (U then H, H then U, L then U, H then 0, after W1 into H, illegal enables) | 0 misses | 0 of 17 at tt and fast, 12 of 17 at slow | tt, fast, slow | orders | open at slow |
| read.vmtj_v: voltage across a good MTJ | 0.08 V at fast | 0.271 V (0.263 V at tt), CI run | fast | read | open |
| read.idd_ua: VDD current, continuous read | 300 uA at tt | 350.9 uA | tt | read | open |
| read.access_ns | 6 ns at slow | no figure at slow (not finished in 30 minutes), 7.72 ns at tt, CI run | slow | read | open |
| write currents, normal W0 and W1 | 42.5 to 57.5 uA | 51.0 to 51.5 uA | every corner, 5 and 10 kohm | write | met |
| write currents, weak W0 and W1 | 23.4 to 28.6 uA | 26.5 to 26.8 uA | every corner, 5 and 10 kohm | write | met |
| trimmed thresholds, no mismatch | 2 % | -0.12, +0.38, +0.38, +1.88 % at tt (code 8); no value, -7.62, -6.88, +3.37 % at fast, CI run | tt, fast | offset | met at tt, open at fast |
| series resistance of the data path | 400 ohm at tt | 362.6 ohm | tt | offset | met |
| offset sigma at each threshold | 2 % over 40 samples | no sigma: 27 to 38 of 40 samples gave no value (outside the 8 % bracket or unsettled), CI run | tt | offset | open |
| power-up with the flops forced to a write, both supply orders | cell and driver current 0.5 and 0.1 uA, cell unchanged | under 1 nA in the cell and the driver once both supplies are up, cell stays P | tt | powerup | met |
| model, BIST and flow rows | | not built | | | open |

The write figures come from runs of bench write at each corner while the write path was designed,
and the CI run gave the same range. The other figures come from one `signoff sim` run of the named
bench at tt on the schematic. The column and orders benches simulate column_control's synthesised
gate netlist on XSPICE digital gates, written by `rtl/netlist_xspice.py`. The column bench runs 97
cycles at tt in 2,725 s (28.1 s a cycle) and the orders bench 21 cycles in 807 s. The read bench
keeps the logic on transistors for the supply-current row, runs eight reads, and takes about
1,000 s at tt with xtrtol 7, which gives access 0.27 ns shorter than trtol 1 on the same bench.
The offset bench takes about 500 s a sample. The column, orders and read benches print their cycle
count and run time as `cycles`, `run_s` and `run_s_per_cycle`. The last whole CI run on 8 cores
took 3,956 s and ended SIGNOFF OPEN, every failure on the pending list, with the same figures as
the run before it.

Rows that are not met, and every part not built yet, stand in `signoff/pending`, which CI prints.

## Setting up and running

Two commands set a fresh machine up and use it. The first runs the main job, the whole column bench
at the typical corner. The second is the test command that CI runs.

```
make column            # builds everything, then simulates the column bench at tt
.ci/run                # builds everything from source, runs every test and signoff run on signoff/*.toml
```

`make test` is the test command that `.ci/run` calls. `make trim` repeats the trim sweep of every
process corner at 27 C and 1.2 V and rewrites `trim/codes.csv` and `trim/codes.inc`. It fails when
a crossing lies outside codes 2 to 13, and writes nothing when a corner's sweep gives no crossing
for a threshold.

The project needs the tools of this machine: ngspice with OSDI and d_cosim, xschem, OpenVAF, Icarus
Verilog, Yosys and OpenSTA, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command. `signoff` judges the benches against the locked limits. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure stands in `signoff/pending`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RA[3:0], CA[3:0] | input | row and column address |
| RE, W0, W1 | input | read, write-0 and write-1 enables |
| WW | input | weak write, qualifies W0 or W1 |
| TRIM[3:0] | input | reference trim code |
| CLK | input | 50 MHz clock |
| IREF | input | 10 uA reference current into the pin |
| DOUT, FL, FU, FH | output | data bit and the L, U and H flags |
| WL[15:0], BL[15:0], SL[15:0] | array | word lines, bit lines and source lines |
| VDD, VDDH, VSS | supply | 1.08 to 1.32 V, 3.0 to 3.6 V, ground |

The pins are sampled on the rising edge of CLK and must change on the falling edge. A read takes one
cycle, and a write holds W0 or W1 for two cycles. RE with W0 or W1, and W0 with W1, do nothing and the
outputs hold.

## Tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one block a file |
| `spice/` | column top, column core, sense core, bench array |
| `models/` | MTJ model in Verilog-A |
| `rtl/` | column_control, its mapping onto XSPICE gates, the power-up co-simulation wrapper |
| `benches/` | ngspice decks, vector generator and read decoder |
| `trim/` | trim codes and their collector |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | design review, datasheet, design notes |
| `tests/` | unit tests, bench vectors in `tests/cases/` |

The datasheet is `doc/datasheet.md`, the design review `doc/design_review.rst`.
