// Reset test of the trim sequencer: counts unknown outputs once reset has asserted.
`timescale 1ps/1fs

module lirmac_trimseq_reset_tb;
  localparam int PERIOD_PS = 5000;
  localparam int SEARCH_CLOCKS = 700;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       start = 1'bx;
  logic       dout = 1'bx;
  logic       test, done, saturated;
  logic [4:0] trim, code;

  lirmac_trimseq dut (
    .clk(clk), .rst_n(rst_n), .start(start), .dout(dout),
    .test(test), .trim(trim), .code(code), .done(done), .saturated(saturated));

  always #(PERIOD_PS / 2) clk = ~clk;

  // CHECK
  int samples = 0;
  int unknown_outputs = 0;

  task automatic sample(input string when);
    logic [12:0] outputs;
    outputs = {test, trim, code, done, saturated};
    samples++;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_outputs++;
        $display("UNKNOWN %s at %.1f ns: test %b trim %b code %b done %b saturated %b",
                 when, $realtime / 1000.0, test, trim, code, done, saturated);
      end
  endtask

  task automatic clocks(input int n, input string when);
    repeat (n) begin
      @(posedge clk) #100 sample(when);
      @(negedge clk) #100 sample(when);
    end
  endtask

  // SEQUENCE
  // Power-up with every input unknown, then reset asserted off a clock edge.
  int seed = 5;

  initial begin
    #(2 * PERIOD_PS + 1300);
    rst_n = 1'b0;
    #100 sample("at reset");

    clocks(4, "in reset, inputs unknown");
    start = 1'b1;
    dout = 1'b1;
    clocks(2, "in reset, inputs high");
    start = 1'bz;
    dout = 1'b0;
    clocks(2, "in reset, inputs floating");

    // Release away from the rising edge; DOUT may stay unknown while idle.
    start = 1'b0;
    dout = 1'bx;
    @(negedge clk) #700 rst_n = 1'b1;
    clocks(8, "idle after reset");

    // A whole search on random decisions, then idle again.
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    for (int i = 0; i < SEARCH_CLOCKS && !done; i++) begin
      @(negedge clk) dout = $urandom(seed) % 2;
      seed++;
      #100 sample("searching");
    end
    if (!done)
      $fatal(1, "search not done within %0d clocks", SEARCH_CLOCKS);
    dout = 1'bx;
    clocks(8, "done, DOUT unknown");

    // Reset in the middle of a search, with DOUT unknown at that moment.
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (40) begin
      @(negedge clk) dout = $urandom(seed) % 2;
      seed++;
    end
    #1200 dout = 1'bx;
    rst_n = 1'b0;
    #100 sample("reset during a search");
    start = 1'bx;
    clocks(4, "in reset after a search");
    start = 1'b0;
    @(negedge clk) #700 rst_n = 1'b1;
    clocks(4, "idle after the second reset");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule
