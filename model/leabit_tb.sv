// Leabit model testbench

`timescale 1ns / 1fs

module leabit_tb;

  localparam real HALF_NS = 50.0 / 3.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  real  vin = 0.0;
  logic pd_a, valid;
  logic [9:0] data;

  leabit_model dut (.*);

  // Stimulus settings
  string levels_path, codes_path;
  real   sine_amp_v = 0.0, sine_hz = 0.0;
  real   levels[$];
  int    cycles = 0;
  int    count = 0;
  int    index = 0;
  int    codes;
  bit    sine;

  initial begin
    real value;
    int  file, items;

    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "leabit_tb: give +codes=FILE");
    codes = $fopen(codes_path, "w");
    if (codes == 0) $fatal(1, "leabit_tb: cannot write %s", codes_path);

    // Read the levels, one differential voltage a conversion
    if ($value$plusargs("levels=%s", levels_path)) begin
      file = $fopen(levels_path, "r");
      if (file == 0) $fatal(1, "leabit_tb: cannot open %s", levels_path);
      while (!$feof(file)) begin
        items = $fscanf(file, "%f\n", value);
        if (items != 1) $fatal(1, "leabit_tb: cannot read line %0d of %s",
                               levels.size() + 1, levels_path);
        levels.push_back(value);
      end
      $fclose(file);
      count = levels.size();
      vin = levels[0];

    // Or set up a coherent sine of a whole number of cycles over the record
    end else if ($value$plusargs("cycles=%d", cycles)) begin
      sine = 1'b1;
      if (!$value$plusargs("sine_amp_v=%f", sine_amp_v) || !$value$plusargs("count=%d", count))
        $fatal(1, "leabit_tb: a sine needs +sine_amp_v and +count");
      sine_hz = cycles / (count * 64.0 * HALF_NS * 1.0e-9);
    end else
      $fatal(1, "leabit_tb: give +levels=FILE or +cycles=N");
    if (count == 0) $fatal(1, "leabit_tb: nothing to convert");
    $display("leabit_tb: %0d conversions", count);
  end

  // Run the clock and move the input between edges
  // Edge times are counted, not summed, so the sampling instants stay exactly 32
  // clocks apart. A sine is set half way between edges to its value at the coming
  // edge, so the comparators and the sampling edge see the exact sine.
  initial begin
    real edge_ns;
    int  edges;
    edges = 0;
    forever begin
      edges++;
      edge_ns = edges * HALF_NS;
      #(edge_ns - HALF_NS / 2.0 - $realtime);
      if (sine) vin = sine_amp_v * $sin(2.0 * 3.14159265358979323846 * sine_hz * edge_ns * 1.0e-9);
      #(edge_ns - $realtime);
      clk = ~clk;
      if (edges == 4) rst_n = 1'b1;
    end
  end

  // Log each code and step to the next level
  // A code at n = 28 belongs to the sample of this frame, and the next strobe is at
  // n = 0, so the level changes here.
  always @(posedge clk) begin
    if (valid) begin
      $fdisplay(codes, "%0d", data);
      index++;
      if (index == count) begin
        $fclose(codes);
        $finish;
      end
      if (!sine) vin = levels[index];
    end
  end

endmodule
