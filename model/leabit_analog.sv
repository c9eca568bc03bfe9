// Leabit analog stage, real-number model

`timescale 1ns / 1ps

module leabit_analog (
  input  logic clk,
  input  logic pd_a,
  input  logic trk,
  input  logic s,
  input  logic a,
  input  logic h,
  input  logic cmp_en,
  input  logic dacp,
  input  logic dacn,
  input  logic cmfb_init,
  input  real  vin,
  output logic dh,
  output logic dl
);

  localparam real VR = 0.4;

  // Stage parameters, ideal until a parameter file is read
  real c1p = 0.5, c2p = 0.5, c3p = 0.5, c4p = 0.5;
  real c1n = 0.5, c2n = 0.5, c3n = 0.5, c4n = 0.5;
  real cx1p = 0.0, cx1n = 0.0, cx2p = 0.0, cx2n = 0.0;
  real a1_db_0 = 0.0, a1_db_pos = 0.0, a1_db_neg = 0.0;
  real a2_db_0 = 0.0, a2_db_pos = 0.0, a2_db_neg = 0.0;
  real tau1_ns = 0.0, tau2_ns = 0.0;
  real settle_ns = 0.0, strobe_ns = 0.0;
  real thr_hi_mv = 100.0, thr_lo_mv = -100.0;
  real ktc_uv = 0.0;
  real gain_small_mv = 80.0, gain_small_pct = 0.0;
  real gain_large_mv = 360.0, gain_large_pct = 0.0;
  real extra_small = 0.0, extra_large = 0.0;
  bit  finite_gain = 0;

  // Stage state, differential volts
  real sampled;
  real o1, va, vh, o2, average;
  integer seed = 1;

  // Read the parameter file and the seed
  initial begin
    string path;
    int    noise;

    if ($value$plusargs("params=%s", path))
      read_params(path);
    if ($value$plusargs("seed=%d", seed))
      $display("leabit_analog: seed %0d", seed);
    if ($value$plusargs("noise=%d", noise) && noise == 0)
      ktc_uv = 0.0;
  end

  task automatic read_params(input string path);
    integer file, count, index;
    string  line, name, extra;
    real    value;
    bit [28:0] seen;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "leabit_analog: cannot open %s", path);
    seen = '0;
    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      if (line.len() > 0 && line.substr(line.len() - 1, line.len() - 1) == "\n")
        line = line.substr(0, line.len() - 2);
      if (count == 0 || line.len() == 0 || line.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count != 2) $fatal(1, "leabit_analog: cannot read '%s' in %s", line, path);
      if (name == "c1p_pf")    begin index =  0; c1p = value; end
      else if (name == "c2p_pf")    begin index =  1; c2p = value; end
      else if (name == "c3p_pf")    begin index =  2; c3p = value; end
      else if (name == "c4p_pf")    begin index =  3; c4p = value; end
      else if (name == "c1n_pf")    begin index =  4; c1n = value; end
      else if (name == "c2n_pf")    begin index =  5; c2n = value; end
      else if (name == "c3n_pf")    begin index =  6; c3n = value; end
      else if (name == "c4n_pf")    begin index =  7; c4n = value; end
      else if (name == "cx1p_pf")   begin index =  8; cx1p = value; end
      else if (name == "cx1n_pf")   begin index =  9; cx1n = value; end
      else if (name == "cx2p_pf")   begin index = 10; cx2p = value; end
      else if (name == "cx2n_pf")   begin index = 11; cx2n = value; end
      else if (name == "a1_db_0")   begin index = 12; a1_db_0 = value; end
      else if (name == "a1_db_pos") begin index = 13; a1_db_pos = value; end
      else if (name == "a1_db_neg") begin index = 14; a1_db_neg = value; end
      else if (name == "a2_db_0")   begin index = 15; a2_db_0 = value; end
      else if (name == "a2_db_pos") begin index = 16; a2_db_pos = value; end
      else if (name == "a2_db_neg") begin index = 17; a2_db_neg = value; end
      else if (name == "tau1_ns")   begin index = 18; tau1_ns = value; end
      else if (name == "tau2_ns")   begin index = 19; tau2_ns = value; end
      else if (name == "settle_ns") begin index = 20; settle_ns = value; end
      else if (name == "strobe_ns") begin index = 21; strobe_ns = value; end
      else if (name == "thr_hi_mv") begin index = 22; thr_hi_mv = value; end
      else if (name == "thr_lo_mv") begin index = 23; thr_lo_mv = value; end
      else if (name == "ktc_uv")    begin index = 24; ktc_uv = value; end
      else if (name == "gain_small_mv")  begin index = 25; gain_small_mv = value; end
      else if (name == "gain_small_pct") begin index = 26; gain_small_pct = value; end
      else if (name == "gain_large_mv")  begin index = 27; gain_large_mv = value; end
      else if (name == "gain_large_pct") begin index = 28; gain_large_pct = value; end
      else $fatal(1, "leabit_analog: unknown parameter %s in %s", name, path);
      if (seen[index]) $fatal(1, "leabit_analog: %s is set twice in %s", name, path);
      seen[index] = 1'b1;
    end
    $fclose(file);
    if (!(&seen)) $fatal(1, "leabit_analog: %s sets %0d of 29 parameters", path, $countones(seen));
    if (c1p <= 0.0 || c2p <= 0.0 || c3p <= 0.0 || c4p <= 0.0 ||
        c1n <= 0.0 || c2n <= 0.0 || c3n <= 0.0 || c4n <= 0.0)
      $fatal(1, "leabit_analog: %s holds a capacitor that is not positive", path);
    if (tau1_ns < 0.0 || tau2_ns < 0.0 || settle_ns <= 0.0 || strobe_ns <= 0.0 || ktc_uv < 0.0)
      $fatal(1, "leabit_analog: %s holds a negative time or noise", path);
    if (!(gain_small_mv > 0.0 && gain_large_mv > gain_small_mv))
      $fatal(1, "leabit_analog: %s needs 0 < gain_small_mv < gain_large_mv", path);
    finite_gain = 1;

    // Take the change of the measured gain error from the small size to the large
    // Only the change beyond the model's own is added, because the step runs
    // carry constant terms of their own networks that the stage does not have.
    extra_small = 0.0;
    extra_large = (gain_large_pct - gain_small_pct) / 100.0
                  - (own_error(gain_large_mv / 1000.0) - own_error(gain_small_mv / 1000.0));
    $display("leabit_analog: parameters from %s", path);
  endtask

  // Inverse incremental gain of an OTA at a differential output
  // It is interpolated linearly in the output between the block run's gains at 0 V
  // and at +-0.4 V, and held beyond 0.4 V.
  function automatic real inverse_gain(input real vout, input bit second);
    real inv_0, inv_end, swing;
    if (!finite_gain) return 0.0;
    inv_0 = 10.0 ** (-(second ? a2_db_0 : a1_db_0) / 20.0);
    if (vout >= 0.0) inv_end = 10.0 ** (-(second ? a2_db_pos : a1_db_pos) / 20.0);
    else             inv_end = 10.0 ** (-(second ? a2_db_neg : a1_db_neg) / 20.0);
    swing = vout >= 0.0 ? vout : -vout;
    return swing < 0.4 ? inv_0 + (inv_end - inv_0) * swing / 0.4 : inv_end;
  endfunction

  // Differential input that an OTA needs for its output
  // This is the integral of the inverse gain from 0 V to the output.
  function automatic real ota_error(input real vout, input bit second);
    real inv_0, inv_end, swing, inner;
    inv_0 = inverse_gain(0.0, second);
    inv_end = inverse_gain(vout >= 0.0 ? 0.4 : -0.4, second);
    swing = vout >= 0.0 ? vout : -vout;
    inner = swing < 0.4 ? swing : 0.4;
    return (vout >= 0.0 ? 1.0 : -1.0) *
           (inv_0 * inner + (inv_end - inv_0) * inner * inner / 0.8 + inv_end * (swing - inner));
  endfunction

  // Output of a flipped stage from the charge on each side
  // q is the charge that the sampled input and the DAC leave on a side's top plates
  // over its feedback capacitance cf, and ctotal is all the capacitance on its
  // summing node. The summing nodes sit at -e/2 and +e/2 for an OTA input error e.
  // Newton steps solve for the output, since e depends on it.
  function automatic real flip(input real qp, input real cfp, input real ctotal_p,
                               input real qn, input real cfn, input real ctotal_n,
                               input bit second);
    real ideal, load, vout, step;
    ideal = qp / cfp - qn / cfn;
    load = (ctotal_p / cfp + ctotal_n / cfn) / 2.0;
    vout = ideal;
    for (int i = 0; i < 30; i++) begin
      step = (vout + load * ota_error(vout, second) - ideal) /
             (1.0 + load * inverse_gain(vout, second));
      vout = vout - step;
      if (step < 1.0e-12 && step > -1.0e-12) break;
    end
    return vout;
  endfunction

  // Settle a phase output towards its target
  function automatic real settle(input real start, input real target, input real tau,
                                 input real time_ns);
    if (tau <= 0.0) return target;
    return target + (start - target) * $exp(-time_ns / tau);
  endfunction

  // DAC level of the registered decision
  function automatic real dac_level();
    return dacp ? VR : dacn ? -VR : 0.0;
  endfunction

  // Phase A target: C1 in feedback, C2 bottom on the DAC
  function automatic real amplify_a(input real x, input real dac);
    real qp, qn;
    qp = (c1p + c2p) * x / 2.0 - c2p * dac / 2.0;
    qn = -(c1n + c2n) * x / 2.0 + c2n * dac / 2.0;
    return flip(qp, c1p, c1p + c2p + cx1p, qn, c1n, c1n + c2n + cx1n, 0);
  endfunction

  // Phase H target: C2 in feedback, C1 bottom on the DAC
  function automatic real amplify_h(input real x, input real dac);
    real qp, qn;
    qp = (c1p + c2p) * x / 2.0 - c1p * dac / 2.0;
    qn = -(c1n + c2n) * x / 2.0 + c1n * dac / 2.0;
    return flip(qp, c2p, c1p + c2p + cx1p, qn, c2n, c1n + c2n + cx1n, 0);
  endfunction

  // Phase S target: C3 and C4 in parallel around OTA2
  function automatic real average_s(input real a_out, input real h_out);
    real qp, qn;
    qp = (c3p * a_out + c4p * h_out) / 2.0;
    qn = -(c3n * a_out + c4n * h_out) / 2.0;
    return flip(qp, c3p + c4p, c3p + c4p + cx2p, qn, c3n + c4n, c3n + c4n + cx2n, 1);
  endfunction

  // Settled gain error of the model's own stage at a residue size, with d = 0
  function automatic real own_error(input real size);
    real up, down;
    up = average_s(amplify_a(size / 2.0, 0.0), amplify_h(size / 2.0, 0.0));
    down = average_s(amplify_a(-size / 2.0, 0.0), amplify_h(-size / 2.0, 0.0));
    return (up - down) / (2.0 * size) - 1.0;
  endfunction

  // Gain error that the stage runs add at a residue, beyond the model's own
  // It is interpolated linearly in the residue size between the two sizes of
  // the gain bench and held outside them.
  function automatic real extra_gain(input real residue);
    real size, lower, upper;
    size = residue >= 0.0 ? residue : -residue;
    lower = gain_small_mv / 1000.0;
    upper = gain_large_mv / 1000.0;
    if (size <= lower) return extra_small;
    if (size >= upper) return extra_large;
    return extra_small + (extra_large - extra_small) * (size - lower) / (upper - lower);
  endfunction

  // Sampled kTC noise, differential volts
  // ktc_uv holds for C1 and C2 together, and scales as 1/sqrt(C) for C3 and C4.
  function automatic real ktc_noise(input real c_side);
    real sigma;
    if (ktc_uv <= 0.0) return 0.0;
    sigma = ktc_uv * 1.0e-6 * $sqrt((c1p + c2p + c1n + c2n) / 2.0 / c_side);
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Close the phase that ends at this edge
  // The requests change on the same edge with nonblocking assignments, so this block
  // still reads the phase that has just run.
  always @(posedge clk) begin
    if (pd_a || cmfb_init) begin
      o1 = 0.0;
      o2 = 0.0;
    end else if (trk) begin
      sampled = vin + ktc_noise((c1p + c2p + c1n + c2n) / 2.0);
      o1 = 0.0;
    end else if (a) begin
      o1 = settle(0.0, amplify_a(sampled, dac_level()), tau1_ns, settle_ns);
      va = o1 + ktc_noise((c3p + c3n) / 2.0);
    end else if (h) begin
      o1 = settle(o1, amplify_h(sampled, dac_level()), tau1_ns, settle_ns);
      vh = o1 + ktc_noise((c4p + c4n) / 2.0);
    end else if (s) begin
      average = average_s(va, vh);
      o2 = settle(0.0, average * (1.0 + extra_gain(average)), tau2_ns, settle_ns);
      sampled = o2 + ktc_noise((c1p + c2p + c1n + c2n) / 2.0);
      o1 = 0.0;
    end
  end

  // Strobe the comparators at the falling edge
  // At the end of tracking they see the input, in H(k) the output of OTA1 part way
  // through its settling.
  always @(negedge clk) begin
    real level;
    if (pd_a) begin
      dh <= 1'b0;
      dl <= 1'b0;
    end else if (cmp_en) begin
      level = trk ? vin : settle(o1, amplify_h(sampled, dac_level()), tau1_ns, strobe_ns);
      dh <= level > thr_hi_mv * 1.0e-3;
      dl <= level > thr_lo_mv * 1.0e-3;
    end
  end

endmodule
