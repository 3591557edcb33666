# Read bench run time

The read bench runs the whole column on transistors, with column_control built from the kit's
cell netlists, because the supply-current row needs the current of the logic. Its pins come from
a d_source through dac_bridges and kit inverters. It starts its first cycle at 500 ns, once the
bias lines have settled, and reads back to back at 50 MHz.

## Symptom

In the last CI run the read bench, then 14 cycles to 790 ns, did not finish within 45 minutes at
tt, slow or fast.

## Where the time goes

The 790 ns bench was run at tt (schematic, one thread) with a breakpoint every 10 ns from 500 ns
on, printing rusage at each. The 30-minute limit of signoff stopped it just past 640 ns, after
about 1,800 CPU s.

| Stretch | CPU s | Time points | Iterations |
|---|---|---|---|
| 0 to 50 ns, parse and supply ramp | about 176 | 571 | 1,950 |
| 50 to 500 ns, idle with CLK low | 110 | 576 | 1,428 |
| 500 to 640 ns, seven read cycles | 1,443 | 5,504 | 20,090 |

The bench does not stall. Every 10 ns stretch of the reads took between 350 and 440 time points
and between 77 and 132 CPU s, with no collapse of the time step anywhere. It is only slow. A read
cycle costs about 206 CPU s (790 time points, 2,870 iterations at about 72 ms each), so the 790 ns
would take about 3,200 CPU s, past the CI limit once other runs share the machine.

Two things set that rate. The 3,338 transistors of the logic make an iteration four to five
times as dear as one of the analog column alone. The d_source and its bridges make ngspice force
trtol to 1, which more than doubles the time points of every cycle.

## Fix

The bench now runs eight read cycles after its start-up and stops at 670 ns. They are the orders
U then H, H then U, U then L, L then U, U then H and H then 0, after a first read of U, and a read
of the AP cell last. Access is the largest of the seven timed reads, each timed to the last change of any output (DOUT included, since U and H differ in it; the run at tt after adding it gave the same 7.72 ns, with DOUT never the last output), the read voltage is taken on
the P and AP cells, and the supply current is the mean over all eight reads. The W1 into the H
cell, the reads after it and the illegal enable combinations moved to the read orders bench, which
runs the logic on XSPICE gates.

The deck also sets xtrtol to 7. The runs below are the shortened bench at tt on the schematic. At
trtol 7 it ran twice with the same figures, and its CPU time moved with the load on the machine.
The run at trtol 1 was made from the deck that signoff generated, outside signoff, because its
30-minute limit would have stopped it.

| trtol | CPU s | Time points | Iterations | Reads decoded | access_ns | vmtj_v | idd_ua |
|---|---|---|---|---|---|---|---|
| 7 | 951 to 1,123 | 3,313 | 14,786 | 8 of 8 | 7.72 | 0.263 | 350.9 |
| 1 | 1,881 | 7,412 | 26,492 | 8 of 8 | 7.99 | 0.267 | 347.8 |

Note that access comes out 0.27 ns (3 percent) short at trtol 7. Keep that in mind when you
judge the access row near its limit, and check it again at trtol 1 before sign-off. If you add a
cycle to this bench, budget about 120 to 140 CPU s for it at tt.

## Read orders bench

The orders bench runs the same eight reads, then two writes of 1 into the H cell, each followed at
once by a read (of a P cell, then of the weak cell), and four illegal enable combinations after an
H read (RE with W0, RE with W1, W0 with W1, and all three). Each hold must show H at every trace
sample from the read before it to the end of its cycle, and the P and AP cells under the illegal
enables are read back afterwards. At tt it decoded all 17 reads and holds correctly in 727 to 807
CPU s for 21 cycles.

With its first read at 220 ns instead of 500 ns, the comparators gave wrong codes in the first
three reads. The first U gave 1110, which the flags show as U, U then H read as L, and H then U
read as 1. The bench therefore starts at 500 ns like the read bench.
