// Co-simulation wrapper of the loop bench (bench code, not product RTL): the real pipra_core inside
// ngspice's d_cosim, compiled by Verilator through `ngspice vlnggen`. d_cosim takes one input vector and
// one output vector (Verilator reorders ports); the deck lists each vector's bits from the highest down.
// Coefficients and presets are parameters set at compile time by benches/loop.py (-G).
// Edges: ckr rises at each falling reference edge; Verilator also sees a rising ckr at time 0 (the reference
// starts low, ckr = NOT ref2 starts high), counted as edge 0, so ckr edge j (j >= 1) follows reference edge
// j - 1 and reads what that reference edge sampled.
// The logic here is pipra_core, the loop datapath; the sequencer's part (band, en, sync, os, the presets and
// coefficients) is this wrapper's: the loop bench starts the loop from preset codes (architecture, `loop`).
// Reset: the loop reset is held over ckr edges 0..3 (the reference's first four cycles, edges 0..3); at ckr
// edge 4 this wrapper raises en, which the analog top retimes on reference edge 4: the DCO's start. The
// integrator preset is held at ckr edges 4, 5 and 6, so that the code is the preset (no proportional kick)
// while the decoder reads the stopped and then starting ring: the code set at ckr edge j answers the reading
// of reference edge j - 2 (pipra_core's input register), so edge 6's code would answer the start edge 4. The
// loop tracks from reference edge 5 on (its code at ckr edge 7). The divider runs in its normal mode (os = 0,
// sync = 0) and elq, its fb sampled at the reference, feeds lock_det's frequency check.
// Log: at every falling ckr edge (the next reference edge) one LOGIC line goes into the ngspice log for the
// rising edge before it: ckr edge index, a time field (0: d_cosim does not advance the Verilated model's
// time), the sector bits and the TDC count registered at that edge (the reading of reference edge j - 1) and
// the error e (Q8.3) decoded from it, the fine code set at that edge (the answer to reference edge j - 2), the
// coarse code, locked, lol and rst_n.
// (A $fopen file crashed d_cosim at exit with a double free: docs/failures.md.)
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

  logic [1:0] rcnt = 2'd0;
  logic [1:0] pcnt = 2'd0;
  logic rst_n = 1'b0;
  logic pre_q;
  always @(posedge ckr) begin
    if (rcnt != 2'd3) rcnt <= rcnt + 2'd1;
    rst_n <= (rcnt == 2'd3);
    if (rst_n && pcnt != 2'd3) pcnt <= pcnt + 2'd1;
  end
  assign pre_q = rst_n && (pcnt != 2'd3);   // high at ckr edges 4, 5 and 6

  // The sequencer's outputs, as the loop bench starts the loop: band and ratio from the presets, en from the
  // first edge after the reset (the DCO starts on the next reference edge), the divider in its normal mode.
  logic [4:0] coarse;
  logic [2:0] nsel;
  logic en;
  always @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      coarse <= 5'd0;
      nsel   <= 3'd0;
      en     <= 1'b0;
    end else begin
      coarse <= COARSE[4:0];
      nsel   <= NSEL[2:0];
      en     <= 1'b1;
    end
  end
  logic sync, os, cal;
  assign sync = 1'b0;
  assign os = 1'b0;
  assign cal = 1'b0;

  logic [5:0] fine;
  logic locked, lol;
  logic [2:0] rd_k;
  logic [4:0] rd_t;
  logic rd_err, rd_elq;
  logic signed [11:0] e;
  logic [15:0] u_out;

  pipra_core u_core (
    .ckr(ckr), .rst_n(rst_n),
    .sec(sec), .tdc(tdc), .elq(elq),
    .rd_k(rd_k), .rd_t(rd_t), .rd_err(rd_err), .rd_elq(rd_elq), .e(e),
    .ntap(NTAP[7:0]), .kp(KP[11:0]), .ki(KI[15:0]),
    .preset(pre_q), .u_preset(UPRESET[13:0]),
    .hold(1'b0), .u_offset(8'sd0), .acc_step(1'b0), .acc_delta(15'sd0), .ld_en(1'b1),
    .fine(fine), .u_out(u_out), .locked(locked), .lol(lol)
  );

  assign dout = {coarse, fine, en, sync, os, cal, nsel, locked, lol};

  integer cyc = -1;
  logic [7:0] sec_q = '0;
  integer tcount_q = 0;
  longint t_edge = 0;
  always @(posedge ckr) begin
    cyc <= cyc + 1;
    sec_q <= sec;
    tcount_q <= $countones(tdc);
    t_edge <= $time;
  end
  always @(negedge ckr) begin
    if (cyc >= 0)
      $display("LOGIC %0d %0d %b %0d %0d %0d %0d %0d %0d %0d %0d", cyc, t_edge, sec_q, tcount_q, e, fine, coarse,
               locked, lol, rst_n, rd_elq);
  end
endmodule
