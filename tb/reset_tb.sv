// Leabit controller reset test

`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 33.333;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic dh = 1'bx;
  logic dl = 1'bx;
  logic pd = 1'bx;

  int unsigned unknown = 0;

  // Controller awake and asleep, each from unknown registers
  logic       pd_a_awake, trk_awake, s_awake, a_awake, h_awake, cmp_en_awake;
  logic       dacp_awake, dacn_awake, cmfb_init_awake, valid_awake;
  logic [9:0] data_awake;
  logic       pd_a_asleep, trk_asleep, s_asleep, a_asleep, h_asleep, cmp_en_asleep;
  logic       dacp_asleep, dacn_asleep, cmfb_init_asleep, valid_asleep;
  logic [9:0] data_asleep;

  leabit_ctrl awake (
    .clk, .rst_n, .pd(1'b0), .dh, .dl,
    .pd_a(pd_a_awake), .trk(trk_awake), .s(s_awake), .a(a_awake), .h(h_awake),
    .cmp_en(cmp_en_awake), .dacp(dacp_awake), .dacn(dacn_awake),
    .cmfb_init(cmfb_init_awake), .data(data_awake), .valid(valid_awake)
  );

  leabit_ctrl asleep (
    .clk, .rst_n, .pd, .dh, .dl,
    .pd_a(pd_a_asleep), .trk(trk_asleep), .s(s_asleep), .a(a_asleep), .h(h_asleep),
    .cmp_en(cmp_en_asleep), .dacp(dacp_asleep), .dacn(dacn_asleep),
    .cmfb_init(cmfb_init_asleep), .data(data_asleep), .valid(valid_asleep)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // Count the unknown output bits of both controllers
  function automatic int count(input string when);
    logic [19:0] outputs_awake, outputs_asleep;
    int found = 0;

    outputs_awake = {pd_a_awake, trk_awake, s_awake, a_awake, h_awake, cmp_en_awake,
                     dacp_awake, dacn_awake, cmfb_init_awake, data_awake, valid_awake};
    outputs_asleep = {pd_a_asleep, trk_asleep, s_asleep, a_asleep, h_asleep, cmp_en_asleep,
                      dacp_asleep, dacn_asleep, cmfb_init_asleep, data_asleep, valid_asleep};
    for (int i = 0; i < 20; i++) begin
      if ($isunknown(outputs_awake[i])) found++;
      if ($isunknown(outputs_asleep[i])) found++;
    end
    $display("%s: awake %b, asleep %b, %0d unknown", when, outputs_awake, outputs_asleep,
             found);
    return found;
  endfunction

  initial begin
    // Start unknown, then assert rst_n before the first clock edge
    // A start with known outputs would prove nothing, so it stops the test.
    #2;
    if (count("before reset") == 0) $fatal(1, "outputs known before reset");
    rst_n = 1'b0;
    pd = 1'b1;
    #3;
    unknown += count("reset, no clock edge yet");

    // Hold reset over clock edges
    repeat (2) @(posedge clk);
    #1;
    unknown += count("reset, two clock edges");

    // Release reset with the latches still unknown
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    unknown += count("released, three clock edges");

    $display("unknown = %0d", unknown);
    $finish;
  end

endmodule
