// Reset test of the test sequencer: unknown outputs after reset and with no load.

`timescale 1ns / 1ps

module test_sequencer_reset_tb;

    localparam real PERIOD_NS = 50.0;
    localparam int  IDLE_CYCLES = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       scan_en = 1'b0;
    logic       scan_in = 1'bx;
    logic       scan_out;
    logic [5:0] tsel;
    logic       ten;
    logic       valid;

    test_sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .scan_en  (scan_en),
        .scan_in  (scan_in),
        .scan_out (scan_out),
        .tsel     (tsel),
        .ten      (ten),
        .valid    (valid)
    );

    int unknowns = 0;
    int checks = 0;

    // one count per output bit that is x or z
    task automatic check(input string when);
        logic [8:0] outputs;
        outputs = {scan_out, tsel, ten, valid};
        checks++;
        for (int i = 0; i < $bits(outputs); i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknowns++;
                $display("UNKNOWN %s: scan_out %b, tsel %b, ten %b, valid %b",
                         when, scan_out, tsel, ten, valid);
            end
        end
    endtask

    // scan_in floats while scan_en is low, as an idle tester pin may
    initial begin
        #(PERIOD_NS / 5.0) rst_n = 1'b0;
        #1 check("on reset, before any clock");

        repeat (4) begin
            #(PERIOD_NS / 2.0) clk = ~clk;
            #1 check("in reset, clock running");
        end

        #(PERIOD_NS / 5.0) rst_n = 1'b1;
        #1 check("after reset");

        repeat (2 * IDLE_CYCLES) begin
            #(PERIOD_NS / 2.0) clk = ~clk;
            #1 check("after reset, no load");
        end

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
