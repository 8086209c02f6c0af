// Test sequencer of the LNA's analog test bus. The tester shifts a 15-bit word
// {run, settle[7:0], mask[5:0]} into the scan register, bit 0 first and run last,
// and when the load ends with run set the sequencer makes one pass over the
// masked sources in the order replica, detector, CG, CS, buffer, bias. Each
// source gets a dead cycle with tsel low, then its select, settle cycles, and
// four cycles of valid, while reset, scan_en or a clear run bit return it to
// idle with ten low.

`timescale 1ns / 1ps

module test_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       scan_en,
    input  logic       scan_in,
    output logic       scan_out,
    output logic [5:0] tsel,
    output logic       ten,
    output logic       valid
);

    localparam logic [7:0] VALID_CYCLES = 8'd4;

    typedef enum logic [1:0] {IDLE, DEAD, SETTLE, WINDOW} state_t;

    logic [14:0] scan_word;
    logic        scan_en_q;
    state_t      state;
    logic [5:0]  pending;
    logic [7:0]  count;

    logic [5:0] mask;
    logic [7:0] settle;
    logic       run;
    logic [5:0] next_source;

    assign mask   = scan_word[5:0];
    assign settle = scan_word[13:6];
    assign run    = scan_word[14];

    // lowest pending bit, which is the next source in bus order
    assign next_source = pending & (~pending + 6'd1);

    assign scan_out = scan_word[0];

    // scan register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            scan_word <= '0;
        else if (scan_en)
            scan_word <= {scan_in, scan_word[14:1]};
    end

    // pass control
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            scan_en_q <= 1'b0;
            state     <= IDLE;
            pending   <= '0;
            count     <= '0;
            tsel      <= '0;
            ten       <= 1'b0;
            valid     <= 1'b0;
        end else begin
            scan_en_q <= scan_en;

            if (scan_en || !run) begin
                state   <= IDLE;
                pending <= '0;
                tsel    <= '0;
                ten     <= 1'b0;
                valid   <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        // a pass starts only on the cycle after a load ends
                        if (scan_en_q && mask != '0) begin
                            state   <= DEAD;
                            pending <= mask;
                            ten     <= 1'b1;
                        end
                    end

                    DEAD: begin
                        tsel    <= next_source;
                        pending <= pending & ~next_source;
                        if (settle == 8'd0) begin
                            state <= WINDOW;
                            valid <= 1'b1;
                            count <= VALID_CYCLES - 8'd1;
                        end else begin
                            state <= SETTLE;
                            count <= settle - 8'd1;
                        end
                    end

                    SETTLE: begin
                        if (count == 8'd0) begin
                            state <= WINDOW;
                            valid <= 1'b1;
                            count <= VALID_CYCLES - 8'd1;
                        end else begin
                            count <= count - 8'd1;
                        end
                    end

                    WINDOW: begin
                        if (count == 8'd0) begin
                            valid <= 1'b0;
                            tsel  <= '0;
                            if (pending == '0) begin
                                state <= IDLE;
                                ten   <= 1'b0;
                            end else begin
                                state <= DEAD;
                            end
                        end else begin
                            count <= count - 8'd1;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
