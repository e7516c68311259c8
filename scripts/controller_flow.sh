#!/usr/bin/env bash
# Trim controller through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

# Work in the given directory or in signoff's
work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
  echo "controller_flow: give a work directory or set SIGNOFF_DIR" >&2
  exit 2
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?controller_flow: FLOW_HOME is not set}"

design_dir=$root/flow/trim_ctrl
flow_args=(
  -C "$FLOW_HOME"
  DESIGN_CONFIG="$design_dir/config.mk"
  WORK_HOME="$work/flow"
  NUM_CORES=2
  OR_SEED=42
)
results=$work/flow/results/ihp-sg13g2/trim_ctrl/base
reports=$work/timing
mkdir -p "$reports"

# Run the flow through routing and its final report
for target in synth floorplan place cts route finish; do
  echo "controller_flow: make $target" >&2
  if ! make "${flow_args[@]}" "$target" >> "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "controller_flow: make $target failed, log in $work/flow.log" >&2
    exit 1
  fi
done

# Extract the routed design at both corners
# Both corners scale the kit's one set of extraction rules, R and C together, by the spread of
# the sign-off extraction on this kit (11% each way).
platform=$FLOW_HOME/platforms/ihp-sg13g2
export FINAL_ODB=$results/6_final.odb
export RCX_RULES=$platform/rcx_patterns.rules
export SLOW_SPEF=$reports/slow.spef
export FAST_SPEF=$reports/fast.spef
rm -f "$reports"/*
for corner in slow fast; do
  echo "controller_flow: extract $corner" >&2
  if [ "$corner" = slow ]; then factor=1.11; else factor=0.89; fi
  if ! RC_FACTOR=$factor SPEF_FILE=$reports/$corner.spef \
      openroad -no_init -no_splash -exit "$design_dir/extract_corner.tcl" > "$reports/extract_$corner.log" 2>&1; then
    tail -n 40 "$reports/extract_$corner.log" >&2
    echo "controller_flow: extraction at $corner failed, log in $reports/extract_$corner.log" >&2
    exit 1
  fi
done

# Time and check the routed design
echo "controller_flow: final timing" >&2
export FLOW_SDC=$design_dir/constraint.sdc
export SLOW_LIBS=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIBS=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TIMING_REPORT=$reports/slack.txt
export PATHS_REPORT=$reports/paths.txt
export CHECK_REPORT=$reports/check_setup.txt
export DRC_REPORT=$reports/drc.txt
if ! openroad -no_init -no_splash -exit "$design_dir/final_timing.tcl" > "$reports/final_timing.log" 2>&1; then
  tail -n 40 "$reports/final_timing.log" >&2
  echo "controller_flow: final timing failed, log in $reports/final_timing.log" >&2
  exit 1
fi

# Read the figures from the router's last report and the check of the final layout
python3 "$root/scripts/flow_figures.py" \
  --drc "$work/flow/reports/ihp-sg13g2/trim_ctrl/base/5_route_drc.rpt" --drc "$DRC_REPORT" \
  --slack "$TIMING_REPORT" --check "$CHECK_REPORT"
