#!/usr/bin/env bash
# sequencer through the stock OpenROAD flow (ihp-sg13g2), then sign-off STA at its slow and fast Liberty
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}"
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

rm -rf "$work"
mkdir -p "$work"

# synthesis to the routed, filled GDS
start=$SECONDS
if ! "${orfs[@]}" > "$work/make.log" 2>&1; then
  tail -n 30 "$work/make.log" >&2
  echo "run.sh: the flow failed, see $work/make.log" >&2
  exit 1
fi
echo "run.sh: flow took $((SECONDS - start)) s" >&2

# each corner alone, with the Liberty the flow repaired against
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  libs=$("${orfs[@]}" --no-print-directory -s "print-$variable" | sed -n "s/^$variable: *//p")
  if [[ -z $libs ]]; then
    echo "run.sh: the platform names no $variable" >&2
    exit 1
  fi
  if ! LIB_FILES=$libs RESULTS_DIR=$results SDC_FILE=$root/flow/constraint.sdc \
      openroad -no_init -threads 1 -exit "$root/flow/sta.tcl" > "$work/sta_$corner.rpt" 2>&1; then
    tail -n 20 "$work/sta_$corner.rpt" >&2
    echo "run.sh: sign-off STA failed at the $corner corner" >&2
    exit 1
  fi
done

python3 "$root/flow/figures.py" \
  --route-log "$logs/5_2_route.log" --route-report "$reports/5_route_drc.rpt" \
  --slow "$work/sta_slow.rpt" --fast "$work/sta_fast.rpt"
