# Replica bit-line capacitance

Each replica bit line of the reference column is built from the devices that hang on the data bit
line: copies of the write driver's output devices and the line keeper on BLC, fifteen off column
switches, the on column switch, the column switch dummy, the column keeper, fifteen off access
devices and the on access device, the SL-side copies and the read return. The reference resistor
and its trim network sit in place of the MTJ and below the return.

## Cause

With every wire load copied one for one, the read-state AC check at tt (1 MHz, lines held at
70 mV, data cell at each reference) put each replica 9.6 to 17.8 fF above the data line (4.6 to
8.2 %). The rppd network's own capacitance gives 0.9, 2.1, 2.5 and 8.8 fF of it, which is the
difference when the units are replaced by ideal resistors. The remaining 7 fF is common to all
four legs. It comes from the SL-side copies and the trim network, which sit above the trim
segments (up to 0.14 of the reference), where the data path's SLC sits near VSS behind the return.

## Fix

The generator takes the measured excess off the wire copies of BL0 and then BLC, and each leg
keeps a 1.2 um MIM for fine matching. The rppd network and the wire loads are constant over the
corners, so only the raised junctions (about 7 fF) move against the data line's junctions.

| Corner | t0 | t1 | t2 | t3 |
|---|---|---|---|---|
| tt | +0.04 % | +0.01 % | +0.01 % | 0.00 % |
| slow | +0.37 % | +0.20 % | +0.18 % | +0.10 % |
| fast | -0.19 % | -0.13 % | -0.12 % | -0.08 % |

The data line is 225 to 232 fF at tt. Figures are from bench bitline before the last edge change
for the corner rows and from the final run for tt.
