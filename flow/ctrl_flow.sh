#!/bin/sh
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/ctrl_flow}
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/cahrex_ctrl/base
mkdir -p "$work"

# stock flow, without its lvs step, which fails as installed
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    PROJECT_ROOT="$root" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  echo "ctrl_flow: the flow failed (log in $work/flow.log)" >&2
  exit 1
fi
cp "$work/logs/ihp-sg13g2/cahrex_ctrl/base/5_2_route.json" "$work/route.json"

# switching activity from the routed netlist, at the search's set point and with no load
# The kit's specify blocks are left out because Icarus does not take their ifnone edge paths, so the
# netlist runs without delays and its activity counts no glitches.
iverilog -g2012 -gno-specify -o "$work/activity.vvp" "$platform/verilog/sg13g2_stdcell.v" \
  "$results/6_final.v" flow/activity.sv > "$work/activity.log" 2>&1 \
  || { tail -20 "$work/activity.log"; echo "ctrl_flow: the activity run did not compile" >&2; exit 1; }
rm -f "$work/activity.vcd" "$work/activity_noload.vcd"
for mode in setpoint noload; do
  (cd "$work" && vvp -n activity.vvp +$mode >> activity.log 2>&1) \
    || { tail -20 "$work/activity.log"; echo "ctrl_flow: the $mode activity run failed" >&2; exit 1; }
done
test -s "$work/activity.vcd" && test -s "$work/activity_noload.vcd" \
  || { tail -20 "$work/activity.log"; echo "ctrl_flow: an activity run wrote no VCD" >&2; exit 1; }

# timing at both ends, and power at the typical corner for each activity
sta() {
  PROJECT_ROOT="$root" RESULTS_DIR="$results" STA_CORNER=$2 STA_LIBERTY="$platform/lib/$3" \
  STA_ACTIVITY=${4:-} STA_SCOPE=activity/dut \
    openroad -no_init -exit -threads 1 flow/sta.tcl > "$work/sta_$1.log" 2>&1 \
    || { tail -20 "$work/sta_$1.log"; echo "ctrl_flow: timing run $1 failed" >&2; exit 1; }
}
sta slow slow sg13g2_stdcell_slow_1p08V_125C.lib
sta fast fast sg13g2_stdcell_fast_1p32V_m40C.lib
sta typical typical sg13g2_stdcell_typ_1p20V_25C.lib "$work/activity.vcd"
sta typical_noload typical sg13g2_stdcell_typ_1p20V_25C.lib "$work/activity_noload.vcd"

python3 flow/report.py "$work"
