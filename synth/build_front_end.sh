#!/usr/bin/env bash
# Front-end synthesis
set -euo pipefail
cd "$(dirname "$0")/.."

: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
for file in "$liberty" "$cells/spice/sg13g2_stdcell.spice" rtl/front_end.sv; do
  [[ -f $file ]] || { echo "build_front_end: missing $file" >&2; exit 1; }
done

mkdir -p build

# abc hangs with TERM unset or a long TMPDIR
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

# Cells kept out of the netlist
# Hold, clock-gate and physical-only cells have no place in this logic.
dont_use="-dont_use sg13g2_sighold -dont_use sg13g2_slgcp_* -dont_use sg13g2_lgcp_*"
dont_use+=" -dont_use sg13g2_antennanp -dont_use sg13g2_fill_* -dont_use sg13g2_decap_*"

# Write the Yosys script
cat > build/front_end.ys <<EOF
read_liberty -lib $liberty
read_slang rtl/front_end.sv --top front_end
hierarchy -check -top front_end
synth -top front_end -flatten
select -assert-none t:\$dlatch t:\$adlatch t:\$_DLATCH_*
dfflibmap $dont_use -liberty $liberty
opt -purge
abc $dont_use -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt -purge
check -assert
select -assert-none t:\$*
select -assert-none t:sg13g2_dl*
tee -o build/front_end.stat stat -liberty $liberty
write_verilog -noattr -noexpr build/front_end.v
EOF

# Synthesise
echo "build_front_end: synthesising rtl/front_end.sv"
timeout 300 yosys -q -l build/front_end.yosys.log build/front_end.ys
echo "build_front_end: wrote build/front_end.v ($(grep -c '^ *sg13g2_' build/front_end.v) cells)"

# Convert to SPICE
python3 synth/gate_to_spice.py build/front_end.v build/front_end.spice
