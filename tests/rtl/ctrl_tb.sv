// Controller test

`timescale 1ns / 1ps

module ctrl_tb;

  localparam real PERIOD = 33.333;

  logic       clk = 1'b0;
  logic       clk_run = 1'b1;
  logic       rst_n = 1'b0;
  logic       pd = 1'b1;
  logic       dh = 1'b0;
  logic       dl = 1'b0;
  logic       pd_a, trk, s, a, h, cmp_en, dacp, dacn, cmfb_init, valid;
  logic [9:0] data;

  int unsigned errors = 0;
  int unsigned checks = 0;
  real x;

  leabit_ctrl dut (.*);

  // Run the clock while clk_run is high
  always #(PERIOD / 2) if (clk_run) clk = ~clk;

  // Decide like the sub-ADC at the falling edge, then form the next residue
  always @(negedge clk) begin
    if (cmp_en) begin
      dh = x > 0.25;
      dl = x > -0.25;
      x = 2.0 * x - (dh ? 1.0 : (dl ? 0.0 : -1.0));
    end
  end

  function automatic int ideal_code(real vin);
    real code = vin / (0.8 / 1024.0) + 511.5;
    return code < 0.0 ? 0 : (code > 1023.0 ? 1023 : $rtoi(code + 0.5));
  endfunction

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      errors++;
      $display("FAIL: %s", what);
    end
  endtask

  // Convert one level and compare its code
  task automatic convert(real vin);
    real start;
    x = vin / 0.4;
    start = $realtime;
    @(posedge valid);
    check(data >= ideal_code(vin) - 1 && data <= ideal_code(vin) + 1,
          $sformatf("%0.1f mV gave code %0d, ideal %0d", vin * 1000.0, data, ideal_code(vin)));
    @(negedge valid);
  endtask

  real release_time;
  real first_code;

  initial begin
    // Leave reset while asleep
    #50 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    check(pd_a && !trk && !a && !h && !s, "asleep after reset");

    // Release pd just after a rising edge and time the first code
    x = 0.36 / 0.4;
    @(posedge clk);
    #0.5 pd = 1'b0;
    release_time = $realtime;
    @(posedge valid);
    first_code = $realtime;
    check(first_code - release_time <= 1500.0,
          $sformatf("first code %0.1f ns after the release", first_code - release_time));
    check(data >= ideal_code(0.36) - 1 && data <= ideal_code(0.36) + 1,
          $sformatf("first code %0d, ideal %0d", data, ideal_code(0.36)));
    $display("first code %0d after %0.1f ns", data, first_code - release_time);
    @(negedge valid);

    // Convert levels across the range
    convert(-0.399);
    convert(0.0);
    convert(0.1004);
    convert(0.399);
    convert(-0.1);
    convert(0.2);

    // Raise pd with the clock stopped before the next edge
    @(posedge clk);
    #3 pd = 1'b1;
    #1 clk_run = 1'b0;
    #5;
    check(pd_a, "pd_a high with the clock stopped");
    check(!trk && !a && !h && !s && !cmp_en, "every request low with the clock stopped");
    #500;
    check(pd_a, "pd_a still high while the clock is stopped");

    $display("%0d checks, %0d failed", checks, errors);
    if (errors == 0) $display("PASS");
    else $display("FAIL");
    $finish;
  end

  // Bound the run by cycles
  initial begin
    repeat (600) @(posedge clk or negedge clk_run);
    if (clk_run) begin
      $display("FAIL: no finish after 600 clocks");
      $finish;
    end
  end

endmodule
