// pd_decode: phase error of the DCO against the reference, in TDC steps.
//
// Inputs are the phase selector's eight tap samples and the TDC's thermometer code, captured at the
// decision instant ref_sd = ref + 3 TDC cells and stable for the whole ckr cycle that reads them.
//   sector k : the j with sec[j] = 1 and sec[(j+1) % 8] = 0 (the last tap risen before ref_sd)
//   t'       : ones in tdc (bubble tolerant) = time from ref_sd to the rise of tap k+1, in steps (floor)
//   e        = (k+1)*ntap - t' - 3.5, wrapped into [-4*ntap, 4*ntap)
// which is the architecture's e = k*ntap + t - 3 - 1/2 with t = ntap - t'. The -1/2 puts the decision
// mid-rise: with a whole ntap, e is never 0, and the true error lies within [e - 1/2, e + 1/2).
// e > 0: the reference is late against tap 0, the DCO leads and must slow down.
//
// Formats: ntap unsigned Q5.3; e signed Q8.3 (12 bits). The wrap needs |e| <= 4*ntap <= 127.5 and
// one add or subtract of 8*ntap suffices for ntap >= 1.5 steps (t' <= 16); a healthy TDC has ntap
// of about 5 to 14.5 (architecture, tdc row).
//
// e is combinational: it feeds the loop filter into the code register at the same ckr edge. If the
// sector pattern is not exactly one 1-to-0 boundary (a missing or extra boundary: a broken 8-phase
// clock or a metastable sampler), sec_err is raised and e repeats the last valid value.
module pd_decode (
    input  logic               clk,      // ckr
    input  logic               rst_n,
    input  logic [7:0]         sec,
    input  logic [15:0]        tdc,
    input  logic [7:0]         ntap,     // Q5.3
    output logic signed [11:0] e,        // Q8.3
    output logic               sec_err
);
    // Sector: one-hot boundary vector, and its index.
    logic [7:0] bnd;
    logic [2:0] k;
    logic [3:0] nbnd;
    always_comb begin
        k    = 3'd0;
        nbnd = 4'd0;
        for (int j = 0; j < 8; j++) begin
            bnd[j] = sec[j] & ~sec[(j + 1) % 8];
            if (bnd[j]) k = 3'(j);
            nbnd = nbnd + {3'd0, bnd[j]};
        end
    end
    assign sec_err = (nbnd != 4'd1);

    // t': count of ones.
    logic [4:0] tp;
    always_comb begin
        tp = 5'd0;
        for (int i = 0; i < 16; i++) tp = tp + {4'd0, tdc[i]};
    end

    // raw = (k+1)*ntap - t' - 3.5, in Q3 units: -156 .. 2012, 14-bit signed.
    logic        [3:0]  k1;          // k+1
    logic        [11:0] kn;          // (k+1)*ntap, Q8.3
    logic signed [13:0] raw, half, span;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [13:0] wrapped;     // within [-4*ntap, 4*ntap): the top two bits are sign copies
    /* verilator lint_on UNUSEDSIGNAL */
    assign k1      = {1'b0, k} + 4'd1;
    assign kn      = {4'd0, ntap} * {8'd0, k1};
    assign half    = $signed({4'd0, ntap, 2'b00});        // 4*ntap
    assign span    = $signed({3'd0, ntap, 3'b000});       // 8*ntap
    assign raw     = $signed({2'b00, kn}) - $signed({6'd0, tp, 3'b000}) - 14'sd28;
    always_comb begin
        if (raw >= half)       wrapped = raw - span;
        else if (raw < -half)  wrapped = raw + span;
        else                   wrapped = raw;
    end

    logic signed [11:0] e_hold;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)        e_hold <= '0;
        else if (!sec_err) e_hold <= wrapped[11:0];
    end

    assign e = sec_err ? e_hold : wrapped[11:0];
endmodule
