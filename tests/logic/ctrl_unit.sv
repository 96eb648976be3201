`timescale 1ns/1ps

// Controller unit testbench

module ctrl_unit;

    localparam real REF_PERIOD      = 20.0;
    localparam int  DECISION_CYCLES = 4;
    localparam int  LOCK_TIMEOUT    = 1500;
    localparam int  CAL_TIMEOUT     = 2000;
    localparam int  CAL_FIRST_WAIT  = 300;
    localparam int  CAL_WAIT        = 32;
    localparam int  BIAS_CYCLES     = 16;

    localparam logic [2:0] ADDR_N       = 3'd0;
    localparam logic [2:0] ADDR_CONTROL = 3'd1;
    localparam logic [2:0] ADDR_STATUS  = 3'd2;
    localparam logic [2:0] ADDR_ICP     = 3'd6;

    // pq_ctrl's state encoding, for the monitors
    localparam logic [2:0] STATE_CAL  = 3'd1;
    localparam logic [2:0] STATE_CODE = 3'd3;

    // Loop stand-in constants (frequencies in Hz, phase in reference periods)
    localparam real BAND_LOW  = 430.0e6;
    localparam real BAND_STEP = 1.14;
    localparam real GAIN_P    = 3.0;
    localparam real GAIN_I    = 0.1;
    localparam real WINDOW    = 0.014;
    localparam real VCALH     = 0.5;
    localparam real VCALL     = -0.62;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic [2:0] addr    = 3'd0;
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

    pq_ctrl #(
        .BIAS_CYCLES     (BIAS_CYCLES),
        .SETTLE_CYCLES   (4),
        .LOCK_TIMEOUT    (LOCK_TIMEOUT),
        .DECISION_CYCLES (DECISION_CYCLES),
        .CAL_PERIODS     (64),
        .CAL_FIRST_WAIT  (CAL_FIRST_WAIT),
        .CAL_WAIT        (CAL_WAIT),
        .CAL_TIMEOUT     (CAL_TIMEOUT)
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

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    // Loop stand-in state
    real        theta;
    real        phase_error;
    real        v_int;
    real        ring_scale;
    real        tuning;
    bit         ring_dead;
    bit         lockwin_forced;
    bit         lockwin_force_value;
    real        iq_offset;
    real        cmp_offset;
    int         cmp_latency;
    logic [7:0] cmp_pipe;

    function automatic real band_freq(input int index);
        return BAND_LOW * (BAND_STEP ** index);
    endfunction

    function automatic int expected_band(input int n, input real scale);
        real best;
        real error;
        int  pick;
        best = 1.0e9;
        pick = 0;
        for (int b = 0; b < 8; b++) begin
            error = 128.0 * n * 50.0e6 / (scale * band_freq(b)) - 128.0;
            if (error < 0.0)
                error = -error;
            if (error < best) begin
                best = error;
                pick = b;
            end
        end
        return pick;
    endfunction

    // Step the oscillator, divider and pump once a reference cycle. The fb8 edges are placed
    // between reference edges, so that in lock they fall on the rising edge with some jitter.
    always @(posedge ref_clk) begin : loop_model
        real v;
        real ratio;
        real delay;
        int  n;
        int  m;
        int  jitter;
        bit  pump;

        n    = 2 * p + s;
        pump = cp_en && !vc_hold;

        if (!rst_n || div_rst || ring_dead || n == 0) begin
            theta       = 0.0;
            phase_error = 0.0;
            fb8 <= 1'b0;
        end else begin
            v = v_int - (pump ? GAIN_P * phase_error : 0.0);
            if (v > 1.0)
                v = 1.0;
            if (v < -1.0)
                v = -1.0;
            ratio = ring_scale * band_freq(band) * (1.0 + tuning * v) / (n * 50.0e6);

            m = $rtoi($floor(theta / 4.0)) + 1;
            if (4.0 * m <= theta + ratio) begin
                jitter = $urandom_range(6);
                delay  = (4.0 * m - theta) / ratio * REF_PERIOD + 0.1 * (jitter - 3);
                if (delay < 0.05)
                    delay = 0.05;
                fb8 <= #(delay) (m % 2 == 0);
            end

            theta       = theta + ratio;
            phase_error = phase_error + ratio - 1.0;
            if (pump) begin
                v_int = v_int - GAIN_I * phase_error;
                if (v_int > 1.0)
                    v_int = 1.0;
                if (v_int < -1.0)
                    v_int = -1.0;
            end else begin
                phase_error = phase_error - $floor(phase_error + 0.5);
            end
        end

        // Hold vctrl at the level that lev picks
        if (vc_hold)
            v_int = (lev == 2'b01) ? VCALH : (lev == 2'b10) ? VCALL : 0.0;

        lockwin <= #0.3 lockwin_forced ? lockwin_force_value
                                       : (phase_error > WINDOW || phase_error < -WINDOW);
    end

    // Compare the sensed I/Q error after the detector's latency
    always @(posedge ref_clk) begin : detector_model
        real sensed;
        sensed = iq_offset - ((trima - 16.0) + (16.0 - trimb)) / 2.0;
        if (chop)
            sensed = -sensed;
        cmp_pipe = {cmp_pipe[6:0], sensed + cmp_offset > 0.0};
        iqcmp <= #0.3 cmp_pipe[cmp_latency - 1];
    end

    // Watch band, chop and searches
    int         band_moves = 0;
    int         chop_short = 0;
    int         chop_age;
    int         searches;
    int         lock_drops;
    logic [2:0] band_seen;
    logic       chop_seen;
    logic       vc_hold_seen;
    logic       locked_seen;
    int         stale_codes = 0;
    logic       cp_en_seen;

    always @(posedge ref_clk) begin
        if (!rst_n) begin
            chop_age = 1000;
        end else begin
            if (cp_en && band !== band_seen)
                band_moves++;
            if (cp_en && !cp_en_seen && icp !== (dut.bypass ? dut.forced_code : dut.calibrated_code))
                stale_codes++;
            if (chop !== chop_seen) begin
                if (chop_age < 4 * DECISION_CYCLES)
                    chop_short++;
                chop_age = 0;
            end else begin
                chop_age++;
            end
            if (vc_hold && !vc_hold_seen)
                searches++;
            if (!locked && locked_seen)
                lock_drops++;
        end
        band_seen    = band;
        chop_seen    = chop;
        vc_hold_seen = vc_hold;
        locked_seen  = locked;
        cp_en_seen   = cp_en;
    end

    // Watch the bandwidth calibration
    int         cal_entries;
    int         code_entries;
    int         cal_pins_wrong;
    string      lev_path;
    logic [1:0] lev_seen;
    logic [2:0] state_seen;

    always @(posedge ref_clk) begin
        if (rst_n) begin
            if (dut.state == STATE_CAL && state_seen != STATE_CAL)
                cal_entries++;
            if (dut.state == STATE_CODE && state_seen != STATE_CODE)
                code_entries++;
            if (dut.state == STATE_CAL && state_seen == STATE_CAL &&
                (band != 3'd4 || !vc_hold || cp_en || div_rst))
                cal_pins_wrong++;
            if (dut.state != STATE_CAL && state_seen != STATE_CAL && lev != 2'b00)
                cal_pins_wrong++;
            if (lev !== lev_seen)
                lev_path = {lev_path, $sformatf("%0d", lev)};
        end
        lev_seen   = lev;
        state_seen = dut.state;
    end

    // Cycles at vmid in the calibration before the first count starts
    int first_count_cycles;
    int vmid_cycles;

    always @(posedge ref_clk) begin
        if (dut.state != STATE_CAL) begin
            vmid_cycles = 0;
        end else if (dut.cal_index == 3'd0 && dut.cal_phase == 2'd0) begin
            vmid_cycles++;
        end else if (dut.cal_index == 3'd0 && dut.cal_phase == 2'd1 && vmid_cycles != 0) begin
            first_count_cycles = vmid_cycles;
            vmid_cycles = 0;
        end
    end

    task automatic clear_watch();
        cal_entries    = 0;
        code_entries   = 0;
        cal_pins_wrong = 0;
        lev_path       = "";
    endtask

    // Bus and wait helpers
    task automatic write_reg(input logic [2:0] where, input logic [7:0] value);
        @(negedge ref_clk);
        addr  = where;
        wdata = value;
        we    = 1'b1;
        @(negedge ref_clk);
        we    = 1'b0;
    endtask

    task automatic read_reg(input logic [2:0] where, output logic [7:0] value);
        @(negedge ref_clk);
        addr = where;
        @(negedge ref_clk);
        value = rdata;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    task automatic wait_lock(input int limit, output int taken);
        taken = 0;
        while (!locked && taken < limit) begin
            @(posedge ref_clk);
            taken++;
        end
    endtask

    task automatic wait_search(input int limit, output int taken);
        int start;
        start = searches;
        taken = 0;
        while (searches == start && taken < limit) begin
            @(posedge ref_clk);
            taken++;
        end
    endtask

    task automatic wait_calibrated(input int limit, output bit done);
        logic [7:0] status;
        int         spent;
        cycles(4);
        spent = 0;
        done  = 1'b0;
        while (!done && spent < limit) begin
            read_reg(ADDR_STATUS, status);
            done  = !status[5];
            spent = spent + 2;
        end
    endtask

    // Reset the controller and the stand-in, then set N during the bias wait
    task automatic power_up(input int n);
        rst_n               = 1'b0;
        refok               = 1'b1;
        we                  = 1'b0;
        v_int               = 0.0;
        ring_scale          = 1.0;
        tuning              = 0.10;
        ring_dead           = 1'b0;
        lockwin_forced      = 1'b0;
        lockwin_force_value = 1'b0;
        iq_offset           = 0.0;
        cmp_offset          = 2.3;
        cmp_latency         = 3;
        cmp_pipe            = 8'd0;
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;
        clear_watch();
        repeat (3) @(negedge ref_clk);
        if (n != 13)
            write_reg(ADDR_N, n[7:0]);
        searches   = 0;
        lock_drops = 0;
    endtask

    // Power up with the pump code forced before the bias wait ends
    task automatic power_up_forced(input int n, input logic [5:0] code);
        power_up(n);
        write_reg(ADDR_ICP, {2'b10, code});
    endtask

    task automatic wait_level(input logic [1:0] level, input int limit, output bit seen);
        int spent;
        spent = 0;
        while (lev !== level && spent < limit) begin
            @(posedge ref_clk);
            spent++;
        end
        seen = lev === level;
    endtask

    // Bring the loop to lock and let the first calibration finish
    task automatic settle_at(input int n, output bit ok, output string detail);
        int taken;
        bit done;
        power_up(n);
        wait_lock(9000, taken);
        wait_calibrated(1000, done);
        ok = locked && done && band == expected_band(n, 1.0) && !band_fail && !dut.bw_fail &&
             p == n / 2 && s == n % 2 && trima >= 15 && trima <= 17 && !iq_fail;
        detail = $sformatf("lock after %0d cycles, band %0d (expected %0d), p %0d, s %0d, trima %0d, icp %0d",
                           taken, band, expected_band(n, 1.0), p, s, trima, icp);
    endtask

    int failures = 0;

    task automatic report(input string name, input bit ok, input string detail);
        $display("case %s: %s (%s)", name, ok ? "pass" : "FAIL", detail);
        if (!ok)
            failures++;
    endtask

    // Run one I/Q calibration on request
    task automatic calibrate(input real offset, input real comparator, input int latency,
                             output bit done);
        iq_offset   = offset;
        cmp_offset  = comparator;
        cmp_latency = latency;
        write_reg(ADDR_CONTROL, 8'h01);
        wait_calibrated(1000, done);
    endtask

    initial begin : cases
        bit         ok;
        bit         done;
        bit         held;
        string      detail;
        int         taken;
        int         start_band;
        logic [7:0] value;
        logic [7:0] status;
        real        ideal;
        logic [5:0] calibrated;

        $display("ctrl_unit: cold starts");
        settle_at(10, ok, detail);
        report("cold_start_n10", ok, detail);
        settle_at(13, ok, detail);
        report("cold_start_n13", ok, detail);
        settle_at(16, ok, detail);
        report("cold_start_n16", ok, detail);

        $display("ctrl_unit: steady lock with fb8 on the reference edge");
        settle_at(13, ok, detail);
        cycles(40 * 128);
        report("steady_lock", ok && locked && searches == 0 && lock_drops == 0,
               $sformatf("%0d searches, %0d lock drops over 40 counts", searches, lock_drops));

        $display("ctrl_unit: dead ring");
        power_up(13);
        ring_dead = 1'b1;
        taken = 0;
        while (!band_fail && taken < 6000) begin
            @(posedge ref_clk);
            taken++;
        end
        cycles(4);
        report("dead_ring", band_fail && dut.bw_fail && icp == 6'd32 && !locked && !cp_en && vc_hold,
               $sformatf("band_fail %0b after %0d cycles, bw_fail %0b, icp %0d, cp_en %0b, vc_hold %0b",
                         band_fail, taken, dut.bw_fail, icp, cp_en, vc_hold));

        $display("ctrl_unit: reference loss");
        settle_at(13, ok, detail);
        start_band = band;
        @(negedge ref_clk);
        refok = 1'b0;
        cycles(6);
        held = !cp_en && !locked;
        cycles(24);
        held = held && !cp_en && !locked;
        @(negedge ref_clk);
        refok = 1'b1;
        wait_lock(1000, taken);
        report("refok_loss", ok && held && locked && band == start_band && searches == 0,
               $sformatf("parked %0b, relock after %0d cycles, band %0d to %0d, %0d searches",
                         held, taken, start_band, band, searches));

        $display("ctrl_unit: lockwin 3 and 4 of 8");
        settle_at(13, ok, detail);
        start_band = band;
        for (int i = 0; i < 8; i++) begin
            @(negedge ref_clk);
            lockwin_forced      = 1'b1;
            lockwin_force_value = (i % 3 == 0);
        end
        lockwin_forced = 1'b0;
        cycles(12);
        held = locked;
        for (int i = 0; i < 8; i++) begin
            @(negedge ref_clk);
            lockwin_forced      = 1'b1;
            lockwin_force_value = (i % 2 == 0);
        end
        lockwin_forced = 1'b0;
        cycles(6);
        done = !locked;
        wait_lock(1000, taken);
        report("lockwin_4_of_8",
               ok && held && done && locked && band == start_band && searches == 0,
               $sformatf("kept on 3 %0b, cleared on 4 %0b, relock after %0d cycles, band %0d to %0d, %0d searches",
                         held, done, taken, start_band, band, searches));

        $display("ctrl_unit: 20 degree reference phase step");
        settle_at(13, ok, detail);
        start_band = band;
        phase_error = phase_error + 20.0 / 360.0;
        cycles(1500);
        report("phase_step", ok && locked && band == start_band && searches == 0,
               $sformatf("%0d lock drops, band %0d to %0d, %0d searches",
                         lock_drops, start_band, band, searches));

        $display("ctrl_unit: lock-wait time-out");
        settle_at(13, ok, detail);
        @(negedge ref_clk);
        lockwin_forced      = 1'b1;
        lockwin_force_value = 1'b1;
        wait_search(3000, taken);
        held = taken >= LOCK_TIMEOUT && taken <= LOCK_TIMEOUT + 40;
        lockwin_forced = 1'b0;
        start_band = taken;
        wait_lock(4000, taken);
        report("lock_timeout", ok && held && searches == 1 && locked,
               $sformatf("band search %0d cycles after lockwin stuck high, relocked %0b",
                         start_band, locked));

        $display("ctrl_unit: count off while locked");
        settle_at(13, ok, detail);
        ring_scale = 1.2;
        wait_search(2000, taken);
        held = taken < LOCK_TIMEOUT / 2;
        wait_lock(4000, taken);
        report("count_off", ok && held && locked && band == expected_band(13, 1.2),
               $sformatf("search started early %0b, band %0d (expected %0d), locked %0b",
                         held, band, expected_band(13, 1.2), locked));

        $display("ctrl_unit: N writes out of range");
        settle_at(13, ok, detail);
        held = 1'b1;
        for (int i = 0; i < 3; i++) begin
            write_reg(ADDR_N, (i == 0) ? 8'd9 : (i == 1) ? 8'd17 : 8'd42);
            cycles(2);
            read_reg(ADDR_N, value);
            read_reg(ADDR_STATUS, status);
            held = held && value == 8'd13 && status[3] && p == 4'd6 && s;
            write_reg(ADDR_STATUS, 8'h08);
            read_reg(ADDR_STATUS, status);
            held = held && !status[3];
        end
        cycles(200);
        report("n_refused", ok && held && locked && searches == 0,
               $sformatf("N kept and n_error set and cleared %0b, %0d searches, locked %0b",
                         held, searches, locked));

        $display("ctrl_unit: N changes while locked");
        settle_at(15, ok, detail);
        start_band = band;
        write_reg(ADDR_N, 8'd16);
        cycles(4);
        held = !locked && searches == 1;
        wait_lock(4000, taken);
        report("n_15_to_16",
               ok && held && locked && band == expected_band(16, 1.0) && p == 4'd8 && !s,
               $sformatf("unlocked and searching %0b, band %0d to %0d (expected %0d)",
                         held, start_band, band, expected_band(16, 1.0)));
        wait_calibrated(1000, done);
        start_band = band;
        write_reg(ADDR_N, 8'd15);
        cycles(4);
        held = !locked && searches == 2;
        wait_lock(4000, taken);
        report("n_16_to_15",
               held && locked && band == expected_band(15, 1.0) && p == 4'd7 && s,
               $sformatf("unlocked and searching %0b, band %0d to %0d (expected %0d)",
                         held, start_band, band, expected_band(15, 1.0)));

        $display("ctrl_unit: I/Q calibration");
        settle_at(13, ok, detail);
        calibrate(5.3, 2.6, 3, done);
        ideal = 16.0 + 5.3;
        value = trima;
        cycles(300);
        report("iq_in_range_latency_3",
               ok && done && trima == value && trima >= ideal - 1.0 && trima <= ideal + 1.0 &&
               trimb == 5'd0 - trima && !iq_fail && locked,
               $sformatf("trima %0d trimb %0d for %0.1f, iq_fail %0b", trima, trimb, ideal, iq_fail));

        calibrate(-7.6, -3.1, 2, done);
        ideal = 16.0 - 7.6;
        report("iq_in_range_latency_2",
               done && trima >= ideal - 1.0 && trima <= ideal + 1.0 && trimb == 5'd0 - trima &&
               !iq_fail && locked,
               $sformatf("trima %0d trimb %0d for %0.1f, iq_fail %0b", trima, trimb, ideal, iq_fail));

        calibrate(0.6, 4.0, 3, done);
        ideal = 16.0 + 0.6;
        report("iq_cmp_offset_large",
               done && trima >= ideal - 1.0 && trima <= ideal + 1.0 && !iq_fail && locked,
               $sformatf("trima %0d for %0.1f with comparator offset 4.0, iq_fail %0b",
                         trima, ideal, iq_fail));

        calibrate(19.0, 2.6, 3, done);
        cycles(200);
        report("iq_out_of_range", done && iq_fail && locked && searches == 0,
               $sformatf("trima %0d, iq_fail %0b, locked %0b", trima, iq_fail, locked));

        $display("ctrl_unit: band search ends at band 0 on a fast count");
        power_up(10);
        ring_scale = 1.3;
        held = 1'b0;
        taken = 0;
        while (!band_fail && taken < 4000) begin
            @(posedge ref_clk);
            held = held || band == 3'd7;
            taken++;
        end
        report("band_zero_fast", band_fail && band == 3'd0 && !held && !cp_en,
               $sformatf("band_fail %0b after %0d cycles, band %0d, band 7 tried %0b",
                         band_fail, taken, band, held));

        $display("ctrl_unit: bandwidth calibration");
        settle_at(13, ok, detail);
        calibrated = icp;
        read_reg(ADDR_ICP, value);
        report("cal_levels",
               ok && lev_path == "1210" && cal_entries == 1 && code_entries == 1 && cal_pins_wrong == 0 &&
               value == {2'b00, icp} && icp > 6'd0 && icp < 6'd63,
               $sformatf("levels %s, %0d calibrations, %0d codes, %0d pin errors, icp %0d, ICP reads %h",
                         lev_path, cal_entries, code_entries, cal_pins_wrong, icp, value));

        power_up_forced(13, 6'd45);
        wait_lock(4000, taken);
        read_reg(ADDR_ICP, value);
        read_reg(3'd7, status);
        report("bypass_skips_cal",
               locked && icp == 6'd45 && value == 8'h80 + 8'd45 && cal_entries == 0 && code_entries == 0 &&
               lev_path == "" && status == 8'd0,
               $sformatf("lock after %0d cycles, icp %0d, ICP reads %h, address 7 reads %h, %0d calibrations, %0d codes",
                         taken, icp, value, status, cal_entries, code_entries));
        write_reg(ADDR_CONTROL, 8'h04);
        cycles(4);
        held = !locked;
        wait_lock(9000, taken);
        done = icp == 6'd45;
        write_reg(ADDR_ICP, 8'd20);
        cycles(2);
        report("bypass_request",
               held && done && locked && cal_entries == 1 && code_entries == 1 && lev_path == "1210" &&
               icp >= calibrated - 6'd2 && icp <= calibrated + 6'd2,
               $sformatf("unlocked %0b, forced code kept %0b, %0d calibrations, %0d codes, icp %0d once released (%0d at cold start)",
                         held, done, cal_entries, code_entries, icp, calibrated));

        power_up(13);
        wait_level(2'b10, 6000, held);
        write_reg(ADDR_N, 8'd14);
        wait_lock(9000, taken);
        report("cal_n_write",
               held && locked && lev_path == "1201210" && cal_entries == 1 && code_entries == 1 &&
               p == 4'd7 && !s && band == expected_band(14, 1.0) && cal_pins_wrong == 0,
               $sformatf("levels %s, %0d calibrations, %0d codes, lock after %0d cycles, band %0d",
                         lev_path, cal_entries, code_entries, taken, band));

        power_up(13);
        wait_level(2'b01, 6000, held);
        @(negedge ref_clk);
        refok = 1'b0;
        cycles(100);
        done = lev == 2'b00 && dut.state == STATE_CAL && vc_hold && !cp_en;
        @(negedge ref_clk);
        refok = 1'b1;
        wait_lock(9000, taken);
        report("cal_refok_loss",
               held && done && locked && lev_path == "101210" && cal_entries == 1 && code_entries == 1,
               $sformatf("waited at vmid %0b, levels %s, %0d calibrations, lock after %0d cycles",
                         done, lev_path, cal_entries, taken));

        power_up(13);
        wait_level(2'b01, 6000, held);
        start_band = searches;
        write_reg(ADDR_CONTROL, 8'h02);
        cycles(4);
        done = dut.state == STATE_CAL && lev == 2'b01;
        wait_lock(9000, taken);
        report("cal_search_ignored",
               held && done && locked && lev_path == "1210" && cal_entries == 1 && code_entries == 1,
               $sformatf("still at vcalh %0b, levels %s, %0d calibrations", done, lev_path, cal_entries));

        settle_at(13, ok, detail);
        clear_watch();
        write_reg(ADDR_CONTROL, 8'h04);
        cycles(4);
        held = !locked && dut.state == STATE_CAL;
        read_reg(ADDR_ICP, value);
        held = held && value[6];
        wait_lock(9000, taken);
        report("cal_request",
               ok && held && locked && lev_path == "1210" && cal_entries == 1 && code_entries == 1 &&
               icp >= calibrated - 6'd2 && icp <= calibrated + 6'd2 && !dut.bw_fail,
               $sformatf("unlocked and busy %0b, levels %s, %0d calibrations, icp %0d (%0d before)",
                         held, lev_path, cal_entries, icp, calibrated));

        settle_at(13, ok, detail);
        clear_watch();
        write_reg(ADDR_N, 8'd16);
        cycles(4);
        wait_lock(9000, taken);
        report("n_change_reuses_law",
               ok && locked && lev_path == "" && cal_entries == 0 && code_entries == 1 &&
               band == expected_band(16, 1.0) && !dut.bw_fail,
               $sformatf("levels '%s', %0d calibrations, %0d codes, icp %0d (%0d at N = 13)",
                         lev_path, cal_entries, code_entries, icp, calibrated));

        // The first level after reset is held CAL_FIRST_WAIT before its count, and the first level
        // of a later request only CAL_WAIT
        power_up(13);
        wait_level(2'b01, 6000, held);
        taken = first_count_cycles;
        wait_lock(9000, start_band);
        clear_watch();
        write_reg(ADDR_CONTROL, 8'h04);
        wait_level(2'b01, 6000, done);
        report("cal_first_wait",
               held && done && taken >= CAL_FIRST_WAIT && taken <= CAL_FIRST_WAIT + 4 &&
               first_count_cycles >= CAL_WAIT && first_count_cycles <= CAL_WAIT + 4 && locked === 1'b0,
               $sformatf("first count after %0d cycles at vmid after reset (hold %0d), %0d after a request (hold %0d)",
                         taken, CAL_FIRST_WAIT, first_count_cycles, CAL_WAIT));
        wait_lock(9000, taken);

        power_up(13);
        tuning = 0.0;
        taken = 0;
        while (!(code_entries == 1 && dut.state != STATE_CODE) && taken < 9000) begin
            @(posedge ref_clk);
            taken++;
        end
        read_reg(ADDR_STATUS, status);
        report("flat_law", icp == 6'd63 && dut.bw_fail && status[7] && code_entries == 1,
               $sformatf("icp %0d, bw_fail %0b, STATUS %h", icp, dut.bw_fail, status));

        report("monitors", band_moves == 0 && chop_short == 0 && stale_codes == 0,
               $sformatf("%0d band moves with the pump on, %0d short chop states, %0d pump starts at a stale code",
                         band_moves, chop_short, stale_codes));

        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung run
    initial begin
        #20ms;
        report("watchdog", 1'b0, "simulation ran past 20 ms");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
