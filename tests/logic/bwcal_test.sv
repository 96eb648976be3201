`timescale 1ns/1ps

// Bandwidth calibration arithmetic testbench

module bwcal_test;

    localparam int WAIT_LIMIT = 2000;

    logic        clk         = 1'b0;
    logic        reset_n     = 1'b0;
    logic        accumulate  = 1'b0;
    logic [2:0]  level       = '0;
    logic [13:0] count       = '0;
    logic        start_law   = 1'b0;
    logic        start_code  = 1'b0;
    logic [2:0]  band        = '0;
    logic [4:0]  band_offset = '0;

    wire        busy;
    wire        done;
    wire        law_fail;
    wire  [5:0] code;
    wire        code_fail;

    pq_ctrl_bwcal dut (
        .clk         (clk),
        .reset_n     (reset_n),
        .accumulate  (accumulate),
        .level       (level),
        .count       (count),
        .start_law   (start_law),
        .start_code  (start_code),
        .band        (band),
        .band_offset (band_offset),
        .busy        (busy),
        .done        (done),
        .law_fail    (law_fail),
        .code        (code),
        .code_fail   (code_fail)
    );

    always #10 clk = ~clk;

    // pq_ctrl_bwcal's step encoding, for the monitor
    localparam int STEP_U_HIGH       = 4;
    localparam int STEP_U_LOW        = 8;
    localparam int STEP_SLOPE        = 11;
    localparam int STEP_CURVE        = 14;
    localparam int STEP_RATIO        = 16;
    localparam int STEP_TERM         = 18;
    localparam int STEP_SQUARE       = 19;
    localparam int STEP_LOCK_SLOPE   = 22;
    localparam int STEP_DIVIDE_UNITS = 24;

    // Print the value that each step leaves, when the step has ended, as bwcal.py names it
    int index       = 0;
    int step_seen   = 0;
    int gated_edges = 0;
    int clock_edges = 0;

    always @(posedge clk)
        clock_edges++;

    always @(posedge dut.clk_gated)
        gated_edges++;

    always @(negedge clk) begin
        if (int'(dut.step) != step_seen) begin
            case (step_seen)
                STEP_U_HIGH:       $display("store %0d u_high %0d", index, $signed(dut.y));
                STEP_U_LOW:        $display("store %0d u_low %0d", index, $signed(dut.z));
                STEP_SLOPE:        $display("store %0d slope %0d", index, $signed({1'b0, dut.x}));
                STEP_CURVE:        $display("store %0d curve %0d", index,
                                            dut.negative ? -$signed({1'b0, dut.a}) : $signed({1'b0, dut.a}));
                STEP_RATIO:        $display("store %0d ratio %0d", index, $signed(dut.y));
                STEP_TERM:         $display("store %0d term %0d", index, $signed(dut.z));
                STEP_SQUARE:       $display("store %0d square %0d", index, {dut.a, dut.q});
                STEP_LOCK_SLOPE:   $display("store %0d lock_slope %0d", index, $signed(dut.z));
                STEP_DIVIDE_UNITS: $display("store %0d twice_units %0d", index, dut.overflow ? -1 : int'(dut.q[7:0]));
                default: ;
            endcase
            step_seen = int'(dut.step);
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

    // Add one count to its level's sum, as the counter's done does
    task automatic add_count(input int where, input int value);
        @(negedge clk);
        accumulate = 1'b1;
        level      = where[2:0];
        count      = value[13:0];
        @(negedge clk);
        accumulate = 1'b0;
        repeat (2) @(negedge clk);
    endtask

    initial begin
        string path;
        int    file;
        int    fields;
        int    law_cycles;
        int    code_cycles;
        int    values[8];
        int    idle_start;
        int    idle_edges;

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
        $display("bwcal_test: after reset busy %0b done %0b", busy, done);

        // The gated clock stops while the arithmetic is idle
        idle_start = gated_edges;
        repeat (50) @(negedge clk);
        idle_edges = gated_edges - idle_start;
        $display("idle_edges = %0d", idle_edges);

        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d\n", values[0], values[1], values[2], values[3],
                             values[4], values[5], values[6], values[7]);
            if (fields != 8)
                break;

            // Sum the six counts in level order, then run the law on them
            for (int k = 0; k < 6; k++)
                add_count(k, values[k]);
            run_command(1'b1, law_cycles);
            $display("law %0d %0b %0d %0b", index, law_fail, law_cycles, done);

            // Run the code for the band and its count
            // Clamp the band count's offset from 128, as band search keeps it
            band        = values[6];
            band_offset = (values[7] > 136) ? 5'd8 : (values[7] < 120) ? -5'sd8 : 5'(values[7] - 128);
            run_command(1'b0, code_cycles);
            $display("code %0d %0d %0b %0d %0b", index, code, code_fail, code_cycles, done);
            index++;
        end
        $fclose(file);

        $display("stray_starts = %0d", stray_starts);
        $display("vectors = %0d", index);
        $display("gated_share = %0d %0d", gated_edges, clock_edges);
        $finish;
    end

endmodule
