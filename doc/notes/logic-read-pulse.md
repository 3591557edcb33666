# Read enables pulsed on the previously read line

## Symptom

A version in which the read word line was `row_read_q & clk`, with `row_read_q` a rising-edge flop of the decoded read row, failed the gate-level testbench with SDF delays. On back-to-back reads of rows 3 and 4, `wl_en[3]` changed twice in the high half after the second rising edge.

## Cause

The flop still holds the old row when clk rises and only changes one clock-to-output delay later (about 0.2 ns at the typical corner). During that time the AND gate passes a pulse onto the old word line.

## Fix

Every high-half enable (read word line, read column switch, `iso_en`, `ret_en`, `sense_en`, and the phase 2 write current) is now gated by clk from a latch that is open while clk is low. The latch output settles during the low half and is held through the high half, so only clk changes at the rising edge. At the falling edge clk forces the gate low before the reopened latch can change. The write word lines and column switches, which must stay on through the low halves, are driven directly by rising-edge flops and join the read term in one `sg13g2_a21o_1` cell per line.

The testbench does catch this pulse. The version with the read term taken from a flop gives 84 failures with seed 1 in the gate-level run, the first being `wl_en[3] changed 2 times in the high half`.
