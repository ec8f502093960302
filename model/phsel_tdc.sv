// phsel_tdc: real-number model of analog/phsel.sp and analog/tdc.sp, the phase detector (bench model).
//
// Parameters (parameter file, +params=FILE, SI units):
//   det_delta D        the TDC's start after the reference edge (the start replica's delay against the stop
//                      path's): fitted to the phase selector and TDC on transistors (benches/det_meas.py; the
//                      design's figure is 3 TDC steps, which pd_decode's -3.5 assumes)
//   det_sector Ds      the samplers' decision after the reference edge, fitted with D
//   tdc_edge I S       I = 1..16: the start-stop interval S at which the TDC's code reaches I ones (the
//                      blocks bench's swept interval; its offset and every bin as measured)
//
// Equations, at each reference rising edge t_r (pin-referred: the reference after refbuf and each tap after
// its tapbuf and replica are taken as equally delayed, so neither delay appears):
//   decision  t_s = t_r + Ds (the samplers), t_d = t_r + D (the TDC's start)
//   sector    x = 8 * phi(t_s); the last tap risen before t_s is edge n = ceil(x) - 1, k = n mod 8;
//             sec_j = tap j high at t_s = 1 for j = k-3 .. k (mod 8): sampler j reads tap j (phsel.sp)
//   TDC       the stop is tap k+1's rise, at phi = (n + 1)/8:
//             dt = t(phi = (n + 1)/8) - t_d,  t' = #{ I : S_I <= dt }  (0..16; 16 when the ring is stopped)
//             tdc = t' ones from t0 up (a thermometer, no bubbles)
//   hold      sec and tdc are set at t_r + max(D, Ds) and hold to the next reference edge (the logic reads
//             them at ckr, the inverted reference)
// The DCO's phase comes from model/dco.sv's exported state: phi(t) = p + f * max(0, t - ta) while running.
// Not modelled: sampler metastability and aperture, the TDC's noise, the samplers' and stop path's own
// offsets beyond what tdc_edge holds.
`timescale 1fs/1fs
module phsel_tdc (
    input  logic        ref_i,    // the reference (rising edge = the detector's instant t_r)
    input  real         ph_p,
    input  real         ph_ta,
    input  real         ph_f,
    input  logic        ph_run,
    output logic [7:0]  sec,
    output logic [15:0] tdc
);
    real D;                        // det_delta, s
    real Ds;                       // det_sector, s
    real S [1:16];                 // tdc_edge, s
    bit  have_d, have_ds;
    bit  have_s [1:16];

    initial begin
        string fname, line, name;
        int fd, n, i;
        real a;
        have_d = 0;
        have_ds = 0;
        for (int q = 1; q <= 16; q++) have_s[q] = 0;
        if (!$value$plusargs("params=%s", fname)) $fatal(1, "phsel_tdc: no +params=FILE");
        fd = $fopen(fname, "r");
        if (fd == 0) $fatal(1, "phsel_tdc: cannot open %s", fname);
        while ($fgets(line, fd) != 0) begin
            n = $sscanf(line, "%s", name);
            if (n != 1) continue;
            if (name == "det_delta") begin
                n = $sscanf(line, "%s %f", name, a);
                if (n != 2 || a <= 0.0) $fatal(1, "phsel_tdc: bad line: %s", line);
                D = a;
                have_d = 1;
            end else if (name == "det_sector") begin
                n = $sscanf(line, "%s %f", name, a);
                if (n != 2 || a <= 0.0) $fatal(1, "phsel_tdc: bad line: %s", line);
                Ds = a;
                have_ds = 1;
            end else if (name == "tdc_edge") begin
                n = $sscanf(line, "%s %d %f", name, i, a);
                if (n != 3 || i < 1 || i > 16) $fatal(1, "phsel_tdc: bad line: %s", line);
                S[i] = a;
                have_s[i] = 1;
            end
        end
        $fclose(fd);
        if (!have_d) $fatal(1, "phsel_tdc: no det_delta line");
        if (!have_ds) $fatal(1, "phsel_tdc: no det_sector line");
        for (int q = 1; q <= 16; q++) if (!have_s[q]) $fatal(1, "phsel_tdc: no tdc_edge %0d line", q);
        for (int q = 2; q <= 16; q++)
            if (S[q] < S[q - 1]) $fatal(1, "phsel_tdc: tdc_edge %0d below tdc_edge %0d", q, q - 1);
        sec = 8'b0000_1111;
        tdc = '0;
    end

    always @(posedge ref_i) begin
        real ts, td, x, dt, t_next;
        longint nl;
        int k, tp;
        // the samplers decide at t_r + Ds and the TDC starts at t_r + D, whichever comes first
        if (Ds <= D) #(Ds * 1.0e15);
        else begin
            #(D * 1.0e15);
            td = $realtime * 1.0e-15;
            #((Ds - D) * 1.0e15);
        end
        ts = $realtime * 1.0e-15;
        x  = 8.0 * ((ph_run && ts > ph_ta) ? ph_p + ph_f * (ts - ph_ta) : ph_p);
        // the last edge strictly before t_s (an edge within 1e-9 of a cycle of t_s counts as not yet risen)
        nl = longint'($ceil(x - 1.0e-9)) - 1;
        k  = int'(nl % 64'sd8);
        if (Ds <= D) begin
            #((D - Ds) * 1.0e15);
            td = $realtime * 1.0e-15;
        end
        if (ph_run && ph_f > 0.0) begin
            t_next = ph_ta + (real'(nl + 1) / 8.0 - ph_p) / ph_f;
            dt = t_next - td;
            tp = 0;
            for (int q = 1; q <= 16; q++) if (S[q] <= dt) tp = tp + 1;
        end else begin
            tp = 16;                                         // stopped: no stop edge, the line runs out
        end
        for (int j = 0; j < 8; j++) sec[j] = 1'b0;
        for (int q = 0; q < 4; q++) sec[(k - q + 8) % 8] = 1'b1;
        tdc = 16'((32'd1 << tp) - 32'd1);
    end
endmodule
