#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-$root/build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform_dir=$flow_home/platforms/ihp-sg13g2

# TOOLS
if [ ! -f "$flow_home/Makefile" ] || [ ! -d "$platform_dir" ]; then
    echo "error: OpenROAD-flow-scripts with ihp-sg13g2 not found at $flow_home (set FLOW_HOME)" >&2
    exit 1
fi
for tool in make yosys openroad sta klayout; do
    command -v "$tool" >/dev/null || { echo "error: missing tool: $tool" >&2; exit 1; }
done

rm -rf "$out"
mkdir -p "$out" || exit 1
results=$out/results/ihp-sg13g2/hulvar_ctrl/base
logs=$out/logs/ihp-sg13g2/hulvar_ctrl/base

# FLOW
started=$(date +%s)
if ! HULVAR_ROOT=$root make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
        NUM_CORES=2 finish > "$out/flow.log" 2>&1; then
    echo "error: the flow stopped, see $out/flow.log" >&2
    tail -20 "$out/flow.log" >&2
    exit 1
fi
echo "flow time: $(( $(date +%s) - started )) s" >&2

status=0

# CLOCK GATE
# The kit lists sg13g2_lgcp_1 as dont_use, which must not cost the instance in the RTL.
if ! grep -q "^ *sg13g2_lgcp_1 " "$results/6_final.v" 2>/dev/null; then
    echo "error: no sg13g2_lgcp_1 in $results/6_final.v" >&2
    status=1
fi

# TIMING
# The slack comes from OpenSTA on the routed netlist and the flow's SPEF, with one corner's Liberty
# per session and the 5% derate, and not from the flow's own report, which holds both corners at once.
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    log=$out/sta_$corner.log

    if ! HULVAR_LIBERTY=$liberty HULVAR_NETLIST=$results/6_final.v HULVAR_SPEF=$results/6_final.spef \
            HULVAR_SDC=$root/flow/hulvar_ctrl.sdc \
            sta -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" > "$log" 2>&1; then
        echo "error: OpenSTA stopped at the $corner corner, see $log" >&2
        status=1
        continue
    fi

    # a register without a clock or an unconstrained pin would drop its paths from the slack
    if grep -E -i "^(Error|Warning)|unclocked|unconstrained|no clock" "$log" >&2; then
        echo "error: OpenSTA reported the problems above at the $corner corner, see $log" >&2
        status=1
        continue
    fi

    setup=$(grep -E "^setup_slack_ns = -?[0-9]+\.[0-9]+$" "$log" | awk '{print $3}')
    hold=$(grep -E "^hold_slack_ns = -?[0-9]+\.[0-9]+$" "$log" | awk '{print $3}')
    if [ "$(printf '%s\n' "$setup" | grep -c .)" -ne 1 ] || [ "$(printf '%s\n' "$hold" | grep -c .)" -ne 1 ]; then
        echo "error: no single setup and hold slack in $log" >&2
        status=1
        continue
    fi
    echo "slack_${corner}_ns = $(awk -v s="$setup" -v h="$hold" 'BEGIN { print (s < h) ? s : h }')"
done

# ROUTE
# The count comes from the router's metrics, and its report must list the same number.
report=$out/reports/ihp-sg13g2/hulvar_ctrl/base/5_route_drc.rpt
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
PY
)
if [ $? -ne 0 ] || ! [[ $violations =~ ^[0-9]+$ ]]; then
    echo "error: no violation count in $logs/5_2_route.json" >&2
    status=1
elif [ ! -f "$report" ] || [ "$(grep -c "violation type:" "$report")" -ne "$violations" ]; then
    echo "error: $report does not list the $violations violations of the route metrics" >&2
    status=1
else
    echo "route_violations = $violations"
fi

exit $status
