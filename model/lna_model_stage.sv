`timescale 1ps/1fs

// Transconductance stage into its RC load: v = polarity Z (gm u + gm2 u^2 + gm3 u^3) / (1 + s gm_tau), u = coupling v_in
module lna_model_stage (
  input  logic clk,
  input  real  step_s,
  input  real  v_in,
  input  real  coupling,
  input  real  gm,
  input  real  gm2,
  input  real  gm3,
  input  real  gm_tau_s,
  input  real  load_ohm,
  input  real  load_f,
  input  real  polarity,
  output real  v_out
);

  real u, current, alpha, beta, drive;
  real current_last, delayed_last, drive_last, out_last;

  initial begin
    current_last = 0.0;
    delayed_last = 0.0;
    drive_last = 0.0;
    out_last = 0.0;
    v_out = 0.0;
  end

  always @(posedge clk) begin
    u = coupling * v_in;
    current = gm * u + gm2 * u * u + gm3 * u * u * u;

    // A zero time constant skips the section, whose bilinear form would leave a pole at z = -1.
    if (gm_tau_s > 0.0) begin
      alpha = 2.0 * gm_tau_s / step_s;
      delayed_last = (current + current_last - (1.0 - alpha) * delayed_last) / (1.0 + alpha);
    end else begin
      delayed_last = current;
    end
    current_last = current;
    drive = polarity * load_ohm * delayed_last;

    // load pole 1/(2 pi R C), bilinear transform
    beta = 2.0 * load_ohm * load_f / step_s;
    out_last = (drive + drive_last - (1.0 - beta) * out_last) / (1.0 + beta);
    drive_last = drive;
    v_out <= out_last;
  end

endmodule
