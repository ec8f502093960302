// band_track: band tracking in lock (architecture, Logic; second review S-4).
//
// While enabled (the sequencer's LOCKED state) the fine code is kept inside 4..59, where the loop has room
// both ways:
//   fine > 59 and a slower band exists: coarse + 1, the integrator moved by -bstep
//   fine < 4  and a faster band exists: coarse - 1, the integrator moved by +bstep
// (a larger code is slower; bstep is the fine codes that one band step is worth, measured by gain_cal in
// CAL from a ramp in the adjacent band). The band register and the integrator change at the same ckr edge:
// acc_step is raised for the cycle before the edge at which `coarse` moves, and pipra_core's lf adds
// acc_delta to the integrator at that edge, so the DCO sees the new band and the moved fine code from the
// same instant. After a step the module waits HOLDOFF cycles (the loop settles the new code) before it may
// step again, and also HOLDOFF cycles after enable rises. While disabled `coarse` follows coarse_in (the band
// in use), so that it is the band in use when enable rises.
//
// Formats: bstep unsigned Q6.8 LSB; acc_delta signed Q7.8 LSB (pipra_core).
module band_track #(
    parameter int HOLDOFF = 16               // cycles after a step: about the loop's settling at 12.5 MHz
) (
    input  logic               ckr,
    input  logic               rst_n,
    input  logic               enable,
    input  logic [5:0]         fine,
    input  logic [4:0]         coarse_in,
    input  logic [13:0]        bstep,
    output logic [4:0]         coarse,
    output logic               acc_step,
    output logic signed [14:0] acc_delta
);
    localparam logic [5:0] FINE_HI = 6'd59, FINE_LO = 6'd4;

    logic       en_q;                        // enable at the last edge
    logic [4:0] wait_n;                      // holdoff count
    logic       up, dn;                      // step to the slower / faster band at this edge

    assign up        = enable && en_q && (wait_n == '0) && (fine > FINE_HI) && (coarse != 5'd31);
    assign dn        = enable && en_q && (wait_n == '0) && (fine < FINE_LO) && (coarse != 5'd0);
    assign acc_step  = up || dn;
    assign acc_delta = up ? -$signed({1'b0, bstep}) : (dn ? $signed({1'b0, bstep}) : 15'sd0);

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            en_q   <= 1'b0;
            wait_n <= '0;
            coarse <= '0;
        end else begin
            en_q <= enable;
            if (!enable) begin
                coarse <= coarse_in;
                wait_n <= 5'(HOLDOFF);
            end else if (up) begin
                coarse <= coarse + 5'd1;
                wait_n <= 5'(HOLDOFF);
            end else if (dn) begin
                coarse <= coarse - 5'd1;
                wait_n <= 5'(HOLDOFF);
            end else if (wait_n != '0) begin
                wait_n <= wait_n - 5'd1;
            end
        end
    end
endmodule
