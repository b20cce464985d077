#!/usr/bin/env bash
# Wake-up sequencer synthesis
set -euo pipefail

cd "$(dirname "$0")/.."
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
cells=$kit/spice/sg13g2_stdcell.spice
export TMPDIR=/tmp
mkdir -p build
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Declare every kit cell with its SPICE pin order and without its supplies,
# so that write_spice connects the pins in the order of the kit's netlist.
echo "reading pin order from $cells"
awk 'toupper($1) == ".SUBCKT" {
       if ($(NF-1) != "VDD" || $NF != "VSS") next
       pins = $3
       for (i = 4; i <= NF - 2; i++) pins = pins ", " $i
       printf "module %s (%s);\n  inout %s;\nendmodule\n", $2, pins, pins
     }' "$cells" > "$work/cells.v"

# Map onto the kit's cells, with constants from its tie cells
echo "synthesising rtl/wake_sequencer.sv"
yosys -l "$work/yosys.log" -q -p "
  read_slang rtl/wake_sequencer.sv
  synth -top wake_sequencer -flatten
  dfflibmap -liberty $liberty
  abc -liberty $liberty
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  opt_clean
  select -assert-none t:\$*
  tee -o $work/stat.txt stat -liberty $liberty
  write_verilog -noattr build/wake_sequencer.v
  read_verilog -lib $work/cells.v
  cd wake_sequencer
  rename clk CLK
  rename rst_n RST_B
  rename wake0 WAKE0
  rename wake1 WAKE1
  rename ready READY
  cd ..
  write_spice -pos UNTIED_HIGH -neg UNTIED_LOW $work/raw.sp
"
if grep -q 'Guessing order of ports' "$work/yosys.log"; then
  echo "error: a mapped cell has no pin order from the kit's netlist" >&2
  exit 1
fi
if grep -q 'UNTIED_' "$work/raw.sp"; then
  echo "error: a constant was left without a tie cell" >&2
  exit 1
fi
grep -E '^ +[0-9]+ .* sg13g2_' "$work/stat.txt"

# Wrap the instances in the macro's subcircuit and give each cell its supplies
echo "writing build/wake_sequencer.sp"
{
  echo "* flowsense wake-up sequencer, sg13g2_stdcell"
  echo "* Generated from rtl/wake_sequencer.sv by scripts/synth_sequencer.sh; do not edit."
  echo ".subckt wake_sequencer CLK RST_B WAKE0 WAKE1 READY VDD VSS"
  awk '/^X/ { gsub(/\./, "_"); $NF = "VDD VSS " $NF; print }' "$work/raw.sp"
  echo ".ends wake_sequencer"
} > build/wake_sequencer.sp
echo "done: $(grep -c '^X' build/wake_sequencer.sp) cells"
