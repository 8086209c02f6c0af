`timescale 1ps/1fs

// Square-law detector: its reading drops from the replica's by
// G (vdd - V_rep) (k Vp / (4 n kT/q))^2, with Vp^2 twice the filtered mean square of outp - outn.
module lna_model_detector (
  input  logic clk,
  input  real  step_s,
  input  real  outp,
  input  real  outn,
  input  real  tau_s,
  input  real  vdd_v,
  input  real  temp_c,
  input  real  replica_v,
  input  real  idle_v,
  input  real  slope,
  input  real  coupling_ratio,
  input  real  buffer_gain,
  output real  detector_v
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;

  real mean_square, thermal_v, scale;

  initial begin
    mean_square = 0.0;
    detector_v = idle_v;
  end

  always @(posedge clk) begin
    mean_square = mean_square + (step_s / tau_s) * ((outp - outn) * (outp - outn) - mean_square);
  end

  always @* begin
    thermal_v = BOLTZMANN * (temp_c + 273.15) / CHARGE;
    scale = coupling_ratio / (4.0 * slope * thermal_v);
    detector_v = idle_v - buffer_gain * (vdd_v - replica_v) * scale * scale * 2.0 * mean_square;
  end

endmodule
