`timescale 1ns/1ps

// Calibration counter in half reference cycles

module pq_ctrl_calcount #(
    parameter int PERIODS = 256,
    parameter int TIMEOUT = 8191    // at most 8191, so that every count fits 14 bits
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        fb8,
    input  logic        run,
    output logic        done,
    output logic [13:0] count
);

    localparam int PERIOD_BITS = $clog2(PERIODS);
    localparam int TIMER_BITS  = $clog2(TIMEOUT + 1);

    logic [1:0]             rise_sync;
    logic [1:0]             fall_sync;
    logic                   fall_last;
    logic                   edge_late;
    logic                   edge_early;
    logic                   edge_seen;
    logic                   active;
    logic [PERIOD_BITS-1:0] periods;
    logic [TIMER_BITS-1:0]  timer;
    logic [14:0]            halves;

    // Sample fb8 on both edges through two flip-flops each, so the two samples of a cycle see the
    // same delay and a rise is placed to half a cycle. fall_sync[1] reaches the rising-edge logic
    // on a timed half-cycle path, and it is half a cycle newer than rise_sync[1].
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            fall_sync <= 2'b00;
        else
            fall_sync <= {fall_sync[0], fb8};
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rise_sync <= 2'b00;
            fall_last <= 1'b0;
        end else begin
            rise_sync <= {rise_sync[0], fb8};
            fall_last <= fall_sync[1];
        end
    end

    // Find a rise in the three samples, oldest first: fall_last, rise_sync[1], fall_sync[1]. A
    // rise seen at the falling-edge sample lies half a cycle later.
    assign edge_early = !fall_last && rise_sync[1];
    assign edge_late  = !rise_sync[1] && fall_sync[1];
    assign edge_seen  = edge_early || edge_late;

    // Count half cycles from a first rise over PERIODS periods. A time-out, which also covers
    // the wait for the first rise, reads as a count of 0.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            active  <= 1'b0;
            periods <= '0;
            timer   <= '0;
            halves  <= '0;
            done    <= 1'b0;
            count   <= '0;
        end else begin
            done <= 1'b0;

            if (!run) begin
                active  <= 1'b0;
                periods <= '0;
                timer   <= '0;
                halves  <= '0;
            end else if (timer == TIMEOUT) begin
                done    <= 1'b1;
                count   <= '0;
                active  <= 1'b0;
                periods <= '0;
                timer   <= '0;
                halves  <= '0;
            end else begin
                timer <= timer + 1'b1;

                if (edge_seen && !active) begin
                    active  <= 1'b1;
                    periods <= '0;
                    halves  <= edge_late ? 15'd1 : 15'd2;
                end else if (edge_seen && periods == PERIODS - 1) begin
                    done    <= 1'b1;
                    count   <= 14'(halves + (edge_late ? 15'd1 : 15'd0));
                    active  <= 1'b0;
                    periods <= '0;
                    timer   <= '0;
                    halves  <= '0;
                end else if (active) begin
                    if (edge_seen)
                        periods <= periods + 1'b1;
                    halves <= halves + 15'd2;
                end
            end
        end
    end

endmodule
