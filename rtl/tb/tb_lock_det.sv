// Bench of lock_det: lock after exactly 16 good cycles and not after 15; lol after 4 bad cycles and not
// after 3; the pinned fine code; hysteresis; stickiness; nothing counts towards lol before lock; the
// frequency check (DR-3): fb sampled at the reference while the DCO runs at (N - 1)*f_ref or (N + 1)*f_ref
// with e near 0 never locks, at N*f_ref it does; ld_en low holds the detector in reset.
// Prints one PASS or FAIL line per check and "DONE checks = N" at the end.
`timescale 1ps/1ps
module tb_lock_det;
    logic               clk = 1'b0, rst_n = 1'b1;
    logic signed [9:0]  e = '0;
    logic               sec_err = 1'b0;
    logic [7:0]         ntap = 8'd64;       // 8.0 steps
    logic [5:0]         fine = 6'd32;
    logic               elq = 1'b0, ld_en = 1'b1;
    logic               locked, lol;

    lock_det dut (.*);

    always #2000 clk = ~clk;

    int checks = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (ok) $display("PASS lock_det: %s", what);
        else    $display("FAIL lock_det: %s", what);
    endtask

    // n cycles with error ev (steps) and fine code f.
    task automatic run(input int n, input real ev, input logic [5:0] f = 6'd32, input bit se = 1'b0);
        for (int i = 0; i < n; i++) begin
            @(negedge clk);
            e = 10'(int'($floor(ev * 8.0)));
            fine = f;
            sec_err = se;
            @(posedge clk); #1;
        end
    endtask

    // Reset across a rising edge, released just after it, so that the next edge counted is run()'s.
    task automatic reset();
        @(negedge clk);
        rst_n = 1'b0;
        e = 10'sd480;                       // 60 steps (4*ntap at 15): not good
        @(posedge clk); #1;
        rst_n = 1'b1;
    endtask

    task automatic lock_up();
        reset();
        run(16, 0.5);
    endtask

    initial begin
        reset();
        check(!locked && !lol, "reset: not locked, no lol");

        // 1. Exactly 16 good cycles; the bounds +-2.0 count as good.
        run(15, 2.0);
        check(!locked, "15 good cycles (|e| = 2.0): not locked");
        run(1, -2.0);
        check(locked && !lol, "16th good cycle: locked");

        // 2. A bad cycle restarts the count: 15 good, 1 at 2.125, 15 good -> not locked, 1 more -> locked.
        reset();
        run(15, -1.5);
        run(1, 2.125);
        run(15, 0.5);
        check(!locked, "15 good, one at |e| = 2.125, 15 good: not locked");
        run(1, 0.5);
        check(locked, "... and the 16th good after it: locked");

        // 3. An invalid sector restarts the count too.
        reset();
        run(12, 0.5);
        run(1, 0.5, 6'd32, 1'b1);
        run(15, 0.5);
        check(!locked, "invalid sector after 12 good, then 15 good: not locked");
        run(1, 0.5);
        check(locked, "... and the 16th good after it: locked");

        // 4. Hysteresis: 2 < |e| <= ntap keeps the lock and does not count as bad.
        lock_up();
        run(10, 8.0);
        run(3, -7.0);
        check(locked && !lol, "locked, 13 cycles with 2 < |e| <= ntap: still locked, no lol");

        // 5. lol after 4 bad cycles, not after 3.
        lock_up();
        run(3, 8.125);
        check(locked && !lol, "locked, 3 cycles with |e| = ntap + 1/8: still locked");
        run(1, 0.0);
        run(3, -9.0);
        check(locked && !lol, "a good cycle restarts the bad count; 3 more bad: still locked");
        run(1, -20.0);
        check(!locked && lol, "4th consecutive bad cycle: lol, not locked");
        run(40, 0.0);
        check(!locked && lol, "lol is sticky: 40 good cycles later still lol, not locked");
        reset();
        check(!locked && !lol, "reset clears lol");

        // 5b. The bounds for a negative e: -ntap is not bad, -ntap - 1/8 is; -2.125 is not good.
        lock_up();
        run(4, -8.0);
        check(locked && !lol, "locked, 4 cycles with e = -ntap: still locked");
        run(4, -8.125);
        check(!locked && lol, "4 cycles with e = -ntap - 1/8: lol");
        reset();
        run(15, -2.0);
        run(1, -2.125);
        check(!locked, "15 cycles at e = -2.0, then -2.125: not locked");

        // 6. Pinned fine code while locked.
        lock_up();
        run(3, 0.5, 6'd63);
        check(locked && !lol, "fine at 63 for 3 cycles: still locked");
        run(1, 0.5, 6'd62);
        run(3, 0.5, 6'd0);
        check(locked && !lol, "62 restarts the count; fine at 0 for 3 cycles: still locked");
        run(1, 0.5, 6'd0);
        check(!locked && lol, "fine at 0 for the 4th cycle: lol");

        // 7. Before lock, bad cycles and a pinned code do not set lol.
        reset();
        run(10, 30.0, 6'd0);
        check(!locked && !lol, "not locked: 10 bad cycles with fine 0 give no lol");

        // 8. 4 invalid sectors while locked are a loss of lock.
        lock_up();
        run(4, 0.0, 6'd32, 1'b1);
        check(!locked && lol, "locked, 4 invalid sector patterns: lol");

        // 9. Frequency check (DR-3). The divider (normal mode) gives fb high for d of each N DCO periods; the
        //    sampler reads it at every reference edge. With the DCO at M*f_ref, fb's phase at reference edge n
        //    is frac(phi0 + n*M/N): at M = N it never changes; at M = N -+ 1 it moves 1/N a cycle.
        //    e = 0.5 step throughout (the phase detector cannot see the DCO period slip).
        begin
            automatic int bad_lock = 0, good_lock = 0, cases = 0;
            real ph, d, f;
            for (int nn = 10; nn <= 14; nn++)
                for (int m = nn - 1; m <= nn + 1; m++)
                    for (int k0 = 0; k0 < 7; k0++) begin
                        reset();
                        d = 0.4 + 0.03 * k0;                       // fb's duty: 4..6 of N periods
                        ph = 0.13 * k0;
                        for (int n = 0; n < 200; n++) begin
                            f = ph + n * real'(m) / real'(nn);
                            elq = (f - $floor(f)) < d;
                            run(1, 0.5);
                            if (locked) break;
                        end
                        cases++;
                        if (m != nn && locked) bad_lock++;
                        if (m == nn && locked) good_lock++;
                    end
            check(bad_lock == 0, $sformatf("DCO at (N -+ 1)*f_ref, N = 10..14, 7 fb phases and duties, e = 0.5: never locked in 200 cycles (%0d of %0d locked)", bad_lock, 70));
            check(good_lock == 35, $sformatf("DCO at N*f_ref, the same cases: locked (%0d of 35)", good_lock));
        end
        // A change of the sample restarts the count: 10 good cycles, a change, 15 more: not locked; 16th: locked.
        reset();
        elq = 1'b0; run(10, 0.5);
        elq = 1'b1; run(15, 0.5);
        check(!locked, "fb sample changes after 10 good cycles: 15 more (the changed one counted) do not lock");
        run(1, 0.5);
        check(locked, "... the 16th cycle of the new run locks");
        // ld_en low: held in reset (no lock, lol cleared), counting again when it rises.
        lock_up();
        ld_en = 1'b0;
        run(1, 0.5);
        check(!locked && !lol, "ld_en low: locked and lol cleared");
        run(20, 0.5);
        check(!locked, "ld_en low: 20 good cycles do not lock");
        ld_en = 1'b1;
        run(16, 0.5);
        check(locked, "ld_en high again: 16 good cycles lock");

        $display("DONE checks = %0d", checks);
        $finish;
    end
endmodule
