# pipra_core: constraints of the loop logic for the asap7 flow, in ps and fF (the asap7 libraries' units).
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

# sec, tdc: the sampler and TDC capture them at the REFERENCE rising edge, half a period before the ckr
# rising edge that reads them, and they settle 400 ps later (sampler clock-to-q plus the TDC's 16 steps at
# ss). At 40 % reference duty (worst case) the ckr edge comes 1.6 ns after the reference edge, so counted
# from the previous ckr edge they arrive at period - 1600 + 400 = 2800 ps, which leaves the decode, PI and
# sigma-delta path into the fine register 1.2 ns. Not eased if it fails: that is the setup figure.
set analog [get_ports {sec[*] tdc[*]}]
set_input_delay {*}$outside -max [expr {$clk_period - 1600 + 400}] $analog
# They change next at the following reference rising edge, at least 1.6 ns after the ckr edge that captured
# them (60 % duty), and no earlier than that edge itself (no credit taken for the analog delay): hold budget.
set_input_delay {*}$outside -min 1600 $analog

# Quasi-static register values from the (later) APB block: 20 % of the period. rst_n is asynchronous
# (asserted from the APB clock domain, released through a ckr synchroniser in a later issue); a plain
# input delay stands for it for now, which times its recovery and removal against ckr.
set quasi_static [get_ports {ntap[*] kp[*] ki[*] coarse_in[*] u_preset[*] preset freeze nsel_in[*] rst_n}]
set_input_delay {*}$outside [expr {$clk_period * $clk_io_pct}] $quasi_static

# Outputs to the DCO, the phase selector and the status registers: 20 % of the period.
set_output_delay {*}$outside [expr {$clk_period * $clk_io_pct}] [all_outputs]
