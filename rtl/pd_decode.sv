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
// e is combinational: pipra_core feeds it the reading its input register took at the last ckr edge, and e
// goes through the loop filter into the code register at the next edge. If the sector pattern is not exactly
// one 1-to-0 boundary (a missing or extra boundary: a broken 8-phase clock or a metastable sampler), sec_err
// is raised and e repeats the last valid value.
// For the loop filter's depth, e is also given as its unwrapped part and the wrap: e = e_raw + e_wrap*span,
// e_wrap in {-1, 0, +1}, span = 8*ntap, so that the filter multiplies e_raw while the wrap is still being
// decided and adds the wrap's precomputed product last (lf.sv).
// The sector multiples (k+1)*ntap are kept in registers, loaded from ntap at every edge: a new ntap is used
// from the edge after it arrives (ntap changes only at the end of CAL, while the sequencer presets the
// integrator).
module pd_decode (
    input  logic               clk,      // ckr
    input  logic               rst_n,
    input  logic [7:0]         sec,
    input  logic [15:0]        tdc,
    input  logic [7:0]         ntap,     // Q5.3
    output logic signed [11:0] e,        // Q8.3
    output logic signed [13:0] e_raw,    // Q.3, unwrapped
    output logic signed [1:0]  e_wrap,   // -1, 0, +1 spans of 8*ntap added to e_raw
    output logic               sec_err,
    output logic [2:0]         k,        // the sector (0 when sec_err)
    output logic [4:0]         tp        // t', the ones in tdc (0..16)
);
    // Sector: one-hot boundary vector, and its index.
    logic [7:0] bnd;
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
    always_comb begin
        tp = 5'd0;
        for (int i = 0; i < 16; i++) tp = tp + {4'd0, tdc[i]};
    end

    // raw = (k+1)*ntap - t' - 3.5, in Q3 units: -156 .. 2012, 14-bit signed. For depth (the whole decode,
    // filter and sigma-delta run in one reference period, docs/logic.md) the sector's terms are formed from
    // ntap while t' is counted: base = (k+1)*ntap - 3.5, and the two wrap thresholds base -+ 4*ntap, so
    // that t' meets three subtractions side by side and their signs choose the result.
    logic [11:0] mult [8];           // (j+1)*ntap, Q8.3, registered from ntap
    logic [11:0] kn;                 // (k+1)*ntap of the present sector
    logic signed [13:0] base, raw, raw_dn, raw_up, half, span, t8;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [13:0] wrapped;     // within [-4*ntap, 4*ntap): the top two bits are sign copies
    /* verilator lint_on UNUSEDSIGNAL */
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int j = 0; j < 8; j++) mult[j] <= '0;
        end else begin
            for (int j = 0; j < 8; j++) mult[j] <= 12'({4'd0, ntap} * 12'(j + 1));
        end
    end
    assign kn = mult[k];
    assign half    = $signed({2'd0, mult[3]});            // 4*ntap
    assign span    = $signed({2'd0, mult[7]});            // 8*ntap
    assign base    = $signed({2'b00, kn}) - 14'sd28;
    assign t8      = $signed({6'd0, tp, 3'b000});
    assign raw     = base - t8;
    assign raw_dn  = (base - span) - t8;                   // raw - 8*ntap
    assign raw_up  = (base + span) - t8;                   // raw + 8*ntap
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [13:0] chk_dn, chk_up;                    // only their signs are used
    /* verilator lint_on UNUSEDSIGNAL */
    assign chk_dn  = (base - half) - t8;                   // raw - half
    assign chk_up  = (base + half) - t8;                   // raw + half
    logic signed [1:0] wrap;
    always_comb begin
        if (!chk_dn[13])     begin wrapped = raw_dn; wrap = -2'sd1; end    // raw >= half
        else if (chk_up[13]) begin wrapped = raw_up; wrap =  2'sd1; end    // raw < -half
        else                 begin wrapped = raw;    wrap =  2'sd0; end
    end

    logic signed [11:0] e_hold;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)        e_hold <= '0;
        else if (!sec_err) e_hold <= wrapped[11:0];
    end

    assign e      = sec_err ? e_hold : wrapped[11:0];
    assign e_raw  = sec_err ? 14'(e_hold) : raw;
    assign e_wrap = sec_err ? 2'sd0 : wrap;
endmodule
