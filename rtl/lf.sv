// lf: PI loop filter and first-order sigma-delta on the fine code.
//
// The PI is the bilinear (Tustin) transform of R + 1/(sC), with Kp = R and Ki = T_ref/C:
//   acc[n] = acc[n-1] + Ki*(e[n] + e[n-1])/2       integrator; saturates to the fine range (anti-windup)
//   u[n]   = acc[n] + Kp*e[n]                       fine code in LSB; saturates to [0, 64)
// The first-order sigma-delta ("A 0.5 V Low Power All-Digital Phase-Locked Loop", Section 4.3.4) adds the
// carry of a fractional accumulator to the integer part:
//   {c[n], s[n]} = s[n-1] + frac(u[n]),   fine[n] = min(floor(u[n]) + c[n], 63)
// so that the mean fine code equals u. A larger code is more load and a lower frequency: positive Kp and
// Ki move fine up when e > 0 (the DCO leads).
//
// Timing: e[n] is the decoder's combinational output for the inputs sampled at this ckr edge; decode,
// PI and sigma-delta are one combinational path into the fine register (no extra reference period).
//
// Formats (chosen so that the integrator is exact, see model/coeffs.py for the coefficient ranges):
//   e        signed Q8.3 (TDC steps)
//   kp       unsigned Q4.8 (0 .. 15.996 LSB/step); designed values 0.14 .. 1.0
//   ki       unsigned Q0.16 (0 .. 0.99998 LSB/step); designed values 0.0097 .. 0.068
//   acc      unsigned Q6.20: Ki*(e[n]+e[n-1])/2 has 16 + 3 + 1 = 20 fractional bits, so nothing is
//            rounded in the integrator and small errors integrate without bias
//   u        unsigned Q6.10 (u_out, registered, for the benches): Kp*e has 11 fractional bits, the sum
//            is truncated to 10 before the sigma-delta (resolution KDCO/1024, about 2 kHz)
//   u_preset unsigned Q6.8
// Control: preset loads acc with u_preset and sets u = u_preset (no proportional term: the error seen while
// presetting, e.g. before the DCO runs, must not move the code), and clears e[n-1], so that the integrator
// restarts from no history; freeze holds acc (the proportional path still acts); preset wins over freeze.
// Reset: acc at mid-range 32.0, fine 32.
module lf (
    input  logic               clk,       // ckr
    input  logic               rst_n,
    input  logic signed [11:0] e,         // Q8.3
    input  logic [11:0]        kp,        // Q4.8
    input  logic [15:0]        ki,        // Q0.16
    input  logic               freeze,
    input  logic               preset,
    input  logic [13:0]        u_preset,  // Q6.8
    output logic [5:0]         fine,      // the code register
    output logic [15:0]        u_out      // Q6.10, the u[n] that set the present fine code
);
    localparam int AF = 20;                                 // acc fractional bits
    localparam int UF = 10;                                 // u fractional bits into the sigma-delta
    localparam logic signed [35:0] TOP = 36'sd67108863;     // 64 - 2^-20 in Q6.20 (2^26 - 1)

    logic        [25:0] acc;                                // Q6.20
    logic signed [11:0] e_prev;
    logic        [UF-1:0] sd;                               // sigma-delta fractional accumulator

    // Integrator: Ki*(e + e_prev)/2 is ki*(e + e_prev) read with 20 fractional bits.
    logic signed [12:0] esum;
    logic signed [29:0] istep;                              // 17 x 13 bits
    logic signed [35:0] acc_sum, acc_next;
    assign esum    = 13'(e) + 13'(e_prev);
    assign istep   = $signed({1'b0, ki}) * esum;
    assign acc_sum = $signed({10'd0, acc}) + 36'(istep);

    always_comb begin
        if (preset)                 acc_next = $signed({10'd0, u_preset, 12'd0});
        else if (freeze)            acc_next = $signed({10'd0, acc});
        else if (acc_sum < 0)       acc_next = '0;
        else if (acc_sum > TOP)     acc_next = TOP;
        else                        acc_next = acc_sum;
    end

    // Proportional path: kp*e has 11 fractional bits; shift by 9 to Q.20.
    logic signed [24:0] pprod;                              // 13 x 12 bits
    logic signed [35:0] u_sum;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [35:0] u_sat;                              // in [0, TOP]; bits below Q.10 are dropped
    /* verilator lint_on UNUSEDSIGNAL */
    assign pprod = $signed({1'b0, kp}) * e;
    assign u_sum = preset ? acc_next : acc_next + (36'(pprod) <<< (AF - 11));
    always_comb begin
        if (u_sum < 0)        u_sat = '0;
        else if (u_sum > TOP) u_sat = TOP;
        else                  u_sat = u_sum;
    end

    // Truncate to Q6.10 and modulate.
    logic [15:0]   u_q;
    logic [UF:0]   sd_sum;
    logic [6:0]    fine_sum;
    logic [5:0]    fine_next;
    assign u_q       = u_sat[AF+5:AF-UF];
    assign sd_sum    = {1'b0, sd} + {1'b0, u_q[UF-1:0]};
    assign fine_sum  = {1'b0, u_q[UF+5:UF]} + {6'd0, sd_sum[UF]};
    assign fine_next = fine_sum[6] ? 6'd63 : fine_sum[5:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc    <= 26'd1 << (AF + 5);                    // 32.0
            e_prev <= '0;
            sd     <= '0;
            fine   <= 6'd32;
            u_out  <= 16'd1 << (UF + 5);
        end else begin
            acc    <= acc_next[25:0];
            e_prev <= preset ? 12'sd0 : e;
            sd     <= sd_sum[UF-1:0];
            fine   <= fine_next;
            u_out  <= u_q;
        end
    end
endmodule
