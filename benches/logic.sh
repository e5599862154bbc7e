#!/usr/bin/env bash
# Murdac logic bench
set -euo pipefail

folder="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$folder"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done

# Print one figure of a log, and fail unless it is there exactly once
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+\$" "$log" || true)
  if [ -z "$lines" ] || [ "$(printf '%s\n' "$lines" | wc -l)" -ne 1 ]; then
    echo "error: $log does not give $name exactly once" >&2
    exit 1
  fi
  printf '%s\n' "$lines"
}

# Compile both benches
echo "logic: compiling into $folder"
iverilog -g2012 -Wall -Wno-timescale -I model -o "$folder/logic_tb.vvp" \
  benches/logic_tb.sv model/murdac_shaper.sv rtl/murdac_select.sv
iverilog -g2012 -Wall -o "$folder/logic_reset_tb.vvp" \
  benches/logic_reset_tb.sv rtl/murdac_select.sv

# Run the self-checking bench and the reset test
for bench in logic_tb logic_reset_tb; do
  echo "logic: running $bench"
  status=0
  timeout 600 vvp -n "$folder/$bench.vvp" >"$folder/$bench.log" 2>&1 || status=$?
  grep -E "^$bench: |FATAL|ERROR" "$folder/$bench.log" || true
  if [ "$status" -ne 0 ]; then
    echo "error: vvp $bench exited with $status" >&2
    exit 1
  fi
done

figure mismatches "$folder/logic_tb.log"
figure balance_violations "$folder/logic_tb.log"
figure unknown_outputs "$folder/logic_reset_tb.log"
