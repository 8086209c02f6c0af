`timescale 1ps/1fs

// Source follower into the output node: v = gain (v_in + square v_in^2 + cubic v_in^3) (1 + s lead) / (1 + s out_f / out_s)
module lna_model_follower (
  input  logic clk,
  input  real  step_s,
  input  real  v_in,
  input  real  gain,
  input  real  square,
  input  real  cubic,
  input  real  lead_s,
  input  real  out_s,
  input  real  out_f,
  output real  v_out
);

  real drive, alpha, beta;
  real drive_last, out_last;

  initial begin
    drive_last = 0.0;
    out_last = 0.0;
    v_out = 0.0;
  end

  // the lead is the gate-source capacitance over gm, the pole the output node's
  always @(posedge clk) begin
    drive = gain * (v_in + square * v_in * v_in + cubic * v_in * v_in * v_in);
    alpha = 2.0 * lead_s / step_s;
    beta = 2.0 * out_f / (out_s * step_s);
    out_last = ((1.0 + alpha) * drive + (1.0 - alpha) * drive_last - (1.0 - beta) * out_last) / (1.0 + beta);
    drive_last = drive;
    v_out <= out_last;
  end

endmodule
