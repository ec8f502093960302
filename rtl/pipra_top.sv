// pipra_top: the whole logic of PIPRA: the register block (pclk) and the loop (ckr), wired as docs/logic.md.
//
//   apb          registers, NO_REF watchdog, loop reset rst_n, configuration to ckr, status to pclk
//   seq          the state machine and the muxes of coarse, the fine preset/hold and en/sync/os
//   pipra_core   input register, decode, PI filter with sigma-delta, lock_det (the loop datapath)
//   band_search  5-step SAR on coarse (fine held at 11)      fine_search  6-step SAR on fine
//   ntap_cal     NTAP from CAL's ramps                         gain_cal     G, band step, Kp, Ki
//   band_track   band steps in lock
// Clocks: pclk (APB) and ckr, the buffered reference inverted (every ckr register on posedge ckr). The loop
// reset rst_n comes from apb (asserted asynchronously from pclk, released by a two-flop ckr synchroniser).
// Outputs to the analog top: coarse and en/sync/os leave seq's mux (from registers: band_search's,
// fine_search's, gain_cal's, band_track's and seq's own), fine leaves pipra_core's code register, nsel is
// N - 10 of the transferred configuration, cal = 0 (the phase selector's cal mode is not used: NTAP comes from
// CAL's ramps). The analog top retimes en on a reference edge.
// G_NOM (Q2.14 steps a reference cycle a fine LSB) is gain_cal's nominal gain: KP0 and KI0 are the
// coefficients designed at it, and kp = KP0*G_NOM/G, ki = KI0*G_NOM/G.
module pipra_top #(parameter logic [15:0] G_NOM = 16'd8192) (
    input  logic        pclk, presetn, psel, penable, pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready, pslverr,
    input  logic        ckr,                    // buffered reference inverted
    input  logic [7:0]  sec,
    input  logic [15:0] tdc,
    input  logic        elq,
    output logic [4:0]  coarse,
    output logic [5:0]  fine,
    output logic        en, sync, os, cal,      // cal = 0 (phsel's cal mode is not used: NTAP comes from CAL's ramps)
    output logic [2:0]  nsel                    // N - 10
);
    // apb <-> ckr domain
    logic        rst_n, cfg_valid, cfg_ar;
    logic [3:0]  cfg_n;
    logic [11:0] cfg_kp0;
    logic [15:0] cfg_ki0;
    logic [3:0]  state;
    logic [2:0]  err;

    // pipra_core
    logic [2:0]         rd_k;
    logic [4:0]         rd_t;
    logic               rd_err, rd_elq;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [11:0] e;                      // the decoded error: for benches and probes, not used here
    logic [15:0]        u_out;                  // Q6.10; STATUS's FINE register carries its Q6.8 part
    logic               bs_busy, fs_busy;       // seq waits for done; busy is for benches and probes
    /* verilator lint_on UNUSEDSIGNAL */
    logic [7:0]         ntap_core;
    logic [11:0]        kp;
    logic [15:0]        ki;
    logic               preset, hold, ld_en, acc_step, locked, lol;
    logic [13:0]        u_preset;
    logic signed [7:0]  u_offset;
    logic signed [14:0] acc_delta;              // Q7.8

    // searches, calibration, tracking
    logic        bs_start, bs_done, bs_en, bs_sync, bs_os;
    logic [4:0]  bs_coarse;
    logic [5:0]  bs_fine;
    logic        fs_start, fs_done, fs_en, fs_sync, fs_os;
    logic [5:0]  fs_fine;
    logic        nc_clear, nc_take, nc_ramp, nc_done, nc_ok;
    logic [7:0]  nc_ntap;                       // Q5.3
    logic [20:0] nc_ntap_f;                     // Q5.16
    logic signed [43:0] nc_sn0, nc_sn1;         // the ramps' slopes, scaled (ntap_cal's header)
    logic [39:0] ad_a, ad_b, ad_s;              // ntap_cal's adder, gain_cal's once ntap_cal is done
    logic        ad_c, ad_i, ad_w;
    logic [33:0] ad_y;
    logic        gc_start, gc_hold, gc_busy, gc_done, gc_err;
    logic signed [7:0] gc_u_offset;
    logic [13:0] gc_u_lock;
    logic [4:0]  gc_lock_band;
    logic [4:0]  gc_coarse;
    logic [15:0] gc_g;
    logic [13:0] gc_bstep;
    logic        bt_enable;
    logic [4:0]  bt_coarse;

    apb u_apb (
        .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .ckr, .rst_n, .cfg_valid, .cfg_n, .cfg_ar, .cfg_kp0, .cfg_ki0,
        .st_state(state), .st_err(err), .st_locked(locked), .st_lol(lol), .st_coarse(coarse), .st_fine(fine),
        .st_u(u_out[15:2]), .st_g(gc_g), .st_ntap(ntap_core), .st_kp(kp), .st_ki(ki), .st_bstep(gc_bstep)
    );

    seq u_seq (
        .ckr, .rst_n, .cfg_valid, .cfg_n, .cfg_ar, .state, .err,
        .bs_start, .bs_done, .bs_coarse, .bs_fine, .bs_en, .bs_sync, .bs_os,
        .fs_start, .fs_done, .fs_fine, .fs_en, .fs_sync, .fs_os,
        .nc_clear, .nc_ntap,
        .gc_start, .gc_busy, .gc_done, .gc_err, .gc_hold, .gc_u_offset, .gc_coarse, .gc_u_lock, .gc_lock_band,
        .bt_enable, .bt_coarse,
        .preset, .u_preset, .hold, .u_offset, .ld_en, .ntap(ntap_core), .locked, .lol,
        .coarse, .en, .sync, .os, .nsel
    );

    pipra_core u_core (
        .ckr, .rst_n, .sec, .tdc, .elq, .rd_k, .rd_t, .rd_err, .rd_elq, .e,
        .ntap(ntap_core), .kp, .ki, .preset, .u_preset, .hold, .u_offset, .acc_step, .acc_delta, .ld_en,
        .fine, .u_out, .locked, .lol
    );

    band_search u_bs (
        .ckr, .rst_n, .start(bs_start), .rd_elq, .busy(bs_busy), .done(bs_done), .coarse(bs_coarse),
        .fine_code(bs_fine), .en(bs_en), .sync(bs_sync), .os(bs_os)
    );

    fine_search u_fs (
        .ckr, .rst_n, .start(fs_start), .rd_elq, .busy(fs_busy), .done(fs_done), .fine_code(fs_fine),
        .en(fs_en), .sync(fs_sync), .os(fs_os)
    );

    ntap_cal u_ntap (
        .ckr, .rst_n, .clear(nc_clear), .take(nc_take), .ramp(nc_ramp), .rd_k, .rd_t, .rd_err, .ntap(nc_ntap),
        .ad_a, .ad_b, .ad_i, .ad_c, .ad_s, .ad_w, .ad_y, .ntap_f(nc_ntap_f), .sn0(nc_sn0), .sn1(nc_sn1), .done(nc_done), .ok(nc_ok)
    );

    gain_cal #(.G_NOM(G_NOM)) u_gc (
        .ckr, .rst_n, .start(gc_start), .u0(fs_fine), .coarse0(bs_coarse), .rd_k, .rd_t, .rd_err,
        .ntap_f(nc_ntap_f), .sn0(nc_sn0), .sn1(nc_sn1), .ntap_done(nc_done), .ntap_ok(nc_ok), .ad_a, .ad_b, .ad_i, .ad_c,
        .ad_s, .ad_w, .ad_y, .kp0(cfg_kp0),
        .ki0(cfg_ki0), .take(nc_take), .ramp(nc_ramp), .hold(gc_hold),
        .u_offset(gc_u_offset), .coarse(gc_coarse), .busy(gc_busy), .done(gc_done), .err(gc_err), .g(gc_g),
        .bstep(gc_bstep), .kp, .ki, .u_lock(gc_u_lock), .lock_band(gc_lock_band)
    );

    band_track u_bt (
        .ckr, .rst_n, .enable(bt_enable), .fine, .coarse_in(gc_lock_band), .bstep(gc_bstep), .coarse(bt_coarse),
        .acc_step, .acc_delta
    );

    assign cal = 1'b0;
endmodule
