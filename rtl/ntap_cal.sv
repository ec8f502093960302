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
// so the readings are summed per ramp into SK, St, SmK, Smt, and over both ramps into SKK, SKt.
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
// signed multiplier of nine digits, three digits a cycle: one load cycle and 3 digit cycles a product, the
// partial products added straight into the target sum), the division in between (restoring, two quotient
// bits a cycle: one load cycle and 11 for 22 bits, floor(2^17*NUM/DEN), of which ntap_f keeps the top 21),
// and sets done:
//   products 0 .. 9: DEN = W*SKK - Smm*SK_0^2 - Smm*SK_1^2 - M*SmK_0^2 - M*SmK_1^2,
//                    NUM = W*SKt - Smm*SK_0*St_0 - Smm*SK_1*St_1 - M*SmK_0*Smt_0 - M*SmK_1*Smt_1
//   division:        ntap_f = floor(2^16*NUM/DEN), all ones (31.99998) at or above 32, 0 for NUM <= 0 or
//                    DEN < W/2
//   products 10, 11: sn_0, sn_1
// SOLVE_CYCLES = 12*4 + 12 = 60: done rises at the 60th edge after the one that takes the last reading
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
    localparam int          SOLVE_CYCLES = 12 * 4 + 1 + QB / 2;
    /* verilator lint_on UNUSEDPARAM */

    typedef enum logic [1:0] {S_ACC, S_MUL, S_DIV, S_DONE} state_t;
    state_t state;

    // ---- Readings ----
    logic [5:0]         cnt [2];                   // readings taken per ramp, 0 .. 33
    logic signed [7:0]  kacc;                      // unwrapped K of the last reading
    logic [2:0]         kprev;
    logic signed [13:0] sk [2];
    logic [10:0]        st [2];
    logic signed [16:0] smk [2];
    logic signed [13:0] smt [2];
    logic [20:0]        skk;
    logic signed [18:0] skt;
    logic               bad;

    logic               acc_en;
    logic [5:0]         cr;                        // the count of this reading's ramp
    logic signed [6:0]  m;                         // its centred index, -16 .. 16
    logic [2:0]         dk3;
    logic signed [7:0]  kn;                        // this reading's K
    logic [4:0]         tc;                        // t' read as at most 16
    logic signed [5:0]  tcs;
    assign cr     = cnt[ramp];
    assign acc_en = (state == S_ACC) && take && (cr < 6'(M));
    assign m      = 7'(signed'({1'b0, cr})) - 7'sd16;
    assign dk3    = rd_k - kprev;
    assign kn     = (cr == 6'd0) ? 8'sd0 : kacc + 8'(signed'(dk3));
    assign tc     = (rd_t > 5'd16) ? 5'd16 : rd_t;
    assign tcs    = $signed({1'b0, tc});

    // ---- Multiplier: radix-4 Booth, target += a*b ----
    logic [3:0]         op;                        // 0 .. 11
    logic [1:0]         mcnt;                      // 0: load; 1 .. 3: three digits each
    logic signed [43:0] pa;                        // a, shifted 6 bits a cycle
    logic [18:0]        pb;                        // {b, 0}, shifted 6 bits a cycle (arithmetic)
    logic signed [43:0] num, den;
    logic signed [25:0] a_op;
    logic signed [17:0] b_op;
    always_comb begin
        unique case (op)
            4'd0:    begin a_op = 26'(signed'({1'b0, skk}));          b_op = 18'(W);      end
            4'd1:    begin a_op = -26'(sk[0]) * 26'(SMM);             b_op = 18'(sk[0]);  end
            4'd2:    begin a_op = -26'(sk[1]) * 26'(SMM);             b_op = 18'(sk[1]);  end
            4'd3:    begin a_op = -26'(smk[0]) * 26'(M);              b_op = 18'(smk[0]); end
            4'd4:    begin a_op = -26'(smk[1]) * 26'(M);              b_op = 18'(smk[1]); end
            4'd5:    begin a_op = 26'(skt);                           b_op = 18'(W);      end
            4'd6:    begin a_op = -26'(sk[0]) * 26'(SMM);             b_op = 18'(signed'({1'b0, st[0]})); end
            4'd7:    begin a_op = -26'(sk[1]) * 26'(SMM);             b_op = 18'(signed'({1'b0, st[1]})); end
            4'd8:    begin a_op = -26'(smk[0]) * 26'(M);              b_op = 18'(smt[0]); end
            4'd9:    begin a_op = -26'(smk[1]) * 26'(M);              b_op = 18'(smt[1]); end
            4'd10:   begin a_op = -26'(signed'({1'b0, ntap_f}));      b_op = 18'(smk[0]); end
            default: begin a_op = -26'(signed'({1'b0, ntap_f}));      b_op = 18'(smk[1]); end
        endcase
    end
    // One radix-4 Booth digit's partial product: bits (b[2i+1], b[2i], b[2i-1]) times x.
    function automatic logic signed [43:0] booth(input logic [2:0] d, input logic signed [43:0] x);
        unique case (d)
            3'b001, 3'b010: return x;
            3'b011:         return x <<< 1;
            3'b100:         return -(x <<< 1);
            3'b101, 3'b110: return -x;
            default:        return '0;
        endcase
    endfunction
    logic signed [43:0] pp;                        // this cycle's three partial products
    assign pp = booth(pb[2:0], pa) + booth(pb[4:2], pa <<< 2) + booth(pb[6:4], pa <<< 4);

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
    function automatic logic [43:0] dstep(input logic [42:0] r, input logic b, input logic [42:0] d);
        logic [43:0] t = {r, b};
        return (t >= {1'b0, d}) ? {1'b1, 43'(t - {1'b0, d})} : {1'b0, t[42:0]};
    endfunction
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
                smk[g] <= '0;
                smt[g] <= '0;
            end
            skk    <= '0;
            skt    <= '0;
            bad    <= 1'b0;
            op     <= '0;
            mcnt   <= '0;
            pa     <= '0;
            pb     <= '0;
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
                smk[g] <= '0;
                smt[g] <= '0;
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
                        smk[ramp]  <= smk[ramp] + 17'(m * 15'(kn));
                        smt[ramp]  <= smt[ramp] + 14'(m * 13'(tcs));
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
                    if (mcnt == 2'd0) begin
                        pa   <= 44'(a_op);
                        pb   <= {b_op, 1'b0};
                        mcnt <= 2'd1;
                        if (op == 4'd10) sn0 <= 44'(smt[0]) <<< 16;
                        if (op == 4'd11) sn1 <= 44'(smt[1]) <<< 16;
                    end else begin
                        if (op <= 4'd4)       den <= den + pp;
                        else if (op <= 4'd9)  num <= num + pp;
                        else if (op == 4'd10) sn0 <= sn0 + pp;
                        else                  sn1 <= sn1 + pp;
                        pa <= pa <<< 6;
                        pb <= 19'($signed(pb) >>> 6);
                        if (mcnt == 2'd3) begin
                            mcnt <= 2'd0;
                            op   <= op + 4'd1;
                            if (op == 4'd9) begin
                                state <= S_DIV;
                                dcnt  <= '0;
                            end
                            if (op == 4'd11) state <= S_DONE;
                        end else begin
                            mcnt <= mcnt + 2'd1;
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
