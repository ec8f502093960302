// Icarus reset bench of pipra_top (iverilog -g2012, the RTL as written): from power-up, every output known.
//
// Two instances from power-up (every register X, presetn X then low at 1 ns): one with the reference
// running (ckr 250 MHz), one with no ckr edge at all (the loop reset is asynchronous). pclk 100 MHz in both.
// Each output is read 200 ns into the reset and 1.2 us after presetn's release (CTRL.enable stays 0; without
// a reference NO_REF is set by then), idle and in an APB read access of every address of the map and one
// outside it. One PASS or FAIL line an instance and output port; a FAIL names the first X or Z seen.
// Prints "DONE checks = N" at the end.
`timescale 1ps/1ps
module tb_reset_iv;
    logic        pclk = 1'b0, presetn, psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic        ckr = 1'b0;
    logic [7:0]  sec = '0;
    logic [15:0] tdc = '0;
    logic        elq = 1'b0;

    // the outputs of each instance, packed: prdata, pready, pslverr, coarse, fine, en, sync, os, cal, nsel
    logic [31:0] prdata0, prdata1;
    logic        pready0, pready1, pslverr0, pslverr1;
    logic [4:0]  coarse0, coarse1;
    logic [5:0]  fine0, fine1;
    logic        en0, en1, sync0, sync1, os0, os1, cal0, cal1;
    logic [2:0]  nsel0, nsel1;
    logic [51:0] o0, o1;
    assign o0 = {prdata0, pready0, pslverr0, coarse0, fine0, en0, sync0, os0, cal0, nsel0};
    assign o1 = {prdata1, pready1, pslverr1, coarse1, fine1, en1, sync1, os1, cal1, nsel1};

    pipra_top u_ref (.pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata(prdata0),
                     .pready(pready0), .pslverr(pslverr0), .ckr(ckr), .sec, .tdc, .elq, .coarse(coarse0),
                     .fine(fine0), .en(en0), .sync(sync0), .os(os0), .cal(cal0), .nsel(nsel0));
    pipra_top u_noref (.pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata(prdata1),
                       .pready(pready1), .pslverr(pslverr1), .ckr(1'b0), .sec, .tdc, .elq, .coarse(coarse1),
                       .fine(fine1), .en(en1), .sync(sync1), .os(os1), .cal(cal1), .nsel(nsel1));

    initial forever #5000 pclk = ~pclk;
    initial begin
        #1300;
        forever #2000 ckr = ~ckr;
    end

    localparam int NP = 10;
    function automatic string pname(input int p);
        case (p)
            0: return "prdata";  1: return "pready"; 2: return "pslverr"; 3: return "coarse"; 4: return "fine";
            5: return "en";      6: return "sync";   7: return "os";      8: return "cal";    default: return "nsel";
        endcase
    endfunction
    // port p of an output vector, right-aligned, and its width
    function automatic logic [31:0] field(input logic [51:0] o, input int p);
        case (p)
            0: return o[51:20];
            1: return {31'd0, o[19]};
            2: return {31'd0, o[18]};
            3: return {27'd0, o[17:13]};
            4: return {26'd0, o[12:7]};
            5: return {31'd0, o[6]};
            6: return {31'd0, o[5]};
            7: return {31'd0, o[4]};
            8: return {31'd0, o[3]};
            default: return {29'd0, o[2:0]};
        endcase
    endfunction
    function automatic int width(input int p);
        case (p)
            0: return 32;  3: return 5;  4: return 6;  9: return 3;
            default: return 1;
        endcase
    endfunction

    bit    bad [2][NP];
    string seen [2][NP];
    task automatic look(input string when);
        logic [51:0] o;
        string b;
        for (int i = 0; i < 2; i++) begin
            o = i == 0 ? o0 : o1;
            for (int p = 0; p < NP; p++)
                if (!bad[i][p] && $isunknown(field(o, p))) begin
                    bad[i][p] = 1'b1;
                    b = $sformatf("%b", field(o, p));
                    seen[i][p] = {when, ": ", b.substr(32 - width(p), 31)};
                end
        end
    endtask
    // idle, then a read access of each address (reads change no register)
    task automatic probe(input string phase);
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
        #100 look({phase, ", idle"});
        for (int a = 0; a <= 8'h2C; a += 4) begin
            psel = 1'b1; penable = 1'b1; paddr = a[7:0];
            #100 look($sformatf("%s, read of 0x%02h", phase, a[7:0]));
        end
        psel = 1'b0; penable = 1'b0; paddr = '0;
    endtask

    int checks = 0;
    string inst;
    initial begin
        #1000 presetn = 1'b0;               // power-up: presetn X, then asserted
        #200000 probe("in reset");
        @(negedge pclk) presetn = 1'b1;
        #1200000 probe("after release");
        for (int i = 0; i < 2; i++)
            for (int p = 0; p < NP; p++) begin
                checks++;
                inst = i == 0 ? "reference running" : "no reference";
                if (!bad[i][p])
                    $display("PASS reset: %s: %s known in reset and after", inst, pname(p));
                else
                    $display("FAIL reset: %s: %s has X or Z bits (%s)", inst, pname(p), seen[i][p]);
            end
        $display("DONE checks = %0d", checks);
        $finish(0);
    end
endmodule
