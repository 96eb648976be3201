`timescale 1ns/1ps

// Shared counter testbench

module count_test;

    logic        clk     = 1'b0;
    logic        reset_n = 1'b0;
    logic        fb8     = 1'b0;
    logic        run     = 1'b0;
    logic        halves  = 1'b1;
    wire         done;
    wire  [13:0] count;

    real         period;
    real         phase;
    bit          running;

    real         periods [6] = '{137.3, 143.77, 160.0, 199.9, 250.13, 310.0};

    pq_ctrl_count dut (
        .clk     (clk),
        .reset_n (reset_n),
        .fb8     (fb8),
        .run     (run),
        .halves  (halves),
        .done    (done),
        .count   (count)
    );

    always #10 clk = ~clk;

    // Drive fb8 at the set period from the set phase
    always begin
        wait (running);
        #(phase);
        while (running) begin
            fb8 = 1'b1;
            #(period / 2.0);
            fb8 = 1'b0;
            #(period / 2.0);
        end
    end

    // Run one count and return it with the cycles it took
    task automatic measure(output int value, output int taken);
        @(negedge clk);
        run   = 1'b1;
        taken = 0;
        while (!done && taken < 40000) begin
            @(negedge clk);
            taken++;
        end
        value = done ? count : -1;
        run   = 1'b0;
        repeat (2) @(negedge clk);
    endtask

    // Run band counts back to back and print each
    task automatic measure_band(input int total);
        int taken;
        int found;
        @(negedge clk);
        run   = 1'b1;
        taken = 0;
        found = 0;
        while (found < total && taken < 40000) begin
            @(negedge clk);
            taken++;
            if (done) begin
                $display("band %0.3f %0d %0d", period, found, count);
                found++;
            end
        end
        run = 1'b0;
        repeat (2) @(negedge clk);
    endtask

    initial begin
        int value;
        int taken;

        repeat (3) @(negedge clk);
        reset_n = 1'b1;

        $display("count_test: calibration counts");
        foreach (periods[k]) begin
            for (int step = 0; step < 10; step++) begin
                period = periods[k];
                phase  = 0.3 + 1.93 * step;
                running = 1'b1;
                measure(value, taken);
                running = 1'b0;
                #(2.0 * period);
                $display("count %0.3f %0.3f %0d %0d", period, phase, value, taken);
            end
        end

        // A stopped fb8 times out
        fb8 = 1'b0;
        measure(value, taken);
        $display("stopped %0d %0d", value, taken);

        $display("count_test: band counts");
        halves = 1'b0;
        foreach (periods[k]) begin
            period  = periods[k];
            phase   = 3.7 * k;
            running = 1'b1;
            measure_band(6);
            running = 1'b0;
            #(2.0 * period);
        end

        fb8 = 1'b0;
        measure(value, taken);
        $display("band_stopped %0d %0d", value, taken);
        $finish;
    end

endmodule
