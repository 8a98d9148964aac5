// Real-number model of the lirmac column and its trimmed double-tail comparator.
`timescale 1ps/1fs

// COLUMN
// SUM - REF before the strobe: (T + 0.5 - N) x gain, plus the column's own offset.
module lirmac_column_model #(
  parameter real GAIN_V   = 33.6e-3,  // one count at the corner
  parameter real OFFSET_V = 0.0       // SUM - REF at N = T + 0.5
) (
  input  logic [15:0] in,
  input  logic [15:0] w,
  input  logic [3:0]  thr,
  output real         vdiff
);
  wire [15:0] product = in & w;
  int n;

  assign n = $countones(product);
  assign vdiff = (real'(thr) + 0.5 - real'(n)) * GAIN_V + OFFSET_V;
endmodule

// TRIP POINT
// The raw offset at the mid code plus the code's distance from it in steps,
// each step scaled by the trim's weight at the supply and temperature.
function automatic real lirmac_trip_point(input real offset_v, input real step_v, input real weight,
                                          input logic [4:0] code);
  return offset_v + (real'(code) - 16.0) * step_v * weight;
endfunction

// COMPARATOR WITH TRIM
// The strobe is CLK falling. The trip point is the raw offset at the mid code
// plus the code's distance from it in steps, each step scaled by the trim's
// weight at the model's supply and temperature; TEST shorts the input and
// lowers the trip point by the pedestal. DOUT = 1 is OUTN falling (input above
// the trip).
module lirmac_comp_model #(
  parameter real OFFSET_V       = 0.0,      // trip point at code 16, TEST off
  parameter real STEP_V         = 0.5e-3,   // trip point a code, at the trim point (1.2 V, 27 C)
  parameter real WEIGHT         = 1.0,      // step here over the step at the trim point
  parameter real PEDESTAL_STEPS = 0.5,      // TEST shift down, in steps
  parameter real T0_S           = 300e-12,  // regeneration law: t0 + tau ln(Vref / |v|)
  parameter real TAU_S          = 60e-12,
  parameter real VREF_V         = 1.0,
  parameter real NOISE_V        = 0.0,      // input-referred rms, from .noise
  parameter int  SEED           = 1
) (
  input  logic       clk,
  input  real        vin,             // INP - INN
  input  logic [4:0] trim,
  input  logic       test,
  output logic       dout,
  output logic       decided          // high from the decision to CLK rising
);
  // A balanced latch resolves no slower than at 1 uV.
  localparam real VMIN_V = 1e-6;

  int  seed = SEED;
  real offset_v = OFFSET_V;   // a bench may set a die's own draw here before the first strobe
  real trip, v, magnitude, delay_s;

  function automatic real gauss();
    return real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
  endfunction

  function automatic real trip_point(input logic [4:0] code, input logic in_test);
    real t;
    t = lirmac_trip_point(offset_v, STEP_V, WEIGHT, code);
    return in_test ? t - PEDESTAL_STEPS * STEP_V : t;
  endfunction

  initial begin
    dout = 1'b0;
    decided = 1'b0;
  end

  always @(negedge clk) begin
    trip = trip_point(trim, test);
    v = (test ? 0.0 : vin) - trip + NOISE_V * gauss();
    magnitude = (v < 0.0) ? -v : v;
    if (magnitude < VMIN_V) magnitude = VMIN_V;
    delay_s = T0_S + TAU_S * $ln(VREF_V / magnitude);
    #(delay_s * 1.0e12) begin
      dout = (v > 0.0);
      decided = 1'b1;
    end
  end

  always @(posedge clk) decided = 1'b0;
endmodule

// MACRO
// W stands for the stored weights; writes are not modelled.
module lirmac_model #(
  parameter real GAIN_V         = 33.6e-3,
  parameter real COL_OFFSET_V   = 0.0,
  parameter real OFFSET_V       = 0.0,
  parameter real STEP_V         = 0.5e-3,
  parameter real WEIGHT         = 1.0,
  parameter real PEDESTAL_STEPS = 0.5,
  parameter real T0_S           = 300e-12,
  parameter real TAU_S          = 60e-12,
  parameter real VREF_V         = 1.0,
  parameter real NOISE_V        = 0.0,
  parameter int  SEED           = 1
) (
  input  logic        clk,
  input  logic [15:0] in,
  input  logic [15:0] w,
  input  logic [3:0]  thr,
  input  logic [4:0]  trim,
  input  logic        test,
  output logic        dout,
  output logic        decided
);
  real vdiff;

  lirmac_column_model #(.GAIN_V(GAIN_V), .OFFSET_V(COL_OFFSET_V)) column (
    .in(in), .w(w), .thr(thr), .vdiff(vdiff));

  lirmac_comp_model #(.OFFSET_V(OFFSET_V), .STEP_V(STEP_V), .WEIGHT(WEIGHT), .PEDESTAL_STEPS(PEDESTAL_STEPS),
                      .T0_S(T0_S), .TAU_S(TAU_S), .VREF_V(VREF_V), .NOISE_V(NOISE_V),
                      .SEED(SEED)) comp (
    .clk(clk), .vin(-vdiff), .trim(trim), .test(test), .dout(dout), .decided(decided));
endmodule
