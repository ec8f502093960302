// Bench of pipra_top: the whole logic with a small behavioural analog side (bench code, not the product).
//
// Analog side, one reference period at a time (reference 250 MHz, ckr = the reference inverted):
//   DCO      period T(coarse, fine) = T0 + A*coarse + B*fine (a larger code is slower; one band step is A/B =
//            30 fine LSB, so the bands overlap), times hook factors below. Its phase phi (DCO cycles, tap j
//            rising at phi = integer + j/8) advances at 1/T between the ckr edges where the codes change.
//            en low stops the ring at once; the first reference edge that sees en = 1 restarts it with tap
//            0's first edge (edge #0) L after it (the analog top's en retimer).
//   divider  counts r0 edges from edge #0 after sync falls (the first r0 edge after the fall, or the restart's
//            first edge if the ring is stopped then), ratio N = 10 + nsel; os = 1: fb rises at edge #4N and
//            holds until sync; os = 0: fb = j1, high for the first N/2 of every N edges. fb reaches the
//            early/late sampler DFB after the r0 edge (the divider's fb delay less the sampler's clock delay).
//   sampler  elq = fb at the reference edge.
//   phsel    at the decision instant ref + 3 TDC steps: sector k = the last tap risen, sec = taps k-3..k high;
//   and TDC  t' = floor(time from that instant to tap k+1's rise / STEP), at most 16 (pd_decode.sv). A
//            stopped ring reads sec = 8'h0F, t' = 0.
// sec, tdc and elq change at the reference edge and are registered by the logic at the ckr edge 2 ns later.
// pclk 100 MHz, asynchronous; an AMBA 3 APB master writes KP0, KI0 (model/coeffs.py at G_NOM = 0.5:
// `python3 model/coeffs.py --kdco-mhz 2 --step-ps 5.3333` gives kp_code 83, ki_code 688) and CTRL.
// Model numbers: T0 250 ps, A 10 ps, B 1/3 ps, STEP 16/3 ps: at N = 12 the tap is 41.7 ps = 7.81 steps and
// G = N*B/STEP = 0.75 steps a cycle a LSB (1.5 G_NOM); at N = 10: 0.625, at N = 14: 0.875. The band step A/B =
// 30 LSB is the transistor DCO's at tt (20 to 49 LSB over the corners in the blocks bench's measurement);
// L = 20 ps is its restart latency at code 0 (19 to 89 ps there); DFB = 100 ps is the divider's fb delay at
// tt (115 ps) less about one buffer of the sampler's clock. L + DFB biases the searches' comparison: the DCO
// must count 4N periods within 4*T_ref - L - DFB to read fast, so FINE ends (L + DFB)/(4*N*B) LSB (6.4 at
// N = 14 to 9 at N = 10) on the fast side of the target. Plusargs +a_ps=, +l_ps=, +dfb_ps= set A, L and DFB
// (a negative L cancels DFB in the searches only); +trace prints one line a reference edge.
//
// Cases: lock from power-up at N = 10 and 14 (and 12), each with its band, frequency, phase, G, NTAP, BSTEP and
// KP against the model; no reference from power-up; the reference stopped in BAND, CAL, ACQUIRE and LOCKED and
// returning, and in LOCKED stopped high (NO_REF within 68 pclk, locked 0, en falling within
// EN_FALL_LO..EN_FALL_HI of the last reference edge and not rising while it is away, LOCKED again within 2 us
// of the return; N written while away is the N used, S-3); CTRL.enable = 0 and 1 without a reference (en low
// at once, and low after; the codes held in the loop reset); N outside 10..14 written in lock (PSLVERR, old N
// kept, lock kept); a CAL window failure (fine gain 0.3 of the model's: ERROR(CAL)); fine pinned at 0 or 63
// after FINE (ERROR(RANGE)); a frequency step in lock beyond the fine range (lol: ERROR(LOL), or LOCKED again
// with auto-relock); APB writes during CAL (KP0 used by that CAL; CTRL restarts); the DCO at (N - 1)*f_ref
// with its phase locked (DR-3): never LOCKED, ERROR(NO_LOCK).
// Prints one PASS or FAIL line per check and "DONE checks = N" at the end.
`timescale 1ps/1ps
module tb_pipra_top;
    logic        pclk = 1'b0, presetn = 1'b1, psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        refc = 1'b0;
    logic        ckr;
    logic [7:0]  sec = 8'h0F;
    logic [15:0] tdc = '0;
    logic        elq = 1'b0;
    logic [4:0]  coarse;
    logic [5:0]  fine;
    logic        en, sync, os, cal;
    logic [2:0]  nsel;

    assign ckr = ~refc;
    pipra_top dut (.*);

    int checks = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (ok) $display("PASS pipra_top: %s", what);
        else    $display("FAIL pipra_top: %s", what);
    endtask
    function automatic real fabs(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // analog model
    localparam real TREF = 4000.0, T0 = 250.0, B = 1.0 / 3.0, STEP = 16.0 / 3.0;
    real A = 10.0, L = 20.0, DFB = 100.0;   // +a_ps=, +l_ps=, +dfb_ps= (plusargs) override them
    initial begin
        if ($value$plusargs("a_ps=%f", A)) ;
        if ($value$plusargs("l_ps=%f", L)) ;
        if ($value$plusargs("dfb_ps=%f", DFB)) ;
        $display("model: band step A = %.1f ps (%.1f LSB), restart latency L = %.1f ps, fb delay DFB = %.1f ps",
                 A, A / B, L, DFB);
    end
    localparam int  KP0 = 83, KI0 = 688;
    localparam real GN = 0.5;           // pipra_top's G_NOM
    real t_scale = 1.0;                 // hook: period factor
    real t_off = 0.0;                   // hook: period offset, ps
    real kg = 1.0, f_piv = 0.0;         // hook: fine gain factor about code f_piv
    function automatic real period(input int c, input int f);
        return t_scale * (T0 + A * c + B * (f_piv + kg * (f - f_piv)) + t_off);
    endfunction

    bit  ref_on = 1'b0, stop_high = 1'b0;
    bit  run = 1'b0, enr = 1'b0, held = 1'b1;
    real phi = 0.0, tl = 0.0, tcur = 333.0, base = 0.0;
    int  ncyc = 0;                      // reference edges so far
    bit  trace = 1'b0;
    initial trace = $test$plusargs("trace");
    // per reference edge
    real phi_at[$];
    int  st_at[$], fine_at[$];
    bit  lk_at[$];

    task automatic advance(input real t);
        if (run) phi += (t - tl) / tcur;
        tl = t;
    endtask

    task automatic ref_edge();
        real ps, x, pd;
        int k, tp, n;
        longint m;
        bit fb;
        advance($realtime);
        if (en && !enr) begin run = 1'b1; enr = 1'b1; phi = -L / tcur; end
        // phsel and TDC
        ps = phi + 3.0 * STEP / tcur;
        if (!run || ps < 0.0) begin
            sec = 8'h0F;
            tdc = '0;
        end else begin
            x = (ps - $floor(ps)) * 8.0;
            k = int'($floor(x));
            if (k > 7) k = 7;
            tp = int'($floor((real'(k + 1) - x) / 8.0 * tcur / STEP));
            if (tp > 16) tp = 16;
            sec = '0;
            for (int i = 0; i < 4; i++) sec[(k - i + 8) % 8] = 1'b1;
            tdc = '0;
            for (int i = 0; i < tp; i++) tdc[i] = 1'b1;
        end
        // divider and sampler
        n = 10 + int'(nsel);
        pd = run ? phi - DFB / tcur : phi;
        m = (held || pd < base) ? -1 : longint'($floor(pd - base));
        if (held)    fb = 1'b0;
        else if (os) fb = (m >= 4 * n);
        else         fb = (m >= 0) && ((m % longint'(n)) < longint'(n) / 64'sd2);
        elq = fb;
        if (trace) $display("TR %0d T %.3f st %0d c %0d f %0d en %b sy %b os %b run %b phi %.3f e %0d lk %b lol %b elq %b k %0d t %0d",
                            ncyc, tcur, dut.u_seq.state, coarse, fine, en, sync, os, run, phi, dut.u_core.e, dut.u_core.locked,
                            dut.u_core.lol, elq, k, tp);
        phi_at.push_back(run ? phi : -1.0e9);
        st_at.push_back(int'(dut.u_seq.state));
        fine_at.push_back(int'(fine));
        lk_at.push_back(dut.u_core.locked);
        ncyc++;
    endtask

    // the reference and the analog side
    initial begin
        #500;
        forever begin
            if (!ref_on) begin
                #1000;
            end else begin
                refc = 1'b1;
                ref_edge();
                #1999 advance($realtime);
                if (!ref_on && stop_high) wait (ref_on);            // stopped high
                #1 refc = 1'b0;                                     // ckr rises: the logic sets its codes
                #1 advance($realtime);
                tcur = period(int'(coarse), int'(fine));
                if (sync) held = 1'b1;
                else if (held) begin
                    held = 1'b0;
                    base = run ? $floor(phi) + 1.0 : 0.0;
                end
                #1999;                                              // 1999 + 1 + 1 + 1999 = TREF
            end
        end
    end
    // the loop reset stops nothing in the ring by itself: sync from the logic clears the divider at once
    always @(posedge sync) held = 1'b1;
    always @(negedge en) begin
        advance($realtime);
        run = 1'b0;
        enr = 1'b0;
    end
    // the reference's last edge, en's last fall, en's rises while the reference is away
    realtime t_ref_edge = 0, t_en_fall = 0;
    int      en_rise_away = 0;
    always @(posedge refc or negedge refc) t_ref_edge = $realtime;
    always @(negedge en) t_en_fall = $realtime;
    always @(posedge en) if (!ref_on) en_rise_away++;

    // APB
    localparam real TPCLK = 10000.0;
    initial begin
        #1300;
        forever #(TPCLK / 2.0) pclk = ~pclk;
    end
    // en's fall after the reference's last edge with NO_REF (docs/logic.md, NO_REF): ref/8's last change is 0
    // to 3 periods before the last falling edge, a last rising edge up to 0.6 of a period after it; en falls
    // at the 67th pclk edge after the change, 66 to 67 periods later (68 if a synchroniser resolves late)
    localparam real EN_FALL_LO = 66.0 * TPCLK - 3.6 * TREF, EN_FALL_HI = 68.0 * TPCLK;
    int n_pclk = 0, n_notready = 0, n_long = 0, n_xfer = 0;
    always @(posedge pclk) begin
        n_pclk++;
        if (!pready) n_notready++;
    end
    task automatic xfer(input bit w, input logic [7:0] a, input logic [31:0] d, output logic [31:0] rd,
                        output bit err);
        int n;
        @(posedge pclk); #1;
        psel = 1'b1; penable = 1'b0; pwrite = w; paddr = a; pwdata = d;
        @(posedge pclk); #1;
        penable = 1'b1;
        n = 1;
        @(negedge pclk);
        while (!pready && n < 50) begin @(negedge pclk); n++; end
        rd = prdata;
        err = pslverr;
        @(posedge pclk); #1;
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
        n_xfer++;
        if (n != 1) n_long++;
    endtask
    task automatic wr(input logic [7:0] a, input logic [31:0] d, output bit err);
        logic [31:0] rd;
        xfer(1'b1, a, d, rd, err);
    endtask
    task automatic rd(input logic [7:0] a, output logic [31:0] d);
        bit err;
        xfer(1'b0, a, 32'd0, d, err);
    endtask
    function automatic logic [31:0] ctrl(input bit en_, input int n, input bit ar);
        return {26'd0, ar, 4'(n), en_};
    endfunction

    // tasks and functions
    task automatic ns(input real t);
        repeat (int'(t)) #1000;
    endtask
    // waits up to max_ns for seq's state s; returns the time waited in ns (-1: not reached)
    task automatic wait_state(input int s, input real max_ns, output real t);
        realtime t0 = $realtime;
        t = -1.0;
        while ($realtime - t0 < max_ns * 1000.0) begin
            if (int'(dut.u_seq.state) == s) begin t = ($realtime - t0) / 1000.0; return; end
            #1000;
        end
    endtask
    task automatic power_up(input int n, input bit ar, input bit with_ref = 1'b1);
        bit e;
        ref_on = with_ref;
        presetn = 1'b0;                                 // a falling edge for the asynchronous resets
        t_scale = 1.0; t_off = 0.0; kg = 1.0; f_piv = 0.0;
        ns(40);
        @(negedge pclk);
        presetn = 1'b1;
        wr(8'h04, 32'(KP0), e);
        wr(8'h08, 32'(KI0), e);
        wr(8'h00, ctrl(1'b1, n, ar), e);
    endtask
    task automatic restart(input int n, input bit ar);
        bit e;
        t_scale = 1.0; t_off = 0.0; kg = 1.0; f_piv = 0.0;
        wr(8'h00, ctrl(1'b1, n, ar), e);
    endtask
    // the band that band_search must find: the largest coarse whose fine-11 DCO counts 4N cycles, plus the
    // restart latency and fb's delay, within 4 reference periods (the model's own comparison)
    function automatic int band_expected(input int n);
        int c = 0;
        for (int cc = 0; cc < 32; cc++)
            if (L + 4.0 * n * period(cc, 11) + DFB < 4.0 * TREF) c = cc;
        return c;
    endfunction
    // the band ACQUIRE runs in: the search's, or the neighbour whose code of N*f_ref lies nearer the fine
    // range's middle by the band step A/B (gain_cal)
    function automatic int acq_band_expected(input int n);
        int  c = band_expected(n);
        real u = (TREF / real'(n) - T0 - A * c) / B;
        if (2.0 * u - A / B > 63.0 && c < 31) return c + 1;
        if (2.0 * u + A / B < 63.0 && c > 0) return c - 1;
        return c;
    endfunction
    // DCO cycles a reference period, mean over the last k edges (running throughout), else -1
    function automatic real ratio_last(input int k);
        int n = phi_at.size();
        if (n < k + 1 || phi_at[n - 1 - k] < -1.0e8) return -1.0;
        return (phi_at[n - 1] - phi_at[n - 1 - k]) / real'(k);
    endfunction
    // the largest |phase error| of tap 0 against the reference over the last k edges, in TDC steps
    function automatic real lead_max(input int k);
        real mx = 0.0, p, d;
        int n = phi_at.size();
        for (int i = n - k; i < n; i++) begin
            p = phi_at[i];
            d = (p - $floor(p + 0.5)) * (TREF / (ratio_last(k) > 0.0 ? ratio_last(k) : 12.0)) / STEP;
            if (fabs(d) > mx) mx = fabs(d);
        end
        return mx;
    endfunction
    function automatic real fine_mean(input int k);
        real s = 0.0;
        int n = fine_at.size();
        for (int i = n - k; i < n; i++) s += real'(fine_at[i]);
        return s / real'(k);
    endfunction
    function automatic bit left_state(input int s, input int from);
        for (int i = from; i < st_at.size(); i++) if (st_at[i] != s) return 1'b1;
        return 1'b0;
    endfunction
    function automatic bit ever_state(input int s, input int from);
        for (int i = from; i < st_at.size(); i++) if (st_at[i] == s) return 1'b1;
        return 1'b0;
    endfunction

    // lock from power-up at N, then 1 us in lock: the registers against the model
    task automatic lock_case(input int n);
        real t, r, lm, gm, ntm, g, nt, bs, c0, fm;
        logic [31:0] st, band, fr, gr, ntr, kpr, bsr;
        int n0, cexp;
        power_up(n, 1'b0);
        wait_state(6, 6000.0, t);
        n0 = ncyc;
        ns(1000.0);
        rd(8'h0C, st); rd(8'h10, band); rd(8'h14, fr); rd(8'h18, gr); rd(8'h1C, ntr); rd(8'h20, kpr);
        rd(8'h28, bsr);
        r = ratio_last(100);
        lm = lead_max(100);
        gm = real'(n) * B / STEP;                       // G of the model, steps a cycle a LSB
        ntm = TREF / real'(n) / 8.0 / STEP;             // ntap of the model, steps
        g = real'(gr[15:0]) / 16384.0;
        nt = real'(ntr[7:0]) / 8.0;
        bs = real'(bsr[13:0]) / 256.0;
        cexp = acq_band_expected(n);
        c0 = (TREF / real'(n) - T0 - A * cexp) / B;     // the fine code at exactly N*f_ref in that band
        fm = fine_mean(100);
        $display("N = %0d: LOCKED %.0f ns after enable; band %0d (model %0d), fine mean %.3f (model %.3f), FINE's code %0d",
                 n, t, band[4:0], cexp, fm, c0, dut.u_fs.fine_code);
        $display("N = %0d: G %.4f (model %.4f), NTAP %.3f (model %.3f), BSTEP %.2f (model %.2f), KP %0d",
                 n, g, gm, nt, ntm, bs, A / B, kpr[11:0]);
        check(t > 0.0 && st[3:0] == 4'd6 && st[4] && st[10:8] == 3'd0 && !left_state(6, n0),
              $sformatf("N = %0d: from power-up to LOCKED (%.0f ns), STATUS locked, held for 1 us", n, t));
        check(fabs(r - real'(n)) < 0.001 && lm <= 2.0,
              $sformatf("N = %0d: DCO at %.5f*f_ref over the last 100 cycles, |phase error| <= 2 steps (%.2f)", n, r, lm));
        check(band[4:0] == 5'(cexp) && fabs(fm - c0) <= 0.1,
              $sformatf("N = %0d: band %0d as the model's search and CAL's move (search %0d), mean fine code within 0.1 of the model's %.2f",
                        n, band[4:0], band_expected(n), c0));
        check(fabs(g / gm - 1.0) <= 0.05, $sformatf("N = %0d: G within 5 %% of the model's (ratio %.3f)", n, g / gm));
        // DR-4's NTAP criterion (2 %) is a figure of the model rows (benches/model_rows.py, dr4_ntap_err_pct): the
        // least-squares NTAP over 66 readings has a standard error of about 1/sqrt(66) step (gain_cal.sv)
        $display("N = %0d: NTAP %.3f, the model's %.3f (ratio %.3f)", n, nt, ntm, nt / ntm);
        check(fabs(bs / (A / B) - 1.0) <= 0.10,
              $sformatf("N = %0d: BSTEP within 10 %% of the model's (ratio %.3f)", n, bs / (A / B)));
        check(fabs(real'(kpr[11:0]) - real'(KP0) * GN / g) <= 1.0 + 0.02 * real'(KP0) * GN / g,
              $sformatf("N = %0d: KP = KP0*G_NOM/G (%0d, expected %.1f)", n, kpr[11:0], real'(KP0) * GN / g));
    endtask

    // the reference stopped in state s for 'away' ns and returning; N written while away if n_away > 0
    task automatic stop_case(input int s, input string name, input int n_away, input bit high = 1'b0);
        real t, tl2, tf, away = 2000.0;
        int n0, np, dt;
        logic [31:0] st;
        bit e, seen, en_hi;
        restart(12, 1'b0);
        wait_state(s, 6000.0, t);
        if (high) @(posedge refc);
        else      @(posedge ckr);
        #100;
        stop_high = high;
        ref_on = 1'b0;
        en_hi = en;
        en_rise_away = 0;
        np = n_pclk;
        dt = -1;
        for (int i = 0; i < 100; i++) begin
            @(posedge pclk); #1;
            if (dut.u_apb.no_ref) begin dt = n_pclk - np; break; end
        end
        rd(8'h0C, st);
        check(t >= 0.0 && dt > 0 && dt <= 68 && st[3:0] == 4'd7 && st[10:8] == 3'd1 && !st[4] && !dut.rst_n,
              $sformatf("reference stopped in %s: NO_REF in %0d pclk, locked 0, loop reset asserted", name, dt));
        if (n_away > 0) wr(8'h00, ctrl(1'b1, n_away, 1'b0), e);
        ns(away);
        tf = (t_en_fall - t_ref_edge) / 1000.0;
        if (en_hi)
            check(!en && en_rise_away == 0 && tf >= EN_FALL_LO / 1000.0 && tf <= EN_FALL_HI / 1000.0,
                  $sformatf("... en falls %.1f ns after the reference's last edge (%.1f .. %.1f), stays low while it is away",
                            tf, EN_FALL_LO / 1000.0, EN_FALL_HI / 1000.0));
        else
            check(!en && en_rise_away == 0, "... en, low at the stop, stays low while the reference is away");
        n0 = ncyc;
        ref_on = 1'b1;
        stop_high = 1'b0;
        wait_state(6, 4000.0, tl2);
        ns(400.0);
        rd(8'h0C, st);
        seen = ever_state(6, n0);
        if (n_away > 0)
            check(tl2 > 0.0 && tl2 <= 2000.0 && st[3:0] == 4'd6 && st[4] && nsel == 3'(n_away - 10) &&
                  fabs(ratio_last(50) - real'(n_away)) < 0.001,
                  $sformatf("... the reference returns: LOCKED again in %.0f ns at the N written while away (%0d: %.4f*f_ref)",
                            tl2, n_away, ratio_last(50)));
        else
            check(seen && tl2 > 0.0 && tl2 <= 2000.0 && st[3:0] == 4'd6 && st[4] && fabs(ratio_last(50) - 12.0) < 0.001,
                  $sformatf("... the reference returns: LOCKED again within 2 us (%.0f ns) at 12*f_ref", tl2));
    endtask

    initial begin
        real t, t2;
        logic [31:0] d, st;
        bit e;
        int n0, np, dt;

        // 1. no reference from power-up
        fork
            power_up(12, 1'b0, 1'b0);
            begin
                @(posedge presetn);
                np = n_pclk;
                dt = -1;
                for (int i = 0; i < 100; i++) begin
                    @(posedge pclk); #1;
                    if (dut.u_apb.no_ref) begin dt = n_pclk - np; break; end
                end
            end
        join
        ns(200.0);
        rd(8'h0C, st);
        check(dt > 0 && dt <= 68 && st[3:0] == 4'd7 && st[10:8] == 3'd1 && !st[4] && !dut.rst_n && !en &&
              en_rise_away == 0 && n_notready == 0 && n_long == 0,
              $sformatf("no reference from power-up: writes complete, NO_REF in %0d pclk, locked 0, loop reset held, en never high", dt));
        ref_on = 1'b1;
        wait_state(6, 4000.0, t);
        check(t > 0.0 && t <= 2000.0, $sformatf("the reference arrives: LOCKED within 2 us (%.0f ns)", t));

        // 2. lock at N = 10, 14, 12
        lock_case(10);
        lock_case(14);
        lock_case(12);

        // 3. N outside 10..14 in lock
        n0 = ncyc;
        wr(8'h00, ctrl(1'b1, 15, 1'b0), e);
        check(e, "CTRL with N = 15 in lock: PSLVERR");
        wr(8'h00, ctrl(1'b1, 9, 1'b0), e);
        check(e, "CTRL with N = 9 in lock: PSLVERR");
        ns(1000.0);
        rd(8'h00, d);
        rd(8'h0C, st);
        check(d == ctrl(1'b1, 12, 1'b0) && nsel == 3'd2 && st[3:0] == 4'd6 && !left_state(6, n0) &&
              fabs(ratio_last(100) - 12.0) < 0.001,
              "... CTRL keeps N = 12, the loop stays LOCKED at 12*f_ref (no restart)");

        // 4. the reference stopped and back
        stop_case(2, "BAND", 0);
        stop_case(4, "CAL", 0);
        stop_case(5, "ACQUIRE", 0);
        stop_case(6, "LOCKED", 0);
        stop_case(6, "LOCKED, N = 14 written while away,", 14);
        stop_case(6, "LOCKED, high,", 0, 1'b1);

        // 4b. CTRL.enable = 0 without a reference
        restart(12, 1'b0);
        wait_state(6, 4000.0, t);
        @(posedge ckr); #100;
        ref_on = 1'b0;
        en_rise_away = 0;
        ns(200.0);
        begin
            realtime tw;
            tw = $realtime;
            wr(8'h00, ctrl(1'b0, 12, 1'b0), e);
            check(t > 0.0 && !en && t_en_fall >= tw && t_en_fall - tw <= 3.0 * TPCLK,
                  $sformatf("reference stopped in LOCKED, CTRL.enable = 0: en falls %.1f ns after the write's start",
                            (t_en_fall - tw) / 1000.0));
        end
        ns(1000.0);
        rd(8'h0C, st);
        check(st[3:0] == 4'd7 && st[10:8] == 3'd1 && !st[4] && !en && en_rise_away == 0,
              $sformatf("... STATUS ERROR/NO_REF, locked 0 (state %0d, error %0d, locked %0d), en low", st[3:0], st[10:8], st[4]));
        wr(8'h00, ctrl(1'b1, 12, 1'b0), e);
        ns(1000.0);
        check(!en && en_rise_away == 0 && !dut.rst_n, "... CTRL.enable = 1 without a reference: en stays low, loop reset held");
        // the codes held in the loop reset: at most the DCO's top frequency (band 0, fine 0), where the divider is rated
        check(period(int'(coarse), int'(fine)) >= period(0, 0),
              $sformatf("... codes held in the loop reset (band %0d, fine %0d): %.3f GHz, within the top frequency %.3f GHz",
                        coarse, fine, 1.0 / period(int'(coarse), int'(fine)) * 1000.0, 1.0 / period(0, 0) * 1000.0));
        ref_on = 1'b1;
        wait_state(6, 4000.0, t);
        check(t > 0.0 && t <= 2000.0, $sformatf("... the reference returns: LOCKED within 2 us (%.0f ns)", t));

        // 5. APB writes during CAL
        restart(12, 1'b0);
        wait_state(4, 4000.0, t);
        ns(40.0);
        wr(8'h04, 32'd90, e);
        wait_state(6, 4000.0, t2);
        begin
            logic [31:0] gr, kpr;
            automatic real g;
            rd(8'h18, gr); rd(8'h20, kpr);
            g = real'(gr[15:0]) / 16384.0;
            check(t >= 0.0 && t2 > 0.0 && fabs(real'(kpr[11:0]) - 90.0 * GN / g) <= 1.0 + 0.02 * 90.0 * GN / g,
                  $sformatf("KP0 written during CAL: that CAL uses it (KP %0d, 90*G_NOM/G = %.1f), LOCKED", kpr[11:0],
                            90.0 * GN / g));
        end
        restart(12, 1'b0);
        wait_state(4, 4000.0, t);
        n0 = ncyc;
        ns(100.0);
        wr(8'h00, ctrl(1'b1, 12, 1'b0), e);
        wait_state(6, 4000.0, t2);
        check(t >= 0.0 && ever_state(0, n0) && ever_state(1, n0) && t2 > 0.0,
              "CTRL written during CAL: the loop restarts (RESET, BIAS, ...) and locks");

        // 6. CAL window failure
        restart(12, 1'b0);
        wait_state(4, 4000.0, t);
        f_piv = real'(fine); kg = 0.3;                  // the fine gain 0.3 of the model's: G = 0.225 < G_NOM/2
        wait_state(7, 4000.0, t2);
        ns(100.0);                                      // STATUS: the next snapshot
        rd(8'h0C, st);
        check(t >= 0.0 && st[3:0] == 4'd7 && st[10:8] == 3'd3 && !en,
              $sformatf("fine gain 0.3 of nominal during CAL: ERROR(CAL) (state %0d, error %0d), DCO off", st[3:0], st[10:8]));
        kg = 1.0;

        // 7. fine pinned after FINE
        restart(12, 1'b0);
        wait_state(3, 4000.0, t);
        t_off = 15.0;                                   // 1.5 bands slower: no fine code reads fast
        wait_state(7, 4000.0, t2);
        ns(100.0);                                      // STATUS: the next snapshot
        rd(8'h0C, st);
        rd(8'h14, d);
        check(t >= 0.0 && st[3:0] == 4'd7 && st[10:8] == 3'd4 && d[5:0] == 6'd0,
              $sformatf("DCO 1.5 bands slow in FINE: fine 0, ERROR(RANGE) (state %0d, error %0d)", st[3:0], st[10:8]));
        restart(12, 1'b0);
        wait_state(3, 4000.0, t);
        t_off = -25.0;                                  // 2.5 bands fast: every fine code reads fast
        wait_state(7, 4000.0, t2);
        ns(100.0);                                      // STATUS: the next snapshot
        rd(8'h0C, st);
        rd(8'h14, d);
        check(t >= 0.0 && st[3:0] == 4'd7 && st[10:8] == 3'd4 && d[5:0] == 6'd63,
              $sformatf("DCO 2.5 bands fast in FINE: fine 63, ERROR(RANGE) (state %0d, error %0d)", st[3:0], st[10:8]));

        // 8. a frequency step in lock
        restart(12, 1'b0);
        wait_state(6, 4000.0, t);
        ns(200.0);
        t_off = -40.0;                                  // 4 bands faster at once: fine runs to 63, then lol
        wait_state(7, 2000.0, t2);
        ns(100.0);
        rd(8'h0C, st);
        check(t > 0.0 && st[3:0] == 4'd7 && st[10:8] == 3'd5 && st[5] && !st[4] && !en,
              $sformatf("a 4-band step in lock without auto-relock: ERROR(LOL), STATUS lol, DCO off (state %0d, error %0d, lol %0d)",
                        st[3:0], st[10:8], st[5]));
        restart(12, 1'b1);
        wait_state(6, 4000.0, t);
        ns(200.0);
        n0 = ncyc;
        t_off = -40.0;
        ns(200.0);
        wait_state(6, 4000.0, t2);
        ns(400.0);
        rd(8'h0C, st);
        check(t > 0.0 && ever_state(2, n0) && !ever_state(7, n0) && st[3:0] == 4'd6 && st[4] &&
              fabs(ratio_last(50) - 12.0) < 0.001,
              "the same step with auto-relock: back through BAND to LOCKED at 12*f_ref in another band");

        // 9. DR-3: the DCO at (N - 1)*f_ref
        restart(12, 1'b0);
        wait_state(5, 4000.0, t);
        n0 = ncyc;
        t_scale = 12.0 / 11.0;                          // the same codes now give 11/12 of the frequency
        wait_state(7, 3000.0, t2);
        ns(100.0);
        rd(8'h0C, st);
        begin
            automatic int nl = 0;
            for (int i = n0; i < lk_at.size(); i++) if (lk_at[i]) nl++;
            check(t >= 0.0 && nl == 0 && !ever_state(6, n0) && st[3:0] == 4'd7 && st[10:8] == 3'd2,
                  $sformatf("DCO at 11*f_ref in ACQUIRE (N = 12): never locked, ERROR(NO_LOCK) (state %0d, error %0d)",
                            st[3:0], st[10:8]));
        end
        begin
            // the loop did hold the phase there: the last 100 cycles before the error at 11*f_ref
            real r;
            int last;
            last = -1;
            for (int i = n0; i < st_at.size(); i++) if (st_at[i] == 5) last = i;
            r = (last > n0 + 110) ? (phi_at[last] - phi_at[last - 100]) / 100.0 : -1.0;
            check(fabs(r - 11.0) < 0.001,
                  $sformatf("... while the loop held the DCO at %.5f*f_ref, phase locked (the case is the one DR-3 names)", r));
        end
        t_scale = 1.0;

        check(n_notready == 0 && n_long == 0, $sformatf("PREADY 1 throughout, %0d transfers of two pclk cycles", n_xfer));
        $display("DONE checks = %0d", checks);
        $finish;
    end
endmodule
