#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_reset.sh  Icarus reset test of the lane logic
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=${1:-build/logic}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Compile
iverilog -g2012 -s reset_tb -o "$out/reset_tb.vvp" \
    "$root/tests/logic/reset_tb.sv" "$root"/rtl/*.sv

# Run
vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log"
line=$(grep -E '^unknown_outputs = [0-9]+$' "$out/reset_tb.log" || true)
if [[ -z $line ]]; then
    echo "run_reset.sh: no unknown_outputs line in $out/reset_tb.log" >&2
    exit 1
fi
echo "$line"
