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

    // the products at the coefficients' widths: ki*e Q.19 read as Ki*e/2 in Q.20, kp*e Q.11
    logic signed [22:0] ki_e;
    logic signed [18:0] kp_e;
    assign ki_e = $signed({1'b0, ki_r}) * e;
    assign kp_e = $signed({1'b0, kp_r}) * e;

    logic signed [28:0] s_int;
    assign s_int = $signed({3'd0, acc}) + 29'(q) + (29'(acc_step ? acc_delta : 15'sd0) <<< 12) + 29'(ki_e);

    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [19:0] s_u;
    logic [19:0]        s_v;
    /* verilator lint_on UNUSEDSIGNAL */
    assign s_u = $signed(s_int[28:9]) + 20'(kp_e);
    assign s_v = 20'(s_u) + {9'd0, sd, 1'b0};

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
