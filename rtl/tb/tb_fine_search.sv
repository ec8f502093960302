// Bench of fine_search: the 6-step fine SAR against a behavioural analog side.
//
// The analog side (bench only), as in tb_band_search: the DCO's period at each code is a table,
// T(c, f) = t0 + a*c + b*f ps (monotonic: a larger code is slower; the bands overlap, a < 63*b). The analog
// top retimes en and sync at each reference edge: en rising restarts the ring, which gives its first edge
// L after that edge; sync high clears the one-shot divider and holds it, sync low at the restart edge
// releases its count, and fb rises 4N DCO periods after the first edge and stays high until sync clears it
// again. en falling stops the ring (a count not yet done never ends). The early/late sampler reads fb at
// every reference edge and pipra_core's input register delivers that reading as rd_elq at the next ckr
// edge. ckr is the reference inverted: it falls at each reference edge and rises half a period after it.
// The trial fine code reaches the DCO through the loop filter's register (seq presets the integrator with
// fine_code), one ckr edge later; the coarse code is the band that band_search's rule gives (seq holds it).
//
// Tables: three corner-like tables whose end points (coarse 0 fine 0, coarse 31 fine 63) and fine LSB at
// 3 GHz are the blocks bench's f_max, f_min and KDCO at tt, ss and ff in the README's CI run of commit
// 7599877 (5.439/1.607 GHz, 3.629 MHz; 4.109/1.007 GHz, 4.505 MHz; 6.774/2.334 GHz, 3.286 MHz; these fits
// give 47.6 %, 26.5 % and 63.8 % band overlap), and "ss-25%": ss's end points with the band overlap at the
// specification's limit (25 %: a band step of 47.25 fine LSB); each at L = 0, 50 and 90 ps (90 ps is above
// the largest restart latency that run measured, 89.35 ps at ss), N = 10..14.
//
// Checks, against expectations computed here from the table alone: the result is the largest fine code
// whose period reads fast (closed form, not a search), and at L = 0 its frequency lies at or above N*f_ref
// by less than one LSB; every step's trial code follows the SAR from that step's reading, and the DCO's
// code holds from each restart to its reading; en, sync, os, busy, done at every edge (s0: en 0, sync 1;
// s1..s6: en 1, sync 0; os 1) and 42 edges from start to done; a band two codes too slow ends at 0 and two
// too fast at 63 from real readings. Bad inputs: start while busy (the search restarts), start held for
// three cycles, rd_elq stuck at 0 and at 1 (0 and 63), reset in mid-search.
// Prints one PASS or FAIL line per check and "DONE checks = N" at the end.
`timescale 1ps/1ps
module tb_fine_search;
    logic       ckr = 1'b0, rst_n = 1'b1, start = 1'b0, rd_elq = 1'b0;
    logic       busy, done, en, sync, os;
    logic [5:0] fine_code;

    fine_search dut (.*);

    localparam real TREF  = 4000.0;          // ps, 250 MHz
    localparam int  STEPS = 6;
    localparam int  EDGES = 7;                // ckr edges a step (docs/logic.md, the search step)
    localparam int  HOLD  = 11;               // fine held during BAND (S-6): the band rule's fine code
    localparam int  FMAX  = 63;               // fine range 0 .. 63

    always #2000 ckr = ~ckr;                  // falls at each reference edge, rises half a period after

    int checks = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (ok) $display("PASS fine_search: %s", what);
        else    $display("FAIL fine_search: %s", what);
    endtask

    // ---- the analog side ----
    real t0 = 184.0, a = 13.3, b = 0.4;       // the DCO table, ps
    real lat = 0.0;                           // the ring's start latency L, ps
    int  n_div = 12;
    int  stuck = -1;                          // -1: the sampler drives rd_elq; 0 or 1: rd_elq stuck there
    logic [4:0] c_band = 5'd10;               // the coarse code seq holds during FINE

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
                fb_rise = t + lat + 4.0 * n_div * period(int'(c_band), int'(fine_reg));
                cleared = 1'b0;
            end
            rs_t = t;
            rs_c = int'(c_band);
            rs_f = int'(fine_reg);
            n_restart++;
        end else if (en_r && en && cleared) begin   // count released on a running ring (phase unknown)
            fb_rise = t + (4.0 * n_div + 0.5) * period(int'(c_band), int'(fine_reg));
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
            (int'(c_band) != rs_c || int'(fine_reg) != rs_f))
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

    function automatic int clamp(input real x, input int top);
        if (x < 0.0)  return 0;
        if (x > top)  return top;
        return int'(x);
    endfunction

    function automatic int band_rule();       // closed form: the largest c with T(c, 11) <= thr
        real x;
        x = $floor((thr() - t0 - b * HOLD) / a);
        return clamp(x, 31);
    endfunction

    function automatic int fine_expected();   // closed form: the largest f with T(c_band, f) <= thr
        real cb, x;
        if (stuck >= 0) return stuck == 1 ? FMAX : 0;
        cb = c_band;
        x = $floor((thr() - t0 - a * cb) / b);
        return clamp(x, FMAX);
    endfunction

    int exp_trial[STEPS];
    int obs_trial[STEPS];

    task automatic sar_expect();               // the SAR from this bench's own readings
        int code = 0;
        for (int k = 0; k < STEPS; k++) begin
            exp_trial[k] = code | (32 >> k);
            if (reads_fast(int'(c_band), exp_trial[k])) code = exp_trial[k];
        end
    endtask

    // Outputs at edge i of a search (0 = the edge that saw start); i = 42 is the end.
    function automatic bit edge_ok(input int i, input int result);
        int k, si;
        if (i == STEPS * EDGES)
            return done && !busy && en && !sync && os && int'(fine_code) == result;
        k  = i / EDGES;
        si = i % EDGES;
        return busy && !done && os && en == (si != 0) && sync == (si == 0) && int'(fine_code) == exp_trial[k];
    endfunction

    // One search. start is high for `held` edges; with restart_at > 0 a second pulse is seen by edge
    // restart_at of the first search. Returns the edges from the last start to done (-1: none within 80)
    // and whether every edge's outputs were right; the trial codes seen are in obs_trial.
    task automatic search(input int held, input int restart_at, output int n_edges, output bit seq_ok);
        int  i, result;
        bit  again;
        sar_expect();
        result = fine_expected();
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
        obs_trial[0] = int'(fine_code);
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
            if (i % EDGES == 0 && i < STEPS * EDGES) obs_trial[i / EDGES] = int'(fine_code);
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
            if (done || busy || !en || sync || !os || int'(fine_code) != result) seq_ok = 1'b0;
        end
    endtask

    function automatic string name(input int corner);
        case (corner)
            0: return "tt-like";
            1: return "ss-like";
            2: return "ff-like";
            default: return "ss-25%";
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

    function automatic string trials();
        return $sformatf("%0d %0d %0d %0d %0d %0d", obs_trial[0], obs_trial[1], obs_trial[2], obs_trial[3],
                         obs_trial[4], obs_trial[5]);
    endfunction

    int  ne, res, exp_f, eband;
    bit  sok, one_lsb;
    real ftgt, fres, fnext;

    initial begin
        // Reset.
        #1;
        rst_n = 1'b0;
        #1;
        check(!busy && !done && !en && sync && os && fine_code == 6'd32,
              "reset: busy 0, done 0, en 0, sync 1, os 1, fine_code 32");
        #5000;
        @(negedge ckr);
        rst_n = 1'b1;
        repeat (3) @(posedge ckr);
        #1;
        check(!busy && !done && !en && sync && os && fine_code == 6'd32,
              "idle after reset: en 0, sync 1, os 1, fine_code 32 held");

        // 1. Corner-like tables, N = 10..14, L = 0, 50 and 90 ps, in the band of band_search's rule.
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
                    c_band = 5'(band_rule());
                    search(1, -1, ne, sok);
                    res = int'(fine_code);
                    exp_f = fine_expected();
                    ftgt = 1.0e6 / (TREF / n);                          // MHz
                    fres = 1.0e6 / period(int'(c_band), res);
                    fnext = 1.0e6 / period(int'(c_band), res + 1);
                    check(res == exp_f,
                          $sformatf("%s N=%0d L=%0.0f ps band %0d: fine %0d, expected %0d (largest reading fast; f - N*f_ref = %0.2f MHz, LSB %0.2f MHz)",
                                    name(corner), n, lat, c_band, res, exp_f, fres - ftgt, fres - fnext));
                    check(ne == STEPS * EDGES && sok,
                          $sformatf("%s N=%0d L=%0.0f ps: %0d edges start to done (42), en/sync/os/busy/done at every edge",
                                    name(corner), n, lat, ne));
                    check(obs_trial == exp_trial && !code_moved && n_restart == STEPS,
                          $sformatf("%s N=%0d L=%0.0f ps: trials %s follow each reading; code held through each of %0d counts",
                                    name(corner), n, lat, trials(), n_restart));
                    if (li == 0) begin
                        one_lsb = res < FMAX && fres >= ftgt && fnext < ftgt;
                        check(one_lsb,
                              $sformatf("%s N=%0d L=0: f(fine %0d) = %0.2f MHz at or above N*f_ref = %0.2f MHz, f(fine %0d) = %0.2f MHz below",
                                        name(corner), n, res, fres, ftgt, res + 1, fnext));
                    end
                end
            end
        end

        // 2. Bands out of reach, from real readings (tt-like, N = 12, L = 0).
        set_table(5.439, 1.607, 3.6291);
        lat = 0.0;
        n_div = 12;
        eband = band_rule();
        c_band = 5'(eband + 2);
        search(1, -1, ne, sok);
        check(fine_code == 6'd0 && fine_expected() == 0 && ne == STEPS * EDGES && sok,
              $sformatf("band %0d, two slower than the rule's %0d: every trial reads slow, fine %0d (0)", c_band, eband, fine_code));
        c_band = 5'(eband - 2);
        search(1, -1, ne, sok);
        check(fine_code == 6'd63 && fine_expected() == FMAX && ne == STEPS * EDGES && sok,
              $sformatf("band %0d, two faster than the rule's %0d: every trial reads fast, fine %0d (63)", c_band, eband, fine_code));

        // 3. Bad inputs (tt-like table, N = 12, L = 0, the rule's band).
        c_band = 5'(eband);
        // start while busy: the search restarts from step 1 at the edge that sees it.
        search(1, 17, ne, sok);
        check(ne == STEPS * EDGES && sok && int'(fine_code) == fine_expected() && obs_trial == exp_trial,
              $sformatf("start again, seen at edge 17 (step 3): restarted, done %0d edges after it (42), fine %0d (%0d)",
                        ne, fine_code, fine_expected()));
        search(1, 42, ne, sok);
        check(ne == STEPS * EDGES && sok && int'(fine_code) == fine_expected(),
              $sformatf("start again, seen at edge 42 (where done would rise): no done there, restarted, done %0d edges later, fine %0d",
                        ne, fine_code));
        search(3, -1, ne, sok);
        check(ne == STEPS * EDGES && sok && int'(fine_code) == fine_expected(),
              $sformatf("start held 3 cycles: step 1's s0 at each, done %0d edges after the last, fine %0d", ne, fine_code));
        // rd_elq stuck.
        stuck = 0;
        search(1, -1, ne, sok);
        check(ne == STEPS * EDGES && sok && fine_code == 6'd0, $sformatf("rd_elq stuck at 0: fine %0d (0), %0d edges", fine_code, ne));
        stuck = 1;
        search(1, -1, ne, sok);
        check(ne == STEPS * EDGES && sok && fine_code == 6'd63, $sformatf("rd_elq stuck at 1: fine %0d (63), %0d edges", fine_code, ne));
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
        check(!busy && !done && !en && sync && os && fine_code == 6'd32,
              "reset at edge 20 of a search: busy 0, en 0, sync 1, os 1, fine_code 32 at once");
        repeat (2) @(posedge ckr);
        @(negedge ckr);
        rst_n = 1'b1;
        sok = 1'b1;
        for (int j = 0; j < 50; j++) begin
            @(posedge ckr); #1;
            if (busy || done || en || !sync || !os || fine_code != 6'd32) sok = 1'b0;
        end
        check(sok, "after reset released: 50 edges idle, no done, en 0, sync 1, fine_code 32");
        search(1, -1, ne, sok);
        check(ne == STEPS * EDGES && sok && int'(fine_code) == fine_expected(),
              $sformatf("a search after the reset: fine %0d (%0d), %0d edges", fine_code, fine_expected(), ne));

        $display("DONE checks = %0d", checks);
        $finish;
    end
endmodule
