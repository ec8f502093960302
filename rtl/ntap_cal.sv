// ntap_cal: NTAP, the tap interval in TDC steps, by least squares over CAL's two ramps (DR-4, S-5, P-5).
//
// During each of CAL's two ramps (gain_cal: fine codes u_B, then u_A = u_B - 16, the integrator held) the
// DCO runs a constant rate off the reference, so the decision instant walks across the taps at a constant
// phase slope. Reading n of ramp g (n = 0 .. M-1, M = 33, every one a whole reference period at the ramp's
// code) gives the sector K_n, unwrapped from the ramp's first reading (K_0 = 0; a change taken in -3 .. +3),
// and the TDC's ones count t_n (0 .. 16). The model of the readings, with the floor's error e_n:
//   t_n + 1/2 = ntap*K_n - phi_g + s_g*n + e_n        ntap common, phi_g and s_g (steps a cycle) per ramp
// A mean of t' misses when the sweep visits only a few phases of a tap (a rate near a simple fraction of a
// tap a cycle); the least-squares fit does not need even visits. With the n grid fixed, the fit
// residualises K and t on (1, n) within each ramp. The grid is taken centred, m = n - 16 (-16 .. 16), which
// spans the same (1, n) and makes Sm = 0; with Smm = 2992 and W = M*Smm = 98736:
//   W*Sxy~ = W*Sxy - Smm*Sx*Sy - M*Smx*Smy                     (x, y: K or t of one ramp)
//   ntap   = NUM/DEN,  NUM = sum_g W*SKt~_g,  DEN = sum_g W*SKK~_g
//   s_g    = (Smt_g - ntap*SmK_g)/Smm                          the ramp's phase slope (t's slope at fixed K)
// so the readings are summed per ramp into SK, St, SmK, Smt, and over both ramps into SKK, SKt. SmK and Smt
// take no product a reading: 16*SK - WK, WK the sum of the running SK before each reading (the same for t).
// Outputs: ntap_f = floor(2^16 * NUM/DEN) (Q5.16, truncated: 0 .. 2^-16 steps low), ntap = the Q5.3 rounding
// of ntap_f, floor((ntap_f + 2^12)/2^13) (within 1/16 + 2^-16 step of NUM/DEN), and per ramp
//   sn_g = Smt_g*2^16 - ntap_f*SmK_g  = 2^16*Smm*s_g        (exact from ntap_f)
// for gain_cal's slopes. ok (with done): no invalid sector reading in a ramp and no sector change of 4
// (ambiguous) between two of a ramp's readings; DEN >= W/2 (sum_g SKK~_g >= 1/2: at a rate of a whole number
// of taps a cycle every reading of a ramp has the same phase, K is exactly linear in n, SKK~ = 0 and ntap
// is not determined: err, not a division by zero); ntap within 4.0 .. 15.0 steps (Q5.3 32 .. 120).
//
// Inputs: take (this cycle's reading belongs to ramp `ramp`) and ramp come from gain_cal, the reading
// (rd_k, rd_t, rd_err) is the one pipra_core registered at the last ckr edge; both are summed at this edge.
// Each ramp takes its first M readings; later ones are ignored. clear (CAL's start) forgets all and wins
// over take; done falls with it.
//
// The solve starts at the edge after the one that takes the last of the 2*M readings (S_MUL's first cycle)
// and runs twelve products on one shared radix-4 Booth multiplier (a 26-bit signed multiplicand, an 18-bit
// signed multiplier of nine digits, one digit a cycle: one load cycle and 9 digit cycles a product, each
// partial product added straight into the target sum by one adder), the division in between (restoring, two quotient
// bits a cycle: one load cycle and 11 for 22 bits, floor(2^17*NUM/DEN), of which ntap_f keeps the top 21),
// and sets done:
//   products 0 .. 9: DEN = W*SKK - Smm*SK_0^2 - Smm*SK_1^2 - M*SmK_0^2 - M*SmK_1^2,
//                    NUM = W*SKt - Smm*SK_0*St_0 - Smm*SK_1*St_1 - M*SmK_0*Smt_0 - M*SmK_1*Smt_1
//   division:        ntap_f = floor(2^16*NUM/DEN), all ones (31.99998) at or above 32, 0 for NUM <= 0 or
//                    DEN < W/2
//   products 10, 11: sn_0, sn_1
// SOLVE_CYCLES = 12*10 + 12 = 133: done rises at the 133rd edge after the one that takes the last reading
// (tb_ntap_cal counts it) and holds until clear. All sums are exact integers (widths below); the only
// roundings are ntap_f's floor and ntap's rounding.
// Widths: |K| <= 3*32 = 96 (128 with a change of 4, which clears ok), so |SK| <= 3168, St <= 528,
// |SmK| <= 272*96 = 26112, |Smt| <= 272*16 = 4352, SKK <= 2*33*96^2 = 608256, |SKt| <= 2*33*96*16 = 101376;
// the multiplicands up to Smm*3168 < 2^24 and the multipliers up to W < 2^17 give products below 2^42, the
// 44-bit sums hold them with margin.
module ntap_cal (
    input  logic               ckr,
    input  logic               rst_n,
    input  logic               clear,     // pulse: forget the readings (CAL's start)
    input  logic               take,      // this cycle's reading belongs to ramp `ramp`
    input  logic               ramp,      // 0: CAL's first ramp, 1: its second
    input  logic [2:0]         rd_k,      // registered sector
    input  logic [4:0]         rd_t,      // TDC ones count t' (0 .. 16; read as at most 16)
    input  logic               rd_err,    // invalid sector pattern
    output logic [7:0]         ntap,      // Q5.3 steps; valid when done
    output logic [20:0]        ntap_f,    // Q5.16 steps; valid when done
    output logic signed [43:0] sn0,       // 2^16*Smm*s_0, s_0 the first ramp's slope (steps a cycle)
    output logic signed [43:0] sn1,       // the same for the second ramp
    output logic               done,      // the solve is over (level, until clear)
    output logic               ok         // with done: readings valid, fit determined, ntap in its window
);
    localparam int          M       = 33;          // readings a ramp
    localparam int          SMM     = 2992;        // sum of m^2, m = -16 .. 16
    localparam int          W       = M * SMM;     // 98736
    localparam int          QB      = 22;          // the division's quotient bits (Q5.17), even
    localparam logic [7:0]  NTAP_LO = 8'd32;       // 4.0 steps, Q5.3
    localparam logic [7:0]  NTAP_HI = 8'd120;      // 15.0 steps, Q5.3
    // The solve's length; not used in the logic, read by the benches against the cycles they count.
    /* verilator lint_off UNUSEDPARAM */
    localparam int          SOLVE_CYCLES = 12 * 10 + 1 + QB / 2;
    /* verilator lint_on UNUSEDPARAM */

    typedef enum logic [1:0] {S_ACC, S_MUL, S_DIV, S_DONE} state_t;
    state_t state;

    // ---- Readings ----
    logic [5:0]         cnt [2];                   // readings taken per ramp, 0 .. 33
    logic signed [7:0]  kacc;                      // unwrapped K of the last reading
    logic [2:0]         kprev;
    logic signed [13:0] sk [2];
    logic [10:0]        st [2];
    logic signed [16:0] wk [2];                    // the ramp's running SK summed before each reading
    logic [13:0]        wt [2];                    // the same of St
    logic signed [16:0] smk [2];
    logic signed [13:0] smt [2];
    logic [20:0]        skk;
    logic signed [18:0] skt;
    logic               bad;

    logic               acc_en;
    logic [5:0]         cr;                        // the count of this reading's ramp
    logic [2:0]         dk3;
    logic signed [7:0]  kn;                        // this reading's K
    logic [4:0]         tc;                        // t' read as at most 16
    logic signed [5:0]  tcs;
    assign cr     = cnt[ramp];
    assign acc_en = (state == S_ACC) && take && (cr < 6'(M));
    // Smx = sum (n - 16)*x_n = 16*Sx - W over n = 0 .. 32, W the sum of the running Sx before each reading
    for (genvar g = 0; g < 2; g++) begin : g_sm
        assign smk[g] = (17'(sk[g]) <<< 4) - wk[g];
        assign smt[g] = $signed((14'(st[g]) << 4) - wt[g]);
    end
    assign dk3    = rd_k - kprev;
    assign kn     = (cr == 6'd0) ? 8'sd0 : kacc + 8'(signed'(dk3));
    assign tc     = (rd_t > 5'd16) ? 5'd16 : rd_t;
    assign tcs    = $signed({1'b0, tc});

    // ---- Multiplier: radix-4 Booth, target += a*b, one digit a cycle ----
    logic [3:0]         op;                        // 0 .. 11
    logic [3:0]         mcnt;                      // 0: load; 1 .. 9: one digit each
    logic signed [43:0] pa;                        // a, shifted 2 bits a cycle
    logic [18:0]        pb;                        // {b, 0}, shifted 2 bits a cycle (arithmetic)
    logic               pneg;                      // the product is subtracted
    logic signed [43:0] num, den;
    logic signed [25:0] x_op;                      // a's sum before its weight
    logic signed [25:0] a_op;
    logic signed [17:0] b_op;
    logic               n_op;
    always_comb begin
        unique case (op)
            4'd0:    begin x_op = 26'(signed'({1'b0, skk}));    b_op = 18'(W);      end
            4'd1:    begin x_op = 26'(sk[0]);                   b_op = 18'(sk[0]);  end
            4'd2:    begin x_op = 26'(sk[1]);                   b_op = 18'(sk[1]);  end
            4'd3:    begin x_op = 26'(smk[0]);                  b_op = 18'(smk[0]); end
            4'd4:    begin x_op = 26'(smk[1]);                  b_op = 18'(smk[1]); end
            4'd5:    begin x_op = 26'(skt);                     b_op = 18'(W);      end
            4'd6:    begin x_op = 26'(sk[0]);                   b_op = 18'(signed'({1'b0, st[0]})); end
            4'd7:    begin x_op = 26'(sk[1]);                   b_op = 18'(signed'({1'b0, st[1]})); end
            4'd8:    begin x_op = 26'(smk[0]);                  b_op = 18'(smt[0]); end
            4'd9:    begin x_op = 26'(smk[1]);                  b_op = 18'(smt[1]); end
            4'd10:   begin x_op = 26'(signed'({1'b0, ntap_f})); b_op = 18'(smk[0]); end
            default: begin x_op = 26'(signed'({1'b0, ntap_f})); b_op = 18'(smk[1]); end
        endcase
    end
    // weights: Smm for SK, M for SmK, 1 for SKK, SKt and ntap_f; all but SKK and SKt subtracted
    assign a_op = (op == 4'd1 || op == 4'd2 || op == 4'd6 || op == 4'd7) ? x_op * 26'(SMM)
                : ((op == 4'd3 || op == 4'd4 || op == 4'd8 || op == 4'd9) ? x_op * 26'(M) : x_op);
    assign n_op = (op != 4'd0) && (op != 4'd5);
    // One radix-4 Booth digit (b[2i+1], b[2i], b[2i-1]): its magnitude and sign.
    logic [2:0]         dg;
    logic signed [43:0] mag;
    logic               dneg;
    assign dg   = pb[2:0];
    assign mag  = (dg == 3'b011 || dg == 3'b100) ? (pa <<< 1) : ((dg == 3'b000 || dg == 3'b111) ? 44'sd0 : pa);
    assign dneg = dg[2] ^ pneg;
    // one adder for the four target sums
    logic signed [43:0] acc_tgt, acc_sum;
    assign acc_tgt = (op <= 4'd4) ? den : ((op <= 4'd9) ? num : ((op == 4'd10) ? sn0 : sn1));
    assign acc_sum = acc_tgt + (dneg ? ~mag : mag) + 44'(dneg);

    // ---- Divider: floor(2^17*NUM/DEN), restoring, two of its QB quotient bits a cycle ----
    // ntap_f is its top QB - 1 bits (the floor of a floor: floor(2^16*NUM/DEN)).
    logic [3:0]    dcnt;                           // 0: load; 1 .. QB/2: two quotient bits each
    logic          ill;                            // DEN < W/2
    logic          ovf;
    logic [42:0]   rem;                            // below DEN
    logic [QB-1:0] low;                            // numerator bits still to shift in
    logic [QB-3:0] q;                              // quotient bits so far
    logic [60:0]   nn;                             // NUM*2^17 (NUM >= 0)
    logic [42:0]   dd;
    assign nn = {num[43] ? 44'd0 : num, 17'd0};
    assign dd = den[42:0];
    // One restoring step: {quotient bit, remainder} from the remainder and the next numerator bit.
    // The borrow of t - d is the compare; t - d is below d when taken.
    /* verilator lint_off UNUSEDSIGNAL */
    function automatic logic [43:0] dstep(input logic [42:0] r, input logic b, input logic [42:0] d);
        logic [44:0] t = {1'b0, r, b} - {2'b00, d};
        return t[44] ? {1'b0, r[41:0], b} : {1'b1, t[42:0]};
    endfunction
    /* verilator lint_on UNUSEDSIGNAL */
    logic [43:0] ds1, ds2;
    assign ds1 = dstep(rem, low[QB-1], dd);
    assign ds2 = dstep(ds1[42:0], low[QB-2], dd);

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            state  <= S_ACC;
            cnt[0] <= '0;  cnt[1] <= '0;
            kacc   <= '0;
            kprev  <= '0;
            for (int g = 0; g < 2; g++) begin
                sk[g]  <= '0;
                st[g]  <= '0;
                wk[g]  <= '0;
                wt[g]  <= '0;
            end
            skk    <= '0;
            skt    <= '0;
            bad    <= 1'b0;
            op     <= '0;
            mcnt   <= '0;
            pa     <= '0;
            pb     <= '0;
            pneg   <= 1'b0;
            num    <= '0;
            den    <= '0;
            sn0    <= '0;
            sn1    <= '0;
            dcnt   <= '0;
            ill    <= 1'b0;
            ovf    <= 1'b0;
            rem    <= '0;
            low    <= '0;
            q      <= '0;
            ntap_f <= '0;
        end else if (clear) begin
            state  <= S_ACC;
            cnt[0] <= '0;  cnt[1] <= '0;
            kacc   <= '0;
            for (int g = 0; g < 2; g++) begin
                sk[g]  <= '0;
                st[g]  <= '0;
                wk[g]  <= '0;
                wt[g]  <= '0;
            end
            skk    <= '0;
            skt    <= '0;
            bad    <= 1'b0;
        end else begin
            unique case (state)
                S_ACC: begin
                    if (acc_en) begin
                        cnt[ramp]  <= cr + 6'd1;
                        kacc       <= kn;
                        kprev      <= rd_k;
                        if (rd_err || (cr != 6'd0 && dk3 == 3'd4)) bad <= 1'b1;
                        sk[ramp]   <= sk[ramp] + 14'(kn);
                        st[ramp]   <= st[ramp] + 11'(tc);
                        wk[ramp]   <= wk[ramp] + 17'(sk[ramp]);
                        wt[ramp]   <= wt[ramp] + 14'(st[ramp]);
                        skk        <= skk + 21'($unsigned(16'(kn * kn)));
                        skt        <= skt + 19'(kn * 14'(tcs));
                        // The solve starts once both ramps have their M readings.
                        if (cr == 6'(M - 1) && cnt[!ramp] == 6'(M)) begin
                            state <= S_MUL;
                            op    <= '0;
                            mcnt  <= '0;
                            num   <= '0;
                            den   <= '0;
                        end
                    end
                end
                S_MUL: begin
                    if (mcnt == 4'd0) begin
                        pa   <= 44'(a_op);
                        pb   <= {b_op, 1'b0};
                        pneg <= n_op;
                        mcnt <= 4'd1;
                        if (op == 4'd10) sn0 <= 44'(smt[0]) <<< 16;
                        if (op == 4'd11) sn1 <= 44'(smt[1]) <<< 16;
                    end else begin
                        if (op <= 4'd4)       den <= acc_sum;
                        else if (op <= 4'd9)  num <= acc_sum;
                        else if (op == 4'd10) sn0 <= acc_sum;
                        else                  sn1 <= acc_sum;
                        pa <= pa <<< 2;
                        pb <= 19'($signed(pb) >>> 2);
                        if (mcnt == 4'd9) begin
                            mcnt <= 4'd0;
                            op   <= op + 4'd1;
                            if (op == 4'd9) begin
                                state <= S_DIV;
                                dcnt  <= '0;
                            end
                            if (op == 4'd11) state <= S_DONE;
                        end else begin
                            mcnt <= mcnt + 4'd1;
                        end
                    end
                end
                S_DIV: begin
                    if (dcnt == 4'd0) begin
                        ill  <= (den <<< 1) < $signed(44'(W));
                        ovf  <= (43'(nn[60:QB]) >= dd);
                        rem  <= 43'(nn[60:QB]);
                        low  <= nn[QB-1:0];
                        q    <= '0;
                        dcnt <= 4'd1;
                    end else begin
                        rem  <= ds2[42:0];
                        low  <= {low[QB-3:0], 2'b00};
                        q    <= {q[QB-5:0], ds1[43], ds2[43]};
                        if (dcnt == 4'(QB / 2)) begin
                            // NUM <= 0 or DEN too small: 0 (out of the window); 32 steps or more: all ones.
                            if (ill || num[43] || num == '0) ntap_f <= '0;
                            else if (ovf)                    ntap_f <= '1;
                            else                             ntap_f <= {q[QB-3:0], ds1[43]};   // the 2^-17 bit dropped
                            state <= S_MUL;
                        end else begin
                            dcnt <= dcnt + 4'd1;
                        end
                    end
                end
                default: ;                          // S_DONE: holds until clear
            endcase
        end
    end

    // ntap = round(8*ntap_f/2^16): 0 .. 256, saturated to 8 bits.
    logic [8:0] nq;
    assign nq   = 9'((22'(ntap_f) + 22'd4096) >> 13);
    assign ntap = nq[8] ? 8'd255 : nq[7:0];
    assign done = (state == S_DONE);
    assign ok   = done && !bad && !ill && (ntap >= NTAP_LO) && (ntap <= NTAP_HI);
endmodule
