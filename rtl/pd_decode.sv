// pd_decode: phase error of the DCO against the reference, in TDC steps.
//   k  = the j with sec[j] = 1 and sec[(j+1) % 8] = 0;  t' = ones in tdc
//   e  = (k+1)*ntap - t' - 3.5, wrapped into [-4*ntap, 4*ntap)
// For ntap 4.0 .. 15.875 steps the wrap is at most one subtraction of 8*ntap, for k >= 4 only:
//   d  = (k%4 + 1)*ntap - t' - 3.5;  e = d for k < 4, else d + 4*ntap if d < 0, else d - 4*ntap.
// An invalid sector pattern raises sec_err and e repeats the last valid value.
module pd_decode (
    input  logic              clk,      // ckr
    input  logic              rst_n,
    input  logic [7:0]        sec,
    input  logic [15:0]       tdc,
    input  logic [7:0]        ntap,     // Q5.3, 32 .. 120 in use
    output logic signed [9:0] e,        // Q.3, -480 .. 479
    output logic              sec_err,
    output logic [2:0]        k,        // 0 when sec_err
    output logic [4:0]        tp        // t', 0 .. 16
);
    // sector: the highest boundary; valid when there is exactly one
    logic [7:0] bnd;
    logic [3:1] half;
    always_comb begin
        for (int j = 0; j < 8; j++) bnd[j] = sec[j] & ~sec[(j + 1) % 8];
        k[2] = |bnd[7:4];
        half = k[2] ? bnd[7:5] : bnd[3:1];
        k[1] = |half[3:2];
        k[0] = k[1] ? half[3] : half[1];
    end
    assign sec_err = (bnd == 8'd0) || ((bnd & (bnd - 8'd1)) != 8'd0);

    // t'
    always_comb begin
        tp = 5'd0;
        for (int i = 0; i < 16; i++) tp = tp + {4'd0, tdc[i]};
    end

    // ntap registered: a new value is used from the next edge
    logic [6:0] n;                                    // Q4.3, 127 above 15.875 steps
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) n <= '0;
        else        n <= ntap[7] ? 7'd127 : ntap[6:0];
    end

    logic [8:0] y;                                    // (k%4 + 1)*ntap, 0 .. 508
    always_comb begin
        case (k[1:0])
            2'd0:    y = {2'd0, n};
            2'd1:    y = {1'd0, n, 1'b0};
            2'd2:    y = {1'd0, n, 1'b0} + {2'd0, n};
            default: y = {n, 2'b00};
        endcase
    end

    logic signed [9:0] d, x;                          // d: -156 .. 480
    logic signed [9:0] w;                             // 0 or -+4*ntap
    assign d = $signed({1'd0, y}) - $signed({2'd0, tp, 3'b000}) - 10'sd28;
    assign w = !k[2] ? 10'sd0 : (d[9] ? $signed({1'd0, n, 2'b00}) : -$signed({1'd0, n, 2'b00}));
    assign x = d + w;

    logic signed [9:0] e_hold;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)        e_hold <= '0;
        else if (!sec_err) e_hold <= x;
    end
    assign e = sec_err ? e_hold : x;
endmodule
