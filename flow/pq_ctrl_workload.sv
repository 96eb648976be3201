`timescale 1ns/1ps

// pq_ctrl lock workload

module pq_ctrl_workload #(
    parameter int LOCK_LIMIT    = 40000,
    parameter int IQ_LIMIT      = 4096,
    parameter int FROZEN_CYCLES = 512
);

    localparam real REF_PERIOD = 20.0;
    localparam real REF_FREQ   = 50.0e6;

    localparam logic [2:0] ADDR_STATUS = 3'd2;
    localparam int         STATUS_IQ   = 5;
    localparam int         STATUS_BW   = 7;

    // Oscillator stand-in: band centres at vmid, fractional tuning per unit of vctrl, and the
    // hold levels in those units
    localparam real BAND_LOW  = 430.0e6;
    localparam real BAND_STEP = 1.14;
    localparam real TUNING    = 0.10;
    localparam real VCALH     = 0.5;
    localparam real VCALL     = -0.62;

    // Cycles from the pump's start until the phase is inside the lock window
    localparam int PULL_IN_CYCLES = 100;

    // Detector stand-in in trim codes: the cell's own error, the comparator's offset and the
    // peak of its noise, which keeps iqcmp toggling at the frozen code
    localparam real IQ_ERROR   = 3.4;
    localparam real CMP_OFFSET = 1.3;
    localparam real CMP_NOISE  = 3.0;
    localparam int  CMP_DELAY  = 3;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic [2:0] addr    = ADDR_STATUS;
    logic [7:0] wdata   = 8'd0;
    logic       we      = 1'b0;
    logic       fb8     = 1'b0;
    logic       lockwin = 1'b1;
    logic       refok   = 1'b1;
    logic       iqcmp   = 1'b0;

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

    pq_ctrl dut (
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

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    // Draw fixed-seed noise for the fb8 edges and the comparator
    logic [15:0] noise = 16'hace1;

    always @(posedge ref_clk)
        noise <= {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};

    // Oscillator and divider stand-in. theta is the divider's phase in fb periods, and fb8
    // toggles on every fourth. While the pump runs, the loop counts as locked once it has pulled
    // in, with fb8's edges a few hundred ps after the reference's.
    real theta     = 0.0;
    real v_ctrl    = 0.0;
    int  pump_age  = 0;

    function automatic real band_freq(input logic [2:0] index);
        return BAND_LOW * (BAND_STEP ** index);
    endfunction

    always @(posedge ref_clk) begin : oscillator
        real level;
        real ratio;
        real delay;
        int  n;
        int  m;
        bit  pump;

        n    = 2 * p + s;
        pump = cp_en && !vc_hold;

        // Follow the hold level
        level = (lev == 2'b01) ? VCALH : (lev == 2'b10) ? VCALL : 0.0;
        if (vc_hold)
            v_ctrl = level;

        if (!rst_n || div_rst || n == 0) begin
            theta    = 0.0;
            pump_age = 0;
            fb8 <= 1'b0;
        end else if (pump) begin
            // Snap the phase to the reference on the pump's first cycle
            if (pump_age == 0)
                theta = $floor(theta + 0.5);
            theta = theta + 1.0;
            if (pump_age < PULL_IN_CYCLES)
                pump_age = pump_age + 1;
            m = $rtoi(theta);
            if (m % 4 == 0)
                fb8 <= #(0.15 + 0.05 * noise[2:0]) ((m / 4) % 2 == 1);
        end else begin
            pump_age = 0;
            ratio    = band_freq(band) * (1.0 + TUNING * v_ctrl) / (n * REF_FREQ);
            m        = $rtoi($floor(theta / 4.0)) + 1;
            if (4.0 * m <= theta + ratio) begin
                delay = (4.0 * m - theta) / ratio * REF_PERIOD;
                if (delay < 0.05)
                    delay = 0.05;
                fb8 <= #(delay) (m % 2 == 1);
            end
            theta = theta + ratio;
        end

        lockwin <= #0.3 !(pump && pump_age >= PULL_IN_CYCLES);
    end

    // Compare the sensed error after the detector's latency
    logic [7:0] cmp_pipe = 8'd0;

    always @(posedge ref_clk) begin : detector
        real sensed;
        sensed = IQ_ERROR - ((trima - 16.0) + (16.0 - trimb)) / 2.0;
        if (chop)
            sensed = -sensed;
        sensed   = sensed + CMP_OFFSET + CMP_NOISE * (noise[15:8] - 127.5) / 127.5;
        cmp_pipe = {cmp_pipe[6:0], sensed > 0.0};
        iqcmp <= #0.3 cmp_pipe[CMP_DELAY - 1];
    end

    // Run from reset through lock, then dump the window in lock
    string vcd_path;
    int    cycle = 0;
    int    lock_cycle;
    int    iq_start;
    int    iq_end;
    real   window_start;
    real   window_end;

    always @(posedge ref_clk)
        cycle <= cycle + 1;

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    initial begin
        if (!$value$plusargs("vcd=%s", vcd_path))
            $fatal(1, "workload: no +vcd=FILE given");

        // Release reset
        wait_cycles(4);
        @(negedge ref_clk) rst_n = 1'b1;
        $display("workload: reset released");

        // Wait for lock through the calibration and band search
        fork : lock_wait
            begin
                wait (lev != 2'b00);
                $display("workload: bandwidth calibration counting at cycle %0d", cycle);
                wait (!vc_hold);
                $display("workload: pump running at cycle %0d, band %0d", cycle, band);
            end
            begin
                wait (locked === 1'b1);
                disable lock_wait;
            end
            begin
                wait_cycles(LOCK_LIMIT);
                $fatal(1, "workload: no lock within %0d cycles", LOCK_LIMIT);
            end
        join
        lock_cycle = cycle;
        $display("workload: locked at cycle %0d, band %0d, icp %0d", cycle, band, icp);

        // Start the window on the next rising edge
        @(posedge ref_clk);
        window_start = $realtime;
        $dumpfile(vcd_path);
        $dumpvars(0, dut);

        // Follow the I/Q calibration through STATUS, which rdata shows one cycle after addr
        iq_start = -1;
        iq_end   = -1;
        fork : iq_wait
            begin
                wait (rdata[STATUS_IQ] === 1'b1);
                iq_start = cycle;
                wait (rdata[STATUS_IQ] === 1'b0);
                iq_end = cycle;
                disable iq_wait;
            end
            begin
                wait_cycles(IQ_LIMIT);
                $fatal(1, "workload: no I/Q calibration ended within %0d cycles of lock", IQ_LIMIT);
            end
        join
        $display("workload: I/Q calibration from cycle %0d to %0d, trima %0d, trimb %0d, iq_fail %0d",
                 iq_start, iq_end, trima, trimb, iq_fail);

        // Stay in the frozen state
        wait_cycles(FROZEN_CYCLES);
        window_end = $realtime;
        $dumpflush;

        $display("lock_cycles = %0d", lock_cycle);
        $display("iq_cycles = %0d", iq_end - lock_cycle);
        $display("window_start_ns = %0.3f", window_start);
        $display("window_end_ns = %0.3f", window_end);
        $display("band = %0d", band);
        $display("icp = %0d", icp);
        $display("trima = %0d", trima);
        $display("bw_fail = %0d", rdata[STATUS_BW]);
        $display("iq_fail = %0d", iq_fail);
        $display("workload: done");
        $finish;
    end

    // Fail on a lost lock in the window
    always @(posedge ref_clk)
        if (window_start > 0.0 && window_end == 0.0 && (locked !== 1'b1 || band_fail !== 1'b0))
            $fatal(1, "workload: lock lost at cycle %0d in the window", cycle);

endmodule
