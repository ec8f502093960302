// Bench of lf: step response and a random error sequence against a reference computed here from the
// same equations in real numbers (exact in double precision: every value is a multiple of 2^-20 below
// 2^12), saturation and anti-windup, freeze and preset, and the sigma-delta mean over 256 cycles.
// Prints one PASS or FAIL line per check and "DONE checks = N" at the end.
`timescale 1ps/1ps
module tb_lf;
    logic               clk = 1'b0, rst_n = 1'b1;
    logic signed [11:0] e = '0;
    logic [11:0]        kp = 12'd101;       // 0.3945 (model/coeffs.py, KDCO 2 MHz/LSB, step 5.5 ps)
    logic [15:0]        ki = 16'd1745;      // 0.02663
    logic               freeze = 1'b0, preset = 1'b0;
    logic [13:0]        u_preset = '0;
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

    // Reference state (real numbers): the equations of the module header.
    real acc_r, ep_r, u_r;
    localparam real TOP = 64.0 - 1.0 / 1048576.0;

    function automatic real clamp(input real x);
        return x < 0.0 ? 0.0 : (x > TOP ? TOP : x);
    endfunction

    // One ckr cycle: apply the inputs after the falling edge, step the reference, compare after the
    // rising edge. Returns 1 when the registered u equals floor(u_ref * 1024).
    function automatic bit ref_step(input real ev, input real kpv, input real kiv, input bit frz,
                                    input bit pre, input real upre);
        if (pre)       acc_r = upre;
        else if (!frz) acc_r = clamp(acc_r + kiv * (ev + ep_r) / 2.0);
        u_r  = pre ? acc_r : clamp(acc_r + kpv * ev);
        ep_r = pre ? 0.0 : ev;
        return 1'b1;
    endfunction

    task automatic cycle(input real ev, output bit match);
        bit dummy;
        @(negedge clk);
        e = 12'(int'($floor(ev * 8.0)));
        @(posedge clk);
        dummy = ref_step(real'(e) / 8.0, real'(kp) / 256.0, real'(ki) / 65536.0, freeze, preset,
                         real'(u_preset) / 256.0);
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
        int bad, sum;
        real mean, first_u, err;

        acc_r = 32.0; ep_r = 0.0; u_r = 32.0;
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

        // 2. Random error sequence with freeze windows, 400 cycles, two coefficient sets.
        bad = 0;
        for (int n = 0; n < 400; n++) begin
            if (n == 200) begin kp = 12'd257; ki = 16'd4442; end
            freeze = (n % 97) > 85;
            cycle(($urandom_range(0, 255) - 128) / 16.0, m);
            if (!m) bad++;
        end
        freeze = 1'b0;
        check(bad == 0, $sformatf("random e in [-8, 8), freeze windows, 400 cycles: equals the reference (%0d mismatches)", bad));

        // 3. Freeze holds acc: u stays at acc + Kp*e for a constant e.
        do_preset(30.0);
        freeze = 1'b1;
        bad = 0;
        for (int n = 0; n < 20; n++) begin
            cycle(3.0, m);
            if (!m || u_out != 16'(int'($floor((30.0 + 3.0 * real'(kp) / 256.0) * 1024.0)))) bad++;
        end
        freeze = 1'b0;
        check(bad == 0, "freeze: acc held, u = acc + Kp*e for 20 cycles");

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
        // reverse: with acc clamped at 64, e = -4 brings u below the top at once
        cycle(-4.0, m);
        check(m && u_out < 16'(int'(64.0 * 1024.0 - 4.0 * 101.0 / 256.0 * 1024.0 + 1024.0)),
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
