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

    localparam logic signed [27:0] LIMIT     = 28'sd8388607;
    localparam logic signed [27:0] G_LIMIT   = 28'sd1048576;
    localparam logic signed [27:0] Q_LIMIT   = 28'sd4194304;
    localparam logic signed [27:0] NO_LIMIT  = 28'sd16777215;
    localparam logic signed [24:0] SLOPE_MIN = 25'sd5243;
    localparam logic signed [25:0] K_TWICE   = 26'sd4929566;
    localparam logic signed [25:0] RATIO_INV = 26'sd837098;
    localparam logic signed [25:0] SPAN_INV  = 26'sd465489;
    localparam logic signed [23:0] CODE_BASE = 24'sd28;
    localparam logic [5:0]         CODE_MAX  = 6'd63;

    typedef enum logic [3:0] {
        IDLE, U_HIGH, U_LOW, MIX, SPAN, SLOPE_B, RATIO,
        DISTANCE, OFFSET, SQUARE_PART, POINT, SLOPE, WEIGHT, UNITS
    } step_t;

    typedef enum logic [2:0] {LOAD, RUN, SIGN, ADD, STORE} phase_t;
    typedef enum logic [1:0] {DIVIDE, MULTIPLY, PASS} operation_t;
    typedef enum logic [1:0] {SHIFT_NONE, SHIFT_14, SHIFT_19, SHIFT_20} shift_t;
    typedef enum logic [1:0] {CLIP_FULL, CLIP_G, CLIP_Q, CLIP_NONE} clip_t;

    step_t              step;
    phase_t             phase;

    logic signed [23:0] q;
    logic signed [24:0] scratch;

    // Operands of a step
    operation_t         operation;
    logic signed [25:0] num_in;
    logic [47:0]        dividend;
    logic [5:0]         quotient_bits;
    logic signed [25:0] den_in;
    logic [25:0]        num_magnitude;
    logic [25:0]        den_magnitude;

    // Shared multiplier and divider
    logic               dividing;
    logic               negative;
    logic [5:0]         bits_left;
    logic [25:0]        operand;
    logic [25:0]        upper;
    logic [47:0]        lower;
    logic [47:0]        unsigned_result;
    logic signed [47:0] result;
    logic [27:0]        addend;
    logic [27:0]        step_sum;

    // Post-processing of a step
    logic signed [23:0] base;
    logic               subtract;
    shift_t             shift;
    clip_t              clip;
    logic signed [47:0] shifted;
    logic               overflow;
    logic               overflow_held;
    logic               negative_held;
    logic signed [27:0] sum_held;
    logic signed [27:0] sum;
    logic signed [27:0] limit;
    logic signed [24:0] clipped;

    logic [15:0]        mid;
    logic [13:0]        outer;
    logic signed [25:0] outer_difference;
    logic signed [25:0] outer_sum;
    logic signed [15:0] band_weight;
    logic               zero_count;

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

    assign mid              = count_mid_first + count_mid_last;
    assign outer            = (step == U_HIGH) ? count_high : count_low;
    assign outer_difference = 26'(mid) - 26'({outer, 1'b0});
    assign outer_sum        = 26'(mid) + 26'({outer, 1'b0});
    assign zero_count       = count_mid_first == 0 || count_high == 0 || count_low == 0 ||
                              count_mid_last == 0;

    // Select the operands and the post-processing of each step
    always_comb begin
        operation = DIVIDE;
        num_in    = '0;
        den_in    = '0;
        base      = '0;
        subtract  = 1'b0;
        shift     = SHIFT_NONE;
        clip      = CLIP_FULL;

        case (step)
            U_HIGH, U_LOW: begin
                num_in    = outer_difference;
                den_in    = outer_sum;
            end
            MIX: begin
                operation = MULTIPLY;
                num_in    = 26'(u_low);
                den_in    = RATIO_INV;
                base      = u_high;
                shift     = SHIFT_20;
            end
            SPAN: begin
                operation = MULTIPLY;
                num_in    = 26'(scratch);
                den_in    = SPAN_INV;
                shift     = SHIFT_20;
            end
            SLOPE_B: begin
                operation = PASS;
                num_in    = 26'(c);
                base      = u_high;
                subtract  = 1'b1;
            end
            RATIO: begin
                num_in    = 26'(c);
                den_in    = 26'(b);
                clip      = CLIP_G;
            end
            DISTANCE: begin
                num_in    = 26'(band_count) - 26'd128;
                den_in    = 26'(band_count) + 26'd128;
            end
            OFFSET: begin
                num_in    = 26'(scratch);
                den_in    = 26'(b);
                clip      = CLIP_Q;
            end
            SQUARE_PART: begin
                operation = MULTIPLY;
                num_in    = 26'(g);
                den_in    = 26'(q);
                shift     = SHIFT_20;
            end
            POINT: begin
                operation = MULTIPLY;
                num_in    = 26'(scratch);
                den_in    = 26'(q);
                base      = q;
                subtract  = 1'b1;
                shift     = SHIFT_20;
            end
            SLOPE: begin
                operation = MULTIPLY;
                num_in    = 26'(c);
                den_in    = 26'(scratch);
                base      = b;
                shift     = SHIFT_19;
            end
            WEIGHT: begin
                operation = MULTIPLY;
                num_in    = 26'(scratch);
                den_in    = 26'(band_weight);
                shift     = SHIFT_14;
                clip      = CLIP_NONE;
            end
            UNITS: begin
                num_in = K_TWICE + 26'(scratch);
                den_in = 26'(scratch) <<< 1;
                base   = -CODE_BASE;
            end
            default: ;
        endcase
    end

    assign num_magnitude = num_in[25] ? -num_in : num_in;
    assign den_magnitude = den_in[25] ? -den_in : den_in;

    // Place each dividend, with its fraction shift, at the top of 48 bits, so that the divider
    // runs one cycle for each bit its quotient can have. The widths follow from the operands:
    // |mid - 2 H| < 2^15, |c| < 2^23, |T - 128| < 2^9, |d| < 2^21 and 2 K + slope < 2^24.
    always_comb begin
        case (step)
            U_HIGH, U_LOW: begin
                dividend      = 48'(num_magnitude) << 33;
                quotient_bits = 6'd36;
            end
            RATIO: begin
                dividend      = 48'(num_magnitude) << 25;
                quotient_bits = 6'd43;
            end
            DISTANCE: begin
                dividend      = 48'(num_magnitude) << 39;
                quotient_bits = 6'd30;
            end
            OFFSET: begin
                dividend      = 48'(num_magnitude) << 27;
                quotient_bits = 6'd41;
            end
            default: begin
                dividend      = 48'(num_magnitude) << 24;
                quotient_bits = 6'd24;
            end
        endcase
    end

    // Shift, add to the base and saturate, as the reference does after each product or quotient
    always_comb begin
        case (shift)
            SHIFT_14: shifted = result >>> 14;
            SHIFT_19: shifted = result >>> 19;
            SHIFT_20: shifted = result >>> 20;
            default:  shifted = result;
        endcase

        case (clip)
            CLIP_G:    limit = G_LIMIT;
            CLIP_Q:    limit = Q_LIMIT;
            CLIP_NONE: limit = NO_LIMIT;
            default:   limit = LIMIT;
        endcase
    end

    // A shifted value past 26 bits is beyond every limit whatever the base, so only its sign is
    // needed and the sum can be 28 bits wide
    assign overflow = shifted[47:26] != {22{shifted[47]}};
    assign sum      = 28'(base) + (shifted[27:0] ^ {28{subtract}}) + 28'(subtract);

    // Saturate the sum held from the cycle before, so that the add and the compare take a cycle each
    assign clipped  = overflow_held ? (negative_held ? 25'(-limit) : limit[24:0]) :
                      (sum_held > limit) ? limit[24:0] :
                      (sum_held < -limit) ? 25'(-limit) : sum_held[24:0];

    // Share one adder between the divider's trial subtraction and the multiplier's add
    assign addend          = dividing ? ~{2'b00, operand} : (lower[0] ? {2'b00, operand} : 28'd0);
    assign step_sum        = (dividing ? {1'b0, upper, lower[47]} : {2'b00, upper}) + addend +
                             28'(dividing);
    assign unsigned_result = dividing ? lower : {upper[23:0], lower[23:0]};

    // The signed result of a step takes the place of its magnitude in lower
    assign result = lower;

    // Run the steps on one shared multiplier and divider. A division runs 48 cycles of a
    // restoring divider on magnitudes and a multiplication 24 cycles of shift and add, and the
    // sign is applied afterwards, so / truncates toward zero and >>> floors as in the reference.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            step          <= IDLE;
            phase         <= LOAD;
            busy          <= 1'b0;
            done          <= 1'b0;
            u_high        <= '0;
            u_low         <= '0;
            c             <= '0;
            b             <= '0;
            g             <= '0;
            law_fail      <= 1'b1;
            code          <= 6'd32;
            code_fail     <= 1'b0;
            q             <= '0;
            scratch       <= '0;
            dividing      <= 1'b0;
            negative      <= 1'b0;
            bits_left     <= '0;
            operand       <= '0;
            upper         <= '0;
            lower         <= '0;
            sum_held      <= '0;
            overflow_held <= 1'b0;
            negative_held <= 1'b0;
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
                    code      <= CODE_MAX;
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
                        dividing <= operation == DIVIDE;
                        negative <= num_in[25] ^ den_in[25];
                        upper    <= '0;

                        case (operation)
                            DIVIDE: begin
                                operand   <= den_magnitude;
                                lower     <= dividend;
                                bits_left <= quotient_bits - 6'd1;
                                phase     <= RUN;
                            end
                            MULTIPLY: begin
                                operand   <= num_magnitude;
                                lower     <= {24'd0, den_magnitude[23:0]};
                                bits_left <= 6'd23;
                                phase     <= RUN;
                            end
                            default: begin
                                lower  <= 48'(num_in);
                                phase  <= ADD;
                            end
                        endcase
                    end

                    // Iterate one bit
                    RUN: begin
                        if (dividing) begin
                            if (!step_sum[27]) begin
                                upper <= step_sum[25:0];
                                lower <= {lower[46:0], 1'b1};
                            end else begin
                                upper <= {upper[24:0], lower[47]};
                                lower <= {lower[46:0], 1'b0};
                            end
                        end else begin
                            {upper, lower[23:0]} <= {step_sum[25:0], lower[23:0]} >> 1;
                        end
                        bits_left <= bits_left - 1'b1;
                        if (bits_left == 0)
                            phase <= SIGN;
                    end

                    // Apply the sign
                    SIGN: begin
                        lower <= negative ? -unsigned_result : unsigned_result;
                        phase  <= ADD;
                    end

                    // Shift and add to the base
                    ADD: begin
                        sum_held      <= sum;
                        overflow_held <= overflow;
                        negative_held <= shifted[47] ^ subtract;
                        phase         <= STORE;
                    end

                    // Store and choose the next step
                    STORE: begin
                        phase <= LOAD;

                        case (step)
                            U_HIGH: begin
                                u_high <= clipped[23:0];
                                step   <= U_LOW;
                            end
                            U_LOW: begin
                                u_low <= clipped[23:0];
                                step  <= MIX;
                            end
                            MIX: begin
                                scratch <= clipped;
                                step    <= SPAN;
                            end
                            SPAN: begin
                                c    <= clipped[23:0];
                                step <= SLOPE_B;
                            end
                            SLOPE_B: begin
                                b        <= clipped[23:0];
                                law_fail <= clipped < SLOPE_MIN;
                                if (clipped < SLOPE_MIN) begin
                                    g    <= '0;
                                    step <= IDLE;
                                    busy <= 1'b0;
                                    done <= 1'b1;
                                end else begin
                                    step <= RATIO;
                                end
                            end
                            RATIO: begin
                                g    <= clipped[23:0];
                                step <= IDLE;
                                busy <= 1'b0;
                                done <= 1'b1;
                            end
                            DISTANCE: begin
                                scratch <= clipped;
                                step    <= OFFSET;
                            end
                            OFFSET: begin
                                q    <= clipped[23:0];
                                step <= SQUARE_PART;
                            end
                            SQUARE_PART: begin
                                scratch <= clipped;
                                step    <= POINT;
                            end
                            POINT: begin
                                scratch <= clipped;
                                step    <= SLOPE;
                            end
                            SLOPE: begin
                                scratch <= clipped;
                                step    <= WEIGHT;
                            end
                            WEIGHT: begin
                                scratch <= clipped;
                                if (clipped < SLOPE_MIN) begin
                                    code      <= CODE_MAX;
                                    code_fail <= 1'b1;
                                    step      <= IDLE;
                                    busy      <= 1'b0;
                                    done      <= 1'b1;
                                end else begin
                                    step <= UNITS;
                                end
                            end
                            UNITS: begin
                                if (clipped < 0) begin
                                    code      <= 6'd0;
                                    code_fail <= 1'b1;
                                end else if (clipped > 25'(CODE_MAX)) begin
                                    code      <= CODE_MAX;
                                    code_fail <= 1'b1;
                                end else begin
                                    code      <= clipped[5:0];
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
