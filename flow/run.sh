#!/bin/bash
# Stock ORFS flow of lomda_sequencer, then its timing at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:?usage: flow/run.sh BUILD_FOLDER}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/ihp-sg13g2/lomda_sequencer/base
libraries=$flow_home/platforms/ihp-sg13g2/lib

# A folder left from an earlier run would let make skip steps.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing" "$work/flow.log"

# flow to the finished block, then the platform's DRC of its GDS
flow=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
for target in finish drc; do
  if ! "${flow[@]}" "$target" >> "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "flow: make $target failed, see $work/flow.log" >&2
    exit 1
  fi
done

# timing of the routed block, one Liberty at a time
mkdir -p "$work/timing"
cat > "$work/timing/sta.tcl" << 'EOF'
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]

report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap} -digits 3 > $::env(PATHS)

set report [open $::env(REPORT) a]
foreach line [split $problems "\n"] {
  if {$line ne ""} { puts $report "$::env(CORNER) check_setup: $line" }
}
puts $report [format "%s setup_slack_ns = %.4f" $::env(CORNER) [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts $report [format "%s hold_slack_ns = %.4f" $::env(CORNER) [expr {[sta::worst_slack_cmd min] * 1e9}]]
close $report
EOF

for corner in slow fast; do
  case $corner in
    slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! CORNER=$corner LIBERTY=$liberty RESULTS=$results SDC=$root/flow/constraint.sdc \
    PATHS=$work/timing/$corner.paths REPORT=$work/timing/slack.rpt \
    openroad -no_init -exit -threads 1 "$work/timing/sta.tcl" > "$work/timing/$corner.log" 2>&1; then
    tail -20 "$work/timing/$corner.log" >&2
    echo "flow: timing at $corner failed, see $work/timing/$corner.log" >&2
    exit 1
  fi
done
