#!/usr/bin/env bash
# Controller testbench in Icarus
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out="$root/build/tests/ctrl"

for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "missing tool: $tool"
        exit 2
    fi
done
for file in "$root/rtl/tramp_ctrl.sv" "$here/tramp_ctrl_tb.sv"; do
    if [ ! -f "$file" ]; then
        echo "missing file: $file"
        exit 2
    fi
done

mkdir -p "$out"
if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/tramp_ctrl_tb.vvp" -s tramp_ctrl_tb \
        "$root/rtl/tramp_ctrl.sv" "$here/tramp_ctrl_tb.sv"; then
    echo "compile failed"
    exit 1
fi

vvp -n "$out/tramp_ctrl_tb.vvp" | tee "$out/tramp_ctrl_tb.log"

# The last summary line decides, so a crash before it fails too.
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/tramp_ctrl_tb.log" | tail -n 1)
if [ -z "$summary" ]; then
    echo "no summary line"
    exit 1
fi
failures=$(echo "$summary" | sed -E 's/.* ([0-9]+) failed$/\1/')
[ "$failures" -eq 0 ]
