`timescale 1ns / 1ps

// d_cosim view: one input and one output vector; d_cosim maps a vector's
// first node to its msb, so the spice port lists read in this order
module sar_ctrl_cosim #(
    parameter int WAIT = 80
) (
    input  logic [3:0]  vin,    // clk rst_n pd cmp
    output logic [24:0] vout    // smp smpt az clkc dp[9:0] dout[9:0] done
);

    sar_ctrl #(.WAIT(WAIT)) u_ctrl (
        .clk  (vin[3]),
        .rst_n(vin[2]),
        .pd   (vin[1]),
        .cmp  (vin[0]),
        .smp  (vout[24]),
        .smpt (vout[23]),
        .az   (vout[22]),
        .clkc (vout[21]),
        .dp   (vout[20:11]),
        .dout (vout[10:1]),
        .done (vout[0])
    );

endmodule
