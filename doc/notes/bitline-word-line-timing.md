# Word-line timing at the read start

The column switch and isolation gates are driven through rppd gate resistors, so their edges take
1 ns or more at every corner, and each switched line carries a dummy on the driver's complement
output. The column switch's dummy on BL has the switch's full width, because BL and BLC are one
node once the switch conducts. The half-size dummies of the stand-in isolation devices sit on both
sides.

## What was seen

With the word line's driver input 0.6 ns after the clock edge, the word line crosses 10 % of VDDH
0.9 to 1.25 ns after the edge. The column switch then conducts only from about 0.6 ns (tt) to
1.2 ns (slow and fs), because the level shifter adds 0.4 to 0.6 ns before its RC edge. The data
bit line was 10.7 mV (tt), 13.3 mV (slow), 11.7 mV (fast), 8.5 mV (sf) and 18.2 mV (fs) from VBL
as the word line rose.

## Fix

With the driver input 1.2 ns after the edge (word line rising 1.56 to 1.85 ns after it) the data
bit line is 3.1 mV (tt), 4.1 mV (slow) and 3.0 mV (fs) from VBL. The strobe must therefore raise
the word line about 1.6 ns after the clock edge, and PBL and PRE move later by the same 1 ns.
The committed bench keeps the planned 0.6 ns, so its row shows the miss.

## Open

The word line's own edge puts 92 to 139 mV across the addressed cell for about 0.1 ns. It couples
through the access device into the cell's inner node before the channel holds that node to SL.
A slower word-line edge (the output PMOS went from 10 um to 5 um) cut it from 144 to 121 mV at tt.
