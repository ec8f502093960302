// Bench of lf: step response and a random error sequence against a reference computed here from the
// same equations in real numbers (exact in double precision: every value is a multiple of 2^-20 below
// 2^12), with e given split as e_raw + e_wrap*span the way pd_decode gives it; the coefficients used from the
// edge after they change; saturation and anti-windup; hold with its offset; preset; the integrator step;
// and the sigma-delta mean over 256 cycles.
// Prints one PASS or FAIL line per check and "DONE checks = N" at the end.
`timescale 1ps/1ps
module tb_lf;
    logic               clk = 1'b0, rst_n = 1'b1;
    logic signed [13:0] e_raw = '0;
    logic signed [1:0]  e_wrap = '0;
    logic [12:0]        span = 13'd488;     // 8 * 7.625 steps, Q.3
    logic [11:0]        kp = 12'd101;       // 0.3945
    logic [15:0]        ki = 16'd1745;      // 0.02663
    logic               preset = 1'b0, hold = 1'b0, acc_step = 1'b0;
    logic [13:0]        u_preset = '0;
    logic signed [7:0]  u_offset = '0;
    logic signed [14:0] acc_delta = '0;
    logic [5:0]         fine;
    logic [15:0]        u_out;

    lf dut (.*);

    always #2000 clk = ~clk;

    int checks = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (ok) $display("PASS lf: %s", what);
        else    $display("FAIL lf: %s", what);
    endtask

    // Reference state (real numbers): the equations of the module header. The coefficients in use are
    // those of the edge before (kp_u, ki_u).
    real acc_r, q_r, u_r, kp_u, ki_u;
    localparam real TOP = 64.0 - 1.0 / 1048576.0;

    function automatic real clamp(input real x);
        return x < 0.0 ? 0.0 : (x > TOP ? TOP : x);
    endfunction

    function automatic bit ref_step(input real ev, input bit pre, input real upre, input bit hld, input real off,
                                    input bit stp, input real dlt);
        real sum;
        if (pre) begin
            acc_r = upre; u_r = upre; q_r = 0.0;
        end else if (hld) begin
            u_r = clamp(acc_r + off); q_r = 0.0;
        end else begin
            // Ki*(e[n] + e[n-1])/2, the half of e[n-1] with the Ki of its own edge (q in the module)
            sum   = acc_r + q_r + ki_u * ev / 2.0 + (stp ? dlt : 0.0);
            acc_r = clamp(sum);
            u_r   = clamp(sum + kp_u * ev);
            q_r   = ki_u * ev / 2.0;
        end
        return 1'b1;
    endfunction

    // One ckr cycle: e (steps) applied after the falling edge, split into e_raw + e_wrap*span with the wrap
    // chosen at random; the reference stepped at the rising edge; compare after it. match = 1 when the
    // registered u equals floor(u_ref * 1024).
    task automatic cycle(input real ev, output bit match);
        bit dummy;
        int q3, w;
        @(negedge clk);
        q3 = int'($floor(ev * 8.0));
        w = $urandom_range(0, 2) - 1;
        e_wrap = 2'(w);
        e_raw  = 14'(q3 - w * int'(span));
        @(posedge clk);
        dummy = ref_step(real'(q3) / 8.0, preset, real'(u_preset) / 256.0, hold, real'(u_offset), acc_step,
                         real'(acc_delta) / 256.0);
        kp_u = real'(kp) / 256.0; ki_u = real'(ki) / 65536.0;
        #1;
        match = (u_out == 16'(int'($floor(u_r * 1024.0))));
    endtask

    task automatic do_preset(input real v);
        bit m;
        u_preset = 14'(int'(v * 256.0));
        preset = 1'b1;
        cycle(0.0, m);
        preset = 1'b0;
    endtask

    initial begin
        bit m;
        int bad, sum, r;
        real mean, first_u, err;

        acc_r = 32.0; q_r = 0.0; u_r = 32.0; kp_u = 0.0; ki_u = 0.0;
        #10 rst_n = 1'b0;      // an edge, so that the asynchronous reset acts
        #990 rst_n = 1'b1;
        #1;
        check(fine == 6'd32 && u_out == 16'd32768, "reset: acc 32.0, fine 32");

        // 1. Step response: preset 20.0, then e = +5 steps for 60 cycles.
        do_preset(20.0);
        check(u_out == 16'(20 * 1024), $sformatf("preset loads 20.0 (u %.4f)", real'(u_out) / 1024.0));
        bad = 0;
        first_u = 0.0;
        for (int n = 0; n < 60; n++) begin
            cycle(5.0, m);
            if (n == 0) first_u = real'(u_out) / 1024.0;
            if (!m) bad++;
        end
        // first sample: 20 + Kp*5 + Ki*5/2 (no history after preset)
        err = first_u - (20.0 + 101.0 / 256.0 * 5.0 + 1745.0 / 65536.0 * 2.5);
        check(err <= 0.0 && err > -1.0 / 1024.0,
              $sformatf("step: first u = 20 + 5 Kp + 2.5 Ki = %.4f (got %.4f)", 20.0 + 101.0 / 256.0 * 5.0 + 1745.0 / 65536.0 * 2.5, first_u));
        check(bad == 0, $sformatf("step response, 60 cycles, equals the reference to the LSB (%0d mismatches)", bad));

        // 2. Random error sequence with hold windows (offsets -8..+8) and integrator steps, 400 cycles, the
        //    coefficients changed at cycle 200 (used from the next edge).
        bad = 0;
        for (int n = 0; n < 400; n++) begin
            if (n == 200) begin kp = 12'd257; ki = 16'd4442; end
            hold = (n % 97) > 85;
            u_offset = 8'($urandom_range(0, 16) - 8);
            acc_step = (n % 41) == 7;
            acc_delta = 15'($urandom_range(0, 8192) - 4096);
            r = $urandom_range(0, 255);
            cycle((r - 128) / 16.0, m);
            if (!m) bad++;
        end
        hold = 1'b0; acc_step = 1'b0;
        check(bad == 0, $sformatf("random e in [-8, 8) split into e_raw + e_wrap*span, hold windows, integrator steps, coefficient change, 400 cycles: equals the reference (%0d mismatches)", bad));

        // 3. Hold: acc frozen, u = acc + u_offset whatever e is, no proportional term; back to tracking after.
        do_preset(30.0);
        hold = 1'b1; u_offset = 8'sd8;
        bad = 0;
        for (int n = 0; n < 20; n++) begin
            cycle(3.0, m);
            if (!m || u_out != 16'(38 * 1024)) bad++;
        end
        u_offset = -8'sd8;
        for (int n = 0; n < 5; n++) begin
            cycle(-5.0, m);
            if (!m || u_out != 16'(22 * 1024)) bad++;
        end
        hold = 1'b0;
        check(bad == 0, "hold: acc held at 30, u = 38 with offset +8 and 22 with -8 for any e");
        cycle(0.0, m);
        check(m && u_out == 16'(30 * 1024), $sformatf("after hold, e = 0: u back to the held acc 30.0 (u %.4f)", real'(u_out) / 1024.0));
        // hold clamps at the rails
        do_preset(60.0);
        hold = 1'b1; u_offset = 8'sd8;
        cycle(0.0, m);
        check(m && u_out == 16'hFFFF && fine == 6'd63, "hold: 60 + 8 clamps to 63.999, fine 63");
        do_preset(3.0);
        u_offset = -8'sd8;
        cycle(0.0, m);
        check(m && u_out == 16'd0 && fine == 6'd0, "hold: 3 - 8 clamps to 0, fine 0");
        hold = 1'b0; u_offset = '0;

        // 3b. Integrator step: +12.5 LSB at one edge with e = 0 moves u by exactly 12.5.
        kp = 12'd101; ki = 16'd1745;
        do_preset(20.0);
        cycle(0.0, m);
        acc_step = 1'b1; acc_delta = 15'sd3200;
        cycle(0.0, m);
        acc_step = 1'b0;
        check(m && u_out == 16'(int'(32.5 * 1024.0)), $sformatf("integrator step +12.5 at e = 0: u = 32.5 (u %.4f)", real'(u_out) / 1024.0));
        acc_step = 1'b1; acc_delta = -15'sd10240;
        cycle(0.0, m);
        acc_step = 1'b0;
        check(m && u_out == 16'd0 && fine == 6'd0, $sformatf("integrator step -40 from 32.5: u = 0, clamped (u %.4f)", real'(u_out) / 1024.0));

        // 4. Saturation and anti-windup. e = +100 steps for 200 cycles: u and acc pin at the top, fine 63.
        kp = 12'd101; ki = 16'd1745;
        do_preset(60.0);
        bad = 0;
        for (int n = 0; n < 200; n++) begin
            cycle(100.0, m);
            if (!m) bad++;
        end
        check(bad == 0 && u_out == 16'hFFFF && fine == 6'd63,
              $sformatf("positive saturation: u = 63.999, fine 63 (u %.4f, fine %0d)", real'(u_out) / 1024.0, fine));
        // reverse: with acc clamped at 64, e = -4 brings u below the top at once (64 + Ki*(100 - 4)/2 - 4*Kp)
        cycle(-4.0, m);
        check(m && u_out < 16'(int'((64.0 + 96.0 / 2.0 * 1745.0 / 65536.0 - 4.0 * 101.0 / 256.0) * 1024.0) + 1),
              $sformatf("anti-windup: e = -4 after saturation gives u = %.4f at once", real'(u_out) / 1024.0));
        do_preset(3.0);
        bad = 0;
        for (int n = 0; n < 200; n++) begin
            cycle(-100.0, m);
            if (!m) bad++;
        end
        check(bad == 0 && u_out == 16'd0 && fine == 6'd0,
              $sformatf("negative saturation: u = 0, fine 0 (u %.4f, fine %0d)", real'(u_out) / 1024.0, fine));
        cycle(4.0, m);
        check(m && u_out > 16'd0 && u_out < 16'd2048,
              $sformatf("anti-windup: e = +4 after saturation gives u = %.4f at once", real'(u_out) / 1024.0));

        // 5. Sigma-delta: constant u (kp = ki = 0, e = 0), mean fine over 256 cycles within 1/256 of u.
        kp = '0; ki = '0;
        foreach (sd_vals[i]) begin
            do_preset(sd_vals[i]);
            sum = 0;
            for (int n = 0; n < 256; n++) begin
                cycle(0.0, m);
                sum += int'(fine);
            end
            mean = real'(sum) / 256.0;
            check(mean - sd_vals[i] <= 1.0 / 256.0 && sd_vals[i] - mean <= 1.0 / 256.0,
                  $sformatf("sigma-delta: u = %.6f, mean fine over 256 cycles = %.6f", sd_vals[i], mean));
        end
        // a fraction finer than the preset's: u = 17 + 5/1024 through Kp*e (kp = 5/256, e = 0.25)
        do_preset(17.0);
        kp = 12'd5;
        sum = 0;
        for (int n = 0; n < 1024; n++) begin
            cycle(0.25, m);
            sum += int'(fine);
        end
        mean = real'(sum) / 1024.0;
        check(mean - (17.0 + 5.0 / 1024.0) <= 1.0 / 1024.0 && (17.0 + 5.0 / 1024.0) - mean <= 1.0 / 1024.0,
              $sformatf("sigma-delta: u = 17 + 5/1024, mean fine over 1024 cycles = %.6f", mean));

        // 7. While preset, the code is the preset whatever e is (an error read before the DCO runs must not
        // move it); the cycle after, the proportional path acts again.
        kp = 12'd256;
        u_preset = 14'(int'(25.5 * 256.0));
        preset = 1'b1;
        cycle(11.5, m);
        check(m && u_out == 16'(int'(25.5 * 1024.0)),
              $sformatf("preset with e = 11.5: u = 25.5 (u %.4f)", real'(u_out) / 1024.0));
        cycle(-7.0, m);
        check(m && u_out == 16'(int'(25.5 * 1024.0)),
              $sformatf("preset held with e = -7: u = 25.5 (u %.4f)", real'(u_out) / 1024.0));
        preset = 1'b0;
        cycle(1.0, m);
        check(m, $sformatf("after the preset, u follows acc + Kp*e again (u %.4f, reference %.4f)",
                           real'(u_out) / 1024.0, u_r));

        $display("DONE checks = %0d", checks);
        $finish;
    end

    real sd_vals[6] = '{10.0625, 31.5, 0.30078125, 62.99609375, 5.0, 40.75};
endmodule
