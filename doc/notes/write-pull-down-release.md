# Read right after a write

## Symptom

In the column bench at tt and fs (schematic, CI-style run of the whole configuration), the first
read after the sixteen writes of each block misread row 0, a P cell, as L, in both blocks; every
later read of the block was right. A short deck cut from the same bench (two writes, then three
reads, tt, 418 CPU s) showed the same: an AP cell read right after a W1 gave c3 to c0 = 0000, and
the same cell read one cycle later gave 0111.

## Cause

The write driver's two pull-downs hold BLC and SLC at VSS through the discharge half cycle. Their
gates (gp0, gp1) stayed at 3.3 V for 2 ns after the discharge enable fell at the read's clock
edge, and were down to 0.5 V only 3.5 ns after it, so the data line was still being pulled to VSS
while the strobe held it at VBL and released it: at the release BLC sat at 17 mV against 34 to
44 mV on the replica lines, and the clamp's extra charge drove the data node below every
reference. The gate stage of each pull-down took the level shifter's p_l node, which rises only
through the shifter's weak 0.3u/4u PMOS.

The replica bit lines also floated up to about 0.30 V during the writes, while the data line was
held at VSS, so the first read of a block started from different line voltages. Holding them did
not by itself mend the read (same short deck, with the replica keepers: still 0000).

## Fix

The pull-down gate stages take p_h through a small hv inverter instead: p_h falls at once through
the shifter's 9u NMOS, so the pull-down gates are down from 3.3 V to 0 within 0.5 ns of the discharge enable falling (same short deck), and their turn-on, which
waits for the slow edge now, still falls inside the write's own timing. The replica bit lines
and their source-side copies take the line keeper's gate (KEEP), so all five lines are held at
VSS while idle and every read starts from the same state.

With both changes the short deck read the AP cell right after the W1 as 0111, again as 0111, and
the P cell after it as 0001, every read with LD raised (tt, 300 CPU s).
