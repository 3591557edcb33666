# Read drift in the column bench

## Symptom

The column bench at tt (2,912 s, schematic) writes the checkerboard and the weak write correctly:
the state of every switching cell, written to cells.trace, is the expected one after the
checkerboard, and after the weak write of the complement only the weak cell in row 12 has flipped.
The comparator outputs, written to compare.trace, decode the first eight reads correctly (rows 0 to
7, including the L and U cells). From row 8 on they drift in both directions: the P cell of row 8
reads 0111, the H cell reads 0111, and the AP cells of rows 11, 13 and 15 read 0001. After the weak
write rows 0 to 2 still read correctly, and most later cells read one level low (P cells as L, AP
cells as 0, the U cell as 0 and the H cell as 0). The comparators misclassify 17 of the 32 reads.

## What was looked at

Over the reads VCLAMP stays between 0.272 and 0.289 V, VPRE between 0.50 and 0.536 V, and IREF
between 0.869 and 0.888 V. VBP still drifts, from 0.603 V before the first read to 0.595 V at the
end. None of these steps by more than a few millivolts between a good and a bad read.

## Cause and fix

Not found yet. The next runs to make are the sense nodes and bit lines at release and at the strobe
for rows 7, 8 and 9 of the checkerboard reads, and for a short sequence that repeats one read
pattern for 20 cycles, to separate a slow drift from a dependence on the previous read.
