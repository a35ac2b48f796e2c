#!/bin/bash
# ==================================================================================================
# run.sh: compile and run one logic bench in Icarus
# ==================================================================================================
set -u

# bench and its figures
bench=${1:-}
case "$bench" in
  ctrl)  figures="ctrl_failures ctrl_reads ctrl_hits ctrl_captures" ;;
  reset) figures="reset_unknown_bits reset_value_errors" ;;
  *)     echo "run.sh: the bench is ctrl or reset, not '$bench'" >&2; exit 2 ;;
esac

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out" || exit 1

# tools
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool is not installed" >&2; exit 1; }
done

# compile
if ! iverilog -g2012 -o "$out/${bench}_tb.vvp" "$root/rtl/gadrix_ctrl.sv" "$root/rtl/tb/${bench}_tb.sv"; then
  echo "run.sh: compilation of the $bench bench failed" >&2
  exit 1
fi

# simulate
vvp -n "$out/${bench}_tb.vvp" > "$out/${bench}_tb.log" 2>&1
status=$?
grep -E '^FAIL|^clk period|^[a-z_]+ = ' "$out/${bench}_tb.log"
if [ "$status" -ne 0 ]; then
  echo "run.sh: vvp exited with $status (log: $out/${bench}_tb.log)" >&2
  exit 1
fi

# every figure once, as a whole number
missing=0
for figure in $figures; do
  if [ "$(grep -cE "^$figure = [0-9]+$" "$out/${bench}_tb.log")" -ne 1 ]; then
    echo "run.sh: figure $figure missing or repeated in $out/${bench}_tb.log" >&2
    missing=1
  fi
done
exit "$missing"
