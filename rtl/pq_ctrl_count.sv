`timescale 1ns/1ps

// fb8 period counter

module pq_ctrl_count #(
    parameter int BAND_PERIODS = 16,
    parameter int BAND_TIMEOUT = 320,
    parameter int CAL_PERIODS  = 256,
    parameter int CAL_TIMEOUT  = 8191   // at most 8191, so that every count fits 14 bits
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        fb8,
    input  logic        run,
    input  logic        halves,
    output logic        done,
    output logic [13:0] count
);

    localparam int PERIOD_BITS = $clog2(CAL_PERIODS > BAND_PERIODS ? CAL_PERIODS : BAND_PERIODS);

    logic [1:0]             rise_sync;
    logic [1:0]             fall_sync;
    logic                   fall_last;
    logic                   edge_late;
    logic                   edge_early;
    logic                   edge_seen;
    logic                   active;
    logic                   closing;
    logic                   timed_out;
    logic [1:0]             step;
    logic [PERIOD_BITS-1:0] periods;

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
    // rise seen at the falling-edge sample lies half a cycle later. Both fall in the same cycle,
    // so a rise close to the rising edge is counted in the same cycle whichever sample it reaches.
    assign edge_early = !fall_last && rise_sync[1];
    assign edge_late  = !rise_sync[1] && fall_sync[1];
    assign edge_seen  = edge_early || edge_late;

    assign closing   = active && edge_seen && periods == PERIOD_BITS'(halves ? CAL_PERIODS - 1 : BAND_PERIODS - 1);
    assign timed_out = halves ? (active ? count[13:1] == 13'(CAL_TIMEOUT) : count == 14'(CAL_TIMEOUT))
                              : count == 14'(BAND_TIMEOUT);

    // Count up by the half cycles or cycles that pass, and by the half cycle of a late closing rise
    assign step = closing ? {1'b0, edge_late && halves} : (halves && active) ? 2'd2 : 2'd1;

    // Band counts are reference cycles from a rise to the rise BAND_PERIODS periods later, and
    // the closing rise opens the next window, so no edge is lost between counts. A band count
    // that times out reads as the slowest value. Calibration counts are half cycles over
    // CAL_PERIODS periods, one count a run, and a time-out reads as 0. Before the first rise
    // the count holds the cycles waited, for the time-out. The count holds its result in the
    // cycle of done, and a band count goes on from there as if it had restarted on the rise.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            active  <= 1'b0;
            periods <= '0;
            count   <= '0;
            done    <= 1'b0;
        end else begin
            done <= 1'b0;

            if (!run) begin
                active  <= 1'b0;
                periods <= '0;
                count   <= '0;
            end else if (done) begin
                if (!halves)
                    count <= active ? 14'd2 : 14'd1;
            end else if (timed_out) begin
                done    <= 1'b1;
                count   <= halves ? 14'd0 : 14'd511;
                active  <= 1'b0;
                periods <= '0;
            end else if (edge_seen && !active) begin
                active  <= 1'b1;
                periods <= '0;
                count   <= (halves && !edge_late) ? 14'd2 : 14'd1;
            end else begin
                if (closing) begin
                    done    <= 1'b1;
                    active  <= !halves;
                    periods <= '0;
                end else if (edge_seen) begin
                    periods <= periods + 1'b1;
                end
                if (!closing || halves)
                    count <= count + 14'(step);
            end
        end
    end

endmodule
