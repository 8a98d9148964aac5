// Yield of the one-time trim: seeded dies trimmed by the sequencer at the trim point, then read at the twelve points.
`timescale 1ps/1fs

module lirmac_yield_tb;
  // SIGMA_V, STEP_V, NOISE_V and weight_at(p), written by records/yield.tcl
  `include "lirmac_yield_params.svh"

  localparam int  DIES       = 1000;     // a batch
  localparam int  POINTS     = 12;
  localparam int  SEED       = 20261226;
  localparam int  PERIOD_PS  = 5000;
  localparam int  MAX_CLOCKS = 640;
  localparam real LIMIT_V    = 5.0e-3;   // the offset row

  int batch;

  initial
    if (!$value$plusargs("batch=%d", batch)) $fatal(1, "no +batch");

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  real  no_input = 0.0;

  always #(PERIOD_PS / 2) clk = ~clk;

  // RESULTS
  int finished = 0;
  int over = 0;
  int saturated_dies = 0;
  int unfinished = 0;
  int point_over [POINTS];
  real worst_v = 0.0;
  real worst_raw_v = 0.0;

  initial
    for (int p = 0; p < POINTS; p++) point_over[p] = 0;

  for (genvar d = 0; d < DIES; d++) begin : die
    logic       test, done, saturated, dout, decided;
    logic [4:0] trim, code;
    real        raw_v;

    lirmac_trimseq dut (
      .clk(clk), .rst_n(rst_n), .start(start), .dout(dout),
      .test(test), .trim(trim), .code(code), .done(done), .saturated(saturated));

    // The die at the trim point, with its noise. Its offset at a point is the
    // model's trip point there at the code found.
    lirmac_comp_model #(.STEP_V(STEP_V), .NOISE_V(NOISE_V)) comp (
      .clk(clk), .vin(no_input), .trim(trim), .test(test), .dout(dout), .decided(decided));

    initial begin : judge
      int  draw_seed, clocks;
      real offset_v, magnitude, die_worst;
      bit  failed;

      #1;
      draw_seed = SEED + 104729 * (batch * DIES + d) + 3;
      raw_v = SIGMA_V * real'($dist_normal(draw_seed, 0, 1000000)) / 1.0e6;
      comp.offset_v = raw_v;
      comp.seed = SEED + 7919 * (batch * DIES + d) + 1;

      @(negedge start);
      clocks = 0;
      while (!done && clocks < MAX_CLOCKS) begin
        @(negedge clk);
        clocks++;
      end
      failed = 1'b0;
      die_worst = 0.0;
      if (!done) begin
        unfinished++;
        failed = 1'b1;
      end else begin
        if (saturated) saturated_dies++;
        for (int p = 0; p < POINTS; p++) begin
          offset_v = lirmac_trip_point(raw_v, STEP_V, weight_at(p), code);
          magnitude = offset_v < 0.0 ? -offset_v : offset_v;
          if (magnitude > die_worst) die_worst = magnitude;
          if (magnitude > LIMIT_V) begin
            point_over[p]++;
            failed = 1'b1;
          end
        end
      end
      if (failed) over++;
      if (die_worst > worst_v) begin
        worst_v = die_worst;
        worst_raw_v = raw_v;
      end
      finished++;
    end
  end

  // SEQUENCE
  initial begin
    #((MAX_CLOCKS + 20) * PERIOD_PS);
    $fatal(1, "%0d of %0d dies judged", finished, DIES);
  end

  initial begin
    #(3 * PERIOD_PS + 700);
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    wait (finished == DIES);
    $display("dies = %0d", DIES);
    $display("over = %0d", over);
    $display("saturated = %0d", saturated_dies);
    $display("unfinished = %0d", unfinished);
    for (int p = 0; p < POINTS; p++)
      $display("point_over%0d = %0d", p, point_over[p]);
    $display("worst_mv = %.4f", worst_v * 1.0e3);
    $display("worst_raw_mv = %.4f", worst_raw_v * 1.0e3);
    $finish;
  end
endmodule
