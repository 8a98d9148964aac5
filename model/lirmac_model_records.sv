// Long runs of the real-number model for the records: every N against every T, then a random sequence.
`timescale 1ps/1fs

module lirmac_model_records #(
  parameter real GAIN_V         = 33.6e-3,
  parameter real COL_OFFSET_V   = 0.0,
  parameter real OFFSET_V       = 0.0,
  parameter real STEP_V         = 0.5e-3,
  parameter real PEDESTAL_STEPS = 0.5,
  parameter real T0_S           = 300e-12,
  parameter real TAU_S          = 60e-12,
  parameter real VREF_V         = 1.0,
  parameter real NOISE_V        = 0.0,
  parameter real LIMIT_V        = 5.0e-3,   // offset row's limit, either sign
  parameter real STRESS_NOISE_V = 1.0e-3,   // noise row's limit
  parameter int  REPEATS        = 200,      // decisions a case in the linearity run
  parameter int  CYCLES         = 100000,   // random sequence
  parameter int  SEED           = 1
);
  localparam real PERIOD_PS = 20000.0;
  localparam int  TRIPS = 3;                // raw offset at code 16, +LIMIT_V, -LIMIT_V
  localparam int  RUNS = 2 * TRIPS;         // the corner's noise, then the stress noise

  logic        clk = 1'b1;
  logic [15:0] in = '0, w = '0;
  logic [3:0]  thr = '0;
  logic [RUNS-1:0] dout, decided;
  logic [RUNS-1:0] dout_s, decided_s;
  real  vdiff;

  // MACROS
  for (genvar i = 0; i < RUNS; i++) begin : run
    localparam real TRIP_V = (i % TRIPS == 0) ? OFFSET_V : ((i % TRIPS == 1) ? LIMIT_V : -LIMIT_V);
    localparam real SIGMA_V = (i < TRIPS) ? NOISE_V : STRESS_NOISE_V;
    lirmac_model #(.GAIN_V(GAIN_V), .COL_OFFSET_V(COL_OFFSET_V), .OFFSET_V(TRIP_V), .STEP_V(STEP_V),
                   .PEDESTAL_STEPS(PEDESTAL_STEPS), .T0_S(T0_S), .TAU_S(TAU_S), .VREF_V(VREF_V),
                   .NOISE_V(SIGMA_V), .SEED(SEED + i)) macro (
      .clk(clk), .in(in), .w(w), .thr(thr), .trim(5'd16), .test(1'b0),
      .dout(dout[i]), .decided(decided[i]));
  end

  assign vdiff = run[0].macro.vdiff;

  function automatic real trip_of(input int i);
    return (i % TRIPS == 0) ? OFFSET_V : ((i % TRIPS == 1) ? LIMIT_V : -LIMIT_V);
  endfunction

  // ONE CYCLE
  // Outputs are sampled 1 ps before CLK rises, which clears decided.
  task automatic cycle();
    #(PERIOD_PS / 2.0) clk = 1'b0;
    #(PERIOD_PS / 2.0 - 1.0);
    dout_s = dout;
    decided_s = decided;
    #1 clk = 1'b1;
  endtask

  // RUN
  int  errors[RUNS], first_one[RUNS][16];
  int  n, t, r, i, pick, expected;
  real margin, margin_min[TRIPS];
  logic [15:0] ones;

  initial begin
    pick = SEED;
    for (i = 0; i < RUNS; i++) errors[i] = 0;
    for (i = 0; i < TRIPS; i++) margin_min[i] = 1.0;

    // every N against every T
    for (t = 0; t <= 15; t++) begin
      for (i = 0; i < RUNS; i++) first_one[i][t] = 17;
      for (n = 0; n <= 16; n++) begin
        expected = (n >= t + 1);
        for (r = 0; r < REPEATS; r++) begin
          ones = (n == 16) ? 16'hffff : 16'((32'd1 << n) - 1);
          in = {ones, ones} >> (r % 16);
          w = in | 16'($random(pick));
          thr = 4'(t);
          cycle();
          for (i = 0; i < RUNS; i++) begin
            if (!decided_s[i] || dout_s[i] !== expected[0]) errors[i]++;
            if (r == 0 && dout_s[i] && first_one[i][t] == 17) first_one[i][t] = n;
          end
        end
        for (i = 0; i < TRIPS; i++) begin
          margin = expected ? -vdiff - trip_of(i) : trip_of(i) + vdiff;
          if (margin < margin_min[i]) margin_min[i] = margin;
        end
      end
    end
    $display("RESULT linearity_decisions = %0d", 16 * 17 * REPEATS);
    for (i = 0; i < RUNS; i++) begin
      $write("FIRST_ONE %0d:", i);
      for (t = 0; t <= 15; t++) $write(" %0d", first_one[i][t]);
      $write("\n");
      $display("RESULT linearity_errors_%0d = %0d", i, errors[i]);
    end
    for (i = 0; i < TRIPS; i++) $display("RESULT linearity_margin_%0d = %.6e", i, margin_min[i]);

    // random sequence
    for (i = 0; i < RUNS; i++) errors[i] = 0;
    for (r = 0; r < CYCLES; r++) begin
      in = 16'($random(pick));
      w = 16'($random(pick));
      thr = 4'($random(pick));
      expected = ($countones(in & w) >= int'(thr) + 1);
      cycle();
      for (i = 0; i < RUNS; i++)
        if (!decided_s[i] || dout_s[i] !== expected[0]) errors[i]++;
    end
    $display("RESULT random_decisions = %0d", CYCLES);
    for (i = 0; i < RUNS; i++) $display("RESULT random_errors_%0d = %0d", i, errors[i]);
    $display("RESULT done = 1");
    $finish;
  end
endmodule
