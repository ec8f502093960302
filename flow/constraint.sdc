# pipra_core: constraints of the loop datapath for the asap7 flow, in ps and fF (the asap7 libraries' units).
# Read by the flow at synthesis and again after the clock tree (flow/run.sh's post-CTS hook), so that the
# port budgets count from the registers' mean clock arrival once the tree is built.
current_design pipra_core
source /opt/signoff/sdc.tcl

# ckr: the buffered reference inverted, 250 MHz. The first 'set clk_period' also sets ABC's target.
set clk_period 4000
set clk_io_pct 0.2
create_clock -name ckr -period $clk_period [get_ports ckr]
set_clock_uncertainty 50 [get_clocks ckr]

# Drive: every input, the clock too, from a BUFx2; load: 1 fF on every output.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 1 [all_outputs]
# The DCO code outputs drive eight dload cells each: their loads come from the analog netlist
# (flow/loads.py, run by flow/run.sh, which exports the file's name). Without it the flow stops.
if {![info exists ::env(PIPRA_LOADS)] || ![file readable $::env(PIPRA_LOADS)]} {
  error "PIPRA_LOADS is not set or not readable: flow/run.sh writes the code outputs' loads"
}
source $::env(PIPRA_LOADS)

# '-clock ckr' before the tree; '-clock ckr -reference_pin <register nearest the mean arrival>' after it.
set outside [at_mean_arrival ckr]

# sec, tdc, elq: the samplers, the TDC and the early/late sampler capture them at the REFERENCE rising edge,
# half a period before the ckr rising edge that reads them, and they settle 400 ps later (sampler clock-to-q
# plus the TDC's 16 steps at ss). At 40 % reference duty (worst case) the ckr edge comes 1.6 ns after the
# reference edge, so counted from the previous ckr edge they arrive at period - 1600 + 400 = 2800 ps: 1.2 ns
# before the input register of pipra_core (R-2, S-2). The decode, the PI filter and the sigma-delta run from
# that register to the fine register in one whole period (docs/logic.md), so the path that decides the loop's
# latency is register to register and the setup figure covers it. Not eased if it fails.
set analog [get_ports {sec[*] tdc[*] elq}]
set_input_delay {*}$outside -max [expr {$clk_period - 1600 + 400}] $analog
# They change next at the following reference rising edge, at least 1.6 ns after the ckr edge that captured
# them (60 % duty), and no earlier than that edge itself (no credit taken for the analog delay): hold budget.
set_input_delay {*}$outside -min 1600 $analog

# The sequencer's registers in the same ckr domain (pipra_top): 20 % of the period. rst_n is the loop reset,
# asserted asynchronously and released through a ckr synchroniser (apb): its input delay times its recovery
# and removal against ckr.
set from_seq [get_ports {ntap[*] kp[*] ki[*] u_preset[*] preset hold u_offset[*] acc_step acc_delta[*] ld_en rst_n}]
set_input_delay {*}$outside [expr {$clk_period * $clk_io_pct}] $from_seq

# Outputs to the DCO, the sequencer and the calibration: 20 % of the period.
set_output_delay {*}$outside [expr {$clk_period * $clk_io_pct}] [all_outputs]
