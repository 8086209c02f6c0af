// Test sequencer as one input and one output vector for ngspice's d_cosim

`timescale 1ns / 1ps

module test_sequencer_cosim (
    input  logic [3:0] pins_in,
    output logic [8:0] pins_out
);

    // d_cosim hands over the first pin of a vector as its top bit
    test_sequencer sequencer (
        .clk      (pins_in[3]),
        .rst_n    (pins_in[2]),
        .scan_en  (pins_in[1]),
        .scan_in  (pins_in[0]),
        .scan_out (pins_out[8]),
        .valid    (pins_out[7]),
        .ten      (pins_out[6]),
        .tsel     (pins_out[5:0])
    );

endmodule
