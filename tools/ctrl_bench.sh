#!/usr/bin/env bash
# Controller bench: compiles and runs the reset test and the bench around the model under Icarus.
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/ctrl}
params=${GOALDER_PARAMS:-$root/model/params/ss_cold.params}
mkdir -p "$out"
status=0

# run NAME FIGURE SOURCES... compiles the sources, runs them and passes on their lines.
run() {
  local name=$1 figure=$2
  shift 2
  if ! iverilog -g2012 -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log"
    echo "$name: compilation failed"
    status=1
    return
  fi
  if ! vvp -n "$out/$name.vvp" "+goalder_params=$params" > "$out/$name.log" 2>&1; then
    status=1
  fi
  cat "$out/$name.log"
  # Icarus reports some run-time faults and carries on with exit status 0
  if grep -Eq "VVP ERROR|^FATAL|^ERROR|^Error" "$out/$name.log"; then
    echo "$name: the run reported an error"
    status=1
  fi
  if ! grep -Eq "^$figure = [0-9]+$" "$out/$name.log"; then
    echo "$name: no $figure line"
    status=1
  fi
}

run ctrl_reset reset_unknowns "$root/benches/ctrl_reset_tb.sv" "$root/rtl/gd_ctrl.sv"
run ctrl_tb failures "$root/benches/ctrl_tb.sv" "$root/rtl/gd_ctrl.sv" "$root/model/goalder_model.sv"
exit $status
