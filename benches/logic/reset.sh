#!/bin/sh
set -eu

folder="${SIGNOFF_DIR:-build/logic_reset}"
mkdir -p "$folder"

iverilog -g2012 -o "$folder/reset.vvp" -s lahfwd_reset_tb -c rtl/sources.f benches/logic/reset_tb.sv
vvp -n "$folder/reset.vvp" | tee "$folder/reset.log"
grep -q '^unknown_outputs = [0-9]' "$folder/reset.log"
