`timescale 1ns/1ps

// Bandwidth calibration arithmetic testbench

module bwcal_test;

    localparam int WAIT_LIMIT = 2000;

    logic        clk     = 1'b0;
    logic        reset_n = 1'b0;
    logic        start_law  = 1'b0;
    logic        start_code = 1'b0;
    logic [13:0] count_mid_first = '0;
    logic [13:0] count_high      = '0;
    logic [13:0] count_low       = '0;
    logic [13:0] count_mid_last  = '0;
    logic [2:0]  band       = '0;
    logic [8:0]  band_count = '0;

    wire               busy;
    wire               done;
    wire signed [23:0] u_high;
    wire signed [23:0] u_low;
    wire signed [23:0] c;
    wire signed [23:0] b;
    wire signed [23:0] g;
    wire               law_fail;
    wire        [5:0]  code;
    wire               code_fail;

    pq_ctrl_bwcal dut (
        .clk             (clk),
        .reset_n         (reset_n),
        .start_law       (start_law),
        .start_code      (start_code),
        .count_mid_first (count_mid_first),
        .count_high      (count_high),
        .count_low       (count_low),
        .count_mid_last  (count_mid_last),
        .band            (band),
        .band_count      (band_count),
        .busy            (busy),
        .done            (done),
        .u_high          (u_high),
        .u_low           (u_low),
        .c               (c),
        .b               (b),
        .g               (g),
        .law_fail        (law_fail),
        .code            (code),
        .code_fail       (code_fail)
    );

    always #10 clk = ~clk;

    // Record the value each step of the code stores, numbered as in pq_ctrl_bwcal
    localparam logic [2:0] PHASE_STORE   = 3'd4;
    localparam logic [3:0] STEP_DISTANCE = 4'd7;
    localparam logic [3:0] STEP_OFFSET   = 4'd8;
    localparam logic [3:0] STEP_POINT    = 4'd10;
    localparam logic [3:0] STEP_SLOPE    = 4'd11;
    localparam logic [3:0] STEP_WEIGHT   = 4'd12;

    int stored_d;
    int stored_q;
    int stored_y;
    int stored_s;
    int stored_slope;

    always @(posedge clk) begin
        if (dut.phase == PHASE_STORE) begin
            case (dut.step)
                STEP_DISTANCE: stored_d     = dut.clipped;
                STEP_OFFSET:   stored_q     = dut.clipped;
                STEP_POINT:    stored_y     = dut.clipped;
                STEP_SLOPE:    stored_s     = dut.clipped;
                STEP_WEIGHT:   stored_slope = dut.clipped;
                default: ;
            endcase
        end
    end

    int stray_starts = 0;

    // Pulse a start and count the cycles to done
    task automatic run_command(input bit law, output int taken);
        @(negedge clk);
        start_law  = law;
        start_code = !law;
        @(negedge clk);
        start_law  = 1'b0;
        start_code = 1'b0;
        taken = 1;
        while (!done && taken < WAIT_LIMIT) begin
            // A second start while busy must be ignored
            if (taken == 5 && busy) begin
                start_law = 1'b1;
                @(negedge clk);
                start_law = 1'b0;
                taken++;
                if (done)
                    break;
                if (!busy)
                    stray_starts++;
                continue;
            end
            @(negedge clk);
            taken++;
        end
    endtask

    initial begin
        string path;
        int    file;
        int    fields;
        int    index;
        int    law_cycles;
        int    code_cycles;
        int    values[6];

        if (!$value$plusargs("vectors=%s", path)) begin
            $display("bwcal_test: no +vectors= file");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("bwcal_test: cannot open %s", path);
            $finish;
        end

        repeat (3) @(negedge clk);
        reset_n = 1'b1;
        repeat (2) @(negedge clk);
        $display("bwcal_test: after reset law_fail %0b code %0d busy %0b", law_fail, code, busy);

        index = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d %d %d\n", values[0], values[1], values[2], values[3],
                             values[4], values[5]);
            if (fields != 6)
                break;

            // Run the law on the four counts
            count_mid_first = values[0];
            count_high      = values[1];
            count_low       = values[2];
            count_mid_last  = values[3];
            run_command(1'b1, law_cycles);
            $display("law %0d %0d %0d %0d %0d %0d %0b %0d %0b", index, u_high, u_low, c, b, g,
                     law_fail, law_cycles, done);

            // Run the code for the band and its count
            band       = values[4];
            band_count = values[5];
            run_command(1'b0, code_cycles);
            $display("code %0d %0d %0d %0d %0d %0d %0d %0b %0d %0b", index, stored_d, stored_q, stored_y,
                     stored_s, stored_slope, code, code_fail, code_cycles, done);
            index++;
        end
        $fclose(file);

        $display("stray_starts = %0d", stray_starts);
        $display("vectors = %0d", index);
        $finish;
    end

endmodule
