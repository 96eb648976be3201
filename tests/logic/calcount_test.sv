`timescale 1ns/1ps

// Calibration counter testbench

module calcount_test;

    logic        clk     = 1'b0;
    logic        reset_n = 1'b0;
    logic        fb8     = 1'b0;
    logic        run     = 1'b0;
    wire         done;
    wire  [13:0] count;

    real         period;
    real         phase;
    bit          running;

    real         periods [6] = '{137.3, 143.77, 160.0, 199.9, 250.13, 310.0};

    pq_ctrl_calcount dut (
        .clk     (clk),
        .reset_n (reset_n),
        .fb8     (fb8),
        .run     (run),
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
        while (!done && taken < 20000) begin
            @(negedge clk);
            taken++;
        end
        value = done ? count : -1;
        run   = 1'b0;
        repeat (2) @(negedge clk);
    endtask

    initial begin
        int  value;
        int  taken;

        repeat (3) @(negedge clk);
        reset_n = 1'b1;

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
        $finish;
    end

endmodule
