#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

for name in FLOW_HOME PDK_ROOT; do
    [ -n "${!name:-}" ] || { echo "flow: $name is not set" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD flow in $FLOW_HOME" >&2; exit 1; }

design=kisbal_seq
results=$work/results/sky130hd/$design/base
logs=$work/logs/sky130hd/$design/base
reports=$work/reports/sky130hd/$design/base
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/scripts/flow/config.mk" WORK_HOME="$work"
      NUM_CORES="${NUM_CORES:-2}")

# fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/$design.spice"
if ! "${flow[@]}" finish "$results/6_final.cdl" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

# per-corner slack
if ! "${flow[@]}" run RUN_SCRIPT="$root/scripts/flow/slack.tcl" RUN_LOG_NAME_STEM=kisbal_slack \
        > "$work/slack.log" 2>&1; then
    tail -n 30 "$work/slack.log" >&2
    echo "flow: the slack report failed, see $work/slack.log" >&2
    exit 1
fi

# ngspice netlist
# the routed subcircuit is renamed, and a wrapper with the pin order of
# circuits/kisbal.spice takes its name, because the CDL puts VSS before VDD
header=".SUBCKT $design clk en pd pd_b pre ready VSS VDD"
if [ "$(grep -c -x -F "$header" "$results/6_final.cdl")" != 1 ] \
        || [ "$(grep -c -x -F ".ENDS $design" "$results/6_final.cdl")" != 1 ]; then
    echo "flow: $results/6_final.cdl does not hold exactly one '$header'" >&2
    exit 1
fi
{
    sed -e "s/^\.SUBCKT $design /.SUBCKT ${design}_routed /" -e "s/^\.ENDS $design\$/.ENDS ${design}_routed/" \
        "$results/6_final.cdl"
    echo
    echo ".subckt $design clk en pd pd_b pre ready vdd vss"
    echo "xrouted clk en pd pd_b pre ready vss vdd ${design}_routed"
    echo ".ends $design"
} > "$work/$design.spice.part"
mv "$work/$design.spice.part" "$work/$design.spice"

python3 "$root/scripts/flow_figures.py" --route "$logs/5_2_route.json" --global-route "$logs/5_1_grt.json" \
    --slack "$reports/kisbal_slack.txt"
