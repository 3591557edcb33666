// column control testbench

`timescale 1ns / 10ps

module column_control_tb;

  localparam int ENABLES = 39;
  localparam int WARMUP = 3;
  localparam int RANDOM_CYCLES = 400;

  logic        clk = 1'b0;
  logic [3:0]  ra = '0;
  logic [3:0]  ca = '0;
  logic        re = 1'b0;
  logic        w0 = 1'b0;
  logic        w1 = 1'b0;
  logic        ww = 1'b0;
  logic [3:0]  trim = '0;
  logic [3:0]  cmp = '0;
  logic        wl_go = 1'b0;
  wire  [15:0] wl_en;
  wire  [15:0] cs_en;
  wire         iso_en;
  wire         ret_en;
  wire         sense_en;
  wire         wr0_on;
  wire         wr1_on;
  wire         wr_weak;
  wire         wr_dis;
  wire  [3:0]  trim_q;
  wire         dout;
  wire         fl;
  wire         fu;
  wire         fh;

  column_control dut (.*);

  // Model the strobe
  // wl_go follows sense_en, late on the rising edge as the strobe's word-line tap and
  // early on the falling edge.
  localparam realtime WL_GO_DELAY = 1.2;
  always @(sense_en) begin
    if (sense_en) wl_go <= #(WL_GO_DELAY) 1'b1;
    else wl_go <= #0.1 1'b0;
  end


  // Count every enable transition
  wire [ENABLES-1:0] enables = {wl_en, cs_en, iso_en, ret_en, sense_en, wr0_on, wr1_on, wr_weak, wr_dis};
  int changes [ENABLES];

  for (genvar bit_index = 0; bit_index < ENABLES; bit_index++) begin : count
    always @(enables[bit_index]) changes[bit_index]++;
  end

  // Reference state
  typedef enum {IDLE, READ, PHASE1, PHASE2} cycle_t;
  cycle_t      kind = IDLE;
  int          row = 0;
  int          col = 0;
  bit          data = 0;
  bit          weak_write = 0;
  logic [3:0]  trim_expected = '0;
  int          cycle = 0;
  int          seed = 1;
  int          failures = 0;
  int          checks = 0;
  logic [ENABLES-1:0] previous_expected;
  bit          counting = 0;

  // Check that a read's word line waits for wl_go
  always @(posedge sense_en) begin
    #(WL_GO_DELAY - 0.2);
    if (|wl_en && kind == READ) fail($sformatf("word line up %0.1f ns after the read's edge, before wl_go",
                                               WL_GO_DELAY - 0.2));
  end

  function automatic string name_of(int index);
    if (index >= 23) return $sformatf("wl_en[%0d]", index - 23);
    if (index >= 7) return $sformatf("cs_en[%0d]", index - 7);
    case (index)
      6: return "iso_en";
      5: return "ret_en";
      4: return "sense_en";
      3: return "wr0_on";
      2: return "wr1_on";
      1: return "wr_weak";
      0: return "wr_dis";
      default: return "?";
    endcase
  endfunction

  // A read of the row that the write before it held drops its word line until wl_go, so
  // that line changes twice in the read's high half.
  function automatic logic [ENABLES-1:0] expected_enables(bit high_half);
    logic [15:0] lines;
    logic [15:0] switches;
    logic iso, sense, on0, on1, weak_on, dis;
    lines = '0; switches = '0;
    iso = 0; sense = 0; on0 = 0; on1 = 0; weak_on = 0; dis = 0;
    case (kind)
      READ: if (high_half) begin
        lines[row] = 1; switches[col] = 1; iso = 1; sense = re;
      end
      PHASE1: begin
        lines[row] = 1; switches[col] = 1; weak_on = weak_write;
        on0 = !data && w0;
        on1 = data && w1;
      end
      PHASE2: begin
        lines[row] = 1; switches[col] = 1; weak_on = weak_write;
        on0 = high_half && !data && w0;
        on1 = high_half && data && w1;
        dis = !high_half;
      end
      default: ;
    endcase
    return {lines, switches, iso, iso, sense, on0, on1, weak_on, dis};
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= 20) $display("FAIL %0t cycle %0d: %s", $realtime, cycle, message);
  endtask

  // Check just before every edge
  task automatic checkpoint();
    logic [ENABLES-1:0] expected;
    logic [ENABLES-1:0] actual;
    bit high_half;
    high_half = clk;
    actual = enables;
    checks++;

    if (cycle >= 1 && ^{enables, trim_q, dout, fl, fu, fh} === 1'bx)
      fail($sformatf("unknown output, enables %b trim_q %b cmp flags %b",
                     enables, trim_q, {dout, fl, fu, fh}));

    if (cycle >= 1 && (wr0_on || wr1_on || sense_en) && !(w0 || w1 || re))
      fail("current or sense enable with idle pins");

    if (cycle > WARMUP) begin
      expected = expected_enables(high_half);
      for (int index = 0; index < ENABLES; index++) begin
        if (actual[index] !== expected[index])
          fail($sformatf("%s is %b, expected %b (%s half)", name_of(index), actual[index],
                         expected[index], high_half ? "high" : "low"));
        else if (counting && changes[index] != (expected[index] != previous_expected[index])
                 && !(index >= 23 && kind == READ && high_half && previous_expected[index]
                      && changes[index] == 2))
          fail($sformatf("%s changed %0d times in the %s half", name_of(index), changes[index],
                         high_half ? "high" : "low"));
      end
      if (trim_q !== trim_expected) fail($sformatf("trim_q %b, expected %b", trim_q, trim_expected));
      previous_expected = expected;
      counting = 1;
    end
    for (int index = 0; index < ENABLES; index++) changes[index] = 0;
  endtask

  // Check the comparator decode
  function automatic logic [3:0] expected_flags(logic [3:0] value);
    case (value)
      4'b0000: return 4'b0100;
      4'b0001: return 4'b0000;
      4'b0011: return 4'b0010;
      4'b0111: return 4'b1000;
      4'b1111: return 4'b1001;
      default: return {value[2], 3'b010};
    endcase
  endfunction

  task automatic check_flags();
    if ({dout, fl, fu, fh} !== expected_flags(cmp))
      fail($sformatf("cmp %b gives dout fl fu fh %b, expected %b", cmp, {dout, fl, fu, fh},
                     expected_flags(cmp)));
  endtask

  // Advance the reference at every rising edge
  always @(posedge clk) begin
    cycle++;
    trim_expected = trim;
    if (kind == PHASE1) kind = PHASE2;
    else if (re && !w0 && !w1) begin
      kind = READ; row = ra; col = ca;
    end else if (!re && (w0 != w1)) begin
      kind = PHASE1; data = w1; weak_write = ww; row = ra; col = ca;
    end else kind = IDLE;
  end

  // Drive the pins on the falling edge
  task automatic next_cycle(logic read, logic write0, logic write1, logic weak_pin,
                            logic [3:0] row_pin, logic [3:0] col_pin);
    re = read; w0 = write0; w1 = write1; ww = weak_pin; ra = row_pin; ca = col_pin;
    trim = $random(seed);
    #3 cmp = $random(seed);
    #1 check_flags();
    @(negedge clk);
  endtask

  task automatic idle();
    next_cycle(0, 0, 0, $random(seed), $random(seed), $random(seed));
  endtask

  task automatic read(int row_pin, int col_pin);
    next_cycle(1, 0, 0, $random(seed), row_pin, col_pin);
  endtask

  task automatic write(bit value, bit weak_pin, int row_pin, int col_pin, int cycles = 2);
    repeat (cycles) next_cycle(0, !value, value, weak_pin, row_pin, col_pin);
  endtask

  // Force a random power-up state until the first edge has passed
  logic [15:0] power_row;
  logic [15:0] power_col;
  logic [3:0]  power_row_addr;
  logic [3:0]  power_col_addr;
  logic [3:0]  power_trim;
  logic [3:0]  power_state;

  task automatic power_up();
    power_row = $random(seed);
    power_col = $random(seed);
    power_row_addr = $random(seed);
    power_col_addr = $random(seed);
    power_trim = $random(seed);
    power_state = $random(seed);
    $display("column_control_tb: power-up state %b rows %h columns %h", power_state, power_row, power_col);
    force dut.write0_q = power_state[0];
    force dut.write1_q = power_state[1];
    force dut.phase2_q = power_state[2];
    force dut.row_addr_q = power_row_addr;
    force dut.col_addr_q = power_col_addr;
    force dut.row_q = power_row;
    force dut.col_q = power_col;
    force dut.trim_q = power_trim;
`ifdef GATE
    force dut.wr_weak = power_state[3];
