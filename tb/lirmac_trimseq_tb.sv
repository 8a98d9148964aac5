// Self-checking bench of the trim sequencer against the comparator model on seeded dies.
`timescale 1ps/1fs

module lirmac_trimseq_tb;
  localparam int  GROUPS     = 4;        // noise 0, 0.5, 1, 1.5 steps rms
  localparam int  DIES       = 250;      // a group
  localparam real STEP_V     = 0.5e-3;
  localparam int  PERIOD_PS  = 5000;     // test clock, the comparator's own pace
  localparam int  SEED       = 20251;
  localparam int  MAX_CLOCKS = 640;      // five bit votes of 31, five checks of 93
  localparam real LOW        = -25.5;    // raw offsets in steps, 11 beyond each end
  localparam real HIGH       = 27.5;

  // DIES
  // Offsets are uniform over the range and beyond it. The TEST-mode trip point at
  // code c is OFFSET + c - 16.5 steps, so the sign crosses zero inside codes
  // 0 to 31 for offsets from -14.5 to 16.5 steps.
  function automatic real offset_steps(input int group, input int die);
    int unsigned h;
    h = (group * DIES + die + 1) * 32'd2654435761 ^ SEED;
    h = h ^ (h >> 15);
    h = h * 32'd2246822519;
    h = h ^ (h >> 13);
    h = h * 32'd3266489917;
    h = h ^ (h >> 16);
    return LOW + (HIGH - LOW) * real'(h % 32'd1000000) / 1.0e6;
  endfunction

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  real  no_input = 0.0;

  always #(PERIOD_PS / 2) clk = ~clk;

  // RESULTS
  int finished = 0;
  int failures = 0;
  int group_failures[GROUPS];
  int group_vote_failures[GROUPS];
  int group_in_range[GROUPS];
  int group_past_end[GROUPS];
  int group_edge[GROUPS];
  int group_flagged[GROUPS];
  int group_clocks[GROUPS];
  real group_worst[GROUPS];

  initial begin
    for (int g = 0; g < GROUPS; g++) begin
      group_failures[g] = 0;
      group_vote_failures[g] = 0;
      group_in_range[g] = 0;
      group_past_end[g] = 0;
      group_edge[g] = 0;
      group_flagged[g] = 0;
      group_clocks[g] = 0;
      group_worst[g] = 0.0;
    end
  end

  // Dies within one noise sigma past either end are left to the noise: the
  // flag there may go either way, so such a die must be flagged or end
  // within one step. Further out it must be flagged.
  for (genvar g = 0; g < GROUPS; g++) begin : group
    for (genvar d = 0; d < DIES; d++) begin : die
      localparam real SIGMA  = 0.5 * g;
      localparam real OFFSET = offset_steps(g, d);

      logic       test, done, saturated, dout, decided;
      logic [4:0] trim, code;

      lirmac_trimseq dut (
        .clk(clk), .rst_n(rst_n), .start(start), .dout(dout),
        .test(test), .trim(trim), .code(code), .done(done), .saturated(saturated));

      lirmac_comp_model #(
        .OFFSET_V(OFFSET * STEP_V), .STEP_V(STEP_V), .NOISE_V(SIGMA * STEP_V),
        .SEED(SEED + 7919 * (g * DIES + d) + 1)
      ) comp (
        .clk(clk), .vin(no_input), .trim(trim), .test(test), .dout(dout), .decided(decided));

      // Besides the residual, TRIM shows the vote: each of the first four
      // trial codes must stand for 16 to 31 strobes, and one more while the
      // decision is registered.
      initial begin : judge
        int         clocks, trials, length;
        logic [4:0] last;
        real        residual;
        bit         in_range, past_end, good, votes_good;

        @(negedge start);
        clocks = 0;
        trials = 0;
        length = 0;
        last = 5'bx;
        votes_good = 1'b1;
        while (!done && clocks < MAX_CLOCKS) begin
          @(negedge clk);
          clocks++;
          if (test === 1'b1 && trials < 4) begin
            if (trim === last)
              length++;
            else begin
              if (length > 0) begin
                trials++;
                if (length < 16 || length > 32) votes_good = 1'b0;
              end
              last = trim;
              length = 1;
            end
          end
        end

        residual = OFFSET + real'(code) - 16.0;
        in_range = (OFFSET >= -14.5) && (OFFSET < 16.5);
        past_end = (OFFSET < -14.5 - SIGMA - 1.0e-6) || (OFFSET >= 16.5 + SIGMA + 1.0e-6);
        if (!done || !votes_good || trials < 4)
          good = 1'b0;
        else if (test || trim !== code)
          good = 1'b0;
        else if (in_range)
          good = (residual <= 1.0) && (residual >= -1.0);
        else if (past_end)
          good = (saturated === 1'b1);
        else
          good = (saturated === 1'b1) || ((residual <= 1.0) && (residual >= -1.0));

        if (in_range) begin
          group_in_range[g]++;
          if (saturated) group_flagged[g]++;
          if ((residual < 0.0 ? -residual : residual) > group_worst[g])
            group_worst[g] = residual < 0.0 ? -residual : residual;
        end else if (past_end)
          group_past_end[g]++;
        else
          group_edge[g]++;
        if (clocks > group_clocks[g]) group_clocks[g] = clocks;

        if (!good) begin
          failures++;
          group_failures[g]++;
          if (!votes_good || trials < 4) group_vote_failures[g]++;
          $display("FAIL sigma %.1f die %0d: offset %.3f steps, done %b after %0d clocks, code %0d, trim %0d, test %b, saturated %b, residual %.3f steps, %0d trial codes, vote lengths %s",
                   SIGMA, d, OFFSET, done, clocks, code, trim, test, saturated, residual, trials,
                   votes_good ? "good" : "wrong");
        end
        finished++;
      end
    end
  end

  // SEQUENCE
  initial begin
    #((MAX_CLOCKS + 20) * PERIOD_PS);
    $fatal(1, "%0d of %0d dies judged", finished, GROUPS * DIES);
  end

  initial begin
    #(3 * PERIOD_PS + 700);
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    wait (finished == GROUPS * DIES);
    for (int g = 0; g < GROUPS; g++)
      $display("sigma %.1f steps: %0d dies, %0d in range, %0d beyond, %0d at an end; %0d failures, %0d of them on the vote length; worst in-range residual %.3f steps; %0d in range flagged; done within %0d clocks",
               0.5 * g, DIES, group_in_range[g], group_past_end[g], group_edge[g], group_failures[g], group_vote_failures[g],
               group_worst[g], group_flagged[g], group_clocks[g]);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
