// dco: real-number model of analog/dco.sp, the eight-phase ring (bench model, not product RTL).
//
// Parameters (read at time 0 from the parameter file named by +params=FILE, SI units):
//   dco_band CC F0 F16 F32 F48 F63   the blocks bench's measured frequency of band CC at fine 0, 16, 32, 48, 63
//   dco_latency L                    the blocks bench's restart latency: en's retimed edge to the first ring edge
//   dco_slip S                       the later edges' delay after a restart beyond L (S >= 0): fitted to the search
//                                    step on transistors (benches/model_run.py, fit_slip)
// and the input df (Hz), the test hook dco_df of the parameter file, driven by the harness.
//
// Equations:
//   period    P(c, x) = piecewise linear in x between the five measured codes x_i = 0, 16, 32, 48, 63,
//                       P(c, x_i) = 1 / F_i(c)                                    (dco_band)
//   frequency f = 1 / P(coarse, fine) + df                                        (code up: slower)
//   phase     phi(t) in cycles, integrated piecewise: every change of coarse, fine or df re-anchors
//                       phi(t) = p + f * (t - ta)  at the change's own time
//   taps      r_k rises where phi = m + k/8 and falls where phi = m + k/8 + 1/2 (k = 0..7): dco.sp's order
//                       a0, b1, a2, b3, b0, a1, b2, a3 = r0..r7, T/8 apart (the ring's pin-referred taps: the
//                       tapbufs and replicas are not modelled; both detector inputs are buffered alike)
//   stop      en low forces a0 (r0) high and b0 (r4) low at once: the ring jumps to the stop state, the
//                       phase of the running ring just before r4 rises, p = the next m + 1/2 at or above phi
//                       (r0 rises then if it was low, as the forced node does), and holds: r0..r3 high,
//                       r4..r7 low
//   restart   en's rise at t_en: the first ring edge, r4 rising with r0 falling, is at t_en + L (dco_latency);
//                       every later edge as if the ring had started then: phi holds p until t_en + L + S
//                       (dco_slip), then runs (the first half period after a hold is long)
// Exported for the phase selector and the harness: ph_p, ph_ta, ph_f, ph_run, with
//   phi(t) = ph_p + ph_f * max(0, t - ph_ta) while ph_run, else ph_p (times in s, ph_ta may lie ahead: the
//   pending restart). The exported phase follows the later edges: the first edge's early placement matters
//   for no reading (it is r0's fall, which the divider does not count, and the logic takes no detector reading
//   in a search step). Not modelled: noise, the start-up transient of the chains' phase, and the latency's
//   dependence on the code (one measured value).
`timescale 1fs/1fs
module dco (
    input  logic       en,        // the enable retimed on the reference edge (analog/top.sp: enr)
    input  logic [4:0] coarse,
    input  logic [5:0] fine,
    input  real        df,        // Hz, added to every code (dco_df)
    output logic [7:0] r,         // r0..r7
    output real        ph_p,      // phase at the anchor (cycles)
    output real        ph_ta,     // anchor time (s)
    output real        ph_f,      // frequency (Hz) of the code in force
    output logic       ph_run     // 0: stopped, phase held at ph_p
);
    real f_tab [32][5];           // dco_band, Hz
    real lat;                     // dco_latency, s
    real slip;                    // dco_slip, s
    int  xs [5] = '{0, 16, 32, 48, 63};
    bit  have_band [32];
    bit  have_lat, have_slip;

    // ---- parameters -------------------------------------------------------------------------------
    initial begin
        string fname, line, name;
        int fd, cc, n;
        real a, b, c, d, e;
        have_lat = 0;
        have_slip = 0;
        foreach (have_band[i]) have_band[i] = 0;
        if (!$value$plusargs("params=%s", fname)) $fatal(1, "dco: no +params=FILE");
        fd = $fopen(fname, "r");
        if (fd == 0) $fatal(1, "dco: cannot open %s", fname);
        while ($fgets(line, fd) != 0) begin
            n = $sscanf(line, "%s", name);
            if (n != 1) continue;
            if (name == "dco_band") begin
                n = $sscanf(line, "%s %d %f %f %f %f %f", name, cc, a, b, c, d, e);
                if (n != 7 || cc < 0 || cc > 31) $fatal(1, "dco: bad line: %s", line);
                f_tab[cc] = '{a, b, c, d, e};
                have_band[cc] = 1;
            end else if (name == "dco_latency") begin
                n = $sscanf(line, "%s %f", name, a);
                if (n != 2 || a < 0.0) $fatal(1, "dco: bad line: %s", line);
                lat = a;
                have_lat = 1;
            end else if (name == "dco_slip") begin
                n = $sscanf(line, "%s %f", name, a);
                if (n != 2 || a < 0.0) $fatal(1, "dco: bad line: %s", line);
                slip = a;
                have_slip = 1;
            end
        end
        $fclose(fd);
        // a run may give only the bands it uses (the loop bench measures the band of its run): a band used
        // without its line stops the run (retune)
        if (!have_lat) $fatal(1, "dco: no dco_latency line");
        if (!have_slip) $fatal(1, "dco: no dco_slip line");
    end

    // P(c, x): piecewise linear in period between the measured codes
    function automatic real period(input int c, input real x);
        int s;
        real p0, p1;
        s = (x >= 48.0) ? 3 : (x >= 32.0) ? 2 : (x >= 16.0) ? 1 : 0;
        p0 = 1.0 / f_tab[c][s];
        p1 = 1.0 / f_tab[c][s + 1];
        return p0 + (p1 - p0) * (x - real'(xs[s])) / real'(xs[s + 1] - xs[s]);
    endfunction

    // f at a (possibly fractional) code, df included: what the harness asks for its hooks
    function automatic real f_code(input int c, input real x);
        return 1.0 / period(c, x) + df;
    endfunction

    // ---- phase state and tap edges ----------------------------------------------------------------
    longint n_emit;               // index of the last tap edge put out: phase n_emit / 8
    int     gen;                  // schedule generation: a stale wake-up does nothing
    longint n_first;              // the restart's first edge, due at t_first (-1: none pending)
    real    t_first;

    function automatic real now_s();
        return $realtime * 1.0e-15;
    endfunction

    function automatic real phi_at(input real t);
        if (!ph_run || t <= ph_ta) return ph_p;
        return ph_p + ph_f * (t - ph_ta);
    endfunction

    // tap pattern with tap j just risen (edge index i, j = i mod 8): taps j-3..j high
    function automatic logic [7:0] taps_after(input longint i);
        logic [7:0] v;
        int j;
        j = int'(i % 64'sd8);
        v = '0;
        for (int q = 0; q < 4; q++) v[(j - q + 8) % 8] = 1'b1;
        return v;
    endfunction

    task automatic emit();
        n_emit = n_emit + 1;
        if (n_emit >= n_first) n_first = -1;
        r = taps_after(n_emit);
        schedule();
    endtask

    task automatic schedule();
        real t_e, d;
        gen = gen + 1;
        if (!ph_run || ph_f <= 0.0) return;
        t_e = ph_ta + (real'(n_emit + 1) / 8.0 - ph_p) / ph_f;   // next edge's phase reached
        if (n_emit + 1 == n_first) t_e = t_first;
        d = t_e - now_s();
        if (d < 0.0) d = 0.0;
        fork
            automatic int g = gen;
            automatic real dd = d;
            begin
                #(dd * 1.0e15);
                if (g == gen) emit();
            end
        join_none
    endtask

    // code or df change: re-anchor the phase at the change's time (a pending restart keeps its anchor)
    task automatic retune();
        real t;
        t = now_s();
        if (ph_run && t > ph_ta) begin
            ph_p  = phi_at(t);
            ph_ta = t;
        end
        if (!have_band[coarse]) begin
            // a band without its line may be set only while the ring is stopped (e.g. in reset)
            if (en || ph_run) $fatal(1, "dco: band %0d used, but the parameter file has no dco_band line for it", coarse);
            ph_f = 0.0;
            return;
        end
        ph_f = f_code(int'(coarse), real'(fine));
        if (ph_f <= 0.0) $fatal(1, "dco: frequency %g Hz at band %0d fine %0d", ph_f, coarse, fine);
        schedule();
    endtask

    initial begin
        // stopped from power-up in the stop state (en low): phase 1/2, r0..r3 high
        ph_p   = 0.5;
        ph_ta  = 0.0;
        ph_f   = 0.0;
        ph_run = 1'b0;
        n_emit = 3;
        gen    = 0;
        n_first = -1;
        r      = taps_after(3);
        #1;                    // after the parameter file
        retune();
    end

    always @(coarse or fine or df) if ($realtime > 0.0) retune();

    always @(negedge en) begin
        real t, p_now;
        t = now_s();
        if (ph_run) begin
            p_now  = phi_at(t);
            ph_p   = $floor(p_now - 0.5) + 1.5;              // the next m + 1/2 above p_now ...
            if (ph_p - p_now >= 1.0) ph_p = ph_p - 1.0;      // ... or p_now itself when it is one
            ph_ta  = t;
            ph_run = 1'b0;
            n_emit = longint'($floor(ph_p * 8.0 + 0.5)) - 1; // every edge below the stop phase is out
            r      = taps_after(n_emit);
            gen    = gen + 1;
            n_first = -1;
        end
    end

    always @(posedge en) begin
        if (!have_band[coarse]) $fatal(1, "dco: started in band %0d, which the parameter file does not give", coarse);
        if (!ph_run) begin
            t_first = now_s() + lat;
            n_first = n_emit + 1;
            ph_ta  = t_first + slip;
            ph_run = 1'b1;
            schedule();
        end
    end
endmodule
