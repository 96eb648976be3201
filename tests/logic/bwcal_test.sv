`timescale 1ns/1ps

// Bandwidth calibration arithmetic testbench

module bwcal_test;

    localparam int WAIT_LIMIT = 2000;

    logic        clk     = 1'b0;
    logic        reset_n = 1'b0;
    logic        start_law  = 1'b0;
    logic        start_code = 1'b0;
    logic [14:0] count_mid  = '0;
    logic [13:0] count_high = '0;
    logic [13:0] count_low  = '0;
    logic [2:0]  band       = '0;
    logic [8:0]  band_count = '0;

    wire        busy;
    wire        done;
    wire        law_fail;
    wire  [5:0] code;
    wire        code_fail;

    pq_ctrl_bwcal dut (
        .clk             (clk),
        .reset_n         (reset_n),
        .start_law       (start_law),
        .start_code      (start_code),
        .count_mid       (count_mid),
        .count_high      (count_high),
        .count_low       (count_low),
        .band            (band),
        .band_count      (band_count),
        .busy            (busy),
        .done            (done),
        .law_fail        (law_fail),
        .code            (code),
        .code_fail       (code_fail)
    );

    always #10 clk = ~clk;

    // Print every value a step stores, with its step number and side, as pq_ctrl_bwcal numbers them
    localparam logic [1:0] PHASE_STORE = 2'd2;

    int index = 0;

    always @(posedge clk) begin
        if (dut.step != 0 && dut.phase == PHASE_STORE)
            $display("store %0d %0d %0d %0d", index, dut.step, dut.upper_side, dut.result);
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

        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d %d %d\n", values[0], values[1], values[2], values[3],
                             values[4], values[5]);
            if (fields != 6)
                break;

            // Run the law on the four counts
            // Sum the vmid counts as pq_ctrl does, where a zero count clears the sum
            count_mid  = (values[0] == 0 || values[3] == 0) ? 15'd0 : 15'(values[0] + values[3]);
            count_high = values[1];
            count_low  = values[2];
            run_command(1'b1, law_cycles);
            $display("law %0d %0b %0d %0d %0d %0d %0b", index, law_fail, dut.s_mid, dut.s_first,
                     dut.s_second, law_cycles, done);

            // Run the code for the band and its count
            band       = values[4];
            band_count = values[5];
            run_command(1'b0, code_cycles);
            $display("code %0d %0d %0b %0d %0b", index, code, code_fail, code_cycles, done);
            index++;
        end
        $fclose(file);

        $display("stray_starts = %0d", stray_starts);
        $display("vectors = %0d", index);
        $finish;
    end

endmodule
