`timescale 1ns/1ps

// Workload of the clock-gated pair

module workload_gate_tb;

    logic ref_clk = 1'b0;
    logic en      = 1'b0;
    logic d       = 1'b0;
    wire  q;
    wire  qg;
    string vcd_path;

    workload_gate dut (.ref_clk(ref_clk), .en(en), .d(d), .q(q), .qg(qg));

    always #10 ref_clk = ~ref_clk;

    // Toggle d every cycle and open the gate for the second half of every eight cycles, unless
    // +closed keeps it shut
    bit closed;

    always @(posedge ref_clk) begin
        d  <= #0.3 ~d;
        en <= #0.3 !closed && ($realtime / 20.0) % 8 >= 4;
    end

    initial begin
        if (!$value$plusargs("vcd=%s", vcd_path))
            $fatal(1, "no +vcd=FILE given");
        closed = $test$plusargs("closed");
        repeat (8) @(posedge ref_clk);
        $dumpfile(vcd_path);
        $dumpvars(0, dut);
        repeat (64) @(posedge ref_clk);
        $display("workload: done");
        $finish;
    end

endmodule
