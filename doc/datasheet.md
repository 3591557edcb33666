# unasense datasheet

unasense reads one cell of a 16 by 16 STT-MRAM array against four references at once and reports
its state on DOUT, FL, FU and FH. It writes the cell with a current mirrored from IREF, at normal or
weak strength. This page describes the column as it is simulated from its schematics; no layout is
drawn yet, and no figure here comes from an extracted netlist or from a model.

## Read

A read takes one 20 ns cycle. Its outputs are valid at the next rising edge of CLK. At the slow
corner they change after the falling edge. The rising edge of CLK registers RE and the address,
and the column switch, the isolation devices of the five sense legs, the read return and the VBL
source turn on. The strobe then runs the read from the sense enable:

| Step | At tt, after the clock edge | What happens |
|---|---|---|
| precharge | 0.2 ns (sense enable) | every bit line, real and replica, is held at VBL through the leg's bit-line switch; every sense node is held at VPRE |
| word line | 2.0 ns (50 percent of 3.3 V) | the read's word line and the replica word line of the reference column rise together |
| settle | 3.0 ns | the bit lines are released once the replica word line is up; the sense nodes stay at VPRE while the clamps carry their lines |
| development | 3.7 ns | each sense node integrates its read current source minus its leg current on about 51 fF |
| tap | 5.4 ns | the four comparators and six dummy comparators fire together |
| load | 6.3 ns (LD) | once all four have decided, the SR latches take the decisions together and hold them until the next read |

The step times come from a short deck cut from the column bench (two writes, then three reads, at
tt on the schematic, edges at half the supply), and agree within 0.1 ns over its three reads; they
are not a committed bench's figures. Between reads, and while the column is idle, the line keeper
holds BLC, SLC and the four replica bit lines at VSS, so every read starts from the same state.

Each comparator couples its two sense nodes into a StrongARM through 10 fF MIM capacitors, with
both input gates reset to one level (VR, about 0.3 V) while AZ is high, so the StrongARM works
at its own common mode whatever the sense nodes do. Comparator k is high when the data node ends
above reference node k, that is when the cell draws less current than reference leg k.
column_control decodes c0 to c3:

| c3 c2 c1 c0 | State | DOUT | FL | FU | FH |
|---|---|---|---|---|---|
| 0000 | L | 0 | 1 | 0 | 0 |
| 0001 | 0 | 0 | 0 | 0 | 0 |
| 0011 | U | 0 | 0 | 1 | 0 |
| 0111 | 1 | 1 | 0 | 0 | 0 |
| 1111 | H | 1 | 0 | 0 | 1 |
| other | U | c2 | 0 | 1 | 0 |

The outputs hold from one read to the next and through a cycle whose enables are illegal.

## Write

A write holds W0 or W1 for two cycles. The driver sends 50 uA (26 uA with WW) from BL to SL for W0
and from SL to BL for W1 for three half cycles, then holds both lines at VSS for the last half cycle
with the word line still on. The driver mirrors the IREF pin's own diode; the sense bias takes 2 uA
from one unit of that diode into a master of its own.

The write bench runs the writes as column_control makes them, four from idle and seven back to
back, on two write paths, one with no capacitance on IREF and one with 1 pF. Over the five corners,
and at 105 C with VDD at 1.08 V and VDDH at 3.0 V on tt, ss and ff transistors, `signoff sim` of
bench write gives:

| Current | Mean over the last 5 ns of the drive | From 10 ns, into 5 kohm | From 10 ns, into 10 kohm | Limit |
|---|---|---|---|---|
| normal, W0 and W1 | 51.3 to 53.9 uA | 48.9 to 58.4 uA | 43.9 to 56.4 uA | 42.5 to 57.5 uA |
| weak, W0 and W1 | 26.2 to 27.6 uA | 24.3 to 28.2 uA | 21.3 to 27.9 uA | 23.4 to 28.6 uA |

The limits hold for the mean at the end of the drive. The two columns in the middle give the lowest
and highest current from 10 ns after the drive starts to its end. Into 5 kohm, a normal write
from idle overshoots to at most 58.4 uA in that time. Into 10 kohm, the line capacitance charges
through the load, so the current comes up later (21.3 uA for a weak write at 10 ns). A copy of the
bench that recorded the waveforms, started from an operating point, showed every write inside its
band from 12 ns after the drive starts to its end, at tt, slow, fast and ss with 105 C and both
supplies low into 10 kohm, and at fast and ff with 105 C and both supplies low into 5 kohm. These
figures come from the schematic.

## Idle and power-up

While no read or write is enabled, a keeper holds the common lines BLC and SLC at VSS, and every
column whose select is low has its bit and source lines held at VSS as well. The word lines and
column switches follow their registers, but the write current and the sense enable also need the
live pin (W0, W1 or RE), so registers that power up in a write state drive no current. In the
column the bias settles within about 1 us of both supplies at slow. Start the first read no
earlier than that, because a read 400 ns after the supplies can misread.

## References and trim

Every reference and trim segment is built from one rppd unit of 1 by 1.25 um (393 ohm at tt):

| Threshold | Reference | Units at code 7 |
|---|---|---|
| t0 | 0.5 RP, 2.5 kohm | generated, see `xschem/ref_column.py` |
| t1 | 1.3 RP, 6.5 kohm | |
| t2 | 1.6 RP, 8.0 kohm | |
| t3 | 3 RAP at 27 C, 29.7 kohm | |

The trim scales all four references together in 16 steps of 2 percent, from -14 percent at code
0 to +16 percent at code 15, with a fine and a coarse tap selector at the grounded end of each
leg. The data path carries a dummy of the two switches in the trim path. The code of each process
corner comes from `make trim` at 27 C and 1.2 V and is held at every temperature and supply
(`trim/codes.csv`). The code is the mean of the 1.3 RP and 1.6 RP crossing codes, rounded down, so
it centres the two inner thresholds.

## Results

See the results table in the README, which names the run behind each figure, and
`signoff/pending` for every row that is not met.
