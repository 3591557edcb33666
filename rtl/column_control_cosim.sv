// column_control for co-simulation

`timescale 1ns / 1ps

// Flat vectors, because d_cosim maps its ports bit by bit
module column_control_cosim (
    input  logic [20:0] pins,
    output logic [46:0] drive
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
      .wl_en    (drive[15:0]),
      .cs_en    (drive[31:16]),
      .iso_en   (drive[32]),
      .ret_en   (drive[33]),
      .sense_en (drive[34]),
      .wr0_on   (drive[35]),
      .wr1_on   (drive[36]),
      .wr_weak  (drive[37]),
      .wr_dis   (drive[38]),
      .trim_q   (drive[42:39]),
      .dout     (drive[43]),
      .fl       (drive[44]),
      .fu       (drive[45]),
      .fh       (drive[46])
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
