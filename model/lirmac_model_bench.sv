// Testbench of the real-number model at one corner's parameters.
`timescale 1ps/1fs

module lirmac_model_bench #(
  parameter real GAIN_V         = 33.6e-3,
  parameter real COL_OFFSET_V   = 0.0,
  parameter real OFFSET_V       = 0.0,
  parameter real STEP_V         = 0.5e-3,
  parameter real PEDESTAL_STEPS = 0.5,
  parameter real T0_S           = 300e-12,
  parameter real TAU_S          = 60e-12,
  parameter real VREF_V         = 1.0,
  parameter real NOISE_V        = 0.0,
  parameter real LIMIT_V        = 5.0e-3,  // function check's trip point, either sign
  parameter int  REPEATS        = 50,      // decisions a case and trip point
  parameter int  SEED           = 1
);
  localparam real PERIOD_PS = 20000.0;
  localparam real TOL_V = 1.0e-6;

  // COMPARATOR ALONE, NOISELESS
  logic       clk = 1'b1;
  real        vin = 0.0;
  logic [4:0] trim = 5'd16;
  logic       test = 1'b0;
  logic       dout, decided;

  lirmac_comp_model #(.OFFSET_V(OFFSET_V), .STEP_V(STEP_V), .PEDESTAL_STEPS(PEDESTAL_STEPS),
                      .T0_S(T0_S), .TAU_S(TAU_S), .VREF_V(VREF_V), .NOISE_V(0.0), .SEED(SEED)) comp (
    .clk(clk), .vin(vin), .trim(trim), .test(test), .dout(dout), .decided(decided));

  // MACRO AT BOTH TRIP POINTS, WITH NOISE
  logic [15:0] in = '0, w = '0;
  logic [3:0]  thr = '0;
  logic        dout_high, decided_high, dout_low, decided_low;

  lirmac_model #(.GAIN_V(GAIN_V), .COL_OFFSET_V(COL_OFFSET_V), .OFFSET_V(LIMIT_V), .STEP_V(STEP_V),
                 .PEDESTAL_STEPS(PEDESTAL_STEPS), .T0_S(T0_S), .TAU_S(TAU_S), .VREF_V(VREF_V),
                 .NOISE_V(NOISE_V), .SEED(SEED)) macro_high (
    .clk(clk), .in(in), .w(w), .thr(thr), .trim(5'd16), .test(1'b0),
    .dout(dout_high), .decided(decided_high));

  lirmac_model #(.GAIN_V(GAIN_V), .COL_OFFSET_V(COL_OFFSET_V), .OFFSET_V(-LIMIT_V), .STEP_V(STEP_V),
                 .PEDESTAL_STEPS(PEDESTAL_STEPS), .T0_S(T0_S), .TAU_S(TAU_S), .VREF_V(VREF_V),
                 .NOISE_V(NOISE_V), .SEED(SEED + 1)) macro_low (
    .clk(clk), .in(in), .w(w), .thr(thr), .trim(5'd16), .test(1'b0),
    .dout(dout_low), .decided(decided_low));

  // ONE CYCLE
  // Inputs change at CLK rise; the strobe is CLK fall, half a period later.
  // Outputs are sampled 1 ps before the next rise, which clears decided.
  real  strobe_ps, delay_comp_ps;
  logic dout_comp_s, dout_high_s, decided_high_s, dout_low_s, decided_low_s;

  task automatic cycle();
    #(PERIOD_PS / 2.0) clk = 1'b0;
    strobe_ps = $realtime;
    delay_comp_ps = -1.0;
    fork
      begin
        @(posedge decided) delay_comp_ps = $realtime - strobe_ps;
      end
      begin
        #(PERIOD_PS / 2.0 - 1.0);
      end
    join_any
    disable fork;
    #(strobe_ps + PERIOD_PS / 2.0 - 1.0 - $realtime);
    {dout_comp_s, dout_high_s, decided_high_s, dout_low_s, decided_low_s} =
      {dout, dout_high, decided_high, dout_low, decided_low};
    #1 clk = 1'b1;
  endtask

  task automatic decide(input real v, input logic [4:0] code, input logic in_test,
                        output int d, output real delay_s);
    vin = v;
    trim = code;
    test = in_test;
    cycle();
    if (delay_comp_ps < 0.0) begin
      d = 0;
      delay_s = -1.0;
    end else begin
      d = dout_comp_s ? 1 : -1;
      delay_s = delay_comp_ps * 1.0e-12;
    end
  endtask

  // The model's own trip point, found as the transistors' was.
  task automatic trip(input logic [4:0] code, output real t);
    real lo, hi, mid, delay_s;
    int d;
    lo = -0.05;
    hi = 0.05;
    while (hi - lo > TOL_V) begin
      mid = 0.5 * (lo + hi);
      decide(mid, code, 1'b0, d, delay_s);
      if (d > 0) hi = mid;
      else lo = mid;
    end
    t = 0.5 * (lo + hi);
  endtask

  // RUN
  real trip_mid, trip_zero, delay_s, margin_v, margin_min_v;
  real overdrive[4] = '{1.0e-3, 3.0e-3, 10.0e-3, 100.0e-3};
  int  d, errors_high, errors_low, decisions, missing, n, t, r, pick;
  logic [15:0] ones;

  initial begin
    trip(5'd16, trip_mid);
    trip(5'd0, trip_zero);
    $display("RESULT trip_c16 = %.9e", trip_mid);
    $display("RESULT trip_c0 = %.9e", trip_zero);

    foreach (overdrive[k]) begin
      decide(trip_mid + overdrive[k], 5'd16, 1'b0, d, delay_s);
      $display("RESULT decision_pos%0d = %0d", k, d);
      $display("RESULT delay_pos%0d = %.9e", k, delay_s);
      decide(trip_mid - overdrive[k], 5'd16, 1'b0, d, delay_s);
      $display("RESULT decision_neg%0d = %0d", k, d);
      $display("RESULT delay_neg%0d = %.9e", k, delay_s);
    end

    // main function: every N against T = N and N - 1
    errors_high = 0;
    errors_low = 0;
    decisions = 0;
    missing = 0;
    margin_min_v = 1.0;
    pick = SEED;
    for (n = 0; n <= 16; n++) begin
      for (t = n; t >= n - 1; t--) begin
        if (t < 0 || t > 15) continue;
        for (r = 0; r < REPEATS; r++) begin
          ones = (n == 16) ? 16'hffff : 16'((32'd1 << n) - 1);
          in = {ones, ones} >> (r % 16);
          w = in | 16'($random(pick));
          thr = 4'(t);
          cycle();
          decisions++;
          if (!decided_high_s || !decided_low_s) missing++;
          if (!decided_high_s || dout_high_s !== (n >= t + 1)) errors_high++;
          if (!decided_low_s || dout_low_s !== (n >= t + 1)) errors_low++;
          margin_v = (n >= t + 1) ? -macro_high.vdiff - LIMIT_V : macro_low.vdiff - LIMIT_V;
          if (margin_v < margin_min_v) margin_min_v = margin_v;
        end
      end
    end
    $display("RESULT decisions = %0d", 2 * decisions);
    $display("RESULT missing = %0d", missing);
    $display("RESULT errors_high = %0d", errors_high);
    $display("RESULT errors_low = %0d", errors_low);
    $display("RESULT errors = %0d", errors_high + errors_low);
    $display("RESULT margin_min = %.6e", margin_min_v);
    $display("RESULT done = 1");
    $finish;
  end
endmodule
