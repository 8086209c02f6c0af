`timescale 1ps/1fs

// Source follower into the output node: v = gain (v_in + square v_in^2 + cubic v_in^3), output pole g_out / (2 pi C_out)
module lna_model_follower (
  input  logic clk,
  input  real  step_s,
  input  real  v_in,
  input  real  gain,
  input  real  square,
  input  real  cubic,
  input  real  out_s,
  input  real  out_f,
  output real  v_out
);

  real drive, beta;
  real drive_last, out_last;

  initial begin
    drive_last = 0.0;
    out_last = 0.0;
    v_out = 0.0;
  end

  always @(posedge clk) begin
    drive = gain * (v_in + square * v_in * v_in + cubic * v_in * v_in * v_in);
    beta = 2.0 * out_f / (out_s * step_s);
    out_last = (drive + drive_last - (1.0 - beta) * out_last) / (1.0 + beta);
    drive_last = drive;
    v_out <= out_last;
  end

endmodule
