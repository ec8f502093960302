// Search-step bench wrapper (bench code): search_sar, one step (W = 1), and pipra_core's input register
// of elq, for ngspice's d_cosim through `ngspice vlnggen`; trial code and ratio set by -G. ckr is ref2
// inverted, and Verilator's rising ckr at time 0 is edge 0: reset over edges 0 and 1, start taken at 2,
// s0 at 3, s1 at 4 (en up, sync down), restart at reference edge 4, rd_elq at 9, decision at 10.
`timescale 1ps/1ps
module search_top #(
  parameter int COARSE = 5'd16,
  parameter int FINE = 6'd32,
  parameter int NSEL = 3'd2         // N = 12
) (
  input  logic [1:0]  din,          // {ref2, elq}
  output logic [18:0] dout          // {coarse[4:0], fine[5:0], en, sync, os, nsel[2:0], done, code}
);
  logic ref2, elq;
  assign {ref2, elq} = din;

  logic ckr;
  assign ckr = ~ref2;

  logic [3:0] k = 4'd0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  always @(posedge ckr) begin
    if (k != 4'd15) k <= k + 4'd1;
    rst_n <= (k >= 4'd1);
    start <= (k == 4'd2);
  end

  logic rd_elq;
  logic [2:0] rd_k;
  logic [4:0] rd_t;
  logic rd_err, locked, lol;
  logic signed [11:0] e;
  logic [5:0] lf_fine;
  logic [15:0] u_out;
  // only the input register's elq path is used; sec and tdc are held at a valid pattern
  pipra_core u_core (
    .ckr(ckr), .rst_n(rst_n),
    .sec(8'b0000_1111), .tdc(16'd0), .elq(elq),
    .rd_k(rd_k), .rd_t(rd_t), .rd_err(rd_err), .rd_elq(rd_elq), .e(e),
    .ntap(8'd60), .kp(12'd0), .ki(16'd0),
    .preset(1'b0), .u_preset(14'd0),
    .hold(1'b1), .u_offset(8'sd0), .acc_step(1'b0), .acc_delta(15'sd0), .ld_en(1'b0),
    .fine(lf_fine), .u_out(u_out), .locked(locked), .lol(lol)
  );

  logic busy, done, en, sync;
  logic [0:0] code;
  search_sar #(.W(1), .RESET_CODE(1'b0)) u_sar (
    .ckr(ckr), .rst_n(rst_n), .start(start), .rd_elq(rd_elq),
    .busy(busy), .done(done), .code(code), .en(en), .sync(sync)
  );

  // the DCO code: band 0 and fine 32 out of reset, the trial code from s0 (the edge that sees start)
  logic [4:0] coarse;
  logic [5:0] fine;
  always @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      coarse <= 5'd0;
      fine   <= 6'd32;
    end else if (start) begin
      coarse <= COARSE[4:0];
      fine   <= FINE[5:0];
    end
  end

  assign dout = {coarse, fine, en, sync, 1'b1, NSEL[2:0], done, code[0]};

  integer cyc = -1;
  always @(posedge ckr) cyc <= cyc + 1;
  always @(negedge ckr) begin
    if (cyc >= 0)
      $display("LOGIC %0d rst_n %0d busy %0d en %0d sync %0d rd_elq %0d done %0d code %0d", cyc, rst_n, busy, en,
               sync, rd_elq, done, code);
  end
endmodule
