// pipra_core: the loop datapath of PIPRA: input register, decode, PI filter with sigma-delta, lock detection.
//
// Clock ckr is the buffered reference inverted: its rising edge j comes half a reference period after
// reference edge j - 1, at which the phase selector, the TDC and the early/late sampler captured sec, tdc and
// elq. The input register takes them at edge j (1.2 ns after they settle at the slow corner: nothing but a
// register in that window, R-2, S-2); the decode, the PI filter and the sigma-delta then have the whole
// reference period to the fine register at edge j + 1. So the code that answers reference edge n holds from
// 1.5 to 2.5 reference periods after it, and the DCO's phase obeys
//     theta[n+1] = theta[n] - G*(u[n-2] + u[n-1])/2
// which model/coeffs.py designs Kp and Ki for (docs/logic.md).
//
// The registered reading is also given out for the searches and calibration (rd_k sector, rd_t the TDC's
// ones count, rd_err an invalid sector pattern, rd_elq the fb sample), valid for the cycle after the edge
// that took it. The coarse band, en, sync, os and the coefficients come from the sequencer (pipra_top).
//
// ntap, kp and ki enter registers inside pd_decode and lf (their derived constants) and are used from the
// edge after they change: the sequencer changes them only while it presets the integrator.
// Formats: ntap Q5.3 TDC steps; kp Q4.8, ki Q0.16 (LSB per step); u_preset Q6.8, acc_delta Q7.8 LSB; u_offset
// integer LSB; e Q8.3 steps; u_out Q6.10.
module pipra_core (
    input  logic               ckr,
    input  logic               rst_n,
    input  logic [7:0]         sec,
    input  logic [15:0]        tdc,
    input  logic               elq,
    output logic [2:0]         rd_k,
    output logic [4:0]         rd_t,
    output logic               rd_err,
    output logic               rd_elq,
    output logic signed [11:0] e,
    input  logic [7:0]         ntap,
    input  logic [11:0]        kp,
    input  logic [15:0]        ki,
    input  logic               preset,
    input  logic [13:0]        u_preset,
    input  logic               hold,
    input  logic signed [7:0]  u_offset,
    input  logic               acc_step,
    input  logic signed [14:0] acc_delta,
    input  logic               ld_en,
    output logic [5:0]         fine,
    output logic [15:0]        u_out,
    output logic               locked,
    output logic               lol
);
    // Input register: the only logic between the analog outputs and a flop.
    logic [7:0]  sec_q;
    logic [15:0] tdc_q;
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            sec_q  <= 8'b0000_1111;          // a valid pattern (sector 3) until the first reading
            tdc_q  <= '0;
            rd_elq <= 1'b0;
        end else begin
            sec_q  <= sec;
            tdc_q  <= tdc;
            rd_elq <= elq;
        end
    end

    logic signed [13:0] e_raw;
    logic signed [1:0]  e_wrap;
    pd_decode u_pd (
        .clk(ckr), .rst_n, .sec(sec_q), .tdc(tdc_q), .ntap, .e, .e_raw, .e_wrap, .sec_err(rd_err), .k(rd_k),
        .tp(rd_t)
    );

    lf u_lf (
        .clk(ckr), .rst_n, .e_raw, .e_wrap, .span({2'b00, ntap, 3'b000}), .kp, .ki, .preset, .u_preset, .hold,
        .u_offset, .acc_step, .acc_delta, .fine, .u_out
    );

    lock_det u_ld (
        .clk(ckr), .rst_n, .e, .sec_err(rd_err), .ntap, .fine, .elq(rd_elq), .ld_en, .locked, .lol
    );
endmodule
