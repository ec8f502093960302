// Bench of lf: step response and a random error sequence against a reference computed here from the
// same equations in real numbers (exact in double precision: every value is a multiple of 2^-20 below
// 2^12); the coefficients used from the edge after they change; saturation and anti-windup; hold with its
// offset; preset; the integrator step; the sigma-delta mean over 256 cycles; and, cycle by cycle over
// random inputs in the designed ranges, the same fine code and u as lf_prev (the filter before its widths
// were cut to those ranges, kept below), kp above 511 and ki above 8191 read as 511 and 8191.
// Prints one PASS or FAIL line per check and "DONE checks = N" at the end.
`timescale 1ps/1ps
module tb_lf;
    logic               clk = 1'b0, rst_n = 1'b1;
    logic signed [9:0]  e = '0;
    logic [11:0]        kp = 12'd101;       // 0.3945
    logic [15:0]        ki = 16'd1745;      // 0.02663
    logic               preset = 1'b0, hold = 1'b0, acc_step = 1'b0;
    logic [13:0]        u_preset = '0;
    logic signed [7:0]  u_offset = '0;
    logic signed [14:0] acc_delta = '0;
    logic [5:0]         fine;
    logic [15:0]        u_out;

    lf dut (.*);

    // the previous filter, given the coefficients saturated
    logic [5:0]  prev_fine;
    logic [15:0] prev_u;
    lf_prev prev (.clk, .rst_n, .e_raw(14'(e)), .e_wrap(2'sd0), .span(13'd0),
                  .kp((kp > 12'd511) ? 12'd511 : kp), .ki((ki > 16'd8191) ? 16'd8191 : ki), .preset, .u_preset,
                  .hold, .u_offset, .acc_step, .acc_delta, .fine(prev_fine), .u_out(prev_u));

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

    // One ckr cycle: e (steps) applied after the falling edge; the reference stepped at the rising edge;
    // compare after it. match = 1 when the registered u equals floor(u_ref * 1024).
    task automatic cycle(input real ev, output bit match);
        bit dummy;
        int q3;
        @(negedge clk);
        q3 = int'($floor(ev * 8.0));
        e  = 10'(q3);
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
        check(bad == 0, $sformatf("random e in [-8, 8), hold windows, integrator steps, coefficient change, 400 cycles: equals the reference (%0d mismatches)", bad));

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

        // 4. Saturation and anti-windup. e = +59 steps (near 4*ntap at 15 steps) for 200 cycles: u and acc pin
        //    at the top, fine 63.
        kp = 12'd101; ki = 16'd1745;
        do_preset(60.0);
        bad = 0;
        for (int n = 0; n < 200; n++) begin
            cycle(59.0, m);
            if (!m) bad++;
        end
        check(bad == 0 && u_out == 16'hFFFF && fine == 6'd63,
              $sformatf("positive saturation: u = 63.999, fine 63 (u %.4f, fine %0d)", real'(u_out) / 1024.0, fine));
        // reverse: with acc clamped at 64, e = -4 brings u below the top at once (64 + Ki*(59 - 4)/2 - 4*Kp)
        cycle(-4.0, m);
        check(m && u_out < 16'(int'((64.0 + 55.0 / 2.0 * 1745.0 / 65536.0 - 4.0 * 101.0 / 256.0) * 1024.0) + 1),
              $sformatf("anti-windup: e = -4 after saturation gives u = %.4f at once", real'(u_out) / 1024.0));
        do_preset(3.0);
        bad = 0;
        for (int n = 0; n < 200; n++) begin
            cycle(-59.0, m);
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

        // 8. The previous filter, cycle by cycle: random ntap 4 .. 15 steps and e within +-4*ntap (Q.3), kp
        //    0 .. 4095 and ki 0 .. 65535 (mostly within 511 and 8191; lf_prev is given them saturated),
        //    changed at random edges, also while tracking; preset, hold (offsets -64 .. 63), integrator steps
        //    over the whole acc_delta range. 20000 cycles.
        begin
            automatic int nt = 61, diff = 0, tracked = 0, sat_seen = 0;
            for (int n = 0; n < 20000; n++) begin
                @(negedge clk);
                if ($urandom_range(0, 63) == 0) nt = $urandom_range(32, 120);
                if ($urandom_range(0, 49) == 0) begin
                    kp = ($urandom_range(0, 9) == 0) ? 12'($urandom_range(0, 4095)) : 12'($urandom_range(0, 511));
                    ki = ($urandom_range(0, 9) == 0) ? 16'($urandom_range(0, 65535)) : 16'($urandom_range(0, 8191));
                end
                case ($urandom_range(0, 3))
                    0:       e = 10'($urandom_range(0, 8 * nt - 1) - 4 * nt);
                    1:       e = 10'(($urandom_range(0, 1) == 1) ? 4 * nt - 1 : -4 * nt); // the ends
                    default: e = 10'($urandom_range(0, 64) - 32);                        // near lock
                endcase
                preset    = $urandom_range(0, 39) == 0;
                hold      = (n % 500) > 460;
                u_offset  = 8'($urandom_range(0, 127) - 64);
                u_preset  = 14'($urandom_range(0, 16383));
                acc_step  = $urandom_range(0, 29) == 0;
                acc_delta = 15'($urandom_range(0, 32767));
                @(posedge clk); #1;
                if (fine != prev_fine || u_out != prev_u) diff++;
                if (!preset && !hold) tracked++;
                if (kp > 12'd511 || ki > 16'd8191) sat_seen++;
            end
            preset = 1'b0; hold = 1'b0; acc_step = 1'b0;
            check(diff == 0 && tracked > 10000 && sat_seen > 1000,
                  $sformatf("random inputs in the designed ranges, 20000 cycles (%0d tracking, %0d with kp or ki above the limits): fine and u equal lf_prev's with kp, ki saturated (%0d cycles differ)",
                            tracked, sat_seen, diff));
        end

        $display("DONE checks = %0d", checks);
        $finish;
    end

    real sd_vals[6] = '{10.0625, 31.5, 0.30078125, 62.99609375, 5.0, 40.75};
endmodule

// lf as it was before its widths were cut to the designed ranges: the reference of check 8.
module lf_prev (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [13:0] e_raw,
    input  logic signed [1:0]  e_wrap,
    input  logic [12:0]        span,
    input  logic [11:0]        kp,
    input  logic [15:0]        ki,
    input  logic               preset,
    input  logic [13:0]        u_preset,
    input  logic               hold,
    input  logic signed [7:0]  u_offset,
    input  logic               acc_step,
    input  logic signed [14:0] acc_delta,
    output logic [5:0]         fine,
    output logic [15:0]        u_out
);
    localparam int AF = 20;
    localparam int UF = 10;
    logic        [25:0]   acc;
    logic signed [28:0]   q;
    logic        [UF-1:0] sd;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [39:0]   s_u, s_sd;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [11:0] kp_r;
    logic [15:0] ki_r;
    logic [12:0] span_r;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kp_r   <= '0;
            ki_r   <= '0;
            span_r <= '0;
        end else begin
            kp_r   <= kp;
            ki_r   <= ki;
            span_r <= span;
        end
    end
    logic signed [15:0] e_w;
    logic signed [31:0] ki_e;
    logic signed [28:0] kp_e;
    assign e_w  = 16'(e_raw) + ((e_wrap == 2'sd1) ? $signed({3'd0, span_r})
                             : ((e_wrap == -2'sd1) ? -$signed({3'd0, span_r}) : 16'sd0));
    assign ki_e = $signed({1'b0, ki_r}) * e_w;
    assign kp_e = $signed({1'b0, kp_r}) * e_w;
    logic signed [39:0] step_s, base, s_int;
    assign step_s = acc_step ? (40'(acc_delta) <<< (AF - 8)) : 40'sd0;
    assign base   = $signed({14'd0, acc}) + 40'(q) + step_s;
    assign s_int  = base + 40'(ki_e);
    assign s_u    = s_int + (40'(kp_e) <<< 9);
    assign s_sd   = s_u + $signed({20'd0, sd, 10'd0});
    logic int_lo, int_hi, u_lo, u_hi;
    assign int_lo = s_int[39];
    assign int_hi = !s_int[39] && (s_int[38:26] != '0);
    assign u_lo   = s_u[39];
    assign u_hi   = !s_u[39] && (s_u[38:26] != '0);
    /* verilator lint_off UNUSEDSIGNAL */
    logic [25:0] acc_hold_u;
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [27:0] hold_sum;
    assign hold_sum   = $signed({2'd0, acc}) + (28'(u_offset) <<< AF);
    assign acc_hold_u = hold_sum[27] ? 26'd0 : (hold_sum[26] ? 26'h3FF_FFFF : hold_sum[25:0]);
    logic [25:0] acc_next;
    logic [15:0] u_q;
    logic [16:0] sd_sum;
    always_comb begin
        if (preset) begin
            acc_next = {u_preset, 12'd0};
            u_q      = {u_preset, 2'd0};
            sd_sum   = {1'b0, u_q} + {7'd0, sd};
        end else if (hold) begin
            acc_next = acc;
            u_q      = acc_hold_u[25:10];
            sd_sum   = {1'b0, u_q} + {7'd0, sd};
        end else begin
            acc_next = int_lo ? 26'd0 : (int_hi ? 26'h3FF_FFFF : s_int[25:0]);
            if (u_lo) begin
                u_q    = 16'd0;
                sd_sum = {7'd0, sd};
            end else if (u_hi) begin
                u_q    = 16'hFFFF;
                sd_sum = {1'b0, 16'hFFFF} + {7'd0, sd};
            end else begin
                u_q    = s_u[25:10];
                sd_sum = s_sd[26:10];
            end
        end
    end
    logic [5:0] fine_next;
    assign fine_next = sd_sum[16] ? 6'd63 : sd_sum[15:10];
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc   <= 26'd1 << (AF + 5);
            q     <= '0;
            sd    <= '0;
            fine  <= 6'd32;
            u_out <= 16'd1 << (UF + 5);
        end else begin
            acc   <= acc_next;
            q     <= (preset || hold) ? 29'sd0 : 29'(ki_e);
            sd    <= sd_sum[UF-1:0];
            fine  <= fine_next;
            u_out <= u_q;
        end
    end
endmodule
