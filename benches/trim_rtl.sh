#!/bin/sh
# Offset-trim logic: self-checking testbench and reset test in Icarus.
set -eu
root=$(pwd)
cd "${SIGNOFF_DIR:-$(mktemp -d)}"
iverilog -g2012 -Wall -o offset_trim_tb.vvp "$root/rtl/offset_trim.sv" "$root/benches/rtl/offset_trim_tb.sv"
vvp -n offset_trim_tb.vvp > offset_trim_tb.log
cat offset_trim_tb.log
# a run that stops before its summary is a failure
grep -q '^unknown_outputs = ' offset_trim_tb.log
