#!/bin/sh
# Runs the kit's stock OpenROAD flow on gd_ctrl from RTL to the final report, in build/flow.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# Every run starts from the RTL, so that no stage is taken from an earlier run.
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc hangs where TMPDIR is long. An outer make's job server must not reach the flow.
export TMPDIR=/tmp
export GOALDER_ROOT="$root"
unset MAKEFLAGS MFLAGS MAKELEVEL

start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    > "$work/flow.log" 2>&1; then
  grep -E 'ERROR|Error' "$work/flow.log" | tail -n 5 >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow finished in $(( $(date +%s) - start )) s, see $work/flow.log" >&2
