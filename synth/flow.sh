#!/usr/bin/env bash
# Logic place and route
set -euo pipefail
cd "$(dirname "$0")/.."

: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}"
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell

# Route the blocks named, or both
blocks=("$@")
[[ ${#blocks[@]} -gt 0 ]] || blocks=(front_end cal_engine)
for block in "${blocks[@]}"; do
  for file in "$FLOW_HOME/Makefile" "$cells/spice/sg13g2_stdcell.spice" "rtl/$block.sv" \
              synth/flow/common.mk "synth/flow/$block/config.mk" "synth/flow/$block/constraint.sdc"; do
    [[ -f $file ]] || { echo "flow: missing $file" >&2; exit 1; }
  done
done

work=build/flow
cores=${FLOW_CORES:-2}

# abc hangs with TERM unset or a long TMPDIR
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

for block in "${blocks[@]}"; do
  results=$work/results/ihp-sg13g2/$block/base

  # Start from empty work folders
  # The flow's make rules follow time stamps only, so a changed setting would otherwise
  # leave stale steps in place.
  for kind in logs objects reports results; do
    rm -rf "${work:?}/$kind/ihp-sg13g2/$block"
  done
  mkdir -p "$work"

  # Run the stock flow
  echo "flow: running the stock flow on rtl/$block.sv with $cores threads"
  start=$SECONDS
  make -f "$FLOW_HOME/Makefile" --no-print-directory \
    DESIGN_CONFIG="synth/flow/$block/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish \
    > "$work/$block.log" 2>&1 \
    || { tail -n 40 "$work/$block.log" >&2; echo "flow: the stock flow failed, see $work/$block.log" >&2; exit 1; }
  echo "flow: $block finished in $((SECONDS - start)) s"

  for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
    [[ -s $results/$file ]] || { echo "flow: the flow left no $results/$file" >&2; exit 1; }
  done
  echo "flow: $(grep -c '^ *sg13g2_' "$results/6_final.v") cells in the final $block netlist," \
       "$(grep -c '^ *sg13g2_' "$results/1_2_yosys.v" || true) after synthesis"

  # Replace the gate netlist and its SPICE view
  # Transistor benches may read build/$block.spice at any time, so both views are
  # written beside the old ones and renamed over them only once both are complete.
  python3 synth/gate_to_spice.py "$results/6_final.v" "build/$block.spice.new" \
    --cells "$cells/spice/sg13g2_stdcell.spice"
  cp "$results/6_final.v" "build/$block.v.new"
  mv "build/$block.v.new" "build/$block.v"
  mv "build/$block.spice.new" "build/$block.spice"
  echo "flow: wrote build/$block.v and build/$block.spice from $results/6_final.v"
done
