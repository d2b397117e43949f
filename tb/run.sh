#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

for tool in iverilog vvp python3 timeout; do
  command -v "$tool" >/dev/null || { echo "tb/run.sh: missing tool: $tool" >&2; exit 1; }
done

sources=(model/cunis_filter.sv rtl/cunis_cal.sv)

simulate() {
  local bench=$1
  rm -f "$out/$bench.vvp" "$out/$bench.log"
  if ! iverilog -g2012 -o "$out/$bench.vvp" "tb/$bench.sv" "${sources[@]}" 2> "$out/$bench.compile.log"; then
    cat "$out/$bench.compile.log" >&2
    echo "tb/run.sh: $bench does not compile" >&2
    return 1
  fi
  # The benches take seconds, so five minutes means a hang.
  if ! timeout 300 vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1; then
    tail -n 20 "$out/$bench.log" >&2
    echo "tb/run.sh: $bench did not run to its end" >&2
    return 1
  fi
  grep -E '^(case |sweep: |slowest |search: |trim_load: )' "$out/$bench.log" || true
}

simulate cunis_cal_tb
simulate cunis_cal_reset_tb

python3 tools/logic_result.py logic.failures "$out/cunis_cal_tb.log"
python3 tools/logic_result.py logic.unknowns "$out/cunis_cal_reset_tb.log"
