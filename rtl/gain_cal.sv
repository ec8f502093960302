// gain_cal: CAL's three open-loop ramps, then G, the band step, the lock band and code and Kp, Ki rescaled (DR-3, S-4, R-2).
// Ramps, edges and datapath: docs/logic.md (CAL). From ntap_cal's sn0, sn1 (2^16*Smm*s_B, s_A) and ntap_f:
//   Y = sn0 - sn1,  V = 187*(dT_2*2^16 - ntap_f*dK_2) - sn1,  X = 16*V - (u_2 - u_A)*Y   (exact integers)
//   g = round(Y/191488), bstep = round(256*|X|/Y), kp = round(kp0*G_NOM/g), ki = round(ki0*G_NOM/g),
//   v = 256*u_A - sign(sn1)*round(4096*|sn1|/Y), the lock code in coarse0; rounded half up in magnitude
//   lock band: coarse0 + 1 and u_lock = v - bstep where 2v - bstep > 256*63, coarse0 - 1 and v + bstep where
//   2v + bstep < 256*63 (the band whose code of N*f_ref lies nearest the fine range's middle), else coarse0
//   and v; u_lock saturated to the port
//   err: Y outside G_NOM*95744 .. 4*G_NOM*95744, ntap_cal not ok or a bad adjacent reading (then bstep 0,
//   kp0, ki0, 256*u0, coarse0). done rises CALC_CYC = 47 edges after the one that sees ntap_done. G_NOM below 2^15.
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
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic signed [43:0] sn0,                // from ntap_cal: 2^16*Smm*s_B, |sn0| < 2^37
    input  logic signed [43:0] sn1,                // from ntap_cal: 2^16*Smm*s_A
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic               ntap_done,
    input  logic               ntap_ok,
    output logic [39:0]        ad_a,               // to ntap_cal's adder (idle once ntap_done); 0 outside c0 .. c45
    output logic [39:0]        ad_b,
    output logic               ad_i,
    output logic               ad_c,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [39:0]        ad_s,               // ad_a + (ad_i ? ~ad_b : ad_b) + ad_c, the low VW bits read
    /* verilator lint_on UNUSEDSIGNAL */
    output logic               ad_w,               // c0: Y into ntap_cal's DEN
    input  logic [33:0]        ad_y,               // Y from c1 (yneg, ybig saturate it)
    input  logic [11:0]        kp0,                // Q4.8 at G_NOM
    input  logic [15:0]        ki0,                // Q0.16 at G_NOM
    output logic               take,               // to ntap_cal: this cycle's reading is ramp `ramp`'s
    output logic               ramp,               // to ntap_cal: 0 (u_B) or 1 (u_A)
    output logic               hold,               // to pipra_core: integrator frozen, u = acc + u_offset
    output logic signed [7:0]  u_offset,           // u_B - u0, u_A - u0, u_2 - u0 or 0 (LSB)
    output logic [4:0]         coarse,             // the code to use during CAL
    output logic               busy,
    output logic               done,               // pulse
    output logic               err,                // with done: G or NTAP outside its window
    output logic [15:0]        g,                  // Q2.14
    output logic [13:0]        bstep,              // Q6.8
    output logic [11:0]        kp,                 // Q4.8
    output logic [15:0]        ki,                 // Q0.16
    output logic [13:0]        u_lock,             // Q6.8, the code of N*f_ref in lock_band: ACQUIRE's preset
    output logic [4:0]         lock_band           // ACQUIRE's band
);
    localparam int DISC     = 2;                   // readings discarded at each code change
    localparam int RAMP     = 32;                  // the fitted ramps: 33 readings each
    localparam int RAMP_ADJ = 16;                  // adjacent band: slope over 16 cycles (17 readings)
    localparam int A1       = RAMP + DISC;         // edge that sets u_A
    localparam int A2       = 2 * A1;              // edge that sets u_2 (the band at A2 + 1)
    localparam int A3       = A2 + RAMP_ADJ + DISC;  // the adjacent ramp's end (coarse0 back at A3 + 1)
    localparam int F0       = DISC + 2;            // first and last readings of each ramp
    localparam int L0       = F0 + RAMP;
    localparam int F1       = A1 + F0;
    localparam int L1       = F1 + RAMP;
    localparam int F2       = A2 + F0;
    localparam int L2       = F2 + RAMP_ADJ;
    localparam int YQ       = 95744;               // Smm*32: g = round(Y/(2*YQ))
    // edges from the one that sees ntap_done to the one that raises done; read by the bench
    /* verilator lint_off UNUSEDPARAM */
    localparam int CALC_CYC = 47;
    /* verilator lint_on UNUSEDPARAM */
    localparam longint Y_HI = 4 * longint'(G_NOM) * YQ;
    localparam int YW       = (Y_HI >= (64'd1 << 34)) ? 34 : $clog2(Y_HI + 1);   // Y within the window
    localparam int VW       = (YW + 6 > 39) ? YW + 6 : 39;   // |Y| < 2^38 (ntap_cal's sums), |V| < 2^36
    localparam int RW       = $clog2(2 * G_NOM + 1);         // g <= 2*G_NOM without err

    typedef enum logic [2:0] {S_IDLE, S_RUN, S_WAIT, S_CALC, S_DONE} state_t;
    state_t state;
    logic [6:0] cnt;                               // RUN: edge number; CALC: c1 .. c45
    logic       go;                                // c0: the edge that sees ntap_done
    assign go = (state == S_WAIT) && ntap_done;

    // ramp codes
    logic [5:0]        u0_q;
    logic [5:0]        ua, u2;
    logic              up_band;                    // the adjacent band is coarse0 + 1
    logic signed [7:0] off_a, off_2, du;
    function automatic logic [5:0] ua_of(input logic [5:0] u);
        return (u < 6'd7) ? 6'd0 : ((u > 6'd54) ? 6'd47 : u - 6'd7);
    endfunction
    assign ua      = ua_of(u0_q);
    assign up_band = (coarse0 != 5'd31) && (u0_q >= 6'd32 || coarse0 == 5'd0);
    assign u2      = up_band ? ((u0_q >= 6'd32) ? u0_q - 6'd32 : 6'd0) : ((u0_q <= 6'd31) ? u0_q + 6'd32 : 6'd63);
    assign off_a   = $signed({2'b00, ua}) - $signed({2'b00, u0_q});
    assign off_2   = $signed({2'b00, u2}) - $signed({2'b00, u0_q});
    assign du      = $signed({2'b00, u2}) - $signed({2'b00, ua});
    always_comb begin
        u_offset = 8'sd0;
        if (state == S_RUN) begin
            if (cnt <= 7'(A1))      u_offset = off_a + 8'sd16;
            else if (cnt <= 7'(A2)) u_offset = off_a;
            else if (cnt <= 7'(A3)) u_offset = off_2;
        end
    end

    // readings
    logic in_r2;
    assign take  = (state == S_RUN) && ((cnt >= 7'(F0) && cnt <= 7'(L0)) || (cnt >= 7'(F1) && cnt <= 7'(L1)));
    assign ramp  = (state == S_RUN) && (cnt >= 7'(F1)) && (cnt <= 7'(L1));
    assign in_r2 = (state == S_RUN) && (cnt >= 7'(F2)) && (cnt <= 7'(L2));
    logic [4:0] tc;                                // t' read as at most 16
    assign tc = (rd_t > 5'd16) ? 5'd16 : rd_t;

    // adjacent ramp: sector unwrapped reading to reading
    logic [2:0]         k_prev;
    logic [11:0]        dkc;                       // dK_2 (-64 .. 48) in [6:0]; U[28:17] from c4
    logic signed [5:0]  dt2;                       // t'_first, then dT_2 (-16 .. 16)
    logic               bad;
    logic [2:0]         dk3;
    assign dk3 = rd_k - k_prev;

    // wide datapath: ntap_cal's adder, free from ntap_done; v holds the products, then each division's remainder
    // division by Y: v*2^13 over Y, 17 quotient bits (the first flags >= 2^16), the remainder in v[VW-1:4];
    // a negative v keeps its remainder in [-Y, 0): Y added, the step taken while the sum stays negative
    logic [VW-1:0] v, a_op, b_op, sum;
    logic [33:0]   yr;
    assign yr   = ad_y;
    assign ad_w = go;
    logic          yneg, ybig, sv, z;
    logic [16:0]   qs;                             // quotient bits; U[16:0] from c4 to c8
    logic          a_sh2, a_sh1, a_v, a_sn0, a_dt, a_q, a_ua, a_ur;
    logic          b_nf, b_nf2, b_y, b_sn1, b_u, b_du, b_qh, b_bs, inv, cin, cown;
    logic signed [15:0] ur;                        // v, the lock code in coarse0 (Q8.8), from c45
    logic          ovf;                            // v beyond 2^15/256 LSB
    logic          mv_up, mv_dn;                   // c46: the band move, never with err or ovf, never past 0 or 31
    logic signed [17:0] ur2m, ur2p;                // 2v - bstep, 2v + bstep
    assign ur2m  = 18'(signed'({ur, 1'b0})) - $signed({4'b0, bstep});
    assign ur2p  = 18'(signed'({ur, 1'b0})) + $signed({4'b0, bstep});
    assign mv_up = !err && !ovf && coarse0 != 5'd31 && ur2m > 18'sd16128;
    assign mv_dn = !err && !ovf && coarse0 != 5'd0 && ur2p < 18'sd16128;
    logic          dv, msign, taken;               // division step, its sign mode, its quotient bit
    logic [7:0]    dk8;                            // dK_2 sign-extended
    logic [2:0]    bd;                             // Booth bits of dK_2
    logic [1:0]    di;                             // digit index
    logic signed [28:0] uh;                        // U = dT_2*2^16 - ntap_f*dK_2, |U| < 2^28
    assign dk8 = {dkc[6], dkc[6:0]};
    assign uh  = {dkc, qs};

    always_comb begin
        {a_sh2, a_sh1, a_v, a_sn0, a_dt, a_q, a_ua, a_ur} = '0;
        {b_nf, b_nf2, b_y, b_sn1, b_u, b_du, b_qh, b_bs, inv} = '0;
        cin = 1'b0; cown = 1'b0;
        dv = 1'b0; msign = 1'b0;
        di = 2'(3'd4 - 3'(cnt));
        bd = {dk8[2 * di + 1], dk8[2 * di], (di == 2'd0) ? 1'b0 : dk8[2 * di - 1]};
        if (go) begin                                              // c0: Y
            a_sn0 = 1'b1; b_sn1 = 1'b1; inv = 1'b1;
        end else if (state == S_CALC) begin
            if (cnt <= 7'd4) begin                                 // c1 .. c4: U, v = 4v - d*ntap_f
                a_dt  = (cnt == 7'd1);
                a_sh2 = (cnt != 7'd1);
                b_nf  = bd[1] ^ bd[0];
                b_nf2 = (bd == 3'b100) || (bd == 3'b011);
                inv   = !bd[2] && (bd[1] || bd[0]);
            end else if (cnt <= 7'd8) begin                        // c5 .. c8: 3U, 12U, 47U, 187U
                a_sh2 = 1'b1;
                b_u   = (cnt != 7'd6);
                inv   = (cnt != 7'd6);
            end else if (cnt == 7'd9) begin                        // c9: V = v - sn1
                a_v = 1'b1; b_sn1 = 1'b1; inv = 1'b1;
            end else if (cnt == 7'd27) begin                       // c27: P = Q + [z and V < 0] -+ 512*du
                a_q = 1'b1; b_du = 1'b1; inv = !sv; cown = 1'b1; cin = !sv || z;
            end else if (cnt == 7'd28) begin                       // c28: |sn1|
                b_sn1 = 1'b1; inv = sn1[43];
            end else if (cnt == 7'd45) begin                       // c45: v = 256*u_A -+ round(Q/2)
                a_ua = 1'b1; b_qh = 1'b1; inv = !sn1[43]; cown = 1'b1; cin = !(sn1[43] ^ qs[0]);
            end else if (cnt == 7'd46) begin                       // c46: v -+ bstep, or v
                a_ur = 1'b1; b_bs = mv_up || mv_dn; inv = mv_up;
            end else begin                                         // c10 .. c26, c29 .. c44
                dv = 1'b1; b_y = 1'b1;
                a_sh2 = (cnt == 7'd29);                            // 2*|sn1|: 16 quotient bits
                a_sh1 = (cnt != 7'd29);
                msign = (cnt <= 7'd26) && sv;
                inv = !msign;
            end
        end
        if (!cown) cin = inv;
    end
    assign a_op = ({VW{a_sh2}} & {v[VW-3:0], 2'b00})
                | ({VW{a_sh1}} & {v[VW-2:0], 1'b0})
                | ({VW{a_v}}   & v)
                | ({VW{a_sn0}} & sn0[VW-1:0])
                | ({VW{a_dt}}  & (VW'(signed'(dt2)) << 10))
                | ({VW{a_q}}   & VW'(qs[15:0]))
                | ({VW{a_ua}}  & (VW'(ua) << 8))
                | ({VW{a_ur}}  & VW'(ur));
    assign b_op = (({VW{b_nf}}  & VW'(ntap_f))
                |  ({VW{b_nf2}} & (VW'(ntap_f) << 1))
                |  ({VW{b_y}}   & (VW'(yr[YW-1:0]) << 4))
                |  ({VW{b_sn1}} & sn1[VW-1:0])
                |  ({VW{b_u}}   & VW'(signed'(uh)))
                |  ({VW{b_du}}  & (VW'(du) << 9))
                |  ({VW{b_qh}}  & VW'(qs[15:1]))
                |  ({VW{b_bs}}  & VW'(bstep)));
    assign ad_a  = 40'(a_op);
    assign ad_b  = 40'(b_op);
    assign ad_c  = cin;
    assign ad_i  = inv;
    assign sum   = ad_s[VW-1:0];
    assign taken = (sum[VW-1] == msign);

    // bstep from P (c27): floor(512*|X|/Y) = P, or ~P + z for P < 0; z: 8192*|V| a multiple of Y
    // (z follows the division: this step's difference 0, or z held and a 0 shifted in)
    logic [17:0] tb, rb;
    assign tb = sum[VW-1] ? ~sum[17:0] : sum[17:0];
    assign rb = {1'b0, tb[17:1]} + 18'(sum[VW-1] && z ? 1'b1 : tb[0]);

    // g: floor((Y >> 9)/187), two quotient bits a cycle (c2 .. c10) into q3
    logic        yb1, yb2;                         // this cycle's dividend bits, saturated
    logic [6:0]  yt;                               // the first seven
    logic [7:0]  rem8;
    logic [3:0]  gi;                               // pair index
    logic [8:0]  gx1, gx2;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [9:0]  gt1, gt2;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [7:0]  gr1;
    logic [31:0] yl;                               // the bits after them
    assign yl  = {14'd0, yr[26:9]};
    assign gi  = 4'(cnt) - 4'd2;
    assign yt  = ybig ? 7'h7F : (yneg ? 7'h00 : yr[33:27]);
    assign yb1 = ybig || (!yneg && yl[5'd17 - {gi, 1'b0}]);
    assign yb2 = ybig || (!yneg && yl[5'd16 - {gi, 1'b0}]);
    assign gx1 = {(cnt == 7'd2) ? {1'b0, yt} : rem8, yb1};
    assign gt1 = {1'b0, gx1} - 10'd187;
    assign gr1 = gt1[9] ? gx1[7:0] : gt1[7:0];
    assign gx2 = {gr1, yb2};
    assign gt2 = {1'b0, gx2} - 10'd187;

    // kp, ki: restoring division of {r3, q3} = 2*k0*G_NOM by g, one bit a cycle
    logic [RW-1:0] r3;                             // the remainder, below g
    logic [17:0]   q3, q3h;                        // q3h: (q3 + 1)/2, the rounded quotient
    /* verilator lint_off UNUSEDSIGNAL */
    logic [RW+1:0] t3;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        gwin;
    logic [28:0] kpn;
    logic [32:0] kin;
    assign t3   = {1'b0, r3, q3[17]} - (RW + 2)'(g[RW-1:0]);
    assign q3h  = 18'((19'(q3) + 19'd1) >> 1);
    assign kpn  = {kp0, 1'b0} * 29'(G_NOM);
    assign kin  = {ki0, 1'b0} * 33'(G_NOM);
    // the window G_NOM*YQ <= Y <= 4*G_NOM*YQ from floor(Y/YQ) and its remainder
    assign gwin = (q3 >= 18'(G_NOM))
               && (q3 < 18'(4 * G_NOM) || (q3 == 18'(4 * G_NOM) && rem8 == 8'd0 && (yneg || (!ybig && yr[8:0] == 9'd0))));

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            state  <= S_IDLE;
            cnt    <= '0;
            u0_q   <= '0;
            coarse <= '0;
            k_prev <= '0;
            dkc    <= '0;
            dt2    <= '0;
            bad    <= 1'b0;
            err    <= 1'b0;
            g      <= '0;
            bstep  <= '0;
            kp     <= '0;
            ki     <= '0;
            u_lock <= '0;
            lock_band <= '0;
            ur     <= '0;
            ovf    <= 1'b0;
            v      <= '0;
            yneg   <= 1'b0;
            ybig   <= 1'b0;
            sv     <= 1'b0;
            z      <= 1'b0;
            qs     <= '0;
            rem8   <= '0;
            r3     <= '0;
            q3     <= '0;
        end else begin
            v    <= (dv && !taken) ? a_op : sum;
            if (dv)                                 qs <= {qs[15:0], taken};
            else if (state == S_CALC && cnt == 7'd4) qs <= sum[16:0];
            rem8 <= gt2[9] ? gx2[7:0] : gt2[7:0];
            if (state == S_CALC && cnt >= 7'd2 && cnt <= 7'd10)
                q3 <= {q3[15:0], !gt1[9], !gt2[9]};
            else
                q3 <= {q3[16:0], !t3[RW+1]};
            r3 <= t3[RW+1] ? {r3[RW-2:0], q3[17]} : t3[RW-1:0];
            unique case (state)
                S_IDLE: begin
                    coarse <= coarse0;
                    if (start) begin
                        state <= S_RUN;
                        cnt   <= 7'd1;
                        u0_q  <= u0;
                        bad   <= 1'b0;
                        err   <= 1'b0;
                    end
                end
                S_RUN: begin
                    cnt <= cnt + 7'd1;
                    if (cnt == 7'(A2 + 1)) coarse <= up_band ? coarse0 + 5'd1 : coarse0 - 5'd1;
                    if (cnt == 7'(A3 + 1)) coarse <= coarse0;
                    if (in_r2) begin
                        if (rd_err) bad <= 1'b1;
                        k_prev <= rd_k;
                        if (cnt == 7'(F2)) begin
                            dkc <= '0;
                            dt2 <= $signed({1'b0, tc});
                        end else begin
                            if (dk3 == 3'd4) bad <= 1'b1;     // four sectors: cannot unwrap
                            dkc[6:0] <= dkc[6:0] + 7'(signed'(dk3));
                        end
                        if (cnt == 7'(L2)) dt2 <= $signed({1'b0, tc}) - dt2;
                    end
                    if (cnt == 7'(L2)) state <= S_WAIT;
                end
                S_WAIT: begin
                    if (go) begin
                        yneg  <= sum[VW-1];
                        ybig  <= !sum[VW-1] && (sum[VW-2:34] != '0);
                        cnt   <= 7'd1;
                        state <= S_CALC;
                    end
                end
                S_CALC: begin
                    cnt <= cnt + 7'd1;
                    if (cnt == 7'd4) dkc <= sum[28:17];                   // U
                    if (cnt == 7'd9) sv <= sum[VW-1];
                    if (cnt == 7'd11) begin
                        g   <= (q3h[17:16] != 2'd0) ? 16'hFFFF : q3h[15:0];
                        err <= bad || !ntap_ok || !gwin;
                        r3  <= RW'(kpn >> 14);
                        q3  <= {kpn[13:0], 4'd0};
                    end
                    if (cnt == 7'd26) begin
                        kp <= err ? kp0 : ((q3h[17:12] != 6'd0) ? 12'hFFF : q3h[11:0]);
                        r3 <= RW'(kin >> 18);
                        q3 <= kin[17:0];
                    end
                    if (cnt == 7'd9) z <= 1'b0;
                    else if (dv) z <= (sum[VW-1:4] == '0) || (z && !a_op[4]);
                    if (cnt == 7'd27)
                        bstep <= err ? 14'd0 : ((qs[16] || rb > 18'd16383) ? 14'h3FFF : rb[13:0]);
                    if (cnt == 7'd45) begin
                        ki  <= err ? ki0 : ((q3h[17:16] != 2'd0) ? 16'hFFFF : q3h[15:0]);
                        ovf <= qs[15];
                        if (sum[VW-1] && sum[VW-2:15] != '1)       ur <= 16'sh8000;
                        else if (!sum[VW-1] && sum[VW-2:15] != '0) ur <= 16'sh7FFF;
                        else                                       ur <= sum[15:0];
                    end
                    if (cnt == 7'd46) begin
                        if (err)                     u_lock <= {u0_q, 8'd0};
                        else if (ovf)                u_lock <= sn1[43] ? 14'h3FFF : 14'd0;
                        else if (sum[VW-1])          u_lock <= 14'd0;
                        else if (sum[VW-2:14] != '0) u_lock <= 14'h3FFF;
                        else                         u_lock <= sum[13:0];
                        lock_band <= mv_up ? coarse0 + 5'd1 : (mv_dn ? coarse0 - 5'd1 : coarse0);
                        state  <= S_DONE;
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
