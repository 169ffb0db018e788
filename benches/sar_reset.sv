`timescale 1ns / 1ps

module sar_reset;

    localparam real PERIOD = 62.5;
    localparam real SETTLE = 20.0;
    localparam int  OUTPUTS = 25;
    localparam int  WAIT_CYCLES = 80 + 2;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic pd = 1'b0;
    logic cmp = 1'b0;
    logic clock_on = 1'b0;

    logic [OUTPUTS-1:0] rtl_out, gate_out;
    logic [OUTPUTS-1:0] rtl_unknown = '0;
    logic [OUTPUTS-1:0] gate_unknown = '0;
    int                 differ = 0;
    bit                 after_reset = 1'b0;

    // smp smpt az clkc dp[9:0] dout[9:0] done, in that order
    sar_ctrl rtl (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp),
        .smp(rtl_out[24]), .smpt(rtl_out[23]), .az(rtl_out[22]), .clkc(rtl_out[21]),
        .dp(rtl_out[20:11]), .dout(rtl_out[10:1]), .done(rtl_out[0])
    );

    sar_ctrl_gates gates (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp),
        .smp(gate_out[24]), .smpt(gate_out[23]), .az(gate_out[22]), .clkc(gate_out[21]),
        .dp(gate_out[20:11]), .dout(gate_out[10:1]), .done(gate_out[0])
    );

    always #(PERIOD / 2.0) if (clock_on) clk = ~clk;

    // a known, changing decision after every latch clock
    logic [15:0] lfsr = 16'hace1;
    always @(posedge rtl_out[21]) begin
        #3;
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        cmp = lfsr[0];
    end

    function automatic int count_ones(input logic [OUTPUTS-1:0] value);
        int n = 0;
        for (int i = 0; i < OUTPUTS; i++) n += value[i];
        return n;
    endfunction

    task automatic look();
        for (int i = 0; i < OUTPUTS; i++) begin
            if ($isunknown(rtl_out[i])) rtl_unknown[i] = 1'b1;
            if ($isunknown(gate_out[i])) gate_unknown[i] = 1'b1;
        end
        if (rtl_out !== gate_out) differ++;
    endtask

    always @(clk) begin
        #(SETTLE);
        if (after_reset) look();
    end

    initial begin
        int unknown_rtl, unknown_gates;

        // every register starts unknown, with the clock stopped and no reset
        #5;
        look();
        unknown_rtl = count_ones(rtl_unknown);
        unknown_gates = count_ones(gate_unknown);
        $display("sar_reset: outputs unknown before reset: %0d in the rtl, %0d at gate level", unknown_rtl, unknown_gates);
        if (unknown_rtl == 0 || unknown_gates == 0) begin
            $display("sar_reset: an output must start unknown in both views, or the test shows no reset");
            $fatal(1);
        end
        rtl_unknown = '0;
        gate_unknown = '0;
        differ = 0;

        // asserted with the clock still stopped: the reset is asynchronous
        #5 rst_n = 1'b0;
        #10 after_reset = 1'b1;
        look();

        // clock on, release between edges, through the wait and two and a half conversions
        #20 clock_on = 1'b1;
        #(4.0 * PERIOD + 20.0) rst_n = 1'b1;
        #((WAIT_CYCLES + 40) * PERIOD);

        // pd in the middle of a conversion, then the wait and two conversions again
        pd = 1'b1;
        #(3.0 * PERIOD) pd = 1'b0;
        #((WAIT_CYCLES + 2 * 16 + 4) * PERIOD);
        look();

        unknown_rtl = count_ones(rtl_unknown);
        unknown_gates = count_ones(gate_unknown);
        $display("sar_reset: outputs unknown after reset: %0d in the rtl (%b), %0d at gate level (%b)",
                 unknown_rtl, rtl_unknown, unknown_gates, gate_unknown);
        $display("sar_reset: %0d checks where the gate level differed from the rtl", differ);
        $display("unknown_outputs = %0d", unknown_rtl + unknown_gates);
        $display("gate_rtl_differences = %0d", differ);
        $finish;
    end

endmodule
