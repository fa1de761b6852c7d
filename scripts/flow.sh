#!/usr/bin/env bash
# Stock OpenROAD-flow-scripts flow on tramp_ctrl, then its violations, slacks and area
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

fail() {
  echo "flow: error: $*" >&2
  exit 1
}

# Yosys's abc hangs where TMPDIR is long and TERM is unset.
export TMPDIR=/tmp

# Inputs
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set; it must name the OpenROAD-flow-scripts flow directory"
[ -f "$FLOW_HOME/Makefile" ] && [ -d "$FLOW_HOME/platforms/sky130hd" ] \
  || fail "FLOW_HOME=$FLOW_HOME holds no flow Makefile with the sky130hd platform"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
config=$root/flow/tramp_ctrl/config.mk
for file in "$config" flow/tramp_ctrl/constraint.sdc flow/tramp_ctrl/post_cts.tcl rtl/tramp_ctrl.sv \
  "$PDK_ROOT"/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{ss_100C_1v60,ff_n40C_1v95}.lib; do
  [ -s "$file" ] || fail "$file is missing or empty"
done

work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

# The platform's DRC deck asks KLayout for four threads. We run a copy that differs only in
# the thread count, so that the flow stays on the two threads it is given.
deck=$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc
[ -f "$deck" ] || fail "no DRC deck at $deck"
sed 's/^threads([0-9]*)$/threads(1)/' "$deck" > "$work/sky130hd.lydrc"
[ "$(diff "$deck" "$work/sky130hd.lydrc" | grep -c '^>')" -eq 1 ] \
  || fail "the DRC deck no longer sets its thread count on one line, see $deck"

# Flow
log=$work/flow.log
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 \
  KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" finish drc > "$log" 2>&1; then
  tail -n 20 "$log" >&2
  fail "a flow step failed, see build/flow/flow.log"
fi

# Figures
python3 scripts/flow_figures.py "$work" --corners slow fast
