`timescale 1ns / 1ps

module sar_ctrl #(
    // clocks from reset or pd release to the first sample; the bias start-up limit is 5 us (80 cycles)
    parameter int WAIT = 80
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,
    output logic       smp,
    output logic       smpt,
    output logic       az,
    output logic       clkc,
    output logic [9:0] dp,
    output logic [9:0] dout,
    output logic       done
);

    // asynchronous assert, synchronous release; pd holds the same reset
    logic       async_reset_n;
    logic [1:0] reset_sync;
    logic       reset_n;

    assign async_reset_n = rst_n & ~pd;

    always_ff @(posedge clk or negedge async_reset_n)
        if (!async_reset_n) reset_sync <= 2'b00;
        else                reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    logic track_posedge;        // high in cycles 14..3 and while waiting
    logic strobe_posedge;       // posedge half of clkc
    logic track_negedge;        // high from cycle 14 fall to cycle 4 fall
    logic top_open_negedge;     // high from cycle 3 fall to cycle 4 fall
    logic strobe_negedge;       // negedge half of clkc

    logic running;
    localparam int WAIT_WIDTH = $clog2(WAIT + 1);

    logic [WAIT_WIDTH-1:0] wait_count;
    logic [3:0] cycle;          // cycle number, set by the rising edge that starts the cycle
    logic       advance;
    logic [3:0] next_cycle;

    assign advance    = running | (wait_count == WAIT_WIDTH'(WAIT - 1));
    assign next_cycle = running ? cycle + 4'd1 : 4'd14;

    // trial bookkeeping for the cycle that starts at this rising edge
    logic       trial_first;    // next_cycle == 4: start bit 9
    logic       trial_next;     // next_cycle in 5..14: store cmp, start the next bit
    logic [9:0] kept_bit;       // bit whose trial just ended
    logic [9:0] next_bit;       // bit whose trial starts now

    // running, not advance: leaving the wait also lands on cycle 14 but ends no trial
    assign trial_first = running && next_cycle == 4'd4;
    assign trial_next  = running && next_cycle >= 4'd5 && next_cycle <= 4'd14;

    always_comb begin
        kept_bit = '0;
        next_bit = '0;
        for (int i = 0; i < 10; i++) begin
            if (4'(14 - i) == next_cycle) kept_bit[i] = 1'b1;
            if (4'(13 - i) == next_cycle) next_bit[i] = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            running        <= 1'b0;
            wait_count     <= '0;
            cycle          <= 4'd13;
            track_posedge  <= 1'b1;
            az             <= 1'b1;
            dp             <= '0;
            dout           <= '0;
            done           <= 1'b0;
            strobe_posedge <= 1'b0;
        end else begin
            if (!running) wait_count <= wait_count + 1'b1;
            running        <= advance;
            cycle          <= advance ? next_cycle : cycle;
            track_posedge  <= !(running && next_cycle >= 4'd4 && next_cycle <= 4'd13);
            az             <= !(running && next_cycle >= 4'd3 && next_cycle <= 4'd13);
            done           <= running && next_cycle == 4'd14;
            strobe_posedge <= strobe_negedge;
            if (trial_first)
                dp <= 10'b1000000000;
            else if (trial_next)
                dp <= (dp & ~kept_bit) | (cmp ? kept_bit : '0) | next_bit;
            if (running && next_cycle == 4'd14)
                dout <= {dp[9:1], cmp};
        end

    logic tracking;
    logic comparing;

    assign tracking  = running && (cycle >= 4'd14 || cycle <= 4'd3);
    assign comparing = running && cycle >= 4'd4 && cycle <= 4'd13;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            track_negedge    <= 1'b0;
            top_open_negedge <= 1'b0;
            strobe_negedge   <= 1'b0;
        end else begin
            track_negedge    <= tracking;
            top_open_negedge <= running && cycle == 4'd3;
            strobe_negedge   <= comparing ? ~strobe_posedge : strobe_posedge;
        end

    // one posedge and one negedge register each: never change together, so no glitch
    assign smp  = track_negedge & track_posedge;
    assign smpt = track_posedge & ~top_open_negedge;
    assign clkc = strobe_negedge ^ strobe_posedge;

endmodule
