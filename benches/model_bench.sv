`timescale 1ns / 1ps

// the control and the analog model, fed as the converter benches feed the transistors:
// a 16 MHz clock with its first rising edge at 0.1 ns, rst_n released at 100.1 ns, and the
// control's outputs reaching the macro 0.4 ns after the clock (d_cosim's 0.3 ns and half the
// bridge's 0.2 ns ramp). Inputs are a sine (+frequency, +amplitude, +common) or a pwl file
// (+pwl, lines "time vinp vinn"); each code goes to +codes with vd at its sample instant.
module model_bench;

    parameter int WAIT = 16;

    localparam real PERIOD = 62.5;
    localparam real STEP = 2.0;
    localparam real LINK = 0.4;

    real vdda = 1.8, vssa = 0.0, vddd = 1.8, vssd = 0.0;
    real vref = 1.2, vcm = 0.4;
    real vinp = 0.6, vinn = 0.6;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd = 1'b0;
    logic cmp;
    logic smp, smpt, az, clkc, done;
    logic [9:0] dp, dout;
    wire smp_pin, smpt_pin, az_pin, clkc_pin;
    wire [9:0] dp_pin;

    sar_ctrl #(.WAIT(WAIT)) ctrl (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp),
        .smp(smp), .smpt(smpt), .az(az), .clkc(clkc), .dp(dp), .dout(dout), .done(done)
    );

    assign #(LINK) smp_pin = smp;
    assign #(LINK) smpt_pin = smpt;
    assign #(LINK) az_pin = az;
    assign #(LINK) clkc_pin = clkc;
    assign #(LINK) dp_pin = dp;

    eurus_sar_model analog (
        .vdda(vdda), .vssa(vssa), .vddd(vddd), .vssd(vssd),
        .vref(vref), .vcm(vcm), .vinp(vinp), .vinn(vinn),
        .pd(pd), .smp(smp_pin), .smpt(smpt_pin), .az(az_pin), .clkc(clkc_pin),
        .dp(dp_pin),
        .cmp(cmp)
    );

    initial begin
        #0.1;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    initial #100.1 rst_n = 1'b1;

    // input source
    real frequency, amplitude, common;
    bit  sine;
    real pwl_time [$];
    real pwl_p [$];
    real pwl_n [$];
    int  segment = 0;

    task automatic read_pwl(input string file);
        int fd, n;
        real t, p, q;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "model_bench: cannot open %s", file);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%f %f %f\n", t, p, q);
            if (n == 3) begin
                if (pwl_time.size() > 0 && t * 1e9 <= pwl_time[pwl_time.size() - 1])
                    $fatal(1, "model_bench: %s: times must rise", file);
                pwl_time.push_back(t * 1e9);
                pwl_p.push_back(p);
                pwl_n.push_back(q);
            end else if (n > 0 || !$feof(fd)) begin
                $fatal(1, "model_bench: %s: unreadable line", file);
            end
        end
        $fclose(fd);
        if (pwl_time.size() < 2) $fatal(1, "model_bench: %s holds fewer than two points", file);
    endtask

    task automatic drive();
        real t, share;
        t = $realtime;
        if (sine) begin
            vinp = common + amplitude / 2.0 * $sin(2.0 * 3.141592653589793 * frequency * t * 1e-9);
            vinn = 2.0 * common - vinp;
        end else begin
            while (segment < pwl_time.size() - 2 && t >= pwl_time[segment + 1]) segment++;
            if (t <= pwl_time[0]) begin
                vinp = pwl_p[0];
                vinn = pwl_n[0];
            end else if (t >= pwl_time[pwl_time.size() - 1]) begin
                vinp = pwl_p[pwl_time.size() - 1];
                vinn = pwl_n[pwl_time.size() - 1];
            end else begin
                share = (t - pwl_time[segment]) / (pwl_time[segment + 1] - pwl_time[segment]);
                vinp = pwl_p[segment] + share * (pwl_p[segment + 1] - pwl_p[segment]);
                vinn = pwl_n[segment] + share * (pwl_n[segment + 1] - pwl_n[segment]);
            end
        end
    endtask

    // conversions
    int conversions, converted = 0;
    int codes_fd;
    real vd_sampled;

    // the input at the sample instant itself, not the last step before it
    always @(negedge smpt_pin)
        if (smp_pin) begin
            drive();
            vd_sampled = vinp - vinn;
        end

    always @(posedge done) begin
        #1;
        $fdisplay(codes_fd, "%0d %.9f", dout, vd_sampled);
        converted++;
        if (converted == conversions) begin
            $fclose(codes_fd);
            $finish;
        end
    end

    initial begin
        string file;
        if (!$value$plusargs("conversions=%d", conversions) || conversions < 1)
            $fatal(1, "model_bench: +conversions=N is missing");
        if (!$value$plusargs("codes=%s", file)) $fatal(1, "model_bench: +codes=FILE is missing");
        codes_fd = $fopen(file, "w");
        if (codes_fd == 0) $fatal(1, "model_bench: cannot write %s", file);
        sine = $value$plusargs("frequency=%f", frequency);
        if (sine) begin
            if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("common=%f", common))
                $fatal(1, "model_bench: a sine needs +amplitude and +common");
        end else if ($value$plusargs("pwl=%s", file)) begin
            read_pwl(file);
        end else begin
            $fatal(1, "model_bench: give a sine (+frequency) or a +pwl file");
        end
        drive();
    end

    // the model reads its inputs only while the bottom plates track them
    always @(posedge smp_pin) begin
        while (smp_pin === 1'b1) begin
            drive();
            #(STEP);
        end
        drive();
    end

    // a converter that never signals done would run for ever
    initial begin
        #1;
        #((conversions + WAIT / 16 + 4) * 16 * PERIOD + 1000.0);
        $fatal(1, "model_bench: %0d of %0d conversions before the time limit", converted, conversions);
    end

endmodule
