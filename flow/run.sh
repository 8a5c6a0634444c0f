#!/usr/bin/env bash
# Trim register through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

: "${FLOW_HOME:?FLOW_HOME must point at the stock OpenROAD flow}"
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/orfs}
work=${work:-$root/build/flow}
threads=2

# start empty, so no report of an earlier run can be read
rm -rf "$work"
mkdir -p "$work"

# run every step up to the final report
echo "flow: trim_reg on ihp-sg13g2, $threads threads, work folder $work"
start=$(date +%s)
status=0
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=$threads TMPDIR=/tmp 2>&1) \
  | tee "$work/flow.log" | sed -n -u 's/^Running .*, stage \(.*\)$/flow: step \1/p' \
  || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow failed with status $status" >&2
  exit 1
fi
echo "flow: done in $(($(date +%s) - start)) s"

# The routed netlist builds its update latch from kit cells, not from the
# RTL's behavioural latch, so it must pass the same benches.
netlist=$work/results/ihp-sg13g2/trim_reg/base/6_final.v
if ! tests/logic/run.sh "$netlist" >"$work/netlist_benches.log" 2>&1; then
  tail -n 20 "$work/netlist_benches.log" >&2
  echo "flow: the logic benches did not run on the routed netlist" >&2
  exit 1
fi
netlist_failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$work/netlist_benches.log")
netlist_unknowns=$(sed -n 's/^reset_unknowns = \([0-9]*\)$/\1/p' "$work/netlist_benches.log")
echo "flow: routed netlist on the logic benches, ${netlist_failures:-no} failed checks" \
  "and ${netlist_unknowns:-no} unknown outputs after reset"
if [ "$netlist_failures" != 0 ] || [ "$netlist_unknowns" != 0 ]; then
  echo "flow: the routed netlist fails the logic benches" >&2
  exit 1
fi

# figures from the flow's own reports
python3 -m herlume.flow_report \
  "$work/reports/ihp-sg13g2/trim_reg/base" "$work/logs/ihp-sg13g2/trim_reg/base"