`else
    force dut.weak_q = power_state[3];
`endif
    @(posedge clk);
    #1;
    release dut.write0_q;
    release dut.write1_q;
    release dut.phase2_q;
    release dut.row_addr_q;
    release dut.col_addr_q;
    release dut.row_q;
    release dut.col_q;
    release dut.trim_q;
`ifdef GATE
    release dut.wr_weak;
`else
    release dut.weak_q;
`endif
  endtask

  // Clock and checkpoints
  initial begin
    #10;
    forever #10 clk = !clk;
  end

  initial begin
    #9;
    forever begin
      checkpoint();
      #10;
    end
  end

  // Check that annotated delays are in place
`ifdef SDF
  initial $sdf_annotate(`SDF, dut);
  realtime rise_edge;
  realtime iso_delay = 0;
  always @(posedge clk) rise_edge = $realtime;
  always @(posedge iso_en) if (iso_delay == 0) iso_delay = $realtime - rise_edge;
`endif

  // Directed cycles, then random ones
  initial begin
    int choice;
    $timeformat(-9, 2, " ns", 0);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    $display("column_control_tb: seed %0d", seed);
    fork
      power_up();
    join_none
    repeat (WARMUP + 1) idle();
    $display("column_control_tb: power-up done at cycle %0d", cycle);

    read(3, 4);
    read(4, 3);
    read(4, 3);
    idle();
    read(15, 0);
    read(0, 15);
    write(0, 0, 5, 6);
    write(1, 1, 5, 6);
    read(5, 6);
    write(1, 0, 9, 12);
    write(0, 1, 12, 9);
    idle();
    write(0, 0, 7, 7, 4);
    write(1, 1, 8, 1, 3);
    idle();
    write(0, 0, 2, 3, 1);
    read(9, 9);
    read(10, 10);
    write(1, 0, 11, 11, 1);
    next_cycle(0, 1, 0, 0, 13, 14);
    next_cycle(1, 1, 0, 0, 1, 2);
    next_cycle(0, 1, 1, 1, 1, 2);
    next_cycle(1, 0, 1, 0, 1, 2);
    next_cycle(1, 1, 1, 1, 1, 2);
    read(14, 1);
    idle();
    $display("column_control_tb: directed cycles done at cycle %0d, %0d failures", cycle, failures);

    repeat (RANDOM_CYCLES) begin
      choice = $unsigned($random(seed)) % 16;
      if (choice < 4) read($random(seed), $random(seed));
      else if (choice < 8) write($random(seed), $random(seed), $random(seed), $random(seed));
      else if (choice < 10) write($random(seed), $random(seed), $random(seed), $random(seed),
                                  1 + $unsigned($random(seed)) % 4);
      else if (choice < 13) idle();
      else next_cycle($random(seed), $random(seed), $random(seed), $random(seed),
                      $random(seed), $random(seed));
    end
    repeat (2) idle();

`ifdef SDF
    if (iso_delay <= 0) fail("no annotated delay on iso_en");
    else $display("column_control_tb: iso_en rises %0.3f ns after clk", iso_delay);
`endif
    $display("column_control_tb: %0d cycles, %0d checkpoints, %0d failures", cycle, checks, failures);
    if (failures == 0) $display("PASS");
    else $display("FAILED");
    $finish;
  end

endmodule
