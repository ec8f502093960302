// pipra_core: the loop logic of PIPRA, first cut (decode, PI filter with sigma-delta, lock detection).
//
// Clock ckr is the buffered reference inverted: its rising edge comes half a reference period after the
// reference edge at which sec, tdc were captured, and they are stable for the whole ckr cycle. The codes
// leave registers clocked by ckr, and the inputs sampled at an edge set the new code at that same edge.
//
// Not in this cut (later issues): band and fine search, gain calibration, NTAP measurement, band
// tracking, the sequencer and the APB block. Until then: en = 1 from the first edge after reset,
// sync = os = cal = 0, coarse and nsel are the registered coarse_in and nsel_in, and kp, ki, ntap,
// u_preset, preset and freeze are plain inputs. lock_det's frequency check (DR-3) is pending: see
// lock_det.sv.
//
// Formats: ntap Q5.3 TDC steps; kp Q4.8, ki Q0.16 (LSB per step); u_preset Q6.8 LSB; e_q3 Q8.3 steps,
// the error decoded at the last ckr edge (|e| <= 4*ntap <= 127.5, so 12 bits suffice).
module pipra_core (
    input  logic               ckr,
    input  logic               rst_n,
    input  logic [7:0]         sec,
    input  logic [15:0]        tdc,
    input  logic [7:0]         ntap,
    input  logic [11:0]        kp,
    input  logic [15:0]        ki,
    input  logic [4:0]         coarse_in,
    input  logic [13:0]        u_preset,
    input  logic               preset,
    input  logic               freeze,
    output logic [4:0]         coarse,
    output logic [5:0]         fine,
    output logic               en,
    output logic               sync,
    output logic               os,
    output logic               cal,
    output logic [2:0]         nsel,
    input  logic [2:0]         nsel_in,
    output logic               locked,
    output logic               lol,
    output logic signed [11:0] e_q3
);
    logic signed [11:0] e;
    logic               sec_err;
    logic [15:0]        u_unused;

    pd_decode u_pd (
        .clk(ckr), .rst_n, .sec, .tdc, .ntap, .e, .sec_err
    );

    lf u_lf (
        .clk(ckr), .rst_n, .e, .kp, .ki, .freeze, .preset, .u_preset, .fine, .u_out(u_unused)
    );

    lock_det u_ld (
        .clk(ckr), .rst_n, .e, .sec_err, .ntap, .fine, .locked, .lol
    );

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            coarse <= '0;
            nsel   <= '0;
            en     <= 1'b0;
            sync   <= 1'b0;
            os     <= 1'b0;
            cal    <= 1'b0;
            e_q3   <= '0;
        end else begin
            coarse <= coarse_in;
            nsel   <= nsel_in;
            en     <= 1'b1;
            sync   <= 1'b0;
            os     <= 1'b0;
            cal    <= 1'b0;
            e_q3   <= e;
        end
    end
endmodule
