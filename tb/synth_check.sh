#!/usr/bin/env bash
# Generic synthesis check of the lane logic
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
rtl="${1:-$here/../rtl}"
log="$(mktemp)"
trap 'rm -f "$log" "$log.times"' EXIT

# find the tool and sources
command -v yosys >/dev/null || { echo "synth_check: cannot run: yosys is not on PATH"; exit 2; }
[ -f "$rtl/rx_logic.sv" ] || { echo "synth_check: cannot run: no rx_logic.sv in $rtl"; exit 2; }
sources=$(ls "$rtl"/*.sv)
echo "synth_check: reading $(echo "$sources" | wc -l) sources from $rtl"

# synthesise to generic gates and check the netlist
start=$(date +%s)
echo "synth_check: running yosys"
if ! yosys -l "$log" -q -p "read_slang $(echo $sources) --top rx_logic; synth -top rx_logic; check -assert; stat" >/dev/null 2>&1; then
    grep -E -i "error" "$log" | head -20 || true
    echo "synth_check: yosys failed"
    exit 1
fi

# read the figures
# The last statistics block of the log is the final netlist.
cells=$(awk '/=== rx_logic ===/ {count = ""} $2 == "cells" {count = $1} END {print count}' "$log")
flops=$(awk '/=== rx_logic ===/ {sum = 0} $2 ~ /^\$_(S?DFF|DFFE)/ {sum += $1} END {print sum + 0}' "$log")
warnings=$(grep -c -E "^Warning:" "$log" || true)
[ -n "$cells" ] || { echo "synth_check: cannot run: no cell count in the log"; exit 2; }
echo "synth_check: yosys took $(( $(date +%s) - start )) s of wall time"
times > "$log.times"
cpu=$(awk 'NR == 2 {split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.2f", 60 * u[1] + u[2] + 60 * s[1] + s[2]}' "$log.times")
grep -E "^Warning:" "$log" || true
echo "synth_warnings = $warnings"
echo "synth_flops = $flops"
echo "cpu_seconds = $cpu"
echo "synth_cells = $cells"
