`timescale 1ps/1fs

// Test bus of the LNA model: every select, the sentinel, two sources at once, and
// the detector and replica reads with a tone applied long enough to settle.
module lna_model_bus_tb;

  localparam real PI = 3.14159265358979;

  logic clk;
  real source, rfin, outp, outn, nf_db, atb, tone_emf_v, amplitude_cos, amplitude_sin, t;
  logic [5:0] tsel;
  logic ten, bus_short;
  integer n, k, samples;

  lna_model dut (
    .clk(clk), .source(source), .rfin(rfin), .outp(outp), .outn(outn),
    .noise_hz(0.0), .nf_db(nf_db),
    .tsel(tsel), .ten(ten), .atb(atb), .bus_short(bus_short));

  task automatic read(input string name);
    #1;
    $display("%s_atb = %.9f", name, atb);
    $display("%s_short = %0d", name, bus_short === 1'b1 ? 1 : bus_short === 1'b0 ? 0 : 2);
  endtask

  initial begin
    if (!$value$plusargs("tone_emf_v=%g", tone_emf_v)) tone_emf_v = 0.0;
    if (!$value$plusargs("tone_samples=%d", samples)) samples = 60000;
    clk = 1'b0;
    source = 0.0;
    ten = 1'b0;
    tsel = 6'b000000;
    read("idle");
    tsel = 6'b000010;
    read("ten_low");
    ten = 1'b1;
    tsel = 6'b000000;
    read("none");
    for (k = 0; k < 6; k++) begin
      tsel = 6'b1 << k;
      read($sformatf("select%0d", k));
    end
    tsel = 6'b001001;
    read("two");
    tsel = 6'bx00001;
    read("unknown");

    // a 3.5 GHz tone, 600 ns by default (eight of the detector's default time
    // constants), the last 20 ns for its amplitude
    amplitude_cos = 0.0;
    amplitude_sin = 0.0;
    for (n = 0; n < samples; n++) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
      t = (n + 1) * 10e-12;
      source = tone_emf_v * $sin(2.0 * PI * 3.5e9 * t);
      if (n >= samples - 2000) begin
        amplitude_cos += (outp - outn) * $cos(2.0 * PI * 3.5e9 * t);
        amplitude_sin += (outp - outn) * $sin(2.0 * PI * 3.5e9 * t);
      end
    end
    $display("output_v = %.9f", 2.0 / 2000 * $sqrt(amplitude_cos ** 2 + amplitude_sin ** 2));
    tsel = 6'b000001;
    read("replica_on");
    tsel = 6'b000010;
    read("detector_on");
    $finish;
  end

endmodule
