#!/bin/sh
set -eu

cd "$(dirname "$0")/.."
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
out=build/ctrl
mkdir -p $out

# cell stubs take their port order from the kit's spice subcircuits, because write_spice
# connects instances by the order of the module ports. directions come from the liberty
# file, and a cell without a stub stops the run.
awk '
  FNR == NR {
    if ($1 == "cell") { cell = $2; gsub(/[(){"]/, "", cell) }
    if ($1 == "pin") { pin = $2; gsub(/[(){"]/, "", pin) }
    if ($1 == "direction") { way = $3; gsub(/[";]/, "", way); direction[cell "/" pin] = way }
    next
  }
  tolower($1) == ".subckt" {
    printf "module %s (", $2
    for (i = 3; i <= NF; i++) printf "%s%s", $i, (i < NF ? ", " : ");\n")
    for (i = 3; i <= NF; i++) {
      way = direction[$2 "/" $i]
      printf "  %s %s;\n", (way == "" ? "input" : way), $i
    }
    print "endmodule"
  }
' "$liberty" "$cells/spice/sg13g2_stdcell.spice" > $out/cells.v

# every output ends in a buf_16 because it drives the gate of a large control driver.
# a small cell there leaves the control edge far over 100 ps at ss_hot.
TMPDIR=/tmp yosys -q -e "Guessing order of ports" -l $out/synth.log -p "
read_slang rtl/foyvane_ctrl.sv
hierarchy -check -top foyvane_ctrl
synth -flatten -top foyvane_ctrl
dfflibmap -liberty $liberty
abc -liberty $liberty
iopadmap -bits -outpad sg13g2_buf_16 A:X
splitnets
opt_clean -purge

read_verilog -noblackbox $out/cells.v
add -global_input VDD 1 =*
add -global_input VSS 1 =*
setattr -mod -set blackbox 1 =sg13g2_*
setattr -mod -unset top foyvane_ctrl
cd foyvane_ctrl
rename VDD vdd
rename VSS vss
cd

tee -q -o $out/cells.txt stat -liberty $liberty
write_spice -pos vdd -neg vss $out/foyvane_ctrl.spice
"
