# Precharge drive at the slow corner

In the column bench at slow every read after the first one of a burst decoded wrong: P cells as L,
AP cells as H, or with comparators undecided. A column run of six back-to-back reads (rows 0 and 1,
three times each, schematic, ss, -40 C, 1.08 V) showed the cause. The first read started with the
sense nodes at 0.28 V and they stood at 0.28 V when AZ fell; from the second read on they started at
0.07 V and stood at 0.10 to 0.12 V at AZ, so the nodes developed into the floor, by 50 to 75 mV
against 177 mV in the first read, and all five nodes came out nearly together. At tt the nodes stood
at VPRE (0.56 to 0.62 V) at AZ in every read.

The precharge and idle devices were low-voltage PMOS passing VPRE with their gates at VSS, so their
gate drive was VPRE itself. A DC run at ss and -40 C gives 1.6 uA at most through the 1.5 um precharge
device with its source at 0.6 V: it is in weak inversion, where the settle phase needs tens of
microamperes while the clamp draws the cell current. The one-cell sense bench did not show it,
because it reads once from an operating point, where the slow idle device has had all the time it
needs.

The precharge is now one thick-oxide NMOS a leg (1 um by 0.45 um), its gate taken to VDDH; it passes
64 uA at 100 mV below VPRE at the same corner, and serves as the idle hold too, so PRE from the strobe
is high while idle and through the settle phase. Its gate driver in the sense core pulls the line
down through an 8 um thick-oxide NMOS driven straight from PRE's inverter, because the word-line level
shifter took about 1 ns at slow to release it, 0.8 ns after AZ had fallen. With the driver the
nodes are released about 0.3 ns after AZ falls at slow, so the offsets are stored first and the
development starts at once. The one-cell check used here is a sense bench with two reads 10 ns apart, the second one judged (a scratch deck of
benches/sense_bench.inc with a second clock edge, not a configured bench; the column bench judges
back-to-back reads in CI).

With the change, that bench at slow (code 4) reads 2, 3, 5 and 10 kohm right in both reads, with
the data node at 0.59 to 0.61 V at AZ in both; at 7.2 and 40 kohm the comparators decided after the
read window had closed (design note on strobe delays). A six-read column deck at slow (rows 0 and 1
three times each, schematic, code 4, with the shorter strobe stages that were later set aside) read
all six right, with the nodes at 0.57 to 0.61 V at AZ and LD 8.5 to 8.7 ns after each clock edge.
With the strobe stages as they are, the H reads of the two-read sense deck at slow (40 and 50 kohm)
decide after the window closes. In the CI run after the change the column bench misclassified 0 of
32 reads at every corner, slow included (24 of 32 at slow before), and the orders bench missed 0 of
17 at slow (7 before); the read bench at slow, with the logic on transistors, still left 6 of its 8
reads undecided inside the window.
