// PIGQUAD banded oscillator and divider, behavioural

`include "constants.vams"
`include "disciplines.vams"

// one band's law and table
`define BAND(label, fb, ab, cb, gb0, gb1, gb2, gb3, gb4, sb0, sb1, sb2, sb3, sb4) \
    label: begin fband = fb; slope = ab; curve = cb; \
        g0 = gb0; g1 = gb1; g2 = gb2; g3 = gb3; g4 = gb4; s0 = sb0; s1 = sb1; s2 = sb2; s3 = sb3; s4 = sb4; end

module pq_vco(vctrl, b2, b1, b0, p3, p2, p1, p0, s, rst, fb, fb8);
    inout vctrl, b2, b1, b0, p3, p2, p1, p0, s, rst, fb, fb8;
    electrical vctrl, b2, b1, b0, p3, p2, p1, p0, s, rst, fb, fb8;
    electrical lag, x, y;

    // each band's law, ln f = ln f_b + a_b x + c_b x^2 + t_b(x) with x = V(lag) - vmid, where t_b
    // passes through g_b_k at x_k with slope s_b_k (below) and is zero when no table is given
    parameter real f0 = 438.0e6 from (0:inf);
    parameter real f1 = 484.351e6 from (0:inf);
    parameter real f2 = 537.471e6 from (0:inf);
    parameter real f3 = 598.673e6 from (0:inf);
    parameter real f4 = 669.211e6 from (0:inf);
    parameter real f5 = 750.683e6 from (0:inf);
    parameter real f6 = 844.997e6 from (0:inf);
    parameter real f7 = 953.627e6 from (0:inf);
    parameter real a0 = 0.1603;
    parameter real a1 = 0.1648;
    parameter real a2 = 0.1692;
    parameter real a3 = 0.1734;
    parameter real a4 = 0.1775;
    parameter real a5 = 0.1819;
    parameter real a6 = 0.1863;
    parameter real a7 = 0.1905;
    parameter real c0 = -0.0199;
    parameter real c1 = -0.0227;
    parameter real c2 = -0.0238;
    parameter real c3 = -0.0250;
    parameter real c4 = -0.0264;
    parameter real c5 = -0.0278;
    parameter real c6 = -0.0294;
    parameter real c7 = -0.0311;
    // band tables: a cubic Hermite between the points, straight past the ends
    parameter real x0 = -0.45, x1 = -0.25, x2 = 0, x3 = 0.2, x4 = 0.45;
    parameter real g0_0 = 0, g0_1 = 0, g0_2 = 0, g0_3 = 0, g0_4 = 0;
    parameter real s0_0 = 0, s0_1 = 0, s0_2 = 0, s0_3 = 0, s0_4 = 0;
    parameter real g1_0 = 0, g1_1 = 0, g1_2 = 0, g1_3 = 0, g1_4 = 0;
    parameter real s1_0 = 0, s1_1 = 0, s1_2 = 0, s1_3 = 0, s1_4 = 0;
    parameter real g2_0 = 0, g2_1 = 0, g2_2 = 0, g2_3 = 0, g2_4 = 0;
    parameter real s2_0 = 0, s2_1 = 0, s2_2 = 0, s2_3 = 0, s2_4 = 0;
    parameter real g3_0 = 0, g3_1 = 0, g3_2 = 0, g3_3 = 0, g3_4 = 0;
    parameter real s3_0 = 0, s3_1 = 0, s3_2 = 0, s3_3 = 0, s3_4 = 0;
    parameter real g4_0 = 0, g4_1 = 0, g4_2 = 0, g4_3 = 0, g4_4 = 0;
    parameter real s4_0 = 0, s4_1 = 0, s4_2 = 0, s4_3 = 0, s4_4 = 0;
    parameter real g5_0 = 0, g5_1 = 0, g5_2 = 0, g5_3 = 0, g5_4 = 0;
    parameter real s5_0 = 0, s5_1 = 0, s5_2 = 0, s5_3 = 0, s5_4 = 0;
    parameter real g6_0 = 0, g6_1 = 0, g6_2 = 0, g6_3 = 0, g6_4 = 0;
    parameter real s6_0 = 0, s6_1 = 0, s6_2 = 0, s6_3 = 0, s6_4 = 0;
    parameter real g7_0 = 0, g7_1 = 0, g7_2 = 0, g7_3 = 0, g7_4 = 0;
    parameter real s7_0 = 0, s7_1 = 0, s7_2 = 0, s7_3 = 0, s7_4 = 0;

    // start-up residue: relative frequency errors at t = 0 and their time constants
    parameter real residue1 = 0, residue_tau1 = 1e-6 from (0:inf);
    parameter real residue2 = 0, residue_tau2 = 1e-6 from (0:inf);
    parameter real residue3 = 0, residue_tau3 = 1e-6 from (0:inf);

    parameter real vmid = 0.9;
    parameter real tau = 1.4e-9 from [0:inf);      // tuning-path lag
    parameter real scale = 1 from [0:inf);         // 0 stops the ring
    parameter real vdd = 1.8 from (0:inf);
    parameter real sharp = 0.05 from (0:1);        // edge width in units of the sine
    parameter real fine_step = 2e-12 from (0:inf); // time step at a feedback edge

    integer band, ndiv;
    real fband, slope, curve, offset, f_out, f_div, hold, omega, radius2, theta, wrapped, to_edge;
    real g0, g1, g2, g3, g4, s0, s1, s2, s3, s4, shape, left, width, t, y_left, y_right, m_left, m_right;

    analog begin
        // tuning lag
        I(lag) <+ V(lag) - V(vctrl);
        I(lag) <+ ddt(tau * V(lag));

        // decode band and N = 2P + S
        band = 4 * (V(b2) > vdd / 2) + 2 * (V(b1) > vdd / 2) + (V(b0) > vdd / 2);
        ndiv = 16 * (V(p3) > vdd / 2) + 8 * (V(p2) > vdd / 2) + 4 * (V(p1) > vdd / 2)
               + 2 * (V(p0) > vdd / 2) + (V(s) > vdd / 2);
        case (band)
            `BAND(0, f0, a0, c0, g0_0, g0_1, g0_2, g0_3, g0_4, s0_0, s0_1, s0_2, s0_3, s0_4)
            `BAND(1, f1, a1, c1, g1_0, g1_1, g1_2, g1_3, g1_4, s1_0, s1_1, s1_2, s1_3, s1_4)
            `BAND(2, f2, a2, c2, g2_0, g2_1, g2_2, g2_3, g2_4, s2_0, s2_1, s2_2, s2_3, s2_4)
            `BAND(3, f3, a3, c3, g3_0, g3_1, g3_2, g3_3, g3_4, s3_0, s3_1, s3_2, s3_3, s3_4)
            `BAND(4, f4, a4, c4, g4_0, g4_1, g4_2, g4_3, g4_4, s4_0, s4_1, s4_2, s4_3, s4_4)
            `BAND(5, f5, a5, c5, g5_0, g5_1, g5_2, g5_3, g5_4, s5_0, s5_1, s5_2, s5_3, s5_4)
            `BAND(6, f6, a6, c6, g6_0, g6_1, g6_2, g6_3, g6_4, s6_0, s6_1, s6_2, s6_3, s6_4)
            `BAND(default, f7, a7, c7, g7_0, g7_1, g7_2, g7_3, g7_4, s7_0, s7_1, s7_2, s7_3, s7_4)
        endcase

        // the band's table at this offset
        offset = V(lag) - vmid;
        if (offset <= x0) shape = g0 + s0 * (offset - x0);
        else if (offset >= x4) shape = g4 + s4 * (offset - x4);
        else begin
            if (offset < x1) begin
                left = x0; width = x1 - x0; y_left = g0; y_right = g1; m_left = s0; m_right = s1;
            end else if (offset < x2) begin
                left = x1; width = x2 - x1; y_left = g1; y_right = g2; m_left = s1; m_right = s2;
            end else if (offset < x3) begin
                left = x2; width = x3 - x2; y_left = g2; y_right = g3; m_left = s2; m_right = s3;
            end else begin
                left = x3; width = x4 - x3; y_left = g3; y_right = g4; m_left = s3; m_right = s4;
            end
            t = (offset - left) / width;
            shape = (2 * t * t * t - 3 * t * t + 1) * y_left + (t * t * t - 2 * t * t + t) * width * m_left
                    + (3 * t * t - 2 * t * t * t) * y_right + (t * t * t - t * t) * width * m_right;
        end

        // divided frequency with the start-up residue, held while rst is high and at the operating point
        f_out = scale * fband * exp(slope * offset + curve * offset * offset + shape)
                * (1 + residue1 * exp(-$abstime / residue_tau1) + residue2 * exp(-$abstime / residue_tau2)
                   + residue3 * exp(-$abstime / residue_tau3));
        f_div = f_out / max(ndiv, 1);
        hold = V(rst) > vdd / 2 || analysis("static");
        omega = 2 * `M_PI * f_div / 16 * (1 - hold);

        // Two bounded states turn at a sixteenth of the divided frequency, so that the trapezoidal
        // rule's phase error is negligible. fb follows sin(16 theta) and fb8 sin(2 theta), so both
        // rise together at theta = 0 and pi. The states are held a quarter of a divided period
        // before a rising edge of both while rst is high.
        radius2 = V(x) * V(x) + V(y) * V(y);
        I(x) <+ 1e-12 * (ddt(V(x)) + omega * V(y) - 1e8 * (1 - radius2) * V(x)
                         + 1e10 * hold * (V(x) - cos(`M_PI / 32)));
        I(y) <+ 1e-12 * (ddt(V(y)) - omega * V(x) - 1e8 * (1 - radius2) * V(y)
                         + 1e10 * hold * (V(y) + sin(`M_PI / 32)));

        theta = atan2(V(y), V(x));
        V(fb) <+ 0.5 * vdd * (1 + tanh(sin(16 * theta) / sharp));
        V(fb8) <+ 0.5 * vdd * (1 + tanh(sin(2 * theta) / sharp));

        // Let no step cover more than nine tenths of the time left before the next rising fb
        // edge, down to fine_step, so that the bridges behind fb see each edge within fine_step.
        wrapped = 16 * theta / (2 * `M_PI);
        wrapped = wrapped - floor(wrapped);
        if (omega > 0) begin
            to_edge = (1 - wrapped) / (16 * omega / (2 * `M_PI));
            $bound_step(max(0.9 * to_edge, fine_step));
        end
    end
endmodule
