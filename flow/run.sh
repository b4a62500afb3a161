#!/usr/bin/env bash
# Command bench "flow": llatune_cal (rtl/llatune_cal.sv) through the stock OpenROAD flow on sky130hd,
# from a fresh build each time, then sign-off STA of the routed block. Run from anywhere; it works
# in $SIGNOFF_DIR if set, else build/flow/run. Prints, one a line:
#   drc_violations            detailed router's last count + KLayout DRC (the flow's sky130hd deck)
#   drc_route_violations, drc_klayout_violations   the two parts
#   setup_slack_slow_10mhz_ns hold_slack_fast_10mhz_ns   at 100 ns
#   setup_slack_slow_50mhz_ns hold_slack_fast_50mhz_ns   at 20 ns (the period the flow routed at)
# setup at ss -40 C 1.60 V, hold at ff -40 C 1.95 V, one corner a session, 5 % derates, with the
# flow's SPEF (OpenRCX). Exits non-zero when any step fails or any figure can't be read.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

out="${SIGNOFF_DIR:-build/flow/run}"
mkdir -p "$out"
out=$(cd "$out" && pwd)
work="$out/orfs"

fail() { echo "flow/run.sh: $*" >&2; exit 1; }

for tool in make yosys openroad sta klayout; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME unset or has no Makefile"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT unset"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
slow_lib="$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"
fast_lib="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"
[ -f "$slow_lib" ] && [ -f "$fast_lib" ] || fail "slow or fast Liberty missing under $lib"

# A fresh build every time (CI runs it on a clean clone): nothing of an earlier run is reused.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" FLOW_VARIANT=base)
if ! "${orfs[@]}" finish > "$out/flow.log" 2>&1; then
    tail -40 "$out/flow.log" >&2
    fail "the flow failed (log: $out/flow.log)"
fi

# KLayout DRC of the final GDS with the platform's deck, on one thread (the deck asks for four).
deck="$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc"
[ -f "$deck" ] || fail "$deck not found"
[ "$(grep -c '^threads(4)$' "$deck")" -eq 1 ] || fail "the DRC deck's threads(4) line is not where expected"
sed 's/^threads(4)$/threads(1)/' "$deck" > "$out/sky130hd_1thread.lydrc"
if ! "${orfs[@]}" KLAYOUT_DRC_FILE="$out/sky130hd_1thread.lydrc" drc > "$out/drc.log" 2>&1; then
    tail -40 "$out/drc.log" >&2
    fail "KLayout DRC failed (log: $out/drc.log)"
fi

logs="$work/logs/sky130hd/llatune_cal/base"
reports="$work/reports/sky130hd/llatune_cal/base"
results="$work/results/sky130hd/llatune_cal/base"

# Detailed route: the last iteration's count in the log, and the violations in its report.
route_log="$logs/5_2_route.log"
[ -f "$route_log" ] || fail "$route_log missing"
route_log_n=$(grep -E '^\[INFO DRT-0199\] +Number of violations = [0-9]+\.$' "$route_log" | tail -1 \
    | sed -E 's/.*= ([0-9]+)\.$/\1/')
[ -n "$route_log_n" ] || fail "no 'Number of violations' line in $route_log"
route_rpt="$reports/5_route_drc.rpt"
[ -f "$route_rpt" ] || fail "$route_rpt missing"
route_rpt_n=$(grep -c 'violation type:' "$route_rpt" || true)
[ "$route_rpt_n" -eq "$route_log_n" ] \
    || fail "detailed route: log says $route_log_n violations, report lists $route_rpt_n"

# KLayout: each marker is an <item> of the report database.
lyrdb="$reports/6_drc.lyrdb"
[ -f "$lyrdb" ] && grep -q '<report-database>' "$lyrdb" || fail "$lyrdb missing or not a report database"
grep -q '</report-database>' "$lyrdb" || fail "$lyrdb is truncated"
klayout_n=$(grep -c '<item>' "$lyrdb" || true)

# Sign-off STA: one corner and one period a session.
for f in 6_final.v 6_final.spef; do [ -f "$results/$f" ] || fail "$results/$f missing"; done
sta_run() {  # corner-name liberty period -> prints the two slacks, or fails
    local name=$1 libfile=$2 period=$3 log="$out/sta_$1_$3ns.log"
    if ! STA_LIB="$libfile" STA_NETLIST="$results/6_final.v" STA_SPEF="$results/6_final.spef" \
         STA_PERIOD="$period" STA_REPORT="$out/sta_$1_$3ns.rpt" \
         sta -no_init -no_splash -threads 1 -exit flow/sta.tcl > "$log" 2>&1; then
        cat "$log" >&2
        fail "STA at $name, $period ns failed"
    fi
    grep -qiE '^(Error|\[ERROR)' "$log" && { cat "$log" >&2; fail "STA at $name, $period ns printed an error"; }
    cat "$log"
}
num='-?[0-9]+(\.[0-9]+)?'
pick() {  # figure-name text -> the one value
    local v
    v=$(printf '%s\n' "$2" | grep -E "^$1 = $num\$" | sed -E 's/.* = //')
    [ "$(printf '%s\n' "$v" | grep -c .)" -eq 1 ] || fail "no single '$1 = X' from STA"
    printf '%s' "$v"
}
slow100=$(sta_run slow "$slow_lib" 100)
fast100=$(sta_run fast "$fast_lib" 100)
slow20=$(sta_run slow "$slow_lib" 20)
fast20=$(sta_run fast "$fast_lib" 20)

setup10=$(pick setup_slack_ns "$slow100")
hold10=$(pick hold_slack_ns "$fast100")
setup50=$(pick setup_slack_ns "$slow20")
hold50=$(pick hold_slack_ns "$fast20")

echo "drc_violations = $((route_log_n + klayout_n))"
echo "drc_route_violations = $route_log_n"
echo "drc_klayout_violations = $klayout_n"
echo "setup_slack_slow_10mhz_ns = $setup10"
echo "hold_slack_fast_10mhz_ns = $hold10"
echo "setup_slack_slow_50mhz_ns = $setup50"
echo "hold_slack_fast_50mhz_ns = $hold50"
echo "flow/run.sh: done in $(( $(date +%s) - start )) s; reports under $out" >&2
