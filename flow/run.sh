#!/bin/bash
set -euo pipefail
trap 'echo "flow/run.sh: failed at line $LINENO" >&2' ERR

flow=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow")
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "usage: bash flow/run.sh FOLDER, or set SIGNOFF_DIR" >&2
  exit 2
fi
mkdir -p "$out"
out=$(cd "$out" && pwd)
case "$out/" in
  "$FLOW_HOME"/*) echo "flow/run.sh: $out is inside the flow's install" >&2; exit 2 ;;
esac
# A run in the project's own tree is allowed only under build/.
case "$out/" in
  "$root"/build/*) ;;
  "$root"/*) echo "flow/run.sh: $out is inside the repository" >&2; exit 2 ;;
esac

work=$out/orfs
results=$work/results/ihp-sg13g2/tk_ctrl/base
logs=$work/logs/ihp-sg13g2/tk_ctrl/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
typical=$lib/sg13g2_stdcell_typ_1p20V_25C.lib
one_group=$out/liberty/sg13g2_stdcell_typ_1p20V_25C_one_group.lib
rm -rf "$work" "$out/ratio" "$out/pin_load" "$out/liberty" "$out/one_flop" "$out/power" "$out"/enable_*.json

# VOLTAGE DERATE
python3 "$flow/voltage_ratio.py" "$out/ratio" > "$out/ratio.txt"
ratio=$(sed -n 's/^voltage_ratio = \([0-9.]*\)$/\1/p' "$out/ratio.txt")
if [ -z "$ratio" ]; then
  echo "flow/run.sh: no voltage ratio" >&2
  exit 1
fi
export TOMKEEP_VOLTAGE_RATIO=$ratio

# OUTPUT LOAD
python3 "$flow/pin_load.py" "$out/pin_load" > "$out/pin_load.txt"
gate=$(sed -n 's/^pin_gate_ff = \([0-9.]*\)$/\1/p' "$out/pin_load.txt")
if [ -z "$gate" ]; then
  echo "flow/run.sh: no pin driver capacitance" >&2
  exit 1
fi
export TOMKEEP_PIN_LOAD_PF=$(python3 -c "print($gate / 1000)")

# ONE INTERNAL-POWER GROUP A PIN
# OpenSTA adds a pin's internal-power group without a condition to the
# conditional one that holds. The copy gives each state one group, and the
# one-flop check keeps it only where it is the nearer to ngspice in both data
# states; both Liberty files are reported below.
mkdir -p "$out/liberty"
python3 "$flow/power_groups.py" "$typical" "$one_group" > "$out/power_groups.txt"
python3 "$flow/one_flop.py" "$out/one_flop" "$typical" "$one_group" > "$out/one_flop.txt"

# PLACE AND ROUTE
# Two threads, since CI runs the benches side by side on a shared machine.
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    "$logs/6_report.log" "$results/6_final.v" "$results/6_final.sdc" > "$out/orfs.log" 2>&1; then
  tail -30 "$out/orfs.log" >&2
  echo "flow/run.sh: the flow failed, see $out/orfs.log" >&2
  exit 1
fi

# TIMING, ONE CORNER A SESSION
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  TOMKEEP_LIBERTY=$liberty TOMKEEP_RESULTS=$results TOMKEEP_ENABLE_PATHS=$out/enable_$corner.json \
    openroad -no_init -no_splash -threads 1 -exit "$flow/timing.tcl" > "$out/timing_$corner.log" 2>&1
done

# GATE-LEVEL RUN AT THE MACRO_POWER WORKLOAD
# The netlist runs without delays. A race in the clock tree would move an
# output by a cycle, which the testbench's checks in every low half would
# catch.
power=$out/power
mkdir -p "$power"
python3 "$flow/cell_models.py" "$power/cells.v"
python3 "$flow/stimulus.py" "$power/tk_ctrl.vcd" > "$power/testbench.v"
iverilog -g2012 -o "$power/testbench.vvp" "$power/testbench.v" "$results/6_final.v" \
  -l "$power/cells.v" -l "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v" \
  > "$power/compile.log" 2>&1
vvp -n "$power/testbench.vvp" > "$power/simulation.log" 2>&1

# POWER AT TYPICAL, 1.2 V
# From the kit's Liberty as read and from the one-group copy.
for name in as_read one_group; do
  case $name in
    as_read) liberty=$typical ;;
    one_group) liberty=$one_group ;;
  esac
  TOMKEEP_LIBERTY=$liberty TOMKEEP_RESULTS=$results TOMKEEP_VCD=$power/tk_ctrl.vcd \
    TOMKEEP_CELLS=$power/cells_$name.txt TOMKEEP_INSTANCE_POWER=$power/instances_$name.rpt \
    openroad -no_init -no_splash -threads 1 -exit "$flow/power.tcl" > "$power/power_$name.log" 2>&1
done
echo "power as read: $typical"
echo "power with one group a pin: $one_group"

python3 "$flow/figures.py" "$out"
rm -f "$power/tk_ctrl.vcd"
