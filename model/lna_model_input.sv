`timescale 1ps/1fs

// Input network: source resistance, input coil, rfin capacitance, the CG input
// conductance and a lossy branch (a capacitance behind a resistance)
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
  input  real  branch_f,
  input  real  branch_ohm,
  output real  rfin
);

  real conductance, tau, c;
  real n [4], d [4], b [4], a [4];
  real x [4], y [4];
  integer k, j;

  // coefficient of 1/z^j in (1 + 1/z)^(3-k) (1 - 1/z)^k; Icarus has no array parameters
  function automatic real expand(input integer k, input integer j);
    case (k * 4 + j)
      0, 3, 4, 5, 8, 11, 12: expand = 1.0;
      1, 2, 14: expand = 3.0;
      6, 7, 9, 10, 15: expand = -1.0;
      13: expand = -3.0;
      default: expand = 0.0;
    endcase
  endfunction

  initial begin
    for (k = 0; k < 4; k++) begin
      x[k] = 0.0;
      y[k] = 0.0;
    end
    rfin = 0.0;
  end

  // v(rfin)/source = 1 / (Rs Y), Y = G + sC + 1/(Rser + sL) + sCb/(1 + s Rb Cb), G = 1/Rs + 1/Rpar + g_in,
  // as N(s)/D(s) over (Rser + sL)(1 + s Rb Cb), then the bilinear transform
  always @(posedge clk) begin
    conductance = 1.0 / source_ohm + 1.0 / coil_parallel_ohm + input_gm_s;
    tau = branch_ohm * branch_f;
    n[0] = coil_series_ohm / source_ohm;
    n[1] = (coil_h + coil_series_ohm * tau) / source_ohm;
    n[2] = coil_h * tau / source_ohm;
    n[3] = 0.0;
    d[0] = conductance * coil_series_ohm + 1.0;
    d[1] = conductance * (coil_h + coil_series_ohm * tau) + input_cap_f * coil_series_ohm + tau
           + branch_f * coil_series_ohm;
    d[2] = conductance * coil_h * tau + input_cap_f * (coil_h + coil_series_ohm * tau) + branch_f * coil_h;
    d[3] = input_cap_f * coil_h * tau;

    c = 2.0 / step_s;
    for (j = 0; j < 4; j++) begin
      b[j] = 0.0;
      a[j] = 0.0;
      for (k = 0; k < 4; k++) begin
        b[j] = b[j] + n[k] * c ** k * expand(k, j);
        a[j] = a[j] + d[k] * c ** k * expand(k, j);
      end
    end

    x[0] = source;
    y[0] = (b[0] * x[0] + b[1] * x[1] + b[2] * x[2] + b[3] * x[3] - a[1] * y[1] - a[2] * y[2] - a[3] * y[3]) / a[0];
    for (k = 3; k > 0; k--) begin
      x[k] = x[k - 1];
      y[k] = y[k - 1];
    end
    rfin <= y[0];
  end

endmodule
