// Bench of band_search: the 5-step coarse SAR against a behavioural analog side.
//
// The analog side (bench only): the DCO's period at each code is a table, T(c, f) = t0 + a*c + b*f ps
// (monotonic: a larger code is slower; the bands overlap, a < 63*b). The analog top retimes en and sync at
// each reference edge: en rising restarts the ring, which gives its first edge L after that edge; sync high
// clears the one-shot divider and holds it, sync low at the restart edge releases its count, and fb rises
// 4N DCO periods after the first edge and stays high until sync clears it again. en falling stops the ring
// (a count not yet done never ends). The early/late sampler reads fb at every reference edge and
// pipra_core's input register delivers that reading as rd_elq at the next ckr edge. ckr is the reference
// inverted: it falls at each reference edge and rises half a period after it. The fine code reaches the DCO
// through the loop filter's register (seq presets the integrator with fine_code), one ckr edge later.
//
// Tables: three corner-like tables whose end points (coarse 0 fine 0, coarse 31 fine 63) and fine LSB at
// 3 GHz are the blocks bench's f_max, f_min and KDCO at tt, ss and ff in the README's CI run of commit
// 7599877 (5.439/1.607 GHz, 3.629 MHz; 4.109/1.007 GHz, 4.505 MHz; 6.774/2.334 GHz, 3.286 MHz; these fits
// give 47.6 %, 26.5 % and 63.8 % band overlap), and "ss-25%": ss's end points with the band overlap at the
// specification's limit (25 %: a band step of 47.25 fine LSB); each at L = 0, 50 and 90 ps (90 ps is above
// the largest restart latency that run measured, 89.35 ps at ss); two DR-1 tables where the first trial
// (coarse 16) is 9 % fast and the second (coarse 24) 13 % slow at N = 12 and 13.
//
// Checks, against expectations computed here from the table alone: the result is the largest coarse code
// whose fine-11 period reads fast (closed form, not a search); every step's trial code follows the SAR
// from that step's reading, and the code holds from each restart to its reading; en, sync, os, busy, done
// at every edge (s0: en 0, sync 1; s1..s6: en 1, sync 0; os 1) and 35 edges from start to done; the
// wanted fine code (N*f_ref) in the chosen band lies inside 10 % .. 90 % of the fine range (DR-2) whenever
// some band of the table allows it. Bad inputs: start while busy (the search restarts), start held for
// three cycles, rd_elq stuck at 0 and at 1 (0 and 31), reset in mid-search.
// Prints one PASS or FAIL line per check and "DONE checks = N" at the end.
`timescale 1ps/1ps
module tb_band_search;
    logic       ckr = 1'b0, rst_n = 1'b1, start = 1'b0, rd_elq = 1'b0;
    logic       busy, done, en, sync, os;
    logic [4:0] coarse;
    logic [5:0] fine_code;

    band_search dut (.*);

    localparam real TREF  = 4000.0;          // ps, 250 MHz
    localparam int  STEPS = 5;
    localparam int  EDGES = 7;                // ckr edges a step (docs/logic.md, the search step)
    localparam int  HOLD  = 11;               // fine held during BAND (S-6, docs/logic.md)
    localparam int  FMAX  = 63;               // fine range 0 .. 63

    always #2000 ckr = ~ckr;                  // falls at each reference edge, rises half a period after

    int checks = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (ok) $display("PASS band_search: %s", what);
        else    $display("FAIL band_search: %s", what);
    endtask

    // ---- the analog side ----
    real t0 = 184.0, a = 13.3, b = 0.4;       // the DCO table, ps
    real lat = 0.0;                           // the ring's start latency L, ps
    int  n_div = 12;
    int  stuck = -1;                          // -1: the sampler drives rd_elq; 0 or 1: rd_elq stuck there

    function automatic real period(input int c, input int f);
        return t0 + a * c + b * f;
    endfunction

    logic [5:0] fine_reg = 6'd32;             // the loop filter's fine register
    logic       en_r = 1'b0;                  // en as retimed at the last reference edge
    logic       elq = 1'b0;                   // the sampler's output
    bit         cleared = 1'b0;               // the divider cleared by sync and not released since
    real        fb_rise = 1.0e30;             // when fb rises in this count (1e30: never)
    real        rs_t = -1.0e30;               // the last restart
    int         rs_c = 0, rs_f = 0;           // the code at the last restart
    int         n_restart = 0;
    bit         code_moved = 1'b0;            // the code changed between a restart and its reading

    always @(negedge ckr) begin : reference_edge
        real t;
        t = $realtime;
        elq = (t >= fb_rise);                 // fb as the sampler sees it at this edge
        if (en_r && !en && t < fb_rise)       // the ring stops: an unfinished count never ends
            fb_rise = 1.0e30;
        if (sync) begin                       // divider cleared and held
            fb_rise = 1.0e30;
            cleared = 1'b1;
        end else if (!en_r && en) begin       // the ring restarts on this edge
            if (cleared) begin                // ... and the same edge releases the count
                fb_rise = t + lat + 4.0 * n_div * period(int'(coarse), int'(fine_reg));
                cleared = 1'b0;
            end
            rs_t = t;
            rs_c = int'(coarse);
            rs_f = int'(fine_reg);
            n_restart++;
        end else if (en_r && en && cleared) begin   // count released on a running ring (phase unknown)
            fb_rise = t + (4.0 * n_div + 0.5) * period(int'(coarse), int'(fine_reg));
            cleared = 1'b0;
        end
        en_r = en;
    end

    always @(posedge ckr) begin : input_register
        rd_elq   <= (stuck < 0) ? elq : stuck[0];
        fine_reg <= fine_code;
    end

    always @(posedge ckr) begin : code_watch
        #1;
        if ($realtime > rs_t && $realtime <= rs_t + 4.0 * TREF && $realtime < fb_rise &&
            (int'(coarse) != rs_c || int'(fine_reg) != rs_f))
            code_moved = 1'b1;
    end

    // ---- expectations from the table ----
    function automatic real thr();            // the longest period that reads fast
        return (4.0 * TREF - lat) / (4.0 * n_div);
    endfunction

    function automatic bit reads_fast(input int c, input int f);
        if (stuck >= 0) return stuck[0];
        return lat + 4.0 * n_div * period(c, f) <= 4.0 * TREF;
    endfunction

    function automatic int band_expected();   // closed form: the largest c with T(c, 11) <= thr
        real x;
        if (stuck >= 0) return stuck == 1 ? 31 : 0;
        x = $floor((thr() - t0 - b * HOLD) / a);
        if (x < 0.0)  return 0;
        if (x > 31.0) return 31;
        return int'(x);
    endfunction

    function automatic real wanted(input int c);  // the fine code of N*f_ref in band c
        return (TREF / n_div - t0 - a * c) / b;
    endfunction

    int exp_trial[STEPS];
    int obs_trial[STEPS];

    task automatic sar_expect();               // the SAR from this bench's own readings
        int code = 0;
        for (int k = 0; k < STEPS; k++) begin
            exp_trial[k] = code | (16 >> k);
            if (reads_fast(exp_trial[k], HOLD)) code = exp_trial[k];
        end
    endtask

    // Outputs at edge i of a search (0 = the edge that saw start); i = 35 is the end.
    function automatic bit edge_ok(input int i, input int result);
        int k, si;
        if (i == STEPS * EDGES)
            return done && !busy && en && !sync && os && int'(coarse) == result && int'(fine_code) == HOLD;
        k  = i / EDGES;
        si = i % EDGES;
        return busy && !done && os && en == (si != 0) && sync == (si == 0) &&
               int'(coarse) == exp_trial[k] && int'(fine_code) == HOLD;
    endfunction

    // One search. start is high for `held` edges; with restart_at > 0 a second pulse is seen by edge
    // restart_at of the first search.
    // Returns the edges from the last start to done (-1: none within 80), whether every edge's outputs
    // were right, and the trial codes seen.
    task automatic search(input int held, input int restart_at, output int n_edges, output bit seq_ok);
        int  i, result;
        bit  again;
        sar_expect();
        result = band_expected();
        seq_ok = 1'b1;
        n_edges = -1;
        code_moved = 1'b0;
        n_restart = 0;
        again = restart_at > 0;
        @(negedge ckr);
        start = 1'b1;
        for (int h = 0; h < held; h++) begin
            @(posedge ckr); #1;
            if (!edge_ok(0, result)) seq_ok = 1'b0;
        end
        start = 1'b0;
        i = 0;
        obs_trial[0] = int'(coarse);
        while (i < 80) begin
            if (again && i == restart_at - 1) begin
                @(negedge ckr);
                start = 1'b1;
                @(posedge ckr); #1;
                start = 1'b0;
                again = 1'b0;
                i = 0;
                n_restart = 0;
                code_moved = 1'b0;
            end else begin
                @(posedge ckr); #1;
                i++;
            end
            if (i % EDGES == 0 && i < STEPS * EDGES) obs_trial[i / EDGES] = int'(coarse);
            if (done) begin
                n_edges = i;
                if (!edge_ok(i, result)) seq_ok = 1'b0;
                break;
            end
            if (i >= STEPS * EDGES || !edge_ok(i, result)) seq_ok = 1'b0;
        end
        // After done: a one-cycle pulse, then the result and en 1, sync 0, os 1 held.
        for (int j = 0; j < 10; j++) begin
            @(posedge ckr); #1;
            if (done || busy || !en || sync || !os || int'(coarse) != result) seq_ok = 1'b0;
        end
    endtask

    function automatic string name(input int corner);
        case (corner)
            0: return "tt-like";
            1: return "ss-like";
            2: return "ff-like";
            3: return "ss-25%";
            default: return "DR-1";
        endcase
    endfunction

    // A corner-like table from f(0, 0), f(31, 63) in GHz and the fine LSB at 3 GHz in MHz.
    task automatic set_table(input real fmax, input real fmin, input real kdco);
        t0 = 1000.0 / fmax;
        b  = kdco * 1.0e6 / 9.0e18 * 1.0e12;
        a  = (1000.0 / fmin - t0 - FMAX * b) / 31.0;
    endtask

    // The same end points with the band step (1 - overlap)*63 fine LSB.
    task automatic set_table_overlap(input real fmax, input real fmin, input real overlap);
        real st;
        st = (1.0 - overlap) * FMAX;
        t0 = 1000.0 / fmax;
        b  = (1000.0 / fmin - t0) / (31.0 * st + FMAX);
        a  = st * b;
    endtask

    // The DR-1 table at N: T(16, 11) = T_target/1.09, T(24, 11) = T_target/0.87, band step 33 LSB.
    task automatic set_table_dr1(input int n);
        real tt;
        tt = TREF / n;
        a  = (tt / 0.87 - tt / 1.09) / 8.0;
        b  = a / 33.0;
        t0 = tt / 1.09 - 16.0 * a - HOLD * b;
    endtask

    int  ne, res, exp_c;
    bit  sok, allowed, in_win;
    real w, w2, lo, hi;
    string why;

    initial begin
        // Reset.
        #1;
        rst_n = 1'b0;
        #1;
        check(!busy && !done && !en && sync && os && coarse == 5'd0 && fine_code == 6'(HOLD),
              "reset: busy 0, done 0, en 0, sync 1, os 1, coarse 0, fine_code 11");
        #5000;
        @(negedge ckr);
        rst_n = 1'b1;
        repeat (3) @(posedge ckr);
        #1;
        check(!busy && !done && !en && sync && os && coarse == 5'd0,
              "idle after reset: en 0, sync 1, os 1, coarse 0 held");

        // 1. Corner-like tables, N = 10..14, L = 0, 50 and 90 ps.
        for (int corner = 0; corner < 4; corner++) begin
            for (int li = 0; li < 3; li++) begin
                for (int n = 10; n <= 14; n++) begin
                    case (corner)
                        0: set_table(5.439, 1.607, 3.6291);
                        1: set_table(4.109, 1.007, 4.5047);
                        2: set_table(6.774, 2.334, 3.2862);
                        default: set_table_overlap(4.109, 1.007, 0.25);
                    endcase
                    lat = li == 2 ? 90.0 : li * 50.0;
                    n_div = n;
                    search(1, -1, ne, sok);
                    res = int'(coarse);
                    exp_c = band_expected();
                    check(res == exp_c, $sformatf("%s N=%0d L=%0.0f ps: coarse %0d, expected %0d (largest band whose fine-11 period %0.2f ps <= %0.2f ps)",
                          name(corner), n, lat, res, exp_c, period(exp_c, HOLD), thr()));
                    check(ne == STEPS * EDGES && sok,
                          $sformatf("%s N=%0d L=%0.0f ps: %0d edges start to done (35), en/sync/os/busy/done at every edge",
                                    name(corner), n, lat, ne));
                    check(obs_trial == exp_trial && !code_moved && n_restart == STEPS,
                          $sformatf("%s N=%0d L=%0.0f ps: trials %0d %0d %0d %0d %0d follow each reading; code held through each of %0d counts",
                                    name(corner), n, lat, obs_trial[0], obs_trial[1], obs_trial[2],
                                    obs_trial[3], obs_trial[4], n_restart));
                    // DR-2: the wanted code of the chosen band within 10 % .. 90 % of the fine range.
                    lo = 0.1 * FMAX;
                    hi = 0.9 * FMAX;
                    w = wanted(res);
                    allowed = 1'b0;
                    for (int c = 0; c < 32; c++) begin
                        w2 = wanted(c);
                        if (w2 >= lo && w2 <= hi) allowed = 1'b1;
                    end
                    in_win = w >= lo && w <= hi;
                    why = allowed ? "the table allows it" : "no band of the table allows it";
                    check(allowed && in_win,
                          $sformatf("%s N=%0d L=%0.0f ps: wanted fine %0.2f in band %0d within %0.1f .. %0.1f (DR-2; %s)",
                                    name(corner), n, lat, w, res, lo, hi, why));
                end
            end
        end

        // 2. DR-1: a trial 9 % fast must read fast and one 13 % slow must read slow.
        for (int n = 12; n <= 13; n++) begin
            set_table_dr1(n);
            lat = 0.0;
            n_div = n;
            search(1, -1, ne, sok);
            check(obs_trial[1] == 24 && obs_trial[2] == 20,
                  $sformatf("DR-1 N=%0d: coarse 16 at %0.3f x N*f_ref kept (next trial %0d, 24), coarse 24 at %0.3f dropped (next %0d, 20)",
                            n, (TREF / n) / period(16, HOLD), obs_trial[1], (TREF / n) / period(24, HOLD), obs_trial[2]));
            check(int'(coarse) == band_expected() && ne == STEPS * EDGES && sok,
                  $sformatf("DR-1 N=%0d: coarse %0d, expected %0d, %0d edges", n, coarse, band_expected(), ne));
        end

        // 3. Bad inputs (tt-like table, N = 12, L = 0).
        set_table(5.439, 1.607, 3.6291);
        lat = 0.0;
        n_div = 12;
        // start while busy: the search restarts from step 1 at the edge that sees it.
        search(1, 17, ne, sok);
        check(ne == STEPS * EDGES && sok && int'(coarse) == band_expected() && obs_trial == exp_trial,
              $sformatf("start again, seen at edge 17 (step 3): restarted, done %0d edges after it (35), coarse %0d (%0d)",
                        ne, coarse, band_expected()));
        search(1, 35, ne, sok);
        check(ne == STEPS * EDGES && sok && int'(coarse) == band_expected(),
              $sformatf("start again, seen at edge 35 (where done would rise): no done there, restarted, done %0d edges later, coarse %0d",
                        ne, coarse));
        search(3, -1, ne, sok);
        check(ne == STEPS * EDGES && sok && int'(coarse) == band_expected(),
              $sformatf("start held 3 cycles: step 1's s0 at each, done %0d edges after the last, coarse %0d", ne, coarse));
        // rd_elq stuck.
        stuck = 0;
        search(1, -1, ne, sok);
        check(ne == STEPS * EDGES && sok && coarse == 5'd0, $sformatf("rd_elq stuck at 0: coarse %0d (0), %0d edges", coarse, ne));
        stuck = 1;
        search(1, -1, ne, sok);
        check(ne == STEPS * EDGES && sok && coarse == 5'd31, $sformatf("rd_elq stuck at 1: coarse %0d (31), %0d edges", coarse, ne));
        stuck = -1;
        // Reset in mid-search: outputs to their reset values at once, no done afterwards.
        @(negedge ckr);
        start = 1'b1;
        @(posedge ckr); #1;
        start = 1'b0;
        repeat (20) @(posedge ckr);
        #700;
        rst_n = 1'b0;
        #1;
        check(!busy && !done && !en && sync && os && coarse == 5'd0 && fine_code == 6'(HOLD),
              "reset at edge 20 of a search: busy 0, en 0, sync 1, os 1, coarse 0 at once");
        repeat (2) @(posedge ckr);
        @(negedge ckr);
        rst_n = 1'b1;
        sok = 1'b1;
        for (int j = 0; j < 50; j++) begin
            @(posedge ckr); #1;
            if (busy || done || en || !sync || !os || coarse != 5'd0) sok = 1'b0;
        end
        check(sok, "after reset released: 50 edges idle, no done, en 0, sync 1, coarse 0");
        search(1, -1, ne, sok);
        check(ne == STEPS * EDGES && sok && int'(coarse) == band_expected(),
              $sformatf("a search after the reset: coarse %0d (%0d), %0d edges", coarse, band_expected(), ne));

        $display("DONE checks = %0d", checks);
        $finish;
    end
endmodule
