#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)

# SEQUENCER
case "${1:-}" in
  "")
    config=$root/flow/config.mk
    design=gotsam_sequencer
    folder=flow
    ;;
  neutral)
    config=$root/flow/neutral/config.mk
    design=gotsam_neutral_sequencer
    folder=flow_neutral
    ;;
  *)
    echo "run.sh: unknown sequencer $1, give none or neutral" >&2
    exit 2
    ;;
esac

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/$folder
else
  work=$root/build/$folder
fi
: "${FLOW_HOME:?must name the OpenROAD flow scripts}"

orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 "$@"
}

fail() {
  tail -n 20 "$1" >&2
  echo "run.sh: $2, see $1" >&2
  exit 1
}

# FLOW FROM A CLEAN FOLDER
rm -rf "$work"
mkdir -p "$work"
orfs finish > "$work/flow.log" 2>&1 || fail "$work/flow.log" "the flow failed"

# TIMING AT EACH CORNER
orfs run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_corner_timing \
  > "$work/timing.log" 2>&1 || fail "$work/timing.log" "the corner timing failed"

# FIGURES
reports=$work/reports/sky130hd/$design/base
logs=$work/logs/sky130hd/$design/base
python3 "$root/scripts/flow_report.py" --corners slow fast \
  --timing "$reports/7_corner_timing.rpt" \
  --route-log "$logs/5_2_route.log" --route-drc "$reports/5_route_drc.rpt"
