`timescale 1ns/1ps

// PIGQUAD controller

module pq_ctrl #(
    parameter int         BIAS_CYCLES     = 128,
    parameter int         SETTLE_CYCLES   = 16,
    parameter int         COUNT_TIMEOUT   = 320,
    parameter int         LOCK_CYCLES     = 32,
    parameter int         LOCK_TIMEOUT    = 4096,
    parameter int         DECISION_CYCLES = 8,
    parameter int         CAL_FIRST_WAIT  = 5700,
    parameter int         CAL_WAIT        = 32,
    parameter int         CAL_PERIODS     = 256,
    parameter int         CAL_TIMEOUT     = 8191,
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

    localparam int LONGEST    = (BIAS_CYCLES > CAL_FIRST_WAIT) ? BIAS_CYCLES : CAL_FIRST_WAIT;
    localparam int TIMER_BITS = $clog2(((LONGEST > CAL_WAIT) ? LONGEST : CAL_WAIT) + 1);
    localparam int LEVELS     = 6;

    // Pump code of the nominal bandwidth, held until a calibration sets it
    localparam logic [5:0] ICP_NOMINAL = 6'd32;

    localparam logic [1:0] LEVEL_VMID  = 2'b00;
    localparam logic [1:0] LEVEL_VCALH = 2'b01;
    localparam logic [1:0] LEVEL_VCALL = 2'b10;

    typedef enum logic [2:0] {BIAS, CAL, SEARCH, CODE, TRACK, HOLD, FAIL} state_t;
    typedef enum logic [1:0] {CAL_SETTLE, CAL_COUNT, CAL_LAW} cal_phase_t;

    logic [1:0]           reset_sync;
    logic                 reset_n;
    logic                 iqcmp_fall;
    logic                 iqcmp_sync;
    logic [1:0]           refok_sync;
    logic [1:0]           lockwin_sync;
    logic                 refok_ok;

    state_t               state;
    state_t               state_next;
    logic [TIMER_BITS-1:0] timer;
    logic                 restart;
    logic                 band_start;
    logic                 locked_last;

    logic [4:0]           n_value;
    logic                 n_changed;
    logic                 cal_request;
    logic                 search_request;
    logic                 count_run;
    logic                 count_done;
    logic [13:0]          count;
    logic                 band_count_run;
    logic                 band_done;
    logic                 retune;
    logic                 calibrating;
    logic [4:0]           chosen_offset;

    logic                 bw_request;
    logic                 bypass;
    logic [5:0]           forced_code;
    logic [5:0]           calibrated_code;
    logic [5:0]           code_next;
    logic                 bw_fail;
    logic                 law_measured;
    cal_phase_t           cal_phase;
    logic [2:0]           cal_index;
    logic                 bias_settled;
    logic                 wait_over;
    logic                 cal_restart;
    logic                 cal_count_run;
    logic                 cal_count_done;
    logic                 command_issued;
    logic                 law_start;
    logic                 code_start;
    logic                 arith_busy;
    logic                 arith_done;
    logic                 law_fail;
    logic [5:0]           arith_code;
    logic                 code_fail;
    logic                 command_done;
    logic                 count_run_cal;

    // Release reset on the clock
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Capture iqcmp on the falling edge. In lock it moves within a few hundred ps of the rising
    // edge, so it is sampled half a cycle away and the half-cycle path to the next rising edge
    // is timed. The counter samples fb8 on both edges.
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            iqcmp_fall <= 1'b0;
        else
            iqcmp_fall <= iqcmp;
    end

    // Synchronise the status pins
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            iqcmp_sync   <= 1'b0;
            refok_sync   <= 2'b00;
            lockwin_sync <= 2'b11;
        end else begin
            iqcmp_sync   <= iqcmp_fall;
            refok_sync   <= {refok_sync[0], refok};
            lockwin_sync <= {lockwin_sync[0], lockwin};
        end
    end

    assign refok_ok = refok_sync[1];

    // Choose the next state
    assign restart      = n_changed || search_request;
    assign command_done = command_issued && arith_done;

    always_comb begin
        state_next = state;

        case (state)
            BIAS:
                if (timer == TIMER_BITS'(BIAS_CYCLES - 1) && bypass)
                    state_next = SEARCH;
                else if (timer == TIMER_BITS'(BIAS_CYCLES - 1))
                    state_next = CAL;

            CAL:
                if (cal_phase == CAL_LAW && command_done)
                    state_next = SEARCH;

            SEARCH:
                if (band_done && band_fail)
                    state_next = FAIL;
                else if (band_done && law_measured)
                    state_next = CODE;
                else if (band_done)
                    state_next = TRACK;

            CODE:
                if (command_done)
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

        if (state != BIAS && state != CAL) begin
            if (bw_request)
                state_next = CAL;
            else if (restart)
                state_next = SEARCH;
        end
    end

    assign band_start = state_next == SEARCH && (state != SEARCH || restart);

    // Take a new pump code on the edge that raises cp_en, so the pump never runs a cycle at the old one
    assign code_next = (state == CODE && command_done) ? arith_code : calibrated_code;

    // Step the sequencer and its pins
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= BIAS;
            vc_hold     <= 1'b1;
            cp_en       <= 1'b0;
            div_rst     <= 1'b1;
            locked_last <= 1'b0;
            icp         <= ICP_NOMINAL;
        end else begin
            state       <= state_next;
            vc_hold     <= state_next != TRACK && state_next != HOLD;
            cp_en       <= state_next == TRACK;
            div_rst     <= state_next == BIAS;
            locked_last <= locked;
            icp         <= bypass ? forced_code : code_next;
        end
    end

    // Hold each calibration level, then count. A new N or a reference stop restarts the counts
    // from the first level, and a time-out ends them early with a count of 0, which fails the
    // law. The first level after reset is held for CAL_FIRST_WAIT, until the core's bias lines
    // have settled, and every later one for CAL_WAIT. The law is taken once the arithmetic is
    // free, since a code started before a restart can still be running.
    assign cal_restart   = cal_phase != CAL_LAW && (n_changed || !refok_ok);
    assign cal_count_run = state == CAL && cal_phase == CAL_COUNT && !cal_restart;
    assign wait_over     = (cal_index == 3'd0 && !bias_settled) ? timer == TIMER_BITS'(CAL_FIRST_WAIT)
                                                                : timer == TIMER_BITS'(CAL_WAIT);
    assign law_start     = state == CAL && cal_phase == CAL_LAW && !command_issued && !arith_busy;
    assign code_start    = state == CODE && !command_issued && !arith_busy;

    // Time the bias wait and the hold at each level
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            timer <= '0;
        else if (state == BIAS && state_next == BIAS)
            timer <= timer + 1'b1;
        else if (state != CAL || cal_restart || cal_phase != CAL_SETTLE || wait_over)
            timer <= '0;
        else
            timer <= timer + 1'b1;
    end

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            cal_phase       <= CAL_SETTLE;
            cal_index       <= 3'd0;
            bias_settled    <= 1'b0;
            command_issued  <= 1'b0;
            law_measured    <= 1'b0;
            bw_fail         <= 1'b0;
            calibrated_code <= ICP_NOMINAL;
            lev             <= LEVEL_VMID;
        end else begin
            if (state_next != state)
                command_issued <= 1'b0;
            else if (law_start || code_start)
                command_issued <= 1'b1;

            if (state != CAL || cal_restart) begin
                cal_phase <= CAL_SETTLE;
                cal_index <= 3'd0;
            end else begin
                case (cal_phase)
                    CAL_SETTLE:
                        if (wait_over) begin
                            cal_phase    <= CAL_COUNT;
                            bias_settled <= 1'b1;
                        end

                    CAL_COUNT:
                        if (cal_count_done) begin
                            if (count == 14'd0 || cal_index == 3'(LEVELS - 1)) begin
                                cal_phase <= CAL_LAW;
                            end else begin
                                cal_index <= cal_index + 3'd1;
                                cal_phase <= CAL_SETTLE;
                            end
                        end

                    default: ;
                endcase
            end

            if (state_next == CAL && state != CAL)
                bw_fail <= 1'b0;

            if (state == CAL && command_done) begin
                law_measured <= 1'b1;
                bw_fail      <= law_fail;
            end

            if (state == CODE && command_done) begin
                calibrated_code <= arith_code;
                bw_fail         <= code_fail;
            end

            // Step the levels as vmid, vcalh, vcall, vcall, vcalh, vmid, so that a drift that is
            // linear in time cancels in the slope as well as in the curvature. The level follows
            // the index one cycle later, which the hold allows for.
            if (state == CAL) begin
                case (cal_index)
                    3'd1, 3'd4: lev <= LEVEL_VCALH;
                    3'd2, 3'd3: lev <= LEVEL_VCALL;
                    default:    lev <= LEVEL_VMID;
                endcase
            end else begin
                lev <= LEVEL_VMID;
            end
        end
    end

    pq_ctrl_bwcal arithmetic (
        .clk         (ref_clk),
        .reset_n     (reset_n),
        .accumulate  (cal_count_done),
        .level       (cal_index),
        .count       (count),
        .start_law   (law_start),
        .start_code  (code_start),
        .band        (band),
        .band_offset (chosen_offset),
        .busy        (arith_busy),
        .done        (arith_done),
        .law_fail    (law_fail),
        .code        (arith_code),
        .code_fail   (code_fail)
    );

    // Share the counter between the calibration's counts, band search and tracking. It is never
    // gated, so every count starts from a cleared counter and samples fb8 as it is.
    assign count_run_cal  = state == CAL;
    assign count_run      = (state == SEARCH) ? band_count_run : (state == TRACK) || cal_count_run;
    assign cal_count_done = count_done && count_run_cal;

    pq_ctrl_count #(
        .BAND_PERIODS (16),
        .BAND_TIMEOUT (COUNT_TIMEOUT),
        .CAL_PERIODS  (CAL_PERIODS),
        .CAL_TIMEOUT  (CAL_TIMEOUT)
    ) counter (
        .clk     (ref_clk),
        .reset_n (reset_n),
        .fb8     (fb8),
        .run     (count_run),
        .halves  (count_run_cal),
        .done    (count_done),
        .count   (count)
    );

    pq_ctrl_band #(
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .TARGET        (9'd128),
        .TOLERANCE     (9'd8)
    ) search (
        .clk           (ref_clk),
        .reset_n       (reset_n),
        .start         (band_start),
        .park          (state_next == CAL),
        .count_done    (count_done && state == SEARCH),
        .count         (count[8:0]),
        .band          (band),
        .chosen_offset (chosen_offset),
        .count_run     (band_count_run),
        .done          (band_done),
        .fail          (band_fail)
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
        .count_done (count_done && state == TRACK),
        .count      (count[8:0]),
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
        .bw_fail        (bw_fail),
        .bw_busy        (state == CAL || state == CODE),
        .searching      (state == SEARCH),
        .calibrating    (calibrating),
        .refok          (refok_ok),
        .band           (band),
        .trima          (trima),
        .trimb          (trimb),
        .icp            (icp),
        .n_value        (n_value),
        .n_changed      (n_changed),
        .cal_request    (cal_request),
        .search_request (search_request),
        .bw_request     (bw_request),
        .bypass         (bypass),
        .forced_code    (forced_code)
    );

    assign p = n_value[4:1];
    assign s = n_value[0];

endmodule
