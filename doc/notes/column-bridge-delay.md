# Bridge delay in the column benches

The column and orders benches read wl_go and the comparator outputs into the logic through
adc_bridges. Without a stated delay an adc_bridge takes 1 ns, so a read's word line rose about
1 ns after the strobe's replica word line, after the bit lines had been released, and its edge
landed on the data bit line alone. The orders bench at tt read 10 of 17 cells one state too high.
With rise and fall delays of 20 ps, as the gates have, the same bench read 15 of 17 right.
