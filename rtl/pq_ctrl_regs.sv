`timescale 1ns/1ps

// Register block

module pq_ctrl_regs #(
    parameter logic [4:0] N_RESET   = 5'd13,
    parameter logic [5:0] ICP_RESET = 6'd32
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    input  logic       locked,
    input  logic       band_fail,
    input  logic       iq_fail,
    input  logic       bw_fail,
    input  logic       bw_busy,
    input  logic       searching,
    input  logic       calibrating,
    input  logic       refok,
    input  logic [2:0] band,
    input  logic [4:0] trima,
    input  logic [4:0] trimb,
    input  logic [5:0] icp,
    output logic [4:0] n_value,
    output logic       n_changed,
    output logic       cal_request,
    output logic       search_request,
    output logic       bw_request,
    output logic       bypass,
    output logic [5:0] forced_code
);

    localparam logic [2:0] ADDR_N       = 3'd0;
    localparam logic [2:0] ADDR_CONTROL = 3'd1;
    localparam logic [2:0] ADDR_STATUS  = 3'd2;
    localparam logic [2:0] ADDR_BAND    = 3'd3;
    localparam logic [2:0] ADDR_TRIMA   = 3'd4;
    localparam logic [2:0] ADDR_TRIMB   = 3'd5;
    localparam logic [2:0] ADDR_ICP     = 3'd6;

    logic       n_valid;
    logic       n_error;
    logic [7:0] read_value;

    assign n_valid = wdata >= 8'd10 && wdata <= 8'd16;

    // Select read data
    always_comb begin
        case (addr)
            ADDR_N:      read_value = {3'd0, n_value};
            ADDR_STATUS: read_value = {bw_fail, refok, calibrating, searching,
                                       n_error, iq_fail, band_fail, locked};
            ADDR_BAND:   read_value = {5'd0, band};
            ADDR_TRIMA:  read_value = {3'd0, trima};
            ADDR_TRIMB:  read_value = {3'd0, trimb};
            ADDR_ICP:    read_value = {bypass, bw_busy, icp};
            default:     read_value = 8'd0;
        endcase
    end

    // Write and read
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rdata          <= 8'd0;
            n_value        <= N_RESET;
            n_changed      <= 1'b0;
            cal_request    <= 1'b0;
            search_request <= 1'b0;
            bw_request     <= 1'b0;
            n_error        <= 1'b0;
            bypass         <= 1'b0;
            forced_code    <= ICP_RESET;
        end else begin
            rdata          <= read_value;
            n_changed      <= 1'b0;
            cal_request    <= 1'b0;
            search_request <= 1'b0;
            bw_request     <= 1'b0;

            if (we) begin
                case (addr)
                    ADDR_N:
                        if (n_valid) begin
                            n_value   <= wdata[4:0];
                            n_changed <= wdata[4:0] != n_value;
                        end else begin
                            n_error <= 1'b1;
                        end

                    ADDR_CONTROL: begin
                        cal_request    <= wdata[0];
                        search_request <= wdata[1];
                        bw_request     <= wdata[2];
                    end

                    ADDR_STATUS:
                        if (wdata[3])
                            n_error <= 1'b0;

                    ADDR_ICP: begin
                        bypass      <= wdata[7];
                        forced_code <= wdata[5:0];
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
