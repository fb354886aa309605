#!/bin/bash
# Recovery logic through the stock OpenROAD flow, the kit's DRC deck and timing at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
mkdir -p "$work"
cd "$work"

export LOGIC_ROOT=$root
export RESULTS_DIR=$work/results/ihp-sg13g2/demod_logic/base
export REPORTS_DIR=$work/reports/ihp-sg13g2/demod_logic/base
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}")
platform=$FLOW_HOME/platforms/ihp-sg13g2

# Each step keeps its whole log here, and prints the end of it if it fails.
step() {
  local name=$1
  shift
  if ! "$@" > "$work/$name.log" 2>&1; then
    echo "flow step $name failed, end of $work/$name.log:"
    tail -n 30 "$work/$name.log" | sed 's/^/  /'
    exit 1
  fi
}

# synthesis to routed and filled layout
step route "${orfs[@]}" finish

# The kit's deck exits 1 on violations as on a crash, so its report is checked instead.
# Density is left out because it is judged over the whole die after fill, at the chip level.
rm -rf kit_drc
python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" --path="$RESULTS_DIR/6_final.gds" \
  --topcell=demod_logic --run_dir=kit_drc --mp="${NUM_CORES:-2}" --no_density --antenna > kit_drc.log 2>&1 || true
export KIT_DRC_REPORT=$work/kit_drc/6_final_demod_logic_full.lyrdb
if ! grep -q "Total DRC Run time" kit_drc.log || [ ! -s "$KIT_DRC_REPORT" ]; then
  echo "flow step kit_drc did not finish, end of $work/kit_drc.log:"
  tail -n 30 kit_drc.log | sed 's/^/  /'
  exit 1
fi

# figures
export SLOW_LIB_FILES=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
step report openroad -no_init -no_splash -exit "$root/flow/report.tcl"
figures=(violations route_violations antenna_violations kit_drc_violations
  setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns)
for figure in "${figures[@]}"; do
  if ! grep -Eq "^$figure = -?[0-9]+(\.[0-9]+)?$" report.log; then
    echo "flow step report printed no $figure, see $work/report.log"
    exit 1
  fi
done
grep -E "^($(IFS='|'; echo "${figures[*]}")) = " report.log
echo "note: the kit deck ran without its density rules, which are judged over the whole die after fill"
