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
    logic       arst_n;
    logic [1:0] sync;
    logic       rst_q;

    assign arst_n = rst_n & ~pd;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) sync <= 2'b00;
        else         sync <= {sync[0], 1'b1};

    assign rst_q = sync[1];

    logic s_p;      // posedge: high in cycles 14..3 and while waiting
    logic q_p;      // posedge half of clkc
    logic s_n;      // negedge: high from cycle 14 fall to cycle 4 fall
    logic o_n;      // negedge: high from cycle 3 fall to cycle 4 fall
    logic q_n;      // negedge half of clkc

    logic       run;
    localparam int WAIT_BITS = $clog2(WAIT + 1);

    logic [WAIT_BITS-1:0] wcnt;
    logic [3:0] cnt;    // cycle number, set by the rising edge that starts the cycle
    logic       go;
    logic [3:0] nxt;

    assign go  = run | (wcnt == WAIT_BITS'(WAIT - 1));
    assign nxt = run ? cnt + 4'd1 : 4'd14;

    // trial bookkeeping for the cycle that starts at this rising edge
    logic       trial_first;    // nxt == 4: start bit 9
    logic       trial_next;     // nxt in 5..14: store cmp, start the next bit
    logic [9:0] kept;           // bit whose trial just ended
    logic [9:0] next_bit;       // bit whose trial starts now

    // run, not go: leaving the wait also lands on cycle 14 but ends no trial
    assign trial_first = run && nxt == 4'd4;
    assign trial_next  = run && nxt >= 4'd5 && nxt <= 4'd14;

    always_comb begin
        kept     = '0;
        next_bit = '0;
        for (int i = 0; i < 10; i++) begin
            if (4'(14 - i) == nxt) kept[i] = 1'b1;
            if (4'(13 - i) == nxt) next_bit[i] = 1'b1;
        end
    end


    always_ff @(posedge clk or negedge rst_q)
        if (!rst_q) begin
            run  <= 1'b0;
            wcnt <= '0;
            cnt  <= 4'd13;
            s_p  <= 1'b1;
            az   <= 1'b1;
            dp   <= '0;
            dout <= '0;
            done <= 1'b0;
            q_p  <= 1'b0;
        end else begin
            if (!run) wcnt <= wcnt + 1'b1;
            run  <= go;
            cnt  <= go ? nxt : cnt;
            s_p  <= !(run && nxt >= 4'd4 && nxt <= 4'd13);
            az   <= !(run && nxt >= 4'd3 && nxt <= 4'd13);
            done <= run && nxt == 4'd14;
            q_p  <= q_n;
            if (trial_first)
                dp <= 10'b1000000000;
            else if (trial_next)
                dp <= (dp & ~kept) | (cmp ? kept : '0) | next_bit;
            if (run && nxt == 4'd14)
                dout <= {dp[9:1], cmp};
        end

    logic frame_trk;
    logic frame_cmp;

    assign frame_trk = run && (cnt >= 4'd14 || cnt <= 4'd3);
    assign frame_cmp = run && cnt >= 4'd4 && cnt <= 4'd13;

    always_ff @(negedge clk or negedge rst_q)
        if (!rst_q) begin
            s_n <= 1'b0;
            o_n <= 1'b0;
            q_n <= 1'b0;
        end else begin
            s_n <= frame_trk;
            o_n <= run && cnt == 4'd3;
            q_n <= frame_cmp ? ~q_p : q_p;
        end

    // one posedge and one negedge register each: never change together, so no glitch
    assign smp  = s_n & s_p;
    assign smpt = s_p & ~o_n;
    assign clkc = q_n ^ q_p;

endmodule
