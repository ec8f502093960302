// model_tb: the model harness (bench code): the real logic (rtl/pipra_top.sv, or pipra_core alone as
// benches/cosim/loop_top.v wires it) against the real-number analog top (model/analog_top.sv), with an
// APB master. Driven by benches/model_run.py; prints `MODEL name = value` lines and, on request, a trace.
//
// Plusargs (all modes): +params=FILE (the parameter file: model/*.sv read it too), +mode=reset|loop|blocks,
// +n=N (10..14, default 12), +duty=D (the reference's duty, default 0.5).
//
// +mode=reset  presetn low, then high; APB writes KP0 (+kp0=, Q4.8 code), KI0 (+ki0=, Q0.16 code) and CTRL
//   (enable, N, +auto_relock=0|1); runs until the lock flag (pipra_core's locked, u_top.u_core.locked) has
//   stayed high 1 us or +cycles=C reference cycles (default 1000) have passed; then reads STATUS, BAND, FINE,
//   G, NTAP, KP, KI, BSTEP through APB. Prints lock_us (presetn's release to the flag's last rise if it then
//   stayed high 1 us, else -1), the registers, f_mean_hz (the DCO over the last 100 reference cycles),
//   search_band and fine_code (band_search's and fine_search's first results) and acq_band (the analog top's
//   coarse input in the first ACQUIRE cycle), each -1 if not reached.
//   +trace=1: a TRACE line a ckr edge (cycle, state, coarse, fine, e in TDC steps).
//   Hooks: +force_band_off_hz=X  when BAND is done, band_search's result is forced to the band whose fine-32
//                                frequency is nearest N*f_ref + X (DR-3)
//          +residual_lsb=R       when FINE ends, df is set so that the DCO at FINE's code is exactly R of that
//                                code's fine LSB above N*f_ref (fast side, where FINE ends; P-5)
//          +df_sweep=X           df = X fine LSB from the start, the LSB at the code of N*f_ref in the band
//                                whose fine-32 frequency is nearest N*f_ref (DR-7)
//          +dj_window=C          dj_pp_ps (p0's TIE against a least-squares ideal clock over the last C
//                                reference cycles) and spe_ps (|mean(t_ref - t_p0)| over the same cycles)
//          +acq_phase=K          at the first ckr edge with the sequencer in ACQUIRE, the DCO's phase advanced
//                                by K/8 of its period (K = 0..7; R-10: the start phase of acquisition)
//          +noref=locked|disable|absent  the reference stopped once the lock flag has held 1 us, or at the
//                                cycle limit (noref_lock_held says which), after a whole cycle, or high
//                                with +ref_stop_high=1, then NOREF_PCLK pclk cycles;
//                                disable: also CTRL.enable = 0 NOREF_DIS_PCLK pclk cycles after the stop
//                                and CTRL.enable = 1 again NOREF_PCLK later; absent: no reference from
//                                power-up. Prints the noref_* lines instead of the registers.
// +mode=check  the logic's self-checking run: PASS/FAIL lines and `DONE checks = C`, +case=NAME labels them.
//   +expect=lock: from reset at N = 10, 12, 14 (CTRL only, KP0 and KI0 at their reset values); STATUS LOCKED
//   within 2 us of the release and held 1 us, the mean frequency over that 1 us, NTAP and G against the
//   parameter file's own. +expect=cal_error: from reset at +n= (default 12), STATUS ERROR(CAL) within 2 us,
//   then the DCO stopped (en low, no tap-0 edge) and ERROR(CAL) held over 1 us.
// +mode=loop   pipra_core alone, wired as benches/cosim/loop_top.v wires it: the loop reset over ckr edges
//   0..3, en (with the band and ratio) raised at ckr edge 4 (the DCO starts at reference edge 4), the
//   integrator preset at ckr edges 4, 5 and 6 (+preset_edges=P: edges 4 .. 3 + P, default 3), the divider in
//   its normal mode, lock_det enabled, tracking from reference edge 5 on (its code at ckr edge 7); coarse +coarse=, preset +u_preset= (Q6.8 code), the DCO's
//   frequency offset at the preset +ppm= (df set so that f(coarse, u_preset/256) = N*f_ref*(1 + ppm/1e6)),
//   +kp= +ki= +ntap= (codes), +phase_ps=P: the first tracking reference edge is placed P after the tap-0 pin
//   edge nearest its natural time (the T/16 step included). Prints a PHASE line for each of +cycles=C
//   tracking edges (default 64): the pin phase t_ref - t_p0 (ps), e (steps), fine, locked.
// +mode=blocks the logic disconnected; the harness drives the analog top itself: coarse +coarse=, fine
//   +fine=, the DCO stopped, then restarted on a reference edge with the divider's count released (the
//   search step's s1), the one-shot, 40 detector readings (REF lines), the frequency, the tap spacing,
//   the divider's normal mode (ratio, j1's high edges), and the stop state; os_fb_lead_ps (reference edge
//   R + 4 minus fb's rise, R the restart) and os_fast (the early/late sample there).
`timescale 1fs/1fs
module model_tb;
    // plusargs and parameters
    string mode, pfile;
    int    n_ratio, cycles, trace;
    real   duty, f_ref, t_ref;
    real   f_tab [32][5];
    real   dco_df0;
    real   tdc_step;
    int    xs [5] = '{0, 16, 32, 48, 63};

    function automatic real now_s();
        return $realtime * 1.0e-15;
    endfunction

    function automatic real rabs(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic real f_at(input int c, input real x);   // the DCO's code-to-frequency, df excluded
        int s;
        real p0, p1;
        s = (x >= 48.0) ? 3 : (x >= 32.0) ? 2 : (x >= 16.0) ? 1 : 0;
        p0 = 1.0 / f_tab[c][s];
        p1 = 1.0 / f_tab[c][s + 1];
        return 1.0 / (p0 + (p1 - p0) * (x - real'(xs[s])) / real'(xs[s + 1] - xs[s]));
    endfunction

    task automatic read_params();
        string line, name;
        int fd, n, cc;
        real a, b, c, d, e;
        bit have_ref;
        have_ref = 0;
        dco_df0 = 0.0;
        tdc_step = -1.0;
        fd = $fopen(pfile, "r");
        if (fd == 0) $fatal(1, "model_tb: cannot open %s", pfile);
        while ($fgets(line, fd) != 0) begin
            n = $sscanf(line, "%s", name);
            if (n != 1) continue;
            if (name == "f_ref") begin
                n = $sscanf(line, "%s %f", name, a);
                if (n != 2 || a <= 0.0) $fatal(1, "model_tb: bad line: %s", line);
                f_ref = a;
                have_ref = 1;
            end else if (name == "dco_band") begin
                n = $sscanf(line, "%s %d %f %f %f %f %f", name, cc, a, b, c, d, e);
                if (n != 7 || cc < 0 || cc > 31) $fatal(1, "model_tb: bad line: %s", line);
                f_tab[cc] = '{a, b, c, d, e};
            end else if (name == "dco_df") begin
                n = $sscanf(line, "%s %f", name, a);
                if (n != 2) $fatal(1, "model_tb: bad line: %s", line);
                dco_df0 = a;
            end else if (name == "tdc_step") begin
                n = $sscanf(line, "%s %f", name, a);
                if (n != 2 || a <= 0.0) $fatal(1, "model_tb: bad line: %s", line);
                tdc_step = a;
            end
        end
        $fclose(fd);
        if (!have_ref) $fatal(1, "model_tb: no f_ref line");
        t_ref = 1.0 / f_ref;
    endtask

    // clocks
    localparam real T0 = 1.0e-9;   // the first reference rising edge (as benches/loop.py)
    logic ref_c = 1'b0;
    logic pclk  = 1'b0;
    always #5000000 pclk = ~pclk;     // 100 MHz
    real  ref_shift = 0.0;         // added to reference edges after START_EDGE (loop mode)
    bit   ref_go = 0;
    localparam int START_EDGE = 4;
    bit   ref_stop = 0;            // the reference stops (noref)
    bit   ref_stop_high = 0;       // ... high after its rising edge, else low after a whole cycle
    real  t_ref_edge = -1.0;       // the last reference edge of either kind (s)

    // analog side (model) and its drivers
    int          sel;              // 0: pipra_top, 1: loop core, 2: the harness (blocks)
    logic [4:0]  coarse_a, coarse_t, coarse_l, coarse_h;
    logic [5:0]  fine_a, fine_t, fine_l, fine_h;
    logic [2:0]  nsel_a, nsel_t, nsel_l, nsel_h;
    logic        en_a, en_t, en_l, en_h, sync_a, sync_t, sync_l, sync_h, os_a, os_t, os_l, os_h;
    logic        cal_a, cal_t;
    real         df;
    logic [7:0]  p, sec;
    logic [15:0] tdc;
    logic        elq, ckr, fb, enr, ph_run;
    real         ph_p, ph_ta, ph_f;

    assign coarse_a = (sel == 0) ? coarse_t : (sel == 1) ? coarse_l : coarse_h;
    assign fine_a   = (sel == 0) ? fine_t   : (sel == 1) ? fine_l   : fine_h;
    assign nsel_a   = (sel == 0) ? nsel_t   : (sel == 1) ? nsel_l   : nsel_h;
    assign en_a     = (sel == 0) ? en_t     : (sel == 1) ? en_l     : en_h;
    assign sync_a   = (sel == 0) ? sync_t   : (sel == 1) ? sync_l   : sync_h;
    assign os_a     = (sel == 0) ? os_t     : (sel == 1) ? os_l     : os_h;
    assign cal_a    = (sel == 0) ? cal_t    : 1'b0;

    analog_top u_an (.ref_i(ref_c), .en(en_a), .coarse(coarse_a), .fine(fine_a), .nsel(nsel_a), .sync(sync_a),
                     .os(os_a), .cal(cal_a), .df, .p, .sec, .tdc, .elq, .ckr, .fb, .enr, .ph_p, .ph_ta,
                     .ph_f, .ph_run);

    // the whole logic
    logic        presetn = 1'b1, psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0, prdata;
    logic        pready, pslverr;
    pipra_top u_top (.pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
                     .ckr, .sec, .tdc, .elq, .coarse(coarse_t), .fine(fine_t), .en(en_t), .sync(sync_t),
                     .os(os_t), .cal(cal_t), .nsel(nsel_t));

    // pipra_core alone, as benches/cosim/loop_top.v wires it
    logic [1:0]  rcnt = 2'd1;      // ckr edge 0 is the time-0 edge of loop_top.v (ckr starts high): counted
    int          pcnt = 0;
    int          pre_edges = 3;    // ckr edges with the integrator preset (loop_top.v: edges 4, 5 and 6)
    logic        lrst_n = 1'b0, pre_q, l_en = 1'b0;   // in reset (at ckr edges) until loop_top.v's release
    logic [11:0] l_kp;
    logic [15:0] l_ki;
    logic [7:0]  l_ntap;
    logic [13:0] l_upre;
    logic [4:0]  l_cc;
    logic [2:0]  l_ns;
    logic [2:0]  l_rk;
    logic [4:0]  l_rt;
    logic        l_rerr, l_relq, l_locked, l_lol;
    logic signed [11:0] l_e;
    logic [15:0] l_u;
    always @(posedge ckr) begin
        if (sel == 1 && now_s() > T0) begin      // not a time-0 edge: edge 0 is counted in rcnt's start
            if (rcnt != 2'd3) rcnt <= rcnt + 2'd1;
            lrst_n <= (rcnt == 2'd3);
            if (lrst_n && pcnt != pre_edges) pcnt <= pcnt + 1;
            // the sequencer's part, as loop_top.v: band, ratio and en from the first edge after the reset
            if (lrst_n) begin
                l_en <= 1'b1;
                coarse_l <= l_cc;
                nsel_l <= l_ns;
            end else begin
                l_en <= 1'b0;
                coarse_l <= '0;
                nsel_l <= '0;
            end
        end
    end
    assign pre_q = lrst_n && (pcnt != pre_edges);
    assign en_l = l_en;
    assign sync_l = 1'b0;
    assign os_l = 1'b0;
    pipra_core u_lc (.ckr, .rst_n(lrst_n), .sec, .tdc, .elq, .rd_k(l_rk), .rd_t(l_rt), .rd_err(l_rerr),
                     .rd_elq(l_relq), .e(l_e), .ntap(l_ntap), .kp(l_kp), .ki(l_ki), .preset(pre_q),
                     .u_preset(l_upre), .hold(1'b0), .u_offset(8'sd0), .acc_step(1'b0), .acc_delta('0),
                     .ld_en(1'b1), .fine(fine_l), .u_out(l_u), .locked(l_locked), .lol(l_lol));

    // reference
    real t_r [$];                  // reference rising edges (s)
    real t_p0 [$];                 // p0 rising edges (s)
    always @(posedge ref_c) t_r.push_back(now_s());
    always @(posedge p[0]) t_p0.push_back(now_s());

    initial begin : refgen
        real t_next;
        int k;
        wait (ref_go);
        k = 0;
        forever begin
            // to 1 ns before the natural edge, then the edge with the shift in force by then
            t_next = T0 + real'(k) * t_ref - 1.0e-9;
            if (t_next > now_s()) #((t_next - now_s()) * 1.0e15);
            t_next = T0 + real'(k) * t_ref + ((k > START_EDGE) ? ref_shift : 0.0);
            if (t_next > now_s()) #((t_next - now_s()) * 1.0e15);
            ref_c = 1'b1;
            #(duty * t_ref * 1.0e15);
            if (ref_stop && ref_stop_high) wait (!ref_stop);
            ref_c = 1'b0;
            k = k + 1;
            if (ref_stop) wait (!ref_stop);
        end
    end
    always @(posedge ref_c or negedge ref_c) t_ref_edge = now_s();

    // APB master
    task automatic apb_write(input logic [7:0] a, input logic [31:0] d, output logic err);
        @(posedge pclk);
        #1000 psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
        @(posedge pclk);
        #1000 penable = 1'b1;
        @(posedge pclk);
        while (!pready) @(posedge pclk);
        err = pslverr;
        #1000 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] a, output logic [31:0] d);
        @(posedge pclk);
        #1000 psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
        @(posedge pclk);
        #1000 penable = 1'b1;
        @(posedge pclk);
        while (!pready) @(posedge pclk);
        d = prdata;
        #1000 psel = 1'b0; penable = 1'b0;
    endtask

    // figures over the recorded edges
    // mean frequency of p0 over [ta, tb)
    function automatic real f_mean(input real ta, input real tb);
        real a, b;
        int n;
        n = 0; a = 0.0; b = 0.0;
        foreach (t_p0[i]) if (t_p0[i] >= ta && t_p0[i] < tb) begin
            if (n == 0) a = t_p0[i];
            b = t_p0[i];
            n++;
        end
        if (n < 2) return -1.0;
        return real'(n - 1) / (b - a);
    endfunction

    function automatic real nearest_p0(input real t);
        real best;
        best = 1.0;
        foreach (t_p0[i]) if (rabs(t_p0[i] - t) < rabs(best - t)) best = t_p0[i];
        return best;
    endfunction

    // p0's TIE (peak to peak) against a least-squares ideal clock, and |mean(t_ref - t_p0)|, over the
    // last c whole reference cycles (the cycles that end at the last reference edge): the p0 edges from
    // half a DCO period before the window's first reference edge to half a period before the edge after its
    // last (as benches/loop.py)
    task automatic dj_spe(input int c, output real dj, output real spe, output int n_edges);
        real ts [$];
        real t0, t1, th, mi, me, sxy, sxx, slope, tie, lo, hi, s;
        int  nr, n;
        nr = t_r.size() - 1;                 // t_r[nr] ends the window
        th = 0.5 / (real'(n_ratio) * f_ref);
        t0 = t_r[nr - c] - th;
        t1 = t_r[nr] - th;
        foreach (t_p0[i]) if (t_p0[i] >= t0 && t_p0[i] < t1) ts.push_back(t_p0[i]);
        n = ts.size();
        n_edges = n;
        if (n < 3) begin
            dj = -1.0; spe = -1.0;
            return;
        end
        mi = real'(n - 1) / 2.0;
        me = 0.0;
        foreach (ts[i]) me += ts[i];
        me = me / real'(n);
        sxy = 0.0; sxx = 0.0;
        foreach (ts[i]) begin
            sxy += (real'(i) - mi) * (ts[i] - me);
            sxx += (real'(i) - mi) * (real'(i) - mi);
        end
        slope = sxy / sxx;
        lo = 1.0; hi = -1.0;
        foreach (ts[i]) begin
            tie = ts[i] - (me + slope * (real'(i) - mi));
            if (tie < lo) lo = tie;
            if (tie > hi) hi = tie;
        end
        dj = (hi - lo) * 1.0e12;
        s = 0.0;
        for (int i = nr - c; i < nr; i++) s += t_r[i] - nearest_p0(t_r[i]);   // nearest: within T/2
        spe = rabs(s / real'(c)) * 1.0e12;
    endtask

    // the LSB (Hz) of fine code x in band c: f(x) - f(x + 1)
    function automatic real lsb_at(input int c, input real x);
        real xa;
        xa = (x > 62.0) ? 62.0 : x;
        return f_at(c, xa) - f_at(c, xa + 1.0);
    endfunction

    // mode reset
    real   t_rel, t_lock_rise;
    bit    lock_held;
    int    cyc;
    real   force_off_hz, residual_lsb, df_sweep;
    bit    has_force, has_resid, has_sweep;
    int    dj_window;
    bit    forced;

    task automatic reset_release();
        sel = 0;
        #1000 presetn = 1'b0;                       // a falling edge for the asynchronous resets
        #(100.0e6);
        @(posedge pclk);
        #1000 presetn = 1'b1;
        t_rel = now_s();
    endtask

    task automatic run_reset();
        logic err;
        logic [31:0] d, st;
        int kp0, ki0, ar, c_end, lim;
        real dj, spe, f_last;
        int ne;
        if (!$value$plusargs("kp0=%d", kp0)) $fatal(1, "model_tb: reset mode needs +kp0=");
        if (!$value$plusargs("ki0=%d", ki0)) $fatal(1, "model_tb: reset mode needs +ki0=");
        if (!$value$plusargs("auto_relock=%d", ar)) ar = 0;
        lim = cycles;
        reset_release();
        apb_write(8'h04, 32'(kp0), err);
        if (err) $fatal(1, "model_tb: KP0 write: PSLVERR");
        apb_write(8'h08, 32'(ki0), err);
        if (err) $fatal(1, "model_tb: KI0 write: PSLVERR");
        apb_write(8'h00, 32'(1 | (n_ratio << 1) | (ar << 5)), err);
        if (err) $fatal(1, "model_tb: CTRL write: PSLVERR");
        // run until the flag has stayed high 1 us, or the cycle limit
        c_end = 0;
        while (c_end < lim) begin
            @(posedge ref_c);
            c_end++;
            if (lock_held) break;
        end
        // the figures over the cycles up to this reference edge, then the registers
        if (t_r.size() > 101)
            f_last = f_mean(t_r[t_r.size() - 101], t_r[t_r.size() - 1]);
        else
            f_last = -1.0;
        if (dj_window > 0) begin
            if (t_r.size() <= dj_window + 1) $fatal(1, "model_tb: dj_window %0d longer than the run", dj_window);
            dj_spe(dj_window, dj, spe, ne);
        end
        #(2.5e6);
        apb_read(8'h0C, st);
        $display("MODEL cycles = %0d", c_end);
        $display("MODEL lock_us = %0.4f", lock_held ? (t_lock_rise - t_rel) * 1.0e6 : -1.0);
        $display("MODEL state = %0d", st[3:0]);
        $display("MODEL locked = %0d", st[4]);
        $display("MODEL lol = %0d", st[5]);
        $display("MODEL error = %0d", st[10:8]);
        apb_read(8'h10, d);
        $display("MODEL coarse = %0d", d[4:0]);
        apb_read(8'h14, d);
        $display("MODEL fine = %0d", d[5:0]);
        $display("MODEL u = %0.4f", real'(d[29:16]) / 256.0);
        apb_read(8'h18, d);
        $display("MODEL g = %0.5f", real'(d[15:0]) / 16384.0);
        apb_read(8'h1C, d);
        $display("MODEL ntap = %0.3f", real'(d[7:0]) / 8.0);
        apb_read(8'h20, d);
        $display("MODEL kp = %0d", d[11:0]);
        apb_read(8'h24, d);
        $display("MODEL ki = %0d", d[15:0]);
        apb_read(8'h28, d);
        $display("MODEL bstep = %0.4f", real'(d[13:0]) / 256.0);
        $display("MODEL f_mean_hz = %0.6e", f_last);
        $display("MODEL f_target_hz = %0.6e", real'(n_ratio) * f_ref);
        $display("MODEL search_band = %0d", sr_band);
        $display("MODEL fine_code = %0d", sr_fine);
        $display("MODEL acq_band = %0d", sr_acq);
        if (dj_window > 0) begin
            $display("MODEL dj_pp_ps = %0.4f", dj);
            $display("MODEL spe_ps = %0.4f", spe);
            $display("MODEL dj_edges = %0d", ne);
        end
    endtask

    // noref (reset mode): the logic's en, the retimer's enr and the pins
    localparam int NOREF_PCLK = 150;       // pclk cycles watched after the stop (the watchdog's 64 and more)
    localparam int NOREF_DIS_PCLK = 20;    // disable: the CTRL write this long after the stop
    string noref;
    bit    nr_watch = 0;
    real   nr_t_en_fall = -1.0, nr_t_enr_fall = -1.0, nr_t_pin_from = 1.0e30;
    int    nr_en_rises = 0, nr_pin_edges = 0, nr_all_edges = 0;
    always @(negedge en_t) if (sel == 0 && nr_watch && nr_t_en_fall < 0.0) begin
        nr_t_en_fall = now_s();
        nr_t_pin_from = nr_t_en_fall + 10.0e-9;
    end
    always @(posedge en_t) if (sel == 0 && nr_watch) nr_en_rises++;
    always @(negedge enr) if (sel == 0 && nr_watch && nr_t_enr_fall < 0.0) nr_t_enr_fall = now_s();
    for (genvar k = 0; k < 8; k++) begin : g_pin
        always @(posedge p[k] or negedge p[k]) if (sel == 0 && nr_watch) begin
            nr_all_edges++;
            if (now_s() > nr_t_pin_from) nr_pin_edges++;
        end
    end

    task automatic run_noref();
        logic err;
        logic [31:0] st;
        int kp0, ki0, c_end;
        real t_last, t_wr;
        if (!$value$plusargs("kp0=%d", kp0)) $fatal(1, "model_tb: reset mode needs +kp0=");
        if (!$value$plusargs("ki0=%d", ki0)) $fatal(1, "model_tb: reset mode needs +ki0=");
        if (noref != "locked" && noref != "disable" && noref != "absent") $fatal(1, "model_tb: +noref=%s", noref);
        sel = 0;
        #1000 presetn = 1'b0;
        #(100.0e6);
        @(posedge pclk);
        #1000 presetn = 1'b1;
        t_rel = now_s();
        if (noref == "absent") begin
            // no reference from power-up: pins and en watched from the release
            nr_watch = 1;
            nr_t_pin_from = t_rel;
        end
        apb_write(8'h04, 32'(kp0), err);
        apb_write(8'h08, 32'(ki0), err);
        apb_write(8'h00, 32'(1 | (n_ratio << 1)), err);
        if (noref != "absent") begin
            c_end = 0;
            while (c_end < cycles && !lock_held) begin
                @(posedge ref_c);
                c_end++;
            end
            $display("MODEL noref_lock_held = %0d", lock_held);
            ref_stop = 1;
            nr_watch = 1;
            if (!ref_stop_high) @(negedge ref_c);
            #1000;                                  // t_ref_edge has taken the last edge
        end
        t_last = t_ref_edge;
        if (noref == "disable") begin
            repeat (NOREF_DIS_PCLK) @(posedge pclk);
            t_wr = now_s();                         // the transfer's access phase ends at its second pclk edge
            apb_write(8'h00, 32'(0 | (n_ratio << 1)), err);
            $display("MODEL noref_dis_write_ns = %0.3f", (t_wr - t_last) * 1.0e9);
            repeat (NOREF_PCLK) @(posedge pclk);
            apb_write(8'h00, 32'(1 | (n_ratio << 1)), err);
        end
        repeat (NOREF_PCLK) @(posedge pclk);
        apb_read(8'h0C, st);
        $display("MODEL noref_last_ref_ns = %0.3f", (t_last < 0.0) ? -1.0 : t_last * 1.0e9);
        $display("MODEL noref_en_fall_ns = %0.3f", (nr_t_en_fall < 0.0) ? -1.0 : (nr_t_en_fall - t_last) * 1.0e9);
        $display("MODEL noref_enr_lag_ns = %0.3f", (nr_t_enr_fall < 0.0 || nr_t_en_fall < 0.0) ? -1.0 :
                 (nr_t_enr_fall - nr_t_en_fall) * 1.0e9);
        $display("MODEL noref_en_rises = %0d", nr_en_rises);
        $display("MODEL noref_en = %0d", en_t);
        $display("MODEL noref_enr = %0d", enr);
        $display("MODEL noref_ring_run = %0d", ph_run);
        $display("MODEL noref_pin_edges_after = %0d", nr_pin_edges);
        $display("MODEL noref_pin_edges_watch = %0d", nr_all_edges);
        $display("MODEL noref_watch_ns = %0.3f", (now_s() - ((t_last < 0.0) ? t_rel : t_last)) * 1.0e9);
        $display("MODEL noref_coarse = %0d", coarse_a);
        $display("MODEL noref_fine = %0d", fine_a);
        $display("MODEL state = %0d", st[3:0]);
        $display("MODEL locked = %0d", st[4]);
        $display("MODEL error = %0d", st[10:8]);
    endtask

    // lock flag and trace (reset mode)
    always @(posedge ckr) if (sel == 0 && presetn) begin
        #1000;
        cyc++;
        if (trace != 0)
            $display("TRACE %0d %0d %0d %0d %0.3f", cyc, u_top.u_seq.state, coarse_t, fine_t,
                     real'(u_top.u_core.e) / 8.0);
    end
    logic lk_q = 1'b0;
    always @(posedge ckr) if (sel == 0) begin
        #2000;
        if (u_top.u_core.locked && !lk_q) t_lock_rise = now_s();
        lk_q = u_top.u_core.locked;
        if (lk_q && now_s() - t_lock_rise >= 1.0e-6) lock_held = 1;
        if (!lk_q) lock_held = 0;
    end

    // the search's results and the band of the first ACQUIRE cycle
    int sr_band = -1, sr_fine = -1, sr_acq = -1;
    always @(posedge ckr) if (sel == 0 && presetn) begin
        #1500;
        if (sr_band < 0 && u_top.u_bs.done) sr_band = int'(u_top.u_bs.coarse);
        if (sr_fine < 0 && u_top.u_fs.done) sr_fine = int'(u_top.u_fs.fine_code);
        if (sr_acq < 0 && u_top.u_seq.state == 4'd5) sr_acq = int'(coarse_a);
    end

    // hooks
    logic [4:0] forced_band;
    always @(negedge ckr) if (sel == 0 && has_force && !forced && u_top.u_bs.done) begin
        real tgt, best;
        int  b;
        tgt = real'(n_ratio) * f_ref + force_off_hz;
        b = 0;
        best = 1.0e30;
        for (int c = 0; c < 32; c++)
            if (rabs(f_at(c, 32.0) + df - tgt) < best) begin
                best = rabs(f_at(c, 32.0) + df - tgt);
                b = c;
            end
        forced_band = 5'(b);
        force u_top.u_bs.coarse = forced_band;
        forced = 1;
        $display("MODEL forced_band = %0d", b);
        $display("MODEL forced_band_f32_hz = %0.6e", f_at(b, 32.0) + df);
    end
    always @(posedge u_top.u_bs.busy) if (forced) begin
        release u_top.u_bs.coarse;
        forced = 0;
    end
    logic [3:0] st_q = 4'd0;
    always @(posedge ckr) if (sel == 0) begin
        #3000;
        if (has_resid && st_q == 4'd3 && u_top.u_seq.state != 4'd3) begin
            // FINE has ended: its code is fine_search's result
            df = real'(n_ratio) * f_ref + residual_lsb * lsb_at(int'(coarse_t), real'(u_top.u_fs.fine_code))
                 - f_at(int'(coarse_t), real'(u_top.u_fs.fine_code));
            $display("MODEL residual_code = %0d", u_top.u_fs.fine_code);
            $display("MODEL residual_df_hz = %0.6e", df);
        end
        st_q = u_top.u_seq.state;
    end

    // the start phase of acquisition: the model's phase re-anchored K/8 ahead and its edge schedule restarted
    // (a hierarchical write into model/dco.sv's state, its equations unchanged): the taps pass the K skipped
    // edges at this instant, so the divider counts them as it would for a ring that ran ahead
    int acq_k;
    bit has_acq, acq_done = 0;
    always @(posedge ckr) if (sel == 0 && has_acq && !acq_done) begin
        #1;
        if (u_top.u_seq.state == 4'd5) begin
            real t;
            acq_done = 1;
            t = now_s();
            if (!ph_run || t <= ph_ta) $fatal(1, "model_tb: acq_phase: the DCO is not running at ACQUIRE");
            u_an.u_dco.ph_p = ph_p + ph_f * (t - ph_ta) + real'(acq_k) / 8.0;
            u_an.u_dco.ph_ta = t;
            u_an.u_dco.schedule();
            $display("MODEL acq_phase_ns = %0.3f", (t - t_rel) * 1.0e9);
        end
    end

    // mode check
    localparam real CHK_LOCK_S = 2.0e-6;      // LOCKED within 2 us of the reset release (specification)
    localparam real CHK_HOLD_S = 1.0e-6;      // and held 1 us
    localparam real CHK_NTAP_TOL = 0.02;      // DR-4's test: NTAP within 2 % of T/(8*step)
    localparam real CHK_G_TOL = 0.05;         // DR-4's test: G within 5 % of the table's at the locked code
    localparam real CHK_STOP_S = 0.1e-6;      // ERROR's en low reaches the ring well within this
    string chk_case;
    int    checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (ok) $display("PASS model %s: %s", chk_case, what);
        else    $display("FAIL model %s: %s", chk_case, what);
    endtask

    // STATUS read until state s or the limit after the release: the time it was read (-1: not seen)
    task automatic wait_state(input logic [3:0] s, output real t, output logic [31:0] st);
        t = -1.0;
        do begin
            apb_read(8'h0C, st);
            if (st[3:0] == s) t = now_s();
        end while (t < 0.0 && now_s() - t_rel <= CHK_LOCK_S);
    endtask

    task automatic check_lock(input int n);
        logic err;
        logic [31:0] st, d;
        real t_lk, t_end, f, fr, tol, tp, nt, nt_own, g, g_own, u, lo, hi;
        bit held;
        int cc;
        n_ratio = n;
        reset_release();
        apb_write(8'h00, 32'(1 | (n << 1)), err);
        wait_state(4'd6, t_lk, st);
        check(t_lk >= 0.0 && t_lk - t_rel <= CHK_LOCK_S,
              $sformatf("N = %0d: STATUS LOCKED %0.3f us after the reset release (limit %0.1f us; state %0d error %0d)",
                        n, (t_lk < 0.0) ? -1.0 : (t_lk - t_rel) * 1.0e6, CHK_LOCK_S * 1.0e6, st[3:0], st[10:8]));
        held = (t_lk >= 0.0);
        t_end = (t_lk >= 0.0 ? t_lk : now_s()) + CHK_HOLD_S;
        while (now_s() < t_end) begin
            apb_read(8'h0C, st);
            if (st[3:0] != 4'd6 || !st[4] || st[5]) held = 0;
        end
        check(held, $sformatf("N = %0d: LOCKED held %0.1f us (state 6, locked, no lol at every read)",
                              n, CHK_HOLD_S * 1.0e6));
        // in lock the phase stays within a tap (T/8) of the reference, else lol: over the window the DCO
        // counts N cycles a reference cycle to within 2 taps, T/4 over the window's length
        tp = 1.0 / (real'(n) * f_ref);
        f = f_mean(t_end - CHK_HOLD_S, t_end);
        fr = f / (real'(n) * f_ref) - 1.0;
        tol = 0.25 * tp / CHK_HOLD_S;
        check(held && rabs(fr) <= tol,
              $sformatf("N = %0d: mean frequency over the 1 us %0.6f GHz, %0.1f ppm from N*f_ref (limit %0.0f ppm, T/4 over the window)",
                        n, f * 1.0e-9, fr * 1.0e6, tol * 1.0e6));
        apb_read(8'h1C, d);
        nt = real'(d[7:0]) / 8.0;
        nt_own = tp / 8.0 / tdc_step;
        check(rabs(nt / nt_own - 1.0) <= CHK_NTAP_TOL,
              $sformatf("N = %0d: NTAP %0.3f against T/(8*step) %0.3f, %0.2f %% (limit %0.0f %%)",
                        n, nt, nt_own, (nt / nt_own - 1.0) * 100.0, CHK_NTAP_TOL * 100.0));
        // G against the table's slope over +-1 LSB at the locked band and code (as the model rows)
        apb_read(8'h10, d);
        cc = int'(d[4:0]);
        apb_read(8'h14, d);
        u = real'(d[29:16]) / 256.0;
        apb_read(8'h18, d);
        g = real'(d[15:0]) / 16384.0;
        lo = (u - 1.0 < 0.0) ? 0.0 : u - 1.0;
        hi = (u + 1.0 > 63.0) ? 63.0 : u + 1.0;
        g_own = (f_at(cc, lo) - f_at(cc, hi)) / (hi - lo) / (f_ref * real'(n) * f_ref * tdc_step);
        check(rabs(g / g_own - 1.0) <= CHK_G_TOL,
              $sformatf("N = %0d: G %0.4f against the table's %0.4f at band %0d code %0.2f, %0.2f %% (limit %0.0f %%)",
                        n, g, g_own, cc, u, (g / g_own - 1.0) * 100.0, CHK_G_TOL * 100.0));
    endtask

    task automatic check_cal_error(input int n);
        logic err;
        logic [31:0] st, d;
        real t_er, g_nom;
        int  n0;
        bit  ok;
        g_nom = real'(u_top.G_NOM) / 16384.0;
        n_ratio = n;
        reset_release();
        apb_write(8'h00, 32'(1 | (n << 1)), err);
        wait_state(4'd7, t_er, st);
        apb_read(8'h18, d);
        check(t_er >= 0.0 && st[10:8] == 3'd3,
              $sformatf("N = %0d: STATUS ERROR(CAL) %0.3f us after the reset release (state %0d error %0d; G read %0.4f, window %0.2f to %0.2f)",
                        n, (t_er < 0.0) ? -1.0 : (t_er - t_rel) * 1.0e6, st[3:0], st[10:8], real'(d[15:0]) / 16384.0,
                        0.5 * g_nom, 2.0 * g_nom));
        #(CHK_STOP_S * 1.0e15);
        n0 = t_p0.size();
        ok = (t_er >= 0.0) && !en_t && !ph_run;
        #(CHK_HOLD_S * 1.0e15);
        ok = ok && !en_t && !ph_run && t_p0.size() == n0;
        check(ok, $sformatf("N = %0d: the DCO stopped from %0.1f us after ERROR on: en %0d, ring running %0d, %0d tap-0 edges in %0.1f us",
                            n, CHK_STOP_S * 1.0e6, en_t, ph_run, t_p0.size() - n0, CHK_HOLD_S * 1.0e6));
        apb_read(8'h0C, st);
        check(t_er >= 0.0 && st[3:0] == 4'd7 && st[10:8] == 3'd3,
              $sformatf("N = %0d: ERROR(CAL) held (state %0d error %0d)", n, st[3:0], st[10:8]));
    endtask

    task automatic run_check();
        string what;
        if (!$value$plusargs("expect=%s", what)) $fatal(1, "model_tb: check mode needs +expect=lock|cal_error");
        if (!$value$plusargs("case=%s", chk_case)) chk_case = pfile;
        if (tdc_step <= 0.0) $fatal(1, "model_tb: no tdc_step line in %s", pfile);
        if (what == "lock") begin
            check_lock(10);
            check_lock(12);
            check_lock(14);
        end else if (what == "cal_error") begin
            check_cal_error(n_ratio);
        end else begin
            $fatal(1, "model_tb: +expect=%s", what);
        end
        $display("DONE checks = %0d", checks);
    endtask

    // mode loop
    task automatic run_loop();
        int cc, up, kp, ki, nt;
        real ppm, ph_ps, u, t_track, x, t_near, ph0;
        longint m;
        int k0;
        if (!$value$plusargs("coarse=%d", cc)) $fatal(1, "model_tb: loop mode needs +coarse=");
        if (!$value$plusargs("u_preset=%d", up)) $fatal(1, "model_tb: loop mode needs +u_preset=");
        if (!$value$plusargs("ppm=%f", ppm)) $fatal(1, "model_tb: loop mode needs +ppm=");
        if (!$value$plusargs("phase_ps=%f", ph_ps)) $fatal(1, "model_tb: loop mode needs +phase_ps=");
        if (!$value$plusargs("kp=%d", kp)) $fatal(1, "model_tb: loop mode needs +kp=");
        if (!$value$plusargs("ki=%d", ki)) $fatal(1, "model_tb: loop mode needs +ki=");
        if (!$value$plusargs("ntap=%d", nt)) $fatal(1, "model_tb: loop mode needs +ntap=");
        if (!$value$plusargs("preset_edges=%d", pre_edges)) pre_edges = 3;
        if (pre_edges < 1) $fatal(1, "model_tb: preset_edges %0d", pre_edges);
        sel = 1;
        l_cc = 5'(cc);
        l_ns = 3'(n_ratio - 10);
        l_kp = 12'(kp);
        l_ki = 16'(ki);
        l_ntap = 8'(nt);
        l_upre = 14'(up);
        u = real'(up) / 256.0;
        // the DCO's frequency at the preset, fine interpolated linearly between the codes around it
        df = real'(n_ratio) * f_ref * (1.0 + ppm * 1.0e-6)
             - (f_at(cc, $floor(u)) + (u - $floor(u)) * (f_at(cc, $floor(u) + 1.0) - f_at(cc, $floor(u))));
        $display("MODEL loop_df_hz = %0.6e", df);
        ref_go = 1;
        // place the first tracking edge: after ckr edge 5 (reference edge 4's fall) the code holds until
        // ckr edge 6; the tap-0 edge nearest the natural time of reference edge 5 is found from the phase
        t_track = T0 + real'(START_EDGE + 1) * t_ref;
        wait (t_r.size() == START_EDGE + 1);
        #((duty * t_ref + 0.1e-9) * 1.0e15);
        if (!ph_run) $fatal(1, "model_tb: the DCO has not started by reference edge %0d", START_EDGE);
        x = ph_p + ph_f * (t_track - ph_ta);
        m = longint'($floor(x + 0.5));
        t_near = ph_ta + (real'(m) - ph_p) / ph_f;
        ref_shift = t_near + ph_ps * 1.0e-12 - t_track;
        $display("MODEL start_offset_ps = %0.4f", (t_near - t_track) * 1.0e12);
        $display("MODEL f_start_hz = %0.6e", ph_f);
        k0 = START_EDGE + 1;
        // the decisions for reference edge k are the registers after ckr edge k + 1
        for (int i = 0; i < cycles; i++) begin
            int k;
            k = k0 + i;
            wait (t_r.size() == k + 1);
            @(posedge ckr);                      // ckr edge k + 1
            #1000;
            // the p0 edge nearest reference edge k is at most half a DCO period after it: recorded by now
            ph0 = (t_r[k] - nearest_p0(t_r[k])) * 1.0e12;
            $display("PHASE %0d %0.4f %0.4f %0d %0d %0d %0d %0d", i + 1, ph0, real'(l_e) / 8.0, fine_l,
                     l_locked, l_rk, l_rt, l_lol);
        end
    endtask

    // mode blocks
    real t_start, t_first, t_fb;
    bit  seen_first, seen_fb;
    always @(p) if (sel == 2 && t_start > 0.0 && !seen_first && now_s() > t_start) begin
        t_first = now_s();
        seen_first = 1;
    end
    always @(posedge fb) if (sel == 2 && !seen_fb && t_start > 0.0) begin
        t_fb = now_s();
        seen_fb = 1;
    end

    int cnt, c_rise [$], c_fall [$];
    task automatic run_blocks();
        int cc, ff, k_st, os_fast;
        real ta, tb, tk [8];
        if (!$value$plusargs("coarse=%d", cc)) $fatal(1, "model_tb: blocks mode needs +coarse=");
        if (!$value$plusargs("fine=%d", ff)) $fatal(1, "model_tb: blocks mode needs +fine=");
        sel = 2;
        coarse_h = 5'(cc);
        fine_h = 6'(ff);
        nsel_h = 3'(n_ratio - 10);
        en_h = 1'b0; sync_h = 1'b1; os_h = 1'b1;
        t_start = 0.0;
        ref_go = 1;
        // the search step: s0 (en 0, sync 1) is the state from time 0; s1 at the ckr edge after reference
        // edge 2: en = 1, sync = 0
        wait (t_r.size() == 3);
        @(posedge ckr);
        en_h = 1'b1; sync_h = 1'b0;
        @(posedge enr);
        t_start = now_s();
        k_st = t_r.size() - 1;
        $display("MODEL t_start_ps = %0.4f", t_start * 1.0e12);
        // 40 detector readings, each after the reading's own reference edge (sec and tdc are held)
        os_fast = -1;
        for (int i = 0; i < 40; i++) begin
            @(negedge ref_c);
            $display("REF %0d %0.4f %b %0d", i, t_r[t_r.size() - 1] * 1.0e12, sec, $countones(tdc));
            if (t_r.size() - 1 == k_st + 4) os_fast = int'(elq);
        end
        if (seen_first) $display("MODEL lat_ps = %0.4f", (t_first - t_start) * 1.0e12);
        if (seen_fb) $display("MODEL os_fb_ps = %0.4f", (t_fb - t_start) * 1.0e12);
        if (seen_fb) $display("MODEL os_fb_lead_ps = %0.4f", (t_r[k_st + 4] - t_fb) * 1.0e12);
        $display("MODEL os_fast = %0d", os_fast);
        // frequency over 20 reference cycles
        ta = t_r[t_r.size() - 21];
        tb = t_r[t_r.size() - 1];
        $display("MODEL f_hz = %0.6e", f_mean(ta, tb));
        $display("MODEL f_code_hz = %0.6e", ph_f);
        // tap spacing: each tap's first rise after a p0 rise
        @(posedge p[0]);
        tk[0] = now_s();
        for (int k = 1; k < 8; k++) begin
            @(posedge p[k]);
            tk[k] = now_s();
        end
        for (int k = 1; k < 8; k++) $display("MODEL tap_ps_%0d = %0.4f", k, (tk[k] - tk[0]) * 1.0e12);
        // the divider's normal mode: os = 0 (the count runs on from the release)
        @(posedge ckr);
        os_h = 1'b0;
        cnt = 0;
        fork
            begin
                forever @(posedge p[0]) cnt++;
            end
            begin
                forever @(posedge fb) c_rise.push_back(cnt);
            end
            begin
                forever @(negedge fb) c_fall.push_back(cnt);
            end
        join_none
        repeat (12) @(posedge ref_c);
        if (c_rise.size() < 3 || c_fall.size() < 3) $fatal(1, "model_tb: fb does not toggle in the normal mode");
        $display("MODEL div_ratio = %0d", c_rise[2] - c_rise[1]);
        $display("MODEL div_ratio2 = %0d", c_rise[c_rise.size() - 1] - c_rise[c_rise.size() - 2]);
        begin
            int h;
            h = -1;
            foreach (c_fall[i]) if (h < 0 && c_fall[i] > c_rise[1]) h = c_fall[i] - c_rise[1];
            $display("MODEL div_high = %0d", h);
        end
        // the stop state: en low stops the ring at once (the en retimer)
        @(posedge ckr);
        en_h = 1'b0;
        repeat (2) @(posedge ref_c);
        #(0.5e6);
        $display("MODEL stop_taps = %0d", p);
        $display("MODEL stop_run = %0d", ph_run);
    endtask

    // main
    initial begin
        sel = 0;
        cyc = 0;
        lock_held = 0;
        t_lock_rise = 0.0;
        forced = 0;
        seen_first = 0;
        seen_fb = 0;
        t_start = 0.0;
        coarse_h = '0; fine_h = '0; nsel_h = '0; en_h = 1'b0; sync_h = 1'b1; os_h = 1'b1;
        coarse_l = '0; nsel_l = '0; l_cc = '0; l_ns = '0; l_kp = '0; l_ki = '0; l_ntap = 8'd64; l_upre = '0;
        if (!$value$plusargs("params=%s", pfile)) $fatal(1, "model_tb: no +params=FILE");
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode=reset|loop|blocks");
        if (!$value$plusargs("n=%d", n_ratio)) n_ratio = 12;
        if (n_ratio < 10 || n_ratio > 14) $fatal(1, "model_tb: N = %0d outside 10..14", n_ratio);
        if (!$value$plusargs("duty=%f", duty)) duty = 0.5;
        if (duty <= 0.05 || duty >= 0.95) $fatal(1, "model_tb: duty %f", duty);
        if (!$value$plusargs("trace=%d", trace)) trace = 0;
        has_force = $value$plusargs("force_band_off_hz=%f", force_off_hz);
        has_resid = $value$plusargs("residual_lsb=%f", residual_lsb);
        has_sweep = $value$plusargs("df_sweep=%f", df_sweep);
        if (!$value$plusargs("dj_window=%d", dj_window)) dj_window = 0;
        has_acq = $value$plusargs("acq_phase=%d", acq_k);
        if (has_acq && (acq_k < 0 || acq_k > 7)) $fatal(1, "model_tb: acq_phase %0d outside 0..7", acq_k);
        read_params();
        df = dco_df0;
        if (has_sweep) begin
            // the band whose fine-32 frequency is nearest N*f_ref, the LSB at the code of N*f_ref in it
            int b;
            real tgt, best, xc;
            tgt = real'(n_ratio) * f_ref;
            b = 0; best = 1.0e30;
            for (int c = 0; c < 32; c++) if (rabs(f_at(c, 32.0) - tgt) < best) begin
                best = rabs(f_at(c, 32.0) - tgt);
                b = c;
            end
            xc = 0.0;
            for (int x = 0; x < 63; x++) if (f_at(b, real'(x)) >= tgt) xc = real'(x);
            df = dco_df0 + df_sweep * lsb_at(b, xc);
            $display("MODEL sweep_df_hz = %0.6e", df);
        end
        if (mode == "reset") begin
            if (!$value$plusargs("cycles=%d", cycles)) cycles = 1000;
            if (!$value$plusargs("noref=%s", noref)) noref = "";
            if (!$value$plusargs("ref_stop_high=%d", ref_stop_high)) ref_stop_high = 0;
            ref_go = (noref != "absent");
            if (noref != "") run_noref();
            else run_reset();
        end else if (mode == "loop") begin
            if (!$value$plusargs("cycles=%d", cycles)) cycles = 64;
            presetn = 1'b0;
            run_loop();
        end else if (mode == "blocks") begin
            presetn = 1'b0;
            run_blocks();
        end else if (mode == "check") begin
            ref_go = 1;
            run_check();
        end else begin
            $fatal(1, "model_tb: unknown mode %s", mode);
        end
        if (mode != "check") $display("MODEL done = 1");
        $finish;
    end
endmodule
