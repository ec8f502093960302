// fine_search: the 6-step successive-approximation search of the fine code in the chosen band (DR-3).
//
// The same comparator as band_search: each step restarts the DCO on a reference edge (en), the divider in
// one-shot mode (os = 1) counts 4N DCO cycles after it and holds fb high, and the sampler reads fb at the
// 4th reference edge after the restart: rd_elq = 1 (fast) says that 4N DCO periods plus the ring's start
// latency took less than four reference periods, i.e. f(coarse, fine) is at or above N*f_ref.
//
// Polarity: a larger fine code is more load and a lower frequency. The SAR goes from the MSB: trial =
// result | bit, and the bit is kept when the trial reads fast. It ends at the largest fine code that reads
// fast (within one LSB above the target frequency, less the start latency's bias), 0 if none does and 63
// if all do: seq turns 0 or 63 into ERROR(RANGE).
//
// The step (7 ckr edges: the trial code out and the DCO stopped, its restart on a reference edge, the reading
// of the 4th reference edge after it) and the SAR are search_sar's (rtl/search_sar.sv, docs/logic.md).
// The edge that sees start is step 1's s0; done rises 6*7 = 42 edges after it, with busy falling and
// fine_code set to the result at that same edge.
//
// The fine code reaches the DCO through the loop filter: seq presets the integrator with fine_code (preset
// held through FINE, u_preset = fine_code.0), so the fine register takes each trial at s1, before the
// restart at the reference edge that follows s1.
//
// Outside a search: after reset en = 0, sync = 1, os = 1 (the DCO held stopped), fine_code = 32; after
// done en = 1, sync = 0, os = 1 (the DCO runs on from the last restart; seq takes os and sync over after
// FINE), fine_code holds the result until the next start. start while busy restarts the search from step 1
// (its s0 is the edge that sees the new start); a start held high for several cycles restarts at each of
// them, and the search runs from the last.
module fine_search (
    input  logic       ckr,
    input  logic       rst_n,
    input  logic       start,       // one-cycle pulse from seq: begin the 6-step SAR
    input  logic       rd_elq,      // pipra_core's registered fb sample (1 = fast)
    output logic       busy,        // high from the edge after start until done
    output logic       done,        // one-cycle pulse; fine_code then holds the result until the next start
    output logic [5:0] fine_code,   // the trial code during the search, then the result
    output logic       en,
    output logic       sync,
    output logic       os
);
    // The step and the SAR are search_sar's (6 bits, from code 32 after reset).
    search_sar #(.W(6), .RESET_CODE(6'd32)) u_sar (
        .ckr, .rst_n, .start, .rd_elq, .busy, .done, .code(fine_code), .en, .sync
    );

    assign os = 1'b1;                                       // one-shot divider throughout and after
endmodule
