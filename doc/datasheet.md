# unasense datasheet

unasense reads one cell of a 16 by 16 STT-MRAM array against four references at once and reports
its state on DOUT, FL, FU and FH. It writes the cell with a current mirrored from IREF, at normal or
weak strength. This page describes the column as it is simulated from its schematics; no layout is
drawn yet.

## Operation

A read takes one 20 ns cycle. The rising edge of CLK registers RE and the address. The word line,
the column switches, the read return and the isolation devices of the five sense legs turn on, and
the strobe block runs three phases from the sense enable:

| Phase | Length at tt (schematic, threshold bench while designing) | What happens |
|---|---|---|
| BLD | about 1.8 ns | every bit line, real and replica, is held at VSS while the gate edges settle |
| bit-line charge | about 1 ns | the clamps charge the bit lines to their read level, the sense nodes stay at VPRE |
| development | about 2.3 ns | each sense node integrates its read current source minus its leg current |

The sampling switches then open, the four StrongARM comparators fire, and their SR latches hold
c0 to c3 until the next read. column_control decodes them:

| c3 c2 c1 c0 | State | DOUT | FL | FU | FH |
|---|---|---|---|---|---|
| 0000 | L | 0 | 1 | 0 | 0 |
| 0001 | 0 | 0 | 0 | 0 | 0 |
| 0011 | U | 0 | 0 | 1 | 0 |
| 0111 | 1 | 1 | 0 | 0 | 0 |
| 1111 | H | 1 | 0 | 0 | 1 |
| other | U | c2 | 0 | 1 | 0 |

A write holds W0 or W1 for two cycles. The driver sends 50 uA (26 uA with WW) from BL to SL for W0
and from SL to BL for W1 for three half cycles, then holds both lines at VSS for the last half cycle
with the word line still on.

## Idle and power-up

While no read or write is enabled, a keeper holds the common lines BLC and SLC at VSS, and every
column whose select is low has its bit and source lines held at VSS as well. Both keepers take
their gates from the VDDH domain and are on while VDD is still down, so the lines are held from
power-up in either supply order. The word lines and column switches follow their registers, but
the write current and the sense enable also need the live pin (W0, W1 or RE), so registers that
power up in a write state drive no current. With the flops forced to a write of 1 at row 3 and
every pin idle, the addressed cell and the write driver carry under 1 nA once both supplies are up
(bench powerup, tt, schematic, both supply orders), and the cell keeps its state. The supplies
must ramp no faster than 1 us.

## References and trim

| Threshold | Reference | Built from |
|---|---|---|
| t0 | 0.5 RP, 2.5 kohm | rppd, 6 um wide |
| t1 | 1.3 RP, 6.5 kohm | rppd, 2 um wide |
| t2 | 1.6 RP, 8.0 kohm | rppd, 2 um wide |
| t3 | 3 RAP at 27 C, 29.7 kohm | rppd, 1 um wide |

Each reference is 0.88 of its value plus four binary segments of 1.5, 3, 6 and 12 percent, each
bypassed by an NMOS switch at the grounded end, so codes 0 to 15 set -12 to +10.5 percent. The code
of each process corner comes from `make trim` at 27 C and 1.2 V and is held at every temperature
and supply (`trim/codes.csv`).

## Results

See the results table in the README, which names the run behind each figure.
