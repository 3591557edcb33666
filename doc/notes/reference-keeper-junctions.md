# Keeper junctions on the replica bit lines

Every reference leg of the reference column copies the data leg below the sense leg. Seen from BLC,
the data bit line holds the selected column switch, the drains of the fifteen unselected switches,
the write driver's output devices, the sixteen cells of the column and the wiring. Each replica bit
line holds a replica column switch, fifteen off switch drains, a wire load and a MIM capacitor that
makes up the rest. The thresholds hold only while each replica bit line carries the capacitance of
the data bit line, because every bit line recharges through its clamp during the read (design note
"Reference leg below the resistor").

## Cause

The line keeper and the column keeper hold the data lines at VSS outside reads and writes. They are
off in a read, but their drains stay on the lines: 1 um hv NMOS on BLC and SLC, and 0.5 um on the
selected column's BL0 and SL0. Together they add 1.07 to 1.11 fF to the data bit line at every level
from 20 to 150 mV. The replica bit lines had no copies of them, so the data bit line was the heavier one and
the 3 RAP threshold rose from +1.63 to +3.37 percent, about 1.6 percent per femtofarad.

## Fix

Each reference leg now carries four hv NMOS of the keepers' sizes (l = 0.45 um), with gate, source
and body at VSS. The MIM capacitors keep their sizes, because they were matched to the data bit line
before the keepers existed. Every leg of this column is at m = 1, so the copies are not scaled.

| Device (leg k) | Node | Width | Copy of |
|---|---|---|---|
| MKBXk | BXk, the replica bit line | 1 um | line keeper on BLC |
| MKBLk | rblk, below the replica column switch | 0.5 um | column keeper on BL0 |
| MKSLk | rck, between the access and SL switch replicas | 0.5 um | column keeper on SL0 |
| MKRTk | rdk, above the return replica | 1 um | line keeper on SLC |

## Bit-line capacitance

Each line was held at 40 mV in the read state at tt with code 8 (word line, column select and read
return on, sense enable high, writes off), and its capacitance was taken from the imaginary part of
its admittance at 1 MHz. The data line had its resistor at the leg's reference. The sense legs were
left out, since every line has the same one.

| Leg | Reference | Data line | Replica before | Replica after |
|---|---|---|---|---|
| t0 | 2.5 kohm | 387.6 fF | 391.9 fF | 393.0 fF |
| t1 | 6.5 kohm | 390.8 fF | 392.1 fF | 393.2 fF |
| t2 | 8.0 kohm | 391.2 fF | 392.1 fF | 393.2 fF |
| t3 | 29.7 kohm | 392.7 fF | 392.0 fF | 393.1 fF |

The copies add 1.1 fF to every replica, the same as the keepers add to the data line. Note that the
data line's figure falls as the cell current rises, by 5.1 fF from the t3 to the t0 reference, and
by 1.1 fF with the array's cells removed. The cells' off access devices most likely couple the bit
line to the source line, which follows the bit line by Rs/(R + Rs), while the replica's MIM
capacitor and wire load go to VSS. At t3, where the
threshold is most sensitive, the data line lies 0.4 fF below its replica at 40 mV and 2.0 fF below
it at 100 mV.

## Results

Offset bench at tt, no mismatch, code 8 (bench offset, schematic):

| Threshold | Bench without keepers | Keepers on the data lines only | Keepers copied on the replicas |
|---|---|---|---|
| 0.5 RP | -0.12 % | -0.12 % | -0.12 % |
| 1.3 RP | +0.12 % | +0.62 % | +0.38 % |
| 1.6 RP | +0.38 % | +0.63 % | +0.38 % |
| 3 RAP | +1.63 % | +3.37 % | +1.88 % |

The series resistance of the data path is 362.6 ohm. The bisection ends on brackets of 0.25 percent,
so each threshold is known to within 0.125 percent. The run took 493 CPU s.

The trim sweep at tt, 27 C, 1.2 V and 3.3 V crosses at codes 9, 8, 8 and 6 for t0 to t3 (1,227 CPU
s). The sweep that trim/codes.csv holds for tt crossed at 9, 8, 8 and 7, and the file was not
rewritten.

The capacitance figures come from a small ngspice deck that holds the read state, run by hand and
not kept in the project; the offset and trim figures from `signoff sim` runs of benches offset
and trim at tt.
