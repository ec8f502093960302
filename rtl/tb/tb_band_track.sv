// Bench of band_track: no step while disabled or inside 4..59; a step at each edge of the rails' side only
// after the holdoff; the band and the integrator's move at the same edge (acc_step high in the cycle
// before the edge at which coarse moves); the sign and size of the move; the ends of the band range.
// Prints one PASS or FAIL line per check and "DONE checks = N" at the end.
`timescale 1ps/1ps
module tb_band_track;
    logic               ckr = 1'b0, rst_n = 1'b1, enable = 1'b0;
    logic [5:0]         fine = 6'd32;
    logic [4:0]         coarse_in = 5'd12;
    logic [13:0]        bstep = 14'd10240;        // 40.0 LSB
    logic [4:0]         coarse;
    logic               acc_step;
    logic signed [14:0] acc_delta;

    band_track #(.HOLDOFF(16)) dut (.*);

    always #2000 ckr = ~ckr;

    int checks = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (ok) $display("PASS band_track: %s", what);
        else    $display("FAIL band_track: %s", what);
    endtask

    // Inputs change just after a rising edge, so that the next edge is the first to see them.
    task automatic set_fine(input logic [5:0] v);
        @(posedge ckr); #1;
        fine = v;
    endtask

    // Cycles (edge to edge) until acc_step is seen high before an edge, at most n; returns -1 if never.
    task automatic cycles_to_step(input int n, output int got, output logic [4:0] c_before,
                                  output logic [4:0] c_after, output logic signed [14:0] d);
        got = -1;
        for (int i = 0; i < n; i++) begin
            @(negedge ckr);
            if (acc_step && got < 0) begin
                got = i; c_before = coarse; d = acc_delta;
                @(posedge ckr); #1;
                c_after = coarse;
                return;
            end
        end
    endtask

    initial begin
        int got;
        logic [4:0] cb, ca;
        logic signed [14:0] d;
        @(negedge ckr); rst_n = 1'b0; #100 rst_n = 1'b1;
        repeat (2) @(posedge ckr); #1;
        check(coarse == 5'd12 && !acc_step, "disabled: coarse follows coarse_in, no step");
        fine = 6'd62;
        repeat (3) @(posedge ckr); #1;
        check(coarse == 5'd12 && !acc_step, "disabled with fine 62: no step");
        coarse_in = 5'd13;
        @(posedge ckr); #1;
        check(coarse == 5'd13, "disabled: coarse follows a new coarse_in");

        // Enabled with fine inside 4..59: never a step.
        fine = 6'd40; enable = 1'b1;
        cycles_to_step(40, got, cb, ca, d);
        check(got < 0 && coarse == 5'd13, "enabled, fine 40: no step in 40 cycles");
        set_fine(6'd59);
        cycles_to_step(20, got, cb, ca, d);
        check(got < 0, "fine 59 (the top of the range): no step");
        set_fine(6'd4);
        cycles_to_step(20, got, cb, ca, d);
        check(got < 0, "fine 4 (the bottom of the range): no step");

        // fine above 59: one step to the slower band, integrator down by bstep, at the same edge.
        set_fine(6'd60);
        cycles_to_step(5, got, cb, ca, d);
        check(got == 0, $sformatf("fine 60 after the holdoff: step at once (%0d)", got));
        check(cb == 5'd13 && ca == 5'd14, $sformatf("band 13 -> 14 at the edge after acc_step (%0d -> %0d)", cb, ca));
        check(d == -15'sd10240, $sformatf("acc_delta = -bstep (%0d)", d));
        // Holdoff: fine stays high, the next step comes 16 edges later.
        cycles_to_step(40, got, cb, ca, d);
        check(got == 16, $sformatf("next step after the 16-cycle holdoff (%0d)", got));
        check(ca == 5'd16 || ca == 5'd15, "second step one band further");

        // fine below 4: faster band, +bstep.
        set_fine(6'd2);
        cycles_to_step(40, got, cb, ca, d);
        check(got >= 0 && ca == cb - 5'd1 && d == 15'sd10240, $sformatf("fine 2: band %0d -> %0d, +bstep (%0d)", cb, ca, d));

        // The ends: no step past band 31 or below band 0.
        enable = 1'b0; coarse_in = 5'd31; fine = 6'd63;
        repeat (2) @(posedge ckr); #1;
        enable = 1'b1;
        cycles_to_step(40, got, cb, ca, d);
        check(got < 0 && coarse == 5'd31, "band 31 with fine 63: no step past the slowest band");
        enable = 1'b0; coarse_in = 5'd0; fine = 6'd0;
        repeat (2) @(posedge ckr); #1;
        enable = 1'b1;
        cycles_to_step(40, got, cb, ca, d);
        check(got < 0 && coarse == 5'd0, "band 0 with fine 0: no step past the fastest band");

        // Enable rising: the holdoff applies from the rise.
        enable = 1'b0; coarse_in = 5'd10; fine = 6'd61;
        repeat (2) @(posedge ckr);
        @(negedge ckr); enable = 1'b1;
        cycles_to_step(40, got, cb, ca, d);
        check(got >= 15 && got <= 17 && cb == 5'd10, $sformatf("enable rising with fine 61: first step after the holdoff (%0d)", got));

        // Reset in the middle: back to band 0 and no step.
        @(negedge ckr); rst_n = 1'b0; #100;
        check(coarse == 5'd0 && !acc_step, "reset: coarse 0, no step");
        rst_n = 1'b1;

        $display("DONE checks = %0d", checks);
        $finish;
    end
endmodule
