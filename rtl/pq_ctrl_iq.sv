`timescale 1ns/1ps

// I/Q trim calibration

module pq_ctrl_iq #(
    parameter int DECISION_CYCLES = 8
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       start,
    input  logic       iqcmp,
    output logic [4:0] trima,
    output logic [4:0] trimb,
    output logic       chop,
    output logic       busy,
    output logic       fail
);

    localparam int TIMER_BITS = $clog2(DECISION_CYCLES);
    localparam int ONES_BITS  = $clog2(DECISION_CYCLES + 1);

    typedef enum logic [1:0] {IDLE, SETTLE, DECIDE} state_t;

    state_t                state;
    logic [4:0]            code;
    logic [4:0]            mask;
    logic [4:0]            trip;
    logic [TIMER_BITS-1:0] timer;
    logic [ONES_BITS-1:0]  ones;
    logic [ONES_BITS-1:0]  ones_next;
    logic                  raise;
    logic [4:0]            kept;
    logic [5:0]            trip_sum;
    logic [4:0]            mean;
    logic                  clk_gated;

    // Stop the clock while the code is frozen. Every register then holds, since idle leaves
    // trima and trimb at the code and chop and busy low, and only start leaves idle.
    pq_ctrl_gate gate (
        .clk       (clk),
        .enable    (start || state != IDLE),
        .clk_gated (clk_gated)
    );

    // Mirror trima into trimb about 16. Code 0 would need 32, so trimb stops at 31 there.
    function automatic logic [4:0] mirror(input logic [4:0] value);
        return (value == 5'd0) ? 5'd31 : 5'd0 - value;
    endfunction

    function automatic logic at_rail(input logic [4:0] value);
        return value == 5'd0 || value == 5'd31;
    endfunction

    // Demodulate and vote
    assign ones_next = ones + {{(ONES_BITS-1){1'b0}}, iqcmp ^ chop};
    assign raise     = 2 * ones_next > DECISION_CYCLES;
    assign kept      = raise ? trima : trima & ~mask;
    assign trip_sum  = {1'b0, trip} + {1'b0, kept} + 6'd1;
    assign mean      = trip_sum[5:1];

    // Each step applies a trial code, drops one decision slot for the detector's filter and
    // latency, and keeps the next one. DECISION_CYCLES must therefore exceed the detector's
    // latency by at least the one cycle that the capture adds. A binary search runs with chop low and then with chop
    // high, and the mean of the two trip codes is applied, because the comparator offset
    // moves them apart by the same amount in opposite directions.
    always_ff @(posedge clk_gated or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            code  <= 5'd16;
            trima <= 5'd16;
            trimb <= 5'd16;
            mask  <= 5'b10000;
            trip  <= 5'd16;
            timer <= '0;
            ones  <= '0;
            chop  <= 1'b0;
            busy  <= 1'b0;
            fail  <= 1'b0;
        end else if (!enable) begin
            state <= IDLE;
            trima <= code;
            trimb <= mirror(code);
            chop  <= 1'b0;
            busy  <= 1'b0;
        end else if (start) begin
            state <= SETTLE;
            trima <= 5'd16;
            trimb <= 5'd16;
            mask  <= 5'b10000;
            timer <= '0;
            chop  <= 1'b0;
            busy  <= 1'b1;
            fail  <= 1'b0;
        end else begin
            case (state)
                SETTLE:
                    if (timer == DECISION_CYCLES - 1) begin
                        state <= DECIDE;
                        timer <= '0;
                        ones  <= '0;
                    end else begin
                        timer <= timer + 1'b1;
                    end

                DECIDE:
                    if (timer != DECISION_CYCLES - 1) begin
                        timer <= timer + 1'b1;
                        ones  <= ones_next;
                    end else begin
                        timer <= '0;
                        state <= SETTLE;

                        if (mask != 5'b00001) begin
                            trima <= kept | (mask >> 1);
                            trimb <= mirror(kept | (mask >> 1));
                            mask  <= mask >> 1;
                        end else if (!chop) begin
                            trip  <= kept;
                            trima <= 5'd16;
                            trimb <= 5'd16;
                            mask  <= 5'b10000;
                            chop  <= 1'b1;
                        end else begin
                            code  <= mean;
                            trima <= mean;
                            trimb <= mirror(mean);
                            chop  <= 1'b0;
                            busy  <= 1'b0;
                            fail  <= at_rail(trip) || at_rail(kept);
                            state <= IDLE;
                        end
                    end

                default: ;
            endcase
        end
    end

endmodule
