#!/bin/sh
# Stock ORFS flow of march_c in sg13g2_stdcell, then its figures
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
logs=$work/logs/ihp-sg13g2/march_c/base
results=$work/results/ihp-sg13g2/march_c/base
libraries=${FLOW_HOME:?}/platforms/ihp-sg13g2/lib

# The stock flow reuses whatever results it finds, so every run starts from an empty folder.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/sta_*.log

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp

# Place and route
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
  "$logs/6_report.log" "$results/6_final.sdc" \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; exit 1; }

# Timing at each corner alone
for corner in slow fast; do
  case $corner in
    slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  STA_LIBERTY=$liberty STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef \
    MARCH_C_SDC=$root/flow/constraint.sdc \
    openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$work/sta_$corner.log"; exit 1; }
done

cd "$root"
python3 -m passram.flowreport --work "$work"
