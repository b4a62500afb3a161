#!/usr/bin/env bash
# Compiles the SAR logic for ngspice's d_cosim (Icarus, "ivlng"):
# build/rtl/llatune_cal_cosim.vvp, named in decks as "$ROOT/build/rtl/llatune_cal_cosim.vvp".
# Run from anywhere; paths are taken from the project root.
set -euo pipefail
cd "$(dirname "$0")/.."
command -v iverilog >/dev/null || { echo "cosim_build.sh: iverilog not found" >&2; exit 2; }
mkdir -p build/rtl
iverilog -g2012 -Wall -s llatune_cal_cosim -o build/rtl/llatune_cal_cosim.vvp \
    rtl/llatune_cal.sv rtl/llatune_cal_cosim.sv
[ -s build/rtl/llatune_cal_cosim.vvp ] || { echo "cosim_build.sh: no output" >&2; exit 3; }
echo "built build/rtl/llatune_cal_cosim.vvp"
