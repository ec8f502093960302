// lock_det: lock and loss-of-lock flags, with the frequency check of fb against the reference.
//
//   locked : set at the ckr edge that sees the 16th consecutive good cycle (architecture: 16 cycles),
//            good = |e| <= 2 TDC steps, a valid sector and the fb sample of the run (below). Between
//            2 steps and ntap the flag holds (hysteresis).
//   lol    : while locked, set at the edge that sees the 4th consecutive bad cycle (|e| > ntap, or an
//            invalid sector pattern), or the 4th consecutive cycle with the fine code register at 0 or
//            63. lol clears locked; both stay so until reset (the sequencer restarts the loop).
// Before the first lock nothing counts towards lol.
//
// Frequency check (DR-3): the 16 good cycles must also see the same fb sample (elq, the early/late
// sampler's reading of the divider's fb at the reference edge, the divider in its normal mode). At N*f_ref
// fb's edges follow r0 edges that the loop holds still against the reference, so the sample never changes;
// at (N +- 1)*f_ref fb slips one DCO period a reference cycle and the sample changes within N <= 14 cycles,
// so 16 cycles cannot pass. A change restarts the count (the changed cycle is the first of the new run). The
// divider's one-shot (4N cycles) cannot make this check: N +- 1 moves its edge by 4/(N -+ 1) of a reference
// period, less than the sampler's one-period resolution (docs/logic.md).
// ld_en low (outside ACQUIRE and LOCKED) holds the detector in its reset state.
module lock_det (
    input  logic               clk,      // ckr
    input  logic               rst_n,
    input  logic signed [11:0] e,        // Q8.3, the decoder's error at this edge
    input  logic               sec_err,  // the decoder's invalid-sector flag at this edge
    input  logic [7:0]         ntap,     // Q5.3
    input  logic [5:0]         fine,     // the fine code register (the code the DCO has now)
    input  logic               elq,      // fb sample of this reading
    input  logic               ld_en,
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
    logic       elq_run;                 // the fb sample of the present run of good cycles

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_good  <= '0;
            n_bad   <= '0;
            n_pin   <= '0;
            locked  <= 1'b0;
            lol     <= 1'b0;
            elq_run <= 1'b0;
        end else if (!ld_en) begin
            n_good  <= '0;
            n_bad   <= '0;
            n_pin   <= '0;
            locked  <= 1'b0;
            lol     <= 1'b0;
            elq_run <= 1'b0;
        end else if (!locked && !lol) begin
            n_bad <= '0;
            n_pin <= '0;
            if (!good)                          n_good <= '0;
            else if (n_good == 4'd0) begin
                n_good  <= 4'd1;
                elq_run <= elq;
            end else if (elq != elq_run) begin  // fb slipped: a new run starts with this cycle
                n_good  <= 4'd1;
                elq_run <= elq;
            end else if (n_good == 4'd15)       locked <= 1'b1;
            else                                n_good <= n_good + 4'd1;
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
