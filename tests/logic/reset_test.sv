`timescale 1ns/1ps

// Controller reset test

module reset_test;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic [2:0] addr;
    logic [7:0] wdata;
    logic       we;
    logic       fb8;
    logic       lockwin;
    logic       refok;
    logic       iqcmp;

    wire  [7:0] rdata;
    wire  [2:0] band;
    wire  [4:0] trima;
    wire  [4:0] trimb;
    wire  [3:0] p;
    wire        s;
    wire        div_rst;
    wire        cp_en;
    wire        vc_hold;
    wire        chop;
    wire  [5:0] icp;
    wire  [1:0] lev;
    wire        locked;
    wire        band_fail;
    wire        iq_fail;

    // Hold the first level briefly, so that the counts are running when reset comes
    pq_ctrl #(
        .CAL_FIRST_WAIT (64)
    ) dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .addr      (addr),
        .wdata     (wdata),
        .we        (we),
        .rdata     (rdata),
        .fb8       (fb8),
        .lockwin   (lockwin),
        .refok     (refok),
        .iqcmp     (iqcmp),
        .band      (band),
        .trima     (trima),
        .trimb     (trimb),
        .p         (p),
        .s         (s),
        .div_rst   (div_rst),
        .cp_en     (cp_en),
        .vc_hold   (vc_hold),
        .chop      (chop),
        .icp       (icp),
        .lev       (lev),
        .locked    (locked),
        .band_fail (band_fail),
        .iq_fail   (iq_fail)
    );

    always #10 ref_clk = ~ref_clk;

    wire [40:0] outputs = {rdata, band, trima, trimb, p, s, div_rst, cp_en, vc_hold, chop, icp, lev,
                           locked, band_fail, iq_fail};

    int total = 0;

    function automatic int unknown_bits();
        int count;
        count = 0;
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // Drive every input to one value
    task automatic drive_inputs(input logic value);
        addr    = {3{value}};
        wdata   = {8{value}};
        we      = value;
        fb8     = value;
        lockwin = value;
        refok   = value;
        iqcmp   = value;
    endtask

    task automatic drive_known();
        addr    = 3'd2;
        wdata   = 8'd0;
        we      = 1'b0;
        fb8     = 1'b0;
        lockwin = 1'b1;
        refok   = 1'b1;
        iqcmp   = 1'b0;
    endtask

    // Run fb8 at 8 reference cycles a period for a while
    task automatic run_fb8(input int periods);
        fork
            repeat (2 * periods) begin
                repeat (4) @(posedge ref_clk);
                #0.2 fb8 = ~fb8;
            end
        join_none
    endtask

    task automatic write_reg(input logic [2:0] where, input logic [7:0] value);
        @(negedge ref_clk);
        addr  = where;
        wdata = value;
        we    = 1'b1;
        @(negedge ref_clk);
        we    = 1'b0;
        addr  = 3'd2;
    endtask

    // Release reset, run a few cycles and count unknown output bits
    task automatic release_and_count(input string name);
        int count;
        @(negedge ref_clk);
        rst_n = 1'b1;
        @(negedge ref_clk);
        drive_known();
        repeat (8) @(negedge ref_clk);
        count = unknown_bits();
        total = total + count;
        $display("reset_test: %s, %0d unknown output bits", name, count);
    endtask

    initial begin
        logic level;

        // Start from an unknown reset level with known inputs
        rst_n = 1'bx;
        drive_known();
        #7;
        rst_n = 1'b0;
        repeat (4) @(negedge ref_clk);
        release_and_count("power-up from an unknown reset level");

        // Hold reset with every input unknown, then floating
        for (int k = 0; k < 2; k++) begin
            level = (k == 0) ? 1'bx : 1'bz;
            rst_n = 1'b0;
            drive_inputs(level);
            repeat (4) @(negedge ref_clk);
            release_and_count($sformatf("inputs at %b through reset", level));
        end

        // Reset in the middle of the bandwidth counts with fb8 running
        run_fb8(200);
        repeat (300) @(negedge ref_clk);
        $display("reset_test: bandwidth counts running, lev %b, band %0d, vc_hold %b, div_rst %b",
                 lev, band, vc_hold, div_rst);
        disable fork;
        rst_n = 1'b0;
        drive_inputs(1'bx);
        repeat (3) @(negedge ref_clk);
        release_and_count("reset during the bandwidth counts, inputs at x");

        // Reset in the middle of band search, reached with the pump code forced
        write_reg(3'd6, 8'ha5);
        run_fb8(200);
        repeat (300) @(negedge ref_clk);
        $display("reset_test: band search running, icp %0d, vc_hold %b, div_rst %b", icp, vc_hold,
                 div_rst);
        disable fork;
        rst_n = 1'b0;
        drive_inputs(1'bx);
        repeat (3) @(negedge ref_clk);
        release_and_count("reset during band search with bypass, inputs at x");
        @(negedge ref_clk);
        addr = 3'd6;
        repeat (2) @(negedge ref_clk);
        $display("reset_test: ICP reads %h after reset, icp %0d", rdata, icp);

        // Pulse reset for less than a cycle between clock edges
        @(posedge ref_clk);
        #3 rst_n = 1'b0;
        drive_inputs(1'bx);
        #4;
        release_and_count("reset pulse shorter than a cycle, inputs at x");

        $display("reset_x = %0d", total);
        $finish;
    end

endmodule
