#!/usr/bin/env bash
# Front-end place and route
set -euo pipefail
cd "$(dirname "$0")/.."

: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}"
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
for file in "$FLOW_HOME/Makefile" "$cells/spice/sg13g2_stdcell.spice" rtl/front_end.sv \
            synth/flow/config.mk synth/flow/constraint.sdc; do
  [[ -f $file ]] || { echo "flow: missing $file" >&2; exit 1; }
done

work=build/flow
results=$work/results/ihp-sg13g2/front_end/base
cores=${FLOW_CORES:-2}

# abc hangs with TERM unset or a long TMPDIR
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

# Start from an empty work folder
# The flow's make rules follow time stamps only, so a changed setting would otherwise
# leave stale steps in place.
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow
echo "flow: running the stock flow on rtl/front_end.sv with $cores threads"
start=$SECONDS
make -f "$FLOW_HOME/Makefile" --no-print-directory \
  DESIGN_CONFIG=synth/flow/config.mk WORK_HOME="$work" NUM_CORES="$cores" finish \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; echo "flow: the stock flow failed, see $work/flow.log" >&2; exit 1; }
echo "flow: finished in $((SECONDS - start)) s"

for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || { echo "flow: the flow left no $results/$file" >&2; exit 1; }
done
echo "flow: $(grep -c '^ *sg13g2_' "$results/6_final.v") cells in the final netlist," \
     "$(grep -c '^ *sg13g2_' "$results/1_2_yosys.v" || true) after synthesis"

# Replace the gate netlist and its SPICE view
# Transistor benches may read build/front_end.spice at any time, so both views are
# written beside the old ones and renamed over them only once both are complete.
python3 synth/gate_to_spice.py "$results/6_final.v" build/front_end.spice.new \
  --cells "$cells/spice/sg13g2_stdcell.spice"
cp "$results/6_final.v" build/front_end.v.new
mv build/front_end.v.new build/front_end.v
mv build/front_end.spice.new build/front_end.spice
echo "flow: wrote build/front_end.v and build/front_end.spice from $results/6_final.v"
