`timescale 1ps/1fs

// Input network: source resistance, input coil, rfin capacitance and the CG input conductance
module lna_model_input (
  input  logic clk,
  input  real  step_s,
  input  real  source,
  input  real  source_ohm,
  input  real  coil_h,
  input  real  coil_series_ohm,
  input  real  coil_parallel_ohm,
  input  real  input_cap_f,
  input  real  input_gm_s,
  output real  rfin
);

  real conductance;
  real b0, b1, a0, a1, a2, c;
  real num0, num1, num2, den0, den1, den2;
  real x1, x2, y1, y2, y;

  initial begin
    x1 = 0.0; x2 = 0.0; y1 = 0.0; y2 = 0.0;
    rfin = 0.0;
  end

  // v(rfin)/source = (Rser + sL) / (Rs ((G + sC)(Rser + sL) + 1)), G = 1/Rs + 1/Rpar + g_in
  always @(posedge clk) begin
    conductance = 1.0 / source_ohm + 1.0 / coil_parallel_ohm + input_gm_s;
    b0 = coil_series_ohm / source_ohm;
    b1 = coil_h / source_ohm;
    a0 = conductance * coil_series_ohm + 1.0;
    a1 = conductance * coil_h + input_cap_f * coil_series_ohm;
    a2 = coil_h * input_cap_f;

    // bilinear transform
    c = 2.0 / step_s;
    num0 = b0 + b1 * c;
    num1 = 2.0 * b0;
    num2 = b0 - b1 * c;
    den0 = a0 + a1 * c + a2 * c * c;
    den1 = 2.0 * a0 - 2.0 * a2 * c * c;
    den2 = a0 - a1 * c + a2 * c * c;

    y = (num0 * source + num1 * x1 + num2 * x2 - den1 * y1 - den2 * y2) / den0;
    x2 = x1;
    x1 = source;
    y2 = y1;
    y1 = y;
    rfin <= y;
  end

endmodule
