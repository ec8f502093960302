// Co-simulation wrapper of the loop bench (bench code, not product RTL): the real pipra_core inside
// ngspice's d_cosim, compiled by Verilator through `ngspice vlnggen`. d_cosim takes one input vector and
// one output vector (Verilator reorders ports); the deck lists each vector's bits from the highest down.
// Coefficients and presets are parameters set at compile time by benches/loop.py (-G).
// Each ckr edge prints a LOGIC line into the ngspice log (cycle, sector code, TDC count, e_q3, fine, coarse,
// locked, lol, rst_n); e_q3, fine and coarse are the registers as left by the previous edge. (A $fopen
// file crashed d_cosim at exit with a double free: docs/failures.md.)
`timescale 1ps/1ps
module loop_top #(
  parameter int KP = 12'd100,      // Q4.8
  parameter int KI = 16'd1000,     // Q0.16
  parameter int COARSE = 5'd16,
  parameter int UPRESET = 14'd8192,  // Q6.8
  parameter int NTAP = 8'd60,      // Q5.3
  parameter int NSEL = 3'd2        // N = 12
) (
  input  logic [25:0] din,         // {ref2, sec[7:0], tdc[15:0], elq}
  output logic [19:0] dout         // {coarse[4:0], fine[5:0], en, sync, os, cal, nsel[2:0], locked, lol}
);
  logic ref2, elq;
  logic [7:0] sec;
  logic [15:0] tdc;
  assign {ref2, sec, tdc, elq} = din;

  logic ckr;
  assign ckr = ~ref2;              // ckr is the buffered reference inverted (architecture, Logic)

  // power-on reset for the first two ckr cycles (bench stimulus)
  // then `preset` for the first edge after the release, so the integrator loads UPRESET (preset is a
  // synchronous load and the asynchronous reset overrides it)
  logic [1:0] rcnt = 2'd0;
  logic rst_n = 1'b0;
  logic pre_q = 1'b1;
  always @(posedge ckr) begin
    if (rcnt != 2'd3) rcnt <= rcnt + 2'd1;
    rst_n <= (rcnt == 2'd3);
    pre_q <= ~rst_n;
  end

  logic [4:0] coarse;
  logic [5:0] fine;
  logic en, sync, os, cal, locked, lol;
  logic [2:0] nsel;
  logic signed [11:0] e_q3;

  pipra_core u_core (
    .ckr(ckr), .rst_n(rst_n),
    .sec(sec), .tdc(tdc), .ntap(NTAP[7:0]),
    .kp(KP[11:0]), .ki(KI[15:0]),
    .coarse_in(COARSE[4:0]), .u_preset(UPRESET[13:0]), .preset(pre_q), .freeze(1'b0),
    .coarse(coarse), .fine(fine),
    .en(en), .sync(sync), .os(os), .cal(cal), .nsel(nsel), .nsel_in(NSEL[2:0]),
    .locked(locked), .lol(lol), .e_q3(e_q3)
  );

  assign dout = {coarse, fine, en, sync, os, cal, nsel, locked, lol};

  integer cyc = 0;
  always @(posedge ckr) begin
    $display("LOGIC %0d %b %0d %0d %0d %0d %0d %0d %0d", cyc, sec, $countones(tdc), e_q3, fine, coarse,
            locked, lol, rst_n);
    cyc <= cyc + 1;
  end
endmodule
