`timescale 1ps/1fs

// Real-number model of the LNA's RF path and its test bus. On each rising clk the
// source sample passes the input network, the CG and CS stages into their RC loads
// (the CS current through its cascode's pole) and the two followers into their
// output nodes, one clock of latency a stage. The noise figure at noise_hz is worked
// out from the noise terms of the same parameters. Every RF parameter is read from
// the file named by +lna_params=FILE.
module lna_model (
  input  logic       clk,
  input  real        source,
  output real        rfin,
  output real        outp,
  output real        outn,
  input  real        noise_hz,
  output real        nf_db,
  input  logic [5:0] tsel,
  input  logic       ten,
  output real        atb,
  output logic       bus_short
);

  // test-bus levels at typical, from the function bench
  parameter real ATB_REPLICA = 0.826;
  parameter real ATB_DETECTOR = 0.826;
  parameter real ATB_CG = 0.566;
  parameter real ATB_CS = 0.720;
  parameter real ATB_BUFFER = 0.378;
  parameter real ATB_BIAS = 0.525;

  // atb while ten is low, no source is selected or two are
  localparam real SENTINEL = -1.0;

  // Without a parameter file the detector follows the readout's own constants
  // at typical (slope factor, coupling, bus buffer gain) and settles with the
  // time constant of the model bench's detector run at typical.
  localparam real READOUT_SLOPE = 1.394;
  localparam real READOUT_COUPLING = 0.739;
  localparam real READOUT_GAIN = 0.915;
  localparam real DET_TAU = 16e-9;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real T0_K = 290.0;
  localparam real PI = 3.14159265358979;

  // parameters, NaN until read
  real source_ohm, temp_c;
  real coil_h, coil_series_ohm, coil_parallel_ohm;
  real input_cap_f, input_gm_s, input_branch_f, input_branch_ohm;
  real cg_gm_s, cg_gm2, cg_gm3, cg_load_ohm, cg_load_f, cg_back_s, cg_back_f;
  real cs_coupling, cs_gm_s, cs_gm2, cs_gm3, cs_cascode_s, cs_load_ohm, cs_load_f;
  real fol_p_gain, fol_p_square, fol_p_cubic, fol_p_lead_s, out_p_s, out_p_f;
  real fol_n_gain, fol_n_square, fol_n_cubic, fol_n_lead_s, out_n_s, out_n_f;
  real cg_noise, cg_load_noise, cs_noise, cs_load_noise;
  real out_p_noise, out_n_noise, other_noise;

  // test bus and detector, with defaults
  real atb_replica_v, atb_detector_v, atb_cg_v, atb_cs_v, atb_buffer_v, atb_bias_v;
  real det_gain_per_v2, det_tau_s;

  logic ready;
  real step_s, last_edge_s;
  integer edges;
  logic stepping;
  logic rf_clk;

  real v_cg, v_cs, detector_v;

  function automatic real nan();
    return $bitstoreal(64'h7ff8000000000000);
  endfunction

  function automatic logic missing(input real value);
    return value != value;
  endfunction

  // parameter file
  initial begin : read_parameters
    string path, line, name;
    real value;
    integer fd, count, fields;

    source_ohm = nan(); temp_c = nan();
    coil_h = nan(); coil_series_ohm = nan(); coil_parallel_ohm = nan();
    input_cap_f = nan(); input_gm_s = nan(); input_branch_f = nan(); input_branch_ohm = nan();
    cg_gm_s = nan(); cg_gm2 = nan(); cg_gm3 = nan(); cg_load_ohm = nan(); cg_load_f = nan();
    cg_back_s = nan(); cg_back_f = nan();
    cs_coupling = nan(); cs_gm_s = nan(); cs_gm2 = nan(); cs_gm3 = nan(); cs_cascode_s = nan();
    cs_load_ohm = nan(); cs_load_f = nan();
    fol_p_gain = nan(); fol_p_square = nan(); fol_p_cubic = nan(); fol_p_lead_s = nan();
    out_p_s = nan(); out_p_f = nan();
    fol_n_gain = nan(); fol_n_square = nan(); fol_n_cubic = nan(); fol_n_lead_s = nan();
    out_n_s = nan(); out_n_f = nan();
    cg_noise = nan(); cg_load_noise = nan(); cs_noise = nan(); cs_load_noise = nan();
    out_p_noise = nan(); out_n_noise = nan(); other_noise = nan();

    atb_replica_v = ATB_REPLICA; atb_detector_v = ATB_DETECTOR; atb_cg_v = ATB_CG;
    atb_cs_v = ATB_CS; atb_buffer_v = ATB_BUFFER; atb_bias_v = ATB_BIAS;
    det_gain_per_v2 = READOUT_GAIN * (1.2 - ATB_REPLICA)
                      * (READOUT_COUPLING / (4.0 * READOUT_SLOPE * BOLTZMANN * 300.15 / CHARGE)) ** 2;
    det_tau_s = DET_TAU;
    ready = 1'b0;

    // Without a file only the test bus runs, at its typical levels.
    if ($value$plusargs("lna_params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "lna_model: can't open %s", path);
      count = 0;
      while ($fgets(line, fd)) begin
        fields = $sscanf(line, "%s %g", name, value);
        if (fields <= 0 || name.substr(0, 0) == "#") continue;
        if (fields != 2) $fatal(1, "lna_model: %s: not a 'name value' line: %s", path, line);
        // Icarus can't switch a case on a string
        if (name == "source_ohm") source_ohm = value;
        else if (name == "temp_c") temp_c = value;
        else if (name == "coil_h") coil_h = value;
        else if (name == "coil_series_ohm") coil_series_ohm = value;
        else if (name == "coil_parallel_ohm") coil_parallel_ohm = value;
        else if (name == "input_cap_f") input_cap_f = value;
        else if (name == "input_gm_s") input_gm_s = value;
        else if (name == "input_branch_f") input_branch_f = value;
        else if (name == "input_branch_ohm") input_branch_ohm = value;
        else if (name == "cg_gm_s") cg_gm_s = value;
        else if (name == "cg_gm2") cg_gm2 = value;
        else if (name == "cg_gm3") cg_gm3 = value;
        else if (name == "cg_load_ohm") cg_load_ohm = value;
        else if (name == "cg_load_f") cg_load_f = value;
        else if (name == "cg_back_s") cg_back_s = value;
        else if (name == "cg_back_f") cg_back_f = value;
        else if (name == "cs_coupling") cs_coupling = value;
        else if (name == "cs_gm_s") cs_gm_s = value;
        else if (name == "cs_gm2") cs_gm2 = value;
        else if (name == "cs_gm3") cs_gm3 = value;
        else if (name == "cs_cascode_s") cs_cascode_s = value;
        else if (name == "cs_load_ohm") cs_load_ohm = value;
        else if (name == "cs_load_f") cs_load_f = value;
        else if (name == "fol_p_gain") fol_p_gain = value;
        else if (name == "fol_p_square") fol_p_square = value;
        else if (name == "fol_p_cubic") fol_p_cubic = value;
        else if (name == "fol_p_lead_s") fol_p_lead_s = value;
        else if (name == "out_p_s") out_p_s = value;
        else if (name == "out_p_f") out_p_f = value;
        else if (name == "fol_n_gain") fol_n_gain = value;
        else if (name == "fol_n_square") fol_n_square = value;
        else if (name == "fol_n_cubic") fol_n_cubic = value;
        else if (name == "fol_n_lead_s") fol_n_lead_s = value;
        else if (name == "out_n_s") out_n_s = value;
        else if (name == "out_n_f") out_n_f = value;
        else if (name == "cg_noise") cg_noise = value;
        else if (name == "cg_load_noise") cg_load_noise = value;
        else if (name == "cs_noise") cs_noise = value;
        else if (name == "cs_load_noise") cs_load_noise = value;
        else if (name == "out_p_noise") out_p_noise = value;
        else if (name == "out_n_noise") out_n_noise = value;
        else if (name == "other_noise") other_noise = value;
        else if (name == "atb_replica_v") atb_replica_v = value;
        else if (name == "atb_detector_v") atb_detector_v = value;
        else if (name == "atb_cg_v") atb_cg_v = value;
        else if (name == "atb_cs_v") atb_cs_v = value;
        else if (name == "atb_buffer_v") atb_buffer_v = value;
        else if (name == "atb_bias_v") atb_bias_v = value;
        else if (name == "det_gain_per_v2") det_gain_per_v2 = value;
        else if (name == "det_tau_s") det_tau_s = value;
        else $fatal(1, "lna_model: %s: unknown parameter %s", path, name);
        count = count + 1;
      end
      $fclose(fd);

      if (missing(source_ohm) || missing(temp_c)
          || missing(coil_h) || missing(coil_series_ohm) || missing(coil_parallel_ohm)
          || missing(input_cap_f) || missing(input_gm_s) || missing(input_branch_f) || missing(input_branch_ohm)
          || missing(cg_gm_s) || missing(cg_gm2) || missing(cg_gm3) || missing(cg_load_ohm) || missing(cg_load_f)
          || missing(cg_back_s) || missing(cg_back_f)
          || missing(cs_coupling) || missing(cs_gm_s) || missing(cs_gm2) || missing(cs_gm3) || missing(cs_cascode_s)
          || missing(cs_load_ohm) || missing(cs_load_f)
          || missing(fol_p_gain) || missing(fol_p_square) || missing(fol_p_cubic) || missing(fol_p_lead_s)
          || missing(out_p_s) || missing(out_p_f)
          || missing(fol_n_gain) || missing(fol_n_square) || missing(fol_n_cubic) || missing(fol_n_lead_s)
          || missing(out_n_s) || missing(out_n_f)
          || missing(cg_noise) || missing(cg_load_noise) || missing(cs_noise)
          || missing(cs_load_noise) || missing(out_p_noise) || missing(out_n_noise)
          || missing(other_noise))
        $fatal(1, "lna_model: %s lacks an RF parameter", path);
      $display("lna_model: %0d parameters read from %s", count, path);
      ready = 1'b1;
    end
  end

  // sample step, taken from the clock itself
  initial begin
    stepping = 1'b0;
    step_s = 0.0;
    last_edge_s = 0.0;
    edges = 0;
  end

  always @(posedge clk) begin
    if (edges > 0) begin
      step_s = $realtime * 1e-12 - last_edge_s;
      stepping = 1'b1;
    end
    last_edge_s = $realtime * 1e-12;
    edges = edges + 1;
  end

  assign rf_clk = clk & ready & stepping;

  // RF path
  lna_model_input input_network (
    .clk(rf_clk), .step_s(step_s), .source(source), .source_ohm(source_ohm),
    .coil_h(coil_h), .coil_series_ohm(coil_series_ohm), .coil_parallel_ohm(coil_parallel_ohm),
    .input_cap_f(input_cap_f), .input_gm_s(input_gm_s), .branch_f(input_branch_f),
    .branch_ohm(input_branch_ohm), .rfin(rfin));

  // the CG has no cascode, so its current has no pole of its own
  lna_model_stage cg_stage (
    .clk(rf_clk), .step_s(step_s), .v_in(rfin), .coupling(1.0),
    .gm(cg_gm_s), .gm2(cg_gm2), .gm3(cg_gm3), .gm_tau_s(0.0), .load_ohm(cg_load_ohm), .load_f(cg_load_f),
    .polarity(1.0), .v_out(v_cg));

  lna_model_stage cs_stage (
    .clk(rf_clk), .step_s(step_s), .v_in(rfin), .coupling(cs_coupling),
    .gm(cs_gm_s), .gm2(cs_gm2), .gm3(cs_gm3), .gm_tau_s(cs_cascode_s), .load_ohm(cs_load_ohm),
    .load_f(cs_load_f), .polarity(-1.0), .v_out(v_cs));

  lna_model_follower follower_p (
    .clk(rf_clk), .step_s(step_s), .v_in(v_cg), .gain(fol_p_gain), .square(fol_p_square), .cubic(fol_p_cubic),
    .lead_s(fol_p_lead_s), .out_s(out_p_s), .out_f(out_p_f), .v_out(outp));

  lna_model_follower follower_n (
    .clk(rf_clk), .step_s(step_s), .v_in(v_cs), .gain(fol_n_gain), .square(fol_n_square), .cubic(fol_n_cubic),
    .lead_s(fol_n_lead_s), .out_s(out_n_s), .out_f(out_n_f), .v_out(outn));

  // complex arithmetic for the noise terms
  function automatic real cmul_re(input real a_re, a_im, b_re, b_im);
    return a_re * b_re - a_im * b_im;
  endfunction

  function automatic real cmul_im(input real a_re, a_im, b_re, b_im);
    return a_re * b_im + a_im * b_re;
  endfunction

  function automatic real cdiv_re(input real a_re, a_im, b_re, b_im);
    return (a_re * b_re + a_im * b_im) / (b_re * b_re + b_im * b_im);
  endfunction

  function automatic real cdiv_im(input real a_re, a_im, b_re, b_im);
    return (a_im * b_re - a_re * b_im) / (b_re * b_re + b_im * b_im);
  endfunction

  function automatic real mag2(input real re, im);
    return re * re + im * im;
  endfunction

  // Noise factor at one frequency. Each generator's output density is taken over
  // the source's, whose noise is 4 k T0 Rs through the same input network.
  function automatic real noise_factor(input real freq);
    real w, kt;
    real coil_re, coil_im, ycoil_re, ycoil_im;
    real branch_re, branch_im, yt_re, yt_im;
    real zcg_re, zcg_im, zcs_re, zcs_im;
    real zop_re, zop_im, zon_re, zon_im;
    real bp_re, bp_im, bn_re, bn_im;
    real pcg_re, pcg_im, pcs_re, pcs_im, back_re, back_im, ncg_re, ncg_im;
    real cascode_re, cascode_im, lead_re, lead_im;
    real g_re, g_im, h_re, h_im;
    real src, coil, cg_residual, cg_load, cs_channel, cs_load, buffer, t_re, t_im;

    w = 2.0 * PI * freq;
    kt = BOLTZMANN * (temp_c + 273.15);

    // coil, and everything at rfin with the source
    coil_re = coil_series_ohm;
    coil_im = w * coil_h;
    ycoil_re = cdiv_re(1.0, 0.0, coil_re, coil_im) + 1.0 / coil_parallel_ohm;
    ycoil_im = cdiv_im(1.0, 0.0, coil_re, coil_im);
    branch_re = cdiv_re(0.0, w * input_branch_f, 1.0, w * input_branch_ohm * input_branch_f);
    branch_im = cdiv_im(0.0, w * input_branch_f, 1.0, w * input_branch_ohm * input_branch_f);
    yt_re = 1.0 / source_ohm + ycoil_re + input_gm_s + branch_re;
    yt_im = ycoil_im + w * input_cap_f + branch_im;

    // stage loads and output nodes
    zcg_re = cdiv_re(cg_load_ohm, 0.0, 1.0, w * cg_load_ohm * cg_load_f);
    zcg_im = cdiv_im(cg_load_ohm, 0.0, 1.0, w * cg_load_ohm * cg_load_f);
    zcs_re = cdiv_re(cs_load_ohm, 0.0, 1.0, w * cs_load_ohm * cs_load_f);
    zcs_im = cdiv_im(cs_load_ohm, 0.0, 1.0, w * cs_load_ohm * cs_load_f);
    zop_re = cdiv_re(1.0, 0.0, out_p_s, w * out_p_f);
    zop_im = cdiv_im(1.0, 0.0, out_p_s, w * out_p_f);
    zon_re = cdiv_re(1.0, 0.0, out_n_s, w * out_n_f);
    zon_im = cdiv_im(1.0, 0.0, out_n_s, w * out_n_f);

    // followers from stage output to outp - outn, each with its lead and output pole
    lead_re = fol_p_gain * out_p_s;
    lead_im = fol_p_gain * out_p_s * w * fol_p_lead_s;
    bp_re = cmul_re(lead_re, lead_im, zop_re, zop_im);
    bp_im = cmul_im(lead_re, lead_im, zop_re, zop_im);
    lead_re = -fol_n_gain * out_n_s;
    lead_im = -fol_n_gain * out_n_s * w * fol_n_lead_s;
    bn_re = cmul_re(lead_re, lead_im, zon_re, zon_im);
    bn_im = cmul_im(lead_re, lead_im, zon_re, zon_im);

    // gain from rfin: G = gm_cg Zcg Bp - k gm_cs / (1 + s tau_cascode) Zcs Bn
    pcg_re = cmul_re(bp_re, bp_im, zcg_re, zcg_im);
    pcg_im = cmul_im(bp_re, bp_im, zcg_re, zcg_im);
    pcs_re = cmul_re(bn_re, bn_im, zcs_re, zcs_im);
    pcs_im = cmul_im(bn_re, bn_im, zcs_re, zcs_im);
    cascode_re = cdiv_re(cs_coupling * cs_gm_s, 0.0, 1.0, w * cs_cascode_s);
    cascode_im = cdiv_im(cs_coupling * cs_gm_s, 0.0, 1.0, w * cs_cascode_s);
    g_re = cg_gm_s * pcg_re - cmul_re(cascode_re, cascode_im, pcs_re, pcs_im);
    g_im = cg_gm_s * pcg_im - cmul_im(cascode_re, cascode_im, pcs_re, pcs_im);

    // a current into rfin reaches the output as G / Yt; the source's is vs / Rs
    h_re = cdiv_re(g_re, g_im, yt_re, yt_im);
    h_im = cdiv_im(g_re, g_im, yt_re, yt_im);
    src = 4.0 * BOLTZMANN * T0_K / source_ohm * mag2(h_re, h_im);

    coil = 4.0 * kt * ycoil_re * mag2(h_re, h_im);

    // A current into cg_out also moves rfin through the CG's back conductance:
    // Zcg (Bp + g_back G / Yt). The signal path needs no such term, because the
    // fitted input admittance already holds it.
    back_re = bp_re + cmul_re(cg_back_s, w * cg_back_f, h_re, h_im);
    back_im = bp_im + cmul_im(cg_back_s, w * cg_back_f, h_re, h_im);
    ncg_re = cmul_re(zcg_re, zcg_im, back_re, back_im);
    ncg_im = cmul_im(zcg_re, zcg_im, back_re, back_im);

    // CG drain noise: G / Yt through rfin less the same current at cg_out, which cancel
    t_re = h_re - ncg_re;
    t_im = h_im - ncg_im;
    cg_residual = cg_noise * mag2(t_re, t_im);

    cg_load = cg_load_noise * mag2(ncg_re, ncg_im);
    cs_channel = cs_noise * mag2(pcs_re, pcs_im);
    cs_load = cs_load_noise * mag2(pcs_re, pcs_im);
    buffer = out_p_noise * mag2(zop_re, zop_im) + out_n_noise * mag2(zon_re, zon_im);

    return 1.0 + (coil + cg_residual + cg_load + cs_channel + cs_load + buffer + other_noise) / src;
  endfunction

  always @* begin
    if (ready && noise_hz > 0.0)
      nf_db = 10.0 * $log10(noise_factor(noise_hz));
    else
      nf_db = 0.0;
  end

  // test bus
  lna_model_detector detector (
    .clk(rf_clk), .step_s(step_s), .outp(outp), .outn(outn), .tau_s(det_tau_s),
    .idle_v(atb_detector_v), .gain_per_v2(det_gain_per_v2), .detector_v(detector_v));

  always @* begin
    bus_short = 1'b0;
    atb = SENTINEL;
    if (ten === 1'b1) begin
      if ($isunknown(tsel)) begin
        bus_short = 1'bx;
      end else if ($countones(tsel) > 1) begin
        bus_short = 1'b1;
      end else begin
        case (tsel)
          6'b000001: atb = atb_replica_v;
          6'b000010: atb = detector_v;
          6'b000100: atb = atb_cg_v;
          6'b001000: atb = atb_cs_v;
          6'b010000: atb = atb_buffer_v;
          6'b100000: atb = atb_bias_v;
          default:   atb = SENTINEL;
        endcase
      end
    end
  end

endmodule
