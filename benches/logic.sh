#!/usr/bin/env bash
# The logic bench: Verilator lint and a Yosys synthesis of rtl/, pipra_top's ASAP7 cell count, the code and
# sample bus widths against the analog cells of $SIGNOFF_NETLIST, then the benches of rtl/tb/ (Verilator; the
# reset bench on Icarus). Prints PASS or FAIL a check, then `cells = N` and `failures = N`. A build or run
# that does not complete (compile error, crash, timeout, no DONE line or fewer results than announced) counts
# as a failure and makes the script exit non-zero.
# Builds go to $SIGNOFF_DIR/logic under signoff, else build/logic/. Environment: LOGIC_JOBS (threads a build,
# default 2), LOGIC_PAR (benches at once, default 3), LOGIC_TIMEOUT (s a run, default 300), FLOW_HOME (the
# ORFS flow with the ASAP7 libraries, default /opt/orfs/flow).
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
build=${SIGNOFF_DIR:+$SIGNOFF_DIR/logic}
build=${build:-$root/build/logic}
jobs=${LOGIC_JOBS:-2}
tmo=${LOGIC_TIMEOUT:-300}
rtl="$root/rtl"
# the loop datapath (pipra_core and its children), then the rest of the logic that pipra_top wires
core_modules="pd_decode lf lock_det pipra_core"
top_modules="search_sar band_search fine_search ntap_cal gain_cal band_track seq apb pipra_top"
core_sources=""
for m in $core_modules; do core_sources="$core_sources $rtl/$m.sv"; done
sources="$core_sources"
for m in $top_modules; do sources="$sources $rtl/$m.sv"; done

mkdir -p "$build"
failures=0
misses=0
misses_list="$root/tests/cases/logic_misses.txt"
[ -f "$misses_list" ] || { echo "FAIL logic: no $misses_list"; exit 1; }
incomplete=0

result() {   # result OK|FAIL "what"
    if [ "$1" = OK ]; then echo "PASS logic: $2"; else echo "FAIL logic: $2"; failures=$((failures + 1)); fi
}

# 1. Lint each leaf module alone, pipra_core with its children and pipra_top with everything.
for m in pd_decode lf lock_det search_sar ntap_cal band_track seq apb; do
    if verilator --lint-only -Wall --top-module "$m" "$rtl/$m.sv" >"$build/lint_$m.log" 2>&1; then
        result OK "verilator -Wall lint of $m"
    else
        result FAIL "verilator -Wall lint of $m (see $build/lint_$m.log)"
    fi
done
# the modules built on another: the searches on search_sar, gain_cal beside ntap_cal
lint_with() {   # lint_with module source...
    local m=$1; shift
    if verilator --lint-only -Wall --top-module "$m" "$@" >"$build/lint_$m.log" 2>&1; then
        result OK "verilator -Wall lint of $m"
    else
        result FAIL "verilator -Wall lint of $m (see $build/lint_$m.log)"
    fi
}
lint_with band_search "$rtl/search_sar.sv" "$rtl/band_search.sv"
lint_with fine_search "$rtl/search_sar.sv" "$rtl/fine_search.sv"
lint_with gain_cal "$rtl/ntap_cal.sv" "$rtl/gain_cal.sv"
if verilator --lint-only -Wall --top-module pipra_core $core_sources >"$build/lint_pipra_core.log" 2>&1; then
    result OK "verilator -Wall lint of pipra_core"
else
    result FAIL "verilator -Wall lint of pipra_core (see $build/lint_pipra_core.log)"
fi
if verilator --lint-only -Wall --top-module pipra_top $sources >"$build/lint_pipra_top.log" 2>&1; then
    result OK "verilator -Wall lint of pipra_top"
else
    result FAIL "verilator -Wall lint of pipra_top (see $build/lint_pipra_top.log)"
fi

# 2. Yosys: read_slang, no latches, generic synthesis, no problems found (the whole logic).
if command -v yosys >/dev/null 2>&1 &&
   yosys -q -l "$build/yosys.log" -p "read_slang $sources --top pipra_top; hierarchy -check -top pipra_top; \
        proc; select -assert-none t:\$dlatch t:\$sr; synth -top pipra_top; check -assert; stat" \
        >/dev/null 2>&1; then
    result OK "yosys read_slang and synth of pipra_top: no latches, check clean"
