`timescale 1ps/1fs

// Transconductance stage into its RC load: v = polarity Z (gm u + gm2 u^2 + gm3 u^3), u = coupling v_in
module lna_model_stage (
  input  logic clk,
  input  real  step_s,
  input  real  v_in,
  input  real  coupling,
  input  real  gm_s,
  input  real  gm2,
  input  real  gm3,
  input  real  load_ohm,
  input  real  load_f,
  input  real  polarity,
  output real  v_out
);

  real u, current, drive, beta;
  real drive_last, out_last;

  initial begin
    drive_last = 0.0;
    out_last = 0.0;
    v_out = 0.0;
  end

  always @(posedge clk) begin
    u = coupling * v_in;
    current = gm_s * u + gm2 * u * u + gm3 * u * u * u;
    drive = polarity * load_ohm * current;

    // load pole 1/(2 pi R C), bilinear transform
    beta = 2.0 * load_ohm * load_f / step_s;
    out_last = (drive + drive_last - (1.0 - beta) * out_last) / (1.0 + beta);
    drive_last = drive;
    v_out <= out_last;
  end

endmodule
