// PIGQUAD banded oscillator and divider, behavioural

`include "constants.vams"
`include "disciplines.vams"

module pq_vco(vctrl, b2, b1, b0, p3, p2, p1, p0, s, rst, fb, fb8);
    inout vctrl, b2, b1, b0, p3, p2, p1, p0, s, rst, fb, fb8;
    electrical vctrl, b2, b1, b0, p3, p2, p1, p0, s, rst, fb, fb8;
    electrical lag, x, y;

    // each band's law, ln f = ln f_b + a_b x + c_b x^2 with x = V(lag) - vmid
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
    parameter real vmid = 0.9;
    parameter real tau = 1.4e-9 from [0:inf);      // tuning-path lag
    parameter real scale = 1 from [0:inf);         // 0 stops the ring
    parameter real vdd = 1.8 from (0:inf);
    parameter real sharp = 0.05 from (0:1);        // edge width in units of the sine
    parameter real fine_step = 2e-12 from (0:inf); // time step at a feedback edge

    integer band, ndiv;
    real fband, slope, curve, offset, f_out, f_div, hold, omega, radius2, theta, wrapped, to_edge;

    analog begin
        // tuning lag
        I(lag) <+ V(lag) - V(vctrl);
        I(lag) <+ ddt(tau * V(lag));

        // decode band and N = 2P + S
        band = 4 * (V(b2) > vdd / 2) + 2 * (V(b1) > vdd / 2) + (V(b0) > vdd / 2);
        ndiv = 16 * (V(p3) > vdd / 2) + 8 * (V(p2) > vdd / 2) + 4 * (V(p1) > vdd / 2)
               + 2 * (V(p0) > vdd / 2) + (V(s) > vdd / 2);
        case (band)
            0: begin fband = f0; slope = a0; curve = c0; end
            1: begin fband = f1; slope = a1; curve = c1; end
            2: begin fband = f2; slope = a2; curve = c2; end
            3: begin fband = f3; slope = a3; curve = c3; end
            4: begin fband = f4; slope = a4; curve = c4; end
            5: begin fband = f5; slope = a5; curve = c5; end
            6: begin fband = f6; slope = a6; curve = c6; end
            default: begin fband = f7; slope = a7; curve = c7; end
        endcase

        // divided frequency, held while rst is high and at the operating point
        offset = V(lag) - vmid;
        f_out = scale * fband * exp(slope * offset + curve * offset * offset);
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
