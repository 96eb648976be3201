`timescale 1ns/1ps

// Clock gate

module pq_ctrl_gate (
    input  logic clk,
    input  logic enable,
    output logic clk_gated
);

`ifdef SYNTHESIS

    // The flow maps this onto the kit's sky130_fd_sc_hd__dlclkp
    OPENROAD_CLKGATE gate (
        .CK  (clk),
        .E   (enable),
        .GCK (clk_gated)
    );

`else

    logic enable_held;

    // Hold the enable while the clock is high, as the kit's latch does
    always_latch begin
        if (!clk)
            enable_held <= enable;
    end

    assign clk_gated = clk && enable_held;

`endif

endmodule
