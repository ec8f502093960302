// Bench of ntap_cal: the least-squares NTAP and ramp slopes against the same fit computed here in real
// numbers: docs/logic.md's general formulas (CAL, step 2) on the grid n = 0 .. 32, not the module's centred one.
// Readings: two ramps of 33, each a phase falling at a constant rate (steps a cycle) from a start phase;
// the reading is the sector k = the last tap risen before the decision instant and t' = the floor of the
// time to the next tap in steps, capped at 16 (pd_decode.sv's decode).
// Checks: over ntap 5.0 .. 14.5, several rate pairs and start phases: ntap_f within its truncation of the
// fit (0 .. 2^-16 step low), ntap the Q5.3 rounding (within 1/16 + 2^-16 step), sn_0, sn_1 within ntap_f's
// truncation times the ramp's sector slope of 2^16*Smm*s_g, done at SOLVE_CYCLES edges after the last
// reading, ok where the fit is determined and in the window; the share within 2 % of the true ntap is
// printed (a figure: the floor's information limit, not a property of the logic). The fraction that
// tap-to-tap counts lose (S-5); the resonant ramp (a whole tap a cycle: every reading the same phase) gives
// ok = 0 and no division by zero; an invalid sector and a sector change of 4 give ok = 0; the window's bounds
// exactly (readings without floor error at ntap 4.0 and 15.0 are in, at 3.5 and 15.5 out); readings without
// take, beyond 33 a ramp, or of the second ramp before the first has its 33 are not counted; clear, also
// during a solve; reset mid-count. gain_cal's operands and DEN's write (random every cycle while done, else 0):
// the adder's output is their sum, ntap_f, sn1 and ok hold, and sn0 holds or takes the sum.
// Prints one PASS or FAIL line per check and "DONE checks = N" at the end.
`timescale 1ps/1ps
module tb_ntap_cal;
    localparam int  M   = 33;
    localparam real SMM = 2992.0;                         // sum of (n - 16)^2 over the 33 readings

    logic              ckr = 1'b0, rst_n = 1'b1;
    logic              clear = 1'b0, take = 1'b0, ramp = 1'b0, rd_err = 1'b0;
    logic [2:0]        rd_k = '0;
    logic [4:0]        rd_t = '0;
    logic [7:0]        ntap;
    logic [20:0]       ntap_f;
    logic signed [43:0] sn0, sn1;
    logic              done, ok;
    logic [39:0]       ad_a = '0, ad_b = '0, ad_s;
    logic              ad_c = 1'b0, ad_i = 1'b0, ad_w = 1'b0;
    logic [33:0]       ad_y;

    ntap_cal dut (.*);

    always #2000 ckr = ~ckr;

    int checks = 0;
    task automatic check(input bit good, input string what);
        checks++;
        if (good) $display("PASS ntap_cal: %s", what);
        else      $display("FAIL ntap_cal: %s", what);
    endtask

    function automatic real absr(input real x);
        return x < 0 ? -x : x;
    endfunction

    // Readings
    int  kk[2][M], tt[2][M];                              // the readings fed, per ramp
    int  edge_last, edge_done;                            // edge counts: last reading taken, done seen
    int  edges = 0;
    always @(posedge ckr) edges <= edges + 1;

    // gain_cal's operands: random each cycle; while done the sum is theirs and the results stay
    int          lent = 0, lent_bad = 0, held = 0, held_bad = 0;
    logic [20:0] nf_d;
    logic [43:0] s0_d, s1_d;
    logic        ok_d, w_d, done_d = 1'b0;
    logic [36:0] s_d;
    always @(negedge ckr) begin
        ad_a = done ? 40'({$urandom, $urandom}) : '0;
        ad_b = done ? 40'({$urandom, $urandom}) : '0;
        ad_i = done && 1'($urandom);
        ad_c = done && 1'($urandom);
        ad_w = done && 1'($urandom);
        #1;
        if (done) begin
            lent++;
            if (ad_s != ad_a + (ad_i ? ~ad_b : ad_b) + 40'(ad_c)) lent_bad++;
        end
    end
    always @(posedge ckr) begin
        if (done && done_d && !clear && rst_n) begin
            held++;
            if (ntap_f != nf_d || sn0 != (w_d ? 44'(signed'(s_d)) : s0_d) || sn1 != s1_d || ok != ok_d
                || ad_y != sn0[33:0]) held_bad++;
        end
        done_d <= done; nf_d <= ntap_f; s0_d <= sn0; s1_d <= sn1; ok_d <= ok; w_d <= ad_w; s_d <= ad_s[36:0];
    end

    // One reading: presented after a falling edge, taken at the next rising edge.
    task automatic reading(input int k, input int t, input bit r, input bit tk = 1'b1, input bit er = 1'b0);
        @(negedge ckr);
        rd_k   = 3'(k);
        rd_t   = 5'(t);
        ramp   = r;
        take   = tk;
        rd_err = er;
        @(posedge ckr); #1;
        take   = 1'b0;
        rd_err = 1'b0;
    endtask

    task automatic do_clear();
        @(negedge ckr);
        clear = 1'b1;
        @(posedge ckr); #1;
        clear = 1'b0;
    endtask

    // The decode of a phase psi (decision instant against tap 0's rise, steps).
    task automatic decode(input real psi, input real nt, output int k, output int t);
        real p = 8.0 * nt;
        real pw = psi - p * $floor(psi / p);
        k = int'($floor(pw / nt));
        if (k > 7) k = 7;
        t = int'($floor(real'(k + 1) * nt - pw));
        if (t > 16) t = 16;
    endtask

    // Two ramps: ramp g's reading n at psi0_g - rate_g*n.
    task automatic make(input real nt, input real psi0, input real r0, input real psi1, input real r1);
        for (int n = 0; n < M; n++) begin
            decode(psi0 - r0 * n, nt, kk[0][n], tt[0][n]);
            decode(psi1 - r1 * n, nt, kk[1][n], tt[1][n]);
        end
    endtask

    // Feed both ramps (clear first); wait for done or 400 edges.
    task automatic feed();
        do_clear();
        for (int g = 0; g < 2; g++)
            for (int n = 0; n < M; n++) reading(kk[g][n], tt[g][n], 1'(g));
        edge_last = edges - 1;                            // the edge that took the last reading
        edge_done = -1;
        for (int i = 0; i < 400 && !done; i++) begin @(posedge ckr); #1; end
        if (done) edge_done = edges - 1;
    endtask

    // The fit in real numbers (docs/logic.md, CAL, step 2; n = 0 .. 32)
    real ls_nt, ls_s[2], ls_bk[2], ls_q;                  // ntap, slopes, sector slopes, sum of SKK~
    task automatic fit();
        real sn = 0, snn = 0, d, num = 0, den = 0;
        real sk[2], st[2], snk[2], snt[2], skk[2], skt[2];
        for (int n = 0; n < M; n++) begin sn += n; snn += n * n; end
        d = M * snn - sn * sn;
        for (int g = 0; g < 2; g++) begin
            int kun = 0;
            sk[g] = 0; st[g] = 0; snk[g] = 0; snt[g] = 0; skk[g] = 0; skt[g] = 0;
            for (int n = 0; n < M; n++) begin
                real K, T;
                if (n > 0) begin
                    int dk = kk[g][n] - kk[g][n - 1];
                    if (dk > 3) dk -= 8;
                    if (dk < -4) dk += 8;
                    kun += dk;
                end
                K = kun + 1;                              // the unwrapped sector + 1
                T = tt[g][n];
                sk[g] += K; st[g] += T; snk[g] += n * K; snt[g] += n * T; skk[g] += K * K; skt[g] += K * T;
            end
            den += skk[g] - (snn * sk[g] * sk[g] - sn * (2.0 * sk[g] * snk[g]) + M * snk[g] * snk[g]) / d;
            num += skt[g] - (snn * sk[g] * st[g] - sn * (sk[g] * snt[g] + st[g] * snk[g]) + M * snk[g] * snt[g]) / d;
        end
        ls_q  = den;
        ls_nt = (den > 0) ? num / den : 0.0;
        for (int g = 0; g < 2; g++) begin
            real bt = (M * snt[g] - sn * st[g]) / d;
            ls_bk[g] = (M * snk[g] - sn * sk[g]) / d;
            ls_s[g]  = bt - ls_nt * ls_bk[g];
        end
    endtask

    // The module's results against the fit: 1 when all agree within the fixed point's bounds.
    function automatic bit agrees();
        real nf = real'(ntap_f) / 65536.0;
        bit  a  = 1'b1;
        a &= (nf <= ls_nt + 1e-9) && (nf >= ls_nt - 1.0 / 65536.0 - 1e-9);
        a &= absr(real'(ntap) / 8.0 - ls_nt) <= 1.0 / 16.0 + 1.0 / 65536.0 + 1e-9;
        a &= absr(real'(sn0) / (65536.0 * SMM) - ls_s[0]) <= absr(ls_bk[0]) / 65536.0 + 1e-9;
        a &= absr(real'(sn1) / (65536.0 * SMM) - ls_s[1]) <= absr(ls_bk[1]) / 65536.0 + 1e-9;
        return a;
    endfunction

    real nts[6]   = '{5.0, 5.95, 7.2, 8.3, 11.0, 14.5};
    real gs[5]    = '{0.4, 0.62, 0.75, 1.03, 1.4};        // steps a cycle a LSB: rates G*(8 - r), -G*(8 + r)
    real rs[3]    = '{0.0, 0.1, 0.5};

    initial begin
        string s;
        automatic int n2 = 0, nall = 0;
        @(negedge ckr); rst_n = 1'b0;
        @(negedge ckr); rst_n = 1'b1;
        check(!done && !ok, "reset: done = 0, ok = 0");

        // 1. The sweep.
        foreach (nts[i]) begin
            automatic int  bad_eq = 0, bad_t = 0, bad_ok = 0, npts = 0;
            automatic string lst = "";
            foreach (gs[gi]) foreach (rs[ri]) for (int p = 0; p < 2; p++) begin
                automatic real nt = nts[i], ph = 0.37 + 13.1 * p + 2.9 * gi;
                automatic real r0 = gs[gi] * (8.0 - rs[ri]), r1 = -gs[gi] * (8.0 + rs[ri]);
                bit  okx;
                make(nt, ph, r0, ph - 34.0 * r0, r1);
                feed();
                fit();
                npts++; nall++;
                okx = (ls_q >= 0.5) && ls_nt * 8.0 >= 31.5 && ls_nt * 8.0 < 120.5;
                if (!(done && agrees())) begin
                    bad_eq++;
                    lst = {lst, $sformatf("\n  G %.2f r %.1f phase %0d: ntap_f %.6f ntap %.3f sn %.5f %.5f, fit %.6f %.5f %.5f (SKK~ %.3f)",
                           gs[gi], rs[ri], p, real'(ntap_f) / 65536.0, real'(ntap) / 8.0,
                           real'(sn0) / (65536.0 * SMM), real'(sn1) / (65536.0 * SMM), ls_nt, ls_s[0], ls_s[1], ls_q)};
                end
                if (edge_done - edge_last != dut.SOLVE_CYCLES) bad_t++;
                // ok where the fit is determined and in the window (the rounding's half-LSB edge excepted)
                if (ok != okx && absr(ls_nt * 8.0 - 31.5) > 0.01 && absr(ls_nt * 8.0 - 120.5) > 0.01) bad_ok++;
                if (absr(real'(ntap) / 8.0 / nt - 1.0) <= 0.02) n2++;
            end
            check(bad_eq == 0, $sformatf("ntap %.2f steps: ntap_f, ntap, sn_0, sn_1 agree with the fit at %0d of %0d points%s",
                                         nts[i], npts - bad_eq, npts, lst));
            check(bad_t == 0 && bad_ok == 0,
                  $sformatf("ntap %.2f steps: done %0d edges after the last reading at %0d of %0d points, ok as the fit's conditioning and window at %0d",
                            nts[i], dut.SOLVE_CYCLES, npts - bad_t, npts, npts - bad_ok));
        end
        $display("ntap_cal figure: ntap within 2 %% of the true tap interval at %0d of %0d sweep points (%.1f %%)",
                 n2, nall, 100.0 * n2 / nall);

        // 2. S-5: 5.95 steps. A tap-to-tap count reads floor(5.95) = 5 every time; the fit keeps the fraction.
        make(5.95, 3.3, 0.75 * 7.9, 3.3 - 34.0 * 0.75 * 7.9, -0.75 * 8.1);
        feed();
        check(done && ok && (ntap % 8 != 0) && (real'(ntap) / 8.0 > 5.5),
              $sformatf("5.95 steps: ntap %.3f has fractional bits, not the tap-to-tap count 5 (S-5)", real'(ntap) / 8.0));

        // 3. Resonance: a whole tap a cycle in both ramps, every reading of a ramp at one phase.
        make(8.0, 5.3, 8.0, 2.1, -8.0);
        feed();
        fit();
        check(done && !ok && ntap_f == 0 && ls_q == 0.0,
              $sformatf("resonant ramps (8.0 steps, 8 steps a cycle): SKK~ %.3f, ok = %0d, ntap_f %0d (no division)",
                        ls_q, ok, ntap_f));

        // 4. An invalid sector in the second ramp; a sector change of 4 in the first.
        make(8.3, 3.0, 6.0, 3.0 - 204.0, -6.0);
        do_clear();
        for (int g = 0; g < 2; g++) for (int n = 0; n < M; n++) reading(kk[g][n], tt[g][n], 1'(g), 1'b1, g == 1 && n == 20);
        for (int i = 0; i < 200 && !done; i++) begin @(posedge ckr); #1; end
        check(done && !ok, "an invalid sector reading in the second ramp: ok = 0");
        do_clear();
        for (int g = 0; g < 2; g++) for (int n = 0; n < M; n++)
            reading((g == 0 && n >= 10) ? kk[g][n] + 4 : kk[g][n], tt[g][n], 1'(g));
        for (int i = 0; i < 200 && !done; i++) begin @(posedge ckr); #1; end
        check(done && !ok, "a sector change of 4 between two readings of the first ramp: ok = 0");

        // 5. The window's bounds exactly: readings without floor error, t = nt*K + c - n, K = floor(n/nt),
        // at whole ntap (a fit of exactly nt); two ramps at a and b steps with the same K fit (a + b)/2.
        begin
            automatic int  na[4]  = '{4, 4, 15, 15};
            automatic int  nb[4]  = '{4, 3, 15, 16};
            automatic bit  okx[4] = '{1'b1, 1'b0, 1'b1, 1'b0};
            for (int c = 0; c < 4; c++) begin
                for (int n = 0; n < M; n++) begin
                    kk[0][n] = (n / na[c]) % 8;  tt[0][n] = na[c] * (n / na[c]) + na[c] - n;
                    kk[1][n] = (n / nb[c]) % 8;  tt[1][n] = nb[c] * (n / nb[c]) + nb[c] - n;
                end
                feed();
                fit();
                check(done && ok == okx[c] && agrees(),
                      $sformatf("exact readings at %0d and %0d steps: fit %.4f, ntap %.3f, ok = %0d (expected %0d)",
                                na[c], nb[c], ls_nt, real'(ntap) / 8.0, ok, okx[c]));
            end
        end

        // 6. Readings without take and beyond 33 a ramp are not counted.
        make(11.0, 7.7, 9.0, 7.7 - 306.0, -9.5);
        feed();
        begin
            automatic logic [20:0] f1 = ntap_f;
            automatic logic signed [43:0] a1 = sn0, b1 = sn1;
            do_clear();
            for (int g = 0; g < 2; g++) begin
                for (int n = 0; n < M; n++) begin
                    if (n % 4 == 1) reading((n * 3) % 8, 16 - n % 16, 1'(g), 1'b0);
                    reading(kk[g][n], tt[g][n], 1'(g));
                end
                if (g == 0) for (int n = 0; n < 5; n++) reading(n, 2 * n, 1'b0);
            end
            for (int i = 0; i < 200 && !done; i++) begin @(posedge ckr); #1; end
            check(done && ntap_f == f1 && sn0 == a1 && sn1 == b1,
                  "untaken readings and 5 more after the first ramp's 33: the same ntap_f, sn_0, sn_1");
            // the second ramp's sums reuse the first's registers: its readings count only after the first's 33
            do_clear();
            for (int n = 0; n < M; n++) begin
                reading(kk[0][n], tt[0][n], 1'b0);
                if (n == 9) for (int j = 0; j < 4; j++) reading((j * 5) % 8, 3 + j, 1'b1);
            end
            for (int n = 0; n < M; n++) reading(kk[1][n], tt[1][n], 1'b1);
            edge_last = edges - 1;
            for (int i = 0; i < 200 && !done; i++) begin @(posedge ckr); #1; end
            check(done && edges - 1 - edge_last == dut.SOLVE_CYCLES && ntap_f == f1 && sn0 == a1 && sn1 == b1,
                  "second-ramp readings before the first ramp's 33 are not counted: the same results, done on time");
            // clear during the solve: the next two ramps are solved afresh
            do_clear();
            for (int g = 0; g < 2; g++) for (int n = 0; n < M; n++) reading(kk[g][n], tt[g][n], 1'(g));
            repeat (60) @(posedge ckr);
            make(8.3, 3.0, 6.0, 3.0 - 204.0, -6.0);
            feed();
            fit();
            check(done && edge_done - edge_last == dut.SOLVE_CYCLES && agrees(),
                  $sformatf("clear 60 cycles into a solve, then two ramps at 8.3 steps: ntap %.3f, fit %.4f, done on time",
                            real'(ntap) / 8.0, ls_nt));
        end

        // 7. done holds; clear forgets.
        repeat (20) @(posedge ckr); #1;
        check(done, "done holds 20 cycles after the solve");
        do_clear();
        check(!done && !ok, "clear: done = 0, ok = 0");

        // 8. Reset mid-count: the count restarts.
        for (int n = 0; n < M; n++) reading(kk[0][n], tt[0][n], 1'b0);
        for (int n = 0; n < 20; n++) reading(kk[1][n], tt[1][n], 1'b1);
        @(negedge ckr); rst_n = 1'b0;
        @(negedge ckr); rst_n = 1'b1;
        for (int n = 20; n < M; n++) reading(kk[1][n], tt[1][n], 1'b1);
        repeat (200) @(posedge ckr); #1;
        check(!done, "reset after 53 readings, 13 more: done = 0 (the count restarted)");

        check(lent > 0 && lent_bad == 0 && held > 0 && held_bad == 0,
              $sformatf("while done: the adder adds gain_cal's operands (%0d wrong of %0d cycles), ntap_f, sn1, ok hold, sn0 holds or takes the sum (%0d wrong of %0d)",
                        lent_bad, lent, held_bad, held));
        $display("DONE checks = %0d", checks);
        $finish;
    end
endmodule
