// Bench of lock_det: lock after exactly 16 good cycles and not after 15; lol after 4 bad cycles and not
// after 3; the pinned fine code; hysteresis; stickiness; nothing counts towards lol before lock.
// Prints one PASS or FAIL line per check and "DONE checks = N" at the end.
`timescale 1ps/1ps
module tb_lock_det;
    logic               clk = 1'b0, rst_n = 1'b1;
    logic signed [11:0] e = '0;
    logic               sec_err = 1'b0;
    logic [7:0]         ntap = 8'd64;       // 8.0 steps
    logic [5:0]         fine = 6'd32;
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
            e = 12'(int'($floor(ev * 8.0)));
            fine = f;
            sec_err = se;
            @(posedge clk); #1;
        end
    endtask

    // Reset across a rising edge, released just after it, so that the next edge counted is run()'s.
    task automatic reset();
        @(negedge clk);
        rst_n = 1'b0;
        e = 12'sd800;                       // 100 steps: not good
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

        $display("DONE checks = %0d", checks);
        $finish;
    end
endmodule
