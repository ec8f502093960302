// Bench of apb: the register block alone, with the ckr side's status inputs driven by the bench.
//
// pclk 100 MHz, ckr 250 MHz (asynchronous: pclk's edges 1.3 ns off ckr's), ckr stopped and restarted by the
// bench as the reference would be. An APB master (AMBA 3: setup, then access until PREADY) counts the access
// cycles of every transfer; a monitor counts pclk edges with PREADY low.
// Checks: reset values; every rw register written and read back (field widths); every read-only register
// against the status the ckr side gave it (snapshot); PSLVERR for addresses not in the map, writes to
// read-only registers and CTRL with N outside 10..14 (CTRL kept, no restart); no PSLVERR otherwise; PREADY
// always 1 and every transfer two pclk cycles with ckr running, stopped and stopped in the middle of a
// write; the loop reset (asserted while disabled, pulsed by a CTRL write, not by KP0/KI0 writes) with the
// ckr side's configuration at its reset values meanwhile, the configuration transfer after every release
// (cfg_valid, the values) and after KP0/KI0 writes; STATUS
// right after a CTRL write not showing the old lock; NO_REF from power-up and with the reference stopped
// within 68 pclk (state 7, error 1, locked 0, loop reset asserted), not before 64; the ref/8 watchdog
// running while the loop is held in reset (enable 0); the reference's return releasing the loop reset and
// sending the configuration again, with N written while the reference was away (S-3).
// Prints one PASS or FAIL line per check and "DONE checks = N" at the end.
`timescale 1ps/1ps
module tb_apb;
    logic        pclk = 1'b0, presetn = 1'b0, psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        ckr = 1'b0;
    logic        rst_n, cfg_valid, cfg_ar;
    logic [3:0]  cfg_n;
    logic [11:0] cfg_kp0;
    logic [15:0] cfg_ki0;
    logic [3:0]  st_state = 4'd0;
    logic [2:0]  st_err = 3'd0;
    logic        st_locked = 1'b0, st_lol = 1'b0;
    logic [4:0]  st_coarse = '0;
    logic [5:0]  st_fine = '0;
    logic [13:0] st_u = '0;
    logic [15:0] st_g = '0;
    logic [7:0]  st_ntap = '0;
    logic [11:0] st_kp = '0;
    logic [15:0] st_ki = '0;
    logic [13:0] st_bstep = '0;

    apb dut (.*);

    // clocks: pclk free-running; ckr runs while ref_on
    bit ref_on = 1'b1;
    initial begin
        #1300;
        forever #5000 pclk = ~pclk;
    end
    always begin
        if (ref_on) begin
            #2000 ckr = 1'b1;
            #2000 ckr = 1'b0;
        end else #1000;
    end

    int checks = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (ok) $display("PASS apb: %s", what);
        else    $display("FAIL apb: %s", what);
    endtask

    // monitors
    int n_pclk = 0, n_notready = 0, n_rst_fall = 0, n_cfg_rise = 0;
    always @(posedge pclk) begin
        n_pclk++;
        if (!pready) n_notready++;
    end
    always @(negedge rst_n) n_rst_fall++;
    always @(posedge cfg_valid) n_cfg_rise++;

    // APB master: setup, then access until PREADY; n_acc = access cycles of the last transfer
    int n_xfer = 0, n_long = 0, n_acc;
    task automatic xfer(input bit w, input logic [7:0] a, input logic [31:0] d, output logic [31:0] rd,
                        output bit err);
        @(posedge pclk); #1;
        psel = 1'b1; penable = 1'b0; pwrite = w; paddr = a; pwdata = d;
        @(posedge pclk); #1;
        penable = 1'b1;
        n_acc = 1;
        @(negedge pclk);
        while (!pready && n_acc < 50) begin @(negedge pclk); n_acc++; end
        rd = prdata;
        err = pslverr;
        @(posedge pclk); #1;
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
        n_xfer++;
        if (n_acc != 1) n_long++;
    endtask
    task automatic wr(input logic [7:0] a, input logic [31:0] d, output bit err);
        logic [31:0] rd;
        xfer(1'b1, a, d, rd, err);
    endtask
    task automatic rd(input logic [7:0] a, output logic [31:0] d, output bit err);
        xfer(1'b0, a, 32'd0, d, err);
    endtask
    function automatic logic [31:0] ctrl(input bit en, input int n, input bit ar);
        return {26'd0, ar, 4'(n), en};
    endfunction
    task automatic pclks(input int n);
        repeat (n) @(posedge pclk);
    endtask

    // NO_REF: from the call (the reference's stop, or presetn's release), the pclk edges until apb's no_ref
    // register is set (dt, -1 if not within max edges) and the time from ref/8's last change to it in pclk
    // periods (dc); then STATUS read through APB (s).
    realtime t_r8 = 0;
    logic    r8_last = 1'b0;
    always @(posedge ckr) begin
        #1;
        if (dut.div8[2] != r8_last) begin r8_last = dut.div8[2]; t_r8 = $realtime - 1; end
    end
    task automatic wait_noref(input int max, output int dt, output real dc, output logic [31:0] s);
        bit e;
        int n0 = n_pclk;
        dt = -1;
        dc = -1.0;
        for (int i = 0; i < max; i++) begin
            @(posedge pclk); #1;
            if (dut.no_ref) begin dt = n_pclk - n0; dc = ($realtime - 1 - t_r8) / 10000.0; break; end   // dc in pclk periods
        end
        rd(8'h0C, s, e);
    endtask

    initial begin
        logic [31:0] d, s;
        bit e, ok;
        int n0, dt, nc, nb;
        real dc;

        // ---------------------------------------------------------------- 1. reset values
        pclks(3);
        #1 presetn = 1'b1;
        rd(8'h00, d, e); ok = (d == 32'h18) && !e;
        rd(8'h04, d, e); ok &= (d == 32'd83) && !e;
        rd(8'h08, d, e); ok &= (d == 32'd688) && !e;
        rd(8'h0C, d, e); ok &= (d == 32'd0) && !e;
        check(ok, "reset: CTRL = enable 0, N 12, auto_relock 0; KP0 = 83, KI0 = 688; STATUS 0");
        pclks(20);
        check(!rst_n && !cfg_valid && cfg_n == 4'd12 && !cfg_ar && cfg_kp0 == 12'd83 && cfg_ki0 == 16'd688,
              "enable 0: the loop reset is asserted, no configuration on the ckr side (N 12, ar 0, KP0, KI0 reset)");

        // ---------------------------------------------------------------- 2. rw registers
        ok = 1'b1;
        wr(8'h04, 32'hFFFF_F123, e); ok &= !e; rd(8'h04, d, e); ok &= (d == 32'h123);
        wr(8'h08, 32'hABCD_8765, e); ok &= !e; rd(8'h08, d, e); ok &= (d == 32'h8765);
        check(ok, "KP0 keeps bits 11:0, KI0 bits 15:0 of the write; upper bits read 0");
        ok = 1'b1;
        for (int n = 10; n <= 14; n++) begin
            wr(8'h00, 32'hFFFF_FFC0 | ctrl(1'b0, n, n[0]), e); ok &= !e;
            rd(8'h00, d, e); ok &= (d == ctrl(1'b0, n, n[0]));
        end
        check(ok, "CTRL: N = 10..14 and auto_relock written and read back, no PSLVERR, bits 31:6 read 0");

        // ---------------------------------------------------------------- 3. PSLVERR
        ok = 1'b1;
        foreach (bad_addr[i]) begin
            rd(bad_addr[i], d, e); ok &= e && (d == 0);
            wr(bad_addr[i], 32'h1, e); ok &= e;
        end
        check(ok, "PSLVERR and read data 0 for addresses not in the map (0x2C, 0x30, 0xFC, unaligned 0x01, 0x06, 0x0F)");
        ok = 1'b1;
        rd(8'h00, s, e);
        for (int a = 12; a <= 40; a += 4) begin
            wr(8'(a), 32'hFFFF_FFFF, e); ok &= e;
        end
        rd(8'h00, d, e); ok &= (d == s);
        check(ok, "PSLVERR for a write to each read-only register (0x0C..0x28); CTRL untouched");
        ok = 1'b1;
        n0 = n_rst_fall;
        wr(8'h00, ctrl(1'b1, 12, 1'b0), e); ok &= !e;          // enable, N = 12
        pclks(30);
        n0 = n_rst_fall; nc = n_cfg_rise;
        foreach (bad_n[i]) begin
            wr(8'h00, ctrl(1'b1, bad_n[i], 1'b1), e); ok &= e;
            rd(8'h00, d, e); ok &= (d == ctrl(1'b1, 12, 1'b0)) && !e;
        end
        pclks(30);
        check(ok && n_rst_fall == n0 && n_cfg_rise == nc && rst_n,
              "CTRL with N = 0, 9, 15: PSLVERR, CTRL keeps its whole value, no loop restart");
        ok = 1'b1;
        for (int a = 0; a <= 40; a += 4) begin rd(8'(a), d, e); ok &= !e; end
        wr(8'h04, 32'd83, e); ok &= !e;
        wr(8'h08, 32'd688, e); ok &= !e;
        check(ok, "no PSLVERR for reads of every mapped address and writes to KP0, KI0");

        // ---------------------------------------------------------------- 4. loop reset and configuration
        pclks(10);
        n0 = n_rst_fall; nc = n_cfg_rise;
        wr(8'h04, 32'd77, e);
        wr(8'h08, 32'd2001, e);
        wr(8'h00, ctrl(1'b1, 13, 1'b1), e);
        pclks(1);
        #1 ok = !rst_n || (n_rst_fall == n0 + 1);
        ok &= rst_n || (cfg_n == 4'd12 && !cfg_ar && !cfg_valid);
        pclks(20);
        check(ok && n_rst_fall == n0 + 1 && rst_n, "a CTRL write pulses the loop reset once; the reset is released");
        check(n_cfg_rise == nc + 1 && cfg_valid && cfg_n == 4'd13 && cfg_ar && cfg_kp0 == 12'd77 &&
              cfg_ki0 == 16'd2001, $sformatf("after the release the configuration reaches ckr: N %0d, ar %0d, KP0 %0d, KI0 %0d",
                                            cfg_n, cfg_ar, cfg_kp0, cfg_ki0));
        n0 = n_rst_fall;
        wr(8'h04, 32'd99, e);
        wr(8'h08, 32'd3003, e);
        pclks(20);
        check(n_rst_fall == n0 && cfg_kp0 == 12'd99 && cfg_ki0 == 16'd3003 && cfg_valid,
              "KP0, KI0 written while running: transferred without a loop reset");
        // transfer in flight: STATUS[16] seen 1 right after a KP0 write, 0 later
        wr(8'h04, 32'd100, e);
        rd(8'h0C, d, e);
        pclks(20);
        rd(8'h0C, s, e);
        check(d[16] && !s[16] && cfg_kp0 == 12'd100, "STATUS[16]: transfer in flight just after a write, clear after the acknowledge");

        // ---------------------------------------------------------------- 5. status snapshots
        @(posedge ckr); #1;
        st_state = 4'd6; st_err = 3'd0; st_locked = 1'b1; st_lol = 1'b0; st_coarse = 5'd21;
        st_fine = 6'd37; st_u = 14'h25A3; st_g = 16'hBEEF; st_ntap = 8'd67; st_kp = 12'hA5C;
        st_ki = 16'h1357; st_bstep = 14'h1E40;
        pclks(20);
        ok = 1'b1;
        rd(8'h0C, d, e); ok &= (d == 32'h0000_0016);
        rd(8'h10, d, e); ok &= (d == 32'd21);
        rd(8'h14, d, e); ok &= (d == {2'd0, 14'h25A3, 10'd0, 6'd37});
        rd(8'h18, d, e); ok &= (d == 32'hBEEF);
        rd(8'h1C, d, e); ok &= (d == 32'd67);
        rd(8'h20, d, e); ok &= (d == 32'hA5C);
        rd(8'h24, d, e); ok &= (d == 32'h1357);
        rd(8'h28, d, e); ok &= (d == 32'h1E40);
        check(ok, "STATUS, BAND, FINE (fine, u), G, NTAP, KP, KI, BSTEP read what the ckr side gave");
        @(posedge ckr); #1;
        st_state = 4'd7; st_err = 3'd5; st_locked = 1'b0; st_lol = 1'b1;
        pclks(20);
        rd(8'h0C, d, e);
        check(d == 32'h0000_0527, "STATUS fields: state 7, lol (bit 5), error 5 (bits 10:8)");
        @(posedge ckr); #1;
        st_state = 4'd6; st_err = 3'd0; st_locked = 1'b1; st_lol = 1'b0;
        pclks(20);
        wr(8'h00, ctrl(1'b1, 13, 1'b1), e);
        rd(8'h0C, d, e);
        check(d[3:0] == 4'd0 && !d[4], $sformatf("STATUS just after a CTRL write: state 0, not locked (0x%08h)", d));

        // ---------------------------------------------------------------- 6. PREADY with ckr running
        check(n_notready == 0 && n_long == 0,
              $sformatf("ckr running: PREADY 1 at every pclk edge, %0d transfers all of two pclk cycles", n_xfer));

        // ---------------------------------------------------------------- 7. the reference stops
        pclks(20);
        rd(8'h0C, d, e);
        ok = (d[3:0] == 4'd6) && d[4];
        @(posedge ckr); #10;
        ref_on = 1'b0;
        nb = n_long;
        wait_noref(100, dt, dc, s);
        check(ok && dt > 0 && dt <= 68 && s[3:0] == 4'd7 && s[10:8] == 3'd1 && !s[4],
              $sformatf("reference stopped while locked: STATUS NO_REF (state 7, error 1, locked 0) within 68 pclk (%0d)", dt));
        check(dc >= 64.0, $sformatf("... and not before 64 pclk without a ref/8 change (%.1f)", dc));
        check(!rst_n, "NO_REF: the loop reset is asserted (with no ckr)");
        ok = 1'b1;
        rd(8'h10, d, e); ok &= (d == 32'd21);
        rd(8'h18, d, e); ok &= (d == 32'hBEEF);
        check(ok, "with the reference away the last snapshot stays (BAND, G)");
        // CTRL write while away (S-3): N = 14; a KP0 write too
        nc = n_cfg_rise;
        wr(8'h00, ctrl(1'b1, 14, 1'b0), e); ok = !e;
        wr(8'h04, 32'd123, e); ok &= !e;
        rd(8'h0C, d, e);
        check(ok && d[3:0] == 4'd7 && d[10:8] == 3'd1 && !d[16] && !cfg_valid && n_cfg_rise == nc,
              "CTRL (N = 14) and KP0 written while away: taken without PSLVERR, nothing transferred, no pending transfer");
        // stopped in the middle of a write: ckr stops between setup and access
        ref_on = 1'b1;
        pclks(10);
        fork
            wr(8'h08, 32'd4321, e);
            begin @(posedge pclk); #3000 ref_on = 1'b0; end
        join
        rd(8'h08, d, e);
        check(d == 32'd4321 && !e, "reference stopped in the middle of a KI0 write: the write completes and is kept");
        pclks(100);
        rd(8'h0C, d, e);
        check(n_notready == 0 && n_long == nb && d[3:0] == 4'd7,
              $sformatf("ckr stopped: PREADY 1 at every pclk edge, every transfer of two pclk cycles (%0d transfers)", n_xfer));
        // the return
        nc = n_cfg_rise;
        @(negedge pclk);
        ref_on = 1'b1;
        n0 = n_pclk;
        dt = -1;
        for (int i = 0; i < 40; i++) begin
            rd(8'h0C, d, e);
            if (d[3:0] != 4'd7) begin dt = n_pclk - n0; break; end
        end
        pclks(10);
        check(dt > 0 && rst_n && n_cfg_rise == nc + 1,
              $sformatf("the reference returns: NO_REF clears (%0d pclk), loop reset released, configuration sent again", dt));
        check(cfg_n == 4'd14 && !cfg_ar && cfg_kp0 == 12'd123 && cfg_ki0 == 16'd4321,
              $sformatf("S-3: the N (and KP0, KI0) written while the reference was away are the ones used (N %0d)", cfg_n));

        // ---------------------------------------------------------------- 8. ref/8 outside the loop reset
        wr(8'h00, ctrl(1'b0, 12, 1'b0), e);
        pclks(200);
        rd(8'h0C, d, e);
        check(!rst_n && d[3:0] == 4'd0 && d[10:8] == 3'd0,
              "enable 0 (loop reset held), reference running: no NO_REF after 200 pclk (ref/8 outside the loop reset)");
        ref_on = 1'b0;
        wait_noref(100, dt, dc, s);
        check(dt > 0 && dt <= 68 && s[3:0] == 4'd7 && s[10:8] == 3'd1,
              $sformatf("enable 0, reference stopped: NO_REF within 68 pclk (%0d)", dt));
        ref_on = 1'b1;
        pclks(20);

        // ---------------------------------------------------------------- 9. no reference from power-up
        ref_on = 1'b0;
        @(negedge pclk);
        presetn = 1'b0;
        pclks(3);
        nc = n_cfg_rise;
        fork
            wait_noref(100, dt, dc, s);
            begin
                @(negedge pclk);
                presetn = 1'b1;
                wr(8'h00, ctrl(1'b1, 12, 1'b0), e);
                rd(8'h0C, d, e);
                ok = (d[3:0] == 4'd0) && d[16] && !e;
            end
        join
        check(ok && dt >= 64 && dt <= 68 && s[3:0] == 4'd7 && s[10:8] == 3'd1 && !s[4] && !s[16] && !rst_n &&
              n_cfg_rise == nc,
              $sformatf("no reference from power-up: enable written, NO_REF after %0d pclk, loop reset held, no transfer", dt));
        pclks(300);
        rd(8'h0C, d, e);
        check(d[3:0] == 4'd7 && d[10:8] == 3'd1 && n_notready == 0 && n_long == 0,
              "... NO_REF holds; PREADY 1 and two-cycle transfers throughout");
        ref_on = 1'b1;
        pclks(30);
        check(rst_n && cfg_valid && cfg_n == 4'd12 && n_cfg_rise == nc + 1,
              "the reference arrives: loop reset released and the configuration transferred");

        $display("DONE checks = %0d", checks);
        $finish;
    end

    logic [7:0] bad_addr[6] = '{8'h2C, 8'h30, 8'hFC, 8'h01, 8'h06, 8'h0F};
    int         bad_n[3]    = '{0, 9, 15};
endmodule
