#!/bin/sh
# tune_ctrl through the stock flow into WORK, then its worst slack at slow and fast
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: flow/run.sh WORK}
mkdir -p "$work"
work=$(cd "$work" && pwd)
case "$work" in
  "$FLOW_HOME"*|"$root"/flow*) echo "flow/run.sh: $work lies inside the flow or the sources" >&2; exit 2 ;;
esac

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" CAVEL_ROOT="$root" WORK_HOME="$work" \
  NUM_CORES=2 finish > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; exit 1; }

platform=$FLOW_HOME/platforms/ihp-sg13g2/lib
results=$work/results/ihp-sg13g2/tune_ctrl/base
for corner in slow fast; do
  case $corner in
    slow) libs=$platform/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) libs=$platform/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  SLACK_CORNER=$corner SLACK_LIBS=$libs RESULTS=$results \
    openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 \
    || { tail -n 30 "$work/slack_$corner.log" >&2; exit 1; }
done
