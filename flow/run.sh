#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# TOOLS
for variable in FLOW_HOME PDK_ROOT; do
  [[ -n ${!variable:-} ]] || { echo "$variable is not set" >&2; exit 1; }
done
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# ENVIRONMENT
# Yosys's abc hangs without a terminal when TMPDIR is long.
export TMPDIR=/tmp
if [[ -z ${HOME:-} || ! -w ${HOME:-} ]]; then
  export HOME=$work/home
  mkdir -p "$HOME"
fi
cores=${NUM_CORES:-$(nproc)}

# FLOW
results=$work/results/sky130hd/cunis_cal/base
reports=$work/reports/sky130hd/cunis_cal/base
logs=$work/logs/sky130hd/cunis_cal/base
rm -rf "$work/results" "$work/reports" "$work/logs" "$work/objects"

# The flow takes under two minutes on two cores. The time-out turns a hung step into a failure.
start=$SECONDS
timeout 30m make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; echo "flow failed, see $work/flow.log" >&2; exit 1; }
echo "flow finished in $((SECONDS - start)) s on $cores cores" >&2

[[ -s $results/6_final.odb ]] || { echo "no $results/6_final.odb" >&2; exit 1; }

# FIGURES
python3 "$root/tools/flow_figures.py" \
  --checks "$reports/6_corner_checks.rpt" \
  --drc "$reports/5_route_drc.rpt" \
  --metrics "$logs/5_2_route.json" \
  --corners slow fast
