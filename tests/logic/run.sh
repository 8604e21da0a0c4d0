#!/bin/sh
# ============================================================================
# run.sh              the logic's bench and reset test in Icarus
# ============================================================================
#
# Usage: sh tests/logic/run.sh [PARAMETER_FILE]   (from the project's root)
# Prints failures and unknown_outputs; exits non-zero if a compilation or a
# simulation fails or a figure is missing.

set -u

params=${1:-tests/cases/model_typical.params}
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out" || exit 1

for file in model/column_model.sv "$params"; do
  [ -f "$file" ] || { echo "missing $file"; exit 1; }
done

# Compile
iverilog -g2012 -o "$out/column_logic_tb.vvp" -s column_logic_tb \
  tests/logic/column_logic_tb.sv model/column_model.sv rtl/*.sv || exit 1
iverilog -g2012 -o "$out/reset_test.vvp" -s reset_test \
  tests/logic/reset_test.sv rtl/*.sv || exit 1

# Simulate
vvp -n "$out/column_logic_tb.vvp" +model_params="$params" > "$out/column_logic_tb.log" 2>&1
bench=$?
vvp -n "$out/reset_test.vvp" > "$out/reset_test.log" 2>&1
reset=$?

# Logs without their figure lines, then each figure once
status=0
for run in column_logic_tb:$bench:failures reset_test:$reset:unknown_outputs; do
  name=${run%%:*}
  code=${run#*:}; code=${code%%:*}
  figure=${run##*:}
  log="$out/$name.log"
  grep -v "^$figure = " "$log"
  lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$log")
  if [ "$code" -ne 0 ]; then
    echo "$name: simulation failed (exit $code)"
    status=1
  elif [ "$lines" -ne 1 ]; then
    echo "$name: $lines lines of $figure, not one"
    status=1
  fi
done
[ "$status" -eq 0 ] || exit 1
grep -h -e '^failures = ' "$out/column_logic_tb.log"
grep -h -e '^unknown_outputs = ' "$out/reset_test.log"
