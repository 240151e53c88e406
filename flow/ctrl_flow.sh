#!/usr/bin/env bash
# kowsar_ctrl through the stock flow, then timed at slow and fast Liberty
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/orfs
results=$work/results/sky130hd/kowsar_ctrl/base
reports=$work/reports/sky130hd/kowsar_ctrl/base
logs=$work/logs/sky130hd/kowsar_ctrl/base
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib

: "${FLOW_HOME:?FLOW_HOME must point at the flow}"
export KOWSAR_ROOT=$root

# place and route
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/kowsar_ctrl/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "ctrl_flow: the flow stopped, see $work/flow.log" >&2
  exit 1
fi
for file in 6_final.v 6_final.sdc 6_final.spef; do
  [ -s "$results/$file" ] || { echo "ctrl_flow: no $file" >&2; exit 1; }
done

# timing, one corner at a time with a 5% derate
timing() {
  cat > "$work/sta_$1.tcl" <<EOF
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1
read_liberty $cells/$2
read_verilog $results/6_final.v
link_design kowsar_ctrl
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "setup [worst_slack -max]"
puts "hold [worst_slack -min]"
report_check_types -max_slew -max_capacitance -max_fanout -violators > $work/electrical_$1.rpt
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
EOF
  sta -no_splash -exit "$work/sta_$1.tcl" > "$work/sta_$1.log" 2>&1 \
    || { tail -n 20 "$work/sta_$1.log"; echo "ctrl_flow: sta failed at $1" >&2; exit 1; }
}

timing slow sky130_fd_sc_hd__ss_n40C_1v60.lib
timing fast sky130_fd_sc_hd__ff_n40C_1v95.lib

figure() {
  local value
  value=$(awk -v key="$2" '$1 == key { print $2; exit }' "$work/sta_$1.log")
  [[ $value =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] || { echo "ctrl_flow: no $2 figure at $1" >&2; exit 1; }
  echo "$value"
}

# routing and antenna violations, from the router's own reports
drc=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
antenna=$(grep -ho 'Found [0-9]* net violations' "$logs/5_2_route.log" | tail -n 1 | awk '{ print $2 }')
[ -n "$antenna" ] || { echo "ctrl_flow: no antenna check in the route log" >&2; exit 1; }

electrical() {
  [ -f "$work/electrical_$1.rpt" ] || { echo "ctrl_flow: no electrical report at $1" >&2; exit 1; }
  grep -c VIOLATED "$work/electrical_$1.rpt" || true
}

python3 - "$(figure slow setup)" "$(figure slow hold)" "$(electrical slow)" \
    "$(figure fast setup)" "$(figure fast hold)" "$(electrical fast)" "$drc" "$antenna" <<'EOF'
import sys
values = sys.argv[1:]
corners = {"slow": values[0:3], "fast": values[3:6]}
drc, antenna = int(values[6]), int(values[7])
for corner, (setup, hold, electrical) in corners.items():
    print(f"{corner}: setup slack {float(setup):.3f} ns, hold slack {float(hold):.3f} ns, "
          f"{electrical} slew, load or fanout violations")
print(f"routed: {drc} drc and {antenna} antenna violations")
print(f"setup_slack_ns = {min(float(c[0]) for c in corners.values()):.3f}")
print(f"hold_slack_ns = {min(float(c[1]) for c in corners.values()):.3f}")
print(f"violations = {drc + antenna + sum(int(c[2]) for c in corners.values())}")
EOF
