# Co-simulation events lost in the column bench

## Stall at the first clock edge

The co-simulated column bench made no progress near its first clock edge and ran past 82 CPU
minutes in CI. d_cosim with Icarus stalls when an output port of the Verilog top is wider than 32
bits and many of its bits change at once, and the wrapper had one 47-bit port. The wrapper now has
two output ports, the 16 word-line enables and the 31 other outputs. The column bench then runs to
its end at tt in 2,829 s (97 cycles, about 29 s a cycle, bench column, schematic).

## Lost clock edges

With the stall gone, a read that followed a read of the H cell stayed enabled for a whole cycle, so
the next cell was never read. In that read the comparators switched within 0.3 ns of the falling
clock edge, and the clock edge that came through an adc_bridge from the kit inverters never reached
the RTL. The RTL now takes its pins straight from the vector source as digital events, and only the
comparator outputs and the trim pins pass through adc_bridge. With that change every sense enable
of a 12-read sequence rose and fell on its clock edges.

## Lost flag outputs

The decoded flags still do not always follow the comparators. In a deck that holds only the vector
source, the bridges, d_cosim and voltage sources for c0 to c3, a monitor inside the Verilog wrapper
shows the RTL computing DOUT = 1 and FH = 1 after c1, c2 and c3 rise, yet the event node of DOUT
in ngspice never leaves 0 and FU never changes. The same deck gives the same result with the
wrapper built by Verilator (vlnggen), with a d_cosim delay of 0.1 ns or 5 ns, with a larger input
queue and with irreversible=2. The outputs that are lost change in the same d_cosim call as another
input (two comparators together, or a comparator with the pins at the falling clock edge).

In a 12-cycle sequence at tt (two writes, then reads of rows 3, 4, 5, 6, 4, 9 and 4) the comparator
outputs decoded the L, U, 0, H and following 0 cells correctly, while the flags that came back from
the RTL held the previous read's state in three of the seven reads. Row 3, read right after a W1,
gave 0001 at the comparators; that run did not record the cell state. The column bench therefore writes the comparator outputs and the state of every
switching cell to compare.trace and cells.trace beside its decoded flags.

## Fix: the gate netlist on XSPICE gates

d_cosim is taken out of the column bench. The bench instantiates column_control's synthesised gate
netlist with every kit cell replaced by its Boolean function in XSPICE digital primitives (d_and,
d_nand, d_or, d_nor, d_inverter, d_buffer, d_dff, d_dlatch and d_pullup). The and-or cells become
two gates, inverted pins are marked with ~, every gate has a 20 ps delay, and every flop and latch
starts at 0, the state its reset gives. `rtl/netlist_xspice.py` writes the mapping from the Yosys
netlist (`make rtl`), fails on a cell it cannot map or a pin it leaves out, and has unit tests.
Every event of the logic is then solved inside ngspice.

With it, the column bench at tt decodes all 32 reads correctly (column.errors = 0, 97 cycles,
2,725 s, bench column, schematic), so row column_typical is met. A copy of the same deck with
`set xtrtol=7` stopped at 219 ns with a time step too small at IREF, so the bench keeps the trtol of
1 that XSPICE forces. The power-up bench still co-simulates the RTL through d_cosim, because its
flops are forced to a write through a define in the wrapper; it has no clock and reads no flag.
