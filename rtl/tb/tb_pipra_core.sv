// Bench of pipra_core: the real loop datapath in a behavioural loop.
//
// The DCO is a phase accumulator: lead = the time by which tap 0 rises before the reference, in TDC
// steps. Over one reference period the DCO gains G*(c0 - code) steps (G steps per cycle per LSB; a larger
// code is a lower frequency; c0 is the code at exactly N*f_ref), with the code in force before the ckr
// edge for the first half of the period and the code after it for the second (the code register is on
// ckr, half a period after the reference edge; the input register puts the answer to a reference edge in
// the code one ckr edge later, docs/logic.md). The detector is modelled as the analog blocks are specified: at ref + 3 steps the
// eight taps are sampled (taps k-3..k high), and the TDC reads the floor of the time to tap k+1 as a
// thermometer code of up to 16 ones.
//
// Cases: lock from a phase and frequency offset at three (G, ntap, Kp, Ki) sets spanning the corners
// (coefficients from model/coeffs.py for the RTL's latency), then a reference phase step of one tap (T/8)
// compared with the linear loop of model/coeffs.py (the same equations in real numbers); the readings given
// out (sector, count, fb sample) one edge after the reference edge; the fb sample held constant (the DCO at
// N*f_ref) so that lock_det's frequency check passes.
// Prints one PASS or FAIL line per check and "DONE checks = N" at the end.
`timescale 1ps/1ps
module tb_pipra_core;
    logic               ckr = 1'b0, rst_n = 1'b1;
    logic [7:0]         sec = 8'b0000_1111;
    logic [15:0]        tdc = '0;
    logic               elq = 1'b1;
    logic [2:0]         rd_k;
    logic [4:0]         rd_t;
    logic               rd_err, rd_elq;
    logic signed [11:0] e;
    logic [7:0]         ntap = 8'd61;
    logic [11:0]        kp = '0;
    logic [15:0]        ki = '0;
    logic [13:0]        u_preset = '0;
    logic               preset = 1'b0, hold = 1'b0, acc_step = 1'b0, ld_en = 1'b1;
    logic signed [7:0]  u_offset = '0;
    logic signed [14:0] acc_delta = '0;
    logic [5:0]         fine;
    logic [15:0]        u_out;
    logic               locked, lol;

    pipra_core dut (.*);

    always #2000 ckr = ~ckr;              // 250 MHz; ckr falls at each reference rising edge

    int checks = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (ok) $display("PASS pipra_core: %s", what);
        else    $display("FAIL pipra_core: %s", what);
    endtask

    function automatic real fabs(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // Detector model: sec and tdc for a phase lead (steps), ntap nt.
    int det_k, det_tp, rd_bad;                        // the last reading applied; readings given out wrong
    task automatic detect(input real lead, input real nt);
        real p, phi, tr;
        int k, tp;
        p = 8.0 * nt;
        phi = lead + 3.0;                               // tap 0 rise to ref_sd
        phi = phi - p * $floor(phi / p);
        k = int'($floor(phi / nt));
        if (k > 7) k = 7;
        tr = (k + 1) * nt - phi;
        tp = int'($floor(tr));
        if (tp > 16) tp = 16;
        sec = '0;
        for (int i = 0; i < 4; i++) sec[(k - i + 8) % 8] = 1'b1;
        tdc = '0;
        for (int i = 0; i < tp; i++) tdc[i] = 1'b1;
        det_k = k; det_tp = tp;
    endtask

    real lead, lead_hist[$];
    int  e_hist[$], fine_hist[$];
    bit  locked_hist[$], lol_hist[$];

    // One reference period: inputs at the reference edge, code at ckr, DCO phase over the period.
    task automatic period(input real g, input real c0, input real nt);
        int f0, f1;
        @(negedge ckr);
        detect(lead, nt);
        f0 = int'(fine);
        @(posedge ckr); #1;
        f1 = int'(fine);
        if (int'(rd_k) != det_k || int'(rd_t) != det_tp || rd_err || rd_elq != elq) rd_bad++;
        lead_hist.push_back(lead);
        e_hist.push_back(int'(e));
        fine_hist.push_back(f1);
        locked_hist.push_back(locked);
        lol_hist.push_back(lol);
        lead = lead + g * ((c0 - f0) + (c0 - f1)) / 2.0;
    endtask

    task automatic reset();
        @(negedge ckr);
        rst_n = 1'b0;
        #100 rst_n = 1'b1;
    endtask

    // Lock from a phase offset lead0 and a frequency offset (preset u0 against c0).
    task automatic lock_case(input string name, input real g, input int kpc, input int kic,
                             input int ntc, input real c0, input real u0, input real lead0,
                             output int lock_cycle);
        int n_cycles = 300;
        real nt, mean_f, mean_l, max_e, max_l;
        bit ok_outputs;
        nt = real'(ntc) / 8.0;
        kp = 12'(kpc); ki = 16'(kic); ntap = 8'(ntc);
        lead_hist.delete(); e_hist.delete(); fine_hist.delete(); locked_hist.delete(); lol_hist.delete();
        rd_bad = 0;
        reset();
        lead = lead0;
        u_preset = 14'(int'(u0 * 256.0));
        preset = 1'b1;
        repeat (2) period(g, c0, nt);
        preset = 1'b0;
        lead_hist.delete(); e_hist.delete(); fine_hist.delete(); locked_hist.delete(); lol_hist.delete();
        for (int n = 0; n < n_cycles; n++) period(g, c0, nt);
        lock_cycle = -1;
        foreach (locked_hist[n]) if (locked_hist[n] && lock_cycle < 0) lock_cycle = n;
        mean_f = 0.0; mean_l = 0.0; max_e = 0.0; max_l = 0.0;
        for (int n = n_cycles - 100; n < n_cycles; n++) begin
            mean_f += fine_hist[n] / 100.0;
            mean_l += lead_hist[n] / 100.0;
            if (fabs(e_hist[n] / 8.0) > max_e) max_e = fabs(e_hist[n] / 8.0);
            if (fabs(lead_hist[n]) > max_l) max_l = fabs(lead_hist[n]);
        end
        $display("%s: G = %.4f, kp = %0d, ki = %0d, ntap = %.3f, c0 = %.2f, preset %.2f, lead0 = %.1f steps",
                 name, g, kpc, kic, nt, c0, u0, lead0);
        $display("%s: lock_cycle = %0d", name, lock_cycle);
        $display("%s: e_max_last100 = %.3f", name, max_e);
        $display("%s: lead_max_last100 = %.3f", name, max_l);
        $display("%s: lead_mean_last100 = %.3f", name, mean_l);
        $display("%s: fine_mean_last100 = %.3f", name, mean_f);
        check(lock_cycle >= 15 && lock_cycle < 150 && locked_hist[n_cycles - 1] && !lol_hist[n_cycles - 1],
              $sformatf("%s: locks from %.1f steps and %.2f LSB off within 150 cycles (cycle %0d), no lol",
                        name, lead0, c0 - u0, lock_cycle));
        check(max_e <= 2.0 && max_l <= 2.0,
              $sformatf("%s: over the last 100 cycles |e| <= 2 (%.3f) and |true phase| <= 2 steps (%.3f)",
                        name, max_e, max_l));
        check(fabs(mean_l) <= 0.5,
              $sformatf("%s: mean phase error over the last 100 cycles within 1/2 step (%.3f)", name, mean_l));
        check(fabs(mean_f - c0) <= 0.05,
              $sformatf("%s: mean fine code over the last 100 cycles is c0 = %.2f within 0.05 (%.3f)",
                        name, c0, mean_f));
        ok_outputs = (rd_bad == 0);
        check(ok_outputs, $sformatf("%s: the readings given out (sector, count, fb sample) are the last reference edge's (%0d wrong)", name, rd_bad));
    endtask

    initial begin
        int lc;
        real nt, g, c0, rms, step, th, acc, ep, up, u2, u, kpv, kiv;
        real th_lin[$], th_lin0[$], rms0;

        reset();
        #1;
        check(!locked && !lol && fine == 6'd32, "reset: not locked, fine 32");

        // KDCO 2 MHz/LSB, step 5.5 ps at 3.0 GHz (G 0.4848, ntap 7.58 -> 7.625)
        lock_case("tt", 0.484848, 89, 718, 61, 37.3, 35.0, 12.0, lc);
        // KDCO 4 MHz/LSB, step 4 ps (G 1.333, ntap 10.42 -> 10.375)
        lock_case("fast", 1.333333, 32, 261, 83, 20.7, 24.0, -25.0, lc);
        // KDCO 1 MHz/LSB, step 7 ps (G 0.1905, ntap 5.95 -> 6.0)
        lock_case("slow", 0.190476, 227, 1826, 48, 44.6, 40.0, 15.0, lc);

        // Phase step of one tap (T/8 = ntap steps) after lock, against the linear loop.
        g = 0.484848; c0 = 37.3; nt = 7.625;
        lock_case("step", g, 89, 718, 61, c0, 35.0, 5.0, lc);
        lead_hist.delete(); e_hist.delete(); fine_hist.delete(); locked_hist.delete(); lol_hist.delete();
        step = -nt;                                    // reference later by one tap: the DCO leads by ntap
        lead = lead - step;
        for (int n = 0; n < 64; n++) period(g, c0, nt);
        // The linear loop of model/coeffs.py (simulate, with the RTL's latency): e = theta - ref from rest,
        // the reference at `step` from edge 0; its phase error theta - ref is what `lead` is here; the code
        // answering edge n is in force from 1.5 to 2.5 periods after it (u2 = u[n-2], up = u[n-1]).
        kpv = 89.0 / 256.0; kiv = 718.0 / 65536.0;
        th = 0.0; acc = 0.0; ep = 0.0; up = 0.0; u2 = 0.0;
        for (int n = 0; n < 64; n++) begin
            th_lin.push_back(th - step);
            acc = acc + kiv * ((th - step) + ep) / 2.0;
            u = acc + kpv * (th - step);
            ep = th - step;
            th = th - g * (u2 + up) / 2.0;
            u2 = up;
            up = u;
        end
        // the same loop without the input register's period (the first cut's latency), to show which the RTL has
        th = 0.0; acc = 0.0; ep = 0.0; up = 0.0;
        for (int n = 0; n < 64; n++) begin
            th_lin0.push_back(th - step);
            acc = acc + kiv * ((th - step) + ep) / 2.0;
            u = acc + kpv * (th - step);
            ep = th - step;
            th = th - g * (up + u) / 2.0;
            up = u;
        end
        rms = 0.0; rms0 = 0.0;
        for (int n = 0; n < 64; n++) begin
            rms += (lead_hist[n] - th_lin[n]) ** 2 / 64.0;
            rms0 += (lead_hist[n] - th_lin0[n]) ** 2 / 64.0;
        end
        rms = $sqrt(rms); rms0 = $sqrt(rms0);
        $display("step: step_err_pct = %.2f (against the loop without the extra period: %.2f)", 100.0 * rms / fabs(step),
                 100.0 * rms0 / fabs(step));
        check(rms < rms0, $sformatf("the RTL's step response is nearer the loop with the input register's period (%.2f %%) than without it (%.2f %%)",
                                   100.0 * rms / fabs(step), 100.0 * rms0 / fabs(step)));
        check(rms / fabs(step) < 0.2,
              $sformatf("step of one tap: RMS difference from the linear loop over 64 cycles %.1f %% of the step (< 20 %%)",
                        100.0 * rms / fabs(step)));
        check(!lol_hist[63] && locked_hist[63], "step of one tap: no lol, still locked");

        $display("DONE checks = %0d", checks);
        $finish;
    end
endmodule
