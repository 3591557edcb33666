// unasense column control

module column_control (
    input  logic        clk,
    input  logic [3:0]  ra,
    input  logic [3:0]  ca,
    input  logic        re,
    input  logic        w0,
    input  logic        w1,
    input  logic        ww,
    input  logic [3:0]  trim,
    input  logic [3:0]  cmp,
    input  logic        wl_go,
    output logic [15:0] wl_en,
    output logic [15:0] cs_en,
    output logic        iso_en,
    output logic        ret_en,
    output logic        sense_en,
    output logic        wr0_on,
    output logic        wr1_on,
    output logic        wr_weak,
    output logic        wr_dis,
    output logic [3:0]  trim_q,
    output logic        dout,
    output logic        fl,
    output logic        fu,
    output logic        fh
);

  // The pins change on the falling edge of clk, so they are stable for half
  // a cycle around every rising edge, where the flops and the closing
  // latches sample them.

  // Keep the flop names, which the testbench forces at power-up
  (* keep *) logic        write0_q;
  (* keep *) logic        write1_q;
  (* keep *) logic        phase2_q;
  (* keep *) logic        weak_q;
  (* keep *) logic [3:0]  row_addr_q;
  (* keep *) logic [3:0]  col_addr_q;
  (* keep *) logic [15:0] row_q;
  (* keep *) logic [15:0] col_q;

  logic        read_l;
  logic        phase2_l;
  logic        write0_l;
  logic        write1_l;
  logic [15:0] row_l;
  logic [15:0] col_l;

  logic        clock;
  logic        phase1;
  logic        read_next;
  logic        start0_next;
  logic        start1_next;
  logic        write_next;
  logic        weak_next;
  logic [3:0]  row_addr_next;
  logic [3:0]  col_addr_next;
  logic [15:0] row_decode;
  logic [15:0] col_decode;

  // Buffer the clock once
  // Every flop, latch and enable gate takes this one net, so the clk pin
  // carries a single load and the edges stay sharp where the enables are
  // gated.
  column_clock_buffer clock_buffer (
      .a (clk),
      .y (clock)
  );

  // Decode the cycle
  // Phase 2 follows phase 1 whatever the pins do, so a write whose pin drops
  // early still gets its discharge half cycle before anything else starts.
  assign phase1      = write0_q | write1_q;
  assign read_next   = !phase1 &  re & !w0 & !w1;
  assign start0_next = !phase1 & !re &  w0 & !w1;
  assign start1_next = !phase1 & !re & !w0 &  w1;
  assign write_next  = start0_next | start1_next | phase1;
  assign weak_next   = phase1 ? weak_q : ww;

  // Hold the address through phase 2
  assign row_addr_next = phase1 ? row_addr_q : ra;
  assign col_addr_next = phase1 ? col_addr_q : ca;

  always_comb begin
    row_decode = '0;
    col_decode = '0;
    row_decode[row_addr_next] = 1'b1;
    col_decode[col_addr_next] = 1'b1;
  end

  // Register the write and the trim
  always_ff @(posedge clock) begin
    write0_q   <= start0_next;
    write1_q   <= start1_next;
    phase2_q   <= phase1;
    weak_q     <= write_next & weak_next;
    row_addr_q <= row_addr_next;
    col_addr_q <= col_addr_next;
    row_q      <= write_next ? row_decode : '0;
    col_q      <= write_next ? col_decode : '0;
    trim_q     <= trim;
  end

  // Latch the next high half
  // The latches sit in a module of their own so that synthesis cannot fold
  // their data gating into an asynchronous reset, whose release would race
  // the closing edge.
  column_latch #(.WIDTH(36)) high_half (
      .clk (clock),
      .d   ({read_next ? col_decode : 16'b0,
             read_next ? row_decode : 16'b0,
             write1_q & w1, write0_q & w0, phase1, read_next}),
      .q   ({col_l, row_l, write1_l, write0_l, phase2_l, read_l})
  );

  // Gate the enables
  // A latch output only changes while clock is low and a flop output only
  // after the rising edge, so clock always switches first and no term can
  // pulse. Do not merge other logic into these gates.
  // A read's word line waits for wl_go from the strobe, which rises once the
  // column switch and precharge have settled the bit line, and falls with
  // sense_en.
  assign wl_en    = (row_l & {16{clock & wl_go}}) | row_q;
  assign cs_en    = (col_l & {16{clock}}) | col_q;
  assign iso_en   = read_l & clock;
  assign ret_en   = read_l & clock;
  assign sense_en = read_l & clock & re;
  assign wr0_on   = w0 & (write0_q | (write0_l & clock));
  assign wr1_on   = w1 & (write1_q | (write1_l & clock));
  assign wr_weak  = weak_q;
  assign wr_dis   = phase2_q & !clock & !phase2_l;

  // Decode the comparators
  assign dout = cmp[2];
  assign fl   = cmp == 4'b0000;
  assign fh   = cmp == 4'b1111;
  assign fu   = !(cmp == 4'b0000 || cmp == 4'b0001 || cmp == 4'b0111 || cmp == 4'b1111);

endmodule

// Latches open while clk is low

(* keep_hierarchy *)
module column_latch #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

  always_latch begin
    if (!clk) q <= d;
  end

endmodule

// Clock buffer, mapped to a kit buffer in synthesis

(* keep_hierarchy *)
module column_clock_buffer (
    input  logic a,
    output logic y
);

  assign y = a;

endmodule
