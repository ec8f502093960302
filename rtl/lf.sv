// lf: PI loop filter and first-order sigma-delta on the fine code.
//
// The PI is the bilinear (Tustin) transform of R + 1/(sC), with Kp = R and Ki = T_ref/C:
//   s[n]   = acc[n-1] + Ki*(e[n] + e[n-1])/2        the integrator's sum
//   acc[n] = clamp(s[n], 0, 64)                     the integrator saturates to the fine range (anti-windup)
//   u[n]   = clamp(s[n] + Kp*e[n], 0, 64)           fine code in LSB
// (u takes the integrator's sum before its clamp: the two differ only while the integrator is pinned at a
// rail, where the code is pinned too and lock_det reports it.)
// The first-order sigma-delta ("A 0.5 V Low Power All-Digital Phase-Locked Loop", Section 4.3.4) adds the
// carry of a fractional accumulator to the integer part:
//   {c[n], f[n]} = f[n-1] + frac(u[n]),   fine[n] = min(floor(u[n]) + c[n], 63)
// so that the mean fine code equals u. A larger code is more load and a lower frequency: positive Kp and
// Ki move fine up when e > 0 (the DCO leads).
//
// Timing: e[n] is the decoder's combinational output for the reading that pipra_core's input register took
// at the previous ckr edge; decode, PI and sigma-delta are one path of a whole reference period into the
// fine register (docs/logic.md: the code answers reference edge n 1.5 periods after it). The sums are
// chained from e: the product Ki*e[n-1] is kept in a register (q, with the Ki of edge n-1),
// so that
//   s[n]               = acc[n-1] + q[n-1] + Ki*e[n]
//   s[n] + Kp*e[n]     = acc[n-1] + q[n-1] + (Kp + Ki)*e[n]        (s[n] plus Kp*e[n], weights below)
//   (s[n] + Kp*e[n]) + f[n-1]/2^10                                 (the sigma-delta's sum)
// and the clamps choose among them by the sums' top bits. e comes from the decoder as e_raw + e_wrap*span
// (pd_decode.sv): the wrap is added first, and the two products taken are ki*e and kp*e at the coefficients'
// own widths, (kp*2^9 + ki)*e being kp*e*2^9 + ki*e. kp, ki and span are registered at every edge: a new kp,
// ki or ntap is used from the edge after it arrives (they change only at the end of CAL, while the sequencer
// presets the integrator).
//
// Formats (chosen so that the integrator is exact, see model/coeffs.py for the coefficient ranges):
//   e        signed Q8.3 (TDC steps)
//   kp       unsigned Q4.8 (0 .. 15.996 LSB/step); designed values 0.1 .. 1.0
//   ki       unsigned Q0.16 (0 .. 0.99998 LSB/step); designed values 0.005 .. 0.07
//   acc      unsigned Q6.20: Ki*e/2 is the integer product ki*e read with 16 + 3 + 1 = 20 fractional bits,
//            so nothing is rounded in the integrator and small errors integrate without bias; Kp*e is
//            kp*e read with 11 fractional bits, i.e. (kp*2^9)*e with 20: the weight of e is kp*2^9 + ki
//   u        unsigned Q6.10 (u_out, registered, for the benches): truncated to 10 fractional bits before
//            the sigma-delta (resolution KDCO/1024, about 2 kHz)
//   u_preset unsigned Q6.8
// Control (priority preset > hold > tracking):
//   preset   acc := u_preset and u = u_preset (no proportional term: the error seen while presetting, e.g.
//            before the DCO runs, must not move the code); q cleared, so the integrator restarts from no
//            history
//   hold     open loop for CAL's ramps: acc frozen, u = acc + u_offset (integer LSB, no proportional term),
//            q cleared
//   acc_step adds acc_delta (Q7.8, signed) to the integrator's sum at this edge, with the tracking update
//            (band_track's move by the measured band step)
// Reset: acc at mid-range 32.0, fine 32.
module lf (
    input  logic               clk,       // ckr
    input  logic               rst_n,
    input  logic signed [13:0] e_raw,     // Q.3: e = e_raw + e_wrap*span
    input  logic signed [1:0]  e_wrap,
    input  logic [12:0]        span,      // Q.3, 8*ntap
    input  logic [11:0]        kp,        // Q4.8
    input  logic [15:0]        ki,        // Q0.16
    input  logic               preset,
    input  logic [13:0]        u_preset,  // Q6.8
    input  logic               hold,
    input  logic signed [7:0]  u_offset,  // LSB, in hold
    input  logic               acc_step,
    input  logic signed [14:0] acc_delta, // Q7.8
    output logic [5:0]         fine,      // the code register
    output logic [15:0]        u_out      // Q6.10, the u[n] that set the present fine code
);
    localparam int AF = 20;                                 // acc fractional bits
    localparam int UF = 10;                                 // u fractional bits into the sigma-delta

    logic        [25:0]   acc;                              // Q6.20
    logic signed [28:0]   q;                                // ki*e[n-1], Q.20 (17 x 12 bits of e)
    logic        [UF-1:0] sd;                               // sigma-delta fraction f, Q.10
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [39:0]   s_u, s_sd;                        // read from Q.10 up; s_sd below 2^27 when used
    /* verilator lint_on UNUSEDSIGNAL */

    // The coefficients and span, registered: all are used from the edge after kp, ki or span change.
    logic [11:0] kp_r;
    logic [15:0] ki_r;
    logic [12:0] span_r;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kp_r   <= '0;
            ki_r   <= '0;
            span_r <= '0;
        end else begin
            kp_r   <= kp;
            ki_r   <= ki;
            span_r <= span;
        end
    end

    // e with its wrap, then the two products: kpi*e = (kp*e)*2^9 + ki*e, so ki*e is shared.
    logic signed [15:0] e_w;
    logic signed [31:0] ki_e;
    logic signed [28:0] kp_e;
    assign e_w  = 16'(e_raw) + ((e_wrap == 2'sd1) ? $signed({3'd0, span_r})
                             : ((e_wrap == -2'sd1) ? -$signed({3'd0, span_r}) : 16'sd0));
    assign ki_e = $signed({1'b0, ki_r}) * e_w;
    assign kp_e = $signed({1'b0, kp_r}) * e_w;

    // The sums of the tracking mode, 40-bit signed, Q.20.
    logic signed [39:0] step_s, base, s_int;
    assign step_s = acc_step ? (40'(acc_delta) <<< (AF - 8)) : 40'sd0;
    assign base   = $signed({14'd0, acc}) + 40'(q) + step_s;
    assign s_int  = base + 40'(ki_e);
    assign s_u    = s_int + (40'(kp_e) <<< 9);
    assign s_sd   = s_u + $signed({20'd0, sd, 10'd0});

    // Clamps by the top bits: x < 0 is the sign; x >= 64 (above 2^26 - 1 in Q6.20) is a set bit above 25.
    logic int_lo, int_hi, u_lo, u_hi;
    assign int_lo = s_int[39];
    assign int_hi = !s_int[39] && (s_int[38:26] != '0);
    assign u_lo   = s_u[39];
    assign u_hi   = !s_u[39] && (s_u[38:26] != '0);

    // Open-loop and preset sums (from registers and inputs only).
    /* verilator lint_off UNUSEDSIGNAL */
    logic [25:0] acc_hold_u;                                // acc + u_offset, clamped, Q6.20 (read from Q.10 up)
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [27:0] hold_sum;
    assign hold_sum   = $signed({2'd0, acc}) + (28'(u_offset) <<< AF);
    assign acc_hold_u = hold_sum[27] ? 26'd0 : (hold_sum[26] ? 26'h3FF_FFFF : hold_sum[25:0]);

    logic [25:0] acc_next;
    logic [15:0] u_q;                                       // clamp(u) truncated to Q6.10
    logic [16:0] sd_sum;                                    // u_q + f: integer part {carry, code}, Q7.10
    always_comb begin
        if (preset) begin
            acc_next = {u_preset, 12'd0};
            u_q      = {u_preset, 2'd0};
            sd_sum   = {1'b0, u_q} + {7'd0, sd};
        end else if (hold) begin
            acc_next = acc;
            u_q      = acc_hold_u[25:10];
            sd_sum   = {1'b0, u_q} + {7'd0, sd};
        end else begin
            acc_next = int_lo ? 26'd0 : (int_hi ? 26'h3FF_FFFF : s_int[25:0]);
            if (u_lo) begin
                u_q    = 16'd0;
                sd_sum = {7'd0, sd};
            end else if (u_hi) begin
                u_q    = 16'hFFFF;
                sd_sum = {1'b0, 16'hFFFF} + {7'd0, sd};
            end else begin
                u_q    = s_u[25:10];
                sd_sum = s_sd[26:10];                       // floor(u*2^10) + f: u < 64, so 17 bits hold it
            end
        end
    end

    logic [5:0] fine_next;
    assign fine_next = sd_sum[16] ? 6'd63 : sd_sum[15:10];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc   <= 26'd1 << (AF + 5);                     // 32.0
            q     <= '0;
            sd    <= '0;
            fine  <= 6'd32;
            u_out <= 16'd1 << (UF + 5);
        end else begin
            acc   <= acc_next;
            q     <= (preset || hold) ? 29'sd0 : 29'(ki_e);
            sd    <= sd_sum[UF-1:0];
            fine  <= fine_next;
            u_out <= u_q;
        end
    end
endmodule
