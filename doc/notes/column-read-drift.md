# Read drift in the column bench

## Symptom

The column bench at tt (2,912 s, schematic) writes the checkerboard and the weak write correctly:
the state of every switching cell, written to cells.trace, is the expected one after the
checkerboard, and after the weak write of the complement only the weak cell in row 12 has flipped.
The comparator outputs, written to compare.trace, decode the first eight reads correctly (rows 0 to
7, including the L and U cells). From row 8 on they drift in both directions: the P cell of row 8
reads 0111, the H cell reads 0111, and the AP cells of rows 11, 13 and 15 read 0001. After the weak
write rows 0 to 2 still read correctly, and most later cells read one level low. The comparators
misclassify 17 of the 32 reads.

## Cause

Over the reads VCLAMP stays between 0.272 and 0.289 V, VPRE between 0.50 and 0.536 V, and IREF
between 0.869 and 0.888 V, and none of them steps by more than a few millivolts between a good and
a bad read. The drift comes from the co-simulated logic instead. The same bench with
column_control's synthesised netlist mapped onto XSPICE digital gates (and d_cosim left out) reads
all 32 cells correctly at tt (3,619 s with eight other runs on the machine, schematic). The reads
that drift take the value of a neighbouring row, which fits word-line and column enables whose
events d_cosim dropped (note on co-simulation events). The events were not traced one by one.

## Fix

Not in the committed column bench yet: it still co-simulates the RTL through d_cosim. The gate-level
logic is the fix, with a converter from the synthesised netlist and its tests.
