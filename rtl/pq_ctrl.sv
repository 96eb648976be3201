`timescale 1ns/1ps

// PIGQUAD controller

module pq_ctrl #(
    parameter int         BIAS_CYCLES     = 128,
    parameter int         SETTLE_CYCLES   = 16,
    parameter int         COUNT_TIMEOUT   = 320,
    parameter int         LOCK_CYCLES     = 32,
    parameter int         LOCK_TIMEOUT    = 4096,
    parameter int         DECISION_CYCLES = 8,
    parameter logic [4:0] N_RESET         = 5'd13
) (
    input  logic       ref_clk,
    input  logic       rst_n,

    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    input  logic       fb8,
    input  logic       lockwin,
    input  logic       refok,
    input  logic       iqcmp,

    output logic [2:0] band,
    output logic [4:0] trima,
    output logic [4:0] trimb,
    output logic [3:0] p,
    output logic       s,
    output logic       div_rst,
    output logic       cp_en,
    output logic       vc_hold,
    output logic       chop,
    output logic [5:0] icp,
    output logic [1:0] lev,

    output logic       locked,
    output logic       band_fail,
    output logic       iq_fail
);

    localparam int BIAS_BITS = $clog2(BIAS_CYCLES + 1);

    // Pump code of the nominal bandwidth and the hold level at vmid, until a calibration sets them
    localparam logic [5:0] ICP_NOMINAL = 6'd32;
    localparam logic [1:0] LEVEL_VMID  = 2'b00;

    typedef enum logic [2:0] {BIAS, SEARCH, TRACK, HOLD, FAIL} state_t;

    logic [1:0]           reset_sync;
    logic                 reset_n;
    logic                 fb8_fall;
    logic                 iqcmp_fall;
    logic                 fb8_sync;
    logic                 fb8_last;
    logic                 iqcmp_sync;
    logic [1:0]           refok_sync;
    logic [1:0]           lockwin_sync;
    logic                 fb8_rise;
    logic                 refok_ok;

    state_t               state;
    state_t               state_next;
    logic [BIAS_BITS-1:0] bias_timer;
    logic                 restart;
    logic                 band_start;
    logic                 locked_last;

    logic [4:0]           n_value;
    logic                 n_changed;
    logic                 cal_request;
    logic                 search_request;
    logic                 count_run;
    logic                 count_done;
    logic [8:0]           count;
    logic                 band_count_run;
    logic                 band_done;
    logic                 retune;
    logic                 calibrating;

    // Release reset on the clock
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Capture fb8 and iqcmp on the falling edge. In lock both move within a few hundred ps of
    // the rising edge, so they are sampled half a cycle away and the half-cycle path to the
    // next rising edge is timed.
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            fb8_fall   <= 1'b0;
            iqcmp_fall <= 1'b0;
        end else begin
            fb8_fall   <= fb8;
            iqcmp_fall <= iqcmp;
        end
    end

    // Synchronise the status pins
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            fb8_sync     <= 1'b0;
            fb8_last     <= 1'b0;
            iqcmp_sync   <= 1'b0;
            refok_sync   <= 2'b00;
            lockwin_sync <= 2'b11;
        end else begin
            fb8_sync     <= fb8_fall;
            fb8_last     <= fb8_sync;
            iqcmp_sync   <= iqcmp_fall;
            refok_sync   <= {refok_sync[0], refok};
            lockwin_sync <= {lockwin_sync[0], lockwin};
        end
    end

    assign fb8_rise = fb8_sync && !fb8_last;
    assign refok_ok = refok_sync[1];

    // Choose the next state
    assign restart = n_changed || search_request;

    always_comb begin
        state_next = state;

        case (state)
            BIAS:
                if (bias_timer == BIAS_CYCLES - 1)
                    state_next = SEARCH;

            SEARCH:
                if (band_done && band_fail)
                    state_next = FAIL;
                else if (band_done)
                    state_next = TRACK;

            TRACK:
                if (!refok_ok)
                    state_next = HOLD;
                else if (retune)
                    state_next = SEARCH;

            HOLD:
                if (refok_ok)
                    state_next = TRACK;

            default: ;
        endcase

        if (state != BIAS && restart)
            state_next = SEARCH;
    end

    assign band_start = state_next == SEARCH && (state != SEARCH || restart);

    // Step the sequencer and its pins
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= BIAS;
            bias_timer  <= '0;
            vc_hold     <= 1'b1;
            cp_en       <= 1'b0;
            div_rst     <= 1'b1;
            locked_last <= 1'b0;
            icp         <= ICP_NOMINAL;
            lev         <= LEVEL_VMID;
        end else begin
            state       <= state_next;
            vc_hold     <= state_next == BIAS || state_next == SEARCH || state_next == FAIL;
            cp_en       <= state_next == TRACK;
            div_rst     <= state_next == BIAS;
            locked_last <= locked;

            if (state == BIAS)
                bias_timer <= bias_timer + 1'b1;
        end
    end

    // Share the counter between band search and tracking
    assign count_run = (state == SEARCH) ? band_count_run : (state == TRACK);

    pq_ctrl_count #(
        .PERIODS (16),
        .TIMEOUT (COUNT_TIMEOUT)
    ) counter (
        .clk      (ref_clk),
        .reset_n  (reset_n),
        .run      (count_run),
        .fb8_rise (fb8_rise),
        .done     (count_done),
        .count    (count)
    );

    pq_ctrl_band #(
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .TARGET        (9'd128),
        .TOLERANCE     (9'd8)
    ) search (
        .clk        (ref_clk),
        .reset_n    (reset_n),
        .start      (band_start),
        .count_done (count_done && state == SEARCH),
        .count      (count),
        .band       (band),
        .count_run  (band_count_run),
        .done       (band_done),
        .fail       (band_fail)
    );

    pq_ctrl_lock #(
        .LOCK_CYCLES  (LOCK_CYCLES),
        .LOCK_TIMEOUT (LOCK_TIMEOUT),
        .TARGET       (9'd128),
        .COUNT_LIMIT  (9'd3)
    ) lock (
        .clk        (ref_clk),
        .reset_n    (reset_n),
        .enable     (state == TRACK),
        .lockwin    (lockwin_sync[1]),
        .count_done (count_done),
        .count      (count),
        .locked     (locked),
        .retune     (retune)
    );

    // Calibrate on every new lock and on request
    pq_ctrl_iq #(
        .DECISION_CYCLES (DECISION_CYCLES)
    ) iq (
        .clk     (ref_clk),
        .reset_n (reset_n),
        .enable  (locked),
        .start   ((locked && !locked_last) || cal_request),
        .iqcmp   (iqcmp_sync),
        .trima   (trima),
        .trimb   (trimb),
        .chop    (chop),
        .busy    (calibrating),
        .fail    (iq_fail)
    );

    pq_ctrl_regs #(
        .N_RESET (N_RESET)
    ) regs (
        .clk            (ref_clk),
        .reset_n        (reset_n),
        .addr           (addr),
        .wdata          (wdata),
        .we             (we),
        .rdata          (rdata),
        .locked         (locked),
        .band_fail      (band_fail),
        .iq_fail        (iq_fail),
        .searching      (state == SEARCH),
        .calibrating    (calibrating),
        .refok          (refok_ok),
        .band           (band),
        .trima          (trima),
        .trimb          (trimb),
        .n_value        (n_value),
        .n_changed      (n_changed),
        .cal_request    (cal_request),
        .search_request (search_request)
    );

    assign p = n_value[4:1];
    assign s = n_value[0];

endmodule
