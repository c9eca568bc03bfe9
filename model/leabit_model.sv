// Leabit real-number model

`timescale 1ns / 1ps

module leabit_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  real        vin,     // differential input in volts
  output logic       pd_a,
  output logic [9:0] data,
  output logic       valid
);

  logic trk, s, a, h, cmp_en, dacp, dacn, cmfb_init;
  logic dh, dl;

  leabit_ctrl ctrl (
    .clk, .rst_n, .pd, .dh, .dl,
    .pd_a, .trk, .s, .a, .h, .cmp_en, .dacp, .dacn, .cmfb_init,
    .data, .valid
  );

  leabit_analog analog (
    .clk, .pd_a, .trk, .s, .a, .h, .cmp_en, .dacp, .dacn, .cmfb_init,
    .vin, .dh, .dl
  );

endmodule
