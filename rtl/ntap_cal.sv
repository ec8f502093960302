// ntap_cal: NTAP, the tap interval in TDC steps, and the two ramps' phase slopes by least squares over CAL's
// two ramps of M = 33 readings (DR-4, S-5, P-5; docs/logic.md, CAL).
// Per ramp g, with m = n - 16, Smm = 2992, W = M*Smm and K unwrapped from the ramp's first reading:
//   NUM = W*SKt - sum_g (Smm*SK_g*St_g + M*SmK_g*Smt_g),  DEN = W*SKK - sum_g (Smm*SK_g^2 + M*SmK_g^2)
//   ntap_f = floor(2^16*NUM/DEN) (all ones at or above 32 steps, 0 for NUM <= 0 or DEN < W/2)
//   ntap   = floor((ntap_f + 2^12)/2^13),  sn_g = Smt_g*2^16 - ntap_f*SmK_g
// ok: no invalid sector and no sector change of 4, DEN >= W/2, ntap within 32 .. 120 (Q5.3).
// Ramp 1's readings count once ramp 0 has its 33 (its sums reuse ramp 0's registers). done rises
// SOLVE_CYCLES = 132 edges after the edge that takes ramp 1's last reading and holds until clear. While done,
// the adder adds gain_cal's operands, ad_s = ad_a + (ad_i ? ~ad_b : ad_b) + ad_c (they are 0 while ntap_cal
// is not done, its own are 0 while done), and ad_w writes the sum into DEN: sn0 is valid from done to that
// write, and ad_y is gain_cal's register from it.
module ntap_cal (
    input  logic               ckr,
    input  logic               rst_n,
    input  logic               clear,     // pulse: forget the readings (CAL's start)
    input  logic               take,      // this cycle's reading belongs to ramp `ramp`
    input  logic               ramp,      // 0: CAL's first ramp, 1: its second
    input  logic [2:0]         rd_k,      // registered sector
    input  logic [4:0]         rd_t,      // TDC ones count t' (0 .. 16; read as at most 16)
    input  logic               rd_err,    // invalid sector pattern
    input  logic [39:0]        ad_a,      // gain_cal's operands, added while done
    input  logic [39:0]        ad_b,
    input  logic               ad_i,      // ad_b inverted
    input  logic               ad_c,
    output logic [39:0]        ad_s,
    input  logic               ad_w,      // write ad_s into DEN (sn0's register)
    output logic [33:0]        ad_y,      // DEN's low bits
    output logic [7:0]         ntap,      // Q5.3 steps; valid when done
    output logic [20:0]        ntap_f,    // Q5.16 steps; valid when done
    output logic signed [43:0] sn0,       // 2^16*Smm*s_0, s_0 the first ramp's slope (steps a cycle)
    output logic signed [43:0] sn1,       // the same for the second ramp
    output logic               done,      // the solve is over (level, until clear)
    output logic               ok         // with done: readings valid, fit determined, ntap in its window
);
    localparam int          M       = 33;
    localparam int          SMM     = 2992;
    localparam int          W       = M * SMM;     // 98736
    // DEN and NUM are taken over 11 = gcd(M, Smm): the weights 3, 272 and 8976
    localparam int          M11     = M / 11;
    localparam int          SMM11   = SMM / 11;
    localparam int          W11     = W / 11;
    localparam logic [7:0]  NTAP_LO = 8'd32;       // 4.0 steps
    localparam logic [7:0]  NTAP_HI = 8'd120;      // 15.0 steps
    /* verilator lint_off UNUSEDPARAM */
    localparam int          SOLVE_CYCLES = 132;    // read by the benches
    /* verilator lint_on UNUSEDPARAM */

    typedef enum logic [2:0] {S_R0, S_CAP, S_PRE, S_R1, S_DIV, S_SN, S_PAD, S_DONE} state_t;
    state_t state;

    // ---- readings: one set of ramp sums, ramp 1 after ramp 0 ----
    logic [7:0]         cnt;                       // readings of the present ramp, 0 .. 33; then the solve's edges
    logic               ph;                        // 0: ramp 0, 1: ramp 1
    logic signed [7:0]  kacc;                      // K of the last reading, -128 .. 96
    logic [2:0]         kprev;
    logic               bad;
    logic signed [12:0] sk;                        // -2112 .. 1584
    logic [9:0]         st;                        // 0 .. 528
    logic signed [15:0] wk;                        // running SK summed before each reading, |.| <= 21824
    logic [13:0]        wt;                        // the same of St, <= 8448
    logic [18:0]        skk;                       // both ramps, <= 366080
    logic signed [17:0] skt;                       // both ramps, |.| <= 67584

    logic               acc_en, first;
    logic [2:0]         dk3;
    logic signed [7:0]  kn;
    logic [4:0]         tc;
    assign acc_en = take && (ramp == ph) && (cnt < 8'(M)) && (state == S_R0 || state == S_CAP || state == S_PRE);
    assign first  = (cnt == 8'd0);
    assign dk3    = rd_k - kprev;
    assign kn     = first ? 8'sd0 : kacc + 8'(signed'(dk3));
    assign tc     = (rd_t > 5'd16) ? 5'd16 : rd_t;

    // kn^2 and kn*t on |kn| (0 .. 128): the square's cross terms taken once, t = 16 a shift
    logic [7:0]  ka;
    logic [15:0] ksq;
    logic [11:0] kta;
    assign ka = kn[7] ? 8'(-kn) : 8'(kn);
    always_comb begin
        ksq = '0;
        for (int i = 0; i < 8; i++) begin
            ksq = ksq + (16'(ka[i]) << (2 * i));
            for (int j = i + 1; j < 8; j++) ksq = ksq + (16'(ka[i] & ka[j]) << (i + j + 1));
        end
    end
    assign kta = tc[4] ? (12'(ka) << 4) : 12'(ka * tc[3:0]);

    // Smx = 16*Sx - Wx = sum (n - 16)*x_n
    // (both fit their widths, so the wrapped differences are exact)
    logic signed [15:0] smk;                       // |.| <= 16728
    logic signed [12:0] smt;                       // |.| <= 2176
    assign smk = (16'(sk) <<< 4) - wk;
    assign smt = $signed(13'({st, 4'd0}) - wt[12:0]);

    // ---- the solve: one adder, target += Booth radix-4 digit * MA (LSB first), or a division step ----
    logic [28:0]        hs;                        // ramp 0: {SmK, Smt}; its SK, St wait in den, num
    logic signed [36:0] den, num;                  // DEN, NUM; later sn0, sn1 (|.| < 2^36)
    logic signed [36:0] ma;
    logic [20:0]        mb;                        // {multiplier, 0}, shifted right 2 a digit
    logic [21:0]        qd;                        // Smm/11*SK or M/11*SmK (|.| < 2^20); the division's
                                                   // dividend bits in, quotient bits out; ntap_f after
    logic [3:0]         op;                        // 0 .. 5 a ramp's products, 6, 7 the W terms; 8, 9 sn
    logic [4:0]         dc;                        // 0: load; digits or division steps
    logic               zf;                        // ntap_f forced to 0

    logic signed [12:0] o_sk;
    logic [9:0]         o_st;
    logic signed [15:0] o_smk;
    logic signed [12:0] o_smt;
    logic               r1;                        // ramp 1's operands
    assign r1    = (state == S_R1) || (state == S_SN && op[0]);   // ramp 1's ops and sn1's
    assign o_sk  = r1 ? sk  : den[12:0];
    assign o_st  = r1 ? st  : num[9:0];
    assign o_smk = r1 ? smk : hs[28:13];
    assign o_smt = r1 ? smt : hs[12:0];

    // the op's multiplicand, multiplier, digits and sign
    logic signed [36:0] a_ld;
    logic signed [19:0] b_ld;
    logic [4:0]         nd;
    always_comb begin
        unique case (op)
            4'd0:    begin a_ld = 37'(SMM11); b_ld = 20'(o_sk);                    nd = 5'd7;  end
            4'd1:    begin a_ld = 37'(signed'(qd)); b_ld = 20'(o_sk);                    nd = 5'd7;  end
            4'd2:    begin a_ld = 37'(signed'(qd)); b_ld = 20'(signed'({1'b0, o_st}));   nd = 5'd6;  end
            4'd3:    begin a_ld = 37'(M11); b_ld = 20'(o_smk);                   nd = 5'd8;  end
            4'd4:    begin a_ld = 37'(signed'(qd)); b_ld = 20'(o_smk);                   nd = 5'd8;  end
            4'd5:    begin a_ld = 37'(signed'(qd)); b_ld = 20'(o_smt);                   nd = 5'd7;  end
            4'd6:    begin a_ld = 37'(W11); b_ld = 20'(signed'({1'b0, skk}));    nd = 5'd10; end
            4'd7:    begin a_ld = 37'(W11); b_ld = 20'(skt);                     nd = 5'd9;  end
            default: begin a_ld = 37'(signed'(qd)); b_ld = 20'(o_smk);              nd = 5'd8;  end
        endcase
    end
    logic sub;                                     // the product is subtracted
    assign sub = (op != 4'd0) && (op != 4'd3) && (op != 4'd6) && (op != 4'd7);

    // the adder
    logic [2:0]         dg;
    logic signed [36:0] mag, x_a, x_b, sum;
    logic               neg, lend;
    logic [39:0]        ax, bx;
    assign dg  = (state == S_DIV) ? 3'b001 : (lend ? 3'b000 : mb[2:0]);   // the division: D itself
    assign mag = (dg == 3'b011 || dg == 3'b100) ? (ma <<< 1) : ((dg == 3'b000 || dg == 3'b111) ? 37'sd0 : ma);
    assign neg = (state == S_DIV) ? !num[36] : (dg[2] ^ sub) && !lend;   // non-restoring: adds D after a negative step
    always_comb begin
        if (lend)                                  x_a = '0;
        else if (state == S_DIV)                   x_a = {num[35:0], qd[21]};     // 2*rem + next bit
        else if (op == 4'd0 || op == 4'd3)          x_a = 37'(signed'(qd));
        else if (op == 4'd2 || op == 4'd5 || op == 4'd7 || op == 4'd9) x_a = num;
        else                                       x_a = den;
    end
    assign x_b = mag;
    assign lend = (state == S_DONE);
    assign ax   = ad_a | 40'(x_a);
    assign bx   = (ad_b | 40'(x_b)) ^ {40{ad_i | neg}};
    assign ad_s = ax + bx + 40'(ad_c | neg);
    assign sum  = ad_s[36:0];

    logic last;
    assign last = (dc == nd);

    // MB: loaded at each load cycle, else shifted (its content matters only in digit cycles)
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) mb <= '0;
        else        mb <= (dc == 5'd0) ? {b_ld, 1'b0} : 21'($signed(mb) >>> 2);
    end

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_R0;
            cnt   <= '0;
            ph    <= 1'b0;
            bad   <= 1'b0;
            kacc  <= '0;
            kprev <= '0;
            sk    <= '0;
            st    <= '0;
            wk    <= '0;
            wt    <= '0;
            skk   <= '0;
            skt   <= '0;
            hs    <= '0;
            den   <= '0;
            num   <= '0;
            ma    <= '0;
            qd    <= '0;
            op    <= '0;
            dc    <= '0;
            zf    <= 1'b0;
        end else if (clear) begin
            state <= S_R0;
            cnt   <= '0;
            ph    <= 1'b0;
        end else begin
            if (acc_en) begin
                cnt   <= (cnt == 8'(M - 1) && !ph) ? 8'd0 : cnt + 8'd1;
                kacc  <= kn;
                kprev <= rd_k;
                if (first && !ph)                         bad <= rd_err;
                else if (rd_err || (!first && dk3 == 3'd4)) bad <= 1'b1;
                sk    <= first ? 13'sd0 : sk + 13'(kn);
                st    <= (first ? 10'd0 : st) + 10'(tc);
                wk    <= first ? 16'sd0 : wk + 16'(sk);
                wt    <= first ? 14'd0 : wt + 14'(st);
                skk   <= (first && !ph) ? 19'd0 : skk + 19'(ksq);
                skt   <= (first && !ph) ? 18'sd0 : (kn[7] ? skt - 18'(kta) : skt + 18'(kta));
                if (cnt == 8'(M - 1) && !ph) begin
                    ph    <= 1'b1;
                    state <= S_CAP;
                end
            end else if (ph && cnt >= 8'(M) && state != S_DONE) begin
                cnt <= cnt + 8'd1;                  // M + k at the k-th edge after the last reading
            end
            unique case (state)
                S_CAP: begin
                    hs    <= {smk, smt};
                    den   <= 37'(sk);
                    num   <= 37'(st);
                    state <= S_PRE;
                    op    <= '0;
                    dc    <= '0;
                end
                S_PRE, S_R1, S_SN: begin
                    if (dc == 5'd31) begin
                        // ramp 0's products are done; ramp 1's start once its last reading is in
                        if (ph && cnt >= 8'(M)) begin
                            state <= S_R1;
                            op    <= '0;
                            dc    <= '0;
                        end
                    end else if (dc == 5'd0) begin
                        ma <= a_ld;
                        dc <= 5'd1;
                        if (op == 4'd0 || op == 4'd3)    qd  <= '0;
                        if (state == S_PRE && op == 4'd1) den <= '0;
                        if (state == S_PRE && op == 4'd2) num <= '0;
                        if (op == 4'd8)                  den <= 37'(o_smt) <<< 16;
                        if (op == 4'd9)                  num <= 37'(o_smt) <<< 16;
                    end else begin
                        if (op == 4'd0 || op == 4'd3)                                  qd  <= sum[21:0];
                        else if (op == 4'd2 || op == 4'd5 || op == 4'd7 || op == 4'd9) num <= sum;
                        else                                                          den <= sum;
                        ma <= ma <<< 2;
                        if (last) begin
                            dc <= '0;
                            op <= op + 4'd1;
                            if (op == 4'd5 && state == S_PRE) dc <= 5'd31;
                            if (op == 4'd7) state <= S_DIV;
                            if (op == 4'd9) state <= S_PAD;
                        end else begin
                            dc <= dc + 5'd1;
                        end
                    end
                end
                S_DIV: begin
                    if (dc == 5'd0) begin
                        ma   <= den;
                        num  <= num >>> 6;
                        qd   <= {num[5:0], 16'd0};
                        zf   <= (den < 37'(W11 / 2)) || num[36] || (num == '0);
                        dc   <= 5'd1;
                    end else begin
                        num <= sum;
                        qd  <= {qd[20:0], !sum[36]};
                        if (dc == 5'd22) begin
                            if (zf)          qd <= '0;
                            else if (qd[20]) qd <= 22'h1FFFFF;       // the first quotient bit: 32 steps or more
                            else             qd <= {qd[20:0], !sum[36]};
                            state <= S_SN;
                            op    <= 4'd8;
                            dc    <= '0;
                        end else begin
                            dc <= dc + 5'd1;
                        end
                    end
                end
                S_PAD: if (cnt == 8'(M + SOLVE_CYCLES - 1)) state <= S_DONE;
                S_DONE: if (ad_w) den <= sum;
                default: ;
            endcase
        end
    end

    assign ntap_f = qd[20:0];
    logic [8:0] nq;
    assign nq   = 9'((22'(ntap_f) + 22'd4096) >> 13);
    assign ntap = nq[8] ? 8'd255 : nq[7:0];
    assign sn0  = 44'(den);
    assign ad_y = den[33:0];
    assign sn1  = 44'(num);
    assign done = (state == S_DONE);
    assign ok   = done && !bad && (ntap >= NTAP_LO) && (ntap <= NTAP_HI);
endmodule
