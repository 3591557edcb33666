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

Every figure comes from the schematic netlists; no layout is drawn yet and no figure comes from
the model. "CI run" is the `.ci/run` of the commit that brought the settled write driver, on a fresh
clone with an empty HOME (8 cores, 2,974 s wall, 369 CPU minutes in all, so CI is over its 200
CPU-minute target). Rows that name a bench run come from `signoff sim` of that bench on
the same netlists.

| Row | Limit | Figure | Corner | Run | Status |
|---|---|---|---|---|---|
| column_typical: misclassified reads | 0 | 0 of 32, every write landed | tt | CI run, bench column (1,717 CPU s) | met |
| classification: misclassified reads | 0 at every corner | 0 of 32 at tt, slow, fast, sf and fs | all | CI run, bench column (1,660 to 1,818 CPU s a corner) | met on the schematic with no mismatch; with mismatch the U and H cells misread (offset rows); the extracted core is not drawn |
| read_orders: misses of 17 reads and holds | 0 | 0 at tt, slow and fast | tt, fast, slow | CI run, bench orders | met |
| read access, word line to last flag | 6 ns at slow | 7.029 ns at slow with 7 of 8 reads undecided in the window; 4.549 ns at tt | slow | CI run, bench read | open |
| read voltage across a good MTJ | 0.08 V at fast | 0.270 V at fast, 0.247 V at tt | fast | CI run, bench read | open |
| VDD current, continuous read | 300 uA at tt | 390.13 uA | tt | CI run, bench read | open |
| comparator: 1 mV decision, STB to DONE | 0.6 ns | 0.67 ns at fast, undecided at slow (comparator unchanged) | all | CI run, bench comparator | open |
| comparator: wrong or undecided signs | 0 | 0 at four corners, 2 of 8 at slow | all | CI run, bench comparator | open at slow |
| sense node capacitance, data and reference | 55 fF | 49.2 to 52.2 fF | all | CI run, bench leg | met |
| read source margins to saturation | above 0 | 23 mV or more | all | CI run, bench leg | met |
| data to replica bit-line capacitance | 0.5 % | 0.07 to 0.40 % | tt, slow, fast | CI run, bench bitline | met |
| bit line to VBL when the word line rises | 10 mV | 0.8 to 24.1 mV, above 10 mV at tt and slow | all | CI run, bench bitline | open |
| trimmed thresholds, no mismatch | 2 % | -3.5, -2.5, -1.5 % at tt (code 6); -6.5, +0.5, +3.5 % at fast (code 8); 3 RAP outside the 8 % bracket | tt, fast | CI run, bench offset | open |
| offset sigma at each threshold, 40 samples | 2 % | no sigma: 25, 27, 30 and 35 of 40 samples outside the 8 % bracket | tt | CI run, bench offset | open |
| series resistance of the data path | 400 ohm | 981.1 ohm | tt | CI run, bench offset | open |
| write currents, normal W0 and W1, mean over the last 5 ns of the 30 ns drive | 42.5 to 57.5 uA | 51.3 to 53.9 uA | all, and 105 C with VDD 1.08 V and VDDH 3.0 V on tt, ss, ff; 5 and 10 kohm | CI run, bench write | met |
| write currents, weak W0 and W1, mean over the last 5 ns of the 30 ns drive | 23.4 to 28.6 uA | 26.2 to 27.6 uA | as above | CI run, bench write | met |
| write driver idle current | 0.1 uA | 0.0069 uA | all | CI run, bench write | met |
| power-up, flops forced to a write, both supply orders | cell 0.5 uA, driver 0.1 uA, cell unchanged | 0.40 pA, 0.03 pA, cell stays P | tt | CI run, bench powerup | met |
| power-up VDDH current | 1 uA | 6.49 uA (the VPRE follower's gate bias) | tt | CI run, bench powerup | open |
| model, BIST and flow rows | | not built | | | open |

Before the thick-oxide precharge the slow corner misclassified 24 of 32 reads: the low-voltage PMOS
precharge passed about 1.6 uA at ss and -40 C, so from the second read of a burst on the sense nodes
started near 0.1 V (design note on the precharge drive). Shorter strobe stages brought the read
bench's access at slow to 5.955 ns with every read right, but cost 17 and 14 misclassified reads at
fast and fs, and were set aside (design note on strobe delays).

The column bench runs 97 cycles in 1,660 to 1,818 CPU s a corner (17.1 to 18.7 s a cycle), the orders
bench 21 cycles in 442 to 492 s, the read bench 8 cycles in 572 s at tt (logic on transistors), the
offset bench about 5 minutes a sample, and the write bench about 75 s a run. Each bench prints its cycle count and run time as
`cycles`, `run_s` and `run_s_per_cycle`.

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
