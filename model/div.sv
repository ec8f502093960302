// div: real-number model of analog/div.sp, the feedback divider with its one-shot (bench model).
//
// Parameter (parameter file, +params=FILE, SI units):
//   div_delay Tf     fb's edge after the r0 edge that makes it: the one-shot's delay after edge #4N, measured
//                    by the blocks bench (div_meas.oneshot_delay_ps) and taken by benches/model_run.py's
//                    fit_params; the same delay is used for both of fb's edges in the normal mode.
//
// Equations (docs/analog.md, Divider):
//   count     while sync = 1 every state is held (fb = 0). The edges of the gated clock ck are counted from
//             edge #0, the first r0 rise after sync falls, or the release itself if r0 is already high
//             (ck = NOR(NOT r0, sync) rises then).
//   ratio     N = 10 + nsel: a /2-/3 prescaler and the mod-5 Johnson counter (j1 j2 j3), j2' = j1, j3' = j2,
//             j1' = NOR(j2, j3): states S0..S4 = 000, 100, 110, 011, 001, one a prescaler cycle of 2 ck, or 3
//             in a state whose swallow term mc = n0*S1 + n1*(S3 + S4) + n2*(S1 + S2 + S3 + S4) is high
//             (the state entered at q1's fall sets mc for the prescaler's next decision, so the swallowed
//             cycle lengthens that state). The count enters S1 at edge #0.
//   j1        high in S1 and S2: rises at edges #0, #N, #2N, ... and stays high
//             h(N) = (2 + n0 + n2) + (2 + n2) edges: 4, 5, 4, 5, 6 of N = 10, 11, 12, 13, 14
//   os = 0    fb = j1, each edge Tf after the ck edge that makes it (the output latch is j1's inverter pair)
//   os = 1    fb rises Tf after edge #4N (c0, c1 and a all high with j1 only at j1's fifth rise) and holds
//             until sync rises.
`timescale 1fs/1fs
module div (
    input  logic       clk,       // r0
    input  logic       sync,
    input  logic       os,
    input  logic [2:0] nsel,      // N - 10
    output logic       fb
);
    real    Tf;                    // div_delay, s
    bit     have_tf;
    longint c;                     // index of the last counted edge; -1: none since sync fell
    logic   j1;
    int     gen;                   // fb's pending edge: a sync rise cancels it

    initial begin
        string fname, line, name;
        int fd, n;
        real a;
        have_tf = 0;
        if (!$value$plusargs("params=%s", fname)) $fatal(1, "div: no +params=FILE");
        fd = $fopen(fname, "r");
        if (fd == 0) $fatal(1, "div: cannot open %s", fname);
        while ($fgets(line, fd) != 0) begin
            n = $sscanf(line, "%s", name);
            if (n != 1) continue;
            if (name == "div_delay") begin
                n = $sscanf(line, "%s %f", name, a);
                if (n != 2 || a < 0.0) $fatal(1, "div: bad line: %s", line);
                Tf = a;
                have_tf = 1;
            end
        end
        $fclose(fd);
        if (!have_tf) $fatal(1, "div: no div_delay line");
        c   = -1;
        j1  = 1'b0;
        fb  = 1'b0;
        gen = 0;
    end

    function automatic int high_edges(input logic [2:0] ns);
        return (2 + int'(ns[0]) + int'(ns[2])) + (2 + int'(ns[2]));
    endfunction

    task automatic fb_after(input logic v);
        fork
            automatic int g = gen;
            automatic logic vv = v;
            begin
                #(Tf * 1.0e15);
                if (g == gen) fb = vv;
            end
        join_none
    endtask

    task automatic count_edge();
        int  nn;
        longint ph;
        logic j1n;
        c   = c + 1;
        nn  = 10 + int'(nsel);
        ph  = c % longint'(nn);
        j1n = (ph < longint'(high_edges(nsel)));
        if (os) begin
            if (c == 4 * longint'(nn)) fb_after(1'b1);
        end else if (j1n != j1) begin
            fb_after(j1n);
        end
        j1 = j1n;
    endtask

    always @(posedge sync) begin
        gen = gen + 1;
        c   = -1;
        j1  = 1'b0;
        fb  = 1'b0;
    end

    always @(negedge sync) if (clk) count_edge();
    always @(posedge clk) if (!sync) count_edge();

    // os falling: the output latch becomes j1's inverter (fb follows j1 from now on)
    always @(negedge os) if (!sync) fb_after(j1);
endmodule
