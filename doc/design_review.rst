Design review
=============

The plan of the column was reviewed before design work by reading and hand calculation against the
specification. Two further cases came from a second reading of the plan. Each finding below gives
the failing case, its severity, the fix and the test or run that covers it now. A status of *open*
means the covering run does not exist yet or misses its limit, and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR-1
     - With the write driver off in a read, nothing returns the source line and every cell reads H.
       With its pull-down as the return, 4.35 kohm sits in the data path only and a P cell reads 1.
     - high
     - Wide sg13_hv read return device on the common source line, on in every read. Column
       switches, access device and return are replicated in every reference leg and in the VCLAMP
       replica. The data leg carries a trim-switch dummy.
     - Threshold bisection, bench ``offset``, rows ``threshold_*`` at tt and fast (every trimmed
       threshold within 2 percent of its reference). At tt with code 8 and no mismatch the four
       thresholds sit at -0.12, +0.38, +0.38 and +1.88 percent (schematic), with the keepers'
       junctions copied on every replica bit line (design note on reference keeper junctions).
       The fast corner is open and stands in the results table of the README.
   * - DR-2
     - The cell current slewed an offset-sized mirror gate line, so an H read after a U read
       decoded as 1 for about 10 ns at the slow corner.
     - high
     - Matched-leg integrating sense: every leg has the same cascoded source on a static gate line
       held by MIM capacitors, and every node starts from the same precharge level.
     - Bench ``orders``, row ``read_orders``: reads in the orders U then H, H then U, L then U and
       H then 0 at tt, slow and fast, schematic, with the logic on XSPICE digital gates. All 17
       reads and holds decode at tt and at fast; at slow 12 of 17 miss, because the slow corner
       runs with a trim code that centres no threshold (open). The read bench runs the same
       first eight reads with the logic on transistors and decodes all eight at tt. The extracted
       core and the step bench per comparator are not built (open).
   * - DR-3
     - The offset budget left out the series resistance and the clamp compression; t0 came to 2.3
       to 2.5 percent sigma.
     - high
     - Series resistance held to 0.4 kohm, clamps on the replica gate line, node capacitance with a
       MIM share, offset table in resistance.
     - Bench ``offset``: ``rs_ohm`` from the settled read at tt (row ``series_resistance``, 362.6
       ohm with no mismatch), and the four offset rows, 40 samples at tt in CI. The clamps are 20
       um2, not the planned 150 um2, the comparator inputs 1 um2, and the 3 RAP comparator sees
       0.14 mV per percent, so the offset rows are open.
   * - DR-4
     - After W1 into the H cell the bit line kept about 2 V into the next read.
     - high
     - The last half cycle of every write holds both lines at VSS with the word line on, and every
       read first discharges every bit line (BLD) before the clamps charge them.
     - Bench ``orders``: a read of the P cell on the next row right after W1 into the H cell, and
       a read of the weak cell right after a second W1 into the H cell, both decoded correctly at
       tt. The cell voltage after a write is no longer in ``vmtj_v``, because the read bench now
       runs reads only. The same after W1 into a good AP cell is not run yet (open).
   * - DR-5
     - Read and write polarity were stated twice with opposite signs.
     - medium
     - One convention: current from BL to SL writes 0, W0 drives BL, W1 drives SL, reads flow from
       BL to SL.
     - Bench ``column`` at tt: DOUT of every cell after the checkerboard write (row
       ``column_typical``), with column_control's gate netlist on XSPICE digital gates: all 32
       reads decode correctly at tt, so ``column_typical`` is met on the schematic. The bench
       also writes the comparator outputs and the cell states: every write of the checkerboard
       landed and the weak write flipped only the weak cell. Repeated reads of the weak cell at
       slow are not run yet (open).
   * - DR-6
     - Without a reset pin the enable flops come up as a write in one power-up of four, and the
       driver sends 50 uA into the addressed cell.
     - medium
     - Write current and sense legs are enabled only while the live pin is high as well as the
       register. Level shifters power up low.
     - Bench ``powerup``: flops forced to a write of 1 at row 3, column 0, pins idle, CLK stopped,
       IREF applied, VDD first and VDDH first (rows ``powerup_*`` at tt). Once both supplies are
       up, the write driver carries under 1 nA and the cell under 1 nA, and the cell stays in P.
       The forced word line and column switch rising together put a transient of up to 20 uA for
       about 3 ns through the cell, the same gate-edge charge that every read sees. Bench
       ``write``, row ``write_idle``, holds the driver's idle current at every corner. The
       word-line driver follows VDDH up to about 1 V, and a VDDH ramp faster than 300 ns gives a
       glitch on the word line (write-path notes).
   * - DR-7
     - The column bench was budgeted at 15 CPU minutes, against 19 to 43 minutes at the read
       bench's rate.
     - medium
     - CPU time measured per cycle; the column bench simulates column_control's gate netlist on
       XSPICE digital gates behind kit buffers; the read bench keeps the transistor logic.
     - The column and read benches print ``cycles``, ``run_s`` and ``run_s_per_cycle`` from the
       ngspice run time. The column bench took 2,725 s for 97 cycles at tt (28.1 s a cycle, 64
       write cycles and 33 read and idle cycles) and the offset bench about 500 s a sample. A read
       cycle with the logic on transistors costs about 206 CPU s at trtol 1 and 120 to 140 CPU s
       at xtrtol 7, which the read bench now uses (design note on read bench time). In the column
       bench at tt the 64 write cycles hold 13,604 of the 29,626 accepted time points and the 32
       read cycles 15,627, so at an even cost per point a write cycle and a
       read cycle cost about 22 and 51 CPU s in the CI run's 3,116 s (estimate from the points in that
       run's column.trace; 20 and 45 s when the same count is scaled to the 2,725 s run). The same column bench
       with ``xtrtol`` 7 in place of the forced trtol of 1 stopped at 219 ns (time step too
       small at IREF), so trtol stays at 1. Open: the column bench is above its 25-minute target.
   * - DR-10
     - The co-simulated column bench stalled at its first clock edge and ran past 82 CPU minutes,
       because d_cosim with Icarus stalls on an output port wider than 32 bits.
     - high
     - The wrapper's outputs are two ports of 16 and 31 bits. The RTL takes its pins straight from
       the vector source, because a clock edge through an adc_bridge was lost in a rejected time
       step.
     - Bench ``column`` at tt runs to its end. d_cosim still dropped flag outputs, so the bench
       now simulates column_control's synthesised netlist mapped onto XSPICE digital gates
       (``rtl/netlist_xspice.py``, with its unit tests), which keeps every event inside ngspice.
       Row ``column_typical`` is met at tt (0 of 32 reads misclassified, 2,725 s), design note on
       co-simulation events.
   * - DR-12
     - BLC floated at -0.41 V while idle, and the power-up bench saw the forced word line share the
       charge of floating bit and source lines through the cell.
     - medium
     - A line keeper holds BLC and SLC at VSS unless a read or write enables them, from a level
       shifter that powers up in the idle state, and a column keeper holds every unselected
       column's lines at VSS.
     - Bench ``powerup`` at tt, both supply orders: cell current under 1 nA once both supplies
       are up. BLC and SLC printed by the read bench are not built yet (open).
   * - DR-13
     - The bisection ran 4 steps inside plus or minus 8 percent and reported the bracket for a
       threshold that never left it, and it read the comparators before they had decided.
     - medium
     - Six steps (0.25 percent), a read of any bracket edge that never moved, no figure for a
       threshold outside its bracket or for any failed, unsettled or out-of-order read, and the
       outputs read 11.9 ns after the start, before the sense window closes.
     - Bench ``offset`` at tt (no mismatch and 40 samples in CI). The clamp and comparator sizes
       are still below the plan (open).
   * - R2-1
     - Pins that change just after the rising edge cut a read off when the live pin falls, and
       shorten a two-cycle write, so the discharge half cycle is lost.
     - high
     - The pins change on the falling edge of CLK, half a cycle before the rising edge that samples
       them. Word lines, column switches and the discharge follow the registered enable; only the
       write current and the sense enable take the live pin as well.
     - Benches ``column`` and ``read`` drive the pins on the falling edge. A run with pins
       changing on the rising edge, and the BIST model timing, are not built (open).
   * - R2-2
     - Four comparator inputs on the data node against one on each reference node break the node
       capacitance budget and the matching of the legs.
     - high
     - Every reference node carries three dummy sampling branches, so every node sees four equal
       inputs, and sampling switches keep the kickback off the nodes. The node capacitance is
       about 110 fF against the 65 fF budget; buffers ahead of the comparators are not built.
     - Threshold bisection (bench ``offset``) shows the legs matched; the access and offset rows
       stay open.
