`timescale 1ns/1ps

// Band search

module pq_ctrl_band #(
    parameter int         SETTLE_CYCLES = 16,
    parameter logic [8:0] TARGET        = 9'd128,
    parameter logic [8:0] TOLERANCE     = 9'd8
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic       park,
    input  logic       count_done,
    input  logic [8:0] count,
    output logic [2:0] band,
    output logic [4:0] chosen_offset,
    output logic       count_run,
    output logic       done,
    output logic       fail
);

    localparam int TIMER_BITS = $clog2(SETTLE_CYCLES + 1);

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;

    state_t                state;
    logic [2:0]            mask;
    logic [TIMER_BITS-1:0] timer;
    logic [2:0]            last_band;
    logic [8:0]            last_error;
    logic [4:0]            last_offset;
    logic [4:0]            offset;
    logic                  clk_gated;
    logic                  slow;
    logic [8:0]            count_error;
    logic [8:0]            best_error;

    // Compare with the target
    assign slow        = count > TARGET;
    assign count_error = slow ? count - TARGET : TARGET - count;
    assign best_error  = (count_error > last_error) ? last_error : count_error;

    // Keep a count as its offset from the target, clamped to the tolerance, as the pump code uses it
    assign offset = (count_error > TOLERANCE) ? (slow ? 5'(TOLERANCE) : -5'(TOLERANCE)) : 5'(count - TARGET);

    // Stop the clock between searches. Idle holds every register, and only start, park or the
    // done pulse's own clearing need an edge there.
    pq_ctrl_gate gate (
        .clk       (clk),
        .enable    (start || park || done || state != IDLE),
        .clk_gated (clk_gated)
    );

    // A higher band runs faster and gives a lower count. The binary search keeps a band bit while
    // the trial is slow. The last trial and its neighbour on the other side of the target are
    // then compared, and the band nearer the target is kept (mask is zero for that count) with
    // the count of its own trial.
    always_ff @(posedge clk_gated or negedge reset_n) begin
        if (!reset_n) begin
            state         <= IDLE;
            band          <= 3'd4;
            mask          <= 3'b100;
            timer         <= '0;
            count_run     <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;
            last_band     <= 3'd0;
            last_error    <= 9'd0;
            last_offset   <= 5'd0;
            chosen_offset <= 5'd0;
        end else begin
            done <= 1'b0;

            if (start) begin
                state     <= SETTLE;
                band      <= 3'b100;
                mask      <= 3'b100;
                timer     <= '0;
                count_run <= 1'b0;
                fail      <= 1'b0;
            end else if (park) begin
                state     <= IDLE;
                band      <= 3'd4;
                count_run <= 1'b0;
            end else begin
                case (state)
                    SETTLE:
                        if (timer == SETTLE_CYCLES - 1) begin
                            state     <= COUNT;
                            count_run <= 1'b1;
                        end else begin
                            timer <= timer + 1'b1;
                        end

                    COUNT:
                        if (count_done) begin
                            count_run <= 1'b0;
                            timer     <= '0;

                            if (mask == 3'b000) begin
                                if (count_error > last_error) begin
                                    band          <= last_band;
                                    chosen_offset <= last_offset;
                                end else begin
                                    chosen_offset <= offset;
                                end
                                fail  <= best_error > TOLERANCE;
                                done  <= 1'b1;
                                state <= IDLE;
                            end else if (mask != 3'b001) begin
                                band  <= (slow ? band : band & ~mask) | (mask >> 1);
                                mask  <= mask >> 1;
                                state <= SETTLE;
                            end else if (slow && band == 3'd7) begin
                                chosen_offset <= offset;
                                fail  <= count_error > TOLERANCE;
                                done  <= 1'b1;
                                state <= IDLE;
                            end else begin
                                last_band  <= band;
                                last_error <= count_error;
                                last_offset <= offset;
                                band       <= slow ? band + 3'd1 : band - 3'd1;
                                mask       <= 3'b000;
                                state      <= SETTLE;
                            end
                        end

                    default: ;
                endcase
            end
        end
    end

endmodule
