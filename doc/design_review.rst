Design review
=============

The plan of the column was reviewed before design work by reading and hand calculation against the
specification. Two further cases came from a second reading of the plan (R2), DR-8 to DR-17 and
DR-23 from runs of the first circuit at the typical, slow and fast corners, DR-18 to DR-22 from a
review of the revised plan, and DR-24 to DR-30 from a review of the first circuit's read path.
DR-31 to DR-38 were found while the rebuilt read path was integrated, and change the plan where
their fix says so. Each finding below gives the failing case, its severity, the fix and the test
or run that covers it now. A status of *open* means the covering run does not exist yet or misses
its limit, and the item stands in ``signoff/pending``. Figures of CI runs are in the README; the
figures named here as hand runs come from the sense bench circuit (``benches/sense_bench.inc``)
run outside the configured benches, on the schematic.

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
       threshold within 2 percent of its reference); the replica legs copy the data path device for
       device, including a replica word line (DR-33). Figures in the README.
   * - DR-2
     - The cell current slewed an offset-sized mirror gate line, so an H read after a U read
       decoded as 1 for about 10 ns at the slow corner.
     - high
     - Matched-leg integrating sense: every leg has the same cascoded source on a static gate line
       held by MIM capacitors, and every node starts from the same precharge level.
     - Bench ``orders``, row ``read_orders``: reads in the orders U then H, H then U, L then U and
       H then 0 at tt, slow and fast, schematic, with the logic on XSPICE digital gates. In the
       configuration run 2 of 17 reads and holds missed at tt, 3 at fast and 7 at slow (open; the
       misses at tt were the reads right after a write, DR-36, and at slow the comparators are too
       slow, DR-24). The read bench runs the same first eight reads with the logic on transistors
       and decodes all eight at tt. The extracted
       core and the step bench per comparator are not built (open).
   * - DR-3
     - The offset budget left out the series resistance and the clamp compression; t0 came to 2.3
       to 2.5 percent sigma.
     - high
     - Series resistance held to 0.4 kohm, clamps on the replica gate line, node capacitance with a
       MIM share, offset table in resistance.
     - Bench ``offset``: ``rs_ohm`` at tt (row ``series_resistance``, 400 ohm) and the four offset rows,
       40 samples at tt. The 8u and 4u switches of DR-27 give about 990 ohm, so the series
       resistance row is open; the plan budgets 1 kohm and carries it in the offset table.
   * - DR-4
     - After W1 into the H cell the bit line kept about 2 V into the next read.
     - high
     - The last half cycle of every write holds both lines at VSS with the word line on, and every
       read first discharges every bit line (BLD) before the clamps charge them.
     - Bench ``orders``: a read of the P cell on the next row right after W1 into the H cell, and a
       read of the weak cell right after a second W1 into the H cell. Both read as L at tt and at
       fast, and as H at slow, in the orders bench (open); every other read of that bench decodes
       at tt and at fast.
   * - DR-5
     - Read and write polarity were stated twice with opposite signs.
     - medium
     - One convention: current from BL to SL writes 0, W0 drives BL, W1 drives SL, reads flow from
       BL to SL.
     - Bench ``column``: DOUT of every cell after the checkerboard write (row ``column_typical`` at tt,
       ``classification`` at every corner); the bench also writes the comparator outputs and the
       cell states. Figures in the README. Repeated reads of the weak cell at slow are not run yet
       (open).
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
     - The column, orders and read benches print ``cycles``, ``run_s`` and ``run_s_per_cycle``; their
       figures and the wall time of the last CI run are in the README. The rebuilt sense core is
       about twice the size of the first (ten comparators, 256 rppd units in the reference column),
       so every bench costs more per cycle (open against the 25-minute column target).
   * - DR-8
     - Every read held each bit line at VSS for about 1.8 ns and then recharged it through a clamp
       in weak inversion, so at release the data bit line of a 50 kohm cell was at 4 mV and the data
       and 3 RAP nodes differed by 1.4 mV for a 67 percent step in resistance.
     - high
     - No discharge to VSS in a read: a low-impedance VBL derived from a replica holds every bit
       line through the gate edges, the data bit line is held to 250 fF and the replica bit lines
       are built from the same kinds of devices.
     - Partly fixed. The legs no longer discharge the bit lines: a VBL source holds every bit line
       through each leg's 8 um precharge switch from the clock edge until about 0.5 ns after the
       replica word line is up, and the data bit line is 225 to 231 fF, matched by its replicas
       within 0.07 percent at tt (bench ``bitline``, row ``bitline_ratio``). The bit lines still
       settle through the clamps after release (DR-32).
   * - DR-9
     - At the slow process every cell decoded as 1111 and the trim sweep turned the missing
       crossings into code 15; the bisection went on with the measures of a failed step.
     - high
     - A read whose simulation fails, or whose outputs are not a thermometer code, gives no figure.
       The trim collection gives a corner no code when a crossing is missing and fails on a crossing
       outside codes 2 to 13.
     - Fixed in the benches: a trim or offset read whose comparators did not all decide (LD) or whose
       outputs are not a thermometer code gives no figure, and the trim sweep now crosses at every
       process corner (``trim/codes.csv``). The sf operating point needed a transient fallback
       (design note on the sense benches' operating point).
   * - DR-10
     - The co-simulated column bench stalled at its first clock edge and ran past 82 CPU minutes,
       because d_cosim with Icarus stalls on an output port wider than 32 bits.
     - high
     - The wrapper's outputs are two ports of 16 and 31 bits. The RTL takes its pins straight from
       the vector source, because a clock edge through an adc_bridge was lost in a rejected time
       step.
     - Bench ``column`` simulates column_control's gate netlist on XSPICE digital gates
       (``rtl/netlist_xspice.py``), with bridges at 20 ps (DR-34). Figures in the README.
   * - DR-11
     - The references are rppd resistors 6, 2, 2 and 1 um wide, so the unit's width bias and corner
       spread move each ratio differently.
     - medium
     - Every reference and trim segment from one rppd unit, in one common-centroid array.
     - Fixed: every reference and trim segment is one rppd unit of 1 by 1.25 um, written by
       ``xschem/ref_column.py``. The sweep at 27 C and 1.2 V crosses within codes 2 to 13 at every
       process corner (``make trim``, ``trim/codes.csv``). The common-centroid layout is not drawn
       (open).
   * - DR-12
     - BLC floated at -0.41 V while idle, and the power-up bench saw the forced word line share the
       charge of floating bit and source lines through the cell.
     - medium
     - A line keeper holds BLC and SLC at VSS unless a read or write enables them, from a level
       shifter that powers up in the idle state, and a column keeper holds every unselected
       column's lines at VSS.
     - Bench ``powerup`` at tt, both supply orders: cell and driver current under 1 nA once both
       supplies are up (rows ``powerup_cell_current`` and ``powerup_driver_current`` met). The
       column's VDDH current is 6.5 uA there (row ``powerup_vddh_current`` open), most of it the
       bias's feed of the VPRE follower's gate from VDDH.
   * - DR-13
     - The bisection ran 4 steps inside plus or minus 8 percent and reported the bracket for a
       threshold that never left it, and it read the comparators before they had decided.
     - medium
     - Six steps (0.25 percent), a read of any bracket edge that never moved, no figure for a
       threshold outside its bracket or for any failed, unsettled or out-of-order read, and the
       outputs read 11.9 ns after the start, before the sense window closes.
     - The bisection runs on a grid of 16 cells of 1 percent over plus or minus 8 percent, reads after
       the window has closed and checks that LD rose inside it, and gives no figure for a threshold
       outside its bracket. The comparator is a plain StrongARM with 2u/0.26u inputs, below the
       offset budget (DR-25, open).
   * - DR-14
     - A write bench averaging late in a 400 ns enable hid currents up to 60.5 uA in a 30 ns drive.
     - medium
     - Bench in the column's write sequence. Smaller unit sinks and mirror, fast enable.
     - Bench ``write``, write rows: met.
   * - DR-15
     - 0.137 V across a good cell at tt and 0.140 V at fast, against 0.08 V, from the column-switch,
       isolation and word-line edges.
     - medium
     - The VBL precharge holds the lines through the edges; series devices sized for their current
       (about 4 and 8 um).
     - Partly fixed: column switch 8u, isolation 8u and access device 4u, with dummies and gate
       resistors, and the word line raised by the strobe after the precharge holds the lines.
       Bench ``bitline`` put 92 to 139 mV across the addressed cell for about 0.1 ns from the word
       line's own edge (open, row ``read_voltage``).
   * - DR-16
     - The nodes were released 4.2 ns after sense enable and the comparators fired about 7.5 ns
       after it.
     - medium
     - The access budget of the plan: 0.8 ns of word line with the lines held, taps at 2.5 and 3.0
       ns, 1.2 ns of decision and decode.
     - Bench ``read`` at slow, row ``access``. The strobe takes about 1.4 to 2 times as long at slow
       as at tt, and a hand run at slow with the bias settled put LD 6.8 ns after the word line
       (open).
   * - DR-17
     - 354 uA in continuous read at tt against 300 uA.
     - medium
     - Nothing of the write path draws from VDD outside a write; the read bench prints the current
       by consumer.
     - Bench ``read`` at tt, row ``supply_current`` (figure in the README).
   * - DR-18
     - With a common VBL the data bit line reaches its own level with a time constant of 1.6 to 2.1
       ns after release, so t3 sees about 0.74 mV per percent at a 3 ns tap and its offset rebuilds
       to 3.0 percent.
     - high
     - A settle phase with the sense nodes held after the word line rises; gain-boosted followers
       with their stability runs if the measured t3 gain stays below 1.2 mV per percent.
     - Partly fixed: a settle phase of about 0.8 ns at tt with the sense nodes held after the bit
       lines are released. The measured gain is about 1.5 mV per percent at 1.3 RP (hand run, tt).
       The gain-boosted follower is not built (DR-32).
   * - DR-19
     - No common VBL can put every bit line within 2 mV of its own settled level, and separate VBLs
       break the same-start argument.
     - medium
     - One common VBL, matched precharge switches, and the data-to-reference residual at release as
       a line of the offset table.
     - One common VBL from the VBL source, matched 8 um precharge switches in every leg. The residual
       at release between the data and the 8 kohm reference line was under 1 mV in a hand run at tt.
   * - DR-20
     - After idle or a write the data bit line is at VSS when the read starts, so its lift to VBL
       and the gate kicks fall inside the word line's 0.8 ns.
     - high
     - Column switches, isolation and return devices and the VBL source turn on at the clock edge;
       the word line rises later from the strobe; the source is sized from the settling.
     - Fixed: the column switches, isolation and return devices and the VBL source turn on at the
       clock edge; column_control holds a read's word line until wl_go from the strobe (RTL and
       gate-level testbench check that no word line is up 1.0 ns after a read's edge, 4 seeds each);
       the bit lines are held until the word line has risen. Bench ``bitline``, row
       ``bitline_start``.
   * - DR-21
     - Restoring the references at the fast corner needs code 15.0 to 15.3 of a -12 to +10.5 percent
       range.
     - high
     - 2 percent steps from -14 to +16 percent, so codes 2 to 13 span -10 to +12 percent.
     - Fixed: 16 steps of 2 percent from -14 to +16 percent; the trim collection fails on a crossing
       outside codes 2 to 13, and none lies outside at any process corner.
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
     - Fixed as planned with a change: the write driver mirrors the IREF pin's own five-unit diode, and
       the sense bias takes 2 uA from one unit of it into a master of its own, so a write moves the
       sense lines only through that unit, and the write rows are met in bench ``write``. The bias
       settles within about 1 us of the supplies at slow (hand run), which the column benches wait
       for.
   * - DR-24
     - The StrongARM's PMOS inputs sat at the sense-node level and did not decide at slow; an
       undecided comparator left its SR latch at the previous read.
     - high
     - Each comparator couples its sense nodes through 10 fF MIM capacitors into the StrongARM,
       whose gates are reset to one VR level near 0.3 V; the latches load only when all four
       comparators have decided (LD), and every bench checks LD before it reads.
     - Bench ``comparator``: 1 mV decides with the right sign at every corner but slow (0 wrong at
       tt), in 1.0 ns at tt and 1.6 to 2.3 ns at slow against 0.6 ns (row ``comparator_decision``
       open, ``comparator_sign`` open at slow). Decoder check of LD in the column, orders and read
       benches (``benches/decode.py`` and its tests). The preamplifier of the plan was built and set
       aside (design note on the preamplifier comparator).
   * - DR-25
     - Comparator offset at least 3.8 mV against 1.0 mV in the offset table.
     - high
     - A preamplifier with input offset storage was tried: 2.76 mV sigma over 40 samples, 88 uA and
       wrong signs at slow. The column uses the coupled StrongARM.
     - Open. Bench ``offset``, 40 samples at tt (figures in the README).
   * - DR-26
     - Sense nodes carried 100 to 125 fF against 55 fF.
     - high
     - NMOS cascode between clamp and node, 20 fF node MIM, comparator branches of about 2.5 fF.
     - Bench ``leg``: 49.8 to 52.9 fF over the five corners with four 5 fF branch loads (met).
   * - DR-27
     - The 24u, 20u and 12u high-voltage switches put 0.26 V across the cell.
     - high
     - Column switch and isolation 8u, access 4u, dummies on the switched lines, gate resistors,
       and the word line raised by the strobe.
     - Bench ``read`` at fast, row ``read_voltage`` (open, DR-15).
   * - DR-28
     - Replica bit lines were mostly MIM, so the data-to-replica ratio moved by 2 to 3 percent.
     - medium
     - Replica lines from the data line's own devices with 1.2 um of MIM for fine matching.
     - Bench ``bitline``, row ``bitline_ratio``: 0.07 to 0.40 percent at tt, slow and fast (met).
   * - DR-29
     - VBPC sat only 58 to 75 mV below VBP, and IR was dumped to VSS for the whole cycle.
     - medium
     - VBPC 0.29 to 0.41 V below VBP; IR switched at its cascode gate.
     - Bench ``leg``, rows ``leg_source_margin_*``: positive at every corner (23 mV at the top of the
       node range at fs).
   * - DR-30
     - The read bench ramped its supplies from zero and spent its time-out in the ramp at slow.
     - medium
     - The column, orders and read benches start with full supplies and every node at VSS (uic),
       and read after the bias has settled (1.1 us).
     - Bench ``read`` at slow finishes (figure in the README).
   * - DR-31
     - The VBL source's followers and the clamps' own sources kicked VCLAMP by 70 mV at the read
       start, so all five legs drew several microamperes more than their cells.
     - high
     - The VBL source takes its gate level through an rppd and a 1.5 pF MIM of its own, and a 2 uA
       keeper holds VBL near its read level while idle.
     - Hand run at tt: VCLAMP moves by 15 to 24 mV (design note on the VCLAMP kick).
   * - DR-32
     - Each bit line settles from VBL to its own level with a time constant of 1 to 3 ns, and the
       charge difference between two legs, about C n UT ln(R2/R1), outweighs the current difference
       for about 3 ns, so far-apart comparisons invert early in the development.
     - high
     - A settle phase and a development long enough to pass the crossover; a gain-boosted clamp
       would remove the term but needs about 150 uA a leg for its own loop at these currents.
     - Benches ``column`` and ``orders`` (open at slow, where the read does not fit the half cycle;
       design note on bit-line crossover).
   * - DR-33
     - The replica access devices were always on, so only the data bit line took the word line's
       edge: an 8 kohm cell read 12.9 mV above the 8 kohm reference, and every threshold came out 8
       to 16 percent low.
     - high
     - A replica word line from wl_go drives the replica access devices; the bit lines are held
       about 0.5 ns after it is up.
     - Hand run at tt: 0.8 mV; trim sweep crossings within codes 2 to 13 (design note on the
       replica word line).
   * - DR-34
     - The column benches' adc_bridges took their default 1 ns, so a read's word line rose after the
       bit lines had been released.
     - high
     - Bridges at 20 ps.
     - Bench ``orders`` at tt: 15 of 17 reads right in the configuration run, both misses the read
       right after a write (DR-36); design note on the bridge delay.
   * - DR-35
     - The first reads of the column benches came before the sense bias had settled at slow.
     - medium
     - The column benches read from 1.1 us on; the datasheet states the power-up time.
     - Benches ``column``, ``orders`` and ``read``.
   * - DR-36
     - The first read after a write misread a P cell as L (column bench at tt and fs, orders bench
       at tt and fast): the write driver's pull-downs stayed on for about 3 ns into the read and
       held BLC near VSS through the bit-line hold and release.
     - high
     - Each pull-down gate stage takes the level shifter's fast-falling p_h through a small
       inverter instead of p_l, which rises only through the shifter's weak PMOS. The gates fall
       to 0 within 0.5 ns of the discharge enable.
     - A short deck cut from the column bench at tt (two writes, three reads): every read right
       (design note on the read right after a write); bench ``write`` at five corners still met;
       benches ``column`` and ``orders`` at tt after the fix (README).
   * - DR-37
     - The replica bit lines floated up to about 0.30 V while idle and during writes, while the
       data line was held at VSS, so a read after idle or writes started from other line voltages
       than a read after a read.
     - medium
     - The replica lines and their source-side copies take the line keeper's gate (KEEP) on
       their keeper-junction copies, so all five lines sit at VSS while idle.
     - Bench ``bitline`` at five corners after the change: ratio 0.07 to 0.40 percent (met);
       bit line to VBL at the word line 12.0 mV at tt and 24.7 mV at slow (row ``bitline_start``,
       open).
   * - DR-38
     - At slow every read after the first of a burst misdecoded (P as L, AP as H, or undecided):
       the low-voltage PMOS precharge and idle devices had only VPRE as gate drive, passed about
       1.6 uA at ss and -40 C, and left the sense nodes at 0.10 to 0.12 V when AZ fell.
     - high
     - One thick-oxide NMOS a leg, its gate at VDDH, precharges and holds the node (PRE high while
       idle and through the settle phase); a driver in the sense core releases it from PRE's own
       inverter, about 0.3 ns after AZ at slow.
     - A six-read column deck at slow and a two-read sense deck at slow (design note on the
       precharge drive); in the CI run bench ``column`` misclassified 0 of 32 at every corner (row
       ``classification`` met on the schematic) and bench ``orders`` missed 0 of 17 at tt, slow
       and fast. The read bench at slow (logic on transistors) still leaves 7 of 8 reads undecided
       inside the window (DR-24, row ``access`` open). The one-cell sense bench reads once from an
       operating point and cannot show this fault; the column bench covers back-to-back reads.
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
     - Every reference node carries one real comparator input and three inputs of six dummy
       comparators between reference nodes, all fired by one tap, so every node carries four equal
       inputs and the same kickback. Sense nodes are 49.8 to 52.9 fF (bench ``leg``, rows
       ``leg_node_capacitance``).