#!/usr/bin/env bash
# Runs the llatune_cal self-checking bench, then its reset bench, under Icarus
# Verilog (and both under Verilator when LOGIC_VERILATOR=1). Prints each bench's
# output: the first ends in "failures = N", the second in "reset_failures = N".
# Exits non-zero when a bench can't be compiled or run or when its line is
# missing; the values of N are judged by signoff.
set -euo pipefail
cd "$(dirname "$0")/../.."

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

command -v iverilog >/dev/null || { echo "run.sh: iverilog not found" >&2; exit 2; }
command -v vvp      >/dev/null || { echo "run.sh: vvp not found" >&2; exit 2; }

# icarus BENCH FIGURE: compile and run tests/logic/BENCH.sv, print its log, and
# require exactly one "FIGURE = N" line in it
icarus() {
    local tb=$1 fig=$2 log="$out/$1.log" line
    iverilog -g2012 -Wall -o "$out/$tb.vvp" -s "$tb" rtl/llatune_cal.sv "tests/logic/$tb.sv"
    vvp -n "$out/$tb.vvp" > "$log" 2>&1 || { cat "$log"; echo "run.sh: vvp failed on $tb" >&2; exit 3; }
    cat "$log"
    line=$(grep -E "^$fig = [0-9]+\$" "$log" || true)
    if [ "$(printf '%s\n' "$line" | grep -c . || true)" -ne 1 ]; then
        echo "run.sh: expected exactly one '$fig = N' line from the Icarus run of $tb" >&2
        exit 4
    fi
}

# verilator BENCH FIGURE MDIR: build BENCH under Verilator in $out/MDIR, run it and
# print its "FIGURE = N" line (which must be there)
verilator_run() {
    local tb=$1 fig=$2 mdir="$out/$3" vlog="$out/$1.verilator.log" line
    verilator --binary --build-jobs 1 --timing -Wno-fatal -Wno-lint -Wno-style \
        --top-module "$tb" -Mdir "$mdir" \
        rtl/llatune_cal.sv "tests/logic/$tb.sv" > "$mdir.log" 2>&1 \
        || { cat "$mdir.log"; echo "run.sh: verilator build of $tb failed" >&2; exit 5; }
    "$mdir/V$tb" > "$vlog" 2>&1 || { cat "$vlog"; echo "run.sh: verilator run of $tb failed" >&2; exit 6; }
    line=$(grep -E "^$fig = [0-9]+\$" "$vlog" || true)
    [ -n "$line" ] || { cat "$vlog"; echo "run.sh: no '$fig = N' line from the Verilator run of $tb" >&2; exit 7; }
    echo "verilator: $line"
}

icarus tb_llatune_cal failures
# reset bench: no unknown output from rst_n's first assertion, reset values while low
icarus tb_llatune_cal_reset reset_failures

if [ "${LOGIC_VERILATOR:-0}" = "1" ]; then
    command -v verilator >/dev/null || { echo "run.sh: verilator not found" >&2; exit 2; }
    verilator_run tb_llatune_cal failures verilator
    # the reset bench under a 2-state simulator: no unknowns exist there, so only its reset
    # values, ld and trim results are checked (the bench says so)
    verilator_run tb_llatune_cal_reset reset_failures verilator_reset
fi
