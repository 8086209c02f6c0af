`timescale 1ps/1fs

// Testbench of the LNA model: one or two tones from the source, the amplitude of
// rfin and of outp - outn at up to four probe frequencies, and the noise figure.
// With +stages it also prints the amplitude at each stage output and each side.
module lna_model_tb;

  localparam real PI = 3.14159265358979;
  localparam integer PROBES = 4;

  logic clk;
  real source, rfin, outp, outn, noise_hz, nf_db, atb;
  logic [5:0] tsel;
  logic ten, bus_short;

  real step_ps, settle_ns, window_ns, tone_emf_v;
  real tone_hz [2];
  real probe_hz [PROBES];
  // probed nodes: rfin, outp - outn, cg and cs stage outputs, outp, outn
  localparam integer NODES = 6;
  real sums_cos [PROBES][NODES], sums_sin [PROBES][NODES];
  real node [NODES];
  integer settle_samples, window_samples, n, k, m, nodes;
  real t, phase;

  function automatic real plusarg_real(input string format);
    real value;
    if (!$value$plusargs(format, value)) value = 0.0;
    return value;
  endfunction

  function automatic real amplitude(input integer probe, input integer index);
    return 2.0 / window_samples * $sqrt(sums_cos[probe][index] ** 2 + sums_sin[probe][index] ** 2);
  endfunction

  lna_model dut (
    .clk(clk), .source(source), .rfin(rfin), .outp(outp), .outn(outn),
    .noise_hz(noise_hz), .nf_db(nf_db),
    .tsel(tsel), .ten(ten), .atb(atb), .bus_short(bus_short));

  initial begin
    if (!$value$plusargs("step_ps=%g", step_ps)) step_ps = 10.0;
    if (!$value$plusargs("settle_ns=%g", settle_ns)) settle_ns = 10.0;
    if (!$value$plusargs("window_ns=%g", window_ns)) window_ns = 20.0;
    if (!$value$plusargs("tone_emf_v=%g", tone_emf_v)) tone_emf_v = 0.0;
    for (k = 0; k < 2; k++)
      tone_hz[k] = plusarg_real($sformatf("tone%0d_hz=%%g", k));
    for (k = 0; k < PROBES; k++)
      probe_hz[k] = plusarg_real($sformatf("probe%0d_hz=%%g", k));
    if (!$value$plusargs("noise_hz=%g", noise_hz)) noise_hz = 0.0;

    settle_samples = $rtoi(settle_ns * 1000.0 / step_ps + 0.5);
    window_samples = $rtoi(window_ns * 1000.0 / step_ps + 0.5);
    nodes = $test$plusargs("stages") ? NODES : 2;
    for (k = 0; k < PROBES; k++)
      for (m = 0; m < NODES; m++) begin
        sums_cos[k][m] = 0.0;
        sums_sin[k][m] = 0.0;
      end
    tsel = 6'b0;
    ten = 1'b0;
    source = 0.0;
    clk = 1'b0;

    // the model takes source at the rising edge and updates its outputs there
    for (n = 0; n < settle_samples + window_samples; n++) begin
      #(step_ps / 2.0) clk = 1'b1;
      #(step_ps / 2.0) clk = 1'b0;
      if (n >= settle_samples) begin
        t = (n - settle_samples) * step_ps * 1e-12;
        node[0] = rfin;
        node[1] = outp - outn;
        node[2] = dut.v_cg;
        node[3] = dut.v_cs;
        node[4] = outp;
        node[5] = outn;
        for (k = 0; k < PROBES; k++) begin
          phase = 2.0 * PI * probe_hz[k] * t;
          for (m = 0; m < nodes; m++) begin
            sums_cos[k][m] += node[m] * $cos(phase);
            sums_sin[k][m] += node[m] * $sin(phase);
          end
        end
      end
      t = (n + 1) * step_ps * 1e-12;
      source = tone_emf_v * ($sin(2.0 * PI * tone_hz[0] * t) + $sin(2.0 * PI * tone_hz[1] * t));
    end

    for (k = 0; k < PROBES; k++) begin
      if (probe_hz[k] > 0.0) begin
        $display("probe%0d_hz = %.6e", k, probe_hz[k]);
        $display("probe%0d_in_v = %.9e", k, amplitude(k, 0));
        $display("probe%0d_out_v = %.9e", k, amplitude(k, 1));
        if (nodes == NODES) begin
          $display("probe%0d_cg_v = %.9e", k, amplitude(k, 2));
          $display("probe%0d_cs_v = %.9e", k, amplitude(k, 3));
          $display("probe%0d_p_v = %.9e", k, amplitude(k, 4));
          $display("probe%0d_n_v = %.9e", k, amplitude(k, 5));
        end
      end
    end
    if (noise_hz > 0.0) $display("nf_db = %.6f", nf_db);
    $finish;
  end

endmodule
