#!/usr/bin/env bash
# flow/run.sh: the calibration logic through the kit's stock OpenROAD flow, then its figures.
# Prints setup_slack_ns and hold_slack_ns (worst over the slow and fast library corners, each timed alone on
# the routed design with its parasitics and the SDC's 5 % derate) and violations (detailed-route DRC count).
# Exits non-zero when the flow fails or a report is missing.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
mkdir -p "$work"
cd "$work"
export SDM_ROOT="$root"
export NUM_CORES=${NUM_CORES:-2}
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > flow.log 2>&1 \
  || { tail -n 40 flow.log; exit 1; }

res="$work/results/ihp-sg13g2/sdm_cal/base"
odb="$res/6_final.odb"
spef="$res/6_final.spef"
for f in "$odb" "$spef"; do [ -f "$f" ] || { echo "no $f"; exit 1; }; done
plat="$FLOW_HOME/platforms/ihp-sg13g2/lib"

for corner in slow fast; do
  case $corner in
    slow) lib="$plat/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) lib="$plat/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  cat > "sta_$corner.tcl" <<TCL
read_liberty $lib
read_db $odb
read_spef $spef
read_sdc $root/flow/sdm_cal.sdc
set_propagated_clock [all_clocks]
puts "setup_$corner = [format %.4f [sta::worst_slack -max]]"
puts "hold_$corner = [format %.4f [sta::worst_slack -min]]"
exit
TCL
  openroad -no_init -exit "sta_$corner.tcl" > "sta_$corner.log" 2>&1 || { tail -n 20 "sta_$corner.log"; exit 1; }
done

get() { grep -h "^$1 = " sta_slow.log sta_fast.log | awk '{print $3}'; }
setup=$(get setup_slow; get setup_fast)
hold=$(get hold_slow; get hold_fast)
[ "$(echo "$setup" | wc -w)" = 2 ] && [ "$(echo "$hold" | wc -w)" = 2 ] || { echo "slack missing in sta logs"; exit 1; }
echo "setup_slack_ns = $(echo "$setup" | sort -g | head -n 1)"
echo "hold_slack_ns = $(echo "$hold" | sort -g | head -n 1)"

drc="$work/reports/ihp-sg13g2/sdm_cal/base/5_route_drc.rpt"
[ -f "$drc" ] || { echo "no $drc"; exit 1; }
echo "violations = $(grep -c 'violation type' "$drc" || true)"
