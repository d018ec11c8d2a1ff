#!/usr/bin/env bash
# Trim logic benches in Icarus: the SAR around the model, and the reset test
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# Print the log to stderr and stop; a bench that can't run must not report a zero.
abort() {
  echo "logic.sh: $1" >&2
  if [ -n "${2:-}" ] && [ -f "$2" ]; then
    tail -n 40 "$2" >&2
  fi
  exit 1
}

# figure NAME LOG: the number of the bench's own "NAME = N" line
figure() {
  local value
  value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1)
  [ -n "$value" ] || abort "no '$1 = N' line in $2" "$2"
  echo "$value"
}

# nominal model parameters
python3 model/model_params.py nominal --design benches/ladder_design.inc \
  --out "$work/nominal_model.params" > "$work/params.log" 2>&1 \
  || abort "model parameters not written" "$work/params.log"

# build
iverilog -g2012 -o "$work/trim_sar_model_tb.vvp" rtl/trim_sar.sv model/skalder_model.sv \
  tests/trim_sar_model_tb.sv > "$work/compile_model_tb.log" 2>&1 \
  || abort "trim_sar_model_tb does not compile" "$work/compile_model_tb.log"
iverilog -g2012 -o "$work/trim_sar_reset_tb.vvp" rtl/trim_sar.sv tests/trim_sar_reset_tb.sv \
  > "$work/compile_reset_tb.log" 2>&1 \
  || abort "trim_sar_reset_tb does not compile" "$work/compile_reset_tb.log"

# run
vvp -n "$work/trim_sar_model_tb.vvp" +model_params="$work/nominal_model.params" \
  > "$work/trim_sar_model_tb.log" 2>&1 \
  || abort "trim_sar_model_tb stopped" "$work/trim_sar_model_tb.log"
vvp -n "$work/trim_sar_reset_tb.vvp" > "$work/trim_sar_reset_tb.log" 2>&1 \
  || abort "trim_sar_reset_tb stopped" "$work/trim_sar_reset_tb.log"

# figures
failures=$(figure failures "$work/trim_sar_model_tb.log")
cases=$(figure cases "$work/trim_sar_model_tb.log")
unknown=$(figure reset_unknown_outputs "$work/trim_sar_reset_tb.log")

echo "failures = $failures"
echo "cases = $cases"
echo "reset_unknown_outputs = $unknown"
