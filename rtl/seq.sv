// seq: the sequencer of PIPRA's loop, and the muxes of the codes that reach the analog top and pipra_core.
//
// States (STATUS[3:0]):  0 RESET   waits for the configuration transfer after the loop reset (S-3)
//                        1 BIAS    25 cycles, DCO off (bias settles)
//                        2 BAND    band_search: 5 SAR steps on coarse, fine preset to 11 (S-6)
//                        3 FINE    fine_search: 6 SAR steps on fine (DR-3)
//                        4 CAL     one preset edge (u0 = FINE's code), then gain_cal with ntap_cal
//                        5 ACQUIRE the loop closed, lock_det counting; ERROR(NO_LOCK) 480 cycles after BIAS
//                        6 LOCKED  band_track enabled
//                        7 ERROR   code in err; held until the loop reset
// Error codes (STATUS[10:8]): 1 NO_REF (apb writes it in pclk, never this module), 2 NO_LOCK (the lock
// timer), 3 CAL (gain_cal's err: NTAP or G outside its window), 4 RANGE (FINE ended at code 0 or 63),
// 5 LOL (loss of lock without auto-relock), 6 CFG (the transferred N outside 10..14).
//
// Timing (ckr edges; every start is a registered one-cycle pulse, every done is sampled at an edge):
//   RESET -> BIAS at the edge that sees cfg_valid; BIAS -> BAND 25 edges later, with bs_start high for the
//   first BAND cycle; BAND -> FINE at the edge that sees bs_done, fs_start high for the first FINE cycle;
//   FINE -> CAL at the edge that sees fs_done (fine not 0 or 63): the first CAL cycle presets the integrator
//   to u0 = {fs_fine, 8'd0} (one edge before gain_cal's start), the second carries gc_start and nc_clear;
//   CAL -> ACQUIRE at the edge that sees gc_done without gc_err: ACQUIRE runs in gain_cal's lock band (the
//   band result or a neighbour), its first cycle presets gain_cal's u_lock, the code of N*f_ref there
//   (hold released); ACQUIRE -> LOCKED at the edge that sees locked, or ERROR(NO_LOCK) at the 480th edge
//   after BIAS's entry without it (1.92 us: LOCKED inside 2 us of the reset's release, R-10; an
//   auto-relock restarts the timer at 25, as if BIAS had just ended). LOCKED and lol: with auto-relock back to BAND (bs_start), else ERROR(LOL).
//   lol is also acted on in ACQUIRE. ld_en (lock_det counts) is high in ACQUIRE and LOCKED, so that lock_det
//   restarts from nothing at every ACQUIRE (pipra_core clears lock_det while ld_en is low), and in
//   ERROR(LOL), so that STATUS keeps showing the sticky lol that caused it.
//
// The code muxes (combinational from registers: the search blocks' step timing counts on the trial code
// and en/sync/os reaching the analog top at the edge that sets them, and the fine preset reaching the fine
// register one edge later, at s1, before the DCO's restart):
//   state        coarse                    fine (pipra_core)              en sync os
//   RESET, BIAS  band_search's (reset 0)   preset 11 (band_search's)      0  1    1   DCO off
//   BAND         band_search's trial       preset 11                      band_search's
//   FINE         band_search's result      preset fine_search's trial     fine_search's
//   CAL          gain_cal's while busy,    preset u0 one edge, then hold  1  0    0
//                else the band result      with gain_cal's u_offset
//   ACQUIRE      gain_cal's lock band      preset u_lock one edge, then PI 1  0    0
//   LOCKED       band_track's (the lock    PI (+ band_track's steps)      1  0    0
//                band in the first cycle, while band_track loads it)
//   ERROR        the last code, held       integrator held, no offset     0  1    1   DCO off
// os = 0 and sync = 0 from CAL on: the divider runs in its normal mode (fb = j1) for lock_det's frequency
// check (DR-3), and the DCO, running since FINE's last restart, is never stopped until ERROR or reset.
// ERROR stops the DCO (en = 0) so that no clock leaves the PLL that STATUS does not call good; the codes
// stay for diagnosis through BAND and FINE.
// ntap to pipra_core: 8.0 steps (Q5.3 64) until a CAL ends without error, then ntap_cal's measurement,
// until the next BAND. nsel = N - 10 from the transferred N (2, N = 12, while N is invalid).
module seq (
    input  logic              ckr,
    input  logic              rst_n,
    // configuration, ckr side of apb's transfer
    input  logic              cfg_valid,    // the transfer arrived since the loop reset's release
    input  logic [3:0]        cfg_n,        // N
    input  logic              cfg_ar,       // auto-relock
    output logic [3:0]        state,
    output logic [2:0]        err,
    // band_search
    output logic              bs_start,
    input  logic              bs_done,
    input  logic [4:0]        bs_coarse,
    input  logic [5:0]        bs_fine,
    input  logic              bs_en, bs_sync, bs_os,
    // fine_search
    output logic              fs_start,
    input  logic              fs_done,
    input  logic [5:0]        fs_fine,
    input  logic              fs_en, fs_sync, fs_os,
    // ntap_cal, gain_cal
    output logic              nc_clear,
    input  logic [7:0]        nc_ntap,      // Q5.3
    output logic              gc_start,
    input  logic              gc_busy, gc_done, gc_err, gc_hold,
    input  logic signed [7:0] gc_u_offset,
    input  logic [4:0]        gc_coarse,
    input  logic [13:0]       gc_u_lock,    // Q6.8: the code of N*f_ref that CAL measured (ACQUIRE's preset)
    input  logic [4:0]        gc_lock_band, // the band of that code
    // band_track
    output logic              bt_enable,
    input  logic [4:0]        bt_coarse,
    // pipra_core
    output logic              preset,
    output logic [13:0]       u_preset,     // Q6.8
    output logic              hold,
    output logic signed [7:0] u_offset,
    output logic              ld_en,
    output logic [7:0]        ntap,         // Q5.3
    input  logic              locked,
    input  logic              lol,
    // analog top
    output logic [4:0]        coarse,
    output logic              en, sync, os,
    output logic [2:0]        nsel
);
    localparam logic [3:0] S_RESET = 4'd0, S_BIAS = 4'd1, S_BAND = 4'd2, S_FINE = 4'd3, S_CAL = 4'd4,
                           S_ACQ = 4'd5, S_LOCKED = 4'd6, S_ERROR = 4'd7;
    localparam logic [2:0] E_NO_LOCK = 3'd2, E_CAL = 3'd3, E_RANGE = 3'd4, E_LOL = 3'd5, E_CFG = 3'd6;
    localparam logic [8:0] BIAS_LAST = 9'd24;   // BIAS lasts 25 cycles: counts 0..24
    localparam logic [8:0] LOCK_LAST = 9'd479;  // no lock 480 cycles after BIAS's entry: ERROR(NO_LOCK)
    localparam logic [7:0] NTAP_RST  = 8'd64;   // 8.0 steps (Q5.3) until CAL has measured NTAP

    logic [8:0] cnt;        // the lock timer: cycles since BIAS's entry, held at LOCK_LAST
    logic [8:0] cnt_inc;
    assign cnt_inc = (cnt == LOCK_LAST) ? cnt : cnt + 9'd1;
    logic       pre;        // this cycle presets the integrator (first cycle of CAL: u0; of ACQUIRE: u_lock)
    logic       lk_first;   // first LOCKED cycle: band_track loads coarse_in at the edge that ends it
    logic       ntap_sel;   // ntap_cal's measurement is in use
    logic [4:0] coarse_q;   // the last coarse code before ERROR
    logic       n_bad;
    assign n_bad = (cfg_n < 4'd10) || (cfg_n > 4'd14);

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            state    <= S_RESET;
            err      <= 3'd0;
            cnt      <= '0;
            pre      <= 1'b0;
            lk_first <= 1'b0;
            ntap_sel <= 1'b0;
            bs_start <= 1'b0;
            fs_start <= 1'b0;
            gc_start <= 1'b0;
            nc_clear <= 1'b0;
            coarse_q <= '0;
        end else begin
            bs_start <= 1'b0;
            fs_start <= 1'b0;
            gc_start <= 1'b0;
            nc_clear <= 1'b0;
            pre      <= 1'b0;
            lk_first <= 1'b0;
            if (state != S_ERROR) coarse_q <= coarse;
            if (cfg_valid && n_bad && state != S_ERROR) begin
                state <= S_ERROR;
                err   <= E_CFG;
            end else begin
                unique case (state)
                    S_RESET: if (cfg_valid) begin
                        state <= S_BIAS;
                        cnt   <= '0;
                    end
                    S_BIAS: begin
                        cnt <= cnt_inc;
                        if (cnt == BIAS_LAST) begin
                            state    <= S_BAND;
                            bs_start <= 1'b1;
                        end
                    end
                    S_BAND: begin
                        cnt <= cnt_inc;
                        if (bs_done) begin
                            state    <= S_FINE;
                            fs_start <= 1'b1;
                        end
                    end
                    S_FINE: begin
                        cnt <= cnt_inc;
                        if (fs_done) begin
                            if (fs_fine == 6'd0 || fs_fine == 6'd63) begin
                                state <= S_ERROR;
                                err   <= E_RANGE;
                            end else begin
                                state <= S_CAL;
                                pre   <= 1'b1;
                            end
                        end
                    end
                    S_CAL: begin
                        cnt <= cnt_inc;
                        if (pre) begin
                            gc_start <= 1'b1;
                            nc_clear <= 1'b1;
                        end else if (gc_done && !gc_start) begin
                            if (gc_err) begin
                                state <= S_ERROR;
                                err   <= E_CAL;
                            end else begin
                                state    <= S_ACQ;
                                pre      <= 1'b1;
                                ntap_sel <= 1'b1;
                            end
                        end
                    end
                    S_ACQ, S_LOCKED: begin
                        if (state == S_ACQ) cnt <= cnt_inc;
                        if (lol) begin
                            if (cfg_ar) begin
                                state    <= S_BAND;
                                bs_start <= 1'b1;
                                ntap_sel <= 1'b0;
                                cnt      <= BIAS_LAST + 9'd1;
                            end else begin
                                state <= S_ERROR;
                                err   <= E_LOL;
                            end
                        end else if (state == S_ACQ) begin
                            if (locked) begin
                                state    <= S_LOCKED;
                                lk_first <= 1'b1;
                            end else if (cnt >= LOCK_LAST) begin
                                state <= S_ERROR;
                                err   <= E_NO_LOCK;
                            end
                        end
                    end
                    default: ;                  // ERROR holds until the loop reset
                endcase
            end
        end
    end

    // The muxes.
    always_comb begin
        coarse   = bs_coarse;
        en       = 1'b0;
        sync     = 1'b1;
        os       = 1'b1;
        preset   = 1'b0;
        u_preset = {fs_fine, 8'd0};
        hold     = 1'b0;
        u_offset = 8'sd0;
        unique case (state)
            S_RESET, S_BIAS, S_BAND: begin
                preset   = 1'b1;
                u_preset = {bs_fine, 8'd0};
                if (state == S_BAND) begin
                    en   = bs_en;
                    sync = bs_sync;
                    os   = bs_os;
                end
            end
            S_FINE: begin
                preset = 1'b1;
                en     = fs_en;
                sync   = fs_sync;
                os     = fs_os;
            end
            S_CAL: begin
                {en, sync, os} = 3'b100;
                preset   = pre;
                hold     = gc_busy ? gc_hold : 1'b1;
                u_offset = gc_busy ? gc_u_offset : 8'sd0;
                if (gc_busy) coarse = gc_coarse;
            end
            S_ACQ: begin
                {en, sync, os} = 3'b100;
                preset   = pre;
                u_preset = gc_u_lock;
                coarse   = gc_lock_band;
            end
            S_LOCKED: begin
                {en, sync, os} = 3'b100;
                coarse = lk_first ? gc_lock_band : bt_coarse;
            end
            default: begin                      // ERROR
                coarse = coarse_q;
                hold   = 1'b1;
            end
        endcase
    end

    assign ld_en     = (state == S_ACQ) || (state == S_LOCKED) || (state == S_ERROR && err == E_LOL);
    assign bt_enable = (state == S_LOCKED);
    assign ntap      = ntap_sel ? nc_ntap : NTAP_RST;
    assign nsel      = n_bad ? 3'd2 : 3'(cfg_n - 4'd10);
endmodule