else
    result FAIL "yosys read_slang and synth of pipra_top (see $build/yosys.log)"
    incomplete=1
fi

# 2a. Cell count: pipra_top flattened and mapped to the kit's ASAP7 RVT TT cells (flops from SEQ, the rest
# by ABC from SIMPLE, AO, OA, INVBUF), printed as `cells = N` (the architecture's Logic section: 5,000 at
# most). A missing library, a failed synthesis or no count fails.
flow=${FLOW_HOME:-/opt/orfs/flow}
nldm=$flow/platforms/asap7/lib/NLDM
mkdir -p "$build/lib"
cells=""
for l in SEQ:SEQ_RVT_TT_nldm_220123 SIMPLE:SIMPLE_RVT_TT_nldm_211120 AO:AO_RVT_TT_nldm_211120 \
         OA:OA_RVT_TT_nldm_211120 INVBUF:INVBUF_RVT_TT_nldm_220122; do
    f=$nldm/asap7sc7p5t_${l#*:}.lib
    if ! { [ -f "$f" ] && cp "$f" "$build/lib/${l%%:*}.lib"; } &&
       ! { [ -f "$f.gz" ] && gunzip -c "$f.gz" >"$build/lib/${l%%:*}.lib"; }; then
        result FAIL "cell count: library $f(.gz) missing or unreadable"; incomplete=1; cells=none
    fi
done
if [ -z "$cells" ]; then
    lib=$build/lib
    abc_libs="-liberty $lib/SIMPLE.lib -liberty $lib/AO.lib -liberty $lib/OA.lib -liberty $lib/INVBUF.lib"
    rm -f "$build/cells.stat"
    yosys -q -l "$build/cells.log" -p "read_slang $sources --top pipra_top; hierarchy -check -top pipra_top; \
        synth -top pipra_top -flatten; \
        dfflegalize -cell \$_DFF_PN0_ 01 -cell \$_DFF_PN1_ 01 -cell \$_DFF_P_ 01 -cell \$_DFFE_PP_ 01; \
        dfflibmap -liberty $lib/SEQ.lib; abc $abc_libs; opt_clean; \
        tee -q -o $build/cells.stat stat -liberty $lib/SEQ.lib $abc_libs" >/dev/null 2>&1 &&
        cells=$(awk '/Number of cells/ {n=$NF} $NF == "cells" && $1 ~ /^[0-9]+$/ {n=$1} END {print n}' "$build/cells.stat")
    if [[ "$cells" =~ ^[0-9]+$ ]] && [ "$cells" -gt 0 ]; then
        result OK "ASAP7 RVT TT mapping of pipra_top: $cells cells"
    else
        result FAIL "ASAP7 RVT TT mapping of pipra_top: no cell count (see $build/cells.log)"
        incomplete=1; cells=""
    fi
fi

# 2b. Interface: the code and sample buses of pipra_top against the analog cells: the netlist that sign-off
# hands the bench ($SIGNOFF_NETLIST), or outside sign-off (make logic) the cells in analog/: coarse and fine
# as wide as dload's c and f code inputs, tdc as wide as the TDC's thermometer outputs. A missing netlist
# or cell fails.
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    netlists="$SIGNOFF_NETLIST"
else
    netlists="$root/analog/dload.sp $root/analog/tdc.sp"
fi
if ! cat $netlists >/dev/null 2>&1; then
    result FAIL "interface: analog netlist not readable ($netlists)"
    incomplete=1
elif out=$(python3 - "$rtl/pipra_top.sv" $netlists <<'PY'
import re, sys
sv, net = open(sys.argv[1]).read(), "".join(open(f).read() for f in sys.argv[2:])
def ports(cell):
    m = re.search(r"(?im)^\.subckt\s+%s\s+(.*(?:\n\+.*)*)" % cell, net)
    if not m:
        sys.exit(f"no subcircuit {cell} in the netlist")
    return m.group(1).replace("\n+", " ").split()
def width(name):
    m = re.search(r"(?m)^\s*(?:input|output)\s+logic\s*(?:signed\s*)?(?:\[(\d+):0\])?\s*%s\s*[,)]?\s*$" % name, sv)
    if not m:
        sys.exit(f"no port {name} in pipra_top")
    return int(m.group(1)) + 1 if m.group(1) else 1
d, t = ports("dload"), ports("tdc")
pairs = [("coarse", sum(bool(re.fullmatch(r"c\d+", p)) for p in d), "dload c inputs"),
         ("fine", sum(bool(re.fullmatch(r"f\d+", p)) for p in d), "dload f inputs"),
         ("tdc", sum(bool(re.fullmatch(r"t\d+", p)) for p in t), "tdc t outputs")]
bad = [f"{n}[{width(n)}] vs {k} {w}" for n, w, k in pairs if width(n) != w or w == 0]
print("; ".join(f"{n} {width(n)} = {k} {w}" for n, w, k in pairs))
sys.exit("mismatch: " + "; ".join(bad) if bad else 0)
PY
); then
    result OK "interface of pipra_top and the analog cells: $out"
else
    result FAIL "interface of pipra_top and the analog cells: $out"
fi

# 3. The benches of rtl/tb/: Verilator, and Icarus for the reset bench (a second simulator's reading of X).
# Each bench is built and run in the background (LOGIC_PAR at a time, each build on LOGIC_JOBS threads), then
# its results are read in the order of the list.
par=${LOGIC_PAR:-3}
benches=()
start_bench() {   # start_bench tb_name source...: Verilator
    local tb=$1; shift
    launch "$tb" verilator --binary --timing --timescale 1ps/1ps -j "$jobs" --top-module "$tb" \
        -Mdir "$build/$tb/obj" "$@" "$rtl/tb/$tb.sv" -- "$build/$tb/obj/V$tb"
}
start_bench_iv() {   # start_bench_iv tb_name source...: Icarus (iverilog -g2012, vvp)
    local tb=$1; shift
    launch "$tb" iverilog -g2012 -o "$build/$tb/sim.vvp" -s "$tb" "$@" "$rtl/tb/$tb.sv" -- \
        vvp -n "$build/$tb/sim.vvp"
}
launch() {   # launch tb_name build command... -- run command...
    local tb=$1; shift
    local dir="$build/$tb"
    local cmd=()
    while [ "$1" != -- ]; do cmd+=("$1"); shift; done
    shift
    rm -rf "$dir"; mkdir -p "$dir"
    benches+=("$tb")
    while [ "$(jobs -rp | wc -l)" -ge "$par" ]; do wait -n || true; done
    (
        if ! "${cmd[@]}" >"$dir/build.log" 2>&1; then
            echo built-no >"$dir/status"
            exit 0
        fi
        rc=0
        timeout "$tmo" "$@" >"$dir/run.log" 2>&1 || rc=$?
        echo "ran $rc" >"$dir/status"
    ) &
}

listed() {   # listed "text": the text starts with a listed miss
    local m
    while IFS='|' read -r m _; do
        m=${m%"${m##*[! ]}"}
        [ -n "$m" ] && [ "${m:0:1}" != "#" ] && [ "${1#"$m"}" != "$1" ] && return 0
    done < "$misses_list"
    return 1
}

read_bench() {    # read_bench tb_name
    local tb=$1
    local dir="$build/$tb"
    local st rc
    st=$(cat "$dir/status" 2>/dev/null || echo missing)
    if [ "$st" = built-no ] || [ "$st" = missing ]; then
        result FAIL "$tb did not build (see $dir/build.log)"
        incomplete=1
        return
    fi
    rc=${st#ran }
    grep -E '^(PASS|FAIL) ' "$dir/run.log"
    grep -vE '^(PASS|FAIL|DONE|- )' "$dir/run.log" | sed "s/^/  /"
    local npass nfail nann
    npass=$(grep -c '^PASS ' "$dir/run.log")
    nfail=$(grep -c '^FAIL ' "$dir/run.log")
    nann=$(sed -n 's/^DONE checks = \([0-9]*\)$/\1/p' "$dir/run.log")
    # a FAIL that tests/cases/logic_misses.txt lists is a known miss: printed and counted, not a failure
    local line nmiss=0
    while IFS= read -r line; do
        if listed "${line#FAIL }"; then
            echo "MISS (listed in tests/cases/logic_misses.txt) ${line#FAIL }"
            nmiss=$((nmiss + 1))
        fi
    done < <(grep '^FAIL ' "$dir/run.log")
    misses=$((misses + nmiss))
    failures=$((failures + nfail - nmiss))
    if [ "$rc" -ne 0 ] || [ -z "$nann" ] || [ $((npass + nfail)) -ne "${nann:-0}" ]; then
        result FAIL "$tb did not complete (exit $rc, $((npass + nfail)) results of ${nann:-?} announced)"
        incomplete=1
    fi
}

start_bench tb_pd_decode   "$rtl/pd_decode.sv"
start_bench tb_lf          "$rtl/lf.sv"
start_bench tb_lock_det    "$rtl/lock_det.sv"
start_bench tb_pipra_core  $core_sources
start_bench tb_band_search "$rtl/search_sar.sv" "$rtl/band_search.sv"
start_bench tb_fine_search "$rtl/search_sar.sv" "$rtl/fine_search.sv"
start_bench tb_ntap_cal    "$rtl/ntap_cal.sv"
start_bench tb_gain_cal    "$rtl/ntap_cal.sv" "$rtl/gain_cal.sv"
start_bench tb_band_track  "$rtl/band_track.sv"
start_bench tb_seq         "$rtl/seq.sv"
start_bench tb_apb         "$rtl/apb.sv"
start_bench tb_pipra_top   $sources
start_bench_iv tb_reset_iv $sources

# the whole logic around the real-number block models (benches/model/model_tb.sv, +mode=check) at each
# corner's fitted parameters and the slow and cold crossing's (tests/cases, written by benches/fitted_params.py,
# the search step's slip included): reset to lock at N = 10, 12
# and 14; and tt with the DCO's gain scaled out of G's window, which must end in ERROR(CAL) at N = 12.
# One build, then a run a parameter file (the models read it at time 0), each read as a bench of its own.
model_cases="tt:lock ss:lock ff:lock sc:lock tt_gain_lo:cal_error tt_gain_hi:cal_error"
mdir="$build/tb_model"
rm -rf "$mdir"; mkdir -p "$mdir"
for mc in $model_cases; do
    rm -rf "$build/tb_model_${mc%%:*}"; mkdir -p "$build/tb_model_${mc%%:*}"
    benches+=("tb_model_${mc%%:*}")
done
while [ "$(jobs -rp | wc -l)" -ge "$par" ]; do wait -n || true; done
(
    if ! verilator --binary --timing --timescale 1ps/1fs -j "$jobs" -Wno-fatal --top-module model_tb \
            -Mdir "$mdir/obj" -o model_tb "$root"/model/{dco,phsel_tdc,div,analog_top}.sv $sources \
            "$root/benches/model/model_tb.sv" >"$mdir/build.log" 2>&1; then
        for mc in $model_cases; do
            cp "$mdir/build.log" "$build/tb_model_${mc%%:*}/build.log"
            echo built-no >"$build/tb_model_${mc%%:*}/status"
        done
        exit 0
    fi
    for mc in $model_cases; do
        c=${mc%%:*}
        rc=0
        timeout "$tmo" "$mdir/obj/model_tb" +mode=check +expect="${mc#*:}" +case="$c" \
            +params="$root/tests/cases/model_params_$c.txt" >"$build/tb_model_$c/run.log" 2>&1 || rc=$?
        echo "ran $rc" >"$build/tb_model_$c/status"
    done
) &
wait
for tb in "${benches[@]}"; do read_bench "$tb"; done

[ -n "$cells" ] && [ "$cells" != none ] && echo "cells = $cells"
echo "listed_misses = $misses"
echo "failures = $failures"
[ "$incomplete" -eq 0 ]
