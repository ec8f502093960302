#!/usr/bin/env bash
# The logic bench: lint (Verilator -Wall) and a Yosys read_slang synthesis of rtl/, then the Verilator
# benches of rtl/tb/ (one a module; pipra_core and pipra_top each in a behavioural loop), and the widths of
# the code and sample buses against the analog cells of $SIGNOFF_NETLIST.
# Each check prints PASS or FAIL; the last line is `failures = N`. A build or run that does not complete
# (compile error, crash, timeout, a missing DONE line or fewer results than the bench announced) counts as
# a failure and makes the script exit non-zero; failed checks alone are reported in the figure.
# Builds go to $SIGNOFF_DIR/logic when run by signoff, else build/logic/ (outside the sources).
# Environment: LOGIC_JOBS (compile threads a bench, default 2), LOGIC_PAR (benches at once, default 3),
# LOGIC_TIMEOUT (s a bench run, default 300).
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

# 3. The Verilator benches.
# Each bench is built and run in the background (LOGIC_PAR at a time, each build on LOGIC_JOBS threads), then
# its results are read in the order of the list.
par=${LOGIC_PAR:-3}
benches=()
start_bench() {   # start_bench tb_name source...
    local tb=$1; shift
    local dir="$build/$tb"
    rm -rf "$dir"; mkdir -p "$dir"
    benches+=("$tb")
    while [ "$(jobs -rp | wc -l)" -ge "$par" ]; do wait -n || true; done
    (
        if ! verilator --binary --timing --timescale 1ps/1ps -j "$jobs" --top-module "$tb" -Mdir "$dir/obj" \
                "$@" "$rtl/tb/$tb.sv" >"$dir/build.log" 2>&1; then
            echo built-no >"$dir/status"
            exit 0
        fi
        rc=0
        timeout "$tmo" "$dir/obj/V$tb" >"$dir/run.log" 2>&1 || rc=$?
        echo "ran $rc" >"$dir/status"
    ) &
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
    failures=$((failures + nfail))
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
wait
for tb in "${benches[@]}"; do read_bench "$tb"; done

echo "failures = $failures"
[ "$incomplete" -eq 0 ]
