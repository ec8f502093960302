// analog_top: real-number model of analog/top.sp, the analog side of PIPRA as the logic sees it (bench model).
//
// Blocks: model/dco.sv (the ring), model/phsel_tdc.sv (sector samplers and TDC), model/div.sv (the
// divider on r0) and, here, the two samplers of top.sp clocked by refbuf2 and the logic's clock:
//   enr  = en sampled at each reference rising edge (the DCO restarts and stops on a reference edge, DR-1)
//   elq  = fb sampled at each reference rising edge, held to the next (the early/late sampler)
//   ckr  = NOT ref (refbuf2 keeps the reference's polarity; the logic inverts it)
// The samplers' clock-to-q and the refbuf delays are not modelled (they are not measured by the blocks
// bench): every reference-side instant is the reference edge itself. cal (phsel's NTAP mode) is a port
// only, as in phsel.sp. The taps p0..p7 are the ring's r0..r7 (no tapbuf delay; see model/dco.sv).
// The frequency offset df (Hz) is the parameter file's dco_df, driven by the harness (a test hook).
`timescale 1fs/1fs
module analog_top (
    input  logic        ref_i,    // the reference at its pin
    input  logic        en,
    input  logic [4:0]  coarse,
    input  logic [5:0]  fine,
    input  logic [2:0]  nsel,
    input  logic        sync,
    input  logic        os,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        cal,      // not implemented in phsel.sp: no effect
    /* verilator lint_on UNUSEDSIGNAL */
    input  real         df,
    output logic [7:0]  p,        // taps p0..p7
    output logic [7:0]  sec,
    output logic [15:0] tdc,
    output logic        elq,
    output logic        ckr,
    output logic        fb,
    output logic        enr,
    output real         ph_p,     // the DCO's phase state (model/dco.sv)
    output real         ph_ta,
    output real         ph_f,
    output logic        ph_run
);
    initial begin
        enr = 1'b0;
        elq = 1'b0;
    end
    always @(posedge ref_i) begin
        enr <= en;
        elq <= fb;
    end
    assign ckr = ~ref_i;

    dco u_dco (.en(enr), .coarse, .fine, .df, .r(p), .ph_p, .ph_ta, .ph_f, .ph_run);
    phsel_tdc u_ps (.ref_i, .ph_p, .ph_ta, .ph_f, .ph_run, .sec, .tdc);
    div u_div (.clk(p[0]), .sync, .os, .nsel, .fb);
endmodule
