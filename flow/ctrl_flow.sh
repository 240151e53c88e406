#!/usr/bin/env bash
# kowsar_ctrl through the stock flow, then timed at slow and fast Liberty
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/orfs
results=$work/results/sky130hd/kowsar_ctrl/base
cells=${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}/sky130A/libs.ref/sky130_fd_sc_hd/lib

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

python3 "$root/flow/ctrl_figures.py" "$work"
