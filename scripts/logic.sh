#!/usr/bin/env bash
set -euo pipefail

folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"

for bench in cal_sar_tb cal_sar_reset_tb; do
  iverilog -g2012 -Wall -o "$folder/$bench.vvp" "tb/$bench.sv" rtl/cal_sar.sv
  vvp -n "$folder/$bench.vvp" | tee "$folder/$bench.log"
done

# a bench cut short prints no figure, which must fail the run rather than read as zero
for figure in cal_sar_tb:failures cal_sar_reset_tb:reset_unknowns; do
  if ! grep -q "^${figure#*:} = [0-9][0-9]*$" "$folder/${figure%%:*}.log"; then
    echo "logic: ${figure%%:*} printed no ${figure#*:} figure" >&2
    exit 1
  fi
done
