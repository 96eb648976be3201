`timescale 1ns/1ps

// Bandwidth calibration arithmetic

module pq_ctrl_bwcal (
    input  logic               clk,
    input  logic               reset_n,

    input  logic               start_law,
    input  logic               start_code,
    input  logic [13:0]        count_mid_first,
    input  logic [13:0]        count_high,
    input  logic [13:0]        count_low,
    input  logic [13:0]        count_mid_last,
    input  logic [2:0]         band,
    input  logic [8:0]         band_count,

    output logic               busy,
    output logic               done,
    output logic signed [23:0] u_high,
    output logic signed [23:0] u_low,
    output logic signed [23:0] c,
    output logic signed [23:0] b,
    output logic signed [23:0] g,
    output logic               law_fail,
    output logic [5:0]         code,
    output logic               code_fail
);

    localparam int FRACTION = 20;

    localparam logic signed [47:0] LIMIT     = 48'sd8388607;
    localparam logic signed [47:0] G_LIMIT   = 48'sd1048576;
    localparam logic signed [47:0] Q_LIMIT   = 48'sd4194304;
    localparam logic signed [47:0] SLOPE_MIN = 48'sd5243;
    localparam logic signed [47:0] K_TWICE   = 48'sd4929566;
    localparam logic signed [25:0] RATIO_INV = 26'sd837098;
    localparam logic signed [25:0] SPAN_INV  = 26'sd465489;
    localparam logic signed [47:0] TARGET    = 48'sd128;
    localparam logic signed [47:0] CODE_BASE = 48'sd28;
    localparam logic signed [47:0] CODE_MAX  = 48'sd63;

    typedef enum logic [3:0] {
        IDLE, U_HIGH, U_LOW, MIX, SPAN, RATIO,
        DISTANCE, OFFSET, SQUARE_PART, POINT, SLOPE, WEIGHT, UNITS
    } step_t;

    typedef enum logic [1:0] {LOAD, RUN, SIGN, STORE} phase_t;

    step_t                step;
    phase_t               phase;

    logic signed [23:0]   d;
    logic signed [23:0]   q;
    logic signed [23:0]   y;
    logic signed [23:0]   s;
    logic signed [24:0]   slope;
    logic signed [23:0]   scratch;

    logic signed [47:0]   num_in;
    logic signed [25:0]   den_in;
    logic                 divide_in;

    logic                 dividing;
    logic                 negative;
    logic [5:0]           bits_left;
    logic [25:0]          operand;
    logic [25:0]          upper;
    logic [47:0]          lower;
    logic signed [47:0]   result;

    logic [15:0]          mid;
    logic signed [47:0]   result_shifted;
    logic signed [23:0]   c_next;
    logic signed [23:0]   b_next;
    logic signed [47:0]   slope_next;
    logic signed [47:0]   units_less_base;
    logic signed [15:0]   band_weight;
    logic                 zero_count;

    function automatic logic signed [47:0] widen(input logic signed [23:0] value);
        return 48'(value);
    endfunction

    function automatic logic signed [23:0] saturate(input logic signed [47:0] value,
                                                     input logic signed [47:0] limit);
        if (value > limit)
            return limit[23:0];
        else if (value < -limit)
            return -limit[23:0];
        else
            return value[23:0];
    endfunction

    function automatic logic [47:0] magnitude(input logic signed [47:0] value);
        return value[47] ? -value : value;
    endfunction

    // Band weights of the chosen band, 14 fraction bits
    always_comb begin
        case (band)
            3'd0:    band_weight = 16'sd14647;
            3'd1:    band_weight = 16'sd15128;
            3'd2:    band_weight = 16'sd15573;
            3'd3:    band_weight = 16'sd16033;
            3'd4:    band_weight = 16'sd16384;
            3'd5:    band_weight = 16'sd16714;
            3'd6:    band_weight = 16'sd17038;
            default: band_weight = 16'sd17116;
        endcase
    end

    assign mid        = count_mid_first + count_mid_last;
    assign zero_count = count_mid_first == 0 || count_high == 0 || count_low == 0 ||
                        count_mid_last == 0;

    // Select the operands of each step
    always_comb begin
        num_in    = '0;
        den_in    = '0;
        divide_in = 1'b1;

        case (step)
            U_HIGH: begin
                num_in = (48'(mid) - 48'({count_high, 1'b0})) <<< (FRACTION + 1);
                den_in = 26'(mid) + 26'({count_high, 1'b0});
            end
            U_LOW: begin
                num_in = (48'(mid) - 48'({count_low, 1'b0})) <<< (FRACTION + 1);
                den_in = 26'(mid) + 26'({count_low, 1'b0});
            end
            MIX: begin
                num_in    = widen(u_low);
                den_in    = RATIO_INV;
                divide_in = 1'b0;
            end
            SPAN: begin
                num_in    = widen(scratch);
                den_in    = SPAN_INV;
                divide_in = 1'b0;
            end
            RATIO: begin
                num_in = widen(c) <<< FRACTION;
                den_in = 26'(b);
            end
            DISTANCE: begin
                num_in = (48'(band_count) - TARGET) <<< (FRACTION + 1);
                den_in = 26'(band_count) + 26'd128;
            end
            OFFSET: begin
                num_in = widen(d) <<< FRACTION;
                den_in = 26'(b);
            end
            SQUARE_PART: begin
                num_in    = widen(g);
                den_in    = 26'(q);
                divide_in = 1'b0;
            end
            POINT: begin
                num_in    = widen(scratch);
                den_in    = 26'(q);
                divide_in = 1'b0;
            end
            SLOPE: begin
                num_in    = widen(c);
                den_in    = 26'(y);
                divide_in = 1'b0;
            end
            WEIGHT: begin
                num_in    = widen(s);
                den_in    = 26'(band_weight);
                divide_in = 1'b0;
            end
            UNITS: begin
                num_in = K_TWICE + 48'(slope);
                den_in = 26'(slope) <<< 1;
            end
            default: ;
        endcase
    end

    // Post-process the finished result
    assign result_shifted  = result >>> FRACTION;
    assign c_next          = saturate(result_shifted, LIMIT);
    assign b_next          = saturate(widen(u_high) - widen(c_next), LIMIT);
    assign slope_next      = result >>> 14;
    assign units_less_base = result - CODE_BASE;

    // Run the steps on one shared multiplier and divider. A division runs 48 cycles of a
    // restoring divider on magnitudes and a multiplication 24 cycles of shift and add, and the
    // sign is applied afterwards, so / truncates toward zero and >>> floors as in the reference.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            step      <= IDLE;
            phase     <= LOAD;
            busy      <= 1'b0;
            done      <= 1'b0;
            u_high    <= '0;
            u_low     <= '0;
            c         <= '0;
            b         <= '0;
            g         <= '0;
            law_fail  <= 1'b1;
            code      <= 6'd32;
            code_fail <= 1'b0;
            d         <= '0;
            q         <= '0;
            y         <= '0;
            s         <= '0;
            slope     <= '0;
            scratch   <= '0;
            dividing  <= 1'b0;
            negative  <= 1'b0;
            bits_left <= '0;
            operand   <= '0;
            upper     <= '0;
            lower     <= '0;
            result    <= '0;
        end else begin
            done <= 1'b0;

            if (step == IDLE) begin
                phase <= LOAD;

                if (start_law && zero_count) begin
                    u_high   <= '0;
                    u_low    <= '0;
                    c        <= '0;
                    b        <= '0;
                    g        <= '0;
                    law_fail <= 1'b1;
                    done     <= 1'b1;
                end else if (start_law) begin
                    step <= U_HIGH;
                    busy <= 1'b1;
                end else if (start_code && law_fail) begin
                    code      <= CODE_MAX[5:0];
                    code_fail <= 1'b1;
                    done      <= 1'b1;
                end else if (start_code) begin
                    step <= DISTANCE;
                    busy <= 1'b1;
                end
            end else begin
                case (phase)
                    // Load magnitudes
                    LOAD: begin
                        dividing <= divide_in;
                        negative <= num_in[47] ^ den_in[25];
                        upper    <= '0;
                        if (divide_in) begin
                            operand   <= den_in[25] ? -den_in : den_in;
                            lower     <= magnitude(num_in);
                            bits_left <= 6'd47;
                        end else begin
                            operand   <= magnitude(num_in);
                            lower     <= {24'd0, (den_in[25] ? -den_in : den_in)};
                            bits_left <= 6'd23;
                        end
                        phase <= RUN;
                    end

                    // Iterate one bit
                    RUN: begin
                        if (dividing) begin
                            if ({upper, lower[47]} >= {1'b0, operand}) begin
                                upper <= 26'({upper, lower[47]} - {1'b0, operand});
                                lower <= {lower[46:0], 1'b1};
                            end else begin
                                upper <= {upper[24:0], lower[47]};
                                lower <= {lower[46:0], 1'b0};
                            end
                        end else begin
                            {upper, lower[23:0]} <= {upper + (lower[0] ? operand : 26'd0),
                                                     lower[23:0]} >> 1;
                        end
                        bits_left <= bits_left - 1'b1;
                        if (bits_left == 0)
                            phase <= SIGN;
                    end

                    // Apply the sign
                    SIGN: begin
                        if (dividing)
                            result <= negative ? -lower : lower;
                        else
                            result <= negative ? -{upper[23:0], lower[23:0]}
                                               : {upper[23:0], lower[23:0]};
                        phase <= STORE;
                    end

                    // Store and choose the next step
                    STORE: begin
                        phase <= LOAD;

                        case (step)
                            U_HIGH: begin
                                u_high <= saturate(result, LIMIT);
                                step   <= U_LOW;
                            end
                            U_LOW: begin
                                u_low <= saturate(result, LIMIT);
                                step  <= MIX;
                            end
                            MIX: begin
                                scratch <= 24'(widen(u_high) + result_shifted);
                                step    <= SPAN;
                            end
                            SPAN: begin
                                c        <= c_next;
                                b        <= b_next;
                                law_fail <= b_next < SLOPE_MIN;
                                if (b_next < SLOPE_MIN) begin
                                    g    <= '0;
                                    step <= IDLE;
                                    busy <= 1'b0;
                                    done <= 1'b1;
                                end else begin
                                    step <= RATIO;
                                end
                            end
                            RATIO: begin
                                g    <= saturate(result, G_LIMIT);
                                step <= IDLE;
                                busy <= 1'b0;
                                done <= 1'b1;
                            end
                            DISTANCE: begin
                                d    <= saturate(result, LIMIT);
                                step <= OFFSET;
                            end
                            OFFSET: begin
                                q    <= saturate(result, Q_LIMIT);
                                step <= SQUARE_PART;
                            end
                            SQUARE_PART: begin
                                scratch <= result_shifted[23:0];
                                step    <= POINT;
                            end
                            POINT: begin
                                y    <= saturate(widen(q) - result_shifted, LIMIT);
                                step <= SLOPE;
                            end
                            SLOPE: begin
                                s    <= saturate(widen(b) + (result >>> (FRACTION - 1)), LIMIT);
                                step <= WEIGHT;
                            end
                            WEIGHT: begin
                                slope <= slope_next[24:0];
                                if (slope_next < SLOPE_MIN) begin
                                    code      <= CODE_MAX[5:0];
                                    code_fail <= 1'b1;
                                    step      <= IDLE;
                                    busy      <= 1'b0;
                                    done      <= 1'b1;
                                end else begin
                                    step <= UNITS;
                                end
                            end
                            UNITS: begin
                                if (units_less_base < 0) begin
                                    code      <= 6'd0;
                                    code_fail <= 1'b1;
                                end else if (units_less_base > CODE_MAX) begin
                                    code      <= CODE_MAX[5:0];
                                    code_fail <= 1'b1;
                                end else begin
                                    code      <= units_less_base[5:0];
                                    code_fail <= 1'b0;
                                end
                                step <= IDLE;
                                busy <= 1'b0;
                                done <= 1'b1;
                            end
                            default: begin
                                step <= IDLE;
                                busy <= 1'b0;
                            end
                        endcase
                    end
                endcase
            end
        end
    end

endmodule
