// Leabit controller for d_cosim

`timescale 1ns / 1ps

// The first net of each d_cosim port list is the vector's top bit, so the
// nets read in the order of the concatenations below.
module leabit_cosim (
  input  logic [4:0]  in_bits,
  output logic [19:0] out_bits
);

  logic clk, rst_n, pd, dh, dl;
  logic pd_a, trk, s, a, h, cmp_en, dacp, dacn, cmfb_init, valid;
  logic [9:0] data;

  assign {clk, rst_n, pd, dh, dl} = in_bits;
  assign out_bits = {pd_a, trk, s, a, h, cmp_en, dacp, dacn, cmfb_init, valid, data};

  leabit_ctrl ctrl (.*);

  // Log each code for the bench scripts
  integer log;

  initial log = $fopen("codes.txt", "w");

  always @(posedge valid) begin
    $fdisplay(log, "%0.3f %0d", $realtime, data);
    $fflush(log);
  end

endmodule
