#!/bin/sh
# Calibration logic testbench in Icarus, from this working tree

set -eu

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

iverilog -g2012 -s gyrelle_cal_tb -o "$out/gyrelle_cal_tb.vvp" \
  benches/gyrelle_cal_tb.sv benches/gyrelle_cal_plant.sv rtl/gyrelle_cal.sv

# A bench that stops at its clock limit exits non-zero from $fatal and prints no failures line.
status=0
vvp -n "$out/gyrelle_cal_tb.vvp" > "$out/logic.log" || status=$?
cat "$out/logic.log"
if [ "$status" -ne 0 ]; then
  echo "vvp exited with status $status" >&2
  exit 1
fi
if ! grep -Eq '^failures = [0-9]+$' "$out/logic.log"; then
  echo "no failures line in the bench output" >&2
  exit 1
fi
