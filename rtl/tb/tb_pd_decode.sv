// Bench of pd_decode: every sector and the wrap, every reading at every ntap of the designed range (4.0 to
// 15.0 steps), mid-rise, invalid sector patterns and the sector given for them, TDC bubbles, and ntap used
// from the edge after it changes.
// Prints one PASS or FAIL line per check and "DONE checks = N" at the end.
`timescale 1ps/1ps
module tb_pd_decode;
    logic               clk = 1'b0, rst_n = 1'b1;
    logic [7:0]         sec = 8'b0000_1111;
    logic [15:0]        tdc = '0;
    logic [7:0]         ntap = 8'd64;
    logic signed [9:0]  e;
    logic               sec_err;
    logic [2:0]         k_out;
    logic [4:0]         tp_out;

    pd_decode dut (.clk, .rst_n, .sec, .tdc, .ntap, .e, .sec_err, .k(k_out), .tp(tp_out));

    // ntap enters the sector multiples' registers: a new value is used from the next edge.
    task automatic set_ntap(input logic [7:0] v);
        ntap = v;
        @(posedge clk); #1;
    endtask

    int checks = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (ok) $display("PASS pd_decode: %s", what);
        else    $display("FAIL pd_decode: %s", what);
    endtask

    // Sector pattern of a healthy 8-phase clock: taps k-3 .. k high.
    function automatic logic [7:0] sector(input int k);
        logic [7:0] s = '0;
        for (int i = 0; i < 4; i++) s[(k - i + 8) % 8] = 1'b1;
        return s;
    endfunction

    function automatic logic [15:0] thermo(input int n);
        logic [15:0] t = '0;
        for (int i = 0; i < n && i < 16; i++) t[i] = 1'b1;
        return t;
    endfunction

    // Reference: the equation in real numbers.
    function automatic real e_ref(input int k, input int tp, input real nt);
        real r = (k + 1) * nt - tp - 3.5;
        if (r >= 4 * nt)       r = r - 8 * nt;
        else if (r < -4 * nt)  r = r + 8 * nt;
        return r;
    endfunction

    function automatic real e_real(input logic signed [9:0] v);
        return real'(v) / 8.0;
    endfunction

    // Wrap a phase (steps) into [-4*nt, 4*nt).
    function automatic real wrap(input real x, input real nt);
        real p = 8 * nt;
        while (x >= 4 * nt) x -= p;
        while (x < -4 * nt) x += p;
        return x;
    endfunction

    // ntap codes (Q5.3): 7.625, 8.0, 12.5, 5.0, 14.5; invalid sector patterns.
    logic [7:0] codes[5] = '{8'd61, 8'd64, 8'd100, 8'd40, 8'd116};
    logic [7:0] pats[6]  = '{8'h00, 8'hFF, 8'b1010_1010, 8'b1110_1110, 8'b0001_0001, 8'b1100_1100};

    initial begin
        int bad;
        real nt, phi, tr, err;
        int k, tp;
        logic signed [9:0]  held;

        #10 rst_n = 1'b0;      // an edge, so that the asynchronous reset acts
        #990 rst_n = 1'b1;

        // 1. The equation at every sector and every TDC count, several ntap (Q5.3 codes).
        foreach (codes[i]) begin
            set_ntap(codes[i]);
            nt = real'(ntap) / 8.0;
            bad = 0;
            for (k = 0; k < 8; k++)
                for (tp = 0; tp <= 16; tp++) begin
                    sec = sector(k); tdc = thermo(tp); #1;
                    if (sec_err || e_real(e) != e_ref(k, tp, nt)) bad++;
                    if (int'(k_out) != k || int'(tp_out) != tp) bad++;
                end
            check(bad == 0, $sformatf("equation at all 8 sectors x 17 counts, ntap = %.3f; k, t' out (%0d mismatches)", nt, bad));
        end

        // 1b. Every ntap code of the designed range, 32 .. 120 (4.0 to 15.0 steps), every sector and count.
        bad = 0;
        for (int c = 32; c <= 120; c++) begin
            set_ntap(8'(c));
            nt = real'(c) / 8.0;
            for (k = 0; k < 8; k++)
                for (tp = 0; tp <= 16; tp++) begin
                    sec = sector(k); tdc = thermo(tp); #1;
                    if (sec_err || e_real(e) != e_ref(k, tp, nt)) bad++;
                end
        end
        check(bad == 0, $sformatf("equation at every ntap 4.0 .. 15.0 steps (Q5.3 32 .. 120), 8 sectors x 17 counts (%0d mismatches)", bad));

        // 1c. All 256 sector patterns: sec_err unless exactly one 1-to-0 boundary, k the highest boundary
        //     (0 with none), t' whatever the pattern.
        bad = 0;
        for (int p = 0; p < 256; p++) begin
            int nb, hi;
            nb = 0; hi = 0;
            for (int j = 0; j < 8; j++)
                if (p[j] && !p[(j + 1) % 8]) begin nb++; hi = j; end
            sec = 8'(p); tdc = thermo(p % 17); #1;
            if (sec_err != (nb != 1) || int'(k_out) != hi || int'(tp_out) != p % 17) bad++;
        end
        check(bad == 0, $sformatf("all 256 sector patterns: sec_err, k (the highest boundary) and t' (%0d mismatches)", bad));

        // 2. Physical sweep: tap 0 leads the reference by x steps, over a whole DCO period in 1/16 step;
        //    the decision is at ref + 3 steps. Decoded e within [true - 1/2, true + 1/2) of x - 3.
        begin
            automatic int sectors_seen = 0;
            automatic logic [7:0] seen = '0;
            set_ntap(8'd61); nt = 7.625;
            bad = 0;
            for (int s = 0; s < 16 * 61; s++) begin
                phi = s / 16.0 + 1e-9;                          // tap 0 rise to ref_sd, mod 8*nt
                k = int'($floor(phi / nt));
                tr = (k + 1) * nt - phi;                        // time to tap k+1
                tp = int'($floor(tr));
                sec = sector(k); tdc = thermo(tp); #1;
                seen[k] = 1'b1;
                err = e_real(e) - wrap(phi - 3.0, nt);
                err = wrap(err, nt);
                if (sec_err || err < -0.5 || err >= 0.5) bad++;
            end
            foreach (seen[j]) sectors_seen += seen[j];
            check(bad == 0 && sectors_seen == 8,
                  $sformatf("physical sweep over one period: |e - true| <= 1/2, 8 sectors (%0d errors)", bad));
        end

        // 3. Wrap at both ends.
        set_ntap(8'd64);                                           // 8.0
        sec = sector(7); tdc = thermo(2); #1;                   // 64 - 2 - 3.5 = 58.5 -> -5.5
        check(e_real(e) == -5.5, $sformatf("wrap from the top: k = 7, t' = 2 gives -5.5 (got %.3f)", e_real(e)));
        sec = sector(3); tdc = thermo(0); #1;                   // 32 - 3.5 = 28.5, inside
        check(e_real(e) == 28.5, $sformatf("no wrap just inside: 28.5 (got %.3f)", e_real(e)));
        set_ntap(8'd66);                                           // 8.25: 4*ntap = 33
        sec = sector(3); tdc = thermo(0); #1;                   // 33 - 3.5 = 29.5, inside
        check(e_real(e) == 29.5, $sformatf("ntap 8.25, k = 3, t' = 0: 29.5 (got %.3f)", e_real(e)));
        set_ntap(8'd60);                                           // 7.5: 4*ntap = 30
        sec = sector(4); tdc = thermo(7); #1;                   // 37.5 - 7 - 3.5 = 27, inside
        check(e_real(e) == 27.0, $sformatf("ntap 7.5, k = 4, t' = 7: 27.0 (got %.3f)", e_real(e)));
        set_ntap(8'd36);                                           // 4.5: 4*ntap = 18, raw exactly 18 wraps
        sec = sector(4); tdc = thermo(1); #1;                   // 22.5 - 1 - 3.5 = 18 -> -18
        check(e_real(e) == -18.0, $sformatf("raw = 4*ntap wraps to -4*ntap (got %.3f)", e_real(e)));
        // the lowest raw, k = 0 and t' = 16, stays above -4*ntap from ntap 4.0 up: no wrap from the bottom
        set_ntap(8'd32);                                           // 4.0: k = 0, t' = 16: 4 - 19.5 = -15.5 >= -16
        sec = sector(0); tdc = thermo(16); #1;
        check(e_real(e) == -15.5, $sformatf("raw just above -4*ntap is kept: -15.5 (got %.3f)", e_real(e)));

        // 4. Mid-rise: tap 0 on the reference gives k = 0, t' = ntap - 3 -> e = -1/2; one step earlier +1/2;
        //    with a whole ntap no code decodes to 0.
        set_ntap(8'd64);
        sec = sector(0); tdc = thermo(5); #1;
        check(e_real(e) == -0.5, $sformatf("mid-rise: k = 0, t' = ntap - 3 gives -0.5 (got %.3f)", e_real(e)));
        sec = sector(0); tdc = thermo(4); #1;
        check(e_real(e) == 0.5, $sformatf("mid-rise: k = 0, t' = ntap - 4 gives +0.5 (got %.3f)", e_real(e)));
        bad = 0;
        for (int n = 4; n <= 15; n++) begin
            set_ntap(8'(n * 8));
            for (k = 0; k < 8; k++)
                for (tp = 0; tp <= 16; tp++) begin
                    sec = sector(k); tdc = thermo(tp); #1;
                    if (e == 0 || e[2:0] != 3'b100) bad++;
                end
        end
        check(bad == 0, $sformatf("mid-rise: whole ntap 4..15, every code is +-(m + 1/2), never 0 (%0d bad)", bad));

        // 4b. ntap is taken at an edge: before it, e still uses the old ntap.
        set_ntap(8'd64);
        ntap = 8'd80;                                           // 10.0, not yet registered
        sec = sector(1); tdc = thermo(3); #1;                   // old: 16 - 3 - 3.5 = 9.5; new: 20 - 6.5 = 13.5
        check(e_real(e) == 9.5, $sformatf("new ntap not used before the edge (e %.3f)", e_real(e)));
        @(posedge clk); #1;
        check(e_real(e) == 13.5, $sformatf("new ntap used after the edge (e %.3f)", e_real(e)));

        // 5. TDC bubbles: the count of ones.
        set_ntap(8'd64);
        sec = sector(2); tdc = 16'b0000_0000_0101_1111; #1;     // 6 ones: 24 - 6 - 3.5 = 14.5
        check(e_real(e) == 14.5, $sformatf("bubble 0x005F counts 6 ones (got %.3f)", e_real(e)));
        sec = sector(2); tdc = 16'b0000_0000_1011_1101; #1;     // 6 ones
        check(e_real(e) == 14.5, $sformatf("bubble 0x00BD counts 6 ones (got %.3f)", e_real(e)));

        // 6. Invalid sector patterns: flagged, and e repeats the last valid value.
        sec = sector(1); tdc = thermo(3); #1;                   // 16 - 3 - 3.5 = 9.5
        @(posedge clk); #1;                                     // register the valid e
        held = e;
        bad = 0;
        foreach (pats[i]) begin
            sec = pats[i]; tdc = thermo(9); #1;
            if (!sec_err || e != held) bad++;
            @(posedge clk); #1;
            if (!sec_err || e != held) bad++;
        end
        check(bad == 0 && e_real(held) == 9.5,
              $sformatf("invalid patterns 00 FF AA EE 11 CC flagged, e held at %.3f (%0d bad)", e_real(held), bad));
        sec = 8'b0000_0001; tdc = thermo(3); #1;                // one tap high: a single boundary is valid
        check(!sec_err && e_real(e) == 1.5,                     // 8 - 3 - 3.5
              $sformatf("single tap high is sector 0, valid (e %.3f)", e_real(e)));
        // after a reset, an invalid pattern gives the reset value 0
        rst_n = 1'b0; #10; rst_n = 1'b1;
        sec = 8'hFF; #1;
        check(sec_err && e == 0, "invalid pattern right after reset gives e = 0, flagged");

        $display("DONE checks = %0d", checks);
        $finish;
    end

    always #2000 clk = ~clk;
endmodule
