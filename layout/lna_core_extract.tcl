# lna_core extraction for simulation

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# Read the drawn core
gds read $out_dir/lna_core.gds
load lna_core
select top cell

# Extract it flat, capacitance only
cd $out_dir
extract no resistance
extract all
ext2spice hierarchy off
ext2spice merge none
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o lna_core_flat.spice
puts "lna_core: wrote $out_dir/lna_core_flat.spice"
quit -noprompt
