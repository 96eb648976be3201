`timescale 1ns/1ps

// Bandwidth calibration arithmetic

module pq_ctrl_bwcal (
    input  logic        clk,
    input  logic        reset_n,

    input  logic        accumulate,
    input  logic [2:0]  level,
    input  logic [13:0] count,
    input  logic        start_law,
    input  logic        start_code,
    input  logic [2:0]  band,
    input  logic [4:0]  band_offset,

    output logic        busy,
    output logic        done,
    output logic        law_fail,
    output logic [5:0]  code,
    output logic        code_fail
);

    localparam logic [15:0] U_LIMIT          = 16'd8191;
    localparam logic [15:0] G_LIMIT          = 16'd16383;
    localparam logic [15:0] CORRECTION_LIMIT = 16'd16383;
    localparam logic [17:0] SLOPE_MIN        = 18'd462;
    localparam logic [15:0] RATIO_EXCESS     = 16'd2070;
    localparam logic [15:0] SQUARE_EXCESS    = 16'd4662;
    localparam logic [8:0]  UNITS_OFFSET     = 9'd55;
    localparam logic [5:0]  CODE_MAX         = 6'd63;

    typedef enum logic [4:0] {
        IDLE,
        SUM_HIGH,       // Y <- M + H
        NUMERATOR_HIGH, // A <- |M - H|
        DIVIDE_HIGH,    // Q <- |M - H| 2^16 / (M + H)
        U_HIGH,         // Y <- u_h
        SUM_LOW,
        NUMERATOR_LOW,
        DIVIDE_LOW,
        U_LOW,          // Z <- u_l
        SLOPE_PRODUCT,  // A <- u_h (r^2 - 1)
        SLOPE_PARTIAL,  // A <- A + u_h
        SLOPE,          // X <- B = A - u_l
        CURVE_PRODUCT,  // A <- u_h (r - 1)
        CURVE_PARTIAL,  // A <- A + u_h
        CURVE,          // A <- |C| = |A + u_l|
        DIVIDE_RATIO,   // Q <- |C| 2^15 / B
        RATIO,          // Y <- g
        TERM_PRODUCT,   // A <- t = g 2 r (1 + r) d
        TERM,           // Z <- t
        SQUARE,         // {A, Q} <- t^2
        BEND,           // Z <- B + t
        DIVIDE_SQUARE,  // Q <- t^2 / 2B
        LOCK_SLOPE,     // Z <- S = B + t - t^2 / 2B
        DIVIDEND,       // {A, Q} <- 2 K r (1 + r) / w_band
        DIVIDE_UNITS,   // Q <- twice the units
        CODE
    } step_t;

    typedef enum logic [1:0] {ADD, MAGNITUDE, MULTIPLY, DIVIDE} operation_t;

    logic               clk_gated;
    logic               clock_on;
    logic               x_clk;
    logic               y_clk;
    logic               z_clk;
    logic               a_clk;
    logic               q_clk;
    logic               x_write;
    logic               y_write;
    logic               z_write;
    logic               a_write;
    logic               q_write;
    logic [16:0]        a_next;
    logic [15:0]        q_next;

    step_t              step;
    logic               second;
    logic [4:0]         left;
    logic               negative;
    logic               overflow;
    logic               zero_count;

    // Count sums, then the law, then the code step's scratch
    logic [14:0]        x;
    logic [15:0]        y;
    logic [15:0]        z;

    // Serial multiplier and divider
    logic [16:0]        a;
    logic [15:0]        q;

    operation_t         operation;
    logic [4:0]         iterations;
    logic               multiplier_signed;
    logic [15:0]        multiplier;
    logic [17:0]        operand;
    logic [17:0]        addend_a;
    logic [17:0]        addend_b;
    logic               invert;
    logic [17:0]        sum;
    logic               take;
    logic [15:0]        quotient_limit;
    logic [15:0]        saturated;
    logic signed [12:0] distance;
    logic [18:0]        dividend;
    logic [8:0]         excess;

    // Operands as the adder takes them: sums unsigned, everything else signed
    logic [17:0]        x_wide;
    logic [17:0]        x_twice;
    logic [17:0]        y_sum;
    logic [17:0]        y_wide;
    logic [17:0]        z_sum;
    logic [17:0]        z_wide;
    logic [17:0]        a_wide;
    logic [17:0]        a_shifted;
    logic [17:0]        count_wide;
    logic [15:0]        distance_wide;
    logic               last_bit;
    logic               remainder_negative;
    logic [17:0]        dividend_high;
    logic [15:0]        dividend_low;
    logic [16:0]        sum_low;
    logic [16:0]        sum_halved;
    logic [15:0]        q_right;
    logic [15:0]        q_left;

    assign x_wide             = {3'b000, x};
    assign x_twice            = {2'b00, x, 1'b0};
    assign y_sum              = {2'b00, y};
    assign y_wide             = {{2{y[15]}}, y};
    assign z_sum              = {2'b00, z};
    assign z_wide             = {{2{z[15]}}, z};
    assign a_wide             = {a[16], a};
    assign a_shifted          = {a, q[15]};
    assign count_wide         = {4'b0000, count};
    assign distance_wide      = {{3{distance[12]}}, distance};
    assign last_bit           = q[0];
    assign remainder_negative = a[16];
    assign dividend_high      = {7'd0, dividend[18:8]};
    assign dividend_low       = {dividend[7:0], 8'd0};
    assign sum_low            = sum[16:0];
    assign sum_halved         = sum[17:1];
    assign q_right            = {sum[0], q[15:1]};
    assign q_left             = {q[14:0], take};

    // Run the control's clock only while a command or a count sum needs it, and each register's
    // only in the cycles that write it
    assign clock_on = busy || done || start_law || start_code || accumulate;

    pq_ctrl_gate gate (
        .clk       (clk),
        .enable    (clock_on),
        .clk_gated (clk_gated)
    );

    pq_ctrl_gate x_gate (
        .clk       (clk),
        .enable    (x_write),
        .clk_gated (x_clk)
    );

    pq_ctrl_gate y_gate (
        .clk       (clk),
        .enable    (y_write),
        .clk_gated (y_clk)
    );

    pq_ctrl_gate z_gate (
        .clk       (clk),
        .enable    (z_write),
        .clk_gated (z_clk)
    );

    pq_ctrl_gate a_gate (
        .clk       (clk),
        .enable    (a_write),
        .clk_gated (a_clk)
    );

    pq_ctrl_gate q_gate (
        .clk       (clk),
        .enable    (q_write),
        .clk_gated (q_clk)
    );

    // 2 r (1 + r) ln(T / 128), 13 fraction bits
    always_comb begin
        case (band_offset)
            -5'sd8:  distance = -13'sd2984;
            -5'sd7:  distance = -13'sd2600;
            -5'sd6:  distance = -13'sd2220;
            -5'sd5:  distance = -13'sd1842;
            -5'sd4:  distance = -13'sd1468;
            -5'sd3:  distance = -13'sd1096;
            -5'sd2:  distance = -13'sd728;
            -5'sd1:  distance = -13'sd363;
            5'sd1:   distance = 13'sd360;
            5'sd2:   distance = 13'sd717;
            5'sd3:   distance = 13'sd1071;
            5'sd4:   distance = 13'sd1423;
            5'sd5:   distance = 13'sd1772;
            5'sd6:   distance = 13'sd2118;
            5'sd7:   distance = 13'sd2462;
            5'sd8:   distance = 13'sd2803;
            default: distance = 13'sd0;
        endcase
    end

    // 2 K r (1 + r) ONE / w_band for each band
    always_comb begin
        case (band)
            3'd0:    dividend = 19'd480833;
            3'd1:    dividend = 19'd465545;
            3'd2:    dividend = 19'd452242;
            3'd3:    dividend = 19'd439267;
            3'd4:    dividend = 19'd429856;
            3'd5:    dividend = 19'd421369;
            3'd6:    dividend = 19'd413356;
            default: dividend = 19'd411472;
        endcase
    end

    // Choose each step's operation, and the multiplier or divisor that it holds for its iterations
    always_comb begin
        operation         = ADD;
        iterations        = 5'd0;
        multiplier_signed = 1'b0;
        multiplier        = '0;
        operand           = '0;

        case (step)
            NUMERATOR_HIGH, NUMERATOR_LOW, CURVE:
                operation = MAGNITUDE;
            DIVIDE_HIGH: begin
                operation  = DIVIDE;
                iterations = 5'd16;
                operand    = y_sum;
            end
            DIVIDE_LOW: begin
                operation  = DIVIDE;
                iterations = 5'd16;
                operand    = z_sum;
            end
            DIVIDE_RATIO: begin
                operation  = DIVIDE;
                iterations = 5'd15;
                operand    = x_wide;
            end
            DIVIDE_SQUARE: begin
                operation  = DIVIDE;
                iterations = 5'd16;
                operand    = x_twice;
            end
            DIVIDE_UNITS: begin
                operation  = DIVIDE;
                iterations = 5'd8;
                operand    = z_wide;
            end
            SLOPE_PRODUCT: begin
                operation  = MULTIPLY;
                iterations = 5'd13;
                multiplier = SQUARE_EXCESS;
                operand    = y_wide;
            end
            CURVE_PRODUCT: begin
                operation  = MULTIPLY;
                iterations = 5'd13;
                multiplier = RATIO_EXCESS;
                operand    = y_wide;
            end
            TERM_PRODUCT: begin
                operation         = MULTIPLY;
                iterations        = 5'd13;
                multiplier_signed = 1'b1;
                multiplier        = distance_wide;
                operand           = y_wide;
            end
            SQUARE: begin
                operation         = MULTIPLY;
                iterations        = 5'd16;
                multiplier_signed = 1'b1;
                multiplier        = z;
                operand           = z_wide;
            end
            default: ;
        endcase
    end

    // Saturate a quotient: u to U_LIMIT, g to G_LIMIT, the square's share to CORRECTION_LIMIT
    assign quotient_limit = (step == RATIO) ? G_LIMIT : (step == LOCK_SLOPE) ? CORRECTION_LIMIT : U_LIMIT;
    assign saturated      = (overflow || q > quotient_limit) ? quotient_limit : q;

    // Select the adder's inputs. A count sum adds the count to its level's sum, or loads it at
    // the level's first count. In a product the last bit of a signed multiplier has negative
    // weight. A division shifts the next dividend bit in from Q and subtracts the divisor.
    always_comb begin
        addend_a = '0;
        addend_b = '0;
        invert   = 1'b0;

        if (step == IDLE) begin
            case (level)
                3'd3:    addend_a = z_sum;
                3'd4:    addend_a = y_sum;
                3'd5:    addend_a = x_wide;
                default: addend_a = '0;
            endcase
            addend_b = count_wide;
        end else begin
            case (operation)
                // The first cycle of a product clears A
                MULTIPLY: begin
                    addend_a = second ? a_wide : 18'd0;
                    addend_b = (second && last_bit) ? operand : 18'd0;
                    invert   = second && last_bit && multiplier_signed && left == 5'd0;
                end
                // The division does not restore: it subtracts the divisor from a remainder at
                // or above 0 and adds it to one below. The first cycle takes it once unshifted.
                DIVIDE: begin
                    addend_a = second ? a_shifted : a_wide;
                    addend_b = operand;
                    invert   = !(second && remainder_negative);
                end
                MAGNITUDE:
                    if (second) begin
                        addend_b = a_wide;
                        invert   = 1'b1;
                    end else begin
                        case (step)
                            NUMERATOR_HIGH: begin
                                addend_a = x_twice;
                                addend_b = y_sum;
                                invert   = 1'b1;
                            end
                            NUMERATOR_LOW: begin
                                addend_a = x_twice;
                                addend_b = z_sum;
                                invert   = 1'b1;
                            end
                            default: begin
                                addend_a = a_wide;
                                addend_b = z_wide;
                            end
                        endcase
                    end
                default:
                    case (step)
                        SUM_HIGH: begin
                            addend_a = x_wide;
                            addend_b = y_sum;
                        end
                        SUM_LOW: begin
                            addend_a = x_wide;
                            addend_b = z_sum;
                        end
                        U_HIGH, U_LOW, RATIO: begin
                            addend_b = {2'b00, saturated};
                            invert   = negative;
                        end
                        SLOPE_PARTIAL, CURVE_PARTIAL: begin
                            addend_a = a_wide;
                            addend_b = y_wide;
                        end
                        SLOPE: begin
                            addend_a = a_wide;
                            addend_b = z_wide;
                            invert   = 1'b1;
                        end
                        TERM:
                            addend_a = a_wide;
                        BEND: begin
                            addend_a = x_wide;
                            addend_b = z_wide;
                        end
                        LOCK_SLOPE: begin
                            addend_a = z_wide;
                            addend_b = {2'b00, saturated};
                            invert   = 1'b1;
                        end
                        DIVIDEND:
                            addend_b = dividend_high;
                        default: ;
                    endcase
            endcase
        end
    end

    assign sum  = addend_a + (addend_b ^ {18{invert}}) + 18'(invert);
    assign take = !sum[17];

    // Rounded half units less 28, from twice the units
    assign excess = {1'b0, q[7:0]} - UNITS_OFFSET;

    // Write each register from the adder
    always_comb begin
        a_write = 1'b0;
        q_write = 1'b0;
        x_write = 1'b0;
        y_write = 1'b0;
        z_write = 1'b0;
        a_next  = sum_low;
        q_next  = '0;

        if (step == IDLE) begin
            x_write = accumulate && (level == 3'd0 || level == 3'd5);
            y_write = accumulate && (level == 3'd1 || level == 3'd4);
            z_write = accumulate && (level == 3'd2 || level == 3'd3);
        end else begin
            case (operation)
                // A magnitude takes the difference and its sign, then negates a negative one
                MAGNITUDE: begin
                    a_write = !second || negative;
                    q_write = !second;
                end

                // A product clears A and loads the multiplier, then adds and shifts right
                MULTIPLY: begin
                    a_write = 1'b1;
                    q_write = 1'b1;
                    if (second) begin
                        a_next = sum_halved;
                        q_next = q_right;
                    end else begin
                        q_next = multiplier;
                    end
                end

                // A division shifts the next dividend bit in from Q and takes a quotient bit
                DIVIDE: begin
                    a_write = 1'b1;
                    q_write = second;
                    q_next  = q_left;
                end

                default: begin
                    a_write = step == SLOPE_PARTIAL || step == CURVE_PARTIAL || step == DIVIDEND;
                    q_write = step == DIVIDEND;
                    q_next  = dividend_low;
                    x_write = step == SLOPE;
                    y_write = step == SUM_HIGH || step == U_HIGH || step == RATIO;
                    z_write = step == SUM_LOW || step == U_LOW || step == TERM || step == BEND || step == LOCK_SLOPE;
                end
            endcase
        end
    end

    // The count sums, the law and the scratch need no reset, since nothing reads them before a
    // count or a step has loaded them
    always_ff @(posedge x_clk)
        x <= sum[14:0];

    always_ff @(posedge y_clk)
        y <= sum[15:0];

    always_ff @(posedge z_clk)
        z <= sum[15:0];

    always_ff @(posedge a_clk)
        a <= a_next;

    always_ff @(posedge q_clk)
        q <= q_next;

    // Run the steps
    always_ff @(posedge clk_gated or negedge reset_n) begin
        if (!reset_n) begin
            step   <= IDLE;
            second <= 1'b0;
            busy   <= 1'b0;
            done   <= 1'b0;
        end else begin
            done <= 1'b0;

            if (step == IDLE) begin
                second <= 1'b0;
                if (start_law && zero_count) begin
                    done <= 1'b1;
                end else if (start_law) begin
                    step <= SUM_HIGH;
                    busy <= 1'b1;
                end else if (start_code && law_fail) begin
                    done <= 1'b1;
                end else if (start_code) begin
                    step <= TERM_PRODUCT;
                    busy <= 1'b1;
                end
            end else if ((operation == MAGNITUDE || operation == MULTIPLY || operation == DIVIDE) && !second) begin
                second <= 1'b1;
            end else if ((operation == MULTIPLY || operation == DIVIDE) && left != 5'd0) begin
                second <= 1'b1;
            end else if ((step == SLOPE && (sum[17] || sum < SLOPE_MIN)) || step == RATIO || step == CODE) begin
                second <= 1'b0;
                step   <= IDLE;
                busy   <= 1'b0;
                done   <= 1'b1;
            end else begin
                second <= 1'b0;
                step   <= step_t'(step + 5'd1);
            end
        end
    end

    always_ff @(posedge clk_gated) begin
        if (step == IDLE) begin
            if (accumulate)
                zero_count <= count == 14'd0 || (level != 3'd0 && zero_count);
            if (start_law && zero_count)
                law_fail <= 1'b1;
            if (start_code && law_fail) begin
                code      <= CODE_MAX;
                code_fail <= 1'b1;
            end
        end else begin
            if (operation == MAGNITUDE && !second)
                negative <= sum[17];

            if (operation == MULTIPLY || operation == DIVIDE)
                left <= second ? left - 5'd1 : iterations - 5'd1;

            // The first cycle of a division checks that the quotient fits its bits
            if (operation == DIVIDE && !second)
                overflow <= take;

            case (step)
                SLOPE:
                    law_fail <= sum[17] || sum < SLOPE_MIN;
                RATIO:
                    law_fail <= 1'b0;
                CODE:
                    if (overflow || excess[8] || excess[7]) begin
                        code      <= (!overflow && excess[8]) ? 6'd0 : CODE_MAX;
                        code_fail <= 1'b1;
                    end else begin
                        code      <= excess[6:1];
                        code_fail <= 1'b0;
                    end
                default: ;
            endcase
        end
    end

endmodule
