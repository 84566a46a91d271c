# lna_core extraction for simulation

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# Read the drawn core and flatten it
# Extract a flat copy, because the hierarchical extraction gives some nets the diffusion area
# of one row twice (x gets 21.1 um2 against 15.8 um2 drawn).
gds read $out_dir/lna_core.gds
load lna_core
select top cell
flatten lna_core_flat
load lna_core_flat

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
