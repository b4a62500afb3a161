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

iverilog -g2012 -Wall -o "$out/tb_llatune_cal.vvp" \
    -s tb_llatune_cal rtl/llatune_cal.sv tests/logic/tb_llatune_cal.sv

log="$out/tb_llatune_cal.log"
vvp -n "$out/tb_llatune_cal.vvp" > "$log" 2>&1 || { cat "$log"; echo "run.sh: vvp failed" >&2; exit 3; }
cat "$log"

line=$(grep -E '^failures = [0-9]+$' "$log" || true)
if [ "$(printf '%s\n' "$line" | grep -c . || true)" -ne 1 ]; then
    echo "run.sh: expected exactly one 'failures = N' line from the Icarus run" >&2
    exit 4
fi

# reset bench: no unknown output from rst_n's first assertion, reset values while low
iverilog -g2012 -Wall -o "$out/tb_llatune_cal_reset.vvp" \
    -s tb_llatune_cal_reset rtl/llatune_cal.sv tests/logic/tb_llatune_cal_reset.sv

rlog="$out/tb_llatune_cal_reset.log"
vvp -n "$out/tb_llatune_cal_reset.vvp" > "$rlog" 2>&1 || { cat "$rlog"; echo "run.sh: vvp failed on the reset bench" >&2; exit 3; }
cat "$rlog"

rline=$(grep -E '^reset_failures = [0-9]+$' "$rlog" || true)
if [ "$(printf '%s\n' "$rline" | grep -c . || true)" -ne 1 ]; then
    echo "run.sh: expected exactly one 'reset_failures = N' line from the Icarus run" >&2
    exit 4
fi

if [ "${LOGIC_VERILATOR:-0}" = "1" ]; then
    command -v verilator >/dev/null || { echo "run.sh: verilator not found" >&2; exit 2; }
    verilator --binary --build-jobs 1 --timing -Wno-fatal -Wno-lint -Wno-style \
        --top-module tb_llatune_cal -Mdir "$out/verilator" \
        rtl/llatune_cal.sv tests/logic/tb_llatune_cal.sv > "$out/verilator.log" 2>&1 \
        || { cat "$out/verilator.log"; echo "run.sh: verilator build failed" >&2; exit 5; }
    vlog="$out/tb_llatune_cal.verilator.log"
    "$out/verilator/Vtb_llatune_cal" > "$vlog" 2>&1 || { cat "$vlog"; echo "run.sh: verilator run failed" >&2; exit 6; }
    vline=$(grep -E '^failures = [0-9]+$' "$vlog" || true)
    [ -n "$vline" ] || { cat "$vlog"; echo "run.sh: no 'failures = N' line from the Verilator run" >&2; exit 7; }
    echo "verilator: $vline"

    # the reset bench under a 2-state simulator: no unknowns exist there, so only its reset
    # values, ld and trim results are checked (the bench says so)
    verilator --binary --build-jobs 1 --timing -Wno-fatal -Wno-lint -Wno-style \
        --top-module tb_llatune_cal_reset -Mdir "$out/verilator_reset" \
        rtl/llatune_cal.sv tests/logic/tb_llatune_cal_reset.sv > "$out/verilator_reset.log" 2>&1 \
        || { cat "$out/verilator_reset.log"; echo "run.sh: verilator build of the reset bench failed" >&2; exit 5; }
    vrlog="$out/tb_llatune_cal_reset.verilator.log"
    "$out/verilator_reset/Vtb_llatune_cal_reset" > "$vrlog" 2>&1 || { cat "$vrlog"; echo "run.sh: verilator run of the reset bench failed" >&2; exit 6; }
    vrline=$(grep -E '^reset_failures = [0-9]+$' "$vrlog" || true)
    [ -n "$vrline" ] || { cat "$vrlog"; echo "run.sh: no 'reset_failures = N' line from the Verilator run" >&2; exit 7; }
    echo "verilator: $vrline"
fi
