// pipra_core: the loop datapath: input register, pd_decode, lf (PI and sigma-delta), lock_det.
//   the reading of reference edge n is registered at the ckr edge half a period later; decode, filter and
//   sigma-delta take one whole period to the fine register: theta[n+1] = theta[n] - G*(u[n-2] + u[n-1])/2
// Formats: ntap Q5.3; kp Q4.8 up to 511, ki Q0.16 up to 8191 (above: read as those); u_preset Q6.8;
// acc_delta Q7.8; u_offset LSB; e Q.3 within +-4*ntap; u_out Q6.10.
module pipra_core (
    input  logic               ckr,
    input  logic               rst_n,
    input  logic [7:0]         sec,
    input  logic [15:0]        tdc,
    input  logic               elq,
    output logic [2:0]         rd_k,
    output logic [4:0]         rd_t,
    output logic               rd_err,
    output logic               rd_elq,
    output logic signed [11:0] e,
    input  logic [7:0]         ntap,
    input  logic [11:0]        kp,
    input  logic [15:0]        ki,
    input  logic               preset,
    input  logic [13:0]        u_preset,
    input  logic               hold,
    input  logic signed [7:0]  u_offset,
    input  logic               acc_step,
    input  logic signed [14:0] acc_delta,
    input  logic               ld_en,
    output logic [5:0]         fine,
    output logic [15:0]        u_out,
    output logic               locked,
    output logic               lol
);
    // Input register: the only logic between the analog outputs and a flop.
    logic [7:0]  sec_q;
    logic [15:0] tdc_q;
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            sec_q  <= 8'b0000_1111;          // a valid pattern (sector 3) until the first reading
            tdc_q  <= '0;
            rd_elq <= 1'b0;
        end else begin
            sec_q  <= sec;
            tdc_q  <= tdc;
            rd_elq <= elq;
        end
    end

    logic signed [9:0] e_q3;                 // Q.3, -480 .. 479
    pd_decode u_pd (
        .clk(ckr), .rst_n, .sec(sec_q), .tdc(tdc_q), .ntap, .e(e_q3), .sec_err(rd_err), .k(rd_k), .tp(rd_t)
    );
    assign e = 12'(e_q3);

    lf u_lf (
        .clk(ckr), .rst_n, .e(e_q3), .kp, .ki, .preset, .u_preset, .hold, .u_offset, .acc_step, .acc_delta,
        .fine, .u_out
    );

    lock_det u_ld (
        .clk(ckr), .rst_n, .e(e_q3), .sec_err(rd_err), .ntap, .fine, .elq(rd_elq), .ld_en, .locked, .lol
    );
endmodule
