Design review
=============

The plan of the column was reviewed before design work by reading and hand calculation against the
specification. Two further cases came from a second reading of the plan (R2), DR-8 to DR-17 and
DR-23 from runs of the first circuit at the typical, slow and fast corners, and DR-18 to DR-22 from
a review of the revised plan. Each finding below gives the failing case, its severity, the fix and
the test or run that covers it now. A status of *open* means the covering run does not exist yet or
misses its limit, and the item stands in ``signoff/pending``.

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
   * - DR-8
     - Every read held each bit line at VSS for about 1.8 ns and then recharged it through a clamp
       in weak inversion, so at release the data bit line of a 50 kohm cell was at 4 mV and the data
       and 3 RAP nodes differed by 1.4 mV for a 67 percent step in resistance.
     - high
     - No discharge to VSS in a read: a low-impedance VBL derived from a replica holds every bit
       line through the gate edges, the data bit line is held to 250 fF and the replica bit lines
       are built from the same kinds of devices.
     - Open. The legs still discharge the bit lines (BLD). A three-phase read with a VBL precharge
       source and the word line raised by the strobe put the four crossings of the trim bench at one
       code at tt, but misread 8 of 17 reads in the orders bench at tt, because the column switch's
       edge lifts the data bit line before the precharge can hold it, so it is not in the column
       yet. The read bench does not print the bit-line voltages at release yet, and the offset bench
       does not print the comparator gains yet.
   * - DR-9
     - At the slow process every cell decoded as 1111 and the trim sweep turned the missing
       crossings into code 15; the bisection went on with the measures of a failed step.
     - high
     - A read whose simulation fails, or whose outputs are not a thermometer code, gives no figure.
       The trim collection gives a corner no code when a crossing is missing and fails on a crossing
       outside codes 2 to 13.
     - Trim collection and its tests (known sweep, inner crossings in both orders, spare codes at
       both ends, missing, garbled and repeated crossings, a missing corner). The offset bisection
       gives no figure for a failed or unsettled read (DR-13). Open: the sense path itself still
       gives no crossing at 0.5 RP and 3 RAP at the slow process, and the trim sweep at sf fails its
       operating point.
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
   * - DR-11
     - The references are rppd resistors 6, 2, 2 and 1 um wide, so the unit's width bias and corner
       spread move each ratio differently.
     - medium
     - Every reference and trim segment from one rppd unit, in one common-centroid array.
     - Open. A reference column from one 200 ohm unit (1.5 by 0.89 um) with 2 percent steps at the
       grounded end was drawn and swept at 27 C: with the present legs its 3 RAP threshold moved by
       about 10 percent at tt, because the legs still recharge the bit lines inside development and
       the unit string carries its own substrate capacitance, so it waits for the three-phase read.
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
   * - DR-14
     - The write bench averaged the current from 320 to 390 ns into a 400 ns enable, while a write
       drives current for 30 ns.
     - medium
     - Measure in a two-cycle write as the column runs it: the mean and the minimum over the last 20
       ns of the 30 ns current window.
     - Open. Bench ``write`` still averages the current of a long enable. A bench of four back-to-
       back two-cycle writes, with the mean over 10 to 30 ns and the minimum printed beside it, was
       tried outside CI together with charge compensation on the write driver's reference line and a
       smaller source mirror: the means were 48.2 to 50.3 uA (normal) and 24.5 to 25.9 uA (weak) at
       the five corners into 5 and 10 kohm, and the lowest minimum 35.2 uA at fs into 10 kohm. With
       that driver the column bench at tt read the 0 cell of row 0 as L in the first read after each
       burst of writes, so neither is in the column yet.
   * - DR-15
     - 0.137 V across a good cell at tt and 0.140 V at fast, against 0.08 V, from the column-switch,
       isolation and word-line edges.
     - medium
     - The VBL precharge holds the lines through the edges; series devices sized for their current
       (about 4 and 8 um).
     - Bench ``read``, ``read.vmtj_v`` (row ``read_voltage`` at fast). Open: 0.263 V at tt and 0.271
       V at fast in the last CI run; the series devices are still 12 and 24 um.
   * - DR-16
     - The nodes were released 4.2 ns after sense enable and the comparators fired about 7.5 ns
       after it.
     - medium
     - The access budget of the plan: 0.8 ns of word line with the lines held, taps at 2.5 and 3.0
       ns, 1.2 ns of decision and decode.
     - Bench ``read``, ``read.access_ns`` (row ``access`` at slow). Open: 7.72 ns at tt in the last
       CI run, and the read bench did not finish at slow in 30 minutes.
   * - DR-17
     - 354 uA in continuous read at tt against 300 uA.
     - medium
     - Nothing of the write path draws from VDD outside a write; the read bench prints the current
       by consumer.
     - Bench ``read``, ``read.idd_ua`` at tt (row ``supply_current``). Open: 350.9 uA at tt in the
       last CI run, and the read bench does not print the current by consumer yet. A bias with the
       write and strobe lines split from its read line (DR-23) drew 44.6 uA from VDD at tt in its
       own bench (VBP diode 8.0, VBPC 2.0, VCLAMP replica 8.3, precharge-level chain 8.2, VPRE
       follower 16.1 and start-up pull 2.0 uA, schematic), and the read bench gave 361.7 uA with it
       outside CI.
   * - DR-18
     - With a common VBL the data bit line reaches its own level with a time constant of 1.6 to 2.1
       ns after release, so t3 sees about 0.74 mV per percent at a 3 ns tap and its offset rebuilds
       to 3.0 percent.
     - high
     - A settle phase with the sense nodes held after the word line rises; gain-boosted followers
       with their stability runs if the measured t3 gain stays below 1.2 mV per percent.
     - Open. The settle phase is part of the three-phase read of DR-8, which is not in the column
       yet. The comparator gains are not printed by the offset bench yet.
   * - DR-19
     - No common VBL can put every bit line within 2 mV of its own settled level, and separate VBLs
       break the same-start argument.
     - medium
     - One common VBL, matched precharge switches, and the data-to-reference residual at release as
       a line of the offset table.
     - Open, with DR-8.
   * - DR-20
     - After idle or a write the data bit line is at VSS when the read starts, so its lift to VBL
       and the gate kicks fall inside the word line's 0.8 ns.
     - high
     - Column switches, isolation and return devices and the VBL source turn on at the clock edge;
       the word line rises later from the strobe; the source is sized from the settling.
     - Open. The word line still rises at the clock edge with the column switches. A version of the
       logic that holds a read's word line until the strobe's wl_go (with a testbench check that no
       word line is up 1 ns after the edge of a read) was tried with the three-phase read of DR-8,
       where the orders bench at tt showed the column switch's edge still lifting the data bit line,
       so neither is in the column yet.
   * - DR-21
     - Restoring the references at the fast corner needs code 15.0 to 15.3 of a -12 to +10.5 percent
       range.
     - high
     - 2 percent steps from -14 to +16 percent, so codes 2 to 13 span -10 to +12 percent.
     - Open, with DR-11. The trim collection already fails on a crossing outside codes 2 to 13.
   * - DR-22
     - The read orders need at least 11 cycles, 12 to 18 CPU minutes of transistor logic at three
       corners.
     - medium
     - The read bench keeps the transistor logic but runs at most 8 cycles after start-up; the read
       orders run in a bench of their own with the logic on XSPICE gates.
     - Benches ``read`` (eight reads, about 1,000 to 1,265 s at tt) and ``orders`` (21 cycles, 734
       to 1,156 s), which print their cycle count and run time. The read bench is above its
       15-minute target.
   * - DR-23
     - VCLAMP and VPRE charged for 300 ns after power-up, IREF stepped between 0.858 and 0.904 V
       from one write to the next, and VCLAMP and VPRE moved 15 to 30 mV from read to read.
     - high
     - A stated power-up time; the write path's mirrors on a branch of their own; VCLAMP and VPRE
       recover within a cycle.
     - Open. The write driver's unit mirrors still hang on IREF beside the sense bias. A bias that
       splits the pin current by hv PMOS units into a read line, a write line (VBNW) and a strobe
       line (VBNS) was tried outside CI with a bench of its own: a write then moved only its own
       line (VBNW by 124 mV at tt, IREF, VBP and VBPC by 0.8, 0.4 and 1.5 mV), but the lines settled
       in 372 ns and VPRE still stepped by 44 mV from one cycle to the next. In the column bench at
       tt it read the 0 cell of row 0 as L in the first read after each burst of writes (2 of 32
       reads, with the present write driver and with one that compensates its reference line's
       charge), when VPRE and VCLAMP start about 20 and 12 mV above their level in the reads that
       follow, and with the present write driver the read bench at tt stopped at 588 ns (time step
       too small at IREF), so it is not in the column yet.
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
