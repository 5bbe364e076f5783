#!/usr/bin/env bash
# SISAL control logic through the stock OpenROAD flow for asap7, then timing at each corner
set -euo pipefail
: "${FLOW_HOME:?the OpenROAD flow scripts are not set up (FLOW_HOME)}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
cores=$(nproc)
(( cores > 2 )) && cores=2

export SISAL_ROOT=$root
export TMPDIR=/tmp
flow=(make -f "$FLOW_HOME/Makefile" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES="$cores")

# synthesis to the final layout; the stock make lvs fails as installed, so the flow stops here
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi
results=$work/results/asap7/sisal_logic/base
reports=$work/reports/asap7/sisal_logic/base

# one corner loaded at a time
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    libs=$("${flow[@]}" "print-$variable" | sed -n "s/^$variable: //p")
    [[ -n $libs ]] || { echo "no Liberty for the $corner corner" >&2; exit 1; }
    TIMING_LIBS=$libs TIMING_CORNER=$corner RESULTS=$results SISAL_SDC=$root/flow/constraint.sdc \
        openroad -exit -no_splash "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 ||
        { cat "$work/timing_$corner.log" >&2; exit 1; }
done

# the detailed router's own count of what it left
drc_report=$reports/5_route_drc.rpt
[[ -f $drc_report ]] || { echo "no report of the detailed router" >&2; exit 1; }
echo "drc_violations = $(grep -c '^violation type' "$drc_report" || true)"

figures=$(grep -hE '^[a-z_]+ = -?[0-9.]+$' "$work"/timing_slow.log "$work"/timing_fast.log)
echo "$figures"
for name in setup_slack_slow_ps setup_slack_fast_ps hold_slack_slow_ps hold_slack_fast_ps \
            derate_pct ref_period_ps div_period_ps; do
    grep -q "^$name = " <<< "$figures" || { echo "timing gave no $name" >&2; exit 1; }
done
