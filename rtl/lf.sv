// lf: PI loop filter (Tustin transform of R + 1/(sC)) and first-order sigma-delta on the fine code.
//   s[n]   = acc[n-1] + Ki*(e[n] + e[n-1])/2 (+ acc_delta on acc_step)
//   acc[n] = clamp(s[n], 0, 64),  u[n] = clamp(s[n] + Kp*e[n], 0, 64)
//   {c[n], f[n]} = f[n-1] + frac(u[n]),  fine[n] = min(floor(u[n]) + c[n], 63)
// Control: preset > hold > tracking; reset acc 32.0, fine 32.
module lf (
    input  logic               clk,       // ckr
    input  logic               rst_n,
    input  logic signed [9:0]  e,         // Q.3, -480 .. 479
    input  logic [11:0]        kp,        // Q4.8, saturates at 511
    input  logic [15:0]        ki,        // Q0.16, saturates at 8191
    input  logic               preset,
    input  logic [13:0]        u_preset,  // Q6.8
    input  logic               hold,
    input  logic signed [7:0]  u_offset,  // LSB, in hold
    input  logic               acc_step,
    input  logic signed [14:0] acc_delta, // Q7.8
    output logic [5:0]         fine,
    output logic [15:0]        u_out      // Q6.10
);
    logic        [25:0] acc;                                // Q6.20
    logic signed [22:0] q;                                  // ki*e[n-1], Q.20, |q| <= 8191*480
    logic        [9:0]  sd;                                 // sigma-delta fraction, Q.10

    // coefficients registered: used from the edge after they change
    logic [8:0]  kp_r;
    logic [12:0] ki_r;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kp_r <= '0;
            ki_r <= '0;
        end else begin
            kp_r <= (kp[11:9] != '0) ? 9'h1FF : kp[8:0];
            ki_r <= (ki[15:13] != '0) ? 13'h1FFF : ki[12:0];
        end
    end

    // radix-4 Booth digits of e, shared by both products: e = sum of g[j]*4^j, g in -2 .. 2
    logic [10:0] eb;
    logic [4:0]  one, two, neg;
    assign eb = {e, 1'b0};
    always_comb begin
        for (int j = 0; j < 5; j++) begin
            one[j] = eb[2*j] ^ eb[2*j+1];
            two[j] = (eb[2*j+2] & ~eb[2*j+1] & ~eb[2*j]) | (~eb[2*j+2] & eb[2*j+1] & eb[2*j]);
            neg[j] = eb[2*j+2];
        end
    end

    // Booth rows g*c, ones' complement with the sign bit inverted; the negations' +1 and the
    // sign corrections (-2^msb a row) go into one more row
    logic [22:0] ki_rows [5];
    logic [19:0] kp_rows [5];
    logic [22:0] ki_fix;
    logic [19:0] kp_fix;
    always_comb begin
        ki_fix = '0;
        kp_fix = '0;
        for (int j = 0; j < 5; j++) begin
            logic [14:0] ri;
            logic [10:0] rp;
            ri = (({15{one[j]}} & {2'b0, ki_r}) | ({15{two[j]}} & {1'b0, ki_r, 1'b0})) ^ {15{neg[j]}};
            rp = (({11{one[j]}} & {2'b0, kp_r}) | ({11{two[j]}} & {1'b0, kp_r, 1'b0})) ^ {11{neg[j]}};
            ki_rows[j] = 23'({~ri[14], ri[13:0]}) << (2*j);
            kp_rows[j] = 20'({~rp[10], rp[9:0]}) << (2*j);
            ki_fix = ki_fix - (23'd1 << (2*j + 14)) + (23'(neg[j]) << (2*j));
            kp_fix = kp_fix - (20'd1 << (2*j + 10)) + (20'(neg[j]) << (2*j));
        end
    end

    // ki*e, Q.20: |ki*e| <= 8191*480 < 2^22
    logic signed [22:0] ki_e;
    assign ki_e = $signed(ki_fix + ki_rows[0] + ki_rows[1] + ki_rows[2] + ki_rows[3] + ki_rows[4]);

    // s_int = acc + q + step + ki*e, Q.20: -2^27 < s_int < 2^28 (signs as inverted top bits, corrected)
    logic [14:0] dl;
    logic signed [28:0] s_int;
    assign dl    = acc_step ? acc_delta : 15'd0;
    assign s_int = $signed({3'd0, acc} + {6'd0, ~q[22], q[21:0]} + {2'd0, ~dl[14], dl[13:0], 12'd0}
                 + {6'd0, ~ki_e[22], ki_e[21:0]} - (29'd1 << 23) - (29'd1 << 26));

    // u = s_int + kp*e*2^9 from bit 9 up: floor(u/2^10) = floor((floor(s_int/2^9) + kp*e)/2); |u/2^9| < 2^19
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [19:0] s_u;
    /* verilator lint_on UNUSEDSIGNAL */
    assign s_u = $signed(20'(s_int[28:9]) + kp_fix + kp_rows[0] + kp_rows[1] + kp_rows[2] + kp_rows[3]
                 + kp_rows[4]);
    // the same with the sigma-delta's fraction: floor(u*2^10) + f, for 0 <= u < 64 (the end of the path)
    /* verilator lint_off UNUSEDSIGNAL */
    logic [19:0] s_v;
    /* verilator lint_on UNUSEDSIGNAL */
    assign s_v = 20'(s_int[28:9]) + kp_fix + kp_rows[0] + kp_rows[1] + kp_rows[2] + kp_rows[3] + kp_rows[4]
               + {9'd0, sd, 1'b0};

    logic int_lo, int_hi, u_lo, u_hi;
    assign int_lo = s_int[28];
    assign int_hi = !s_int[28] && (s_int[27:26] != '0);
    assign u_lo   = s_u[19];
    assign u_hi   = !s_u[19] && (s_u[18:17] != '0);

    // hold: floor(acc) + u_offset, clamped
    logic signed [8:0] h;
    assign h = $signed({3'd0, acc[25:20]}) + 9'(u_offset);

    logic [25:0] acc_next;
    logic [15:0] u_q;                                       // clamp(u) truncated to Q6.10
    always_comb begin
        if (preset) begin
            acc_next = {u_preset, 12'd0};
            u_q      = {u_preset, 2'd0};
        end else if (hold) begin
            acc_next = acc;
            u_q      = h[8] ? 16'd0 : (h[7:6] != '0 ? 16'hFFFF : {h[5:0], acc[19:10]});
        end else begin
            acc_next = int_lo ? 26'd0 : (int_hi ? 26'h3FF_FFFF : s_int[25:0]);
            u_q      = u_lo ? 16'd0 : (u_hi ? 16'hFFFF : s_u[16:1]);
        end
    end

    // u_q + f: {carry, code, fraction}; tracking within the range from s_v, the rest from the early sum
    logic [15:0] u_e;                                       // preset, hold or the top rail
    logic [16:0] sd_e, sd_sum;
    assign u_e    = (preset || hold) ? u_q : 16'hFFFF;
    assign sd_e   = {1'b0, u_e} + {7'd0, sd};
    assign sd_sum = (preset || hold || u_hi) ? sd_e : (u_lo ? {7'd0, sd} : s_v[17:1]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc   <= 26'd1 << 25;                           // 32.0
            q     <= '0;
            sd    <= '0;
            fine  <= 6'd32;
            u_out <= 16'd1 << 15;
        end else begin
            acc   <= acc_next;
            q     <= (preset || hold) ? 23'sd0 : ki_e;
            sd    <= sd_sum[9:0];
            fine  <= sd_sum[16] ? 6'd63 : sd_sum[15:10];
            u_out <= u_q;
        end
    end
endmodule
