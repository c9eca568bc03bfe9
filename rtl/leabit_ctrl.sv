// Leabit conversion control

`timescale 1ns / 1ps

module leabit_ctrl #(
  parameter int unsigned WAKE = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       dh,
  input  logic       dl,
  output logic       pd_a,
  output logic       trk,
  output logic       s,
  output logic       a,
  output logic       h,
  output logic       cmp_en,
  output logic       dacp,
  output logic       dacn,
  output logic       cmfb_init,
  output logic [9:0] data,
  output logic       valid
);

  typedef enum logic [1:0] {SLEEP, WAKEUP, RUN} state_t;

  localparam int unsigned LAST_A = 25;
  localparam int unsigned D10 = 27;
  localparam int unsigned CODE = 28;

  logic       sleep_req;
  logic [1:0] pd_sync;
  state_t     state, state_d;
  logic [4:0] n, n_d;
  logic [3:0] wcount, wcount_d;
  logic signed [10:0] acc;
  logic signed [1:0]  d;

  // Synchronise pd: set at once, release on the clock
  assign sleep_req = pd | ~rst_n;

  always_ff @(posedge clk or posedge sleep_req)
    if (sleep_req) pd_sync <= 2'b11;
    else           pd_sync <= {pd_sync[0], 1'b0};

  assign pd_a = pd_sync[1];

  // Decode the latched comparators
  always_comb begin
    if (dh && dl)  d = 2'sd1;
    else if (!dl)  d = -2'sd1;
    else           d = 2'sd0;
  end

  // Next frame position
  always_comb begin
    state_d  = state;
    n_d      = n;
    wcount_d = wcount;
    case (state)
      SLEEP: begin
        state_d  = WAKEUP;
        wcount_d = 4'(WAKE - 1);
      end
      WAKEUP: begin
        if (wcount == 0) begin
          state_d = RUN;
          n_d     = 5'd0;
        end else begin
          wcount_d = wcount - 4'd1;
        end
      end
      default: n_d = n + 5'd1;
    endcase
  end

  // Registered requests for the coming clock
  always_ff @(posedge clk or posedge pd_a) begin
    if (pd_a) begin
      state     <= SLEEP;
      n         <= 5'd0;
      wcount    <= 4'd0;
      trk       <= 1'b0;
      a         <= 1'b0;
      h         <= 1'b0;
      s         <= 1'b0;
      cmp_en    <= 1'b0;
      cmfb_init <= 1'b0;
      dacp      <= 1'b0;
      dacn      <= 1'b0;
      acc       <= '0;
      valid     <= 1'b0;
    end else begin
      state     <= state_d;
      n         <= n_d;
      wcount    <= wcount_d;
      trk       <= state_d == WAKEUP || (state_d == RUN && (n_d >= 5'd27 || n_d == 5'd0));
      a         <= state_d == RUN && n_d <= LAST_A && n_d % 3 == 1;
      h         <= state_d == RUN && n_d <= LAST_A + 1 && n_d % 3 == 2;
      s         <= state_d == RUN && n_d >= 5'd3 && n_d <= LAST_A - 1 && n_d % 3 == 0;
      cmp_en    <= state_d == RUN && (n_d == 5'd0 || (n_d <= LAST_A + 1 && n_d % 3 == 2));
      cmfb_init <= state_d == WAKEUP && wcount_d >= 4'd2;
      valid     <= state_d == RUN && n_d == CODE;

      // Take d(k) at the start of A(k), and d(10) after H(9)
      if (state_d == RUN && n_d <= LAST_A && n_d % 3 == 1) begin
        dacp <= d == 2'sd1;
        dacn <= d == -2'sd1;
        acc  <= (n_d == 5'd1 ? 11'sd0 : acc <<< 1) + 11'(d);
      end else if (state_d == RUN && n_d == D10) begin
        acc <= (acc <<< 1) + 11'(d);
      end
    end
  end

  // Code from the redundant sum
  logic signed [11:0] half;
  assign half = (12'(acc) + 12'sd1) >>> 1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      data <= '0;
    else if (!pd_a && state_d == RUN && n_d == CODE)
      data <= half + 12'sd511 < 0 ? 10'd0 :
              half + 12'sd511 > 12'sd1023 ? 10'd1023 : 10'(half + 12'sd511);

endmodule
