// lock_det: lock and loss-of-lock flags (first cut).
//
//   locked : set at the ckr edge that sees the 16th consecutive good cycle (architecture: 16 cycles), good = |e| <= 2 TDC steps
//            and a valid sector. Between 2 steps and ntap the flag holds (hysteresis).
//   lol    : while locked, set at the edge that sees the 4th consecutive bad cycle (|e| > ntap, or an
//            invalid sector pattern), or the 4th consecutive cycle with the fine code register at 0 or
//            63. lol clears locked; both stay so until reset (the sequencer restarts the loop).
// Before the first lock nothing counts towards lol.
//
// PENDING (not in this cut, DR-3): the one-shot frequency check that fb and ref agree within one DCO
// period, so that the loop cannot report a lock at N - 1 or N + 1. This module has no fb input yet and
// does not claim that check; locked here means "phase error small for 16 cycles" only.
module lock_det (
    input  logic               clk,      // ckr
    input  logic               rst_n,
    input  logic signed [11:0] e,        // Q8.3, the decoder's error at this edge
    input  logic               sec_err,  // the decoder's invalid-sector flag at this edge
    input  logic [7:0]         ntap,     // Q5.3
    input  logic [5:0]         fine,     // the fine code register (the code the DCO has now)
    output logic               locked,
    output logic               lol
);
    logic [11:0] mag;                    // |e|, Q8.3 (e >= -2048 + 1 in use: |e| <= 4*ntap)
    assign mag = e[11] ? 12'(-e) : 12'(e);

    logic good, bad, pinned;
    assign good   = !sec_err && (mag <= 12'd16);                 // 2.0 steps
    assign bad    = sec_err || (mag > {4'd0, ntap});
    assign pinned = (fine == 6'd0) || (fine == 6'd63);

    logic [3:0] n_good;                  // 0 .. 15
    logic [1:0] n_bad, n_pin;            // 0 .. 3

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_good <= '0;
            n_bad  <= '0;
            n_pin  <= '0;
            locked <= 1'b0;
            lol    <= 1'b0;
        end else if (!locked && !lol) begin
            n_bad <= '0;
            n_pin <= '0;
            if (!good)                    n_good <= '0;
            else if (n_good == 4'd15)     locked <= 1'b1;
            else                          n_good <= n_good + 4'd1;
        end else if (locked) begin
            n_good <= '0;
            n_bad  <= bad    ? n_bad + 2'd1 : 2'd0;
            n_pin  <= pinned ? n_pin + 2'd1 : 2'd0;
            if ((bad && n_bad == 2'd3) || (pinned && n_pin == 2'd3)) begin
                lol    <= 1'b1;
                locked <= 1'b0;
            end
        end
    end
endmodule
