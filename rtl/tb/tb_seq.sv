// Bench of seq: the sequencer alone, with behavioural stand-ins of its sub-blocks' handshakes.
//
// Stand-ins (bench code): band_search and fine_search answer start with a done pulse 35 and 42 edges later
// (5 and 6 steps of 7 edges) and hold their result after it; gain_cal is busy for GC_LEN edges after the edge
// that sees start, then pulses done with err as the case sets; lock_det raises locked after LOCK_AFTER
// cycles of ld_en and is held in reset while ld_en is low; lol is forced by the case. Every output of the
// stand-ins that seq only passes on (the searches' en/sync/os and codes, gain_cal's hold, u_offset and
// coarse, band_track's coarse) is a fresh random value every cycle, so that a wrong mux shows.
// Every cycle is recorded at the falling ckr edge (mid-cycle); the checks read the record against the
// state table of docs/logic.md and seq's header, rewritten here: the state sequence and the cycle of each
// start pulse, BIAS's 25 cycles, the lock timer's ERROR(NO_LOCK) 480 cycles after BIAS's entry (not at 479), every error code, ERROR held,
// auto-relock, the restart by the loop reset (a CTRL write) and the wait for the configuration in RESET.
// Prints one PASS or FAIL line per check and "DONE checks = N" at the end.
`timescale 1ps/1ps
module tb_seq;
    logic              ckr = 1'b0, rst_n = 1'b0;
    logic              cfg_valid = 1'b0, cfg_ar = 1'b0;
    logic [3:0]        cfg_n = 4'd12;
    logic [3:0]        state;
    logic [2:0]        err;
    logic              bs_start, fs_start, nc_clear, gc_start, bt_enable;
    logic              bs_done = 1'b0, bs_en = 1'b0, bs_sync = 1'b1, bs_os = 1'b1;
    logic [4:0]        bs_coarse = 5'd0;
    logic [5:0]        bs_fine = 6'd11;
    logic              fs_done = 1'b0, fs_en = 1'b0, fs_sync = 1'b1, fs_os = 1'b1;
    logic [5:0]        fs_fine = 6'd32;
    logic [7:0]        nc_ntap = 8'd77;
    logic              gc_busy = 1'b0, gc_done = 1'b0, gc_err = 1'b0, gc_hold = 1'b0;
    logic signed [7:0] gc_u_offset = 8'sd0;
    logic [13:0]       gc_u_lock = 14'd9000;
    logic [4:0]        gc_coarse = 5'd0;
    logic [4:0]        gc_lock_band = 5'd0;
    logic [4:0]        bt_coarse = 5'd0;
    logic              preset, hold, ld_en;
    logic [13:0]       u_preset;
    logic signed [7:0] u_offset;
    logic [7:0]        ntap;
    logic              locked = 1'b0, lol = 1'b0;
    logic [4:0]        coarse;
    logic              en, sync, os;
    logic [2:0]        nsel;

    seq dut (.*);

    always #2000 ckr = ~ckr;

    int checks = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (ok) $display("PASS seq: %s", what);
        else    $display("FAIL seq: %s", what);
    endtask

    localparam int BS_LEN = 35, FS_LEN = 42, GC_LEN = 100;

    // ------------------------------------------------------------------ stand-ins
    int  bs_cnt = -1, fs_cnt = -1, gc_cnt = -1, ld_cnt = 0;
    int  gc_len = GC_LEN;                       // gain_cal's busy edges (a long CAL in case 5)
    int  lock_after = 20;                       // cycles of ld_en before locked; < 0: never
    logic [4:0] bs_result = 5'd17;
    logic [5:0] fs_result = 6'd30;
    bit  gc_err_case = 1'b0;
    bit  force_lol = 1'b0;

    always @(posedge ckr) begin
        bs_done <= 1'b0;
        fs_done <= 1'b0;
        gc_done <= 1'b0;
        if (bs_start) bs_cnt <= 0;
        else if (bs_cnt >= 0) begin
            if (bs_cnt == BS_LEN - 1) begin bs_done <= 1'b1; bs_cnt <= -1; end
            else bs_cnt <= bs_cnt + 1;
        end
        if (fs_start) fs_cnt <= 0;
        else if (fs_cnt >= 0) begin
            if (fs_cnt == FS_LEN - 1) begin fs_done <= 1'b1; fs_cnt <= -1; end
            else fs_cnt <= fs_cnt + 1;
        end
        if (gc_start) begin gc_cnt <= 0; gc_busy <= 1'b1; end
        else if (gc_cnt >= 0) begin
            if (gc_cnt == gc_len - 1) begin gc_done <= 1'b1; gc_busy <= 1'b0; gc_err <= gc_err_case; gc_cnt <= -1; end
            else gc_cnt <= gc_cnt + 1;
        end
        // lock_det: reset while ld_en is low
        if (!ld_en) begin ld_cnt <= 0; locked <= 1'b0; lol <= 1'b0; end
        else begin
            ld_cnt <= ld_cnt + 1;
            if (lock_after >= 0 && ld_cnt + 1 == lock_after && !lol) locked <= 1'b1;
            if (force_lol) begin lol <= 1'b1; locked <= 1'b0; end
        end
        // random pass-through values; the results hold after done
        {bs_en, bs_sync, bs_os, fs_en, fs_sync, fs_os, gc_hold} <= 7'($urandom);
        gc_u_offset <= 8'($urandom);
        gc_u_lock   <= 14'($urandom);
        gc_coarse   <= 5'($urandom);
        gc_lock_band <= 5'($urandom);
        bt_coarse   <= 5'($urandom);
        bs_coarse   <= (bs_cnt >= 0 && !(bs_cnt == BS_LEN - 1)) ? 5'($urandom) : bs_result;
        fs_fine     <= (fs_cnt >= 0 && !(fs_cnt == FS_LEN - 1)) ? 6'($urandom) : fs_result;
        bs_fine     <= 6'd11;
    end

    // ------------------------------------------------------------------ record
    typedef struct packed {
        logic [3:0] state; logic [2:0] err; logic en, sync, os; logic [4:0] coarse;
        logic preset; logic [13:0] u_preset; logic hold; logic [7:0] u_offset; logic ld_en; logic [7:0] ntap;
        logic bt_enable, bs_start, fs_start, gc_start, nc_clear;
        logic bs_en, bs_sync, bs_os; logic [4:0] bs_coarse; logic [5:0] bs_fine;
        logic fs_en, fs_sync, fs_os; logic [5:0] fs_fine;
        logic gc_busy, gc_hold; logic [7:0] gc_u_offset; logic [4:0] gc_coarse; logic [4:0] bt_coarse;
        logic [13:0] gc_u_lock; logic [4:0] gc_lock_band;
        logic [2:0] nsel; logic rst_n;
    } rec_t;
    rec_t tr[$];
    always @(negedge ckr) begin
        tr.push_back('{state, err, en, sync, os, coarse, preset, u_preset, hold, u_offset, ld_en, ntap,
                       bt_enable, bs_start, fs_start, gc_start, nc_clear, bs_en, bs_sync, bs_os, bs_coarse,
                       bs_fine, fs_en, fs_sync, fs_os, fs_fine, gc_busy, gc_hold, gc_u_offset, gc_coarse,
                       bt_coarse, gc_u_lock, gc_lock_band, nsel, rst_n});
    end

    // The muxes against the table of docs/logic.md (seq's header), in cycles [a, b): the number of cycles
    // whose outputs differ from the table. coarse in ERROR: the coarse of the cycle before ERROR.
    function automatic int mux_errors(input int a, input int b);
        int n = 0;
        logic [4:0] last_coarse = 5'd0;
        for (int i = a; i < b; i++) begin
            rec_t r = tr[i];
            logic [2:0] ess;
            logic [4:0] c;
            logic pr, ho, le, be;
            logic [13:0] up;
            logic [7:0] uo;
            bit first;
            first = (i > 0) && (tr[i-1].state != r.state);
            up = {r.fs_fine, 8'd0}; uo = 8'd0; pr = 1'b0; ho = 1'b0; le = 1'b0; be = 1'b0; c = r.bs_coarse;
            case (r.state)
                4'd0, 4'd1: begin ess = 3'b011; pr = 1'b1; up = {r.bs_fine, 8'd0}; end
                4'd2: begin ess = {r.bs_en, r.bs_sync, r.bs_os}; pr = 1'b1; up = {r.bs_fine, 8'd0}; end
                4'd3: begin ess = {r.fs_en, r.fs_sync, r.fs_os}; pr = 1'b1; end
                4'd4: begin
                    ess = 3'b100; pr = first; ho = r.gc_busy ? r.gc_hold : 1'b1;
                    uo = r.gc_busy ? r.gc_u_offset : 8'd0; if (r.gc_busy) c = r.gc_coarse;
                end
                4'd5: begin ess = 3'b100; pr = first; le = 1'b1; up = r.gc_u_lock; c = r.gc_lock_band; end
                4'd6: begin ess = 3'b100; le = 1'b1; be = 1'b1; c = first ? r.gc_lock_band : r.bt_coarse; end
                default: begin ess = 3'b011; ho = 1'b1; c = last_coarse; le = (r.err == 3'd5); end
            endcase
            if (r.state != 4'd7) last_coarse = r.coarse;
            if ({r.en, r.sync, r.os} != ess || r.coarse != c || r.preset != pr || (pr && r.u_preset != up) ||
                r.hold != ho || r.u_offset != uo || r.ld_en != le || r.bt_enable != be) begin
                if (n < 3) $display("  mux differs at cycle %0d: state %0d", i, r.state);
                n++;
            end
        end
        return n;
    endfunction

    function automatic int first_of(input int s, input int from = 0);
        for (int i = from; i < tr.size(); i++) if (tr[i].state == 4'(s)) return i;
        return -1;
    endfunction
    function automatic int count_of(input int s, input int from, input int to);
        int n = 0;
        for (int i = from; i < to && i < tr.size(); i++) if (tr[i].state == 4'(s)) n++;
        return n;
    endfunction
    // cycles in [from, to) with the pulse high, as a string of their indices relative to 'rel'
    function automatic string pulses(input int which, input int from, input int to, input int rel);
        string s = "";
        for (int i = from; i < to && i < tr.size(); i++) begin
            logic p;
            case (which)
                0: p = tr[i].bs_start; 1: p = tr[i].fs_start; 2: p = tr[i].gc_start; default: p = tr[i].nc_clear;
            endcase
            if (p) s = {s, $sformatf("%0d ", i - rel)};
        end
        return s;
    endfunction

    task automatic cycles(input int n);
        repeat (n) @(posedge ckr);
    endtask

    // loop reset over one ckr edge, configuration withheld; then the configuration after 'wait_cfg' cycles
    task automatic restart(input int n, input bit ar, input int wait_cfg = 3);
        @(negedge ckr); #1;
        rst_n = 1'b0;
        cfg_valid = 1'b0;
        force_lol = 1'b0;
        @(negedge ckr); #1;
        rst_n = 1'b1;
        cycles(wait_cfg);
        @(negedge ckr); #1;
        cfg_n = 4'(n);
        cfg_ar = ar;
        cfg_valid = 1'b1;
    endtask

    task automatic wait_state(input int s, input int max);
        for (int i = 0; i < max && state != 4'(s); i++) @(posedge ckr);
        #1;
    endtask
    task automatic wait_leave(input int s, input int max);
        for (int i = 0; i < max && state == 4'(s); i++) @(posedge ckr);
        #1;
    endtask
    // the last k records are all RESET
    function automatic bit all_reset(input int k);
        for (int i = tr.size() - k; i < tr.size(); i++) if (tr[i].state != 4'd0) return 1'b0;
        return 1'b1;
    endfunction

    initial begin
        int t0, tb, tband, tfine, tcal, tacq, tlk, terr, n;
        static logic [5:0] codes[4] = '{6'd0, 6'd63, 6'd1, 6'd62};
        static logic [3:0] ns[4] = '{4'd9, 4'd15, 4'd10, 4'd14};

        // ---------------------------------------------------------------- 1. power-up and the whole sequence
        cycles(2);
        #1;
        check(state == 4'd0 && err == 3'd0 && !en && sync && os && ntap == 8'd64,
              "reset: RESET, no error, DCO off (en 0, sync 1, os 1), ntap 8.0 steps");
        rst_n = 1'b1;
        cycles(100);
        #1;
        check(state == 4'd0, "without the configuration transfer seq stays in RESET (100 cycles)");
        t0 = tr.size();
        @(negedge ckr); #1;
        cfg_n = 4'd12; cfg_valid = 1'b1;
        wait_state(6, 2000);
        cycles(30);
        tb = first_of(1, t0); tband = first_of(2, t0); tfine = first_of(3, t0); tcal = first_of(4, t0);
        tacq = first_of(5, t0); tlk = first_of(6, t0);
        check(tb == t0 + 1, $sformatf("RESET -> BIAS at the edge that sees cfg_valid (cycle %0d after it)", tb - t0));
        check(tband - tb == 25 && count_of(1, t0, tr.size()) == 25, $sformatf("BIAS lasts 25 cycles (%0d)", tband - tb));
        check(pulses(0, t0, tr.size(), tband) == "0 ", $sformatf("bs_start once, in BAND's first cycle (at %s)",
              pulses(0, t0, tr.size(), tband)));
        check(tfine - tband == BS_LEN + 2, $sformatf("BAND -> FINE at the edge that sees bs_done (%0d cycles)", tfine - tband));
        check(pulses(1, t0, tr.size(), tfine) == "0 ", "fs_start once, in FINE's first cycle");
        check(tcal - tfine == FS_LEN + 2, $sformatf("FINE -> CAL at the edge that sees fs_done (%0d cycles)", tcal - tfine));
        check(tr[tcal].preset && tr[tcal].u_preset == {fs_result, 8'd0} && !tr[tcal + 1].preset,
              $sformatf("CAL's first cycle presets u0 = {FINE's code %0d, 8'd0}, then no preset", fs_result));
        check(pulses(2, t0, tr.size(), tcal) == "1 " && pulses(3, t0, tr.size(), tcal) == "1 ",
              "gc_start and nc_clear once, in CAL's second cycle (one edge after the preset)");
        check(tacq - tcal == GC_LEN + 3 && tr[tacq].preset && tr[tacq].u_preset == tr[tacq].gc_u_lock &&
              !tr[tacq + 1].preset && !tr[tacq].hold,
              $sformatf("CAL -> ACQUIRE at the edge that sees gc_done (%0d cycles), gain_cal's u_lock preset once, hold released",
                        tacq - tcal));
        check(tr[tacq - 1].ntap == 8'd64 && tr[tacq].ntap == nc_ntap,
              "ntap 8.0 steps until CAL ends, ntap_cal's value from ACQUIRE on");
        check(tlk - tacq == lock_after + 1, $sformatf("ACQUIRE -> LOCKED at the edge that sees locked (%0d cycles)", tlk - tacq));
        n = mux_errors(t0, tr.size());
        check(n == 0, $sformatf("RESET to LOCKED: coarse, fine preset/hold/offset, en/sync/os, ld_en, bt_enable as the table (%0d cycles differ)", n));
        check(nsel == 3'd2 && state == 4'd6 && err == 3'd0, "N = 12: nsel = 2; LOCKED holds with no error");

        // ---------------------------------------------------------------- 2. loss of lock without auto-relock
        t0 = tr.size();
        @(negedge ckr); #1;
        force_lol = 1'b1;
        cycles(3);
        #1;
        terr = first_of(7, t0);
        check(state == 4'd7 && err == 3'd5, $sformatf("lol without auto-relock: ERROR(LOL) (state %0d, err %0d)", state, err));
        force_lol = 1'b0;
        cycles(500);
        #1;
        n = mux_errors(t0, tr.size());
        check(state == 4'd7 && err == 3'd5 && n == 0 && tr[tr.size() - 1].coarse == tr[terr - 1].coarse,
              $sformatf("ERROR holds 500 cycles: DCO off, integrator held, coarse kept (%0d cycles differ)", n));

        // ---------------------------------------------------------------- 3. the loop reset (CTRL write) restarts
        restart(14, 1'b1, 40);
        #1;
        t0 = tr.size();
        check(all_reset(40),
              "a loop reset pulse in ERROR: RESET at once, held there until the configuration arrives (40 cycles)");
        wait_state(6, 2000);
        check(state == 4'd6 && nsel == 3'd4, "after it, with N = 14: LOCKED again, nsel = 4");

        // ---------------------------------------------------------------- 4. auto-relock
        t0 = tr.size();
        @(negedge ckr); #1;
        force_lol = 1'b1;
        @(negedge ckr); #1;
        force_lol = 1'b0;
        wait_leave(6, 10);
        wait_state(6, 2000);
        tband = first_of(2, t0);
        check(tband >= 0 && tband - t0 <= 2 && first_of(7, t0) < 0 && tr[tband].ntap == 8'd64 &&
              pulses(0, t0, tr.size(), tband) == "0 " && first_of(0, t0) < 0 && first_of(1, t0) < 0,
              $sformatf("lol with auto-relock: straight to BAND (bs_start, ntap 8.0 again), no ERROR, no RESET or BIAS (BAND %0d cycles after lol, bs_start at %s)",
                        tband - t0, pulses(0, t0, tr.size(), tband)));
        check(state == 4'd6 && first_of(3, tband) >= 0 && first_of(4, tband) >= 0 && first_of(5, tband) >= 0,
              "... then FINE, CAL, ACQUIRE and LOCKED again");
        n = mux_errors(t0, tr.size());
        check(n == 0, $sformatf("auto-relock: the muxes as the table (%0d cycles differ)", n));

        // ---------------------------------------------------------------- 5. ACQUIRE timeout
        lock_after = -1;
        restart(12, 1'b0);
        t0 = tr.size();
        wait_state(7, 3000);
        tb = first_of(1, t0); terr = first_of(7, t0);
        check(state == 4'd7 && err == 3'd2 && terr - tb == 480,
              $sformatf("no lock: ERROR(NO_LOCK) 480 cycles after BIAS's entry (%0d)", terr - tb));
        tb = first_of(1, t0); tacq = first_of(5, t0);
        lock_after = 480 - (tacq - tb) - 1;
        restart(12, 1'b0);
        t0 = tr.size();
        wait_state(6, 3000);
        cycles(2);
        check(first_of(6, t0) >= 0 && first_of(7, t0) < 0 && first_of(6, t0) - first_of(1, t0) == 480,
              $sformatf("locked seen at the 480th edge after BIAS's entry: LOCKED, not ERROR (not at 479; ACQUIRE %0d cycles)",
                        lock_after + 1));
        // a CAL longer than the timer (the 9-bit count would wrap at 512 without its hold): ERROR(NO_LOCK) at
        // the first ACQUIRE edge
        gc_len = 600;
        restart(12, 1'b0);
        t0 = tr.size();
        wait_state(7, 3000);
        check(state == 4'd7 && err == 3'd2 && first_of(5, t0) >= 0 && first_of(7, t0) - first_of(5, t0) == 1,
              $sformatf("CAL of %0d cycles: ERROR(NO_LOCK) one cycle after ACQUIRE's entry (%0d)", gc_len,
                        first_of(7, t0) - first_of(5, t0)));
        gc_len = GC_LEN;
        lock_after = 20;

        // ---------------------------------------------------------------- 6. CAL error
        gc_err_case = 1'b1;
        restart(12, 1'b0);
        t0 = tr.size();
        wait_state(7, 3000);
        cycles(5);
        check(state == 4'd7 && err == 3'd3 && first_of(5, t0) < 0 && first_of(7, t0) - first_of(4, t0) == GC_LEN + 3,
              "gain_cal's err: ERROR(CAL) at the edge that sees done, no ACQUIRE");
        gc_err_case = 1'b0;

        // ---------------------------------------------------------------- 7. RANGE
        for (int i = 0; i < 4; i++) begin
            fs_result = codes[i];
            restart(12, 1'b0);
            t0 = tr.size();
            wait_state(3, 3000);
            wait_leave(3, 100);
            cycles(2);
            #1;
            if (codes[i] == 6'd0 || codes[i] == 6'd63)
                check(state == 4'd7 && err == 3'd4 && first_of(4, t0) < 0,
                      $sformatf("FINE ends at %0d: ERROR(RANGE), no CAL", codes[i]));
            else
                check(state == 4'd4 && first_of(7, t0) < 0,
                      $sformatf("FINE ends at %0d: CAL (not RANGE)", codes[i]));
        end
        fs_result = 6'd30;

        // ---------------------------------------------------------------- 8. N outside 10..14
        for (int i = 0; i < 4; i++) begin
            restart(int'(ns[i]), 1'b0);
            t0 = tr.size();
            cycles(3);
            #1;
            if (ns[i] == 4'd9 || ns[i] == 4'd15)
                check(state == 4'd7 && err == 3'd6 && first_of(1, t0 - 2) < 0,
                      $sformatf("N = %0d transferred: ERROR(CFG), no BIAS", ns[i]));
            else
                check(state == 4'd1 && nsel == 3'(ns[i] - 4'd10),
                      $sformatf("N = %0d transferred: BIAS, nsel = %0d", ns[i], ns[i] - 4'd10));
        end

        // ---------------------------------------------------------------- 9. the loop reset in mid-state
        restart(12, 1'b0);
        wait_state(4, 3000);
        cycles(30);
        restart(12, 1'b0, 10);
        t0 = tr.size();
        #1;
        check(all_reset(10) && !gc_start && preset && !hold && ntap == 8'd64,
              "the loop reset in CAL: RESET at once, no calibration, preset, ntap 8.0");
        wait_state(6, 3000);
        n = mux_errors(t0, tr.size());
        check(state == 4'd6 && n == 0, "... and from there to LOCKED again with the muxes as the table");

        $display("DONE checks = %0d", checks);
        $finish;
    end
endmodule
