#!/usr/bin/env bash
# flow: the stock ORFS asap7 flow on the loop logic (rtl/pipra_core.sv), synthesis to the routed database,
# GDS and KLayout DRC, in a build folder outside the sources. The DCO code outputs carry the loads of the
# analog cells they drive ($SIGNOFF_NETLIST, measured by flow/loads.py). Prints, as its last lines, figures parsed
# from the flow's final reports:
#   cells, area_um2, power_mw (slow corner), setup_slack_ns (slow), hold_slack_ns (fast), drc_errors
#   flow_min (the bench's own wall clock over the flow and DRC) and each stage's wall minutes from the flow's
#   logs (synth_min, floorplan_min, place_min, cts_min, grt_min, route_min, finish_min, drc_min), so that
#   CI's log shows the flow's share of the CI budget (architecture: flow <= 30 minutes on 4 cores)
# Any failed step or missing figure: the reason on stderr and a non-zero exit.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
BUILD=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
BUILD=${BUILD:-$ROOT/build/flow}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
# four threads on any machine, so that placement and routing do not follow its core count; the other
# cores run the analog benches beside the flow
NUM_CORES=${NUM_CORES:-4}

die() { echo "flow: $*" >&2; exit 1; }

[ -f "$FLOW_HOME/Makefile" ] || die "no ORFS Makefile in FLOW_HOME=$FLOW_HOME"
command -v yosys >/dev/null || die "yosys not on PATH"
command -v openroad >/dev/null || die "openroad not on PATH"
command -v klayout >/dev/null || die "klayout not on PATH"

# Each run starts clean: the bench keeps no results between runs.
rm -rf "$BUILD"
mkdir -p "$BUILD"
BUILD=$(cd "$BUILD" && pwd)

# Post-CTS hook: port budgets follow the tree. Read the SDC again with the tree built (its input and output
# delays then count from the registers' mean clock arrival), then the timing repair the flow skipped.
cat > "$BUILD/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
log_cmd source $::env(PIPRA_SDC)
log_cmd estimate_parasitics -placement
repair_timing_helper
set result [catch { detailed_placement } msg]
if { $result != 0 } {
  error "Detailed placement failed after post-CTS repair: $msg"
}
check_placement -verbose
TCL

# Final-report hook: the worst paths by corner, on the extracted parasitics the final report has read.
cat > "$BUILD/post_final_report.tcl" <<'TCL'
set fields {slew cap input net fanout}
report_checks -path_delay max -scenes slow -format full_clock_expanded -fields $fields \
  > $::env(REPORTS_DIR)/6_setup_slow.rpt
report_checks -path_delay min -scenes fast -format full_clock_expanded -fields $fields \
  > $::env(REPORTS_DIR)/6_hold_fast.rpt
report_worst_slack -max >> $::env(REPORTS_DIR)/6_setup_slow.rpt
report_worst_slack -min >> $::env(REPORTS_DIR)/6_hold_fast.rpt
TCL

# The DCO code outputs' loads, from the analog cells that sign-off hands the bench (flow/loads.py).
export PIPRA_LOADS=$BUILD/loads.sdc
python3 "$ROOT/flow/loads.py" "$PIPRA_LOADS" >&2 || die "the code outputs' loads could not be measured"

