// gain_cal: CAL's open-loop ramps. The DCO gain G, the band step and Kp, Ki rescaled to G (DR-3, S-4, R-2).
//
// Before start seq presets the integrator to FINE's code u0; gain_cal then holds it (hold: the integrator
// frozen, u = acc + u_offset, no P term) and runs three ramps, each a fixed code for a whole number of
// reference cycles:
//   ramp 0: fine u_B = u_A + 16 in band coarse0   slope s_B (TDC steps a reference cycle)
//   ramp 1: fine u_A                in band coarse0   slope s_A
//   ramp 2: fine u_2 in an adjacent band               slope s_2
//   u_A = min(max(u0 - 7, 0), 47): u0 - 7 and u0 + 9 where both fit in 0 .. 63, else the pair moved off the
//   rail (a FINE code near 63 at the slow corner must not push a ramp past it). The ramps run at 7 and 9
//   LSB from u0, not 8 and 8: with the DCO near u0 two equal rates make one resonance (8G a whole number of
//   taps a cycle) that leaves the fit undetermined for both ramps; 7G and 9G cannot both be. u_offset =
//   u_B - u0, then u_A - u0.
//   The adjacent band is taken with the fine code moved 32 LSB against it, so that the ramp stays slow (a
//   band step is 20 to 50 LSB: at u0 in the adjacent band the phase would move 3 to 4 taps a cycle, at the
//   edge of what the sector can unwrap): u0 >= 32 (or band 0): coarse0 + 1 (slower) at u_2 = u0 - 32
//   (0 at the least); else (or band 31): coarse0 - 1 (faster) at u_2 = u0 + 32 (63 at the most).
// ntap_cal fits ntap and the two slopes by least squares over ramps 0 and 1 (33 readings each) and hands
// sn_g = 2^16*Smm*s_g (Smm = 2992). A larger code is more load and slower: with the DCO fast by r LSB at u0
// the phase slope of a ramp at code u is s = G*(u - u0 - r) (t' grows, the sector falls), so
//   G     = (s_B - s_A)/16,    Y = sn_0 - sn_1 = 2^16*Smm*16*G
//   s_2   = (dT_2 - ntap*dK_2)/16    the adjacent ramp's end points (sector change dK_2, t' change dT_2 over
//                                    16 cycles), against the slope at u_2 in band coarse0, interpolated
//   s_u2  = s_A + (u_2 - u_A)*G      from the ramps: X = 16*2^16*Smm*(s_2 - s_u2)
//                                      = Smm*(dT_2*2^16 - ntap_f*dK_2) - 16*sn_1 - (u_2 - u_A)*Y
//   BSTEP = |s_2 - s_u2|/G = |X|/Y   fine LSB that one band step is worth (S-4)
//   U_LOCK = u_A - s_A/G             the code of zero slope, where the DCO runs at N*f_ref: the integrator's
//          = u_A - 16*sn_1/Y         preset for ACQUIRE (FINE's comparator reads fast or slow with a bias of
//                                    the restart latency and fb's delay over 4N periods, several LSB; the
//                                    ramps measure the frequency itself)
//   KP    = KP0 * G_NOM / G,   KI = KI0 * G_NOM / G (R-2: the loop gain Kp*G held at KP0*G_NOM)
// In fixed point (ntap_f Q5.16 from ntap_cal; every term above an exact integer):
//   g     = round(2^14*Y/(2^16*Smm*16)) = round(Y/191488)          Q2.14
//   bstep = round(256*|X|/Y)  (|X| read as at most 2^40 - 1)       Q6.8, saturated to 14 bits
//   kp    = round(kp0*G_NOM/g) saturated to 12 bits,  ki = round(ki0*G_NOM/g) saturated to 16 bits
//   u_lock = 256*u_A -+ round(4096*|sn_1|/Y), clamped to 0 .. 63.996          Q6.8
// g is the least-squares G within 1/2 LSB of its rounding plus ntap_f's truncation (under 2^-16 step, a
// relative 2^-18 at 4 steps: below 0.1 LSB of g at 2*G_NOM).
// Window (exact, on Y): G_NOM/2 <= G <= 2*G_NOM, ntap_cal done and ok (readings valid, fit determined,
// ntap in its window), no invalid sector and no sector change of 4 a cycle in the adjacent ramp; else err
// (seq: ERROR(CAL)).
//
// Latency (docs/logic.md): u_offset leaves a register here at edge A and pipra_core's fine register takes
// u0 + u_offset at edge j = A + 1; coarse goes to the analog top through seq's mux without a register, so
// gain_cal changes it one edge after u_offset (at A + 1) and the DCO gets both at edge j. The code set at
// edge j holds from half a reference period before reference edge j, and the reading of reference edge m
// is registered at edge m + 1. The first reading with a whole period at the new code is the one registered
// at j + 2: the readings registered at j and j + 1 are not the ramp's (DISC; the one at j is still the
// previous ramp's last), and gain_cal samples a reading one edge after it is registered. Counting the edges
// from the one that takes start (edge 0; cnt below is the edge number at which the reading of the present
// cycle is sampled):
//   edge  0: hold, u_offset = u_B - u0   readings sampled at edges  4 .. 36 (33, ramp 0 to ntap_cal)
//   edge 34: u_offset = u_A - u0         readings sampled at edges 38 .. 70 (33, ramp 1 to ntap_cal)
//   edge 68: u_offset = u_2 - u0; edge 69: the adjacent band   readings sampled at edges 72 .. 88 (17:
//                                                         the slope over 16, end points)
//   edge 86: u_offset = 0; edge 87: coarse back to coarse0 (the DCO leaves the adjacent band after the last
//   reading's period, fine and band at the same edge)
// ntap_cal's solve runs from edge 71 and raises its done at edge 70 + ntap_cal's SOLVE_CYCLES (203); the
// edge after (204) forms Y and the window, and edges 205 .. 249 run the five divisions on one restoring
// divider (16 quotient bits, two a cycle: one load cycle and 8, DIV_CYC = 9 each, always the full count);
// X's two products (du*Y, ntap_f*dK_2) are formed bit-serially during the first division and X is read at
// the second's load.
// done is high for the cycle after edge 249, busy and hold fall at edge 250: CAL is 250 cycles (1000 ns)
// with busy high (tb_gain_cal counts it). With
// err the divisions still run; kp, ki and bstep are then kp0, ki0 and 0. kp0 and ki0 are read when their
// division runs. seq presets u0 again on done (preset wins over hold in pipra_core). start is taken only
// when idle: a start while busy (done's cycle included) is ignored.
//
// Formats: u0 6 bits, rd_k 3 bits, rd_t 0 .. 16 (read as at most 16), ntap_f Q5.16, sn0/sn1 signed
// integers, g and G_NOM Q2.14, kp0/kp Q4.8, ki0/ki Q0.16, bstep Q6.8, u_offset signed LSB. g is written at
// the end of its division, bstep, kp and ki as theirs end; all four hold until the next CAL writes them.
module gain_cal #(
    parameter logic [15:0] G_NOM = 16'd8192        // 0.5 in Q2.14
) (
    input  logic               ckr,
    input  logic               rst_n,
    input  logic               start,              // one-cycle pulse from seq
    input  logic [5:0]         u0,                 // FINE's code (the integrator's preset)
    input  logic [4:0]         coarse0,            // the band FINE used
    input  logic [2:0]         rd_k,               // registered sector
    input  logic [4:0]         rd_t,
    input  logic               rd_err,
    input  logic [20:0]        ntap_f,             // from ntap_cal, Q5.16
    input  logic signed [43:0] sn0,                // from ntap_cal: 2^16*Smm*s_B
    input  logic signed [43:0] sn1,                // from ntap_cal: 2^16*Smm*s_A
    input  logic               ntap_done,
    input  logic               ntap_ok,
    input  logic [11:0]        kp0,                // Q4.8 at G_NOM
    input  logic [15:0]        ki0,                // Q0.16 at G_NOM
    output logic               take,               // to ntap_cal: this cycle's reading is ramp `ramp`'s
    output logic               ramp,               // to ntap_cal: 0 (u_B) or 1 (u_A)
    output logic               hold,               // to pipra_core: integrator frozen, u = acc + u_offset
    output logic signed [7:0]  u_offset,           // u_B - u0, u_A - u0 or 0 (LSB)
    output logic [4:0]         coarse,             // the code to use during CAL
    output logic               busy,
    output logic               done,               // pulse
    output logic               err,                // with done: G or NTAP outside its window
    output logic [15:0]        g,                  // Q2.14
    output logic [13:0]        bstep,              // Q6.8
    output logic [11:0]        kp,                 // Q4.8
    output logic [15:0]        ki,                 // Q0.16
    output logic [13:0]        u_lock              // Q6.8, the code of N*f_ref: ACQUIRE's preset
);
    localparam int DISC     = 2;                   // readings discarded at each code change
    localparam int RAMP     = 32;                  // the fitted ramps: 33 readings each
    localparam int RAMP_ADJ = 16;                  // adjacent band: slope over 16 cycles (17 readings)
    localparam int A1       = RAMP + DISC;         // edge that sets u_A
    localparam int A2       = 2 * A1;              // edge that sets u_offset 0 (the band at A2 + 1)
    localparam int A3       = A2 + RAMP_ADJ + DISC;  // the adjacent ramp's end (coarse0 back at A3 + 1)
    localparam int F0       = DISC + 2;            // first and last readings of each ramp
    localparam int L0       = F0 + RAMP;
    localparam int F1       = A1 + F0;
    localparam int L1       = F1 + RAMP;
    localparam int F2       = A2 + F0;
    localparam int L2       = F2 + RAMP_ADJ;
    localparam int SMM      = 2992;                // ntap_cal's sum of m^2
    localparam int GDIV     = SMM * 64;            // 191488: g = Y/GDIV
    // the divider's cycles a division; read by the bench with L1 and ntap_cal's SOLVE_CYCLES for CAL's length
    /* verilator lint_off UNUSEDPARAM */
    localparam int DIV_CYC  = 9;                   // one load and 16 quotient bits, two a cycle
    /* verilator lint_on UNUSEDPARAM */
    // The window on Y: G_NOM/2 .. 2*G_NOM, times GDIV.
    localparam logic signed [44:0] Y_LO = 45'(G_NOM) * 45'(GDIV / 2);
    localparam logic signed [44:0] Y_HI = 45'(G_NOM) * 45'(2 * GDIV);

    typedef enum logic [2:0] {S_IDLE, S_RUN, S_WAIT, S_DIV, S_DONE} state_t;
    state_t state;

    logic [6:0] cnt;                               // edge number of the present cycle's sample (RUN)

    // ---- The ramp codes ----
    logic [5:0]        u0_q;                       // u0 taken at start
    logic [5:0]        ua;                         // u_A
    logic signed [7:0] off_a;                      // u_A - u0
    logic signed [7:0] du;                         // u_2 - u_A, -47 .. 63
    logic              up_band;                    // the adjacent band is the slower one (coarse0 + 1)
    logic [5:0]        u2;                         // the adjacent ramp's fine code
    function automatic logic [5:0] ua_of(input logic [5:0] u);
        return (u < 6'd7) ? 6'd0 : ((u > 6'd54) ? 6'd47 : u - 6'd7);
    endfunction
    assign ua      = ua_of(u0_q);
    assign off_a   = $signed({2'b00, ua}) - $signed({2'b00, u0_q});
    assign up_band = (coarse0 != 5'd31) && (u0_q >= 6'd32 || coarse0 == 5'd0);
    assign u2      = up_band ? ((u0_q >= 6'd32) ? u0_q - 6'd32 : 6'd0) : ((u0_q <= 6'd31) ? u0_q + 6'd32 : 6'd63);
    assign du      = $signed({2'b00, u2}) - $signed({2'b00, ua});

    // ---- Readings ----
    logic in_r0, in_r1, in_r2;
    assign in_r0 = (state == S_RUN) && (cnt >= 7'(F0)) && (cnt <= 7'(L0));
    assign in_r1 = (state == S_RUN) && (cnt >= 7'(F1)) && (cnt <= 7'(L1));
    assign in_r2 = (state == S_RUN) && (cnt >= 7'(F2)) && (cnt <= 7'(L2));
    assign take  = in_r0 || in_r1;
    assign ramp  = in_r1;

    logic [4:0] tc;                                // t' read as at most 16
    assign tc = (rd_t > 5'd16) ? 5'd16 : rd_t;

    // The adjacent ramp's end points: sector unwrapped reading to reading (a change taken in -3 .. +3).
    logic [2:0]        k_prev;
    logic signed [8:0] dk_acc;
    logic [4:0]        t_first;
    logic [2:0]        dk3;
    logic signed [8:0] dk_tot;
    logic signed [8:0] dk2;                        // the adjacent ramp's sector change
    logic signed [5:0] dt2;                        // its t'_last - t'_first
    logic              bad;                        // an invalid or ambiguous reading in the adjacent ramp
    assign dk3    = rd_k - k_prev;
    assign dk_tot = dk_acc + 9'(signed'(dk3));

    // ---- Y, X, window (combinational from ntap_cal's results, taken when ntap_done) ----
    // X's products du*Y and ntap_f*dK_2 are formed during the first division (g), one bit of du and of dK_2
    // a cycle, MSB first; X is read at the second division's load.
    logic signed [49:0] pr, pr_t, pr_next;
    logic               pr_neg;
    logic signed [31:0] pn, pn_t, pn_next;
    logic               pn_neg;
    logic signed [44:0] y;
    logic signed [31:0] p2;                        // dT_2*2^16 - ntap_f*dK_2
    logic signed [49:0] x;
    logic        [39:0] xa;                        // |X|, at most 2^40 - 1
    logic        [33:0] ya;                        // Y, 0 .. 2^34 - 1
    logic               gwin;
    assign y    = 45'(sn0) - 45'(sn1);
    assign p2   = (32'(dt2) <<< 16) - pn;
    assign x    = 50'(p2) * 50'(SMM) - (50'(sn1) <<< 4) - pr;
    // saturations by the top bits (a magnitude with its top bit set is the most negative value)
    logic [49:0] xm;
    logic [43:0] sm;
    assign xm   = x[49] ? 50'(-x) : 50'(x);
    assign xa   = (!xm[49] && (xm[48:40] != '0 || &xm[39:0])) ? '1 : xm[39:0];
    assign ya   = y[44] ? '0 : ((y[43:34] != '0 || &y[33:0]) ? '1 : y[33:0]);
    assign sm   = sn1[43] ? 44'(-sn1) : 44'(sn1);
    assign gwin = (y >= Y_LO) && (y <= Y_HI);

    // ---- Divider: q = round(n/d) = floor((2n + d)/(2d)), 16 quotient bits, all ones on overflow ----
    logic [2:0]  dsel;                             // 0 g, 1 bstep, 2 kp, 3 ki, 4 u_lock's offset
    logic [35:0] sr;                               // |sn_1| (at most 2^36 - 1) and its sign, registered
    logic        sneg;
    logic [3:0]  dcnt;                             // 0: load; 1 .. 8: two quotient bits each
    logic [33:0] yr;                               // Y, registered
    logic [47:0] n_op;
    logic [33:0] d_op;
    always_comb begin
        unique case (dsel)
            3'd0:    begin n_op = 48'(yr);                               d_op = 34'(GDIV);   end
            3'd1:    begin n_op = {xa, 8'd0};                            d_op = yr;          end
            3'd2:    begin n_op = 48'({20'd0, kp0} * {16'd0, G_NOM});    d_op = {18'd0, g};  end
            3'd3:    begin n_op = 48'({16'd0, ki0} * {16'd0, G_NOM});    d_op = {18'd0, g};  end
            default: begin n_op = {sr, 12'd0};                          d_op = yr;          end
        endcase
    end
    logic [49:0] n2;
    logic [35:0] d2, rem;
    logic [15:0] low;
    logic [13:0] q;                                // quotient bits so far
    logic        ovf;
    logic [15:0] q_next;
    assign n2     = {1'b0, n_op, 1'b0} + 50'(d_op);
    assign d2     = {1'b0, d_op, 1'b0};
    // One restoring step: {quotient bit, remainder} from the remainder and the next numerator bit.
    // The borrow of t - d is the compare; t - d is below d when taken.
    /* verilator lint_off UNUSEDSIGNAL */
    function automatic logic [36:0] dstep(input logic [35:0] r, input logic b, input logic [35:0] d);
        logic [37:0] t = {1'b0, r, b} - {2'b00, d};
        return t[37] ? {1'b0, r[34:0], b} : {1'b1, t[35:0]};
    endfunction
    /* verilator lint_on UNUSEDSIGNAL */
    logic [36:0] ds1, ds2;                         // two steps a cycle
    assign ds1    = dstep(rem, low[15], d2);
    assign ds2    = dstep(ds1[35:0], low[14], d2);
    assign q_next = {q, ds1[36], ds2[36]};

    // du*Y, MSB first: the sign bit's weight is negative
    assign pr_neg  = (dcnt == 4'd0) && du[7];
    assign pr_t    = du[3'd7 - dcnt[2:0]] ? 50'(y) : 50'sd0;
    assign pr_next = ((dcnt == 4'd0) ? 50'sd0 : (pr <<< 1)) + (pr_neg ? ~pr_t : pr_t) + 50'(pr_neg);
    assign pn_neg  = (dcnt == 4'd0) && dk2[8];
    assign pn_t    = dk2[4'd8 - dcnt] ? 32'(signed'({1'b0, ntap_f})) : 32'sd0;
    assign pn_next = ((dcnt == 4'd0) ? 32'sd0 : (pn <<< 1)) + (pn_neg ? ~pn_t : pn_t) + 32'(pn_neg);

    // u_lock = 256*u_A - 4096*sn_1/Y (q the rounded magnitude), clamped to Q6.8 0 .. 16383
    function automatic logic [13:0] ulock_of(input logic [5:0] a, input logic neg, input logic [15:0] qm);
        logic signed [18:0] v;
        v = $signed({5'd0, a, 8'd0}) + (neg ? $signed({3'd0, qm}) : -$signed({3'd0, qm}));
        return (v < 0) ? 14'd0 : ((v > 19'sd16383) ? 14'h3FFF : v[13:0]);
    endfunction

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            state    <= S_IDLE;
            cnt      <= '0;
            u0_q     <= '0;
            u_offset <= '0;
            coarse   <= '0;
            k_prev   <= '0;
            dk_acc   <= '0;
            t_first  <= '0;
            dk2      <= '0;
            dt2      <= '0;
            bad      <= 1'b0;
            err      <= 1'b0;
            g        <= '0;
            bstep    <= '0;
            kp       <= '0;
            ki       <= '0;
            u_lock   <= '0;
            sr       <= '0;
            sneg     <= 1'b0;
            pr       <= '0;
            pn       <= '0;
            yr       <= '0;
            dsel     <= '0;
            dcnt     <= '0;
            rem      <= '0;
            low      <= '0;
            q        <= '0;
            ovf      <= 1'b0;
        end else begin
            unique case (state)
                S_IDLE: begin
                    coarse <= coarse0;
                    if (start) begin
                        state    <= S_RUN;
                        cnt      <= 7'd1;
                        u0_q     <= u0;
                        u_offset <= $signed({2'b00, ua_of(u0)}) + 8'sd16 - $signed({2'b00, u0});   // u_B - u0
                        bad      <= 1'b0;
                        err      <= 1'b0;
                    end
                end
                S_RUN: begin
                    cnt <= cnt + 7'd1;
                    if (cnt == 7'(A1))     u_offset <= off_a;
                    if (cnt == 7'(A2))     u_offset <= $signed({2'b00, u2}) - $signed({2'b00, u0_q});
                    if (cnt == 7'(A2 + 1)) coarse   <= up_band ? coarse0 + 5'd1 : coarse0 - 5'd1;
                    if (cnt == 7'(A3))     u_offset <= 8'sd0;
                    if (cnt == 7'(A3 + 1)) coarse   <= coarse0;
                    if (in_r2) begin
                        if (rd_err) bad <= 1'b1;
                        k_prev <= rd_k;
                        if (cnt == 7'(F2)) begin
                            dk_acc  <= '0;
                            t_first <= tc;
                        end else begin
                            if (dk3 == 3'd4) bad <= 1'b1;     // four sectors: cannot unwrap
                            dk_acc <= dk_tot;
                        end
                        if (cnt == 7'(L2)) begin
                            dk2 <= dk_tot;
                            dt2 <= $signed({1'b0, tc}) - $signed({1'b0, t_first});
                        end
                    end
                    if (cnt == 7'(L2)) state <= S_WAIT;
                end
                S_WAIT: if (ntap_done) begin
                    err   <= bad || !ntap_ok || !gwin;
                    yr    <= ya;
                    sneg  <= sn1 < 0;
                    sr    <= (!sm[43] && (sm[42:36] != '0 || &sm[35:0])) ? '1 : sm[35:0];
                    dsel  <= 3'd0;
                    dcnt  <= 4'd0;
                    state <= S_DIV;
                end
                S_DIV: begin
                    if (dsel == 3'd0 && dcnt <= 4'd7) pr <= pr_next;
                    if (dsel == 3'd0)                 pn <= pn_next;
                    if (dcnt == 4'd0) begin
                        ovf  <= (36'(n2[49:16]) >= d2);      // quotient beyond 16 bits
                        rem  <= 36'(n2[49:16]);
                        low  <= n2[15:0];
                        q    <= '0;
                        dcnt <= 4'd1;
                    end else begin
                        rem  <= ds2[35:0];
                        low  <= {low[13:0], 2'b00};
                        q    <= q_next[13:0];
                        if (dcnt == 4'd8) begin
                            dcnt <= 4'd0;
                            unique case (dsel)
                                3'd0: g     <= ovf ? 16'hFFFF : q_next;
                                3'd1: bstep <= err ? 14'd0 : ((ovf || q_next > 16'd16383) ? 14'h3FFF : q_next[13:0]);
                                3'd2: kp    <= err ? kp0   : ((ovf || q_next > 16'd4095)  ? 12'hFFF  : q_next[11:0]);
                                3'd3: ki    <= err ? ki0   : (ovf ? 16'hFFFF : q_next);
                                default: u_lock <= err ? {u0_q, 8'd0} : ulock_of(ua, sneg, ovf ? 16'hFFFF : q_next);
                            endcase
                            if (dsel == 3'd4) state <= S_DONE;
                            dsel <= dsel + 3'd1;
                        end else begin
                            dcnt <= dcnt + 4'd1;
                        end
                    end
                end
                S_DONE: begin
                    state  <= S_IDLE;
                    coarse <= coarse0;
                end
                default: state <= S_IDLE;
            endcase
        end
    end

    assign busy = (state != S_IDLE);
    assign hold = busy;
    assign done = (state == S_DONE);
endmodule
