// Bench of gain_cal with ntap_cal: CAL against a behavioural DCO and detector.
//
// The DCO, in the bench: G TDC steps a reference cycle a fine LSB; its lock code in band coarse0 is
// u0 + r (r: FINE's residual, the DCO at u0 is fast by r LSB); the adjacent band is BSTEP LSB slower
// (coarse0 + 1) or faster (coarse0 - 1). psi, the decision instant (reference + 3 steps) against tap 0's
// rise in steps, grows by G LSB^-1 for each reference period the DCO runs fast (it leads), half a period at
// a time: the code set at ckr edge j holds from half a reference period before reference edge j
// (docs/logic.md), so psi(m) = psi(m-1) - G*(eff(m-1) + eff(m))/2 with eff = code + band offset - (u0 + r).
// The reading of reference edge m is registered at ckr edge m + 1, as pipra_core does, from the sector
// decode of pd_decode.sv: k = the last tap risen before the decision instant, t' = the floor of the time
// to the next tap in steps, capped at 16. pipra_core's fine register takes u0 + u_offset with hold (and u0
// without: seq's preset) at the edge that sees them; the band is gain_cal's coarse while busy, through
// seq's mux without a register, so the DCO has it from the edge at which gain_cal sets it.
//
// The bench's own least squares: the readings that ntap_cal takes (take, ramp) are recorded here, the
// sector unwrapped, and the fit of docs/logic.md (CAL, step 2) computed in real numbers on the grid
// n = 0 .. 32 with its general formulas: ntap, the ramps' slopes s_B, s_A, G = (s_B - s_A)/16; the
// adjacent ramp's end points (the readings sampled at edges 72 and 88 after start, docs/logic.md's timing) give s_2 and the band step
// |s_2 - s_A - (u_2 - u_A)*G|/G; the zero-slope code u_A - s_A/G.
// Checks: over G 0.4 .. 1.4 steps a cycle a LSB (0.53 .. 1.87 G_NOM), ntap 5 .. 14.5 steps (the pairs of a
// DCO gain up to 6 MHz/LSB), band steps 16 .. 48 LSB, r = 0, 0.1, 0.5 LSB (P-5) and start phases: g within 0.6 LSB (its rounding and ntap_f's truncation) of 2^14 times the
// fit's G, bstep within 0.6 LSB of the fit's band step, kp and ki the exact rounding of kp0*G_NOM/g and
// ki0*G_NOM/g, ntap the Q5.3 rounding of the fit's; err exactly where the fit is undetermined (sum of SKK~
// below 1/2) or ntap or G is outside its window; G within 5 % of the DCO's G at >= 90 % of the points
// (DR-4's G criterion); the shares within 2 % and 5 % and the 95th percentiles of ntap's and G's errors,
// and bstep's share within 10 %, printed as figures. The window on G (0.30 and 1.70) and ntap (3.5, 15.5);
// the resonant case (a whole tap a cycle in both ramps) gives err; the ramps' codes at u0 = 2, 32, 60 (u_A
// and u_B = u_A + 16 inside 0 .. 63) and the adjacent ramp's band and code; u_lock, the zero-slope code, against
// the fit and (a share of at least 90 %) within 1/4 LSB of the DCO's lock code; the lock band for lock codes
// far from FINE's (the search step's offset): the neighbour whose code lies nearer the fine range's middle,
// never past band 0 or 31, u_lock within 1/2 LSB of the code there; an invalid sector in a ramp; the ramps' u_offset, coarse and take
// sequence against the latency above (every reading taken had a whole period at its ramp's code, none more
// was discarded, and the DCO's fine code and band change at the same edges); the band at coarse0 = 31;
// CAL's length; start while busy; reset mid-CAL.
// Prints one PASS or FAIL line per check and "DONE checks = N" at the end; a failing point is listed below
// its check.
`timescale 1ps/1ps
module tb_gain_cal;
    localparam logic [15:0] G_NOM = 16'd12288;          // 0.75, Q2.14
    localparam real         GN    = 0.75;
    localparam int          RAMP = 32, RAMP_ADJ = 16, DISC = 2;   // docs/logic.md, CAL
    localparam int          M    = RAMP + 1;            // readings of a fitted ramp
    localparam int          F2   = 2 * (RAMP + DISC) + DISC + 2;  // the adjacent ramp's first and last
    localparam int          L2   = F2 + RAMP_ADJ;                 // readings (edges after start)
    localparam int          L1   = (RAMP + DISC) + DISC + 2 + RAMP;   // the second fitted ramp's last reading
    localparam int          NREC = 400;

    logic              ckr = 1'b0, rst_n = 1'b1, start = 1'b0;
    logic [5:0]        u0 = 6'd30;
    logic [4:0]        coarse0 = 5'd14;
    logic [2:0]        rd_k = '0;
    logic [4:0]        rd_t = '0;
    logic              rd_err = 1'b0;
    logic [7:0]        ntap;
    logic [20:0]       ntap_f;
    logic signed [43:0] sn0, sn1;
    logic              ntap_done, ntap_ok;
    logic [39:0]       ad_a, ad_b, ad_s;
    logic signed [43:0] sn0_q;                          // sn0 at the edge that first sees ntap_done
    logic              ntap_done_d = 1'b0;
    logic              ad_c, ad_i, ad_w;
    logic [33:0]       ad_y;
    logic [11:0]       kp0 = 12'd128;                   // 0.5, Q4.8
    logic [15:0]       ki0 = 16'd2000;                  // 0.0305, Q0.16
    logic              take, ramp, hold, busy, done, err;
    logic signed [7:0] u_offset;
    logic [4:0]        coarse;
    logic [15:0]       g, ki;
    logic [13:0]       bstep;
    logic [11:0]       kp;
    logic [13:0]       u_lock;
    logic [4:0]        lock_band;

    // as seq wires them: ntap_cal forgets its readings at the start that gain_cal takes.
    ntap_cal u_nc (.ckr, .rst_n, .clear(start && !busy), .take, .ramp, .rd_k, .rd_t, .rd_err, .ntap, .ntap_f,
                   .ad_a, .ad_b, .ad_i, .ad_c, .ad_s, .ad_w, .ad_y, .sn0, .sn1, .done(ntap_done), .ok(ntap_ok));
    gain_cal #(.G_NOM(G_NOM)) u_gc (.*);

    always #2000 ckr = ~ckr;
    // sn0 is valid from ntap_cal's done until gain_cal's Y takes its register
    always @(posedge ckr) begin
        if (ntap_done && !ntap_done_d) sn0_q <= sn0;
        ntap_done_d <= ntap_done;
    end
    // ntap_cal's adder is gain_cal's only while ntap_cal is done: its operands are 0 otherwise
    int n_solve = 0, n_intrude = 0;
    always @(posedge ckr) if (rst_n && !ntap_done) begin
        n_solve++;
        if (ad_a != '0 || ad_b != '0 || ad_i || ad_c || ad_w) n_intrude++;
    end

    int checks = 0;
    task automatic check(input bit good, input string what);
        checks++;
        if (good) $display("PASS gain_cal: %s", what);
        else      $display("FAIL gain_cal: %s", what);
    endtask

    // The DCO and detector
    real G = 0.75, NT = 8.0, R = 0.0, BS = 30.0;        // gain, ntap, residual, band step (LSB)
    real psi = 0.0;                                      // phase at the last reference edge, steps
    int  err_at = -1;                                    // edge count since start at which rd_err is forced
    int  since = -1;                                     // edges since the one that took start
    // The DCO's code set at each edge: fine offset from u0 and band. The fine register takes u0 + u_offset
    // at the edge that sees them (pipra_core); the band leaves seq's mux from gain_cal's register, so it is
    // the value that register takes at the edge, known here at the next edge.
    int  f1 = 0;                                         // fine offset set at the last edge (j-1)
    int  c2_off = 0, c2_band = 0;                        // the code of edge j-2
    // Whole-period tags of the registered reading: its period entirely at one code.
    bit  rd_whole = 1'b0;
    int  rd_off = 0, rd_band = 0;
    // The DCO's code of each edge since start (index: edges after the one that took start).
    int  dco_off[NREC], dco_band[NREC];

    function automatic real wrap8(input real x, input real nt);
        real p = 8.0 * nt;
        return x - p * $floor(x / p);
    endfunction

    function automatic real eff(input int off, input int band);
        return real'(off) - R + real'(band - int'(coarse0)) * BS;
    endfunction

    always @(posedge ckr) begin
        int    off, band, kk, tt;
        real   pn, pw;
        if (rst_n) begin
            band = busy ? int'(coarse) : int'(coarse0);  // the band of edge j-1
            off  = hold ? int'(u_offset) : 0;            // the fine offset of edge j
            // psi at reference edge j-1: half a period at the code of edge j-2, half at that of edge j-1.
            pn   = psi - G * (eff(c2_off, c2_band) + eff(f1, band)) / 2.0;
            pw   = wrap8(pn + 1e-9, NT);
            kk   = int'($floor(pw / NT));
            if (kk > 7) kk = 7;
            tt   = int'($floor(real'(kk + 1) * NT - pw));
            if (tt > 16) tt = 16;
            rd_k     <= 3'(kk);
            rd_t     <= 5'(tt);
            rd_err   <= (since >= 0 && since + 1 == err_at);
            rd_whole <= (f1 == c2_off) && (band == c2_band);
            rd_off   <= f1;
            rd_band  <= band;
            if (since >= 0 && since < NREC) begin      // edge j is edge since + 1 after start's
                dco_off[since]  = f1;
                dco_band[since] = band;
            end
            psi    = pn;
            c2_off = f1;  c2_band = band;
            f1     = off;
            if (start && !busy) since <= 0;
            else if (since >= 0) since <= since + 1;
        end
    end

    // The readings that the modules take: those with take (per ramp), and the adjacent ramp's
    int rk[2][M], rt[2][M], nrd[2];
    int k_a2, t_a2, k_b2, t_b2, dk2_un, kprev2;
    bit bad2;                                            // an invalid or four-sector reading in the adjacent ramp
    always @(posedge ckr) begin
        if (rst_n) begin
            if (start && !busy) begin nrd[0] = 0; nrd[1] = 0; end
            if (take && nrd[int'(ramp)] < M) begin
                rk[int'(ramp)][nrd[int'(ramp)]] = int'(rd_k);
                rt[int'(ramp)][nrd[int'(ramp)]] = int'(rd_t);
                nrd[int'(ramp)]++;
            end
            // the reading sampled at edge since + 1 after start's
            if (since + 1 >= F2 && since + 1 <= L2) begin
                automatic int dk = int'(rd_k) - kprev2;
                if (dk > 3) dk -= 8;
                if (dk < -4) dk += 8;
                if (since + 1 == F2) begin dk2_un = 0; t_a2 = int'(rd_t); bad2 = rd_err; end
                else begin dk2_un += dk; if (dk == -4 || rd_err) bad2 = 1'b1; end
                if (since + 1 == L2) t_b2 = int'(rd_t);
                kprev2 = int'(rd_k);
            end
        end
    end

    // Ties: ntap_cal's results replaced after the ramps (edge 100) by constructed ones, held to done.
    // Y = 8192*TC; mode 1, 2: 4096*|sn1|/Y = k + 1/2 (sn1 < 0, > 0); mode 3, 4: 256*X/Y = k + 1/2 (V < 0,
    // V > 0); mode 5: 256*X/Y a whole number, V < 0 (the remainder 0 in the negative division); mode 6:
    // 256*X/Y = -(k + 1/2) with V > 0.
    localparam longint TC = 200000;
    int tie_mode = 0;
    always @(posedge ckr) begin
        if (rst_n && tie_mode != 0 && since == 100) begin
            automatic longint nf = 543949, p2, v, s1, du = longint'(u2_of(int'(u0), int'(coarse0)))
                                                      - longint'(ua_of(int'(u0)));
            p2 = (longint'(t_b2) - longint'(t_a2)) * 65536 - nf * longint'(dk2_un);
            unique case (tie_mode)
                1: s1 = -(2 * 1234 + 1) * TC;
                2: s1 = (2 * 1234 + 1) * TC;
                3: begin v = (2 * -15000 + 1 + 512 * du) * TC; s1 = 187 * p2 - v; end
                4: begin v = (2 * 5000 + 1 + 512 * du) * TC; s1 = 187 * p2 - v; end
                6: begin v = (2 * -5000 + 1 + 512 * du) * TC; s1 = 187 * p2 - v; end
                default: begin v = (2 * -15000 + 512 * du) * TC; s1 = 187 * p2 - v; end
            endcase
            force ntap_f = 21'(nf);
            force sn1 = 44'(s1);
            force sn0 = 44'(s1 + 8192 * TC);
        end
    end

    // The fit in real numbers (docs/logic.md, CAL, step 2; n = 0 .. 32)
    real ls_nt, ls_s[2], ls_q, ls_g, ls_b, ls_u;         // ntap, s_B, s_A, sum of SKK~, G, band step, zero-slope code
    task automatic fit(input int ua, input int u2);
        real sn = 0, snn = 0, d, num = 0, den = 0, s2, su2;
        real sk[2], st[2], snk[2], snt[2], skk[2], skt[2];
        for (int n = 0; n < M; n++) begin sn += n; snn += n * n; end
        d = M * snn - sn * sn;
        for (int r = 0; r < 2; r++) begin
            int kun = 0;
            sk[r] = 0; st[r] = 0; snk[r] = 0; snt[r] = 0; skk[r] = 0; skt[r] = 0;
            for (int n = 0; n < M; n++) begin
                real K, T;
                if (n > 0) begin
                    int dk = rk[r][n] - rk[r][n - 1];
                    if (dk > 3) dk -= 8;
                    if (dk < -4) dk += 8;
                    kun += dk;
                end
                K = kun + 1;
                T = (rt[r][n] > 16) ? 16 : rt[r][n];
                sk[r] += K; st[r] += T; snk[r] += n * K; snt[r] += n * T; skk[r] += K * K; skt[r] += K * T;
            end
            den += skk[r] - (snn * sk[r] * sk[r] - sn * (2.0 * sk[r] * snk[r]) + M * snk[r] * snk[r]) / d;
            num += skt[r] - (snn * sk[r] * st[r] - sn * (sk[r] * snt[r] + st[r] * snk[r]) + M * snk[r] * snt[r]) / d;
        end
        ls_q  = den;
        ls_nt = (den > 0) ? num / den : 0.0;
        for (int r = 0; r < 2; r++) ls_s[r] = (M * snt[r] - sn * st[r]) / d - ls_nt * (M * snk[r] - sn * sk[r]) / d;
        ls_g = (ls_s[0] - ls_s[1]) / 16.0;               // ramp 0 is u_B = u_A + 16
        s2   = (real'(t_b2 - t_a2) - ls_nt * dk2_un) / real'(RAMP_ADJ);
        su2  = ls_s[1] + real'(u2 - ua) * ls_g;
        ls_b = (ls_g != 0.0) ? ((s2 - su2 < 0) ? su2 - s2 : s2 - su2) / ls_g : 0.0;
        ls_u = (ls_g != 0.0) ? real'(ua) - ls_s[1] / ls_g : 0.0;
    endtask

    // the ramps' codes (u_A = u0 - 7 where u_A and u_A + 16 fit), and the adjacent ramp's band and code
    function automatic int ua_of(input int u);
        return (u < 7) ? 0 : ((u > 54) ? 47 : u - 7);
    endfunction
    function automatic bit up_of(input int u, input int c0);
        return (c0 != 31) && (u >= 32 || c0 == 0);
    endfunction
    function automatic int u2_of(input int u, input int c0);
        return up_of(u, c0) ? ((u >= 32) ? u - 32 : 0) : ((u <= 31) ? u + 32 : 63);
    endfunction

    // round(n/d) as the module takes it, saturated: floor((2n + d)/(2d))
    function automatic longint rdiv(input longint n, input longint d, input longint sat);
        longint q;
        if (d == 0) return sat;
        q = (2 * n + d) / (2 * d);
        return (q > sat) ? sat : q;
    endfunction

    // One CAL
    // Per-cycle record from the edge that takes start (index 0) to the one after done.
    int rec_hold[NREC], rec_off[NREC], rec_band[NREC], rec_take[NREC], rec_whole[NREC], rec_roff[NREC], rec_rband[NREC];
    int n_busy, done_at;
    int extra_start = -1;                                // cycle at which a second start is pulsed
    int reset_at = -1;                                   // cycle at which rst_n is pulsed

    task automatic cal(input real gg, input real nt, input real rr, input real bs, input real psi0,
                       input int c0 = 14, input int uu = 30);
        G = gg; NT = nt; R = rr; BS = bs;
        coarse0 = 5'(c0);
        u0 = 6'(uu);
        // Before CAL the DCO runs at u0 in band coarse0 (FINE's code, preset by seq).
        psi = psi0; f1 = 0; c2_off = 0; c2_band = c0;
        since = -1;
        repeat (3) @(posedge ckr);
        @(negedge ckr);
        start = 1'b1;
        @(posedge ckr); #1;                               // edge 0 takes start
        start = 1'b0;
        n_busy = 0; done_at = -1;
        for (int i = 0; i < NREC; i++) begin
            rec_hold[i]  = int'(hold);
            rec_off[i]   = int'(u_offset);
            rec_band[i]  = int'(coarse);
            rec_take[i]  = int'(take);
            rec_whole[i] = int'(rd_whole);
            rec_roff[i]  = rd_off;
            rec_rband[i] = rd_band;
            if (busy) n_busy++;
            if (done && done_at < 0) done_at = i;
            if (i == extra_start) begin
                @(negedge ckr); start = 1'b1;
                @(posedge ckr); #1; start = 1'b0;
            end else if (i == reset_at) begin
                @(negedge ckr); rst_n = 1'b0;
                @(negedge ckr); rst_n = 1'b1;
                break;
            end else begin
                @(posedge ckr); #1;
            end
            if (!busy && done_at >= 0) break;
        end
        if (done_at >= 0) fit(ua_of(uu), u2_of(uu, c0));
    endtask

    // The header's integer formulas from ntap_cal's outputs and the adjacent ramp's end points: 1 when
    // g, bstep, kp, ki, u_lock and err all equal them (rounding half up in magnitude, saturated to the ports).
    function automatic longint rhalf(input longint n, input longint d, input longint sat);   // round(n/d), n >= 0
        longint q;
        q = (2 * n + d) / (2 * d);
        return (q > sat) ? sat : q;
    endfunction
    string whyx;
    bit    okx;
    function automatic bit exact(input int uu, input int c0);
        longint y, ya, p2, x, s1, gx, bx, kpx, kix, qx, vx, vs, wx, ulx;
        int     lbx;
        int     ua = ua_of(uu), u2 = u2_of(uu, c0);
        bit     ex, ovx, up, dn;
        y   = longint'(sn0_q) - longint'(sn1);
        s1  = longint'(sn1);
        ya  = (y < 0) ? 0 : ((y > 64'h3_FFFF_FFFF) ? 64'h3_FFFF_FFFF : y);
        gx  = rhalf(ya, 191488, 65535);
        ex  = bad2 || !ntap_ok || y < longint'(G_NOM) * 95744 || y > 4 * longint'(G_NOM) * 95744;
        p2  = (longint'(t_b2) - longint'(t_a2)) * 65536 - longint'(ntap_f) * longint'(dk2_un);
        x   = 2992 * p2 - 16 * s1 - (longint'(u2) - longint'(ua)) * y;
        bx  = ex ? 0 : rhalf(256 * ((x < 0) ? -x : x), y, 16383);
        kpx = ex ? longint'(kp0) : rhalf(longint'(kp0) * longint'(G_NOM), gx, 4095);
        kix = ex ? longint'(ki0) : rhalf(longint'(ki0) * longint'(G_NOM), gx, 65535);
        qx  = ex ? 0 : rhalf(4096 * ((s1 < 0) ? -s1 : s1), y, 65535);
        vx  = 256 * ua + ((s1 < 0) ? qx : -qx);
        // the band move: to the neighbour whose code of N*f_ref lies nearer the fine range's middle
        ovx = !ex && 4096 * ((s1 < 0) ? -s1 : s1) >= 16384 * ya;
        vs  = (vx < -32768) ? -32768 : ((vx > 32767) ? 32767 : vx);
        up  = !ex && !ovx && c0 != 31 && 2 * vs - bx > 256 * 63;
        dn  = !ex && !ovx && c0 != 0 && 2 * vs + bx < 256 * 63;
        wx  = up ? vs - bx : (dn ? vs + bx : vs);
        lbx = up ? c0 + 1 : (dn ? c0 - 1 : c0);
        ulx = ex ? 256 * longint'(uu) : (ovx ? ((s1 < 0) ? 16383 : 0) : ((wx < 0) ? 0 : ((wx > 16383) ? 16383 : wx)));
        whyx = $sformatf(" g %0d/%0d bstep %0d/%0d kp %0d/%0d ki %0d/%0d u_lock %0d/%0d lock_band %0d/%0d err %0d/%0d",
                         g, gx, bstep, bx, kp, kpx, ki, kix, u_lock, ulx, lock_band, lbx, err, ex);
        return longint'(g) == gx && longint'(bstep) == bx && longint'(kp) == kpx && longint'(ki) == kix
               && longint'(u_lock) == ulx && int'(lock_band) == lbx && err == ex;
    endfunction

    function automatic real absr(input real x);
        return x < 0 ? -x : x;
    endfunction

    // The last CAL's results against the fit and the rounding rules: 1 when all agree.
    string why;
    function automatic bit agrees();
        bit a = 1'b1, ex;
        ex  = (ls_q < 0.5) || ls_nt * 8.0 < 31.5 || ls_nt * 8.0 >= 120.5 || ls_g < GN / 2.0 || ls_g > 2.0 * GN;
        why = "";
        if (done_at < 0) begin why = " no done"; return 1'b0; end
        // err as the fit's (a point within 1e-6 of a window edge is left to the rounding)
        if (err != ex && absr(ls_g - GN / 2.0) > 1e-6 && absr(ls_g - 2.0 * GN) > 1e-6
            && absr(ls_nt * 8.0 - 31.5) > 1e-3 && absr(ls_nt * 8.0 - 120.5) > 1e-3) begin
            a = 1'b0; why = {why, $sformatf(" err %0d vs %0d", err, ex)};
        end
        if (ls_q >= 0.5) begin
            if (absr(real'(ntap) / 8.0 - ls_nt) > 1.0 / 16.0 + 1.0 / 65536.0 + 1e-9) begin
                a = 1'b0; why = {why, $sformatf(" ntap %.4f vs %.4f", real'(ntap) / 8.0, ls_nt)};
            end
            if (absr(real'(g) - 16384.0 * ls_g) > 0.6 && ls_g > 0 && ls_g < 3.9) begin
                a = 1'b0; why = {why, $sformatf(" g %0d vs %.2f", g, 16384.0 * ls_g)};
            end
        end
        if (!err) begin
            automatic longint kpx = rdiv(longint'(kp0) * 12288, longint'(g), 4095);
            automatic longint kix = rdiv(longint'(ki0) * 12288, longint'(g), 65535);
            if (absr(real'(bstep) - 256.0 * ls_b) > 0.6 && 256.0 * ls_b < 16383.0) begin
                a = 1'b0; why = {why, $sformatf(" bstep %0d vs %.2f", bstep, 256.0 * ls_b)};
            end
            if (longint'(kp) != kpx || longint'(ki) != kix) begin
                a = 1'b0; why = {why, $sformatf(" kp %0d ki %0d vs %0d %0d", kp, ki, kpx, kix)};
            end
            // u_lock: the fit's zero-slope code, moved by the fit's band step into lock_band, within its
            // rounding (and ntap_f's truncation, bstep's rounding), clamped
            begin
                automatic real lu = ls_u - real'(int'(lock_band) - int'(coarse0)) * ls_b;
                automatic real tol = (lock_band == coarse0) ? 0.6 : 1.2;
                if (absr(real'(u_lock) - 256.0 * (lu < 0 ? 0.0 : (lu > 63.996 ? 63.996 : lu))) > tol
                    || (int'(lock_band) - int'(coarse0)) * (int'(lock_band) - int'(coarse0)) > 1) begin
                    a = 1'b0; why = {why, $sformatf(" u_lock %.3f in band %0d vs %.3f", real'(u_lock) / 256.0,
                                                    lock_band, lu)};
                end
            end
        end else if (bstep != 0 || kp != kp0 || ki != ki0 || u_lock != {u0, 8'd0} || lock_band != coarse0) begin
            a = 1'b0; why = {why, " with err: bstep not 0, or kp, ki, u_lock, lock_band not kp0, ki0, u0, coarse0"};
        end
        return a;
    endfunction

    real e_g, e_n, e_b, e_u;
    task automatic errors();
        e_g = absr((real'(g) / 16384.0) / G - 1.0);
        e_n = absr((real'(ntap) / 8.0) / NT - 1.0);
        e_b = absr((real'(bstep) / 256.0) / BS - 1.0);
        e_u = absr(real'(u_lock) / 256.0 - (real'(u0) + R - real'(int'(lock_band) - int'(coarse0)) * BS));   // LSB from the DCO's true lock code
    endtask

    // the q-th fraction's value of a list (sorted here)
    function automatic real pct(input real v[$], input real q);
        real s[$] = v;
        int  i;
        s.sort();
        i = int'($ceil(q * s.size())) - 1;
        if (i < 0) i = 0;
        return s[i];
    endfunction

    real gs[11] = '{0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4};
    real ns[10] = '{5.0, 5.5, 6.3, 7.1, 8.0, 8.9, 10.0, 11.2, 12.7, 14.5};
    real rs[3]  = '{0.0, 0.1, 0.5};

    initial begin
        string s;
        @(negedge ckr); rst_n = 1'b0;
        @(negedge ckr); rst_n = 1'b1;
        check(!busy && !hold && !take && !done && u_offset == 0, "reset: idle, no hold, u_offset 0");

        // 1. The sweep.
        begin
            automatic real   vg[$], vn[$];
            automatic int    nex = 0;
            automatic string lex = "";
            automatic int    npts = 0, nbad = 0, ng5 = 0, ng2 = 0, nn5 = 0, nn2 = 0, nb10 = 0, nok = 0, ne = 0, nu = 0;
            automatic string lst = "", le = "";
            automatic int    pt = 0;
            foreach (rs[ri]) foreach (gs[gi]) foreach (ns[ni]) for (int p = 0; p < 2; p++) begin
                real bs, ph0;
                // The points of this DCO: KDCO = G*f_ref/(8*ntap) up to 6 MHz/LSB (the transistor DCO's is 2.5 to
                // 4.5 at its corners); the band step 16 .. 48 LSB (bands overlap by 25 % of the 64-code fine
                // range at most 48; the transistor DCO's is 24 to 50), spread over the points.
                if (gs[gi] * 250.0 / (8.0 * ns[ni]) > 6.0) continue;
                bs  = 16.0 + 32.0 * (0.7548776662 * (pt + 1) - $floor(0.7548776662 * (pt + 1)));
                ph0 = 8.0 * ns[ni] * (0.6180339887 * (pt + 1) - $floor(0.6180339887 * (pt + 1)));
                pt++;
                cal(gs[gi], ns[ni], rs[ri], bs, ph0);
                errors();
                npts++;
                if (done_at >= 0 && exact(30, 14)) nex++;
                else lex = {lex, $sformatf("\n  G %.2f ntap %.2f r %.1f:%s", G, NT, R, whyx)};
                if (!agrees()) begin
                    nbad++;
                    lst = {lst, $sformatf("\n  G %.2f ntap %.2f r %.1f phase %.2f:%s", G, NT, R, ph0, why)};
                end
                if (err) begin ne++; le = {le, $sformatf(" (%.1f, %.1f, %.1f)", G, NT, R)}; end
                // a point with err has no G: it counts as a miss
                if (!err && e_g <= 0.05) ng5++;
                if (!err && e_g <= 0.02) ng2++;
                if (!err && e_n <= 0.05) nn5++;
                if (!err && e_n <= 0.02) nn2++;
                if (!err) begin nok++; if (e_b <= 0.10) nb10++; if (e_u <= 0.25) nu++; end
                vg.push_back(err ? 1.0 : e_g);
                vn.push_back(err ? 1.0 : e_n);
            end
            check(nbad == 0, $sformatf("g, bstep, kp, ki, ntap and err agree with the bench's least squares at %0d of %0d points%s",
                                       npts - nbad, npts, lst));
            check(nex == npts, $sformatf("g, bstep, kp, ki, u_lock and err equal the header's integer formulas from ntap_cal's sn0, sn1, ntap_f at %0d of %0d points%s",
                                         nex, npts, lex));
            check(ng5 * 10 >= npts * 9, $sformatf("G within 5 %% of the DCO's at %0d of %0d points (%.1f %%, at least 90 %%, DR-4; a point with err counts as a miss)",
                                                  ng5, npts, 100.0 * ng5 / npts));
            $display("gain_cal figure: %0d points (G 0.4 .. 1.4 steps a cycle a LSB, ntap 5 .. 14.5, KDCO up to 6 MHz/LSB, r 0, 0.1, 0.5, two phases), err at %0d (G, ntap, r):%s",
                     npts, ne, le);
            $display("gain_cal figure: G within 2 %% at %.1f %%, within 5 %% at %.1f %%, 95th percentile of |error| %.2f %%",
                     100.0 * ng2 / npts, 100.0 * ng5 / npts, 100.0 * pct(vg, 0.95));
            $display("gain_cal figure: ntap within 2 %% at %.1f %% (DR-4's figure), within 5 %% at %.1f %%, 95th percentile %.2f %%",
                     100.0 * nn2 / npts, 100.0 * nn5 / npts, 100.0 * pct(vn, 0.95));
            $display("gain_cal figure: bstep within 10 %% of the band step at %0d of the %0d points without err", nb10, nok);
            check(nu * 10 >= nok * 9, $sformatf("u_lock within 1/4 LSB of the DCO's lock code u0 + r at %0d of the %0d points without err (at least 90 %%)",
                                                nu, nok));
        end

        // 1b. The lock band: lock codes far from FINE's code (the search step's offset), in a middle band, at
        // the range's ends, and each side's threshold.
        begin
            automatic int cs[7]  = '{14, 14, 31, 0, 14, 14, 14};
            automatic int us[7]  = '{45, 11, 45, 11, 30, 40, 14};
            automatic real rv[7] = '{23.0, -15.0, 15.0, -8.0, 0.0, 14.0, -10.0};
            automatic real bv[7] = '{39.0, 39.0, 24.0, 24.0, 39.0, 39.0, 39.0};
            foreach (cs[i]) begin
                automatic real want_u;
                automatic int  want_b;
                cal(0.75, 8.0, rv[i], bv[i], 2.3, cs[i], us[i]);
                // the band nearest the middle by the true lock code (with 39: 54 > 51 = (63 + 39)/2, 4 < 12)
                want_u = real'(us[i]) + rv[i];
                want_b = cs[i];
                if (2.0 * want_u - bv[i] > 63.0 && cs[i] != 31) begin want_b = cs[i] + 1; want_u -= bv[i]; end
                else if (2.0 * want_u + bv[i] < 63.0 && cs[i] != 0) begin want_b = cs[i] - 1; want_u += bv[i]; end
                want_u = want_u < 0.0 ? 0.0 : (want_u > 63.996 ? 63.996 : want_u);
                okx = done_at >= 0 && exact(us[i], cs[i]);
                check(okx && !err && int'(lock_band) == want_b
                      && absr(real'(u_lock) / 256.0 - want_u) <= 0.5,
                      $sformatf("lock code %.1f in band %0d (FINE's %0d, band step %.0f): lock_band %0d (want %0d), u_lock %.3f (want %.3f within 1/2 LSB), err %0d; exact:%s",
                                real'(us[i]) + rv[i], cs[i], us[i], bv[i], lock_band, want_b, real'(u_lock) / 256.0, want_u, err, whyx));
            end
        end

        // 2. The sequence of one CAL against the latency of docs/logic.md.
        cal(0.75, 8.3, 0.1, 30.0, 3.7);
        begin
            automatic int  c0 = 14;
            automatic int  nt_p = 0, nt_m = 0, first_p = -1, last_p = -1, first_m = -1, last_m = -1;
            automatic bit  ok_whole = 1'b1;
            for (int i = 0; i < NREC && i <= done_at + 1; i++) begin
                // Every reading taken: a whole period at +9 or -7 in band coarse0.
                if (rec_take[i] != 0) begin
                    if (!(rec_whole[i] != 0 && rec_rband[i] == c0 && (rec_roff[i] == 9 || rec_roff[i] == -7)))
                        ok_whole = 1'b0;
                    if (rec_roff[i] == 9) begin nt_p++; if (first_p < 0) first_p = i; last_p = i; end
                    else begin nt_m++; if (first_m < 0) first_m = i; last_m = i; end
                end
            end
            check(rec_off[0] == 9 && ok_whole,
                  "u0 30: u_offset +9 from the start edge; every reading taken had a whole period at +9 or -7 in band coarse0");
            check(nt_p == RAMP + 1 && nt_m == RAMP + 1 && last_p - first_p == RAMP && last_m - first_m == RAMP,
                  $sformatf("readings taken: %0d at +9 and %0d at -7, each %0d in a row (expected %0d)",
                            nt_p, nt_m, last_p - first_p + 1, RAMP + 1));
            // None more discarded than needed: the reading before each ramp's first was not whole at its
            // code, and the +8 ramp's code changed right after its last reading's period.
            check(!(rec_whole[first_p - 1] != 0 && rec_roff[first_p - 1] == 9)
                  && !(rec_whole[first_m - 1] != 0 && rec_roff[first_m - 1] == -7)
                  && !(rec_whole[last_p + 1] != 0 && rec_roff[last_p + 1] == 9),
                  $sformatf("no whole-period reading left out: +8 taken from cycle %0d, -8 from %0d (%0d discarded)",
                            first_p, first_m, first_m - last_p - 1));
            check(done_at == L1 + u_nc.SOLVE_CYCLES + u_gc.CALC_CYC && n_busy == done_at + 1
                  && rec_hold[done_at] != 0 && done_at + 1 <= 250,
                  $sformatf("done at cycle %0d, busy and hold for %0d cycles (the last reading at %0d, ntap_cal's solve %0d, then %0d cycles; CAL at most 250)",
                            done_at, n_busy, L1, u_nc.SOLVE_CYCLES, u_gc.CALC_CYC));
            check(!busy && !hold && !done && !take, "after done: idle, hold released");
        end

        // 3. The ramps' codes at u0 = 2, 32, 60: the DCO's codes, edge by edge from the start edge to done:
        // u0 for the start edge itself, then u_B and u_A in band coarse0 for RAMP + DISC edges each (RAMP + 1
        // whole-period readings need RAMP + 2 codes), u_2 in the adjacent band for RAMP_ADJ + DISC, then u0 in
        // coarse0; never a code mixing two ramps' (the fine code and the band change at the same edge). The
        // adjacent ramp: u0 >= 32 in band 15 at u0 - 32, else band 13 at u0 + 32.
        begin
            automatic int uus[3] = '{2, 32, 60};
            automatic int ubx[3] = '{16, 41, 63};          // u_B, u_A expected (u_A = min(max(u0 - 7, 0), 47))
            automatic int uax[3] = '{0, 25, 47};
            automatic int u2x[3] = '{34, 0, 28};
            automatic int adx[3] = '{13, 15, 15};
            foreach (uus[c]) begin
                automatic int ro[8], rb[8], rl[8];
                automatic int nr = 0, c0 = 14, adj = adx[c];
                automatic bit ok_seq;
                cal(0.75, 8.3, 0.1, 30.0, 2.7, c0, uus[c]);
                for (int e = 0; e <= done_at; e++) begin
                    if (nr > 0 && dco_off[e] == ro[nr - 1] && dco_band[e] == rb[nr - 1]) rl[nr - 1]++;
                    else if (nr < 8) begin ro[nr] = dco_off[e]; rb[nr] = dco_band[e]; rl[nr] = 1; nr++; end
                end
                ok_seq = (nr == 5) && (ro[0] == 0 && rb[0] == c0 && rl[0] == 1)
                         && (ro[1] + uus[c] == ubx[c] && rb[1] == c0 && rl[1] == RAMP + DISC)
                         && (ro[2] + uus[c] == uax[c] && rb[2] == c0 && rl[2] == RAMP + DISC)
                         && (ro[3] + uus[c] == u2x[c] && rb[3] == adj && rl[3] == RAMP_ADJ + DISC)
                         && (ro[4] == 0 && rb[4] == c0);
                s = "";
                for (int i = 0; i < nr; i++) s = {s, $sformatf(" (%0d, band %0d) x %0d", ro[i] + uus[c], rb[i], rl[i])};
                errors();
                okx = exact(uus[c], c0);
                check(ok_seq && agrees() && !err && okx,
                      $sformatf("u0 %0d: the DCO's fine codes and bands from the start edge to done:%s; g %.4f (G %.2f), bstep %.2f (%.1f), err %0d%s; exact:%s",
                                uus[c], s, real'(g) / 16384.0, G, real'(bstep) / 256.0, BS, err, why, whyx));
            end
        end

        // 4. Band 31: the adjacent band is 30, one band faster.
        cal(1.0, 8.3, 0.1, 20.0, 11.0, 31);
        errors();
        begin
            automatic bit saw30 = 1'b0;
            for (int i = 0; i <= done_at; i++) if (rec_band[i] == 30) saw30 = 1'b1;
            okx = exact(30, 31);
            check(saw30 && !err && agrees() && okx,
                  $sformatf("coarse0 = 31: adjacent band 30, bstep %.2f for %.1f, g %.4f (fit %.4f), err %0d%s; exact:%s",
                            real'(bstep) / 256.0, BS, real'(g) / 16384.0, ls_g, err, why, whyx));
        end

        // 5. The window on G and ntap; the resonant case.
        for (int i = 0; i < 2; i++) begin
            automatic real gx = (i == 0) ? 0.30 : 1.70;     // outside 0.375 .. 1.5
            cal(gx, 8.3, 0.1, 2.0 * 8.3 / gx, 5.0);
            okx = exact(30, 14);
            check(done_at >= 0 && err && agrees() && okx,
                  $sformatf("G %.2f (g %.4f, fit %.4f): err%s; exact:%s", gx, real'(g) / 16384.0, ls_g, why, whyx));
        end
        cal(0.75, 3.5, 0.1, 2.0 * 3.5 / 0.75, 1.0);
        check(done_at >= 0 && err && ntap_done && !ntap_ok, $sformatf("ntap 3.5 steps (reads %.3f): err", real'(ntap) / 8.0));
        cal(0.75, 15.5, 0.1, 2.0 * 15.5 / 0.75, 1.0);
        check(done_at >= 0 && err && ntap_done && !ntap_ok, $sformatf("ntap 15.5 steps (reads %.3f): err", real'(ntap) / 8.0));
        cal(1.0, 8.0, 0.0, 30.0, 3.3);
        check(done_at >= 0 && !err && ls_q >= 0.5,
              $sformatf("G 1.0, ntap 8.0, r 0 (8 steps a cycle at +-8 would be one tap in both ramps): at +9 and -7 the fit is determined (sum of SKK~ %.3f), no err", ls_q));
        cal(0.75, 6.0, 1.0, 30.0, 3.3);
        check(done_at >= 0 && err && !ntap_ok && ls_q < 0.5,
              $sformatf("resonant: G 0.75, ntap 6.0, r 1 (both ramps one tap a cycle): sum of SKK~ %.3f, err", ls_q));
        cal(0.75, 8.3, 0.1, 30.0, 1.0);
        check(done_at >= 0 && !err, "G 0.75, ntap 8.3 again: no err");

        // 6. An invalid sector during a ramp: err (the second fitted ramp, then the adjacent band's).
        err_at = 50;
        cal(0.75, 8.3, 0.1, 30.0, 1.0);
        check(done_at >= 0 && err, "an invalid sector reading in the second fitted ramp: err");
        err_at = 80;
        cal(0.75, 8.3, 0.1, 30.0, 1.0);
        err_at = -1;
        check(done_at >= 0 && err && ntap_ok, "an invalid sector reading in the adjacent band's ramp: err (ntap_cal ok)");

        // 7. start while busy: ignored (the same results and length as without it).
        begin
            automatic logic [15:0] g1, ki1;
            automatic logic [13:0] b1;
            automatic logic [11:0] kp1;
            automatic int d1;
            cal(1.2, 6.3, 0.5, 30.0, 9.9);
            g1 = g; b1 = bstep; kp1 = kp; ki1 = ki; d1 = done_at;
            extra_start = 50;
            cal(1.2, 6.3, 0.5, 30.0, 9.9);
            extra_start = -1;
            check(done_at == d1 && g == g1 && bstep == b1 && kp == kp1 && ki == ki1 && !err,
                  $sformatf("start at cycle 50 while busy: ignored (done at %0d, g %0d, as without: %0d, %0d)",
                            done_at, g, d1, g1));
        end

        // 7b. Ties and exact quotients: the header's rounding (half up in magnitude) and saturations.
        begin
            automatic int    nt = 0;
            automatic string lt = "";
            automatic int    ex[7] = '{0, 0, 0, 0, 0, 0, 0};
            for (int m = 1; m <= 6; m++) begin
                tie_mode = m;
                cal(0.75, 8.3, 0.1, 30.0, 1.0);
                okx = exact(30, 14) && !err;
                tie_mode = 0;
                // the expected halves, by hand: u_lock 256*23 +- 1235, bstep 15000, 5001, 15000, 5000
                ex = '{0, 23 * 256 + 1235, 23 * 256 - 1235, 15000, 5001, 15000, 5000};
                if (okx && (m <= 2 ? int'(u_lock) == ex[m] : int'(bstep) == ex[m])) nt++;
                else lt = {lt, $sformatf("\n  mode %0d:%s", m, whyx)};
                release ntap_f; release sn1; release sn0;
            end
            check(nt == 6, $sformatf("ties: 4096*|sn1|/Y and 256*|X|/Y at k + 1/2 (both signs of sn1, V and X) and a whole 256*X/Y with V < 0 round as the header states at %0d of 6%s",
                                     nt, lt));
        end

        // 8. Reset mid-CAL: idle at once; the next CAL gives what the same CAL gives without the reset.
        begin
            automatic logic [15:0] g1, ki1;
            automatic logic [13:0] b1;
            automatic logic [11:0] kp1;
            automatic logic [7:0]  n1;
            cal(0.75, 8.3, 0.1, 30.0, 2.0);
            g1 = g; b1 = bstep; kp1 = kp; ki1 = ki; n1 = ntap;
            reset_at = 100;
            cal(0.75, 8.3, 0.1, 30.0, 2.0);
            reset_at = -1;
            check(!busy && !hold && !take && !done && u_offset == 0 && coarse == 5'd0 && !ntap_done,
                  "reset at cycle 100 of CAL (ntap_cal solving): idle, no hold, u_offset 0, ntap_cal cleared");
            cal(0.75, 8.3, 0.1, 30.0, 2.0);
            check(done_at == L1 + u_nc.SOLVE_CYCLES + u_gc.CALC_CYC && !err && g == g1 && bstep == b1
                  && kp == kp1 && ki == ki1 && ntap == n1,
                  $sformatf("after the reset a CAL completes as without it: g %0d, ntap %0d, bstep %0d (%0d, %0d, %0d)",
                            g, ntap, bstep, g1, n1, b1));
        end

        check(n_solve > 0 && n_intrude == 0,
              $sformatf("gain_cal's operands to ntap_cal's adder are 0 while ntap_cal is not done (%0d cycles of %0d not)",
                        n_intrude, n_solve));
        $display("DONE checks = %0d", checks);
        $finish;
    end
endmodule