MAKE_ARGS=(-C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$BUILD" NUM_CORES="$NUM_CORES")
LOG=$BUILD/flow.log
start=$(date +%s)
echo "flow: ORFS asap7 on pipra_core in $BUILD with NUM_CORES=$NUM_CORES" >&2
# One make for both goals: make weighs each target once, so a source edited while the flow runs cannot send
# the DRC goal back to synthesis (as two makes did: the second one rebuilt the whole flow on the new source).
if ! make "${MAKE_ARGS[@]}" finish drc >"$LOG" 2>&1; then
  tail -30 "$LOG" >&2
  [ -s "$BUILD/results/asap7/pipra_core/base/6_final.gds" ] && die "KLayout DRC failed (log: $LOG)"
  die "the flow failed (log: $LOG)"
fi
flow_s=$(( $(date +%s) - start ))
echo "flow: done in $flow_s s" >&2

REP=$BUILD/reports/asap7/pipra_core/base
LOGS=$BUILD/logs/asap7/pipra_core/base
RES=$BUILD/results/asap7/pipra_core/base
for f in "$RES/6_final.odb" "$RES/6_final.gds"; do
  [ -s "$f" ] || die "missing $f"
done

# Worst slack over the listed path ends ('  X  slack (MET|VIOLATED)'), in ps, as ns.
worst_slack() {
  local file=$1
  [ -s "$file" ] || die "missing report $file"
  grep -q "No paths found" "$file" && die "no constrained paths in $file"
  awk '/slack \((MET|VIOLATED)\)/ { v = $1 + 0; if (!n || v < w) w = v; n++ }
       END { if (!n) exit 1; printf "%.4f\n", w / 1000 }' "$file" \
    || die "no slack line in $file"
}
setup=$(worst_slack "$REP/6_setup_slow.rpt")
hold=$(worst_slack "$REP/6_hold_fast.rpt")

# DRC: the flow's count of KLayout report items (6_drc_count.rpt, from 6_drc.lyrdb).
[ -s "$REP/6_drc.lyrdb" ] || die "missing $REP/6_drc.lyrdb"
[ -s "$REP/6_drc_count.rpt" ] || die "missing $REP/6_drc_count.rpt"
drc=$(tr -d '[:space:]' < "$REP/6_drc_count.rpt")
[[ $drc =~ ^[0-9]+$ ]] || die "unreadable DRC count '$drc' in $REP/6_drc_count.rpt"

# Cells and area: the final report's 'Design area N um^2 U% utilization.' and cell usage total.
FIN=$LOGS/6_report.log
[ -s "$FIN" ] || die "missing $FIN"
area=$(awk '/^Design area/ { a = $3 } END { if (a == "") exit 1; print a }' "$FIN") \
  || die "no 'Design area' line in $FIN"
# Cells: the final cell usage report's Total less its physical-only rows (Fill cell, Tap cell).
cells=$(awk '/^Cell type report/ { in_t = 1; next }
             in_t && /^ *Fill cell/ { phys += $3 } in_t && /^ *Tap cell/ { phys += $3 }
             in_t && /^ *Total/ { n = $2 - phys; in_t = 0 }
             END { if (n == "") exit 1; print n }' "$FIN") \
  || die "no cell usage total in $FIN"

# Power: report_power's Total row (W) for each corner in 6_finish.rpt, as mW; the slow corner's is power_mw.
# It is OpenSTA's default-activity estimate (no switching activity file is given to the flow).
RPT=$REP/6_finish.rpt
[ -s "$RPT" ] || die "missing $RPT"
power_of() {
  awk -v c="$1" '/report_power$/ { in_p = 1 } in_p && /^Corner: / { in_c = ($2 == c) }
                 in_p && in_c && /^Total/ { printf "%.3f\n", $(NF-1) * 1000; exit }' "$RPT"
}
p_slow=$(power_of slow); p_fast=$(power_of fast)

# Wall minutes by stage: the 'Elapsed time: [h:]m:s' line that the flow writes at the end of each step's log,
# summed over the steps of a stage (the log's leading digit; 6_drc is the DRC, the other 6_ steps finish).
stage_min() {
  local f name
  for f in "$LOGS"/*.log; do
    name=$(basename "$f" .log)
    case $name in 1_*) s=synth ;; 2_*) s=floorplan ;; 3_*) s=place ;; 4_*) s=cts ;; 5_1_*) s=grt ;;
                  5_*) s=route ;; 6_drc*) s=drc ;; 6_*) s=finish ;; *) continue ;; esac
    awk -v s="$s" -v f="$name" '/^Elapsed time: / {
        t = $3; sub(/\[.*/, "", t); n = split(t, p, ":"); v = 0
        for (i = 1; i <= n; i++) v = v * 60 + p[i]
        print s, v; found = 1 }
      END { if (!found) print s, "none", f }' "$f"
  done | awk '$2 == "none" { print "flow: no elapsed time in " $3 ".log" > "/dev/stderr"; bad = 1; next }
             { sec[$1] += $2 }
             END { if (bad) exit 1
                   split("synth floorplan place cts grt route finish drc", order, " ")
                   for (i = 1; i <= 8; i++) { if (!(order[i] in sec)) exit 1
                                              printf "%s_min = %.1f\n", order[i], sec[order[i]] / 60 } }'
}
times=$(stage_min) || die "a stage's elapsed time is missing from the flow's logs in $LOGS"

echo "flow_min = $(awk -v s="$flow_s" 'BEGIN { printf "%.1f", s / 60 }')"
echo "$times"
echo "cells = $cells"
echo "area_um2 = $area"
[ -n "$p_slow" ] && echo "power_mw = $p_slow"
[ -n "$p_fast" ] && echo "power_fast_mw = $p_fast"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "drc_errors = $drc"
