#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   sequencer through the stock flow, then slack and DRC
# ----------------------------------------------------------------------------
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# stock flow to a routed block, on one thread: it runs beside the sign-off's simulations, and
# on one thread it took 249 CPU seconds against 273 on eight, with the same slack (hand runs)
export KAPSI_ROOT="$root"
export TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=1 finish > flow.log 2>&1 || {
  tail -40 flow.log
  echo "flow failed" >&2
  exit 1
}

results="$work/results/ihp-sg13g2/kapsi_seq/base"
reports="$work/reports/ihp-sg13g2/kapsi_seq/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || { echo "missing $file" >&2; exit 1; }
done

# route violations: one 'violation type' line each
drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
echo "drc_errors = $drc"

# slack at each corner with a 5 % derate, one corner loaded at a time
for corner in slow fast; do
  if [ "$corner" = slow ]; then lib="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
  else lib="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"; fi
  cat > "sta_$corner.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $lib
read_sdc $root/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
if {[llength [all_clocks]] != 1} { puts "no clock"; exit 1 }
puts "setup_slack_${corner}_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.4f [sta::worst_slack -min]]"
exit
TCL
  openroad -no_init -exit "sta_$corner.tcl" > "sta_$corner.log" 2>&1 || {
    cat "sta_$corner.log"; exit 1; }
  grep -E "^(setup|hold)_slack_${corner}_ns = " "sta_$corner.log" | tee "sta_$corner.figures"
  [ "$(wc -l < "sta_$corner.figures")" -eq 2 ] || { cat "sta_$corner.log"; exit 1; }
done
