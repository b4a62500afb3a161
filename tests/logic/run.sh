#!/usr/bin/env bash
# Runs the llatune_cal self-checking bench under Icarus Verilog (and Verilator
# when LOGIC_VERILATOR=1). Prints the bench's output, which ends in
# "failures = N". Exits non-zero when the bench can't be compiled or run or when
# that line is missing; the value of N is judged by signoff.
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

if [ "${LOGIC_VERILATOR:-0}" = "1" ]; then
    command -v verilator >/dev/null || { echo "run.sh: verilator not found" >&2; exit 2; }
    verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style \
        --top-module tb_llatune_cal -Mdir "$out/verilator" \
        rtl/llatune_cal.sv tests/logic/tb_llatune_cal.sv > "$out/verilator.log" 2>&1 \
        || { cat "$out/verilator.log"; echo "run.sh: verilator build failed" >&2; exit 5; }
    vlog="$out/tb_llatune_cal.verilator.log"
    "$out/verilator/Vtb_llatune_cal" > "$vlog" 2>&1 || { cat "$vlog"; echo "run.sh: verilator run failed" >&2; exit 6; }
    vline=$(grep -E '^failures = [0-9]+$' "$vlog" || true)
    [ -n "$vline" ] || { cat "$vlog"; echo "run.sh: no 'failures = N' line from the Verilator run" >&2; exit 7; }
    echo "verilator: $vline"
fi
