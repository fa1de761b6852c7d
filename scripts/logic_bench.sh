#!/usr/bin/env bash
# Controller bench around the I and Q channels' real-number models, with the reset test, in Icarus
set -uo pipefail
cd "$(dirname "$0")/.."
root=$PWD

fail() {
  echo "logic: error: $*" >&2
  exit 1
}

# Inputs
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
params=$root/tests/cases/tramp_model_tt.params
for file in rtl/tramp_ctrl.sv rtl/tramp_model.sv benches/tramp_system_iq.sv benches/logic_tb.sv "$params"; do
  [ -s "$file" ] || fail "$file is missing or empty"
done

work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
log=$work/logic_tb.log
rm -f "$work/logic_tb.vvp" "$log"

# Build
if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/logic_tb.vvp" -s logic_tb \
  rtl/tramp_ctrl.sv rtl/tramp_model.sv benches/tramp_system_iq.sv benches/logic_tb.sv > "$work/compile.log" 2>&1; then
  cat "$work/compile.log" >&2
  fail "the bench did not compile, see $work/compile.log"
fi

# Run
vvp -n "$work/logic_tb.vvp" "+tramp_params=$params" > "$log" 2>&1
status=$?
cat "$log"
[ "$status" -eq 0 ] || fail "the simulation exited with status $status, see $log"

# The summary line must be the bench's last word, and its failure count must match the FAIL lines.
summary=$(grep -E '^summary: [0-9]+ checks, [0-9]+ failed, [0-9]+ reset unknowns$' "$log" | tail -n 1)
[ -n "$summary" ] || fail "the simulation ended without its summary line, see $log"
read -r checks failures unknowns < <(echo "$summary" | sed -E 's/^summary: ([0-9]+) checks, ([0-9]+) failed, ([0-9]+) reset unknowns$/\1 \2 \3/')
listed=$(grep -c '^FAIL ' "$log")
[ "$listed" -eq "$failures" ] || fail "the summary counts $failures failures but the log lists $listed"
[ "$checks" -gt 0 ] || fail "the bench ran no checks"

# Figures
echo "checks = $checks"
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
