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

# switching activity from the routed netlist at the search's set point
# The kit's specify blocks are left out because Icarus does not take their ifnone edge paths, so the
# netlist runs without delays and its activity counts no glitches.
iverilog -g2012 -gno-specify -o "$work/activity.vvp" "$platform/verilog/sg13g2_stdcell.v" \
  "$results/6_final.v" flow/activity.sv > "$work/activity.log" 2>&1 \
  || { tail -20 "$work/activity.log"; echo "ctrl_flow: the activity run did not compile" >&2; exit 1; }
(cd "$work" && vvp -n activity.vvp >> activity.log 2>&1) && test -s "$work/activity.vcd" \
  || { tail -20 "$work/activity.log"; echo "ctrl_flow: the activity run wrote no VCD" >&2; exit 1; }

# timing at both ends, and power at the typical corner
sta() {
  PROJECT_ROOT="$root" RESULTS_DIR="$results" STA_CORNER=$1 STA_LIBERTY="$platform/lib/$2" \
  STA_ACTIVITY=${3:-} STA_SCOPE=activity/dut \
    openroad -no_init -exit -threads 1 flow/sta.tcl > "$work/sta_$1.log" 2>&1 \
    || { tail -20 "$work/sta_$1.log"; echo "ctrl_flow: timing at the $1 corner failed" >&2; exit 1; }
}
sta slow sg13g2_stdcell_slow_1p08V_125C.lib
sta fast sg13g2_stdcell_fast_1p32V_m40C.lib
sta typical sg13g2_stdcell_typ_1p20V_25C.lib "$work/activity.vcd"

python3 flow/report.py "$work"
