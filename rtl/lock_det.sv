// lock_det: lock and loss-of-lock flags, with the frequency check of fb against the reference (DR-3).
//   good = valid sector, |e| <= 2 steps and the fb sample of the run; locked at the 16th good cycle in a row
//   bad  = invalid sector or |e| > ntap; while locked, the 4th bad or pinned (fine 0 or 63) cycle in a row
//          sets lol, which clears locked; both stay until reset; ld_en low holds the reset state
module lock_det (
    input  logic               clk,      // ckr
    input  logic               rst_n,
    input  logic signed [9:0]  e,        // Q.3, within +-4*ntap
    input  logic               sec_err,  // the decoder's invalid-sector flag at this edge
    input  logic [7:0]         ntap,     // Q5.3
    input  logic [5:0]         fine,     // the fine code register (the code the DCO has now)
    input  logic               elq,      // fb sample of this reading
    input  logic               ld_en,
    output logic               locked,
    output logic               lol
);
    logic [8:0] m1;                      // |e| for e >= 0, |e| - 1 for e < 0
    assign m1 = e[8:0] ^ {9{e[9]}};

    logic good, bad, pinned;
    assign good   = !sec_err && (m1 < 9'd16 || (m1 == 9'd16 && !e[9]));             // |e| <= 2.0 steps
    assign bad    = sec_err || ({1'b0, m1} > {2'd0, ntap}) || (e[9] && {1'b0, m1} == {2'd0, ntap});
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
