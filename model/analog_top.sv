// analog_top: real-number model of analog/top.sp as the logic sees it (bench model): the ring, the phase
// selector with the TDC, the divider, the en retimer and the early/late sampler (docs/logic.md, Clocks).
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
    input  real         df,       // Hz, the parameter file's dco_df (a test hook)
    output logic [7:0]  p,        // taps p0..p7: the ring's r0..r7, no tapbuf delay
    output logic [7:0]  sec,
    output logic [15:0] tdc,
    output logic        elq,
    output logic        ckr,
    output logic        fb,
    output logic        enr,
    output real         ph_p,     // the ring's phase state (model/dco.sv)
    output real         ph_ta,
    output real         ph_f,
    output logic        ph_run
);
    // clock-to-q and the refbuf delays are not modelled: every reference-side instant is the reference edge
    initial begin
        enr = 1'b0;
        elq = 1'b0;
    end
    // en retimer: a static flop set on a reference edge, cleared at once by en low, reference or not
    always @(posedge ref_i or negedge en) begin
        if (!en) enr <= 1'b0;
        else     enr <= 1'b1;
    end
    // early/late sampler
    always @(posedge ref_i) elq <= fb;
    assign ckr = ~ref_i;

    dco u_dco (.en(enr), .coarse, .fine, .df, .r(p), .ph_p, .ph_ta, .ph_f, .ph_run);
    phsel_tdc u_ps (.ref_i, .ph_p, .ph_ta, .ph_f, .ph_run, .sec, .tdc);
    div u_div (.clk(p[0]), .sync, .os, .nsel, .fb);
endmodule
