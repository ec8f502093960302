// band_search: the 5-step successive-approximation search of the coarse band (DR-1, DR-2, S-6).
//
// Each step tries one coarse code with the fine code held at FINE_HOLD = 11 and reads the early/late
// sampler once. The DCO restarts on a reference edge (en), the divider in one-shot mode (os = 1) counts 4N
// DCO cycles after that edge and then holds fb high, and the sampler reads fb at the 4th reference edge
// after the restart: rd_elq = 1 (fast) says that 4N DCO periods plus the ring's start latency took less
// than four reference periods, i.e. f(coarse, 11) is at or above N*f_ref.
//
// Polarity: a larger code is more load and a lower frequency. The SAR goes from the MSB: trial = result |
// bit, and the bit is kept when the trial reads fast (the answer is then at or above the trial). It ends at
// the largest coarse code whose fine-11 frequency still reads fast (0 if none does, 31 if all do), so the
// wanted fine code of the chosen band lies above 11 by less than one band step (S-6 in this polarity).
//
// The step (7 ckr edges: the trial code out and the DCO stopped, its restart on a reference edge, the reading
// of the 4th reference edge after it) and the SAR are search_sar's (rtl/search_sar.sv, docs/logic.md).
// The edge that sees start is step 1's s0; done rises 5*7 = 35 edges after it, with busy falling and
// coarse set to the result at that same edge.
//
// Outside a search: after reset en = 0, sync = 1, os = 1 (the DCO held stopped), coarse = 0; after done
// en = 1, sync = 0, os = 1 (the DCO runs on from the last restart; seq takes os and sync over after FINE),
// coarse holds the result until the next start. fine_code is FINE_HOLD always: seq presets the loop
// filter's integrator with it during BAND, so the fine register holds it from the edge after BAND begins.
// start while busy restarts the search from step 1 (its s0 is the edge that sees the new start); a start
// held high for several cycles restarts at each of them, and the search runs from the last.
module band_search (
    input  logic       ckr,
    input  logic       rst_n,
    input  logic       start,       // one-cycle pulse from seq: begin the 5-step SAR
    input  logic       rd_elq,      // pipra_core's registered fb sample (1 = fast)
    output logic       busy,        // high from the edge after start until done
    output logic       done,        // one-cycle pulse; coarse then holds the result until the next start
    output logic [4:0] coarse,      // the trial code during the search, then the result
    output logic [5:0] fine_code,   // the fine code to hold (11) during BAND (seq presets the integrator)
    output logic       en,
    output logic       sync,
    output logic       os
);
    // S-6: near the fine range's fast end, so that the wanted code of the chosen band lies in 11 .. 11 + one
    // band step, with room below for the fine search's latency bias and CAL's -8 ramp.
    localparam logic [5:0] FINE_HOLD = 6'd11;

    // The step and the SAR are search_sar's (5 bits, from band 0 after reset).
    search_sar #(.W(5), .RESET_CODE(5'd0)) u_sar (
        .ckr, .rst_n, .start, .rd_elq, .busy, .done, .code(coarse), .en, .sync
    );

    assign fine_code = FINE_HOLD;
    assign os        = 1'b1;                                // one-shot divider throughout and after
endmodule
