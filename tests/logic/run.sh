#!/usr/bin/env bash
# Trim register testbench and reset test
set -euo pipefail
cd "$(dirname "$0")/../.."

# With a netlist argument, the benches run on that netlist and the kit's
# cell models from the stock flow instead of the RTL.
work=${SIGNOFF_DIR:-build/logic}
design=(rtl/trim_reg.sv)
if [ $# -gt 0 ]; then
  design=("$1" "$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v")
  work=$(dirname "$1")/logic
fi
mkdir -p "$work"

# compile both benches
echo "logic: compiling ${design[0]} into $work"
for bench in trim_reg_tb trim_reg_reset_tb; do
  iverilog -g2012 -Wall -s $bench -o "$work/$bench.vvp" "${design[@]}" tests/logic/$bench.sv \
    2>"$work/$bench.compile.log" || { cat "$work/$bench.compile.log" >&2; exit 1; }
done

# run each and keep its log
for bench in trim_reg_tb trim_reg_reset_tb; do
  vvp -n "$work/$bench.vvp" | tee "$work/$bench.log"
done

# a bench that stopped before its figure fails
grep -Eq '^failures = [0-9]+$' "$work/trim_reg_tb.log" \
  || { echo "logic: the testbench printed no failure count" >&2; exit 1; }
grep -Eq '^reset_unknowns = [0-9]+$' "$work/trim_reg_reset_tb.log" \
  || { echo "logic: the reset test printed no unknown count" >&2; exit 1; }
