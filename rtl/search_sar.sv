// search_sar: the successive-approximation search with the one-shot comparator, shared by band_search
// (the coarse band, 5 bits) and fine_search (the fine code, 6 bits) (DR-1, DR-2, DR-3).
//
// Each step tries one code and reads the early/late sampler once. The DCO restarts on a reference edge
// (en), the divider in one-shot mode counts 4N DCO cycles after that edge and then holds fb high, and the
// sampler reads fb at the 4th reference edge after the restart: rd_elq = 1 (fast) says that 4N DCO periods
// plus the ring's start latency took less than four reference periods, i.e. the DCO at the trial code is at
// or above N*f_ref (within the comparator's bias: docs/logic.md).
//
// Polarity: a larger code is more load and a lower frequency. The SAR goes from the MSB: trial = result |
// bit, and the bit is kept when the trial reads fast (the answer is then at or above the trial). It ends at
// the largest code that still reads fast (0 if none does, all ones if all do).
//
// One step is STEP = 7 ckr edges s0..s6, counted from the edge that sets the trial code (docs/logic.md,
// the search step; ckr edge j comes half a reference period after reference edge j - 1):
//   s0        trial code out, en = 0, sync = 1: the DCO stops and the divider clears at the next
//             reference edge
//   s1        en = 1, sync = 0: the DCO restarts at the next reference edge R, which also releases the
//             divider's count
//   s6        pipra_core registers the sampler's reading of reference edge R + 4 (rd_elq)
//   s0 (next) the decision: rd_elq is valid in the cycle after s6 and is taken at this edge, which is also
//             the next step's s0 (or the end)
// The edge that sees start is step 1's s0; done rises W*7 edges after it, with busy falling and code set
// to the result at that same edge.
//
// Outside a search: after reset en = 0, sync = 1 (the DCO held stopped), code = RESET_CODE; after done
// en = 1, sync = 0 (the DCO runs on from the last restart), code holds the result until the next start.
// start while busy restarts the search from step 1 (its s0 is the edge that sees the new start); a start
// held high for several cycles restarts at each of them, and the search runs from the last.
module search_sar #(
    parameter int           W          = 5,        // bits searched
    parameter logic [W-1:0] RESET_CODE = '0
) (
    input  logic         ckr,
    input  logic         rst_n,
    input  logic         start,       // one-cycle pulse: begin the W-step SAR
    input  logic         rd_elq,      // pipra_core's registered fb sample (1 = fast)
    output logic         busy,        // high from the edge after start until done
    output logic         done,        // one-cycle pulse; code then holds the result until the next start
    output logic [W-1:0] code,        // the trial code during the search, then the result
    output logic         en,
    output logic         sync
);
    // Step timing. The one-shot counts 4N DCO cycles, so the sampler reads fb at the 4th reference edge
    // after the restart (REFS = 4). en rises at s1 (S_EN), the restart is the reference edge half a period
    // later, and the reading of reference edge R + REFS is registered by pipra_core at the ckr edge half a
    // period after it: s(S_EN + REFS + 1) = s6. The decision is taken at the next edge, the next step's s0.
    localparam int REFS  = 4;
    localparam int S_EN  = 1;
    localparam int S_RD  = S_EN + REFS + 1;                 // 6
    localparam int STEP  = S_RD + 1;                        // 7 ckr edges a step
    localparam logic [2:0] S_EN_M1 = 3'(S_EN - 1);          // s value seen at the edge that is s1
    localparam logic [2:0] S_LAST  = 3'(STEP - 1);          // s value seen at the decision edge
    localparam logic [W-1:0] MSB   = {1'b1, {(W - 1){1'b0}}};

    logic [2:0]   s;                                        // the step's edge s0..s6 just taken
    logic [W-1:0] bit_q;                                    // one-hot: the bit on trial

    logic [W-1:0] kept;                                     // the code with this step's bit decided
    assign kept = rd_elq ? code : (code & ~bit_q);

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            s     <= '0;
            bit_q <= '0;
            code  <= RESET_CODE;
            busy  <= 1'b0;
            done  <= 1'b0;
            en    <= 1'b0;
            sync  <= 1'b1;
        end else begin
            done <= 1'b0;
            if (start) begin                                // step 1, s0: the MSB on trial
                s     <= '0;
                bit_q <= MSB;
                code  <= MSB;
                busy  <= 1'b1;
                en    <= 1'b0;
                sync  <= 1'b1;
            end else if (busy) begin
                if (s == S_LAST) begin                      // the decision
                    s <= '0;
                    if (bit_q[0]) begin                     // the LSB decided: the end
                        code  <= kept;
                        bit_q <= '0;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end else begin                          // next step's s0: the next bit on trial
                        code  <= kept | (bit_q >> 1);
                        bit_q <= bit_q >> 1;
                        en    <= 1'b0;
                        sync  <= 1'b1;
                    end
                end else begin
                    s <= s + 3'd1;
                    if (s == S_EN_M1) begin                 // s1: restart on the next reference edge
                        en   <= 1'b1;
                        sync <= 1'b0;
                    end
                end
            end
        end
    end
endmodule
