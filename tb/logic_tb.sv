// Leabit logic testbench

`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 33.333;
  localparam real VR = 0.4;
  localparam real LSB = 0.8 / 1024.0;
  localparam real MARGIN = 1.0e-4;
  localparam int RANDOM_LEVELS = 512;
  localparam int SLEEPS = 64;
  localparam int SHOWN = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b1;
  real        vin = 0.0;
  logic       pd_a, valid;
  logic [9:0] data;

  int unsigned failures = 0;
  int unsigned checked = 0;
  int unsigned clocks = 0;
  int unsigned codes = 0;
  int unsigned code_clock;
  logic [9:0]  code;
  integer      seed = 20261222;
  int          wake_clocks;

  leabit_model dut (.*);

  // Run the 30 MHz clock and count its rising edges
  always #(PERIOD / 2.0) clk = ~clk;

  always @(posedge clk) clocks++;

  // Take each code a little after its strobe, when data has settled
  always @(posedge valid) begin
    code_clock = clocks;
    #1;
    code = data;
    codes++;
  end

  // Count a failure and show the first few
  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN) $display("FAIL: %s", what);
  endtask

  // Convert like an ideal 1.5-bit cyclic stage
  function automatic int ideal_code(input real level);
    real x = level / VR;
    int  acc = 0;
    int  d;
    int  result;

    for (int k = 1; k <= 10; k++) begin
      d = x > 0.25 ? 1 : (x > -0.25 ? 0 : -1);
      acc = 2 * acc + d;
      x = 2.0 * x - d;
    end
    result = $rtoi($floor((acc + 1) / 2.0)) + 511;
    return result < 0 ? 0 : (result > 1023 ? 1023 : result);
  endfunction

  // Find how close any residue of a level comes to a threshold, in units of Vr
  function automatic real edge_distance(input real level);
    real x = level / VR;
    real closest = 1.0e9;
    int  d;

    for (int k = 1; k <= 10; k++) begin
      if ($abs(x - 0.25) < closest) closest = $abs(x - 0.25);
      if ($abs(x + 0.25) < closest) closest = $abs(x + 0.25);
      d = x > 0.25 ? 1 : (x > -0.25 ? 0 : -1);
      x = 2.0 * x - d;
    end
    return closest;
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  // Draw a level clear of every decision edge
  function automatic real random_level(input real low, input real high);
    real level;
    repeat (100) begin
      level = uniform(low, high);
      if (edge_distance(level) > MARGIN) return level;
    end
    $fatal(1, "no level clear of the decision edges in 100 draws");
  endfunction

  // Find a level near the middle of a code's step, or none (1e9)
  function automatic real ramp_level(input int target);
    real level;
    for (int step = 0; step < 9; step++) begin
      level = (target - 511 + (step % 2 ? 0.1 : -0.1) * ((step + 1) / 2)) * LSB;
      if (ideal_code(level) == target && edge_distance(level) > MARGIN) return level;
    end
    return 1.0e9;
  endfunction

  // Compare one code with its level
  task automatic judge(input real level, input logic [9:0] value, input string what);
    real ideal;
    int  expected;

    expected = ideal_code(level);
    ideal = level / LSB + 511.5;
    checked++;
    if (value !== expected)
      fail($sformatf("%s: %0.4f mV gave code %0d, expected %0d", what, level * 1.0e3,
                     value, expected));
    else if (level >= -VR && level <= VR && (value > ideal + 1.0 || value < ideal - 1.0))
      fail($sformatf("%s: %0.4f mV gave code %0d, %0.2f LSB from %0.2f", what,
                     level * 1.0e3, value, value - ideal, ideal));
  endtask

  // Wait for the next code, for at most a number of clocks
  task automatic next_code(input int limit, output bit seen);
    int unsigned previous = codes;
    int unsigned start = clocks;
    wait (codes != previous || clocks - start >= limit);
    seen = codes != previous;
  endtask

  // Apply a level and check the code of the next conversion
  task automatic convert(input real level, input string what);
    bit seen;
    vin = level;
    next_code(40, seen);
    if (!seen) fail($sformatf("%s: no code within 40 clocks", what));
    else judge(level, code, what);
  endtask

  // Release pd a fraction of a clock after a rising edge and time the first code
  task automatic wake(input real level, input string what);
    int unsigned release_clock;
    bit seen;

    @(posedge clk);
    #(uniform(0.5, PERIOD - 0.5));
    vin = level;
    pd = 1'b0;
    release_clock = clocks;
    next_code(wake_clocks + 8, seen);
    if (!seen) begin
      fail($sformatf("%s: no code within %0d clocks of the release", what, wake_clocks + 8));
      return;
    end
    if (code_clock - release_clock != wake_clocks)
      fail($sformatf("%s: first code %0d clocks after the release, expected %0d", what,
                     code_clock - release_clock, wake_clocks));
    judge(level, code, what);
  endtask

  // Raise pd at a random clock of a conversion and check that it yields no code
  task automatic sleep(input int index);
    int unsigned previous;
    string what;

    what = $sformatf("sleep %0d", index);
    vin = random_level(-VR, VR);
    repeat ($unsigned($random(seed)) % 32) @(posedge clk);
    #(uniform(0.5, PERIOD - 0.5));
    previous = codes;
    pd = 1'b1;
    #0.01;
    if (pd_a !== 1'b1 || valid !== 1'b0)
      fail($sformatf("%s: pd_a %b and valid %b right after pd", what, pd_a, valid));
    repeat ($unsigned($random(seed)) % 40) @(posedge clk);
    if (codes != previous) fail($sformatf("%s: a code came out in power-down", what));
    wake(random_level(-VR, VR), what);
    if (codes != previous + 1)
      fail($sformatf("%s: %0d codes from pd to the first code after wake-up", what,
                     codes - previous));
  endtask

  initial begin
    real level;

    // Read the wake count from the controller
    wake_clocks = 3 + dut.ctrl.WAKE + 28;
    $display("wake count W = %0d, first code %0d clocks after the release", dut.ctrl.WAKE,
             wake_clocks);

    // Leave reset asleep, then wake up
    #(2.0 * PERIOD) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    wake(random_level(-VR, VR), "first wake-up");

    // Step through every code once
    $display("ramp: 1024 codes");
    for (int c = 0; c < 1024; c++) begin
      level = ramp_level(c);
      if (level < 1.0) convert(level, $sformatf("ramp code %0d", c));
      else fail($sformatf("ramp: no level clear of the edges for code %0d", c));
    end

    // Convert random levels, a few beyond full scale
    $display("random levels: %0d", RANDOM_LEVELS);
    for (int i = 0; i < RANDOM_LEVELS; i++)
      convert(random_level(-1.1 * VR, 1.1 * VR), $sformatf("random level %0d", i));

    // Abort conversions with pd
    $display("power-down: %0d", SLEEPS);
    for (int i = 0; i < SLEEPS; i++) begin
      sleep(i);
      convert(random_level(-VR, VR), $sformatf("after sleep %0d", i));
    end

    $display("failures = %0d", failures);
    $display("checked = %0d", checked);
    $finish;
  end

  // Bound the run by clocks
  initial begin
    repeat ((1024 + RANDOM_LEVELS + 2) * 40 + SLEEPS * 200) @(posedge clk);
    $fatal(1, "no finish after %0d clocks", clocks);
  end

endmodule
