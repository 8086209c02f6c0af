// Self-checking testbench of the test sequencer driving the macro model's test bus.

`timescale 1ns / 1ps

module test_sequencer_tb;

    localparam real PERIOD_NS = 50.0;
    localparam real ATB_TOLERANCE = 1.0e-3;
    localparam int  MAX_CYCLES = 200000;
    localparam int  MAX_PRINTED = 100;
    localparam int  RANDOM_OPERATIONS = 400;

    // source levels at typical, bit 0 (replica) to bit 5 (bias)
    real level [6] = '{0.826, 0.826, 0.566, 0.720, 0.378, 0.525};

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       scan_en = 1'b0;
    logic       scan_in = 1'b0;
    logic       scan_out;
    logic [5:0] tsel;
    logic       ten;
    logic       valid;
    real        atb;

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

    lna_model model (
        .tsel (tsel),
        .ten  (ten),
        .atb  (atb)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // failures

    int failures = 0;
    int cycles = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_PRINTED)
            $display("FAIL at %t: %s", $realtime, message);
    endtask

    // word and source helpers

    function automatic logic [14:0] scan_word(input logic run, input logic [7:0] settle,
                                              input logic [5:0] mask);
        return {run, settle, mask};
    endfunction

    function automatic logic [14:0] after_shift(input logic [14:0] old, input logic [14:0] bits,
                                                input int count);
        logic [14:0] word;
        word = old;
        for (int i = 0; i < count; i++)
            word = {bits[i % 15], word[14:1]};
        return word;
    endfunction

    function automatic string order_of(input logic [5:0] mask);
        string order = "";
        for (int source = 0; source < 6; source++)
            if (mask[source]) order = $sformatf("%s%0d", order, source);
        return order;
    endfunction

    function automatic int source_of(input logic [5:0] select);
        for (int source = 0; source < 6; source++)
            if (select == (6'd1 << source)) return source;
        return -1;
    endfunction

    // Reference: a pass is a timeline of slots of settle + 5 cycles, one slot
    // per masked source, each a dead cycle, settle cycles and four valid cycles.

    logic [14:0] ref_word = '0;
    logic        ref_shifted = 1'b0;
    logic        ref_active = 1'b0;
    int          ref_cycle = 0;
    logic [5:0]  ref_mask = '0;
    int          ref_settle = 0;

    function automatic int pass_length(input logic [5:0] mask, input int settle);
        return $countones(mask) * (settle + 5);
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_word    <= '0;
            ref_shifted <= 1'b0;
            ref_active  <= 1'b0;
            ref_cycle   <= 0;
        end else begin
            ref_shifted <= scan_en;
            if (scan_en) begin
                ref_word   <= {scan_in, ref_word[14:1]};
                ref_active <= 1'b0;
            end else if (!ref_word[14]) begin
                ref_active <= 1'b0;
            end else if (ref_shifted) begin
                ref_active <= ref_word[5:0] != '0;
                ref_cycle  <= 0;
                ref_mask   <= ref_word[5:0];
                ref_settle <= ref_word[13:6];
            end else if (ref_active) begin
                if (ref_cycle == pass_length(ref_mask, ref_settle) - 1)
                    ref_active <= 1'b0;
                else
                    ref_cycle <= ref_cycle + 1;
            end
        end
    end

    task automatic expected_outputs(output logic [5:0] select, output logic enable,
                                    output logic window, output int source);
        int position;
        bit found;
        select = '0;
        enable = 1'b0;
        window = 1'b0;
        source = -1;
        found = 0;
        if (ref_active) begin
            enable = 1'b1;
            position = ref_cycle;
            for (int s = 0; s < 6; s++) begin
                if (ref_mask[s] && !found) begin
                    if (position < ref_settle + 5) begin
                        found = 1;
                        if (position > 0) begin
                            select = 6'd1 << s;
                            source = s;
                            window = position > ref_settle;
                        end
                    end else begin
                        position -= ref_settle + 5;
                    end
                end
            end
        end
    endtask

    // cycle checks, halfway between clock edges

    logic [5:0] previous_tsel = '0;
    logic       previous_ten = 1'b0;
    logic       previous_valid = 1'b0;
    int         passes_seen = 0;
    string      order_seen = "";

    task automatic check_outputs();
        logic [5:0] select;
        logic       enable;
        logic       window;
        int         source;
        expected_outputs(select, enable, window, source);

        if (tsel !== select)
            fail($sformatf("tsel %b, expected %b", tsel, select));
        if (ten !== enable)
            fail($sformatf("ten %b, expected %b", ten, enable));
        if (valid !== window)
            fail($sformatf("valid %b, expected %b", valid, window));
        if (scan_out !== ref_word[0])
            fail($sformatf("scan_out %b, expected %b", scan_out, ref_word[0]));

        if ($countones(tsel) > 1)
            fail($sformatf("tsel %b selects two sources", tsel));
        if (tsel != '0 && previous_tsel != '0 && tsel != previous_tsel)
            fail($sformatf("tsel %b follows %b with no dead cycle", tsel, previous_tsel));
        if (tsel != '0 && !ten)
            fail($sformatf("tsel %b with ten low", tsel));
        if (valid && tsel == '0)
            fail("valid with no source selected");

        if (valid === 1'b1 && source >= 0) begin
            if (atb > level[source] + ATB_TOLERANCE || atb < level[source] - ATB_TOLERANCE)
                fail($sformatf("atb %.4f V in the window of source %0d, expected %.4f V",
                               atb, source, level[source]));
        end

        if (ten && !previous_ten)
            passes_seen++;
        if (valid && !previous_valid)
            order_seen = $sformatf("%s%0d", order_seen, source_of(tsel));

        previous_tsel  = tsel;
        previous_ten   = ten;
        previous_valid = valid;
    endtask

    always @(negedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES) begin
            $display("sequencer bench: no end after %0d cycles", MAX_CYCLES);
            $fatal(1);
        end
        check_outputs();
    end

    // tester actions, each starting and ending at a falling clock edge

    logic [14:0] loaded_word = '0;
    bit          loaded_known = 1'b1;

    task automatic shift(input logic [14:0] word, input int bits);
        logic [14:0] shifted_out;
        for (int i = 0; i < bits; i++) begin
            shifted_out[i % 15] = scan_out;
            scan_en = 1'b1;
            scan_in = word[i % 15];
            @(negedge clk);
        end
        scan_en = 1'b0;
        scan_in = 1'b0;

        // the previous full word must come out bit 0 first
        if (bits == 15 && loaded_known && shifted_out !== loaded_word)
            fail($sformatf("scan_out gave %h, expected the previous word %h",
                           shifted_out, loaded_word));
        loaded_known = bits == 15;
        loaded_word  = word;
    endtask

    task automatic load(input logic [14:0] word);
        shift(word, 15);
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic start_case();
        passes_seen = 0;
        order_seen  = "";
    endtask

    task automatic end_case(input string name, input int passes, input string order);
        if (passes_seen != passes)
            fail($sformatf("%s: %0d passes, expected %0d", name, passes_seen, passes));
        if (order_seen != order)
            fail($sformatf("%s: windows of sources '%s', expected '%s'", name, order_seen, order));
    endtask

    // one load and the pass it gives, then as long again to see that it stays idle
    task automatic single_pass(input string name, input logic run, input logic [7:0] settle,
                               input logic [5:0] mask);
        start_case();
        load(scan_word(run, settle, mask));
        wait_cycles(2 * pass_length(mask, settle) + 20);
        if (run)
            end_case(name, mask != '0, order_of(mask));
        else
            end_case(name, 0, "");
    endtask

    // sequence

    logic [14:0] first;
    logic [14:0] word;
    int          seed = 20240611;
    int          bits;
    int          gap;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        #(PERIOD_NS / 5.0) rst_n = 1'b0;
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(10);

        // passes over every source, settle counts of 3, 0, 1 and 255
        single_pass("all sources", 1'b1, 8'd3, 6'b111111);
        single_pass("settle 0", 1'b1, 8'd0, 6'b101010);
        single_pass("settle 1", 1'b1, 8'd1, 6'b010101);
        single_pass("settle 255", 1'b1, 8'd255, 6'b100001);
        single_pass("one source", 1'b1, 8'd2, 6'b001000);

        // loads that give no pass
        single_pass("empty mask", 1'b1, 8'd4, 6'b000000);
        single_pass("run clear", 1'b0, 8'd4, 6'b111111);

        // scan_en raised in the second window, then a full load
        start_case();
        load(scan_word(1'b1, 8'd5, 6'b111111));
        wait_cycles(18);
        load(scan_word(1'b1, 8'd2, 6'b000110));
        wait_cycles(40);
        end_case("abort by a load", 2, "0112");

        // run cleared in the second slot
        start_case();
        load(scan_word(1'b1, 8'd4, 6'b111111));
        wait_cycles(12);
        load(scan_word(1'b0, 8'd4, 6'b111111));
        wait_cycles(80);
        end_case("run cleared", 1, "0");

        // load cut short with a clear bit last: no pass
        start_case();
        load(scan_word(1'b1, 8'd2, 6'b001111));
        wait_cycles(10);
        shift(15'b000000000011111, 6);
        wait_cycles(60);
        end_case("short load, run clear", 1, "0");

        // load cut short with a set bit last: a pass over the half-shifted word
        start_case();
        first = scan_word(1'b1, 8'd21, 6'b000011);
        load(first);
        wait_cycles(3);
        shift(15'b000000000100000, 6);
        word = after_shift(first, 15'b000000000100000, 6);
        wait_cycles(2 * pass_length(word[5:0], word[13:6]) + 20);
        end_case("short load, run set", 2, order_of(word[5:0]));

        // one cycle of scan_en in the first window
        start_case();
        first = scan_word(1'b1, 8'd6, 6'b000111);
        load(scan_word(1'b0, 8'd6, 6'b000111));
        load(first);
        wait_cycles(9);
        shift(15'h7fff, 1);
        word = after_shift(first, 15'h7fff, 1);
        wait_cycles(2 * pass_length(word[5:0], word[13:6]) + 20);
        end_case("one shift", 2, $sformatf("0%s", order_of(word[5:0])));

        // a new load in the last window and one right after a pass
        start_case();
        load(scan_word(1'b1, 8'd1, 6'b000011));
        wait_cycles(11);
        load(scan_word(1'b1, 8'd0, 6'b010000));
        wait_cycles(5);
        load(scan_word(1'b1, 8'd0, 6'b100000));
        wait_cycles(20);
        end_case("back to back", 3, "0145");

        // reset in a settle, away from the clock edges
        start_case();
        load(scan_word(1'b1, 8'd20, 6'b111111));
        wait_cycles(30);
        #(PERIOD_NS / 4.0) rst_n = 1'b0;
        #1;
        if (tsel !== '0 || ten !== 1'b0 || valid !== 1'b0 || scan_out !== 1'b0)
            fail("outputs not cleared at once by reset");
        wait_cycles(2);
        #(PERIOD_NS / 4.0) rst_n = 1'b1;
        loaded_word = '0;
        wait_cycles(60);
        end_case("reset", 1, "0");

        // random loads, cut loads and aborts from a fixed seed
        for (int operation = 0; operation < RANDOM_OPERATIONS; operation++) begin
            word = $random(seed);
            word[13:6] = ($random(seed) & 3) == 0 ? word[13:6] : word[13:6] & 8'h07;
            bits = ($random(seed) & 3) == 0 ? 1 + ($random(seed) & 31) : 15;
            gap = $random(seed) & 127;
            shift(word, bits);
            wait_cycles(gap);
        end
        wait_cycles(2000);

        $display("failures = %0d", failures);
        $display("checked_cycles = %0d", cycles);
        $finish;
    end

endmodule
