`timescale 1ns/1ps

// Bandwidth calibration arithmetic

module pq_ctrl_bwcal (
    input  logic        clk,
    input  logic        reset_n,

    input  logic        start_law,
    input  logic        start_code,
    input  logic [14:0] count_mid,
    input  logic [13:0] count_high,
    input  logic [13:0] count_low,
    input  logic [2:0]  band,
    input  logic [8:0]  band_count,

    output logic        busy,
    output logic        done,
    output logic        law_fail,
    output logic [5:0]  code,
    output logic        code_fail
);

    localparam logic signed [26:0] LIMIT     = 27'sd524287;
    localparam logic signed [26:0] G_LIMIT   = 27'sd65536;
    localparam logic signed [26:0] Q_LIMIT   = 27'sd262144;
    localparam logic signed [26:0] SLOPE_MIN = 27'sd328;
    localparam logic signed [26:0] K_TWICE   = 27'sd304676;
    localparam logic signed [24:0] RATIO_INV = 25'sd52319;
    localparam logic signed [24:0] SPAN_INV  = 25'sd29093;
    localparam logic signed [24:0] D_BELOW   = -25'sd4228;
    localparam logic signed [24:0] D_ABOVE   = 25'sd3971;
    localparam logic signed [26:0] CODE_BASE = 27'sd28;
    localparam logic [5:0]         CODE_MAX  = 6'd63;

    typedef enum logic [4:0] {
        IDLE        = 5'd0,
        U_HIGH      = 5'd1,
        U_LOW       = 5'd2,
        MIX         = 5'd3,
        SPAN        = 5'd4,
        SLOPE_B     = 5'd5,
        RATIO       = 5'd6,
        OFFSET      = 5'd7,
        SQUARE_PART = 5'd8,
        POINT       = 5'd9,
        SLOPE       = 5'd10,
        CURVE_SUM   = 5'd11,
        FIRST       = 5'd12,
        SECOND      = 5'd13,
        BEND        = 5'd14,
        LOCAL       = 5'd15,
        WEIGHT      = 5'd16,
        DIVIDEND    = 5'd17,
        UNITS       = 5'd18
    } step_t;

    typedef enum logic [1:0] {LOAD, RUN, STORE} phase_t;
    typedef enum logic [1:0] {DIVIDE, MULTIPLY, PASS} operation_t;
    typedef enum logic [1:0] {SHIFT_NONE, SHIFT_21, SHIFT_24, SHIFT_28} shift_t;
    typedef enum logic [1:0] {CLIP_FULL, CLIP_G, CLIP_Q, CLIP_NONE} clip_t;

    step_t              step;
    phase_t             phase;
    logic               upper_side;

    // Stored slopes, kept for every code step
    logic signed [19:0] s_mid;
    logic signed [19:0] s_first;
    logic signed [19:0] s_second;

    // Scratch of the law and the code
    logic signed [19:0] curve;
    logic signed [17:0] ratio;
    logic signed [23:0] point_q;
    logic signed [23:0] scratch;

    // Operands of a step
    operation_t         operation;
    logic signed [24:0] num_in;
    logic signed [24:0] den_in;
    logic signed [26:0] base;
    logic               subtract;
    shift_t             shift;
    clip_t              clip;
    logic [4:0]         iterations;
    logic [24:0]        num_magnitude;
    logic [24:0]        den_magnitude;

    // Serial multiplier and divider
    logic               dividing;
    logic               negative;
    logic [4:0]         bits_left;
    logic [23:0]        operand;
    logic [23:0]        upper;
    logic [24:0]        lower;
    logic [48:0]        product;
    logic [26:0]        adder_a;
    logic [26:0]        adder_b;
    logic               adder_carry;
    logic [26:0]        adder_sum;

    // Result of a step
    logic [24:0]        magnitude;
    logic               sticky;
    logic               overflow;
    logic               flip;
    logic signed [26:0] limit;
    logic               above_limit;
    logic               below_limit;
    logic signed [26:0] sum;
    logic signed [26:0] result;

    logic [13:0]        outer;
    logic signed [24:0] outer_difference;
    logic signed [24:0] outer_sum;
    logic signed [9:0]  count_offset;
    logic signed [4:0]  offset;
    logic signed [15:0] band_weight;
    logic               zero_count;

    // Band weights, 14 fraction bits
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

    assign outer            = (step == U_HIGH) ? count_high : count_low;
    assign outer_difference = 25'(count_mid) - 25'({outer, 1'b0});
    assign outer_sum        = 25'(count_mid) + 25'({outer, 1'b0});
    assign zero_count       = count_mid == 0 || count_high == 0 || count_low == 0;

    // Clamp the band count's offset from 128 to band search's window
    assign count_offset = 10'(band_count) - 10'sd128;
    assign offset       = (count_offset > 10'sd8) ? 5'sd8 :
                          (count_offset < -10'sd8) ? -5'sd8 : count_offset[4:0];

    // Select the operands and the post-processing of each step. A product is taken over
    // `iterations` multiplier bits, so it lies `25 - iterations` bits up in {upper, lower}, and
    // each step's shift includes that offset. Every dividend is loaded 17 bits up, so a division
    // runs 8 more iterations than its fraction shift, and its first quotient bit is set exactly
    // when the quotient reaches half its range. That is past the step's limit, so a quotient that
    // does not fit still saturates correctly.
    always_comb begin
        operation  = PASS;
        num_in     = '0;
        den_in     = '0;
        base       = '0;
        subtract   = 1'b0;
        shift      = SHIFT_NONE;
        clip       = CLIP_FULL;
        iterations = 5'd1;

        case (step)
            U_HIGH, U_LOW: begin
                operation  = DIVIDE;
                num_in     = outer_difference;
                den_in     = outer_sum;
                iterations = 5'd25;
            end
            MIX: begin
                operation  = MULTIPLY;
                num_in     = 25'(s_second);
                den_in     = RATIO_INV;
                base       = 27'(s_first);
                shift      = SHIFT_24;
                clip       = CLIP_NONE;
                iterations = 5'd17;
            end
            SPAN: begin
                operation  = MULTIPLY;
                num_in     = 25'(scratch);
                den_in     = SPAN_INV;
                shift      = SHIFT_24;
                iterations = 5'd17;
            end
            SLOPE_B: begin
                den_in   = 25'(curve);
                base     = 27'(s_first);
                subtract = 1'b1;
            end
            RATIO: begin
                operation  = DIVIDE;
                num_in     = 25'(curve);
                den_in     = 25'(s_mid);
                clip       = CLIP_G;
                iterations = 5'd24;
            end
            OFFSET: begin
                operation  = DIVIDE;
                num_in     = upper_side ? D_ABOVE : D_BELOW;
                den_in     = 25'(s_mid);
                clip       = CLIP_Q;
                iterations = 5'd24;
            end
            SQUARE_PART: begin
                operation  = MULTIPLY;
                num_in     = 25'(point_q);
                den_in     = 25'(ratio);
                shift      = SHIFT_24;
                clip       = CLIP_NONE;
                iterations = 5'd17;
            end
            POINT: begin
                operation  = MULTIPLY;
                num_in     = 25'(scratch);
                den_in     = 25'(point_q);
                base       = 27'(point_q);
                subtract   = 1'b1;
                shift      = SHIFT_21;
                iterations = 5'd20;
            end
            SLOPE: begin
                operation  = MULTIPLY;
                num_in     = 25'(scratch);
                den_in     = 25'(curve);
                base       = 27'(s_mid);
                shift      = SHIFT_21;
                iterations = 5'd19;
            end
            CURVE_SUM: begin
                den_in = 25'(scratch);
                base   = 27'(s_first);
                clip   = CLIP_NONE;
            end
            FIRST: begin
                den_in   = 25'(s_first);
                base     = 27'(scratch);
                subtract = 1'b1;
            end
            SECOND: begin
                den_in   = 25'(s_mid) <<< 1;
                base     = 27'(point_q);
                subtract = 1'b1;
            end
            BEND: begin
                operation  = MULTIPLY;
                num_in     = 25'(s_second);
                den_in     = 25'(offset);
                base       = 27'(s_first) <<< 3;
                shift      = SHIFT_21;
                clip       = CLIP_NONE;
                iterations = 5'd4;
            end
            LOCAL: begin
                operation  = MULTIPLY;
                num_in     = 25'(scratch);
                den_in     = 25'(offset);
                base       = 27'(s_mid);
                shift      = SHIFT_28;
                clip       = CLIP_NONE;
                iterations = 5'd4;
            end
            WEIGHT: begin
                operation  = MULTIPLY;
                num_in     = 25'(scratch);
                den_in     = 25'(band_weight);
                shift      = SHIFT_24;
                clip       = CLIP_NONE;
                iterations = 5'd15;
            end
            DIVIDEND: begin
                den_in = 25'(scratch);
                base   = K_TWICE;
                clip   = CLIP_NONE;
            end
            UNITS: begin
                operation  = DIVIDE;
                num_in     = 25'(point_q);
                den_in     = 25'(scratch) <<< 1;
                base       = -CODE_BASE;
                clip       = CLIP_NONE;
                iterations = 5'd8;
            end
            default: ;
        endcase
    end

    assign num_magnitude = num_in[24] ? -num_in : num_in;
    assign den_magnitude = den_in[24] ? -den_in : den_in;

    // Take the magnitude above the shift, and whether any bit below it was set
    assign product = {upper, lower};

    always_comb begin
        case (shift)
            SHIFT_21: begin
                magnitude = product[45:21];
                sticky    = |product[20:0];
                overflow  = |product[48:46];
            end
            SHIFT_24: begin
                magnitude = product[48:24];
                sticky    = |product[23:0];
                overflow  = 1'b0;
            end
            SHIFT_28: begin
                magnitude = 25'(product[48:28]);
                sticky    = |product[27:0];
                overflow  = 1'b0;
            end
            // A quotient leaves its remainder in upper
            default: begin
                magnitude = lower;
                sticky    = 1'b0;
                overflow  = 1'b0;
            end
        endcase
    end

    // One adder serves the serial steps and the final add. A negative product floors, so its
    // magnitude is rounded up when any bit below the shift is set.
    assign flip = negative ^ subtract;

    always_comb begin
        if (phase == STORE) begin
            adder_a     = base;
            adder_b     = {2'b00, magnitude} ^ {27{flip}};
            adder_carry = flip ^ (negative & sticky);
        end else if (dividing) begin
            adder_a     = {2'b00, upper, lower[24]};
            adder_b     = ~{3'b000, operand};
            adder_carry = 1'b1;
        end else begin
            adder_a     = {3'b000, upper};
            adder_b     = lower[0] ? {3'b000, operand} : 27'd0;
            adder_carry = 1'b0;
        end
    end

    assign adder_sum = adder_a + adder_b + 27'(adder_carry);
    assign sum       = adder_sum;

    // Saturate, where the step asks for it
    always_comb begin
        // Compare with each limit as a constant rather than with a selected one
        case (clip)
            CLIP_G: begin
                limit       = G_LIMIT;
                above_limit = sum > G_LIMIT;
                below_limit = sum < -G_LIMIT;
            end
            CLIP_Q: begin
                limit       = Q_LIMIT;
                above_limit = sum > Q_LIMIT;
                below_limit = sum < -Q_LIMIT;
            end
            default: begin
                limit       = LIMIT;
                above_limit = sum > LIMIT;
                below_limit = sum < -LIMIT;
            end
        endcase

        if (clip == CLIP_NONE)
            result = sum;
        else if (overflow)
            result = flip ? -limit : limit;
        else if (above_limit)
            result = limit;
        else if (below_limit)
            result = -limit;
        else
            result = sum;
    end

    // Run the steps
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            step       <= IDLE;
            phase      <= LOAD;
            upper_side <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b0;
            law_fail   <= 1'b1;
            code       <= 6'd32;
            code_fail  <= 1'b0;
            s_mid      <= '0;
            s_first    <= '0;
            s_second   <= '0;
            curve      <= '0;
            ratio      <= '0;
            point_q    <= '0;
            scratch    <= '0;
            dividing   <= 1'b0;
            negative   <= 1'b0;
            bits_left  <= '0;
            operand    <= '0;
            upper      <= '0;
            lower      <= '0;
        end else begin
            done <= 1'b0;

            if (step == IDLE) begin
                phase      <= LOAD;
                upper_side <= 1'b0;

                if (start_law && zero_count) begin
                    s_mid    <= '0;
                    s_first  <= '0;
                    s_second <= '0;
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
                    step <= BEND;
                    busy <= 1'b1;
                end
            end else begin
                case (phase)
                    // Load magnitudes. A pass step takes its value in den_in, as a product
                    // takes its multiplier, so that lower has one source besides the dividend.
                    LOAD: begin
                        dividing  <= operation == DIVIDE;
                        negative  <= (operation != PASS && num_in[24]) ^ den_in[24];
                        bits_left <= iterations - 5'd1;
                        if (operation == PASS)
                            phase <= STORE;
                        else
                            phase <= RUN;

                        if (operation == DIVIDE) begin
                            operand        <= den_magnitude[23:0];
                            {upper, lower} <= 49'(num_magnitude) << 17;
                        end else begin
                            operand <= num_magnitude[23:0];
                            upper   <= '0;
                            lower   <= den_magnitude;
                        end
                    end

                    // Iterate one bit
                    RUN: begin
                        if (dividing) begin
                            if (!adder_sum[26]) begin
                                upper <= adder_sum[23:0];
                                lower <= {lower[23:0], 1'b1};
                            end else begin
                                upper <= {upper[22:0], lower[24]};
                                lower <= {lower[23:0], 1'b0};
                            end
                        end else begin
                            {upper, lower} <= {adder_sum[24:0], lower[24:1]};
                        end
                        bits_left <= bits_left - 1'b1;
                        if (bits_left == 0)
                            phase <= STORE;
                    end

                    // Store and choose the next step
                    default: begin
                        phase <= LOAD;

                        case (step)
                            U_HIGH: begin
                                s_first <= result[19:0];
                                step    <= U_LOW;
                            end
                            U_LOW: begin
                                s_second <= result[19:0];
                                step     <= MIX;
                            end
                            MIX: begin
                                scratch <= result[23:0];
                                step    <= SPAN;
                            end
                            SPAN: begin
                                curve <= result[19:0];
                                step  <= SLOPE_B;
                            end
                            SLOPE_B: begin
                                if (result < SLOPE_MIN) begin
                                    s_mid    <= '0;
                                    s_first  <= '0;
                                    s_second <= '0;
                                    law_fail <= 1'b1;
                                    step     <= IDLE;
                                    busy     <= 1'b0;
                                    done     <= 1'b1;
                                end else begin
                                    s_mid    <= result[19:0];
                                    law_fail <= 1'b0;
                                    step     <= RATIO;
                                end
                            end
                            RATIO: begin
                                ratio <= result[17:0];
                                step  <= OFFSET;
                            end
                            OFFSET: begin
                                point_q <= result[23:0];
                                step    <= SQUARE_PART;
                            end
                            SQUARE_PART: begin
                                scratch <= result[23:0];
                                step    <= POINT;
                            end
                            POINT: begin
                                scratch <= result[23:0];
                                step    <= SLOPE;
                            end
                            SLOPE: begin
                                if (upper_side) begin
                                    scratch <= result[23:0];
                                    step    <= CURVE_SUM;
                                end else begin
                                    s_first    <= result[19:0];
                                    upper_side <= 1'b1;
                                    step       <= OFFSET;
                                end
                            end
                            CURVE_SUM: begin
                                point_q <= result[23:0];
                                step    <= FIRST;
                            end
                            FIRST: begin
                                s_first <= result[19:0];
                                step    <= SECOND;
                            end
                            SECOND: begin
                                s_second <= result[19:0];
                                step     <= IDLE;
                                busy     <= 1'b0;
                                done     <= 1'b1;
                            end
                            BEND: begin
                                scratch <= result[23:0];
                                step    <= LOCAL;
                            end
                            LOCAL: begin
                                scratch <= result[23:0];
                                step    <= WEIGHT;
                            end
                            WEIGHT: begin
                                scratch <= result[23:0];
                                if (result < SLOPE_MIN) begin
                                    code      <= CODE_MAX;
                                    code_fail <= 1'b1;
                                    step      <= IDLE;
                                    busy      <= 1'b0;
                                    done      <= 1'b1;
                                end else begin
                                    step <= DIVIDEND;
                                end
                            end
                            DIVIDEND: begin
                                point_q <= result[23:0];
                                step    <= UNITS;
                            end
                            UNITS: begin
                                if (result < 0) begin
                                    code      <= 6'd0;
                                    code_fail <= 1'b1;
                                end else if (result > 27'(CODE_MAX)) begin
                                    code      <= CODE_MAX;
                                    code_fail <= 1'b1;
                                end else begin
                                    code      <= result[5:0];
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
