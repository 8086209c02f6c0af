#!/usr/bin/env bash
# Test sequencer through the stock OpenROAD flow, then STA of the routed block at each Liberty corner.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
work=$out/orfs
variant=sequencer
: "${FLOW_HOME:?FLOW_HOME is not set}"
platform=$FLOW_HOME/platforms/ihp-sg13g2

mkdir -p "$out"
rm -rf "$work"

# the stock flow, one thread
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        FLOW_VARIANT=$variant NUM_CORES=1 > "$out/flow.log" 2>&1; then
    tail -40 "$out/flow.log" >&2
    echo "flow: the stock flow failed, see $out/flow.log" >&2
    exit 1
fi

results=$work/results/ihp-sg13g2/test_sequencer/$variant
logs=$work/logs/ihp-sg13g2/test_sequencer/$variant
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$file" ] || { echo "flow: no $file" >&2; exit 1; }
done

# DRC errors and antenna nets left by the detailed router, from its own metrics
python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
counts = {}
for name, key in (("drc", "detailedroute__route__drc_errors"),
                  ("antenna", "detailedroute__antenna__violating__nets")):
    if key not in metrics:
        sys.exit(f"flow: no {key} in {sys.argv[1]}")
    counts[name] = int(metrics[key])
print(f"route_drc_errors = {counts['drc']}")
print(f"route_antenna_nets = {counts['antenna']}")
print(f"route_violations = {counts['drc'] + counts['antenna']}")
PY

# one session a corner, the committed SDC with its 5% derate
for corner in slow fast; do
    case $corner in
        slow) libs=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) libs=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef STA_SDC=$root/flow/constraint.sdc \
    STA_LIBS=$libs openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" \
        > "$out/sta_$corner.log" 2>&1 || { tail -20 "$out/sta_$corner.log" >&2; exit 1; }
    setup=$(awk '$1 == "setup_slack_ns" { print $2 }' "$out/sta_$corner.log")
    hold=$(awk '$1 == "hold_slack_ns" { print $2 }' "$out/sta_$corner.log")
    if [[ ! $setup =~ ^-?[0-9.]+$ || ! $hold =~ ^-?[0-9.]+$ ]]; then
        echo "flow: no slack in $out/sta_$corner.log" >&2
        exit 1
    fi
    echo "setup_slack_${corner}_ns = $setup"
    echo "hold_slack_${corner}_ns = $hold"
    awk -v s="$setup" -v h="$hold" -v c="$corner" 'BEGIN { printf "slack_%s_ns = %.4f\n", c, (s < h ? s : h) }'
done
