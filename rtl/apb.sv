// apb: PIPRA's register block (pclk): the registers, the loop reset, the clock crossings both ways and the
// NO_REF watchdog (docs/logic.md, register map).
module apb (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] pwdata,         // the APB bus is 32 bits; no register field above bit 15
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        ckr,
    // ckr domain
    output logic        rst_n,          // the loop reset
    output logic        cfg_valid,      // the configuration arrived since the release
    output logic [3:0]  cfg_n,
    output logic        cfg_ar,
    output logic [11:0] cfg_kp0,
    output logic [15:0] cfg_ki0,
    input  logic [3:0]  st_state,
    input  logic [2:0]  st_err,
    input  logic        st_locked,
    input  logic        st_lol,
    input  logic [4:0]  st_coarse,
    input  logic [5:0]  st_fine,
    input  logic [13:0] st_u,
    input  logic [15:0] st_g,
    input  logic [7:0]  st_ntap,
    input  logic [11:0] st_kp,
    input  logic [15:0] st_ki,
    input  logic [13:0] st_bstep
);
    localparam logic [11:0] KP0_RST = 12'd83;
    localparam logic [15:0] KI0_RST = 16'd688;
    localparam logic [3:0]  N_RST   = 4'd12;
    localparam int          ST_W    = 4 + 3 + 1 + 1 + 5 + 6 + 14 + 16 + 8 + 12 + 16 + 14;   // 100
    localparam int          CFG_W   = 4 + 1 + 12 + 16;                                     // 33

    // registers (pclk)
    logic        ctrl_en, ctrl_ar;
    logic [3:0]  ctrl_n;
    logic [11:0] kp0;
    logic [15:0] ki0;

    logic access, wr, hit, ro, n_ok, wr_ctrl, wr_kp0, wr_ki0;
    assign access  = psel & penable;
    assign wr      = access & pwrite;
    assign hit     = (paddr[1:0] == 2'b00) && (paddr <= 8'h28);
    assign ro      = paddr >= 8'h0C;
    assign n_ok    = (pwdata[4:1] >= 4'd10) && (pwdata[4:1] <= 4'd14);
    assign wr_ctrl = wr && paddr == 8'h00 && n_ok;
    assign wr_kp0  = wr && paddr == 8'h04;
    assign wr_ki0  = wr && paddr == 8'h08;
    assign pready  = 1'b1;
    assign pslverr = access && (!hit || (pwrite && ro) || (pwrite && paddr == 8'h00 && !n_ok));

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            ctrl_en <= 1'b0;
            ctrl_n  <= N_RST;
            ctrl_ar <= 1'b0;
            kp0     <= KP0_RST;
            ki0     <= KI0_RST;
        end else begin
            if (wr_ctrl) {ctrl_ar, ctrl_n, ctrl_en} <= pwdata[5:0];
            if (wr_kp0)  kp0 <= pwdata[11:0];
            if (wr_ki0)  ki0 <= pwdata[15:0];
        end
    end

    // NO_REF watchdog
    // ref/8 in ckr, reset by presetn only (through its own synchroniser).
    logic       rr1, rr2;                   // presetn synchronised into ckr
    logic [2:0] div8;
    always_ff @(posedge ckr or negedge presetn) begin
        if (!presetn) {rr2, rr1} <= 2'b00;
        else          {rr2, rr1} <= {rr1, 1'b1};
    end
    always_ff @(posedge ckr or negedge rr2) begin
        if (!rr2) div8 <= '0;
        else      div8 <= div8 + 3'd1;
    end

    logic       r8_1, r8_2, r8_3, r8_chg, no_ref;
    logic [5:0] nr_cnt;
    assign r8_chg = r8_2 ^ r8_3;
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            {r8_3, r8_2, r8_1} <= 3'b000;
            nr_cnt <= '0;
            no_ref <= 1'b0;
        end else begin
            {r8_3, r8_2, r8_1} <= {r8_2, r8_1, div8[2]};
            if (r8_chg) begin
                nr_cnt <= '0;
                no_ref <= 1'b0;
            end else if (nr_cnt == 6'd63) begin
                no_ref <= 1'b1;             // the 64th pclk edge without a change
            end else begin
                nr_cnt <= nr_cnt + 6'd1;
            end
        end
    end
    logic no_ref_next;
    assign no_ref_next = r8_chg ? 1'b0 : (nr_cnt == 6'd63) ? 1'b1 : no_ref;

    // loop reset
    logic loop_run, lrst_n, rs1;
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) loop_run <= 1'b0;
        else          loop_run <= (wr_ctrl ? 1'b0 : ctrl_en) && !no_ref_next;
    end
    assign lrst_n = presetn & loop_run;
    always_ff @(posedge ckr or negedge lrst_n) begin
        if (!lrst_n) {rst_n, rs1} <= 2'b00;
        else         {rst_n, rs1} <= {rs1, 1'b1};
    end

    // configuration, pclk side
    logic [CFG_W-1:0] cfg_hold;
    logic             creq, cack_1, cack_2, want, cack;
    logic             cfg_busy;
    assign cfg_busy = creq ^ cack_2;
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            cfg_hold <= '0;
            {creq, cack_2, cack_1} <= 3'b000;
            want <= 1'b1;
        end else if (!loop_run) begin
            {creq, cack_2, cack_1} <= 3'b000;
            want <= 1'b1;
        end else begin
            {cack_2, cack_1} <= {cack_1, cack};
            if (want && !cfg_busy) begin
                cfg_hold <= {ctrl_n, ctrl_ar, kp0, ki0};
                creq     <= ~creq;
                want     <= 1'b0;
            end
            if (wr_kp0 || wr_ki0) want <= 1'b1;
        end
    end

    // configuration, ckr side. N and auto_relock change only with a CTRL write, which resets this side first:
    // while cfg_valid is high cfg_hold's copy of them is stable, so they need no ckr register.
    logic creq_1, creq_2;
    assign cfg_n  = cfg_valid ? cfg_hold[32:29] : N_RST;
    assign cfg_ar = cfg_valid & cfg_hold[28];
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            {creq_2, creq_1} <= 2'b00;
            cack      <= 1'b0;
            cfg_valid <= 1'b0;
            cfg_kp0   <= KP0_RST;
            cfg_ki0   <= KI0_RST;
        end else begin
            {creq_2, creq_1} <= {creq_1, creq};
            if (creq_2 != cack) begin
                {cfg_kp0, cfg_ki0} <= cfg_hold[27:0];
                cfg_valid <= 1'b1;
                cack      <= creq_2;
            end
        end
    end

    // status, ckr side
    logic [ST_W-1:0] st_hold;
    logic            sreq, sreq_1, sreq_2, sack;
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            {sreq_2, sreq_1} <= 2'b00;
            sack    <= 1'b0;
            st_hold <= '0;
        end else begin
            {sreq_2, sreq_1} <= {sreq_1, sreq};
            if (sreq_2 != sack) begin
                st_hold <= {st_state, st_err, st_locked, st_lol, st_coarse, st_fine, st_u, st_g, st_ntap,
                            st_kp, st_ki, st_bstep};
                sack    <= sreq_2;
            end
        end
    end

    // status, pclk side
    logic        sack_1, sack_2, s_wait;
    logic [3:0]  p_state;
    logic [2:0]  p_err;
    logic        p_locked, p_lol;
    logic [4:0]  p_coarse;
    logic [5:0]  p_fine;
    logic [13:0] p_u;
    logic [15:0] p_g;
    logic [7:0]  p_ntap;
    logic [11:0] p_kp;
    logic [15:0] p_ki;
    logic [13:0] p_bstep;
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            {sreq, sack_2, sack_1, s_wait} <= 4'b0000;
            {p_state, p_err, p_locked, p_lol, p_coarse, p_fine, p_u, p_g, p_ntap, p_kp, p_ki, p_bstep} <= '0;
        end else if (!loop_run) begin
            {sreq, sack_2, sack_1, s_wait} <= 4'b0000;
            {p_state, p_err, p_locked, p_lol} <= '0;
        end else begin
            {sack_2, sack_1} <= {sack_1, sack};
            if (sreq == sack_2) begin
                if (s_wait)
                    {p_state, p_err, p_locked, p_lol, p_coarse, p_fine, p_u, p_g, p_ntap, p_kp, p_ki,
                     p_bstep} <= st_hold;
                sreq   <= ~sreq;
                s_wait <= 1'b1;
            end
        end
    end

    // read data, decoded from paddr alone (the master takes it only in a read's access phase)
    always_comb begin
        unique case (paddr)
            8'h00: prdata = {26'd0, ctrl_ar, ctrl_n, ctrl_en};
            8'h04: prdata = {20'd0, kp0};
            8'h08: prdata = {16'd0, ki0};
            8'h0C: prdata = no_ref ? {15'd0, 1'b0, 5'd0, 3'd1, 2'b00, 2'b00, 4'd7}
                                   : {15'd0, cfg_busy, 5'd0, p_err, 2'b00, p_lol, p_locked, p_state};
            8'h10: prdata = {27'd0, p_coarse};
            8'h14: prdata = {2'd0, p_u, 10'd0, p_fine};
            8'h18: prdata = {16'd0, p_g};
            8'h1C: prdata = {24'd0, p_ntap};
            8'h20: prdata = {20'd0, p_kp};
            8'h24: prdata = {16'd0, p_ki};
            8'h28: prdata = {18'd0, p_bstep};
            default: prdata = '0;
        endcase
    end
endmodule
