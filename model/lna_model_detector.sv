`timescale 1ps/1fs

// Square-law detector: its reading drops from the idle level by gain_per_v2 Vp^2,
// with Vp^2 twice the mean square of outp - outn through a first-order filter.
module lna_model_detector (
  input  logic clk,
  input  real  step_s,
  input  real  outp,
  input  real  outn,
  input  real  tau_s,
  input  real  idle_v,
  input  real  gain_per_v2,
  output real  detector_v
);

  real mean_square;

  initial begin
    mean_square = 0.0;
    detector_v = idle_v;
  end

  always @(posedge clk) begin
    mean_square = mean_square + (step_s / tau_s) * ((outp - outn) * (outp - outn) - mean_square);
  end

  always @* detector_v = idle_v - gain_per_v2 * 2.0 * mean_square;

endmodule
