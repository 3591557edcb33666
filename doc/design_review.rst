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
       threshold within 2 percent of its reference). Status in the results table of the README.
   * - DR-2
     - The cell current slewed an offset-sized mirror gate line, so an H read after a U read
       decoded as 1 for about 10 ns at the slow corner.
     - high
     - Matched-leg integrating sense: every leg has the same cascoded source on a static gate line
       held by MIM capacitors, and every node starts from the same precharge level.
     - Bench ``read``, row ``read_orders``: reads in the orders U then H, H then U, L then U and H
       then 0 at tt, slow and fast, schematic. All 12 reads decode at tt; at fast the H cell reads
       as 1. The extracted core and the step bench per comparator are
       not built (open).
   * - DR-3
     - The offset budget left out the series resistance and the clamp compression; t0 came to 2.3
       to 2.5 percent sigma.
     - high
     - Series resistance held to 0.4 kohm, clamps on the replica gate line, node capacitance with a
       MIM share, offset table in resistance.
     - Bench ``offset``: ``rs_ohm`` from the settled read at tt (row ``series_resistance``, 362
       ohm in the first CI sample), and the four offset rows, 40 samples at tt. The clamps are 20 um2, not the planned 150 um2, and
       the comparator inputs 1 um2, so the offset rows are open.
   * - DR-4
     - After W1 into the H cell the bit line kept about 2 V into the next read.
     - high
     - The last half cycle of every write holds both lines at VSS with the word line on, and every
       read first discharges every bit line (BLD) before the clamps charge them.
     - Bench ``read``: a read of the P cell on the next row right after W1 into the H cell,
       decoded and with the cell voltage in ``vmtj_v``. The same after W1 into a good AP cell, and
       the weak cell on the next row at fast and slow, are not run yet (open).
   * - DR-5
     - Read and write polarity were stated twice with opposite signs.
     - medium
     - One convention: current from BL to SL writes 0, W0 drives BL, W1 drives SL, reads flow from
       BL to SL.
     - Bench ``column`` at tt: DOUT of every cell after the checkerboard write (row
       ``column_typical``), open because the bench runs past its CI limit. The read bench at tt
       decodes a 0 and a 1 cell correctly. Repeated reads of the weak cell at slow are not run yet
       (open).
   * - DR-6
     - Without a reset pin the enable flops come up as a write in one power-up of four, and the
       driver sends 50 uA into the addressed cell.
     - medium
     - Write current and sense legs are enabled only while the live pin is high as well as the
       register. Level shifters power up low.
     - Bench ``write``, row ``write_idle`` (driver current with idle inputs). The power-up bench
       with the flops forced to a write in both supply orders is not built (open). The word-line
       driver follows VDDH up to about 1 V, and a VDDH ramp faster than 300 ns gives a glitch on
       the word line (write-path notes).
   * - DR-7
     - The column bench was budgeted at 15 CPU minutes, against 19 to 43 minutes at the read
       bench's rate.
     - medium
     - CPU time measured per cycle; the column bench co-simulates column_control from its RTL
       behind kit buffers; the read bench keeps the transistor logic.
     - CPU figures in the README: the synthesised logic costs about 66 CPU seconds a cycle, the
       read bench about 3 CPU minutes a cycle with it, and the co-simulated column bench more than
       50 CPU seconds a cycle (more than 82 CPU minutes for 97 cycles). Open: far above the
       targets.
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
