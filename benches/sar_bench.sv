`timescale 1ns / 1ps

module sar_bench;

    localparam real PERIOD = 62.5;
    localparam real SETTLE = 5.0;
    localparam int  WAIT_CYCLES = 80;     // the product's start-up wait, 5 us
    localparam int  SYNC_STAGES = 2;      // rst_n and pd release through two flip-flops
    localparam int  FRAME_HALVES = 32;
    localparam real VREF = 1.2;
    localparam real LSB = 2.0 * VREF / 1024.0;
    localparam real INPUT_CM = 0.6;
    localparam real TIMEOUT = 150000.0;
    localparam int  RANDOM_INPUTS = 8;
    localparam int  INPUTS = 20 + RANDOM_INPUTS;
    localparam int  SHOWN = 40;

    real vdda = 1.8;
    real vssa = 0.0;
    real vddd = 1.8;
    real vssd = 0.0;
    real vref = VREF;
    real vcm = 0.4;
    real vinp = INPUT_CM;
    real vinn = INPUT_CM;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic       cmp;
    logic       smp, smpt, az, clkc, done;
    logic [9:0] dp, dout;

    sar_ctrl ctrl (
        .clk  (clk),
        .rst_n(rst_n),
        .pd   (pd),
        .cmp  (cmp),
        .smp  (smp),
        .smpt (smpt),
        .az   (az),
        .clkc (clkc),
        .dp   (dp),
        .dout (dout),
        .done (done)
    );

    eurus_sar_model analog (
        .vdda(vdda), .vssa(vssa), .vddd(vddd), .vssd(vssd),
        .vref(vref), .vcm(vcm), .vinp(vinp), .vinn(vinn),
        .pd(pd), .smp(smp), .smpt(smpt), .az(az), .clkc(clkc),
        .dp(dp),
        .cmp(cmp)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= SHOWN) $display("sar_bench: %0.2f ns: %s", $realtime, what);
        end
    endtask

    // inputs
    real inputs [0:INPUTS-1];
    int  applied = 0;

    function automatic int ideal_code(input real vd);
        int code;
        code = $rtoi($floor(vd / LSB)) + 512;
        if (code < 0) code = 0;
        if (code > 1023) code = 1023;
        return code;
    endfunction

    task automatic apply(input int index);
        vinp = INPUT_CM + inputs[index] / 2.0;
        vinn = INPUT_CM - inputs[index] / 2.0;
    endtask

    initial begin : input_list
        logic [31:0] seed;
        int k;

        // the specification's six dc inputs
        inputs[0] = 1.08;
        inputs[1] = -1.08;
        inputs[2] = 0.648;
        inputs[3] = -0.216;
        inputs[4] = 0.216;
        inputs[5] = -0.648;

        // either side of mid-scale and of both ends
        inputs[6]  = 0.3 * LSB;
        inputs[7]  = -0.3 * LSB;
        inputs[8]  = -VREF + 0.3 * LSB;
        inputs[9]  = -VREF + 1.3 * LSB;
        inputs[10] = VREF - 0.7 * LSB;
        inputs[11] = VREF - 1.7 * LSB;
        inputs[12] = -VREF;
        inputs[13] = VREF;

        // over-range, each input beyond its own 0 to 1.2 V at the last two
        inputs[14] = VREF + 0.5 * LSB;
        inputs[15] = -VREF - 0.5 * LSB;
        inputs[16] = 1.35;
        inputs[17] = -1.35;

        // alternating bits, 341 and 682
        inputs[18] = (341 - 512 + 0.5) * LSB;
        inputs[19] = (682 - 512 + 0.5) * LSB;

        // fixed-seed codes, each at a tenth to nine tenths of its lsb
        seed = 32'd20261225;
        for (k = 0; k < RANDOM_INPUTS; k++) begin
            seed = seed * 32'd1103515245 + 32'd12345;
            inputs[20 + k] = (int'(seed[25:16] % 1024) - 512 + 0.1 + 0.8 * (seed[15:8] / 255.0)) * LSB;
        end

        apply(0);
    end

    // frame monitor: its own count of the wait and of the 32 half cycles of a frame
    typedef enum int {HELD, WAITING, FRAME} phase_t;

    phase_t     phase = HELD;
    int         edges = 0;
    int         half = 0;
    int         checked = 0;
    int         frame_index = -1;
    int         frame_code = 0;
    int         pending_index = -1;
    int         pending_code = 0;
    bit         done_due = 1'b0;
    logic [9:0] last_dout = '0;

    function automatic logic [9:0] trial_value(input int code, input int bit_index);
        logic [9:0] value;
        value = 10'(code);
        value = (value >> (bit_index + 1)) << (bit_index + 1);
        value[bit_index] = 1'b1;
        return value;
    endfunction

    task automatic check_held();
        check(smp === 1'b0, "in reset: smp not low");
        check(smpt === 1'b1, "in reset: smpt not closed");
        check(az === 1'b1, "in reset: az not closed");
        check(clkc === 1'b0, "in reset: clkc not low");
        check(done === 1'b0, "in reset: done asserted");
        check(dp === 10'd0, $sformatf("in reset: dp = %b", dp));
        check(dout === 10'd0, $sformatf("in reset: dout = %b", dout));
    endtask

    task automatic check_waiting();
        check(smp === 1'b0, $sformatf("wait, %0d edges after release: smp not low", edges));
        check(smpt === 1'b1, $sformatf("wait, %0d edges after release: smpt not closed", edges));
        check(az === 1'b1, $sformatf("wait, %0d edges after release: az not closed", edges));
        check(clkc === 1'b0, $sformatf("wait, %0d edges after release: clkc not low", edges));
        check(done === 1'b0, $sformatf("wait, %0d edges after release: done asserted", edges));
        check(dout === last_dout, $sformatf("wait: dout = %b", dout));
    endtask

    task automatic check_frame();
        bit expect_smp, expect_smpt, expect_az, expect_clkc, expect_done;
        int bit_index;

        expect_smp  = half >= 1 && half <= 11;
        expect_smpt = half <= 10;
        expect_az   = half <= 9;
        expect_clkc = half >= 13 && half % 2 == 1;
        expect_done = half <= 1 && done_due;

        check(smp === expect_smp, $sformatf("frame half %0d: smp = %b", half, smp));
        check(smpt === expect_smpt, $sformatf("frame half %0d: smpt = %b", half, smpt));
        check(az === expect_az, $sformatf("frame half %0d: az = %b", half, az));
        check(clkc === expect_clkc, $sformatf("frame half %0d: clkc = %b", half, clkc));
        check(done === expect_done, $sformatf("frame half %0d: done = %b", half, done));

        // the sample instant: the code this frame must give
        if (half == 11) begin
            frame_index = applied;
            frame_code = ideal_code(vinp - vinn);
        end

        if (half >= 12) begin
            bit_index = 9 - (half - 12) / 2;
            check(dp === trial_value(frame_code, bit_index),
                  $sformatf("input %0d, trial of bit %0d: dp = %b, not %b", frame_index, bit_index, dp,
                            trial_value(frame_code, bit_index)));
        end

        // the next input, while the bottoms are on the dac
        if (half == 20 && applied + 1 < INPUTS) begin
            applied++;
            apply(applied);
        end

        if (half == 31) begin
            pending_index = frame_index;
            pending_code = frame_code;
        end

        if (half == 0 && done_due) begin
            check(pending_index == checked, $sformatf("input %0d converted out of turn", pending_index));
            check(dout === 10'(pending_code),
                  $sformatf("input %0d (%0.4f V): dout = %0d, ideal %0d", pending_index,
                            inputs[pending_index], dout, pending_code));
            $display("sar_bench: input %0d, %0.6f V: code %0d, ideal %0d", pending_index, inputs[pending_index],
                     dout, pending_code);
            last_dout = dout;
            checked++;
        end else begin
            check(dout === last_dout, $sformatf("frame half %0d: dout = %b changed without done", half, dout));
        end
    endtask

    // every check half a cycle apart, SETTLE after each clock edge
    always @(clk) begin
        #(SETTLE);
        if (phase == HELD) begin
            check_held();
        end else if (phase == WAITING) begin
            if (clk) edges++;
            if (clk && edges == WAIT_CYCLES + SYNC_STAGES) begin
                phase = FRAME;
                half = 0;
                done_due = 1'b0;
                check_frame();
            end else begin
                check_waiting();
            end
        end else begin
            half = (half + 1) % FRAME_HALVES;
            if (half == 0) begin
                done_due = pending_index >= 0;
                if (!done_due) check(1'b0, "a frame ended without its ten trials");
            end
            check(clk == (half % 2 == 0), $sformatf("frame half %0d out of step with the clock", half));
            check_frame();
        end
        if (phase == FRAME && half == 1) pending_index = -1;
    end

    // reset: outputs go to their reset values at once, whatever the clock does
    int held_count = 0;
    always @(rst_n or pd) begin
        if (!rst_n || pd) begin
            if (phase != HELD) begin
                held_count++;
                phase = HELD;
                pending_index = -1;
                done_due = 1'b0;
                last_dout = '0;
                // an input whose conversion was cut off is converted again
                applied = checked;
                apply(applied);
                #2 check_held();
            end
        end else if (phase == HELD) begin
            phase = WAITING;
            edges = 0;
        end
    end

    // the decision is known at every edge that stores it
    always @(posedge clk)
        if (phase == FRAME && half % 2 == 1 && half >= 13)
            check(!$isunknown(cmp), $sformatf("frame half %0d: the model gave no decision (cmp = %b)", half, cmp));

    // az opens while smpt still holds the top plates; smpt opens while the bottoms are on vin
    realtime az_opened = 0.0;
    realtime smpt_closed = 0.0;
    realtime az_closed = 0.0;

    always @(negedge az) az_opened = $realtime;
    always @(posedge az) az_closed = $realtime;
    always @(posedge smpt) smpt_closed = $realtime;

    always @(negedge smpt) begin
        #0.001;
        if (phase == FRAME) begin
            check(az === 1'b0 && $realtime - az_opened >= PERIOD / 4.0,
                  "smpt opened before az had opened");
            check(smp === 1'b1, "smpt opened while the bottoms were off vin");
        end
    end

    always @(posedge smp) begin
        #0.001;
        check(smpt === 1'b1 && az === 1'b1 && $realtime - smpt_closed >= PERIOD / 4.0
              && $realtime - az_closed >= PERIOD / 4.0,
              "the bottoms returned to vin before smpt and az had closed");
    end

    // stimulus: power-up reset, a pd pulse and a short rst_n pulse in the middle of conversions
    int pd_pulses = 0;
    int rst_pulses = 0;

    initial begin
        #(10.0 * PERIOD + 20.0) rst_n = 1'b1;

        wait (checked == 6 && phase == FRAME && half == 18);
        #10 pd = 1'b1;
        #(7.0 * PERIOD) pd = 1'b0;
        pd_pulses++;

        wait (checked == 14 && phase == FRAME && half == 26);
        #2 rst_n = 1'b0;
        #15 rst_n = 1'b1;
        rst_pulses++;

        wait (checked == INPUTS);
        #(2.0 * PERIOD) finish_bench();
    end

    initial begin
        #(TIMEOUT);
        check(1'b0, $sformatf("time-out with %0d of %0d codes checked", checked, INPUTS));
        finish_bench();
    end

    task automatic finish_bench();
        check(checked == INPUTS, $sformatf("%0d of %0d codes checked", checked, INPUTS));
        check(pd_pulses == 1, "the pd pulse was never given");
        check(rst_pulses == 1, "the rst_n pulse was never given");
        check(held_count == 2, $sformatf("%0d resets seen after power-up, not 2", held_count));
        $display("checks = %0d", checks);
        $display("codes = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    endtask

endmodule
