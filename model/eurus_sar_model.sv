`timescale 1ns / 1ps

// vinp and vinn are the sources behind the bench's 1 kOhm resistors, which the tracking time
// constants include. Without +model_params=FILE the model is ideal; FILE holds "name value" lines
// in SI units, each name read below exactly once.

module eurus_sar_model (
    input  real        vdda, vssa, vddd, vssd,
    input  real        vref, vcm, vinp, vinn,
    input  logic       pd, smp, smpt, az, clkc,
    input  logic [9:0] dp,
    output logic       cmp
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real MIDDLE = 0.6;          // V, centre of the tracking fit
    localparam int  LIMIT = 64;

    // parameters, ideal unless read from the file
    real weight_p [0:9];        // bit capacitance over the whole top-plate capacitance
    real weight_n [0:9];
    real weight_pd, weight_nd;  // dummy units
    real ctop_p, ctop_n;        // F, whole top-plate capacitance, for kT/C
    real temperature;           // K
    real tau [0:1][0:2];        // s, s/V, s/V^2 of tau(v) for side 0 (p) and 1 (n)
    real level [0:1][0:2];      // V, rising top-plate levels of the leak table
    real rate [0:1][0:2];       // V/s, drift at those levels, linear between, held beyond
    real offset;                // V, inp - inn where cmp flips, after auto-zero
    real noise;                 // V rms, input-referred
    real delay_t0, delay_tau;   // s, delay = delay_t0 + delay_tau ln(1 V / overdrive)
    bit  ideal;

    integer seed;

    // parameter file
    string names [0:LIMIT-1];
    real   values [0:LIMIT-1];
    bit    used [0:LIMIT-1];
    int    count;

    function automatic real take(input string name);
        for (int i = 0; i < count; i++)
            if (names[i] == name) begin
                used[i] = 1'b1;
                return values[i];
            end
        $fatal(1, "eurus_sar_model: parameter %s is missing from the file", name);
        return 0.0;
    endfunction

    task automatic read_parameters(input string file);
        int fd, n;
        string name;
        real value;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "eurus_sar_model: cannot open %s", file);
        count = 0;
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%s %f\n", name, value);
            if (n == 2) begin
                if (count == LIMIT) $fatal(1, "eurus_sar_model: more than %0d parameters in %s", LIMIT, file);
                names[count] = name;
                values[count] = value;
                used[count] = 1'b0;
                count++;
            end else if (n > 0 || !$feof(fd)) begin
                $fatal(1, "eurus_sar_model: %s: unreadable line after %0d parameters", file, count);
            end
        end
        $fclose(fd);

        for (int k = 0; k < 10; k++) begin
            weight_p[k] = take($sformatf("weight_p%0d", k));
            weight_n[k] = take($sformatf("weight_n%0d", k));
        end
        weight_pd = take("weight_pd");
        weight_nd = take("weight_nd");
        ctop_p = take("ctop_p");
        ctop_n = take("ctop_n");
        temperature = take("temperature");
        for (int k = 0; k < 3; k++) begin
            tau[0][k] = take($sformatf("track_p_tau%0d", k));
            tau[1][k] = take($sformatf("track_n_tau%0d", k));
            level[0][k] = take($sformatf("leak_p_v%0d", k));
            level[1][k] = take($sformatf("leak_n_v%0d", k));
            rate[0][k] = take($sformatf("leak_p_rate%0d", k));
            rate[1][k] = take($sformatf("leak_n_rate%0d", k));
        end
        offset = take("offset");
        noise = take("noise");
        delay_t0 = take("delay_t0");
        delay_tau = take("delay_tau");

        for (int i = 0; i < count; i++)
            if (!used[i]) $fatal(1, "eurus_sar_model: unknown parameter %s in %s", names[i], file);
        if (!(ctop_p > 0.0 && ctop_n > 0.0 && temperature > 0.0 && noise >= 0.0 && delay_tau >= 0.0))
            $fatal(1, "eurus_sar_model: %s: capacitances and temperature must be positive, noise and delay_tau not negative", file);
        for (int side = 0; side < 2; side++)
            if (!(level[side][0] < level[side][1] && level[side][1] < level[side][2]))
                $fatal(1, "eurus_sar_model: %s: the leak voltages of each side must rise", file);
    endtask

    task automatic set_ideal();
        for (int k = 0; k < 10; k++) begin
            weight_p[k] = (2.0 ** k) / 1024.0;
            weight_n[k] = (2.0 ** k) / 1024.0;
        end
        weight_pd = 1.0 / 1024.0;
        weight_nd = 1.0 / 1024.0;
        ctop_p = 2.7e-12;
        ctop_n = 2.7e-12;
        temperature = 300.0;
        for (int k = 0; k < 3; k++) begin
            tau[0][k] = 0.0;
            tau[1][k] = 0.0;
            rate[0][k] = 0.0;
            rate[1][k] = 0.0;
            level[0][k] = k;
            level[1][k] = k;
        end
        offset = 0.0;
        noise = 0.0;
        delay_t0 = 1e-9;
        delay_tau = 0.0;
    endtask

    initial begin
        string file;
        cmp = 1'b0;
        if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
        ideal = !$value$plusargs("model_params=%s", file);
        if (ideal) set_ideal();
        else read_parameters(file);
        tables();
    end

    // tracking: each side's bottom plates follow their input through tau(v). The input is taken
    // as a straight line between the values the bench gives, and the plates are advanced at each.
    real bottom_p, bottom_n;
    real input_p, input_n;
    real tracked_at;

    function real time_constant(input int side, input real v);
        real x;
        x = v - MIDDLE;
        return tau[side][0] + tau[side][1] * x + tau[side][2] * x * x;
    endfunction

    // first-order response over dt to an input ramping from start to target
    function real follow(input real bottom, input real start, input real target, input real t, input real dt);
        real slope;
        if (t <= 0.0) return target;
        slope = (target - start) / dt;
        return target - slope * t + (bottom - start + slope * t) * $exp(-dt / t);
    endfunction

    task track();
        real dt;
        dt = ($realtime - tracked_at) * 1e-9;
        if (dt > 0.0) begin
            bottom_p = follow(bottom_p, input_p, vinp, time_constant(0, bottom_p), dt);
            bottom_n = follow(bottom_n, input_n, vinn, time_constant(1, bottom_n), dt);
        end
        tracked_at = $realtime;
        input_p = vinp;
        input_n = vinn;
    endtask

    // each side's dac as seen from its top plate: the weights of the set bits, in two tables of
    // five bits, since the sum is taken at every code change
    real alpha_p, alpha_n;
    real low_p [0:31];
    real high_p [0:31];
    real low_n [0:31];
    real high_n [0:31];

    task tables();
        alpha_p = weight_pd;
        alpha_n = weight_nd;
        for (int k = 0; k < 10; k++) begin
            alpha_p += weight_p[k];
            alpha_n += weight_n[k];
        end
        for (int code = 0; code < 32; code++) begin
            low_p[code] = 0.0;
            high_p[code] = 0.0;
            low_n[code] = 0.0;
            high_n[code] = 0.0;
            for (int k = 0; k < 5; k++)
                if (code[k]) begin
                    low_p[code] += weight_p[k];
                    high_p[code] += weight_p[k + 5];
                    low_n[code] += weight_n[k];
                    high_n[code] += weight_n[k + 5];
                end
        end
    endtask

    // p side: the code, its dummy at vssa; n side: the complement, its dummy at vref
    function real dac_p(input logic [9:0] code);
        return alpha_p * vssa + (vref - vssa) * (low_p[code[4:0]] + high_p[code[9:5]]);
    endfunction

    function real dac_n(input logic [9:0] code);
        logic [9:0] complement;
        complement = ~code;
        return alpha_n * vssa + (vref - vssa) * (low_n[complement[4:0]] + high_n[complement[9:5]] + weight_nd);
    endfunction

    // bottom plates start tracking from the last code's levels
    always @(posedge smp) begin
        bottom_p = dac_p(dp) / alpha_p;
        bottom_n = dac_n(dp) / alpha_n;
        tracked_at = $realtime;
        input_p = vinp;
        input_n = vinn;
    end

    always @(vinp or vinn) if (smp === 1'b1) track();

    // sample: the top plates let go of vcm, each with its kT/C
    real sampled_p, sampled_n, held_vcm;
    real ktc_p, ktc_n;
    real leak_p, leak_n, leaked_at;
    bit  holding = 1'b0;

    function real gauss(input real sigma);
        return sigma * $itor($dist_normal(seed, 0, 1000000)) * 1e-6;
    endfunction

    // the sample waits for any input the bench gives at this same instant
    always @(negedge smpt) begin
        #0;
        if (smp === 1'b1) begin
            if (ideal) begin
                bottom_p = vinp;
                bottom_n = vinn;
            end else begin
                track();
            end
            sampled_p = bottom_p;
            sampled_n = bottom_n;
            held_vcm = vcm;
            ktc_p = ideal ? 0.0 : gauss($sqrt(BOLTZMANN * temperature / ctop_p));
            ktc_n = ideal ? 0.0 : gauss($sqrt(BOLTZMANN * temperature / ctop_n));
            leak_p = 0.0;
            leak_n = 0.0;
            holding = 1'b1;
            leak();
        end
    end

    always @(posedge smpt) holding = 1'b0;

    // top plates: the held charge, the bottoms' levels and what leaked since the sample

    function real top_p();
        return held_vcm + ktc_p + leak_p + (smp ? alpha_p * bottom_p : dac_p(dp)) - alpha_p * sampled_p;
    endfunction

    function real top_n();
        return held_vcm + ktc_n + leak_n + (smp ? alpha_n * bottom_n : dac_n(dp)) - alpha_n * sampled_n;
    endfunction

    function real drift(input int side, input real v);
        int k;
        if (v <= level[side][0]) return rate[side][0];
        if (v >= level[side][2]) return rate[side][2];
        k = v <= level[side][1] ? 0 : 1;
        return rate[side][k] + (rate[side][k + 1] - rate[side][k]) * (v - level[side][k])
            / (level[side][k + 1] - level[side][k]);
    endfunction

    // a top plate holds its level between code changes, so its drift is integrated at each
    // change over the level held before it
    real level_p, level_n;

    task leak();
        real dt;
        if (holding) begin
            dt = ($realtime - leaked_at) * 1e-9;
            leak_p += drift(0, level_p) * dt;
            leak_n += drift(1, level_n) * dt;
        end
        leaked_at = $realtime;
        level_p = top_p();
        level_n = top_n();
    endtask

    always @(dp or smp) if (holding) leak();

    // comparator: cmp = 1 when inp (topn) is above inn (topp) by more than its offset, after
    // a delay that grows as the overdrive falls. A decision still pending when clkc falls is
    // never made, and cmp keeps the last one, as the sr latch does.
    int  trial = 0;
    real overdrive, delay;

    always @(posedge clkc) begin
        trial++;
        if (pd !== 1'b0) begin
            cmp <= 1'b0;
        end else begin
            leak();
            overdrive = top_n() - top_p() - offset + (ideal ? 0.0 : gauss(noise));
            if (delay_tau > 0.0)
                delay = overdrive == 0.0 ? 1e-6 : delay_t0 + delay_tau * $ln(1.0 / $abs(overdrive));
            else
                delay = delay_t0;
            if (delay < 0.0) delay = 0.0;
            fork
                decide(trial, overdrive >= 0.0, delay);
            join_none
        end
    end

    task automatic decide(input int number, input logic decision, input real wait_seconds);
        #(wait_seconds * 1e9);
        if (clkc === 1'b1 && trial == number) cmp <= decision;
    endtask

endmodule
