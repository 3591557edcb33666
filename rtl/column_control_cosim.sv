// column_control for co-simulation

`timescale 1ns / 1ps

// Flat vectors, because d_cosim maps its ports bit by bit
// Keep every output port at 32 bits or fewer. d_cosim with Icarus stalls when a
// wider port has many bits changing at once, as the 47 enables do at a clock edge.
module column_control_cosim (
    input  logic [21:0] pins,
    output logic [15:0] lines,
    output logic [30:0] drive
);

  column_control control (
      .clk      (pins[0]),
      .ra       (pins[4:1]),
      .ca       (pins[8:5]),
      .re       (pins[9]),
      .w0       (pins[10]),
      .w1       (pins[11]),
      .ww       (pins[12]),
      .trim     (pins[16:13]),
      .cmp      (pins[20:17]),
      .wl_go    (pins[21]),
      .wl_en    (lines),
      .cs_en    (drive[15:0]),
      .iso_en   (drive[16]),
      .ret_en   (drive[17]),
      .sense_en (drive[18]),
      .wr0_on   (drive[19]),
      .wr1_on   (drive[20]),
      .wr_weak  (drive[21]),
      .wr_dis   (drive[22]),
      .trim_q   (drive[26:23]),
      .dout     (drive[27]),
      .fl       (drive[28]),
      .fu       (drive[29]),
      .fh       (drive[30])
  );

  // Start the flops idle, because the simulator has no power-up state of its own
  // The power-up bench builds this wrapper with POWERUP_WRITE, which starts them in
  // phase 1 of a write of 1 to row 3, column 0.
  initial begin
`ifdef POWERUP_WRITE
    control.write0_q   = 1'b0;
    control.write1_q   = 1'b1;
    control.row_addr_q = 4'd3;
    control.row_q      = 16'h0008;
    control.col_q      = 16'h0001;
`else
    control.write0_q   = 1'b0;
    control.write1_q   = 1'b0;
    control.row_addr_q = '0;
    control.row_q      = '0;
    control.col_q      = '0;
`endif
    control.phase2_q   = 1'b0;
    control.weak_q     = 1'b0;
    control.col_addr_q = '0;
    control.trim_q     = '0;
  end

endmodule
